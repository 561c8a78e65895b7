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
     - ``tests/test_controller.py``: RTL against the cycle reference on its written vectors; the
       ``logic`` bench; ``tests/test_model.py``: the notch of the error at +fs/4, not at -fs/4, for
       random codes; the ``model`` bench at every corner (row inband_error against plain thermometer
       selection, 33.8 to 34.2 dB), which also prints the printed rule's reduction against
       thermometer with the ring swap (3.4 to 3.9 dB, reported only).
   * - P2
     - A full-scale difference e between the rings becomes g e (-1)^n x*, an image inside the band;
       0.5 % cut the raw improvement from about 40 dB to 8 dB.
     - blocks the in-band row as raw error
     - The DAC error is the residue after fitting a x + b x* + c (-1)^n x*; b and c form the image row.
     - ``tests/test_model.py``: a pure ring-gain difference lands in c and an I/Q gain difference in b,
       each leaving a residue below 1e-12; the ``model`` bench (rows inband_error and image).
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
     - Four settle cycles per decision, 12 cycles after enable: 136 cycles against 160, and 156 since COMP is taken a cycle later (R3).
     - ``whole`` bench at every corner (rows fs_error, startup). The controller gives five cycles of
       settling before each comparison (``tests/cases/controller_vectors.txt``).
   * - O3
     - A binary search is one-sided and (cA + cB) >> 1 truncates, so the rings could differ by 0.75 %.
     - degrades fs_error and the image
     - Half-step unit, off during the searches; the ring applies cA + cB + 1 half steps.
     - Vectors with codes of odd difference in ``tests/cases/controller_vectors.txt``; ``whole`` and
       ``trim`` benches.
   * - O4
     - OUTIP has 0.33 pF and TREF tens of fF, so kickback moved TREF more than OUTIP with the same sign
       in both input orders, tens of mV against a 1.6 mV step.
     - blocks fs_error
     - TREF is a fifth identical load branch, idle comparator copies load the other outputs, and
       eight idle units give TREF the array's drain capacitance (Design failures, "Trim biased high by
       comparator kickback").
     - ``comparator`` bench (offset in both input orders by transient, through the load branches);
       ``whole`` and ``trim`` benches.
   * - O5
     - A 320 uA source with 1 MOhm in parallel delivers 0.28 % less, and a voltage ratio measures Rref
       against a replica instead of the current.
     - degrades fs_error
     - Bench references have 100 MOhm in parallel; fs_error compares the ring current with the
       current delivered into Rref, both measured by series probes in the same run.
     - ``whole`` and ``trim`` benches, ``tests/test_figures.py`` (fs error of known currents, both
       orders).
   * - L3
     - Mismatch ran at the typical corner only, and no corner took rsil below 0.975 kOhm.
     - rows could not judge the requirement
     - Mismatch samples at four corners; the fast corner is ff_cold with rsil at bcs.
     - The locked rows unit_mismatch and fs_error_mismatch.
   * - L4
     - With no reference both rings trimmed to code 0 and READY rose as usual, silently.
     - minor
     - FAULT when a search ends at 0 or 31 or the two codes of a ring differ by more than 12.
     - Vectors for rails, spread and a missing reference in ``tests/cases/controller_vectors.txt``;
       ``noref`` bench, the whole circuit started without the reference, row fault_without_reference
       (every search rails at code 0, READY rises after 156.44 cycles, FAULT high).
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
     - ``whole`` bench, row power, with the controller's share from its routed netlist and SPEF
       (1.72 mW at tt in the CI run of 5b3b738, controller 0.59 mW, over its 0.5 mW budget). The trim and search registers
       are clock-gated after READY (C1).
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

Review of the first cut
-----------------------

