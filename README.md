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

## Comparator

The trim comparator (`wadq_comparator`) works only while its EN input, the controller's REFEN, is
high. Each decision has four phases. While CMPCLK is low the input switches are closed and the input
pair's gates track OUTIP and TREF, held on 216 fF of cap_cmim each, and the latch is reset. When
CMPCLK rises the switches open first, and the tail fires two inverter delays later, so the kick of
the decision reaches neither input. The latch's SET and RST inverters take their supply from the
opposite latch node, so that neither rises while both nodes fall. While EN is low the switches are
open, the gates are held at VSS, the tail is off and the comparator draws only leakage, so it never
loads OUTIP in normal operation. The input switches' copies on OUTIN, OUTQP and OUTQN
(`wadq_comparator_input` in `spice/wadq_core.spice`) keep the comparator's switch sizes.

| figure (comparator bench, no mismatch) | tt | ss_hot | ff_cold |
|---|---|---|---|
| decision time at a quarter step (0.4 mV) | 2.93 ns | 5.19 ns | 1.90 ns |
| differential kick on the inputs | 0.008 to 0.013 mV | | |
| noise, an estimate from .noise (pair and sampled gates) | 0.22 mV rms | 0.23 mV rms | 0.20 mV rms |

These come from `signoff sim signoff/wadq.toml comparator --corner tt,ss_hot,ff_cold --samples 0` on
commit 22483e6 (schematic), and the comparator's circuit has not changed since. `doc/comparator_bench.txt`
has the full record.

## Array layout

![wadq_array layout](doc/wadq_array_layout.png)

`make layout` draws the array with Magic in batch (`layout/wadq_array.tcl`) into `build/layout/`. It
measures 190.0 by 115.5 um. Two rows of thirteen unit sites face one bus channel between them. The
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
shorted dummies (1024 devices become 192) and keeps every capacitor, so that the benches run as fast
as on the schematic. In a one-off AC deck, not kept, the merged and unmerged netlists gave OUTIP and
TREF the same capacitance to eight digits.

The wiring capacitance of the extracted array (`net_caps` bench in the CI run below, coupling
counted on both nets):

| net | wiring |
|---|---|
| OUTIP | 81.91 fF |
| TREF | 84.35 fF |
| OUTIN, OUTQP, OUTQN | 72.43, 72.50, 72.28 fF |
| VG1, VG2 | 193.73, 190.73 fF |
| VCAS | 391.56 fF |
| switch gate lines | 8.28 to 10.75 fF |

OUTIP and TREF differ by -2.44 fF, inside the 5 fF that the kickback balance allows. Each idle unit
has its IP switch on from VDD with its drains on TREF and its QN drain on VSS, so that in the trim
state TREF carries the drains that OUTIP carries (160.8 against 166.7 fF at 1.09 V with the devices,
in a one-off AC deck of the extracted array, not kept). With the QN drains on TREF as well, TREF was
34 fF heavier and the trim at ff_cold ended at 1.01 %. The unit's source is 20 um by 2.5 um (WL 50
um2, so that its vdss is about 0.22 V at ss_hot) and its switches 5.5 um by 0.13 um. The higher
threshold at that length sets the switch's source node lower, which gives the switch its vds at
code 16, and the wider source with VCAS re-centred (0.608 V at ss_hot) keeps room for the stack
below it.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row's figure at every corner, its
limit and its view (model, schematic or extracted array), the figures that are only reported, and
the main curves. This table gives the worst figure of each row from the same CI run. "Extracted
array" means the drawn array from Magic's extraction with every other block from its schematic,
although signoff's own table calls every simulated row "on the schematic".

