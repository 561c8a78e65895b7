Crossed corners
===============

The locked corners pair a low supply with the slow process and a high supply with the fast one.
The specification's ranges (1.08 to 1.32 V, -20 to 85 C) also hold the crossings, where a slow
process meets a high supply or a fast process meets a low supply and heat. These crossings are
run outside CI, once each, on the shortest bench of every block, without mismatch.

Corners
-------

=================  =======  ======  =====  ============  ====================================
corner             process  supply  temp   rsil, cmim    why
=================  =======  ======  =====  ============  ====================================
``ss_high_cold``   ss       1.32 V  -20 C  wcs           slow devices with the most headroom
``ff_low_hot``     ff       1.08 V  85 C   wcs           the least headroom for the bias cascodes
``sf_low_hot``     sf       1.08 V  85 C   wcs           slow NMOS cells and switches, fast PMOS
                                                         bias and trim units
``ss_bcs_cold``    ss       1.08 V  -20 C  bcs           the smallest trim step at the
                                                         comparator (0.73 kOhm loads)
=================  =======  ======  =====  ============  ====================================

The specification names no supply and temperature for the ss corner with rsil and cmim at their
low end, so ``ss_bcs_cold`` takes those of ``ss_cold``.

Running
-------

To run every bench at every crossing, two at a time, you type::

   make -j2 crossed

The target writes ``build/crossed/wadq_crossed.toml``, which includes ``signoff/wadq.toml`` and adds
the four corners, so the benches, cells and rows are those of the project. Each run goes to
``build/crossed/BENCH.CORNER.log``, ending with signoff's exit status and the run time, and the
target prints every figure and row at the end. The runs are made again every time, because the
leaves they depend on are not tracked. A failing row does not stop the target.

The three rows of the crossings, ``trim_crossed`` (within 0.5 %), ``settling_crossed`` (at most
0.1 LSB) and ``handover_crossed`` (at most 0.5 LSB), are held by ``signoff/wadq_crossed.toml``, which
simulates the extracted array and which CI runs. In the CI run of commit 8b2f151 they read:

=============  ============  =================  =================
corner         trim_crossed  settling_crossed   handover_crossed
=============  ============  =================  =================
ss_high_cold   0.199 %       0.0100 LSB         0.641 LSB
ff_low_hot     0.018 %       0.0680 LSB         0.518 LSB
sf_low_hot     0.102 %       0.0971 LSB         0.456 LSB
ss_bcs_cold    0.210 %       0.0045 LSB         0.796 LSB
=============  ============  =================  =================

The handover row is unmet there as at the locked corners (``signoff/pending``), and settling at
``sf_low_hot`` keeps little margin, because the cells' wider switches load every output more. At
that crossing the outputs also drift for tens of nanoseconds after the operating point, so the level
of code 8 that the bench takes before its first step is 2.6 mV from the mirror of code 0's, which
adds to the figure.

To run the trim row at every crossing, you type::

   signoff sim signoff/wadq_crossed.toml trim --corner ss_high_cold,ff_low_hot,sf_low_hot,ss_bcs_cold --samples 0

Results
-------

The figures below come from the schematic, from ``make -j4 crossed`` on commit ``cdf9c2f`` (the
leaves of this release: the ring driver, the comparator with its larger input pair and the cascoded
trim DAC), with the wire loads estimated from the array's floor plan. Run times are wall-clock
minutes with four runs at a time.

``settling`` (at most 0.1 LSB) is the only row that the settle bench judges at any corner. The
trim bench's ``fs_error_pct`` is held to the 1 % of ``fs_error_mismatch``, here without mismatch.
The array and comparator benches print figures that no row judges without samples.

=============  ==============  =====================================================  ========  ====
bench          corner          figures                                                result    min
=============  ==============  =====================================================  ========  ====
array          ss_high_cold    cell current 40.117 uA at code 16, every cell alike    reported  0.1
array          ff_low_hot      cell current 40.272 uA (+0.68 %)                       reported  0.1
array          sf_low_hot      cell current 40.085 uA                                 reported  0.1
array          ss_bcs_cold     cell current 39.969 uA                                 reported  0.1
settle         ss_high_cold    0.0022 LSB (load 974 Ohm)                              met       1.3
settle         ff_low_hot      0.0388 LSB (load 1346 Ohm)                             met       1.2
settle         sf_low_hot      0.0583 LSB (load 1346 Ohm)                             met       1.2
settle         ss_bcs_cold     0.0011 LSB (load 736 Ohm)                              met       1.3
comparator     ss_high_cold    trip +0.014 and -0.014 mV, decision 3.0 ns             reported  0.6
comparator     ff_low_hot      trip +0.020 and -0.020 mV, decision 4.0 ns             reported  0.6
comparator     sf_low_hot      trip +0.020 and -0.020 mV, decision 4.8 ns             reported  0.6
comparator     ss_bcs_cold     trip +0.011 and -0.011 mV, decision 4.6 ns             reported  0.6
=============  ==============  =====================================================  ========  ====

Every comparator run resolved a quarter step in both input orders. The trim rows of that run are
replaced by the table below.

The trim bench was run again once the comparator had its four phases (``signoff sim
signoff/wadq_crossed.toml trim --corner ss_high_cold,ff_low_hot,sf_low_hot,ss_bcs_cold --samples 0``
on commit ``b400a30``, extracted array, comparator and the other leaves on the schematic, one run at
a time). The codes are given per ring as the searches with SWAP low and high.

=============  =====================================  ===============  =========  ====
corner         codes                                  before the trim  after      min
=============  =====================================  ===============  =========  ====
ss_high_cold   15, 15 and 15, 15                      0.29 %           0.040 %    1.2
ff_low_hot     15, 15 and 15, 15                      0.46 %           0.208 %    1.1
sf_low_hot     15, 15 and 15, 15                      0.14 %           0.108 %    1.1
ss_bcs_cold    16, 16 and 16, 16                      -0.08 %          0.172 %    1.1
=============  =====================================  ===============  =========  ====

Every search now ends on the code nearest the reference, and the error left is the quantisation of
the half step (at most 0.25 %). The row ``trim_crossed`` is met at every crossing.

Nothing failed a row. The first result below is mended, and the second needs watching.

* At the two low, hot crossings the first comparator left the trim far from the reference: 0.79 % at
  ``ff_low_hot`` and 0.61 % at ``sf_low_hot``, every search of both rings on code 13 at ``ff_low_hot`` and 14 at
  ``sf_low_hot``, in both input orders, so the mean of the two searches could not remove the error. Its input switches stayed
  closed while its tail turned on, and the kick reached OUTIP and TREF unequally (3 to 5 mV, the same
  in both orders). The comparator now opens its switches at the clock's rise, before its tail fires,
  and its gates track the inputs through the 50 ns before each decision, so the kick reaches neither
  input (0.01 mV or less in the comparator bench). The same crossings now end at 0.21 and 0.11 %.
* At ``ff_low_hot`` the cascode MP2 of the bias diode (``wadq_bias``) is in triode. Its source-drain
  voltage is 0.047 V against a saturation voltage of 0.142 V (an operating point of the array
  bench's circuit at that corner, first-cut bias, which is unchanged), with 40.0 uA through it. MP1
  below it keeps 0.214 V against 0.137 V. The cells at code 16 carry 40.27 uA, 0.68 % above nominal,
  which the trim absorbs. These are the figures of finding C10 of the design review. MP2 is not
  re-biased yet, because the error is inside the trim range.
