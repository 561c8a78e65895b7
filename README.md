# WADQ

WADQ is the quadrature feedback DAC of an fs/4 complex bandpass delta-sigma ADC for a low-IF receiver,
on IHP SG13G2 at 1.2 V. Each of the I and Q channels takes a 9-level code (0 to 8) at 100 MS/s. Two rings
of eight 40 uA NMOS cells serve the two channels and swap them every sample, so that complex element
rotation moves cell mismatch out of the band around +fs/4. At start-up the DAC trims each ring's full
scale against a 320 uA reference with a 5-bit current DAC and a StrongARM comparator.

## Block diagram

```
  IBIAS 40 uA -> [wadq_bias] --VCAS, VBP, VBPC-----------------------------+
                     |                    |                                |
  TRIM1 -> [wadq_trimdac 1]   TRIM2 -> [wadq_trimdac 2]                    |
                     | VG1                | VG2                            v
  CLK, DRVEN -> [wadq_driver x2, one a ring] -- 64 gates --> [wadq_array: ring 1, ring 2, ring references, dummies]
                     ^ CH1, CH2, POL[15:0]                                  | OUTIP OUTIN OUTQP OUTQN
                     |                                                      v
  DI, DQ, EN, RST_N -> [wadq_ctrl] <-- COMP -- [wadq_comparator] <- OUTIP, TREF     [wadq_load: 4 x (1 kOhm + 0.3 pF), Rref]
                        | TRIM1/2, CMPCLK, SWAP, DRVEN, REFEN, READY, FAULT          TREF <- 320 uA reference while REFEN
```

