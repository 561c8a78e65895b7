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
trim           ss_high_cold    0.040 %; codes 15, 15 and 15, 15; 0.29 % untrimmed     met       2.0
trim           ff_low_hot      0.792 %; codes 13, 13 and 13, 13; 0.46 % untrimmed     met       1.8
trim           sf_low_hot      0.606 %; codes 14, 14 and 14, 14; 0.14 % untrimmed     met       1.9
trim           ss_bcs_cold     0.172 %; codes 16, 16 and 16, 16; 0.08 % untrimmed     met       2.0
comparator     ss_high_cold    trip +0.014 and -0.014 mV, decision 3.0 ns             reported  0.6
comparator     ff_low_hot      trip +0.020 and -0.020 mV, decision 4.0 ns             reported  0.6
comparator     sf_low_hot      trip +0.020 and -0.020 mV, decision 4.8 ns             reported  0.6
comparator     ss_bcs_cold     trip +0.011 and -0.011 mV, decision 4.6 ns             reported  0.6
=============  ==============  =====================================================  ========  ====

The trim codes are given per ring as the searches with SWAP low and high. Every comparator run
resolved a quarter step in both input orders.

Nothing failed a row. Two results need watching, and the first stands in ``signoff/pending``.

* At the two low, hot crossings the trim lands far from the reference: 0.79 % at ``ff_low_hot`` and
  0.61 % at ``sf_low_hot``, against 0.03 to 0.20 % at the locked corners. Every search of both rings
  ends on the same code in both input orders (13 at ``ff_low_hot``, with the ring 0.46 % high before
  the trim), so the error does not change sign with SWAP and the mean of the two searches can't
  remove it. An earlier run of the same bench with the first cut's comparator and trim DAC ended at
  0.68 % at ``ff_low_hot``. That run saved the comparator's nodes and showed wrong decisions at
  OUTIP - TREF of -1.9 mV (ring 1, both orders) and of +2.4 and +4.6 mV (ring 2, SWAP low), while the
  input pair's gates followed OUTIP - TREF within 0.2 mV from 1.5 to 2.5 ns after the clock. A full
  trim step is 2.1 mV there. The same difference of -1.9 mV was judged right in ring 2's first
  decision, so the error depends on the comparator's history. The comparator's own bench at that
  corner reads trip points of 0.02 mV and does not show this. The row still holds without mismatch,
  but with no margin for it. The cause is the comparator's tail turning on while its input switches
  are still closed (Design failures, "Trim pushed off by the comparator's own kickback at low, hot
  corners"), and the one fix tried so far was reverted.
* At ``ff_low_hot`` the cascode MP2 of the bias diode (``wadq_bias``) is in triode. Its source-drain
  voltage is 0.047 V against a saturation voltage of 0.142 V (an operating point of the array
  bench's circuit at that corner, first-cut bias, which is unchanged), with 40.0 uA through it. MP1
  below it keeps 0.214 V against 0.137 V. The cells at code 16 carry 40.27 uA, 0.68 % above nominal,
  which the trim absorbs. These are the figures of finding C10 of the design review. MP2 is not
  re-biased yet, because the error is inside the trim range.

Once the array was drawn, the trim bench was run again at ``ff_low_hot`` with the extracted array
(``make build/crossed/trim.ff_low_hot.log`` on commit b2b6718). Every search ended on code 13 and the
worse ring at 0.79 %, as on the schematic, so the drawn array's wiring did not change the result
at that corner. The other crossed runs were not repeated.
