"""Reading SPICE netlist text."""

import re

SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def number(text, unit=""):
    """A SPICE number with its scale suffix, and optionally the unit's own letter after it (1.5fF)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?" + re.escape(unit.lower()) + "?", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def run(main, name):
    """Run a script's main, turning a netlist or file error into a message and exit code 1."""
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"{name}: {error}")
        raise SystemExit(1)
