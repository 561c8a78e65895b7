Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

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
TREF in ``wadq_core``, each with one switch on and its source off, which give TREF 52 fF.
