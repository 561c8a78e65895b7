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

Results
-------

The figures below come from the schematic, with the leaves of commit ``f60c7b1`` (bias, trim DAC,
unit, array, driver, comparator and load as first cut) and the wire loads estimated from the array's
floor plan. The comparator and trim DAC are being redesigned, so the table must be made again on
the merged design. Run times are wall-clock minutes with two runs at a time on a shared machine.

``settling`` (at most 0.1 LSB) is the only row that the settle bench judges at any corner. The
trim bench's ``fs_error_pct`` is held to the 1 % of ``fs_error_mismatch``, here without mismatch.
The array and comparator benches print figures that no row judges without samples.

=============  ==============  =====================================================  ========  ====
bench          corner          figures                                                result    min
=============  ==============  =====================================================  ========  ====
array          ss_high_cold    cell current 40.115 uA at code 16, every cell alike    reported  0.3
array          ff_low_hot      cell current 40.263 uA (+0.66 %)                       reported  0.3
array          sf_low_hot      cell current 40.082 uA                                 reported  0.2
array          ss_bcs_cold     cell current 39.974 uA                                 reported  0.3
settle         ss_high_cold    0.0025 LSB (load 974 Ohm)                              met       1.5
settle         ff_low_hot      0.0485 LSB (load 1346 Ohm)                             met       1.4
settle         sf_low_hot      0.0486 LSB (load 1346 Ohm)                             met       1.6
settle         ss_bcs_cold     0.0010 LSB (load 736 Ohm)                              met       1.7
trim           ss_high_cold    0.033 %; codes 15, 15 and 15, 15; 0.28 % untrimmed     met       2.8
trim           ff_low_hot      0.682 %; codes 16, 16 and 12, 16; 0.43 % untrimmed     met       2.4
trim           sf_low_hot      0.117 %; codes 15, 15 and 15, 15; 0.13 % untrimmed     met       2.5
trim           ss_bcs_cold     0.186 %; codes 16, 16 and 15, 16; 0.06 % untrimmed     met       3.0
comparator     ss_high_cold    trip -0.014 and -0.014 mV, decision 3.4 ns             reported  0.8
comparator     ff_low_hot      trip -0.020 and +0.020 mV, decision 4.6 ns             reported  0.8
comparator     sf_low_hot      trip -0.020 and +0.020 mV, decision 5.6 ns             reported  0.8
comparator     ss_bcs_cold     trip +0.011 and -0.011 mV, decision 5.0 ns             reported  0.7
=============  ==============  =====================================================  ========  ====

The trim codes are given per ring as the searches with SWAP low and high. Every comparator run
resolved a quarter step in both input orders.

Nothing failed a row. Two results need watching.

* At ``ff_low_hot`` the trim ends 0.68 % high on ring 1, against 0.03 to 0.20 % at the locked
  corners. Both of ring 1's searches trip at the same point (0.68 % above the reference, when the
  search code plus a half step is held), so the error does not change sign with SWAP and the mean
  of the two searches cannot remove it. Ring 2's search with SWAP low tripped 1.31 % below the
  reference, its search with SWAP high 0.68 % above. A rerun of that trim that saved the
  comparator's nodes shows wrong decisions at OUTIP - TREF of -1.9 mV (ring 1, both orders) and of
  +2.4 and +4.6 mV (ring 2, SWAP low), while the input pair's gates followed OUTIP - TREF within
  0.2 mV from 1.5 to 2.5 ns after the clock. A full trim step is 2.1 mV there. The same difference
  of -1.9 mV was judged right in ring 2's first decision, so the error depends on the comparator's
  history. Its own bench at that corner reads trip points of 0.02 mV and does not show this.
* At ``ff_low_hot`` the cascode MP2 of the bias diode (``wadq_bias``) is in triode. Its source-drain
  voltage is 0.047 V against a saturation voltage of 0.142 V (an
  operating point of the array bench's circuit at that corner), with 40.0 uA through it. MP1 below
  it keeps 0.214 V against 0.137 V. The cells at code 16 carry 40.263 uA, 0.66 % above nominal,
  which the trim absorbs. These are the figures of finding C10 of the design review.
