"""Extracted netlist with its copied fingers merged and its shorted dummies dropped."""

import re
import sys
from pathlib import Path

import netlist_text
from netlist_text import NetlistError, logical_lines, number

JUNCTION = ("as", "ad", "ps", "pd")


def parse_device(line):
    """Name, the four terminals, model and parameters of a MOS subcircuit call; None for other lines."""
    words = line.split()
    if not words or words[0][0] not in "xX" or len(words) < 6 or "=" in words[5]:
        return None
    if not re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"device without {key}: {line}")
    for key in ("w", "l", "ng", "m") + JUNCTION:
        if key in parameters:
            number(parameters[key])
    return {"name": words[0], "pins": words[1:5], "model": words[5], "parameters": parameters, "line": line}


def oriented(device):
    """The device with drain and source in name order, its junction values following them."""
    drain, gate, source, bulk = device["pins"]
    parameters = dict(device["parameters"])
    if drain > source:
        drain, source = source, drain
        for first, second in (("as", "ad"), ("ps", "pd")):
            parameters[first], parameters[second] = device["parameters"].get(second, "0"), device["parameters"].get(first, "0")
    return {**device, "pins": [drain, gate, source, bulk], "parameters": parameters}


def group_key(device):
    values = tuple(sorted((key, number(value)) for key, value in device["parameters"].items() if key != "pre_layout"))
    return (device["model"], tuple(device["pins"]), values, device["parameters"].get("pre_layout"))


def merged_line(devices):
    first = devices[0]
    copies = sum(int(number(device["parameters"].get("m", "1"))) for device in devices)
    parameters = [f"{key}={value}" for key, value in first["parameters"].items() if key != "m"]
    return " ".join([first["name"], *first["pins"], first["model"], *parameters, f"m={copies}"])


# Magic writes every finger as a device of its own and keeps the dummies, so the extracted array
# has six times the schematic's transistors and the benches slow down as much. Fingers that are
# exact copies (same terminals with drain and source in either order, same sizes and junctions)
# become one device with m copies. Fingers are not merged into ng, because the kit's PSP model
# with explicit junction areas gave a two-finger device 15 % less drain capacitance than its two
# fingers apart. A device with every terminal on one net carries no current and is left out.
# Capacitors and other lines are copied unchanged.
def merge(text):
    """The merged netlist, and the device counts before and after."""
    lines = logical_lines(text)
    groups = {}
    order = []
    before = 0
    for line in lines:
        device = parse_device(line)
        if device is None:
            order.append(("line", line))
            continue
        before += 1
        if len(set(device["pins"])) == 1:
            continue
        device = oriented(device)
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            order.append(("group", key))
        groups[key].append(device)
    output = []
    after = 0
    for kind, item in order:
        if kind == "line":
            output.append(item)
            continue
        output.append(merged_line(groups[item]))
        after += 1
    return "\n".join(output) + "\n", before, after


def main():
    if len(sys.argv) != 3:
        raise NetlistError("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        raise NetlistError(f"no extracted netlist at {source}")
    text, before, after = merge(source.read_text())
    if before == 0:
        raise NetlistError(f"no transistors in {source}")
    target.write_text(f"* {source.name} with copied fingers merged and shorted dummies dropped by layout/merge_fingers.py\n" + text)
    print(f"merge_fingers: {before} devices in {source}, {after} in {target}")


if __name__ == "__main__":
    netlist_text.run(main, "merge_fingers")
