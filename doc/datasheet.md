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
| IBIAS | in | 40 uA bias current into the pin |
| TREF | in | 320 uA reference current into the pin while REFEN is high, into the on-chip Rref branch |
| CLK | in | 100 MHz sample clock |
| RST_N | in | asynchronous reset, active low |
| EN | in | a rise starts the trim; a fall stops it, and the next rise restarts it |
| DI[3:0], DQ[3:0] | in | I and Q codes, 0 to 8 (codes above 8 are taken as 8), valid at the falling edge of CLK |
| OUTIP, OUTIN, OUTQP, OUTQN | out | current outputs into the integrator's inputs, each with a 1 kOhm rsil load to VDD and 0.3 pF |
| REFEN | out | asks for the 320 uA reference during the trim |
| READY | out | the trim is done and the DAC follows DI and DQ |
| FAULT | out | a search ended at code 0 or 31, or the two codes of a ring differ by more than 13 |

## Operating conditions

| parameter | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| clock | 100 MHz |
| bias current | 40 uA, source resistance 30 MOhm or more |
| reference current | 320 uA while REFEN is high, source resistance 30 MOhm or more |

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
two codes plus half a step, so that the comparator's offset cancels. READY rises 136 cycles after EN.
While READY is low both channels get code 4. FAULT rises, and READY still rises, when a search rails
or the two codes of a ring are far apart, so that a missing reference is never silent.

## Results

RESULTS

## Curves

Each picture names, under its title, the command and the commit that made it. The scripts are
committed beside them (`make plots`, `make osr-sweep`, `make spectrum`, `make layout-png`) and need
matplotlib, which CI does not install.

### Output spectrum with and without rotation (model)

![model spectrum](model_spectrum.png)

The model's loop with 1 % cells (seed 0) and a -6 dBFS tone at 4095/16384 fs. Rotation puts a zero
of the cells' error at +fs/4, and thermometer selection leaves it flat across the band (shaded at
OSR 64). `make spectrum` (`model/spectrum_plot.py`).

### SNDR against OSR (model)

![SNDR against OSR](osr_sweep.png)

Medians of 20 seeds of 1 % cells, each ring scaled back to 320 uA as the trim does. The table is in
[osr_sweep.txt](osr_sweep.txt). `make osr-sweep` (`model/osr_sweep.py`).

| OSR | ideal DAC | rotation | thermometer | printed rule | in-band reduction |
|---|---|---|---|---|---|
| 32 | 75.1 dB | 75.6 dB | 54.5 dB | 60.0 dB | 29.5 dB |
| 64 | 97.8 dB | 94.4 dB | 54.8 dB | 63.6 dB | 37.7 dB |
| 128 | 117.5 dB | 105.9 dB | 55.0 dB | 66.8 dB | 45.8 dB |
| 256 | 137.7 dB | 113.0 dB | 55.1 dB | 69.7 dB | 53.4 dB |

### Settling at ss_hot (extracted array)

![settling at ss_hot](settling_ss_hot.png)

The settle bench's full-scale steps at ss_hot, where the load is highest (1.35 kOhm) and the devices
slowest. The worst step is 0.047 LSB from its final value 4 ns after the clock edge.
`make plots` (`plots/settling_ss_hot.py`).

### Trim search at tt (extracted array)

![trim search](trim_search.png)

The trim bench's search of both rings in both input orders. Every search ends at code 15, and both
rings apply 15.5 (T 15, H 1), which takes them from +0.29 % to +0.04 % of the reference.
`make plots` (`plots/trim_search.py`).

### Unit mismatch over samples (extracted array)

![unit mismatch](unit_mismatch.png)

Cell 0 of ring 1 against the other seven of its ring, scaled by sqrt(7/8), in 16 fixed-seed samples
at each corner. The limit applies to the sigma. `make plots` (`plots/unit_mismatch.py`).

### Layout of the array

![array layout](wadq_array_layout.png)

190.0 by 109.8 um. Two mirrored rows of thirteen unit sites face one bus channel, with the ring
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

OPEN
