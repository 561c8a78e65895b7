Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that showed them. A run named
by its ``signoff sim`` command can be repeated from the commit. The probes, bisections, small-signal
runs and short copies of decks named below were one-off decks made for the diagnosis and were not
kept, so their figures stand only as recorded here.

Controller in ngspice stalls at the first output edge
-----------------------------------------------------

The whole-circuit deck hung in its first transient step once the controller's outputs left reset.
A stack trace showed ngspice spinning in the Icarus shim while the Verilog thread waited for the
next time step. Bisection on a bench of the controller alone (adc_bridge, d_cosim, dac_bridge)
showed that any output port wider than 32 bits stalls it, and that the Verilator shim copies the
low word into the upper bits of such a port instead. The fix splits the outputs into two 25-bit
vectors (``pins_low``, ``pins_high``) in ``rtl/wadq_ctrl_cosim.sv``. A pattern test confirmed that
both shims then map each vector most significant bit first, in the order of declaration.

Both bridges also add 1 ns by default, which moved every controller output 2 ns late. The
adc_bridge delays are set to 1 ps, and the d_cosim delay to 0.3 ns for the registers'
clock-to-output time.

A register named ``weak``
-------------------------

The first controller did not parse: ``weak`` is a Verilog strength keyword. The signal is now
``short_of_reference``.

Array netlist without its units
-------------------------------

