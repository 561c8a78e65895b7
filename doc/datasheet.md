# WADQ datasheet

WADQ is the quadrature feedback DAC of an fs/4 complex bandpass delta-sigma ADC, on IHP SG13G2 at
1.2 V. It takes a 9-level code (0 to 8) on each of the I and Q channels at 100 MS/s and steers two
rings of eight 40 uA NMOS cells into four 1 kOhm loads. The rings exchange the channels every sample,
and complex element rotation moves the mismatch of the cells out of the band around +fs/4. At
start-up the DAC trims each ring's full scale against a 320 uA reference with a 5-bit current DAC and
a StrongARM comparator, and then raises READY.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | in | 40 uA bias current, drawn out of the pin by a current sink to VSS |
| TREF | in | the comparator's reference input, with its Rref branch (1 kOhm rsil and 0.3 pF to VDD) outside; the 320 uA reference current flows out of it while REFEN is high |
| CLK | in | 100 MHz sample clock |
| RST_N | in | reset, active low; asserted at once, released through a synchroniser on the falling edges of CLK |
| EN | in | a rise starts the trim; a fall stops it, and the next rise restarts it |
| DI[3:0], DQ[3:0] | in | I and Q codes, 0 to 8 (codes above 8 are taken as 8), valid at the falling edge of CLK |
| OUTIP, OUTIN, OUTQP, OUTQN | out | current outputs into the integrator's inputs, specified into 1 kOhm rsil and 0.3 pF to VDD each (`wadq_load`, placed beside the array) |
| REFEN | out | asks for the 320 uA reference during the trim; inside, it also wakes the comparator |
| READY | out | the trim is done and the DAC follows DI and DQ |
| FAULT | out | a search ended at code 0 or 31, or the two codes of a ring differ by more than 13 |

## Operating conditions

| parameter | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| clock | 100 MHz |
| bias current | 40 uA sink, output resistance 100 MOhm in the benches |
| reference current | 320 uA sink while REFEN is high, output resistance 30 MOhm or more |

Apply IBIAS about 0.5 us before you raise EN, because the trim DAC's reference branch needs about
300 ns to settle from a cold bias and the trim starts 12 cycles after EN.

## Normal operation

A code valid at falling edge k of CLK reaches the outputs after rising edge k + 1. A ring that serves
a channel with code m steers m of its cells to that channel's positive output and 8 - m to its
negative output, so one LSB is 2 x 40 uA x 1 kOhm = 80 mV of differential output. The ring that served
Q in the previous sample serves I. The I ring reverses its direction and takes its cells from its
pointer, starting on the last cell it used, and the Q ring keeps its direction and carries on. This
realises equations (23) to (28) of *A Noise-Shaping Algorithm of Multi-bit DAC Nonlinearities in
Complex Bandpass Delta-Sigma AD Modulators*, section 3. It puts a zero of the cells' error at +fs/4.

Because the rings exchange the channels, a full-scale difference between them becomes an image of
the signal mirrored about fs/4, inside the band. The trim holds the rings within a trim step of each
other, and the model below gives the image that remains.

## Start-up trim

EN starts the trim. For each ring in turn the ring serves I at code 8 into OUTIP while REFEN asks for
the reference into TREF, and the comparator compares OUTIP with TREF. A 5-bit successive-approximation
search runs once with the comparator's inputs in each order, and the ring then applies the mean of the
two codes plus half a step, so that the comparator's offset cancels. READY rises 156 cycles after EN.
The codes are then held, so each ring's full scale is trimmed for the supply and temperature of that
moment. After the temperature has moved, lower EN and raise it again to trim anew.
While READY is low both channels get code 4. FAULT rises, and READY still rises, when a search rails
or the two codes of a ring are far apart, so that a missing reference is never silent.