| row | worst figure | limit | view | run |
|---|---|---|---|---|
| unit_mismatch | 0.66 % (ff_cold) | at most 1.0 % | extracted array | CI |
| unit_mismatch of the array alone (wadq_array) | 0.67 % (ff_cold) | at most 1.0 % | extracted array, ideal references | CI |
| settling | 0.0737 LSB (ss_hot) | at most 0.1 LSB | extracted array | CI |
| fs_error | -0.29 % (ss_cold) | within 1 % | extracted array | CI |
| fs_error_mismatch | 0.28 % (ff_cold, sample 6) | within 1 % | extracted array | CI |
| startup | 156.45 cycles | at most 160 | extracted array | CI |
| function_tt, function | 0.0101 LSB (tt), 0.0120 LSB (ss_cold) | at most 0.5 LSB | extracted array | CI |
| power | 1.63 mW (controller 0.484 mW with the routed netlist's delays) | at most 2.0 mW | extracted array, routed controller | CI |
| inband_error | 33.8 dB (tt), against plain thermometer selection | at least 20 dB | model | model bench on 7fc7d4f (below) |
| model_agreement | 0.074 % (ss_hot) | at most 1 % | model against extracted array | CI |
| image (stretch) | -53.3 dBc (ss_hot, worst of 20 trimmed seeds) | at most -50 dBc | model | CI |
| logic_bench, logic_reset | 0, 0 | 0 | RTL in Icarus | CI |
| route | 0 violations | 0 | routed controller | CI |
| setup and hold slack, slow and fast | 0.075 ns (hold, fast) | at least 0 ns | routed controller, 5 % derate | CI |
| fault_without_reference (the project's own row) | FAULT high | FAULT high | extracted array | CI |
| source_headroom, cascode_headroom, switch_headroom (the project's own rows) | 36.9 mV (source, code 31, ss_hot), 39.1 mV (cascode, code 31, ss_hot), 13.7 mV (switch, code 16, ss_hot) | at least 30, 30 and 0 mV | extracted array with replicas | CI |
| handover (the project's own row) | 1.00 LSB (ff_cold), unmet | at most 0.5 LSB | extracted array | CI |
| trim_crossed, settling_crossed, handover_crossed (wadq_crossed) | 0.210 %, 0.0971 LSB, 0.796 LSB (unmet) | within 0.5 %, at most 0.1 and 0.5 LSB | extracted array | CI |
| outip_tref_balance (the project's own row, wadq_array) | -2.44 fF | within 5 fF | extracted array | CI |
| DRC, LVS (wadq_array) | no violation, matched | | drawn array | CI |

CI is `bash .ci/run` on a clean clone of commit 9833b9d with `../shared` beside it and an empty HOME.
It passed in 45 minutes on 8 cores, and the run times below come from the later CI run of 7b305cd.
`signoff run signoff/wadq.toml` ended in SIGNOFF OPEN: every locked row is met, and the open items
are the project's handover row and the two entries of the planted driver fault. `signoff run signoff/wadq_array.toml` ended in SIGNOFF PASS and `signoff run
signoff/wadq_crossed.toml` in SIGNOFF OPEN, with its handover row open. Five faults are planted. The
layout fault (two neighbouring gate pins exchanged) fails LVS. The logic fault (the ring that takes I
keeps its direction) gives 341 failures in the logic bench. The trim DAC with bits 3 and 4 exchanged
leaves the model 4.02 to 4.09 % above the transistors at the four corners, failing model_agreement. The break-before-make
driver is planted twice: the settling row does not catch it (0.0957 LSB at ff_cold), a listed miss,
and the handover row can't judge it while it fails without it.

The CI run of 7b305cd, whose circuit is the same, passed in 25 minutes on 8 cores with the same three
verdicts. Every row's figure at every corner, and each planted fault's, equals this table's and the
datasheet's, but for the in-band row, which it takes against plain thermometer selection (below).

The in-band row is taken against plain thermometer selection (ring 1 on I, ring 2 on Q, no swap), as
the specification's row reads. Its figures, 33.8, 34.1, 34.2 and 34.2 dB at tt, ss_cold, ss_hot and
ff_cold, come from the model bench alone, `signoff sim signoff/wadq.toml model --corner
tt,ss_cold,ss_hot,ff_cold --samples 0` on commit 7fc7d4f, whose circuit and model inputs are those
of the CI run above. The model figures that the documents give from the CI run read the same in it.

At the crossed corners (`signoff/wadq_crossed.toml`, same run, without mismatch):

| row | ss_high_cold | ff_low_hot | sf_low_hot | ss_bcs_cold | limit |
|---|---|---|---|---|---|
| trim_crossed | 0.199 % | 0.018 % | 0.102 % | 0.210 % | within 0.5 % |
| settling_crossed | 0.0100 LSB | 0.0680 LSB | 0.0971 LSB | 0.0045 LSB | at most 0.1 LSB |
| handover_crossed | 0.641 LSB | 0.518 LSB | 0.456 LSB | 0.796 LSB | at most 0.5 LSB, unmet |

Settling at sf, 1.08 V, 85 C keeps 2.9 % of its limit, because the wider switches add drain
capacitance on every output (OUTIP's whole capacitance in the trim state rose from about 106 to
167 fF, the one-off AC deck above). Part of that figure is the bench's own: at that crossing the
outputs still drift after the operating point, so the level of code 8 taken before the first step
is 2.6 mV (0.02 LSB) from the mirror of code 0's, and with one edge ahead of the steps instead of
three it was 11 mV and the figure read 0.194 LSB (`signoff sim signoff/wadq_crossed.toml settle`
on commit c86c5c7).

The headroom rows hold the cell stack where the output is lowest, at ss_hot with the trim at code 31
(full-scale output 0.617 V). The `headroom` bench reads each extracted cell's node voltages and puts
a replica of its source, cascode and switch at them, because the extracted devices are renumbered
and their vdss can't be read. The smallest margins of vds over vdss at every corner are:

| corner | source, code 16 / 31 | cascode, code 16 / 31 | switch, code 16 / 31 |
|---|---|---|---|
| tt | 44.4 / 36.4 mV | 247.7 / 243.5 mV | 114.2 / 93.8 mV |
| ss_cold | 32.3 / 25.3 mV | 124.4 / 120.7 mV | 199.7 / 179.1 mV |
| ss_hot | 46.4 / 36.9 mV | 44.7 / 39.1 mV | 13.7 / -13.8 mV |
| ff_cold | 42.4 / 35.6 mV | 439.0 / 435.4 mV | 186.6 / 171.8 mV |

At ss_cold the source keeps only 25.3 mV at code 31, under the 30 mV that the budget asks at ss_hot.
The budget and its row are set at ss_hot, so this is printed and not judged. The switch leaves
saturation above code 16 at ss_hot, as the budget allows.

The ring handover row is not met. A channel that keeps its code at 0 or 8 while the rings hand it
over moves by up to 0.70, 0.65, 0.48 and 1.00 LSB at tt, ss_cold, ss_hot and ff_cold for under a
nanosecond after the edge, and settles within the 0.1 LSB of the settling row 4 ns after it. The
excursion is a fixed charge a handover, which the wider switches of this release raised (0.37 to
0.61 LSB before them). The attempts, and what would meet the row, are in the design failures.
The planted break-before-make driver reads 0.90 to 1.10 LSB by the same measure.

### Selection modes and noise in the model

The model bench trims each of its 20 mismatch seeds (1 % cells) by the controller's own search with
the corner's comparator offsets, so each seed keeps its own ring difference, and it runs every
selection. It also takes the noise of a cell, of each ring's VG node and of the loads from a .noise
deck at the corner and applies it as seeded noise. These figures are from the model, in the CI run
above, at OSR 64 for a -6 dBFS tone (tt, ss_cold, ss_hot, ff_cold):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| SNDR, rotation, 20 seeds, no noise | 65.5 dB | 65.5 dB | 62.7 dB | 67.2 dB |
| SNDR, merged mode, 20 seeds, no noise | 87.0 dB | 87.0 dB | 87.0 dB | 87.1 dB |
| SNDR, thermometer (no swap), 20 seeds, no noise | 63.2 dB | 63.1 dB | 62.9 dB | 63.2 dB |
| SNR with noise alone, ideal cells, rotation | 72.7 dB | 72.4 dB | 73.0 dB | 72.7 dB |
| SNDR with noise, rotation, 5 seeds | 63.2 dB | 63.3 dB | 62.8 dB | 63.2 dB |
| SNDR with noise, merged mode, 5 seeds | 74.5 dB | 74.0 dB | 74.5 dB | 74.3 dB |
| SNDR with noise, thermometer (no swap), 5 seeds | 64.6 dB | 63.0 dB | 64.1 dB | 63.9 dB |

With rotation the trim's 0.25 % steps and the offset residue leave the rings up to 0.41 % apart, and
the ring swap turns that into an image inside the band, which sets the SNDR. The merged mode leaves
no ring difference to image. Noise then limits both: each ring's VG node carries about 6.5 pA/rtHz
referred to a cell, common to its eight cells, which sets the SNR near 73 dB (Design failures). The
charge of each cell move (the dynamic error) is not in these figures yet, and the merged mode is not
yet in the controller's RTL, so this is not the merged mode's go or no-go.

### Records outside CI

| record | command | result |
|---|---|---|
| comparator offset, 30 samples at ff_cold and at ss_hot, both input orders | `make offset-record` | half-difference offset sigma 0.93 mV at ff_cold (0.39 % of full scale, upper 95 % bound 0.50 %) and 0.78 mV at ss_hot (0.18 %); the mean of both orders 0.18 and 0.06 mV sigma; every one of the 60 samples completed |
| trim DAC steps near code 16, 30 samples at tt and at ff_cold | `make trim-record` | every step from 14 to 18 between 0.71 and 1.32 steps at 3 sigma; the 15 to 16 step has a sigma of 0.10 step at ff_cold (0.46 in the first cut) |
| model against OSR, 32 to 256, nominal cells and 20 seeds of 1 % | `make osr-sweep` | in-band reduction 29.5, 37.7, 45.8 and 53.4 dB; SNDR with rotation 75.6, 94.4, 105.9 and 113.0 dB against 54.5 to 55.1 dB with thermometer selection, both with the thermometer keeping rotation's ring swap, so not the in-band row's reference (`doc/osr_sweep.txt`, model) |
| crossed corners, shortest bench of each block | `make -j4 crossed` | on the schematic, first cut of the comparator (commit cdf9c2f): no row failed; the trim then ended at 0.79 % at ff 1.08 V 85 C. The trim, settling and handover rows at the crossings now run in CI (`signoff/wadq_crossed.toml`, above) |

The offset record was made with this release's four-phase comparator on commit c483e74 with the
offset bench's reltol of 1e-4 (schematic, `doc/offset_record.txt`); the trim DAC record is from commit
32cc899, whose trim DAC is unchanged. The offset record sets the FAULT spread limit. With the upper
95 % bound of the offset sigma at ff_cold (0.503 % of full scale) and the ring error before trim there
(mean 0.8 %, sigma 1.5 %), a good chip raises FAULT with a probability of 6.0e-5 at a limit of 9
codes, rail trips (4.4e-5) included, so every limit from 9 up keeps the rate under 1e-4. The
controller keeps its limit of 13, which the earlier comparator needed. The figures are in
`doc/offset_record.txt`, `doc/trim_steps.txt`, `doc/comparator_bench.txt` and
`doc/crossed_corners.rst`.

The trim bench runs the controller's search on the analog part of the core, with the gates held
through kit cells, and without mismatch it must end on the whole-circuit run's search codes:

| corner | whole-circuit run (CI) | trim bench without mismatch | trim bench fs_error_pct |
|---|---|---|---|
| tt | 15, 15, 15, 15 | 15, 15, 15, 15 | 0.210 % |
| ss_cold | 15, 15, 15, 15 | 15, 15, 15, 15 | 0.218 % |
| ss_hot | 15, 15, 15, 15 | 15, 15, 15, 15 | 0.119 % |
| ff_cold | 14, 14, 14, 14 | 14, 14, 14, 14 | 0.003 % |

The codes are ring 1 with SWAP low and high, then ring 2. The trim bench's runs are `signoff sim
signoff/wadq.toml trim --corner tt,ss_cold,ss_hot,ff_cold --samples 0` on commit c483e74. The trim
bench reads the comparator's output 9 ns after CMPCLK rises, where the controller takes it at the
second falling edge after the rise; the ring settles the same four cycles before CMPCLK rises in
both.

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
after EN. The trim codes are then held, so each ring's full scale is trimmed for the supply and
temperature of that moment. After the temperature has moved, lower EN and raise it again to trim
anew.

## Run times

The figures come from the run logs of the CI run of 7b305cd (the time from each run's deck or command
to its last log, post script included, the planted faults' own wrappers left out), on 8 cores with
nothing else running. DRC, LVS and extraction are the times that `signoff run` printed for those
checks.

| configuration | bench | runs | sum | longest |
|---|---|---|---|---|
| wadq | whole | 4 | 44.0 min | 11.7 min (ss_cold) |
| wadq | trim | 24 | 22.0 min | 1.09 min |
| wadq | array | 64 | 4.6 min | 0.12 min |
| wadq | model | 4 | 6.7 min | 1.8 min |
| wadq | flow (one core) | 1 | 5.5 min | 5.5 min |
| wadq | settle | 4 | 3.9 min | 1.0 min |
| wadq | noref | 1 | 4.5 min | 4.5 min |
| wadq | headroom | 4 | 0.6 min | 0.22 min |
| wadq | logic | 1 | 0.02 min | 0.02 min |
| wadq | planted faults (settle twice, model, logic) | 13 | 17.0 min | 2.0 min |
| wadq_array | array | 64 | 11.5 min | 0.36 min |
| wadq_array | DRC, LVS, extraction, net_caps, planted fault (LVS) | 5 | 0.7 min | 0.30 min |
| wadq_crossed | settle, trim | 8 | 7.8 min | 1.15 min |
| all | extractions of the array for each configuration | 8 | 0.9 min | 0.13 min |
| all | all sign-off runs | 205 | 129.7 CPU min | 11.7 min |

That sum is within the 180 CPU minutes of the budget, and no run is over 20 minutes. The whole CI
run took 25 minutes on 8 cores. On a machine with two cores the sign-off runs would take about 65
minutes, and the build (with the flow, about five minutes there) about ten, within the 120 minutes
that CI is given. The CI run of 9c55516, which changes only how the model names its figures, passed
in 24 minutes with the same verdicts and figures, and its sign-off runs summed 115.2 CPU minutes,
the longest 10.5 minutes (whole at ss_cold).

The sum depends on the machine. The same benches summed 169.8 CPU minutes in the CI run of 8b2f151
and 222.5 in that of 9833b9d, over the budget, with the longest run 14.8 and 18.5 minutes (the
whole-circuit run at ss_cold). Between 9833b9d and 7b305cd no bench's circuit changed and the model
bench runs the same number of loops, yet the whole-circuit runs took 44.0 minutes against 57.7 in
the run of 8b2f151, the trim bench 22.0 against 31.6 and the model bench 6.7 against 14.8 in the run
of 9833b9d. A slower or busier machine can take the sum over 180 minutes again.

The array bench of the array alone simulates Magic's extraction unmerged (1024 devices), which is why
it takes longer than the same bench in `signoff/wadq.toml`.

## Controller

| port | direction | meaning |
|---|---|---|
| clk | in | 100 MHz; inputs are sampled and outputs registered on the falling edge |
| rst_n | in | asynchronous reset, active low |
| en | in | a rise starts the trim; a fall stops it, and the next rise restarts it from the first search |
| di, dq | in | 4-bit codes; codes above 8 are taken as 8 |
| mode | in | selection, sampled with the codes: 0 rotation, 2 thermometer; 1 (the merged mode) and 3 select rotation for now |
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

MODE 2 selects thermometer selection for an A/B comparison on silicon: ring 1 serves I and ring 2
serves Q, cells 0 to m - 1 go to +, and the rings never swap. A change of MODE takes effect on the
next sample, and the mode starts from its reset state. Thermometer selection runs through the
rotation's own logic with the pointers held at 0 and both rings forward, so rotation's power does
not grow. The merged mode's shaper tree was written and passed every vector, but missed setup at the
slow corner by 1.35 ns (Design failures), so it is left out and MODE 1 selects rotation. The drivers
take one CH a ring, so the whole-circuit bench runs in rotation, with MODE tied to 0 in the cosim
wrapper.

The logic holds a direction and a pointer for each ring, and the two directions tell which ring
serves I. Each cell is taken by comparing its distance from its ring's pointer with the code, so a
new code reaches the POL registers through one comparison for each cell. An earlier form rotated a
thermometer mask by the pointer in three stages and drew 0.521 mW with the routed netlist's delays
(0.452 mW with zero delay). The present form drew 0.455 mW (0.403 mW) before MODE and thermometer
selection were added, and draws 0.484 mW (0.430 mW) with them, within the 0.5 mW of the power budget,
on the whole-circuit run at tt of the CI run above.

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

Every locked row of the specification is built and met at the four locked corners, and the trim
holds within 0.5 % at the four crossings. `signoff/pending` holds these items, each with its reason
and best figure:

- The ring handover row is unmet (1.00 LSB at ff_cold against 0.5), in `signoff/wadq.toml` and at the
  crossed corners. A driver with a register for every switch gate and an ideal lower gate swing were
  tried and read at best 0.67 and 0.51 LSB at ff_cold (Design failures). The excursion is the charge
  of the switches' gates and of the cells' source nodes against the load's RC, which the settling
  row fixes, so meeting the row with margin needs a cell with less charge a handover.
- The planted break-before-make driver: the settling row does not catch it (a listed miss), and the
  handover row can't judge it until the row is met.
- The merged mode is in the model but not in the controller: its first RTL missed setup at the slow
  corner by 1.35 ns, so MODE 1 selects rotation (`controller_merged_mode`).
- The model leaves out the charge of each cell move (`model_dynamic_error`), and the I/Q path
  mismatch is still the typed-in 0.13 %.
- Each ring's VG node noise limits the SNR near 73 dB, under the 85 dB of the noise budget (Design
  failures); this is not a row.

At the crossing ff, 1.08 V, 85 C the bias diode's cascode (C10 in the design
review) is still in triode and is absorbed by the trim. At ss_cold the cell's source keeps 25.3 mV
over its vdss at code 31. `make offset-record` met 'timestep too small' at a comparator decision in
3 of 60 samples before the offset bench took reltol 1e-4 (Design failures). Design failures met on
the way are in `doc/failures.rst`, and the design review in `doc/design_review.rst`.
