Model of errors and noise
=========================

The model closes the DAC's cells around a fourth-order complex delta-sigma loop and measures what
the selection leaves in the band around +fs/4. It is numpy only, and a run of one selection takes 5 to 25 s on one core.
Every figure it prints comes from the model, not from a circuit simulation.

Loop
----

The loop filter works on the input minus the DAC's own output, so a DAC error reaches the codes
unshaped unless the selection shapes it. The filter is (1 - NTF)/NTF, with three poles at +fs/4 and
one at -fs/4. The NTF has three zeros at z = +j and one at z = -j, and its poles lie on the same angles
at the radius that gives an out-of-band gain of 2.5 (radius 0.530). The input is a complex tone at
4095/16384 fs and -6 dBFS, where full scale is 4 LSB on each channel. The quantiser has 9 levels on I
and on Q, and the centred code is x = (I - 4) + j (Q - 4).

Records are 16384 points after 1024 settling samples, taken through a Hann window. The window is
needed because the shaped noise outside the band is about 80 dB above the noise in it, and the
sidelobes of a rectangular window fill the band. A coherent tone leaks into its two neighbouring
bins only, and the tests check that. In-band means fs/4 +- fs/(2 OSR).

DAC
---

In rotation each ring steers m cells to + and 8 - m to -, and the rings swap I and Q every sample.
The ring current follows the trim equation (36.8 uA + 0.2 uA T + 0.1 uA H) / 40 uA, relative to
T = 16, H = 0. The I path has gain 1 + iq_mismatch/2 and the Q path 1 - iq_mismatch/2. Each cell adds
its current, with its sign, to the channel that its CH bit names, so any CH and POL words can be
modelled. These selections are modelled:

====================  =======================================================================
selection             rule
====================  =======================================================================
rotation              ``Rotation`` of ``model/controller.py``, the controller's cycle reference
merged                ``Merged`` of ``model/controller.py``, the merged complex DAC (below)
thermometer           ``Thermometer`` of ``model/controller.py``: ring 1 serves I and ring 2 Q,
                      cells 0 to m - 1 to +, no swap; plain thermometer selection, the reference
                      of ``inband_reduction_db``
swapped_thermometer   cells 0 to m - 1 of the ring, with rotation's ring swap (reported only); the
                      reference of ``inband_reduction_printed_db``
printed               the printed pointer rules of *A Noise-Shaping Algorithm of Multi-bit DAC Nonlinearities in Complex Bandpass Delta-Sigma AD Modulators*, section 3.3 (reported only)
====================  =======================================================================

The controller's cycle reference (``Controller.edge``) picks the selection for each sample from
MODE, and a mode starts from its reset state when MODE changes. In the model bench's run on commit
7fc7d4f (``signoff sim signoff/wadq.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0``),
``inband_reduction_db`` against plain thermometer selection is 33.8, 34.1, 34.2 and 34.2 dB at tt,
ss_cold, ss_hot and ff_cold. The logic bench's vectors cover rotation and thermometer selection
with MODE changes; the merged mode is in the cycle reference but not yet in the RTL.

The merged complex DAC pairs cell k of ring 1 with cell k of ring 2 and splits the codes down a
binary tree of seven blocks above the eight pairs, as *Quadrature Mismatch Shaping with a Complex,
Tree Structured DAC*, sections IV and V, describe. Each block and each pair has its own first-order
fs/4 quadrature shaper, S(z) = (1 - j z^-1) L(z). A block gives (x + s)/2 and (x - s)/2 to its halves.
Each part of s takes the value nearest the shaper's state that has the parity of that part of x and
leaves both halves within their cells (Eqs. (9) to (11) of that paper), and a tie goes the way of a
toggle that each shaper keeps, so that ties leave no tone. A pair always holds one I and one Q cell,
so eight cells serve each channel at every sample. The shapers' states stay within +-1 on each part
above the pairs and +-2 at the pairs. A search over every state and toggle reachable from reset shows
this, and a random record of 100,000 samples reaches both bounds. Held as one joint code a shaper,
the states and toggles need 67 flops. About 8.5 cells change channel a sample on a random record, 0
to 16, where rotation moves all sixteen.

The tree shapes each cell's error less deeply than rotation does, mostly through the pairs, which
can only choose the sign of s: with nominal rings scaled back exactly, the merged mode's in-band
error is about 11 dB above rotation's. What it removes is the ring difference's image, which
rotation turns into an in-band tone, so with every seed trimmed as the chip trims it the merged mode
is the better of the two (the model bench's figures in the README).

The DAC error is what remains after a least-squares fit of a x + b x* + c (-1)^n x* is removed (*Quadrature Mismatch Shaping with a Complex, Tree
Structured DAC*, section III, Eq. (4)). The residue is fitted on the band's bins, because rotation's
error outside the band partly follows the codes, and a fit over the whole record would take a gain
that is wrong in the band and leave a false tone at the signal. The image is fitted over the whole
record on a DAC that holds only the two trimmed ring full scales and the path gains.

Each mismatch seed multiplies every cell by (1 + 0.01 N(0,1)), seeds 0 to 19, and is then trimmed
as the chip trims it. ``dac.searched_trims`` clocks the controller's cycle reference (``Controller``
of ``model/controller.py``) from reset to READY, with a comparator that sees the ring under trim and
the corner's net offset in the present input order. Each ring gets cA + cB + 1 half steps, so every
seed keeps its own ring difference, from the trim's 0.25 % steps and the offset residue. With
rotation that difference becomes an image inside the band, which the SNDR counts. The OSR sweep and
the spectrum plot still scale each seed back exactly to the corner's trimmed full scales, so their
SNDR with rotation leaves the trim residue out, and their thermometer curve is the swapped
thermometer, against which the OSR sweep also takes its reductions.

