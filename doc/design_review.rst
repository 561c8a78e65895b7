Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete cases
through it and recomputed its budgets. Each finding below was fixed in the plan, and the last column
names the test or run that covers it now. A finding whose part is not built yet says so, and its
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The pointer rules as printed, and "clockwise at even samples, counter-clockwise at odd ones",
       left the in-band error at +fs/4 within 4 dB of thermometer selection (random codes, 1 % cells).
     - blocks the in-band row
     - The I ring reverses and starts on its last cell, and the Q ring carries on, as derived from
       equations (23) to (28) of *A Noise-Shaping Algorithm of Multi-bit DAC Nonlinearities in Complex
       Bandpass Delta-Sigma AD Modulators*, section 3.
     - ``tests/test_controller.py``: RTL against the cycle reference on 1,104 written vectors, and the
       rule checked by hand. The model's notch test is not built yet.
   * - P2
     - A full-scale difference e between the rings becomes g e (-1)^n x*, an image inside the band;
       0.5 % cut the raw improvement from about 40 dB to 8 dB.
     - blocks the in-band row as raw error
     - The DAC error is the residue after fitting a x + b x* + c (-1)^n x*; b and c form the image row.
     - Not built yet (model).
   * - O1
     - A transparent latch in the driver let code k+1 through while CLK was high, so the sample 9 ns
       after edge k+1 read k+1 (4 LSB on the stream 8, 4, 0, 4).
     - blocks function
     - Edge-triggered master-slave register on the rising edge; CH and POL change on the falling edge.
     - ``settle`` bench (CH and POL change on the falling edge, outputs read before and after it);
       ``whole`` bench, rows function_tt and function.
   * - O2
     - Two settle cycles per decision are 2 to 3 tau of the ring node: a ring 3.8 % high trimmed to
       -0.69 %, 1.04 % worst with the other terms.
     - blocks fs_error at ss_hot
     - Four settle cycles per decision, 12 cycles after enable: 136 cycles against 160.
     - ``startup`` bench at every corner (rows fs_error, startup). The controller gives five cycles of
       settling before each comparison (``tests/cases/controller_vectors.txt``).
   * - O3
     - A binary search is one-sided and (cA + cB) >> 1 truncates, so the rings could differ by 0.75 %.
     - degrades fs_error and the image
     - Half-step unit, off during the searches; the ring applies cA + cB + 1 half steps.
     - Vectors with codes of odd difference in ``tests/cases/controller_vectors.txt``; ``startup`` bench.
   * - O4
     - OUTIP has 0.33 pF and TREF tens of fF, so kickback moved TREF more than OUTIP with the same sign
       in both input orders, tens of mV against a 1.6 mV step.
     - blocks fs_error
     - TREF is a fifth identical load branch, idle comparator copies load the other outputs, and
       eight idle units give TREF the array's drain capacitance (Design failures, "Trim biased high by
       comparator kickback").
     - ``comparator`` bench (offset in both input orders by transient, through the load branches);
       ``startup`` bench.
   * - O5
     - A 320 uA source with 1 MOhm in parallel delivers 0.28 % less, and a voltage ratio measures Rref
       against a replica instead of the current.
     - degrades fs_error
     - Bench references have 100 MOhm in parallel; fs_error compares the ring current with the
       current delivered into Rref, both measured by series probes in the same run.
     - ``startup`` bench and ``tests/test_figures.py`` (fs error of known currents, both orders).
   * - L3
     - Mismatch ran at the typical corner only, and no corner took rsil below 0.975 kOhm.
     - rows could not judge the requirement
     - Mismatch samples at four corners; the fast corner is ff_cold with rsil at bcs.
     - The locked rows unit_mismatch and fs_error_mismatch.
   * - L4
     - With no reference both rings trimmed to code 0 and READY rose as usual, silently.
     - minor
     - FAULT when a search ends at 0 or 31 or the two codes of a ring differ by more than 12.
     - Vectors for rails, spread and a missing reference in ``tests/cases/controller_vectors.txt``.
       A start-up run with the reference absent is not built yet.
   * - L5
     - Cell 0 against its own ring mean reads sqrt(7/8) sigma, so a true 1.07 % passes 1.0 %.
     - minor
     - Cell 0 against the mean of the other seven, times sqrt(7/8).
     - ``tests/test_figures.py`` (known injected error of 1 %); ``array`` bench.
   * - B1
     - About 1,100 devices; at 20 to 30 ms a step the whole deck takes 14 to 35 minutes.
     - blocks rows by time-out
     - Driver clock gated during the trim; minutes = 60 on long benches; run times recorded.
     - Run times in the README.
   * - B4
     - Power is 1.65 to 1.85 mW, not 1.4, and averaging over the trim adds the 0.38 mW reference.
     - degrades the power margin
     - Power measured after READY; controller budget 0.5 mW.
     - ``whole`` bench, row power. The trim registers are enabled, not clock-gated (see pending).
   * - B5
     - The headroom budget asked for a switch source node under 0.45 V, which contradicts the switch
       drive.
     - minor
     - Headroom stated as the stack under the switch source node with the switch Vgs at most 0.67 V
       at ss_cold.
     - ``settle`` and ``whole`` benches at ss_cold and ss_hot.
   * - R1
     - The settle bench had no clock gate, so up to 0.6 ns in the gate at the slow corner went unseen.
     - blocks settling
     - The clock gate and its buffer are inside ``wadq_core`` with the sixteen drivers and their wire
       load, and the settle bench measures from the CLK pin.
     - ``settle`` bench.
   * - R2
     - No configuration checked DRC, LVS or extraction of the drawn array.
     - blocks the extracted rows
     - A configuration of kind analog for ``wadq_array`` once it is drawn, with the same limits.
     - Not built yet (array layout).
   * - R3
     - The controller's power from the synthesised netlist leaves out the clock tree and wiring.
     - degrades power
     - Take the controller's power from the routed netlist with its parasitics.
     - Not built yet (controller flow); the power row uses the synthesised netlist meanwhile.