The first cut was reviewed on the schematic at every corner, at nine crossings and over mismatch.
Nothing here eases a row. Findings still open are marked so.

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The power figure was wrong both ways: the LSB replica hung on the IP's supply (0.19 mW), and
       OpenSTA took reset and enable at a duty of 0.5, so the controller read 0.60 mW where the run's
       own activity gives 0.71 mW; the trim and search registers were clocked in normal operation.
     - blocks power once measured right
     - Replica and bench cells on a supply of their own; the controller's power from a gate-level
       replay of the run's own inputs; the trim and search registers' clock stops after READY
       (0.71 to 0.43 mW on the same replay).
     - ``whole`` bench, row power, with the controller replayed on its routed netlist (clock tree
       included) and its SPEF (1.72 mW at tt in the CI run of 5b3b738, controller 0.59 mW; 1.55 and 0.42 mW on the
       synthesised netlist in the CI run of 2068bac); ``tests/test_controller_power.py``: a toggle
       rate of one and of one half a cycle against OpenSTA's own figure for that activity, 50 fF of
       SPEF wiring against its 1/2 C V^2 f, a late window, a garbled VCD, a missing netlist or SPEF
       and an unknown input.
   * - C2
     - The settle figure compared the output 4 ns after an edge with the output 9.8 ns after it, so
       frozen outputs read 0.0000 LSB.
     - blocks settling as a gate
     - Each step is judged against the settled level of its code, taken at the ends of the holds at
       the start (from the operating point to the fifth clock edge) and at the end (two cycles); a
       step that doesn't start at the previous code or end at its own within 0.5 LSB is refused.
     - ``settle`` bench; ``tests/test_figures.py``: an exponential step of known tau, a frozen output,
       a half-size step, a wrong start, swapped outputs, a missing edge.
   * - C3
     - The array figure measured cell 0 only, so a dead cell 3 or a cell 0 drawn 5 % large passed.
     - hides a drawn or netlisted cell fault
     - All sixteen cells are measured in one DC sweep; each cell's error against its ring and the
       worst are printed; a cell more than 5 % from its ring's median is refused.
     - ``array`` bench; ``tests/test_figures.py``: a known cell, a dead cell, cells 6 % high and low,
       a missing cell, the worst in both orders.
   * - C4
     - Settling at ss_hot held only with 20 fF on each output; a drawn array has 50 to 100 fF.
     - blocks settling once drawn
     - Wire loads from a floor plan of the array before drawing (47.5 fF on each output bus); ring
       drivers with a shorter clock path and a make-before-break crossing; the drawn array's output
       buses on Metal3 in one channel between the two unit rows, each beside VSS tracks.
     - ``settle`` bench on the extracted array: 50.2 to 54.2 fF of wiring on each output bus and 7.7
       to 10.1 fF on each gate line (``net_caps`` bench of ``signoff/wadq_array.toml``), and
       0.0471 LSB at ss_hot in the CI run of 2068bac (0.0383 LSB with the floor-plan estimate).
   * - C5
     - The comparator offset was 2.9 mV sigma at ff_cold (1.24 % of full scale), so about 3 % of good
       chips raised FAULT.
     - degrades yield, false FAULT
     - Larger input pair and latch, longer short devices, a later evaluation: 1.23 mV sigma at
       ff_cold (0.52 %), upper 95 % bound 0.67 %; spread limit 13 codes.
     - ``make offset-record`` (``doc/offset_record.txt``, 30 samples at ff_cold and ss_hot);
       ``trim`` bench over mismatch (row fs_error_mismatch).
   * - C6
     - Kickback cancellation rests on OUTIP and TREF carrying equal capacitance.
     - degrades fs_error once drawn
     - TREF runs as a dummy bus beside OUTIP through the channel, over the same length, with the idle
       units' drains joined in pairs so that its 32 drains need four taps against OUTIP's sixteen.
     - Extracted wiring of OUTIP 54.23 fF and of TREF 58.95 fF, a difference of -4.72 fF against the
       5 fF bound (the project's row outip_tref_balance in ``signoff/wadq_array.toml``); fs_error and
       fs_error_mismatch on the extracted array (README).
   * - C7
     - The trim DAC's 0.5 x 0.5 um units gave the 15 to 16 step a sigma of 0.46 step.
     - degrades fs_error
     - Cascoded 1 x 3 um units with a reference branch of their own: sigma 0.10 step, every step
       between 0.71 and 1.32 steps at 3 sigma.
     - ``make trim-record`` (``doc/trim_steps.txt``, 30 samples at tt and ff_cold); ``trim`` bench.
   * - C8
     - Sign-off cost about 470 CPU minutes, about 4 hours on two cores.
     - blocks every landing on a two-core machine
     - The mismatch row of the full scale on the short trim bench, the start-up in the whole bench,
       ring drivers, lighter dummy loads, kit inverters on the bridged outputs, a looser tolerance
       for the code stream only.
     - The run times in the README, from signoff's run logs (172.3 CPU minutes in the CI run of 5b3b738, both configurations, longest run 14.2 minutes).
   * - C9
     - Dropping the railed-first-search term, or > turned into >= on the spread limit, passed every
       written vector.
     - hides a FAULT bug
     - Vectors with one railed search and a spread of 2, and spreads of exactly 13 and 14.
     - ``tests/test_controller.py``: both slips, planted in copies of the RTL, fail 71 and 142
       vectors.
   * - C10
     - The bias diode's cascode MP2 has 0.047 V across it against 0.142 V of saturation voltage at ff,
       1.08 V, 85 C with rsil high; the ring moves +0.68 %, which the trim absorbs.
     - minor, watch
     - Open: MP2 is not re-biased yet.
     - ``make -j4 crossed`` (``doc/crossed_corners.rst``), which also shows the trim ending at 0.79 %
       at that crossing (``signoff/pending``, crossed-ff-low-hot).

Review of the changes after the first cut
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A separate start-up deck, 24 trim samples, two array configurations and faults on long rows
       summed to 230 to 380 CPU minutes.
     - blocks landing on two cores
     - The whole bench gives the start-up's figures, the trim bench takes the mismatch row, the array
       bench sweeps its cells in one DC analysis, and the planted fault aims at the settling row.
     - The run times in the README (172.3 CPU minutes in the CI run of 5b3b738, both configurations, longest run 14.2 minutes).
   * - D2
     - TREF and its idle units drawn inside the array while its schematic has no TREF port.
     - blocks LVS
     - wadq_array gains TREF and VDD ports and holds the eight idle units (source gate on VSS, IP
       switch gate on VDD, every drain on TREF), so that TREF's drains match OUTIP's over the trim's
       output range.
     - LVS of wadq_array in ``signoff/wadq_array.toml`` (matched), and its planted fault, two
       neighbouring gate pins exchanged, which LVS refuses.
   * - D3
     - A trim bench built from the leaves alone would lack the core's wires and the drivers' state.
     - degrades fs_error_mismatch as a gate
     - The trim bench runs ``wadq_core_analog`` with the extracted array, the gates held through kit
       cells.
     - Without mismatch it ends on the whole run's search codes at all four locked corners (15, 16 15
       15 15, 15 and 14 at tt, ss_cold, ss_hot and ff_cold) (README).
   * - D4
     - The spread limit set from 6 samples.
     - false FAULT
     - Set from 30 samples at ff_cold, with the upper bound of sigma and rail trips included.
     - ``make offset-record``.