xschem did not search the schematic's own folder for ``wadq_unit.sym``, so the array netlisted with
no units and exit code 0. The Makefile appends ``xschem/`` to ``XSCHEM_LIBRARY_PATH``, exports
``PDK=ihp-sg13g2`` (the kit's xschemrc stops early under another kit name), and refuses a netlist
that lacks its subcircuit line.

Ring current not measurable inside the core
-------------------------------------------

With the loads inside ``wadq_core``, the current into OUTIP could only be inferred from a voltage
across a resistor of unknown mismatch, which is the voltage-ratio figure that the design review
rejected. The loads and Rref are the next stage of the DAC, so ``wadq_load`` is now placed by the
benches at the DAC's pins, and the start-up bench measures the ring current and the current
delivered into Rref with probes in series with their load branches.

Trim biased high by comparator kickback
---------------------------------------

The first start-up run at tt (``signoff sim signoff/wadq.toml startup --corner tt``, schematic) trimmed
ring 1 to +0.53 % and ring 2 to +0.28 %, against +0.28 % for both before the trim. At code 16 each ring
was 0.9 mV strong, yet the first decision of three of the four searches read it as weak, in both input
orders. A probe of that decision showed OUTIP and TREF both kicked down by about 10 mV when the
comparator's input switches closed, with 0.6 mV more on TREF. OUTIP carries the drains of the sixteen
array switches, 44 to 51 fF between 0.1 and 1 GHz (small-signal run of bias, trim DACs and array), and
TREF carried none, so the identical load branches did not make the kickback common. The error is the
same in both input orders, so the mean of the two searches keeps it. The fix puts eight idle units on
TREF in ``wadq_core``, each with one switch on and its source off, which give TREF 52 fF. The same
deck then trimmed both rings to -0.23 %, and the CI run's worst ring over the 24 mismatch samples was
0.56 %.

Decks far slower than their budget
----------------------------------

The first start-up deck at tt ran 100 ns in 9 minutes. Three causes were found with ``rusage all`` on
short copies of the deck. The transient's step (50 ps) also set its largest step, the XSPICE bridges
made ngspice cut trtol from 7 to 1, and the 104-transistor driver put 1,664 of about 2,400 PSP devices
in the drivers alone, at about 17 us a device and Newton iteration. The decks now set the largest step
through the print step (1 ns in the start-up and whole-circuit decks, 0.2 ns in the settle deck),
restore trtol with ``xtrtol=7``, and use KLU; the driver was redrawn with 48 transistors. A 20 ns
window went from 770 to 143 accepted time points, and the start-up deck at tt from more than 2 hours
(estimated from 100 ns in 9 minutes) to 12 minutes. It still misses its 5-minute budget, and the
whole-circuit deck and CI miss theirs (see the README's run times). A largest step of 2 ns saved a
quarter of the start-up deck's time alone on the machine but little with all cores busy, and it
stopped the whole-circuit deck at ff_cold with 'timestep too small' at node IBIAS after 1.30 us, so
the decks keep 1 ns.

Reference current read after the reference was off
--------------------------------------------------

The first start-up post script divided the trimmed ring currents by the current in Rref after READY,
when REFEN has switched the reference off (0.012 uA), and printed 2.7e6 %. The reference current is
now taken at the last comparison of the trim.

Array bench spent its time restarting the operating point
---------------------------------------------------------

Switching one cell at a time with ``alter`` and a fresh ``op`` took 29 s a run at tt
(``signoff sim signoff/wadq.toml array --corner tt --samples 0``), because every ``op`` failed its
direct Newton iteration and went through gmin stepping, 656 iterations and 1.6 s each. A DC sweep with
a hard switch of the gates between points did the same at every point. The bench now sweeps one
selector through the sixteen cells, each cell fading in over four points as the one before fades out,
so every point starts from the last solution. The run takes 4.3 s and gives the same currents as the
``op`` runs to six digits (40.1149 uA at tt). The trial decks were copies of the run's deck in its run
folder and were not kept.

Power report from an unreadable activity file
---------------------------------------------

The test of the controller's power with a garbled VCD passed through OpenSTA without an error:
``read_vcd`` printed a warning, annotated no pin and ``report_power`` still gave a total from default
activities. The replay now refuses any OpenSTA warning or error and a run that annotates no pin.

Kit cell models in Icarus
-------------------------

Icarus stops on the timing blocks of the kit's standard-cell models ("ifnone with an edge-sensitive
path is not supported"), and without them the flip-flops read the undriven ``delayed_`` copies of their
inputs. The gate-level replay of the controller writes a functional copy of the models into its run
folder, without the timing blocks and with each ``delayed_`` name replaced by the input itself.

Ring driver broke before it made
--------------------------------

The first ring drivers wrote their slave latches PMOS first, so a register's output rose before its
complement fell, and the buffered CH path lagged POL by 100 to 260 ps. Every switch gate of a cell then
fell to 0.44 V at once, and settling at ss_hot with 80 fF on each output went from 0.087 LSB (first
cut) to 0.125 to 0.16 LSB (``signoff sim signoff/wadq.toml settle --corner ss_hot --samples 0`` on
copies with those wires). The slaves are now written through NMOS only with cross-coupled PMOS, the
CH register is sized for its sixteen NOR inputs instead of buffered, and the NOR gates rise faster
than they fall. The lowest value of a cell's highest gate during a transition is 0.96 V at ss_hot,
and settling there is 0.0383 LSB with the floor-plan wires.

Driver clock net shorted to its port
------------------------------------

A net named ``clk`` inside the ring driver was the port ``CLK``, because SPICE names are not case
sensitive, so the local clock inverter drove the clock input. It showed as a settling figure that was
too good (0.039 LSB). The net is now ``clk_local``.

Controller clocked twice on one edge
------------------------------------

With the input bridge's thresholds at 0.45 and 0.55 of the supply, a time point between them gave an
unknown, the controller's negedge fired twice on one clock edge, and the trim ended after 68 cycles.
The whole bench's post script refused the run. The bridge now has one threshold at half the supply.

Full scale read on the wrong ring
---------------------------------

The whole bench's post script read CH at the sample time, when the controller already shows the next
sample's selection, so the rings' full-scale currents were exchanged. A dead ring 1 cell planted in a
copy exposed it (``signoff sim signoff/wadq.toml whole --corner tt --samples 0``). CH is now read 1 ns
before the edge that loads it, and a test with the circuit's timing fails on the old code.

Looser tolerance moved the trim
-------------------------------

A relative tolerance of 2e-3 over the whole run saved a third of its time but moved every search code
at tt from 15 to 16 and the full-scale error to +0.52 %. The tolerance is now loosened only after the
second full-scale sample, for the code stream, which leaves the trim and full-scale figures unchanged.

Larger comparator pair that did not lower the offset
----------------------------------------------------

A larger input pair alone left the offset at 1.6 to 3 mV in 10-sample runs at ff_cold. The input
gates, equalised at the start of each decision, reach the input difference only through the 1 kOhm
load and its 0.3 pF, and with about 0.6 ns before evaluation every offset was multiplied by 1.2 to
1.3. The delay chain now uses L 0.75 um, so evaluation starts 1.4 ns after the clock at tt. The kit's
length mismatch of 2 nm a device, not scaled by area, also dominated the short devices, so the resets,
latch PMOS and input switches are longer and the tail switches on after the resets release. The latch
NMOS offset does not fall with area, because its input-referred weight rises with its size, and it
now limits the offset (1.23 mV sigma at ff_cold, ``make offset-record``).

Trim units far above their current
----------------------------------

The 1 x 3 um trim units ran 17 to 23 % high, because their weak-inversion current depends strongly on
drain voltage and the reference diode's drain differed from the units'. The units and their diode are
now cascoded, with a cascoded NMOS mirror in the reference branch. The range is 92.0 to 92.1 % at code
0 and 107.5 to 107.7 % at code 31 at every corner.

Trim bench too slow and stopped by the comparator
-------------------------------------------------

With a transient and its own operating point for each decision, the trim bench took 5.6 minutes at tt,
each operating point needing 600 to 900 Newton iterations. It now runs one transient, stopped before
each code step, about 2 minutes. With KLU it stopped at ss_cold with 'timestep too small' while the
comparator regenerated, and so did the plain sparse solver at tt. It now runs the sparse solver with a
1 TOhm shunt on every node. Note also that ``alter @NAME[pulse]`` silently does nothing in ngspice,
where ``alter NAME pulse = [...]`` works. The trial decks were copies in run folders and were not kept.

Trim pushed off by the comparator's own kickback at low, hot corners (open)
----------------------------------------------------------------------------

At ff and sf with 1.08 V and 85 C, and less at ss_hot, every search of both rings ends on the same
wrong code in both input orders: 0.79 % at ff, 1.08 V, 85 C and -0.33 % at ss_hot (``make -j4
crossed``; ``signoff sim signoff/wadq.toml trim --corner ss_hot --samples 0``), where the
comparator's own bench reads trip points of 0.02 mV. A copy of the trim deck that saved the
comparator's nodes showed the cause. The input switches stay closed through evaluation, so when the
tail turns on, its node falls by about 0.4 V and pulls the large input pair's gates down by about
80 mV through their gate-source capacitance. That charge comes from OUTIP and TREF, which answer it
about 10 % differently, and OUTIP - TREF moves by 3 to 5 mV in mid-integration, always the same way,
so the swap can't cancel it. The gates also sit above the supply before every decision but the first,
pumped by the reset while the switches are closed, which makes the error depend on the history. The
comparator bench has identical inputs, where the kick is common mode only.

One fix was tried: the input switches open as the resets let go, one gate before the tail starts
(EVALB as a third input of the switch NANDs). Without mismatch the trim bench then ended within
0.21 % at every locked and crossed corner, and the differential kickback fell below 0.1 mV. The
offset at ff_cold stayed at 1.24 mV sigma, and the decision at ss_hot slowed from 5.7 to 7.9 ns. In
CI of commit 9f8ac7d, though, ngspice stopped with 'timestep too small' in the whole-circuit run at
ss_hot (at 2.5 ns) and in one trim sample at ss_cold (at node TREF), so the change was reverted
(commit e08621d) and the case stands in ``signoff/pending``. The instrumented decks were copies in a
scratch folder and were not kept.

Extracted array slowed every bench by half
------------------------------------------

Magic writes every finger of the drawn array as a device of its own and keeps the shorted dummies,
so the extracted array has 920 transistors against 132 on the schematic, and the settle bench at
ss_hot took 2.4 minutes instead of 1.1 (``signoff sim signoff/wadq.toml settle --corner ss_hot
--samples 0``). The whole-circuit runs, already at 19 minutes, would have passed the 20-minute cap.
The fix is ``layout/merge_fingers.py``, which the Makefile runs on the extraction: fingers that are
exact copies (drain and source in either order, the same junction areas) become one device with
``m`` copies, and devices with every terminal on VSS are dropped. The merged array has 158 devices,
keeps every capacitor of Magic's extraction, and gave the same settling error (0.0471 LSB at ss_hot)
in 1.1 minutes. The drain capacitance of OUTIP and TREF at 0.65, 0.9 and 1.09 V agreed with the
unmerged netlist to eight digits in a one-off AC deck that was not kept.

A first version merged fingers into one device with ``ng`` fingers and the summed junction areas.
That gave OUTIP about 10 fF less capacitance (118 against 108 fF at 0.9 V) and moved the settling
error from 0.0471 to 0.0431 LSB: with explicit junction areas, the kit's PSP model gave a two-finger
device 15 % less drain capacitance than the same two fingers apart (6.62 against 5.63 fF in a
one-device deck), while ``m=2`` matched exactly. Copies with ``m`` share one mismatch draw whose
sigma follows the total area, so a group's mismatch has the same spread as its fingers drawn apart.

Array bench refused by the array's own configuration
----------------------------------------------------

The first array configuration reused the array bench with the bias and trim DAC schematics as
fixtures. signoff's analog kind judges a row as met on the schematic while any cell of its bench has
no layout, so the row could not pass. The array's own bench (``benches/array_alone.sp``) feeds each
ring reference 40 uA from an ideal source and holds VCAS 0.14 V above VG1, as the bias block holds it
(0.11 to 0.17 V over the four corners in a one-off operating point of the bias and array).

Traps in drawing the array
--------------------------

The generator's Metal2 gate pads sit 0.2 um from the column's Metal2, so nothing could leave a
device past them. The array draws its devices with ``viagate 0`` and its own Metal1 gate bars, and
the switch rings leave their top side bare so that the gate via fits above the right column. LVS
refused guard rings that reached VSS only through the substrate, so Metal1 bridges join the source
and cascode rings, each reference has a VSS tap, and the dummy rows have VSS lines. A full Metal1
fill between the source and cascode rings made the ring wide under rule M1.e next to the gate pads,
so two narrow bridges beyond the pads replace it. In Magic's Tcl, a FIXED_BBOX set with
``property`` came back scaled 200 times after a save (cells are now placed with ``getcell ... child
0 0 parent X Y``), a procedure named ``port`` hid Magic's own command, and ``load`` of an existing
.mag drew on top of the old cell, so the script deletes ``build/layout/*.mag`` first.

Planted driver fault no longer caught by the settling row (open)
----------------------------------------------------------------

The planted break-before-make driver (``tests/faults/driver_break_before_make.patch``) failed the
settling row with the floor-plan wires (0.117 LSB at tt). On the extracted array it leaves 0.0973
LSB at tt, 0.0796 at ss_hot, 0.0716 at ff_cold and 0.0070 at ss_cold (the fault run of ``signoff
run signoff/wadq.toml`` on commit f99bc93), inside the 0.1 LSB row, so the row no longer catches
it. Which part of the extracted wiring moved the figure was not isolated. The fault stays in
``signoff/wadq.toml`` and is listed in ``signoff/pending`` as a miss.

A probe of the source node of two cells (a copy of the settle bench at tt, not kept) showed the
slip clearly: the node fell by up to 116 mV during a crossing against 41 mV with the good driver.
No row judges that dip yet, because a limit for it could not be derived from the settling budget.

Trim search stopped at IBIAS in one mismatch sample
---------------------------------------------------

On the extracted array, ngspice stopped the trim bench at ss_hot, mismatch sample 6, with 'timestep
too small' at node IBIAS (the full run of ``signoff run signoff/wadq.toml`` on commit f99bc93). The
bias input is a diode-connected gate with little capacitance. The trim bench now gives the bias pin
100 fF to ground, and the same sample, run by hand from its run folder, completed its search.

Model spectrum filled by the window's sidelobes
-----------------------------------------------

With a rectangular window, the model's ideal loop gave an SNDR 30 to 35 dB below the NTF's own
figure and changed from run to run. The shaped noise outside the band is about 80 dB above the
noise in it, and the sidelobes of every out-of-band bin reach the band. The model takes its records
through a Hann window. A coherent tone at 4095/16384 then leaks into its two neighbouring bins only,
which ``tests/test_model.py`` checks, and the ideal loop gives 97.0 dB against 96.8 dB from the NTF.

Image fit over the whole record biased the in-band residue
----------------------------------------------------------

Fitted over every sample, a x + b x* + c (-1)^n x* took part of rotation's large error outside the
band into a, because that error partly follows the codes. The residue then held a false tone at the
signal, and the reduction spread from 17 to 35 dB over the 20 seeds (median about 25.6 dB). The fit
of the residue is now made on the band's bins, where the median is about 38 dB with the seeds
between 30 and 43 dB. The image figure still comes from a fit over the whole record, on a DAC that
holds only the ring full scales and the path gains.

Model agreement blind to a slip in the trim DAC's upper bits
------------------------------------------------------------

The model first took the cells at trim code 16, as the array bench measures them, and scaled them by
the trim equation to the applied code. A numpy check of every pair of exchanged trim bits showed
that a search ending near code 16 leaves the model within 0.2 % of the transistors when bit 4 is in
the slip: both the measured cells and the applied code carry the same wrong weight. The model bench
measures the cells at code 0 instead, so that every bit the search sets goes through the model's
own binary weights. With bits 3 and 4 exchanged (``tests/faults/trimdac_bits_exchanged.patch``) the
search at tt ends at code 23 on both rings and the model reads 4 % above the transistors (the fault
applied to a copy, ``signoff sim signoff/wadq.toml model --corner tt``; run by hand, not kept).

Sign-off over its time budget
-----------------------------

With the model, logic and flow benches and the two new planted faults in place, the sign-off runs of
the CI run of 032a6d3 summed to 181 minutes and those of 06bc462 to 183, against 180 (the planted
faults' own wrappers left out, DRC, LVS and extraction included). The trim bench, unchanged, took
47.8, 55.9 and 65.3 minutes in three CI runs. The flow bench ran OpenROAD on four threads while
signoff ran a simulation on every core, so every run beside it lost time. The flow bench now runs on
one core under signoff (``make flow`` keeps four), numpy in the model bench is held to one thread, and
the CI run of 98cd49d summed to 143.7 minutes, with the trim bench at 47.0 and the whole-circuit runs
at 11.3 to 12.4 minutes instead of 16.0 to 16.7 in the run of 032a6d3. The whole-circuit stream now runs at reltol 5e-3 and
the start-up without a reference at 2e-3. Both gave the same figures as before, except the power at
tt, which moved from 1.7255 to 1.7243 mW. The CI run of 5b3b738, with the same benches on a slower host,
summed to 172.3 minutes.

Ring handover above the code boundary (open)
--------------------------------------------

The settle bench now prints the largest excursion of a channel whose code stays while the rings hand
it over (``handover_lsb``), and the project's row holds it at 0.5 LSB. The landed driver and cell
failed it on the extracted array at two corners: 0.452, 0.612, 0.365 and 0.565 LSB at tt, ss_cold,
ss_hot and ff_cold (``signoff sim signoff/wadq.toml settle --corner tt,ss_cold,ss_hot,ff_cold
--samples 0`` on commit 3f9c21d). The worst edges keep a channel at 0 or 8 while all sixteen cells
change output. Three causes show in the gate waveforms. A cell that changes CH alone leaves its
output through one NOR pull-down, a cell that also changes POL through two, so the two rings do not
leave an output together and it carries up to 12 cells for 0.1 to 0.3 ns. The departing gate is
lifted above VDD by the switch's source node before it falls. The switch gates' overlap charge lands
on the output, because make before break puts every arrival ahead of every departure.

Five changes of the driver were tried on copies of its netlist, each at two or more corners: NOR
pull-downs from 0.4 to 0.8 um, stronger CH keepers (4.8 and 7.2 um), a common foot under each NOR's
pull-down pair so that one- and two-input falls match, transmission-gate or buffered slave outputs,
and a handshake foot that lets a gate fall only once one of its cell's other gates has risen, with
and without a weak always-on foot. The best, the handshake with a weak foot, gave 0.40 at tt, 0.54
at ss_cold, 0.23 at ss_hot and 0.66 at ff_cold, so no change lowered every corner and none was kept.
Once the cell's switches were widened to 5.5 um at 0.13 um for their headroom (see below), the same
bench read 0.70, 0.65, 0.48 and 1.00 LSB, and seven more driver changes on that cell (faster and
slower NORs, a raised low level through a diode, a delayed register rise) all read 0.70 to 1.8 LSB
at tt and ff_cold. Ideal gate sources in place of the drivers showed that every make-before-break
shape stays above 0.67 LSB at tt, and that only fast (50 ps), simultaneous and symmetric edges reach
0.29 at tt and 0.42 at ff_cold. The excursion times the load resistance is about the same at every
corner, which marks a fixed charge, so ff_cold with the smallest load reads highest.

A driver with a register for every switch gate was then tried on copies of the settle deck (driver
from its SPICE netlist, extracted array, run by hand with ngspice). Each cell's four gate values are
decoded from the CH and POL master latches while CLK is low, and each gate has its own slave (a
transmission gate with a weak keeper) and two inverters, so every gate edge is launched by the clock
alone, whichever of CH and POL changed. That is 12 devices a gate, 444 a ring against 242. Nine
sizings were run. The best at tt read 0.40 LSB with the arrivals 70 ps ahead of the departures, and
0.61, 0.36 and 0.77 LSB at ss_cold, ss_hot and ff_cold. At ff_cold no sizing read under 0.67 LSB:
with the edges crossing at mid-swing the held output shows the source node's dip, with the arrivals
ahead it shows the gate charge, both about 35 to 50 mV for 100 ps, and stronger output stages made
it worse (0.70 to 0.96 LSB). The two extra stages put the settling at ss_hot at 0.105 LSB, over the
0.1 LSB row, and each settle run took 19 % longer. The slaves also start empty in the operating
point, so the bench's clock had to start high. The driver was not kept.

A smaller gate swing was tried last, with an ideal source as the switch gates' low level, on copies
of the landed driver whose NOR pull-downs end on that source. Thirteen pairs of level and pull-down
width were run at tt and ff_cold. The best, 0.3 V with pull-downs of 1.0 to 1.2 um, read 0.43 to
0.45 LSB at tt and 0.51 to 0.52 at ff_cold. A higher level slows the pull-downs (0.4 V read 0.58
at both), and a lower one brings back the gate charge (0.2 V read 0.55 and 0.62). Under the register
driver's output stages, 0.2 V read 0.47 and 0.53 LSB. So a smaller swing alone does not leave the
row's margin either. A real low rail would also have to sink the falling gates' charge at every edge
without a ripple of its own. The row and its planted fault stand in ``signoff/pending``.

Comparator gates pulled down once isolated
------------------------------------------

With the input switches opening before the tail, the pair's gates followed the tail node down by
0.36 V when it fired, the held input difference shrank about three times as the pair turned on, and
the decision at ss_hot took 6.56 ns. 216 fF of cap_cmim on each gate and a two-inverter delay
(L 0.25 um) before the tail brought the decision to 5.19 ns at ss_hot and the kick on the inputs to
0.013 mV or less (``signoff sim signoff/wadq.toml comparator --corner tt,ss_hot,ff_cold --samples 0``
on commit 22483e6).

Trim stopped at ff, 1.08 V, 85 C while the latch regenerated
-----------------------------------------------------------

With the four-phase comparator the trim bench stopped with 'timestep too small' at ``ff_low_hot``
(at IBIAS, then TREF). Both latch nodes fell together to about 0.5 V, under the 0.57 V threshold of
the SET and RST inverters, so both rose at once and fought in the output latch. Each inverter's PMOS
is now fed from the opposite latch node, so neither can rise while both nodes fall, and every run at
the locked and crossed corners without mismatch completed.

Start-up selection lost for a reset release between the clock domains
---------------------------------------------------------------------

The routed controller of the earlier release, run at gate level with its SDF at the slow corner,
ended ring 1's trim at code 31 with FAULT high for RST_N released 9.45 and 9.55 ns after a falling
edge, where zero delay gives code 0x31 (``tests/test_gate_release.py`` pointed at that release's RTL
and build). The selection registers were released after their clock edge and the trim's SETTLE bit
before its own, so the trim left IDLE without the one-cycle write of POL that the search needs. The
release is now ordered through a two-flop synchroniser and a third flop, and the selection follows
the trim's phase at every edge.

Shared clock inversion undone by the flow
-----------------------------------------

An explicit inverter on the clock for the falling-edge registers came back from clock tree synthesis
as a copy at every register, because the stock script repairs clock inverters. The inverter now
drives an always-open kit clock gate, and the tree is built after the gate. With unbuffered ports and
70 % utilisation this took the controller from 0.603 to 0.540 mW in the zero-delay replay.

Delays of the kit's SDF missing in Icarus
-----------------------------------------

The first replay with the routed netlist's delays gave the zero-delay power. Icarus annotated none
of the kit models' edge-sensitive or conditional paths, rejected OpenSTA's COND entries and min:max
values, and could not find single bits of vector ports. ``benches/controller_power.py`` now keeps
one plain path a pin pair in the models it compiles, and drops COND, TIMINGCHECK and port wiring
(2 ps at most) from the SDF it passes, taking the larger value. The figure stays an approximation:
pulses shorter than a cell's delay are swallowed.

Trim off at ff_cold with the wider switches
-------------------------------------------

Once the cell's switches were widened to 5.5 um for their headroom, TREF carried 34 fF more than
OUTIP in the trim state, because each idle unit put four switch drains on TREF. Both input orders
then shifted the same way by about 1 %, and the trim bench at ff_cold ended at code 12 with
fs_error 1.008 %, over the 1 % row. The idle units' QN drains now go to VSS, which brought TREF back
to OUTIP's load (160.8 against 166.7 fF at 1.09 V in a one-off AC deck of the extracted array) and the
trim at ff_cold to 0.002 %.

Array bench in gmin stepping at ff_cold
---------------------------------------

With the 0.13 um switches every half-on step of the array bench's fade fell into gmin stepping at
ff_cold (15 times, 108 s a run). The fade now turns a cell's second switch fully on before its first
turns off, as the drivers do, which left two gmin steppings and 32 s a run.

Switch replicas judged one by one
---------------------------------

The array bench's first check of its replicas, which give each cell's vdss, compared each replica's
current with its own cell and failed under mismatch, because a switch replica drifts by up to about
14 % (one sigma) at ff_cold. It now compares the mean over a ring. Note that the replicas in
``benches/array_cells.inc`` are sized by hand beside the unit, and a change of one size that stays
within 25 % of the current passes the check, so a resize of the unit must change them too.

Rare 'timestep too small' at a comparator decision
--------------------------------------------------

With the four-phase comparator, ngspice stopped with 'timestep too small' while the output latch
flipped in about one mismatch sample in 20 to 60: trim sample 2 at ff_cold, and 3 of the 60 samples
of the offset bench at ff_cold and ss_hot, each reported at a different node (g2_sel2, inp). Any small
change of the deck moved the failure to another sample. 2 fF on each SR latch node and a 1 fF shunt
capacitor on every node each left 3 of 60 offset samples failing, and were not kept. The offset bench
now runs with reltol 1e-4 beside its 1 TOhm shunt, with which all 60 samples of ``make
offset-record`` completed on commit c483e74. The trim bench keeps its settings, with which all 24
mismatch samples of the final design completed (``signoff sim signoff/wadq.toml trim --corner
tt,ss_cold,ss_hot,ff_cold --samples 6`` on commit 012b67b, and the CI run of c483e74). The cause in
the circuit was not found.

Ring node noise above the noise budget (open)
---------------------------------------------

The first model with noise (the model bench's .noise deck at tt and ss_hot) put the SNR with noise
alone at about 73 dB at OSR 64, where the noise budget expected about 85 dB from the cells' thermal
noise. The cells' own noise (2.2 pA/rtHz white) and the loads (4.1 pA/rtHz each) alone give about
84 dB. The rest is the noise of each ring's bias and trim branches on its VG node, about 6.5 pA/rtHz
referred to a cell below a pole near 18 MHz, which all eight cells of the ring share. It acts as
noise on the ring's gain and carries the shaped quantisation noise outside the band and the tone
into it. The merged mode falls from 87 to about 74.5 dB with it. A lower pole on VG (more capacitance
or a filter between the trim DAC and the cells' gates) and quieter trim branches are the remedies to
size next.

Merged mode's shaper tree too slow for the slow corner
------------------------------------------------------

The merged mode's RTL (commit 756adf1: seven block shapers above eight pair shapers, each with its
tie toggle, 67 shaper flops and 8 CH flops behind their own clock gate) matched the cycle reference
on 4480 vectors, with every block and pair state reached. Routed, it missed setup at the slow corner
by 1.35 ns after repair: the path from DI through the tree to the pair shapers and POL runs through
about 20 gates, with about 3.4 ns of the half period left. It was taken out of the controller, and
MODE 1 selects rotation until the tree is pipelined or the codes are taken a half period earlier.
