"""Wiring capacitance of the extracted array's nets."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import netlist_text  # noqa: E402
from netlist_text import NetlistError, logical_lines, number  # noqa: E402

NETS = ["OUTIP", "TREF", "OUTIN", "OUTQP", "OUTQN", "VG1", "VG2", "VCAS"]


def net_capacitance(text, cell):
    """Capacitance to anything else, in farads, of every net of the cell; a coupling capacitor counts on both of its nets."""
    totals = {}
    inside = False
    found = False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            for port in words[2:] if inside else []:
                totals.setdefault(port.upper(), 0.0)
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line has no value: {line}")
        value = words[3].split("=", 1)[-1] if "=" in words[3] else words[3]
        capacitance = number(value, "f")
        first, second = words[1].upper(), words[2].upper()
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + capacitance
    if not found:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    return totals


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not netlist or not Path(netlist).is_file():
        raise NetlistError(f"no netlist at {netlist!r}")
    print(f"net_caps: reading capacitors of wadq_array from {netlist}")
    totals = net_capacitance(Path(netlist).read_text(errors="replace"), "wadq_array")
    missing = [net for net in NETS if net not in totals]
    if missing:
        raise NetlistError(f"nets {', '.join(missing)} are not ports of wadq_array")
    for net in NETS:
        print(f"{net.lower()}_ff = {totals[net] * 1e15:.2f}")
    gates = {net: value for net, value in totals.items() if re.fullmatch(r"R[12]C[0-7](IP|IN|QP|QN)", net)}
    if len(gates) != 64:
        raise NetlistError(f"{len(gates)} switch gate ports found, not 64")
    print(f"gate_min_ff = {min(gates.values()) * 1e15:.2f}")
    print(f"gate_max_ff = {max(gates.values()) * 1e15:.2f}")
    print(f"outip_minus_tref_ff = {(totals['OUTIP'] - totals['TREF']) * 1e15:.2f}")


if __name__ == "__main__":
    netlist_text.run(main, "net_caps")