Review of the signed-off design
-------------------------------

The design that met every locked row was read again as a designer would, with operating points over
every code at ss_hot, settle decks with the source nodes saved, a split-reset copy of the RTL,
OpenSTA on the routed netlist and a power replay. A second review read the plan for the merged
selection mode and these repairs. The model now trims every seed (R1), carries noise (N1) and
models the merged and thermometer selections, and the controller has thermometer selection. The
dynamic error (E3), the I/Q path mismatch from a simulation (R4) and the merged mode in the
controller's RTL (E1, E5), whose first form missed setup at the slow corner, are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2, E4
     - RST_N's release was neither synchronised nor timed. The always-running registers are clocked
       0.34 ns after the falling edge at the slow corner and the gated trim registers up to 1.02 ns
       after it, so a release between the two, with EN high, lost the start-up selection and ring 1
       trimmed to code 31 with FAULT high. A synchroniser alone lands in the same window.
     - blocks start-up
     - Two synchroniser flops release the selection registers, a third releases the trim registers
       one edge later, the start-up selection follows the trim's phase at every edge, and the SDC
       times recovery and removal of the synchronised resets on each register's own clock.
     - ``tests/test_gate_release.py``: the routed netlist with its SDF in Icarus, RST_N released with
       EN high at 20 offsets across a period, slow and fast delays, READY, FAULT and trim codes
       against zero delay (the earlier release fails it at the slow corner); the ``logic`` bench's
       reset test; recovery and removal slack in the ``flow`` bench.
   * - R3
     - COMP was taken as arriving 4.0 ns after the falling edge, while it arrives about 7.3 ns after
       it at ss_hot, and its worst path had -0.10 ns of slack at the slow corner.
     - timing hole in the trim
     - CMPCLK is a generated clock, COMP arrives 6.0 ns after it (5.19 ns in the comparator bench at
       ss_hot), and it is taken at the second falling edge after CMPCLK rises. A decision takes seven
       cycles and the trim 156.
     - ``flow`` bench, setup and hold rows at both corners (COMP's worst path +10.35 ns at the slow
       corner in OpenSTA); ``whole`` bench, row startup.
   * - R5
     - At ss_hot with the trim at code 31 the cascode ran 33 mV below its vdss and the switch 50 mV.
     - degrades output impedance
     - Source 20 um by 2.5 um (WL 50 um2), switches 5.5 um by 0.13 um, VCAS re-centred (0.608 V at
       ss_hot); the idle units' QN drains moved to VSS so that TREF keeps OUTIP's capacitance.
     - ``array`` bench, reported margins over vdss from replicas at the cells' node voltages:
       source 36.9 mV and cascode 39.1 mV at code 31, switch 13.7 mV at code 16, ss_hot.
   * - R6
     - The comparator's input switches stayed closed while its tail fired, and the kick moved OUTIP
       and TREF unequally, so the trim ended at 0.79 % at ff, 1.08 V, 85 C without mismatch.
     - degrades fs_error
     - Four phases while EN (REFEN) is high, the switches opening before the tail; at rest the
       switches are open, the gates clamped and the tail off.
     - ``signoff/wadq_crossed.toml``, row trim_crossed (within 0.5 %) at four crossings; the
       ``comparator`` bench (kick 0.013 mV or less); rows fs_error and fs_error_mismatch.
   * - R7
     - The settling row can't see the switches' crossing, so the planted break-before-make driver
       passed it.
     - the slip passes
     - The settle bench prints handover_lsb, the largest excursion of a channel that keeps its code
       through a ring handover, held at 0.5 LSB by the project's row handover.
     - ``settle`` bench, row handover, and the planted driver judged by it. The landed driver and
       cell miss the row (0.70, 0.65, 0.48 and 1.00 LSB at the four corners), and neither a register
       for every switch gate nor an ideal lower gate swing met it on copies (Design failures, "Ring
       handover above the code boundary"), so both stand in ``signoff/pending``.
   * - R8
     - The controller drew 0.59 mW against its 0.5 mW budget.
     - degrades the power margin
     - One clock inversion through an always-open kit clock gate, 70 % utilisation, no port buffers,
       buf_2 clock buffers, the rotation state kept by ring, each cell taken by one comparison of its
       distance from the pointer with the code instead of a rotated mask.
     - ``whole`` bench, row power, which counts the replay with the routed netlist's typical delays
       (0.455 mW in the CI run of 8b2f151, 0.484 mW with MODE and thermometer selection in that of
       9833b9d; 0.403 and 0.430 mW with zero delay).
   * - R1
     - The model's seeds were scaled back exactly to the corner's trimmed full scale, so the SNDR with
       rotation (about 94 dB) never saw the trim's 0.25 % steps or the offset residue, which the ring
       swap turns into an image inside the band.
     - the headline figure overstated the product
     - Each seed is trimmed by the controller's cycle reference with the corner's offsets in both
       input orders and keeps its own ring difference; image_dbc is the worst seed's; the raw
       reduction and the SNDR with the image counted are printed beside the row.
     - ``model`` bench at every corner (CI run of a14d86e: SNDR with rotation 65.5, 65.5, 62.7 and
       67.2 dB, worst ring difference 0.41 %, image -53.3 dBc at worst); ``tests/test_model.py``:
       a ring at a half step, one half step of offset in one order, offsets of both signs, a railed
       search with FAULT.
   * - N1
     - The model had no noise.
     - the model's SNDR was not the circuit's
     - A .noise deck in the model bench gives a cell's own noise, the ring's common noise on VG and
       a load's noise (checked against 4kT/R); the model applies them as seeded sequences.
     - ``model`` bench; ``tests/test_model.py``: the floor against a hand calculation, the 1/f rise,
       fixed seeds, noise off leaving every figure alone. The ring's common noise limits the SNR to
       about 73 dB at tt (Design failures, "Ring node noise above the noise budget"), which is open.
   * - E5 (model)
     - The merged mode had no cycle reference to check an RTL against.
     - blocks the merged mode
     - ``Merged`` in the controller's cycle reference: eight I/Q pairs under seven blocks, fifteen
       first-order fs/4 shapers, each part of s nearest the state within Eqs. (9) to (11) of the tree
       DAC paper, ties on a toggle.
     - ``tests/test_controller.py``: every state reachable from reset within +-1 (blocks) and +-2
       (pairs), 100,000 random samples realising the codes with eight cells a channel and one I and
       one Q cell a pair; ``model`` bench prints the merged and thermometer modes' figures.
   * - E2
     - A comparator held in reset at rest would load OUTIP with its 400 fF input pair and take
       settling at ss_hot from 0.047 to about 0.45 LSB.
     - blocks settling
     - The comparator rests with its switches open whenever EN is low.
     - ``settle`` bench, which holds REFEN low, row settling at every corner.
   * - R9
     - The in-band reduction was taken against thermometer with the ring swap, not plain thermometer
       selection.
     - the row's figure was not the row's
     - The reference is the thermometer mode.
     - ``tests/test_model.py``; ``model`` bench (33.8 to 34.2 dB).