Noise
-----

The model bench runs .noise at the corner on the cells with their outputs held, without KLU, and
prints three densities: a cell's own output current noise (white level and 1/f corner), the noise
that the bias and trim branches put on a ring's VG node, referred to a cell's current and common to
the ring's eight cells (white level, 1/f corner and the node's pole), and one load resistor's
current noise, which the bench checks against 4kT/R. The model draws seeded sequences from them: a
sample is the mean current over the 10 ns clock period, so a white density S becomes a per-sample
sigma of S sqrt(fs/2), and the 1/f parts and the ring's part behind its pole are shaped over the
record. Each cell's noise takes its POL sign and goes to the channel its CH bit names, so the ring's
common part acts as noise on the ring's gain. ngspice has no periodic noise analysis, so these
figures are an estimate from .noise at the operating point.

At tt the ring's common part, about 6.5 pA/rtHz a cell below a pole near 18 MHz and correlated over
eight cells, limits the SNR with noise alone to about 73 dB. The cells' own noise and the loads alone
would give about 84 dB. As gain noise it mixes the shaped quantisation noise outside the band and the
tone into the band, which costs the merged mode most. The SNDR with noise is the median of the first
five trimmed seeds, and the bench prints the same five seeds' SNDR without noise beside it.

Running it
----------

Run the model on a cells file::

    python3 model/wadq_model.py tests/cases/model_cells.txt --osr 64

``--selection merged`` or ``--selection thermometer`` prints the same figures for that mode under
the mode's own names (``sndr_merged_db``, ``inband_reduction_merged_db`` and so on), the reductions
against plain thermometer selection, so the thermometer mode prints none.

The file holds ``key = numbers`` lines, and an indented line continues the key above it. Anything
after ``#`` is a comment.

==============  ========  ===================================================================
key             numbers   meaning
==============  ========  ===================================================================
cells           16        cell currents in A at T = 16, H = 0, ring 1 cells 0 to 7 then ring 2
cell_errors     16        instead of cells, relative errors against 40 uA
trim1, trim2    2         applied T (0 to 31) and H (0 or 1) of each ring
offset_pct      2         comparator net offset in each input order, % of full scale
offset_v        2         instead of offset_pct, in V across the load
load_ohm        1         load for offset_v, 1000 if left out
iq_mismatch     1         relative gain difference of the I and Q output paths
==============  ========  ===================================================================

A missing file or key, a wrong count, a value that is not a number or a trim code out of range
stops the model with exit status 2 and a message.

A bench calls ``wadq_model.figures(cells, trims, offset_pct, iq_mismatch, osr=64, sigma=0.01,
seeds=range(20))`` and compares ``wadq_model.ring_full_scales(cells, trims)`` (A, ring 1 and ring 2)
with the transistors' full scales. The main figures are:

=============================  ====================================================================
figure                         meaning
=============================  ====================================================================
inband_reduction_db            in-band DAC error, plain thermometer over rotation, median of the seeds
inband_reduction_raw_db        the same with only a x fitted, so the image counts
inband_reduction_printed_db    thermometer with the ring swap over the printed rule
sndr_rotation_db               SNDR with rotation, median of the seeds (also thermometer,
                               swapped_thermometer, printed)
sndr_ideal_db                  SNDR of the loop with an ideal DAC
sndr_corner_db                 SNDR with rotation and the corner's own cells
image_dbc                      10 log10((abs(b)^2 + abs(c)^2) / abs(a)^2) of the worst seed, fitted on
                               a DAC that holds only that seed's trimmed ring full scales and the path
                               gains; also split into iq and ring, and the median of the seeds
image_corner_dbc               the same for the corner's own trimmed rings
ring_difference_worst_pct      the largest ring difference after trim among the seeds
trim_faults                    seeds whose search raised FAULT
ring1_full_scale_ua            full scale of each ring after the trim, and its error against 320 uA
offset_residue_pct             mean of the two offsets, which the trim can't cancel
offset_spread_codes            difference of the two offsets in trim codes of 0.5 %
=============================  ====================================================================

Records
-------

``make osr-sweep`` writes ``doc/osr_sweep.txt`` and ``doc/osr_sweep.png`` (OSR 32 to 256, nominal
cells and 1 % seeds), and ``make spectrum`` writes ``doc/model_spectrum.png`` (seed 0, rotation and
thermometer with the ring swap, the band at OSR 64 shaded). Neither target is part of ``make all``.

.. image:: osr_sweep.png

.. image:: model_spectrum.png

The tests are in ``tests/test_model.py`` and take about 16 s.