| block | kind | file |
|---|---|---|
| wadq_bias, wadq_trimdac, wadq_unit, wadq_array, wadq_driver, wadq_comparator, wadq_load | xschem leaves of sg13_lv devices and kit passives | `xschem/` |
| wadq_array layout | Magic Tcl script: 16 units, 8 idle TREF units, the two ring references and a row of dummies above and below, common centroid | `layout/wadq_array.tcl`, `layout/wadq_array_unit.tcl` |
| wadq_core | SPICE: `wadq_drivers` (the two ring drivers) and `wadq_core_analog` (bias, trim DACs, array, comparator, the comparator's input switches on the other outputs) | `spice/wadq_core.spice` |
| wadq | SPICE: the core, the controller through d_cosim (Icarus) and a kit cell on every bridged line | `spice/wadq.spice` |
| wadq_ctrl | SystemVerilog: complex element rotation and the start-up trim | `rtl/wadq_ctrl.sv` |

The loads stand for the integrator's input, so the benches place `wadq_load` at the DAC's pins.

Each ring has one driver. It holds one CH register for the ring (a ring always serves one channel) and
eight POL registers, all edge-triggered on the rising edge of CLK, and a NOR gate for each of the 32
switches, sized to rise faster than it falls so that one switch of a cell conducts at every instant.
The drivers' clock is a NAND of CLK and DRVEN inside each driver, which is free of glitches because
the controller changes DRVEN on the falling edge, while CLK is low.

## Array layout

![wadq_array layout](doc/wadq_array_layout.png)

`make layout` draws the array with Magic in batch (`layout/wadq_array.tcl`) into `build/layout/`. It
measures 190.0 by 109.8 um. Two rows of thirteen unit sites face one bus channel between them. The
upper row is mirrored, so that every switch sits beside the channel and every source device keeps
the same orientation. Columns 2 to 5 and 7 to 10 hold the sixteen active units, ring 1 at A2 B3 A4 B5
B7 A8 B9 A10 and ring 2 at the other eight of those sites, so each ring's centroid lies in the centre
column, where the ring references sit (R1 in row A, R2 in row B). Columns 0, 1, 11 and 12 hold the
eight idle units that load TREF, and a row of dummy units with every terminal on VSS lies above and
below. The channel carries the outputs and TREF on Metal3, in the order VSS, OUTIP, TREF, VSS, OUTIN,
VSS, OUTQP, VSS, OUTQN, VSS from row A, and they leave at the right edge, where the loads are placed.
The 64 switch gate lines come up on Metal4 from the bottom edge, where the ring drivers are placed,
and VG1, VG2 and VCAS enter at the left edge. The picture is made by `make layout-png`
(`layout/plot_layout.py` in KLayout).

`signoff/wadq_array.toml` judges the drawn array alone: DRC in the kit's KLayout deck, LVS against
the xschem netlist, the unit_mismatch row on its extraction with ideal ring references
(`benches/array_alone.sp`), and the project's row outip_tref_balance. Every bench of
`signoff/wadq.toml` simulates the extracted array. `make extracted` runs `signoff extract` and then
`layout/merge_fingers.py`, which turns Magic's separate fingers into copies with `m` and drops the
shorted dummies (920 devices become 158) and keeps every capacitor, so that the benches run as fast
as on the schematic. In a one-off AC deck, not kept, the merged and unmerged netlists gave OUTIP and
TREF the same capacitance to eight digits.

The wiring capacitance of the extracted array (`net_caps` bench, coupling counted on both nets):

| net | wiring |
|---|---|
| OUTIP | 54.23 fF |
| TREF | 58.95 fF |
| OUTIN, OUTQP, OUTQN | 50.32, 50.45, 50.17 fF |
| VG1, VG2 | 132.96, 131.02 fF |
| VCAS | 390.60 fF |
| switch gate lines | 7.65 to 10.10 fF |

OUTIP and TREF differ by 4.72 fF, inside the 5 fF that the kickback balance allows. Their whole
capacitance in the trim state at tt, devices included, was 118 and 127 fF at 0.9 V, 100 and 99 fF at
1.09 V, and 424 and 438 fF at 0.65 V, where the cascodes leave saturation (the same one-off AC deck).
Each idle unit keeps one switch on so that TREF follows OUTIP over that range.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row's figure at every corner, its
limit and its view (model, schematic or extracted array), the figures that are only reported, and
the main curves. This table gives the worst figure of each locked row from the same CI run.

| row | worst figure | limit | view | run |
|---|---|---|---|---|
| unit_mismatch | 0.74 % (ff_cold) | at most 1.0 % | extracted array | CI |
| unit_mismatch of the array alone (wadq_array) | 0.74 % (ff_cold) | at most 1.0 % | extracted array, ideal references | CI |
| settling | 0.0471 LSB (ss_hot) | at most 0.1 LSB | extracted array | CI |
| fs_error | -0.41 % (ss_hot) | within 1 % | extracted array | CI |
| fs_error_mismatch | 0.60 % (ff_cold, sample 3) | within 1 % | extracted array | CI |
| startup | 136.45 cycles | at most 160 | extracted array | CI |
| function_tt, function | 0.0041 LSB (tt), 0.0171 LSB (ss_cold) | at most 0.5 LSB | extracted array | CI |
| power | 1.72 mW (controller 0.59 mW) | at most 2.0 mW | extracted array, routed controller | CI |
| inband_error | 37.0 dB (ss_hot) | at least 20 dB | model | CI |
| model_agreement | 0.075 % (ss_hot) | at most 1 % | model against extracted array | CI |
| image (stretch) | -56.6 dBc (ss_cold) | at most -50 dBc | model | CI |
| logic_bench, logic_reset | 0, 0 | 0 | RTL in Icarus | CI |
| route | 0 violations | 0 | routed controller | CI |
| setup and hold slack, slow and fast | 0.131 ns (hold, fast) | at least 0 ns | routed controller, 5 % derate | CI |
| fault_without_reference (the project's own row) | FAULT high | FAULT high | extracted array | CI |
| outip_tref_balance (the project's own row, wadq_array) | -4.72 fF | within 5 fF | extracted array | CI |
| DRC, LVS (wadq_array) | no violation, matched | | drawn array | CI |

CI is `bash .ci/run` on a clean clone of commit 5b3b738 with `../shared` beside it and an empty HOME.
It passed in 36 minutes on 8 cores. `signoff run signoff/wadq.toml` ended in SIGNOFF OPEN with all
18 rows met, and the only open item is the planted driver fault below. `signoff run
signoff/wadq_array.toml` ended in SIGNOFF PASS. Four faults are planted. The layout fault (two
neighbouring gate pins exchanged) fails LVS. The logic fault (the ring that takes I keeps its
direction) gives 264 failures in the logic bench. The circuit fault that must move a figure of the
model (trim DAC bits 3 and 4 exchanged) lets the search converge on the transistors at code 23 and
leaves the model 4.03 to 4.09 % above them at the four corners, failing model_agreement. The driver fault (a crossing that
breaks before it makes) is no longer caught by the settling row on the extracted array (0.0973 LSB at
tt against the 0.1 LSB row) and stands in `signoff/pending` as a listed miss.

The power row takes the controller's share from a gate-level replay of the run's own controller
inputs (reset, enable, codes and the comparator's decisions) on the routed netlist, clock tree
included, with its SPEF and the kit's typical Liberty in OpenSTA (`benches/controller_power.py`). The
LSB replica and the bench's own kit cells sit on a supply of their own, so the supply figure holds
the IP alone.

### Records outside CI

| record | command | result |
|---|---|---|
| comparator offset, 30 samples at ff_cold and at ss_hot, both input orders | `make offset-record` | offset sigma 1.23 mV at ff_cold (0.52 % of full scale, upper 95 % bound 0.67 %) and 1.21 mV at ss_hot; the mean of both orders 0.28 and 0.73 mV |
| trim DAC steps near code 16, 30 samples at tt and at ff_cold | `make trim-record` | every step from 14 to 18 between 0.71 and 1.32 steps at 3 sigma; the 15 to 16 step has a sigma of 0.10 step at ff_cold (0.46 in the first cut) |
| model against OSR, 32 to 256, nominal cells and 20 seeds of 1 % | `make osr-sweep` | in-band reduction 29.5, 37.7, 45.8 and 53.4 dB; SNDR with rotation 75.6, 94.4, 105.9 and 113.0 dB against 54.5 to 55.1 dB with thermometer selection (`doc/osr_sweep.txt`, model) |
| crossed corners, shortest bench of each block | `make -j4 crossed` | on the schematic, no row failed at ss 1.32 V -20 C, ff and sf 1.08 V 85 C, ss with passives low; the trim ends at 0.79 % at ff 1.08 V 85 C, and again at 0.79 % with the extracted array (`make build/crossed/trim.ff_low_hot.log` on commit b2b6718; listed in `signoff/pending`) |

The records were made with the comparator and trim DAC of this release (commit 32cc899, merged
unchanged). The offset record sets the FAULT spread limit. With the upper 95 % bound of the offset sigma at
ff_cold (0.668 % of full scale) and the ring error before trim there (mean 0.8 %, sigma 1.5 %), a good
chip raises FAULT with a probability of 1.09e-4 at a limit of 12 codes and 9.7e-5 at 13, rail trips
(9.5e-5) included, so the limit is 13. The figures are in `doc/offset_record.txt`,
`doc/trim_steps.txt`, `doc/comparator_bench.txt` and `doc/crossed_corners.rst`.

The trim bench runs the controller's search on the analog part of the core, with the gates held
through kit cells, and without mismatch it must end on the whole-circuit run's search codes:

| corner | whole-circuit run (CI) | trim bench without mismatch | trim bench fs_error_pct |
|---|---|---|---|
| tt | 15, 15, 15, 15 | 15, 15, 15, 15 | 0.037 % |
| ss_cold | 16, 15, 15, 15 | 16, 15, 15, 15 | 0.329 % |
| ss_hot | 15, 15, 15, 15 | 15, 15, 15, 15 | 0.328 % |
| ff_cold | 14, 14, 14, 14 | 14, 14, 14, 14 | 0.179 % |

The codes are ring 1 with SWAP low and high, then ring 2. The trim bench's runs are `signoff sim
signoff/wadq.toml trim --corner tt,ss_cold,ss_hot,ff_cold --samples 0` on commit 3b6531d, whose
circuits and benches are those of 2068bac. The trim bench prints the size of the error.

## Set-up and use

The machine needs the tools of the `chip` image: ngspice 45 with d_cosim, Icarus Verilog, xschem,
Magic, Netgen, KLayout, Yosys, OpenSTA (`sta`), OpenROAD with its flow scripts under `$FLOW_HOME`,
and the IHP SG13G2 kit under `$PDK_ROOT`. Both variables must be set. The model needs numpy. The project also needs `signoff`, the sign-off command installed on this machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item
is listed in `signoff/pending`.

`make` netlists the leaves, draws the array, extracts it with `signoff extract` and merges its
fingers, builds the controller, runs it through the kit's OpenROAD flow (`benches/flow.py` into
`build/flow`, about five minutes on two cores) and writes the stimuli. To build everything and run the whole-circuit
bench at the typical corner (start-up trim, two full-scale samples, then the fs/4 code stream), which
prints the trim, every sample and the power:

```
make && signoff sim signoff/wadq.toml whole --corner tt --samples 0
```

To pass the project's tests (the controller against its cycle reference, and the bench figures,
the controller's power replay, the records and the netlist scripts against known answers):

```
python3 -m pip install pytest
make test
```

The datasheet's plots of the transistor results are made by `make plots`, which needs matplotlib
(`python3 -m pip install matplotlib`) and is not part of `make` or CI. It runs the settle bench at
ss_hot, the trim bench at tt and the array bench at the four corners through `signoff sim` (about ten
minutes on two cores) and draws `doc/settling_ss_hot.png`, `doc/trim_search.png` and
`doc/unit_mismatch.png` from the run folders under `build/signoff/`. Each picture names the command
and the commit that made it, and a script stops with an error when a run or a vector is missing.

The model's records are made by `make osr-sweep` (`doc/osr_sweep.txt` and `doc/osr_sweep.png`) and
`make spectrum` (`doc/model_spectrum.png`), which also need matplotlib and stay out of CI.

`bash .ci/run` installs pytest and numpy, builds everything, runs `make test` and then `signoff run` on every
configuration in `signoff/`. Raise EN only once IBIAS has been applied for about 0.5 us: the trim DAC's
reference branch takes about 300 ns to settle from a cold bias at tt, and the trim starts 12 cycles
after EN.

## Run times

The figures come from the run logs of the CI run above (the time from each run's deck or command
to its last log, post script included), on 8 cores. DRC, LVS and extraction are the times that
`signoff run` printed for those checks.

| configuration | bench | runs | sum | longest | budget |
|---|---|---|---|---|---|
| wadq | whole | 4 | 54.9 min | 14.2 min (ss_cold) | 4 of at most 18 min |
| wadq | trim | 24 | 55.4 min | 3.3 min | 24 of at most 1.5 min |
| wadq | model | 4 | 10.7 min | 3.1 min | 4 of at most 3 min |
| wadq | array | 64 | 5.4 min | 0.20 min | 64 of at most 0.1 min |
| wadq | flow (one core) | 1 | 8.4 min | 8.4 min | logic, flow, DRC, LVS and extraction 15 min |
| wadq | settle | 4 | 4.4 min | 1.1 min | 4 of at most 2 min |
| wadq | noref | 1 | 6.0 min | 6.0 min | |
| wadq | logic | 1 | 0.01 min | 0.01 min | |
| wadq | planted faults (settle, model, logic) | 9 | 13.9 min | 2.8 min | faults 20 min |
| wadq_array | array | 64 | 12.3 min | 0.33 min | |
| wadq_array | DRC, LVS, extraction, net_caps, planted fault (LVS) | 5 | 0.9 min | 0.43 min | |
| all | all sign-off runs | 181 | 172.3 CPU min | 14.2 min | 180 CPU min, no run over 20 min |

On a machine with two cores the runs would take about 86 minutes, and the build (with the flow, about
five minutes there) about ten, within the 120 minutes that CI is given. Every run takes one core.
The same benches summed to 143.7 minutes in the CI run of 98cd49d, whose benches and circuits are
those of 5b3b738, so the host's speed alone moves the sum by about 20 %. The flow bench first ran the
flow on four threads beside eight simulations, and the sum of that CI run came to 183 minutes (Design
failures, "Sign-off over its time budget"). The trim and array runs are over their planned times, but
the sum is within its budget. The array bench of the array alone simulates Magic's extraction
unmerged (920 devices), which is why it takes longer than the same bench in `signoff/wadq.toml`.

## Controller

| port | direction | meaning |
|---|---|---|
| clk | in | 100 MHz; inputs are sampled and outputs registered on the falling edge |
| rst_n | in | asynchronous reset, active low |
| en | in | a rise starts the trim; a fall stops it, and the next rise restarts it from the first search |
| di, dq | in | 4-bit codes; codes above 8 are taken as 8 |
| comp | in | comparator decision |
| ch[15:0], pol[15:0] | out | cell selection: bits 0 to 7 ring 1, 8 to 15 ring 2; CH 1 is I, POL 1 is +; the drivers take CH bits 0 and 8 |
| trim1, trim2 | out | bits 4:0 the binary code T, bit 5 the half step H |
| cmpclk, swap | out | comparator clock and input order, during the trim only |
| drven | out | enables the drivers' clock |
| refen | out | asks for the 320 uA reference during the trim |
| ready | out | trim done, normal operation |
| fault | out | a search ended at code 0 or 31, or the two codes of a ring differ by more than 13 |

While READY is low both channels get code 4. The trim takes 156 cycles from enable: 12 for the ring
nodes to settle, four searches of five decisions of seven cycles, and four to apply. A decision sets
the trial code, lets the ring settle four cycles, raises CMPCLK for two cycles and takes COMP at the
second falling edge after CMPCLK rises. Each ring is searched once with the comparator inputs in each
order, and the ring then gets cA + cB + 1 half steps, the mean of the two codes plus half a step.
Once READY is up and EN stays high, the clock of the trim and search registers stops (a latch-based
gate, open while CLK is high); the selection registers keep running.

RST_N clears every register at once. Its release passes two synchroniser flops, which free the
selection registers, and a third flop, which frees the trim registers one falling edge later. The
clock tree is not balanced, so this order keeps a release that falls between the two domains' clock
arrivals from splitting them. The start-up selection (ring 1 on I at code 8, then ring 2) follows the
trim's phase at every edge. RST_N may be released with EN low or high: the trim registers leave
reset on the third falling edge after the release, and a trim with EN high starts from its first
search there.

In normal operation the ring that served Q in the previous sample serves I. The I ring reverses its
direction and takes i cells from its pointer (its first cell is the last one it used), and the Q ring
keeps its direction and takes q cells. Each pointer moves past the cells taken. This realises
equations (23) to (28) of San, Kobayashi, Kawakami and Kuroiwa, *A Noise-Shaping Algorithm of Multi-bit
DAC Nonlinearities in Complex Bandpass Delta-Sigma AD Modulators*, section 3. The pointer rules printed
there do not shape the error at +fs/4 and are not used.

The controller goes through the kit's stock OpenROAD flow with `benches/flow.py`, which the `flow`
bench and `make flow` both run. The flow reads `flow/config.mk` and `flow/constraint.sdc`: a 100 MHz
clock, DI, DQ and EN launched after the rising edge and sampled on the falling edge, outputs launched
on the falling edge and taken by the drivers on the next rising edge, and a 5 % derate. CMPCLK is a
generated clock, and COMP arrives 6.0 ns after it (the comparator bench's decision at ss_hot is
5.19 ns), with two periods for its setup. RST_N reaches only the synchroniser, and the synchronised
resets are timed for recovery and removal against each register's own clock. One inverter makes the
falling clock and drives an always-open kit clock gate (`sg13g2_lgcp_1`), after which the tree is
built, because the stock flow otherwise puts a copy of an explicit clock inverter at every register.
With the define `WADQ_KIT_CLOCK_GATE`, which only the flow sets, both clock gates are the kit's cell,
so that timing checks the trim gate's enable and the clock tree passes through it. The logic bench
runs both versions against the vectors. The core is placed at 70 % utilisation without port buffers,
and the clock tree is built on buf_2 without latency balancing. The slack at each corner comes from
OpenSTA on the routed database with the SPEF, its capacitance scaled 1.12 at the slow corner and 0.88
at the fast one.

The controller's power comes from a gate-level replay of the whole-circuit run's own inputs on the
routed netlist with its SPEF and the kit's typical Liberty in OpenSTA (`benches/controller_power.py`).
The power row counts the replay with the routed netlist's typical delays from an SDF, which adds the
glitches of the rotation logic. The replay is an estimate: Icarus takes one plain delay for each pin
pair of a cell and swallows pulses shorter than a cell's delay. The zero-delay replay is printed
beside it.

## Open items

Every row of the specification is built and met. `signoff/pending` holds two items, each with its
reason and best figure: the planted driver fault that the settling row no longer catches on the
extracted array (a listed miss), and the crossed corner ff, 1.08 V, 85 C, outside the locked corners,
where the trim ends at 0.79 % without mismatch and so has no margin for it. The bias diode's cascode
at that crossing (C10 in the design review) is not re-biased yet. The controller draws 0.59 mW on its
routed netlist against the 0.5 mW that the power budget gave it. Design failures met on the way are
in `doc/failures.rst`, and the design review in `doc/design_review.rst`.