The comparator works only while REFEN is high. Each decision has four phases: its input switches
track OUTIP and TREF while CMPCLK is low, open when CMPCLK rises, and the tail fires after them, so
that the kick of the decision reaches neither input. While REFEN is low the switches are open, the
input pair's gates are held at VSS and the comparator draws only leakage, so it never loads OUTIP in
normal operation.

RST_N may be released with EN low or high. The controller's selection registers leave reset on the
second falling edge of CLK after the release and its trim registers on the third, and a trim with EN
high starts from its first search there.

## Results

Every figure below comes from one CI run, `bash .ci/run` on a clean clone of commit 9833b9d, unless
its line says otherwise. The view says what was simulated. "Extracted array" means the drawn array
from Magic's extraction, with its capacitance, and every other block from its xschem netlist and
the kit's standard cells. "Model" means the numpy model, fed by block simulations of that view at the
same corner. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, passives high), ss_hot
(ss, 1.08 V, 85 C, passives high) and ff_cold (ff, 1.32 V, -20 C, passives low), in that order.

| row | figure at tt, ss_cold, ss_hot, ff_cold | limit | view |
|---|---|---|---|
| unit_mismatch | 0.56, 0.65, 0.47, 0.66 % (sigma of 16 samples) | at most 1.0 % | extracted array |
| settling | 0.0081, 0.0135, 0.0737, 0.0032 LSB | at most 0.1 LSB | extracted array |
| fs_error | 0.18, -0.29, -0.15, -0.05 % | within 1 % | extracted array |
| fs_error_mismatch | 0.28 % worst (ff_cold, sample 6) of 24 samples | within 1 % | extracted array |
| startup | 156.45, 156.45, 156.45, 156.44 cycles | at most 160 | extracted array |
| function_tt | 0.0101 LSB at tt | at most 0.5 LSB | extracted array |
| function | 0.0101, 0.0120, 0.0053, 0.0018 LSB | at most 0.5 LSB | extracted array |
| power | 1.63 mW at tt (supply 1.14 mW, controller 0.484 mW) | at most 2.0 mW | extracted array, routed controller |
| inband_error | 33.8, 34.1, 34.2, 34.2 dB, against plain thermometer selection (model bench run below) | at least 20 dB | model |
| model_agreement | 0.020, 0.047, 0.074, 0.014 % (worse ring) | at most 1 % | model against extracted array |
| image (stretch) | -53.5, -53.5, -53.3, -54.4 dBc (worst of 20 trimmed seeds) | at most -50 dBc | model |
| logic_bench | 0 failures, RTL and RTL with the kit's clock gates | 0 | RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus |
| route | 0 violations | 0 | routed controller |
| setup_slow, hold_slow | 0.919, 0.248 ns | at least 0 ns | routed controller, 5 % derate |
| setup_fast, hold_fast | 2.106, 0.075 ns | at least 0 ns | routed controller, 5 % derate |
| source_headroom (the project's) | 36.9 mV at ss_hot, code 31 | at least 30 mV | extracted array, replicas |
| cascode_headroom (the project's) | 243.5, 120.7, 39.1, 435.4 mV at code 31 | at least 30 mV | extracted array, replicas |
| switch_headroom (the project's) | 114.2, 199.7, 13.7, 186.6 mV at code 16 | at least 0 mV | extracted array, replicas |
| handover (the project's) | 0.70, 0.65, 0.48, 1.00 LSB | at most 0.5 LSB, unmet | extracted array |
| fault_without_reference (the project's) | FAULT high, all four searches at code 0 | FAULT high | extracted array |

The recovery and removal slack of the synchronised resets is 7.64 and 0.62 ns at the slow corner and
9.00 and 0.20 ns at the fast one (the flow bench, same run).

These figures are reported and judge nothing:

| figure | at tt, ss_cold, ss_hot, ff_cold | view |
|---|---|---|
| full-scale error before trim | 0.47, 0.04, 0.14, 0.76 % | extracted array |
| search codes, ring 1 then ring 2, each in both input orders | 15 15 15 15, 15 15 15 15, 15 15 15 15, 14 14 14 14 | extracted array |
| ring difference after trim | 0.007, 0.003, 0.013, 0.004 % | model bench, extracted array |
| SNDR at OSR 64 with rotation, median of 20 seeds of 1 % cells, each trimmed by the search | 65.5, 65.5, 62.7, 67.2 dB | model |
| the same, merged mode | 87.0, 87.0, 87.0, 87.1 dB | model |
| the same, plain thermometer selection, without the ring swap (the in-band row's reference) | 63.2, 63.1, 62.9, 63.2 dB | model |
| the same, thermometer selection with the ring swap | 53.5, 54.9, 54.8, 52.9 dB | model |
| SNR at OSR 64 with noise alone, ideal cells | 72.7, 72.4, 73.0, 72.7 dB | model, noise from .noise |
| SNDR at OSR 64 with noise, median of 5 seeds: rotation | 63.2, 63.3, 62.8, 63.2 dB | model, noise from .noise |
| the same, merged mode | 74.5, 74.0, 74.5, 74.3 dB | model, noise from .noise |
| SNDR at OSR 64 of the loop with an ideal DAC | 97.8 dB | model |
| in-band reduction of the printed pointer rule, against thermometer selection with the ring swap (model bench run below) | 3.9, 3.8, 3.4, 3.7 dB | model |
| controller power with zero delay | 0.430 mW | routed controller |

The in-band row and the printed rule's reduction come from the model bench alone, `signoff sim
signoff/wadq.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0` on commit 7fc7d4f, whose
circuit and model inputs are those of the CI run. The model figures above that come from the CI run
read the same in it.

The model's SNDR counts each seed's trim (its 0.25 % steps and the offset residue) and, where it says
so, the noise of the cells, of each ring's VG node and of the loads, an estimate from .noise at the
operating point. It leaves out the charge of each cell move, so it still overstates what the circuit
reaches, most in the merged mode. The merged mode is modelled but not yet in the controller.

The power row holds the IP's own supply after READY and the controller's share. The controller's
share comes from a replay of the run's own controller inputs on its routed netlist, clock tree
included, with its SPEF, the routed netlist's typical delays from an SDF and the kit's typical
Liberty in OpenSTA. It is 0.484 mW, within the 0.5 mW that the power budget gave the controller
(0.430 mW with zero delay, so glitches add 0.054 mW), and the row holds with 0.37 mW to spare. The
replay is an estimate: Icarus takes one plain delay for each pin pair of a cell and swallows pulses
shorter than a cell's delay.

The ring handover row is not met: a channel that keeps its code at 0 or 8 moves by up to 1.00 LSB at
ff_cold for under a nanosecond after the clock edge while the rings hand it over, and is back within
the settling row's 0.1 LSB 4 ns after the edge.

## Curves

Each picture names, under its title, the command and the commit that made it. The scripts are
committed beside them (`make plots`, `make osr-sweep`, `make spectrum`, `make layout-png`) and need
matplotlib, which CI does not install. The settling, trim search and unit mismatch plots were made
on commit c86c5c7, whose circuit is this release's.

### Output spectrum with and without rotation (model)

![model spectrum](model_spectrum.png)

The model's loop with 1 % cells (seed 0) and a -6 dBFS tone at 4095/16384 fs. Rotation puts a zero
of the cells' error at +fs/4, and thermometer selection (here with rotation's ring swap) leaves it
flat across the band (shaded at OSR 64). `make spectrum` (`model/spectrum_plot.py`).

### SNDR against OSR (model)

![SNDR against OSR](osr_sweep.png)

Medians of 20 seeds of 1 % cells, each ring scaled back to 320 uA as the trim does. The thermometer
curve keeps rotation's ring swap, and the in-band reduction is taken against it, so these are not
the in-band row's figures, which are taken against plain thermometer selection. The table is in
[osr_sweep.txt](osr_sweep.txt). `make osr-sweep` (`model/osr_sweep.py`).

| OSR | ideal DAC | rotation | thermometer with the ring swap | printed rule | in-band reduction against it |
|---|---|---|---|---|---|
| 32 | 75.1 dB | 75.6 dB | 54.5 dB | 60.0 dB | 29.5 dB |
| 64 | 97.8 dB | 94.4 dB | 54.8 dB | 63.6 dB | 37.7 dB |
| 128 | 117.5 dB | 105.9 dB | 55.0 dB | 66.8 dB | 45.8 dB |
| 256 | 137.7 dB | 113.0 dB | 55.1 dB | 69.7 dB | 53.4 dB |

### Settling at ss_hot (extracted array)

![settling at ss_hot](settling_ss_hot.png)

The settle bench's full-scale steps at ss_hot, where the load is highest (1.35 kOhm) and the devices
slowest. The worst step is 0.0736 LSB from its final value 4 ns after the clock edge (I, from code 8
to 0). The grey curves are the channel that keeps its code while the rings hand it over.
`make plots` (`plots/settling_ss_hot.py`).

### Trim search at tt (extracted array)

![trim search](trim_search.png)

The trim bench's search of both rings in both input orders. Every search ends at code 15, and both
rings apply 15.5 (T 15, H 1), which takes them from +0.46 % at code 16 to +0.21 % of the reference.
`make plots` (`plots/trim_search.py`).

### Unit mismatch over samples (extracted array)

![unit mismatch](unit_mismatch.png)

Cell 0 of ring 1 against the other seven of its ring, scaled by sqrt(7/8), in 16 fixed-seed samples
at each corner. The limit applies to the sigma. `make plots` (`plots/unit_mismatch.py`).

### Layout of the array

![array layout](wadq_array_layout.png)

190.0 by 115.5 um. Two mirrored rows of thirteen unit sites face one bus channel, with the ring
references in the centre column, idle TREF units in the end columns and a row of dummies above and
below. `make layout-png` (`layout/plot_layout.py`).

## Model of errors and noise

The model closes the DAC's cells around a fourth-order complex loop (three NTF zeros at +fs/4, one at
-fs/4, out-of-band gain 2.5, a 9-level quantiser on I and Q) and takes 16384-point spectra through a
Hann window. The DAC error is the residue after a least-squares fit of a x + b x* + c (-1)^n x*,
made on the band's bins, and the image comes from b and c. [model.rst](model.rst) describes it in
full, with its command line:

```
python3 model/wadq_model.py tests/cases/model_cells.txt --osr 64
```

The model bench (`benches/model_bench.py`) gives the model its inputs from block simulations at the
same corner. It measures the sixteen cell currents with both trim DACs at code 0, runs the trim
search on the analog core for the trim codes, the offset in each input order and each ring's full
scale on transistors, and then runs the model. The model scales the cells by the trim equation
(36.8 uA + 0.2 uA T + 0.1 uA H) / 36.8 uA, and model_agreement compares each ring's full scale from
that equation with the transistors'. The corner runs draw no mismatch, so the cells are equal at a
corner and the in-band figure comes from 20 fixed seeds of 1 % cell mismatch around them. The I/Q
path mismatch is set to 0.13 %, two rsil load branches of W 2.5 um apart by 2 sigma, because no
corner run draws it.

## Open items

These are unmet or open, and each stands in `signoff/pending` with its reason:

- The ring handover row is unmet at every corner but ss_hot (0.70, 0.65, 0.48 and 1.00 LSB against
  0.5 LSB), and at three of the four crossed corners. The excursion is the charge of the switches'
  gates and of the cells' source nodes, and the drivers tried so far leave at least 0.51 LSB at
  ff_cold.
- The planted break-before-make driver is not caught by the settling row (a listed miss) and can't be
  judged by the handover row until that row is met.

The bias diode's cascode is still in triode at ff, 1.08 V, 85 C, which the trim
absorbs.
