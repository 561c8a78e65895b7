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
  CLK -> [clock gate, DRVEN] -> [wadq_driver x16] -- 64 gates --> [wadq_array: ring 1, ring 2, ring references, dummies]
                                   ^ CH[15:0], POL[15:0]                    | OUTIP OUTIN OUTQP OUTQN
                                   |                                        v
  DI, DQ, EN, RST_N -> [wadq_ctrl] <-- COMP -- [wadq_comparator] <- OUTIP, TREF     [wadq_load: 4 x (1 kOhm + 0.3 pF), Rref]
                        | TRIM1/2, CMPCLK, SWAP, DRVEN, REFEN, READY, FAULT          TREF <- 320 uA reference while REFEN
```

| block | kind | file |
|---|---|---|
| wadq_bias, wadq_trimdac, wadq_unit, wadq_array, wadq_driver, wadq_comparator, wadq_load | xschem leaves of sg13_lv devices and kit passives | `xschem/` |
| wadq_core | SPICE: the leaves, the driver clock gate and the estimated wire loads | `spice/wadq_core.spice`, `spice/wadq_core_wires.spice` |
| wadq | SPICE: the core, the controller through d_cosim (Icarus) and a kit cell on every bridged line | `spice/wadq.spice` |
| wadq_ctrl | SystemVerilog: complex element rotation and the start-up trim | `rtl/wadq_ctrl.sv` |

The loads stand for the integrator's input, so the benches place `wadq_load` at the DAC's pins.

## Results

Every figure below comes from the schematic (xschem netlists of the leaves, the kit's standard cells
for the bridges, estimated wire loads) and was made by the run named beside it. Nothing is extracted
from a layout yet, and no figure comes from the model yet. The row names are those of the
specification's locked limits.

| row | figure | limit | corners | source | run |
|---|---|---|---|---|---|
| unit_mismatch | 0.66, 0.76, 0.55, 0.78 % (sigma of 16 samples) | at most 1.0 % | tt, ss_cold, ss_hot, ff_cold | schematic | CI |
| settling | 0.0008, 0.0026, 0.042, 0.0002 LSB | at most 0.1 LSB | tt, ss_cold, ss_hot, ff_cold | schematic | CI |
| fs_error | 0.23, 0.18, 0.10, 0.20 % | within 1 % | tt, ss_cold, ss_hot, ff_cold | schematic | CI |
| fs_error_mismatch | 0.56 % worst (ss_hot, sample 2), 24 samples | within 1 % | 6 samples at each corner | schematic | CI |
| startup | 136.46 cycles | at most 160 | every corner | schematic | CI |
| function_tt | 0.009 LSB | at most 0.5 LSB | tt | schematic | CI |
| function | 0.009, 0.0076, 0.0038, 0.0081 LSB | at most 0.5 LSB | tt, ss_cold, ss_hot, ff_cold | schematic | CI |
| power | 1.92 mW (supply 1.32 mW, controller 0.60 mW) | at most 2.0 mW | tt | schematic, controller from OpenSTA on the synthesised netlist | CI |
| full-scale error before trim (reported) | 0.28 % at tt, up to 3.4 % over the mismatch samples | none | every corner | schematic | CI |
| inband_error, model_agreement, image | not built yet | 20 dB, 1 %, -50 dBc (stretch) | | model | |
| logic_bench, logic_reset, route, setup and hold slack | not built yet | 0, 0, 0, 0 ns | | logic and flow | |

CI is `bash .ci/run` on a clean clone of commit f60c7b1 with an empty HOME, whose `signoff run
signoff/wadq.toml` ended in SIGNOFF OPEN, with every unmet item listed in `signoff/pending`. The decks
and circuits have not changed since that commit, and the post scripts, since only restructured, give the
same figures from that run's files. A trial with a largest transient step of 2 ns in place
of 1 ns stopped the whole-circuit deck at ff_cold with 'timestep too small' at 1.30 us, so the decks keep
1 ns.

The comparator bench, which no locked row uses, gave trip points within 0.02 mV of zero in both input orders at tt
and a decision 3.9 ns after its clock (`signoff sim signoff/wadq.toml comparator --corner tt --samples 0`).
The power figure takes the controller's share from OpenSTA on the synthesised netlist at the typical
Liberty corner with the run's input activity; it has no clock tree or routed wiring yet.

## Set-up and use

The machine needs the tools of the `chip` image: ngspice 45 with d_cosim, Icarus Verilog, xschem,
Yosys, OpenSTA (`sta`) and the IHP SG13G2 kit under `$PDK_ROOT`. The project also needs `signoff`, the
sign-off command installed on this machine. Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

To build everything and run the whole-circuit bench at the typical corner (start-up trim, then the
fs/4 code stream), which prints the trim codes and every sample:

```
make && signoff sim signoff/wadq.toml whole --corner tt --samples 0
```

To pass the project's tests (the controller against its cycle reference, and the bench figures
against known answers):

```
python3 -m pip install pytest && make test
```

`bash .ci/run` builds everything, runs the test command above and then `signoff run` on every
configuration in `signoff/`, which runs the whole-circuit bench among the others.

## Run times

Times are wall-clock times of one ngspice thread while the CI run kept all 8 cores busy.

| deck | time at tt | slowest corner | budget |
|---|---|---|---|
| start-up | 12.1 min | 12.7 min (ff_cold) | 5 min |
| whole circuit | 27.5 min | 28.2 min (ff_cold) | 20 min |
| CI, `bash .ci/run` | 70 min | | 35 min |

Both decks and CI miss their budgets. Each Newton iteration of the whole circuit costs about 28 ms,
so the start-up deck's 150 cycles at about 42 time points a cycle take most of that time, with the
sixteen drivers still the largest share of the devices.

## Controller

| port | direction | meaning |
|---|---|---|
| clk | in | 100 MHz; inputs are sampled and outputs registered on the falling edge |
| rst_n | in | asynchronous reset, active low |
| en | in | a rise starts the trim; a fall stops it, and the next rise restarts it from the first search |
| di, dq | in | 4-bit codes; codes above 8 are taken as 8 |
| comp | in | comparator decision |
| ch[15:0], pol[15:0] | out | cell selection: bits 0 to 7 ring 1, 8 to 15 ring 2; CH 1 is I, POL 1 is + |
| trim1, trim2 | out | bits 4:0 the binary code T, bit 5 the half step H |
| cmpclk, swap | out | comparator clock and input order, during the trim only |
| drven | out | enables the drivers' clock gate |
| refen | out | asks for the 320 uA reference during the trim |
| ready | out | trim done, normal operation |
| fault | out | a search ended at code 0 or 31, or the two codes of a ring differ by more than 12 |

While READY is low both channels get code 4. The trim takes 136 cycles from enable: 12 for the ring
nodes to settle, four searches of five decisions of six cycles, and four to apply. Each ring is searched
once with the comparator inputs in each order, and the ring then gets cA + cB + 1 half steps, the mean
of the two codes plus half a step.

In normal operation the ring that served Q in the previous sample serves I. The I ring reverses its
direction and takes i cells from its pointer (its first cell is the last one it used), and the Q ring
keeps its direction and takes q cells. Each pointer moves past the cells taken. This realises
equations (23) to (28) of San, Kobayashi, Kawakami and Kuroiwa, *A Noise-Shaping Algorithm of Multi-bit
DAC Nonlinearities in Complex Bandpass Delta-Sigma AD Modulators*, section 3. The pointer rules printed
there do not shape the error at +fs/4 and are not used.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not
built yet (the error and noise model, the controller's sign-off bench and flow, the drawn array and its
analog configuration, the planted faults), each with its reason and best figure. Design failures met on
the way are in `doc/failures.rst`, and the design review in `doc/design_review.rst`.
