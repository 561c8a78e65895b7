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

CURVES

## Model of errors and noise

MODEL

## Open items

OPEN
