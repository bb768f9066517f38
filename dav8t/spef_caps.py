"""Adds each routed net's wire capacitance from the flow's SPEF to the controller's CDL netlist."""

import argparse
import re
import sys
from pathlib import Path

UNITS = {"PF": 1e-12, "FF": 1e-15, "F": 1.0}
D_NET = re.compile(r"^\*D_NET\s+(\S+)\s+([-+0-9.eE]+)\s*$")


class SpefError(Exception):
    pass


def wire_caps(text):
    """Net name to total wire capacitance in farads, from a SPEF with PIN_CAP NONE."""
    names, caps, unit = {}, {}, None
    in_map = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("*C_UNIT"):
            fields = line.split()
            if len(fields) != 3 or fields[2].upper() not in UNITS:
                raise SpefError(f"line {number}: C_UNIT not understood: {line}")
            unit = float(fields[1]) * UNITS[fields[2].upper()]
        elif line == "*NAME_MAP":
            in_map = True
        elif in_map and line.startswith("*") and not line.startswith("*D_NET") and re.match(r"^\*\d+\s", line):
            index, name = line.split(None, 1)
            names[index] = name.strip()
        elif line.startswith("*D_NET"):
            in_map = False
            match = D_NET.match(line)
            if not match:
                raise SpefError(f"line {number}: D_NET not understood: {line}")
            key, value = match.groups()
            if key.startswith("*"):
                if key not in names:
                    raise SpefError(f"line {number}: {key} is not in the name map")
                key = names[key]
            if unit is None:
                raise SpefError("no C_UNIT ahead of the first D_NET")
            caps[key] = float(value) * unit
        elif in_map and line.startswith("*") and not line.startswith("*NAME_MAP"):
            in_map = False
    if not caps:
        raise SpefError("no D_NET in the SPEF")
    return caps


def netlist_nets(cdl):
    nets = set()
    for line in cdl.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].upper() == ".SUBCKT":
            nets.update(fields[2:])
        elif fields[0] == "+":
            nets.update(fields[1:])
        elif fields[0][0] in "Xx":
            nets.update(fields[1:-1])
    return nets


def annotate(cdl, caps):
    """The CDL with one grounded capacitor a net ahead of .ENDS."""
    if cdl.count(".ENDS") != 1:
        raise SpefError("the netlist must hold exactly one subcircuit")
    nets = netlist_nets(cdl)
    missing = sorted(name for name in caps if name not in nets)
    if missing:
        raise SpefError(f"nets of the SPEF not in the netlist: {', '.join(missing[:5])}")
    lines = ["* ROUTED WIRE CAPACITANCE", "* From the flow's SPEF, each net's total to ground."]
    for index, (name, farads) in enumerate(sorted(caps.items())):
        if farads < 0:
            raise SpefError(f"negative capacitance on {name}")
        lines.append(f"Cwire{index} {name} VSS {farads:.6g}")
    head, tail = cdl.rsplit(".ENDS", 1)
    return head + "\n".join(lines) + "\n.ENDS" + tail


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dav8t.spef_caps")
    parser.add_argument("spef", type=Path)
    parser.add_argument("cdl", type=Path, help="netlist from write_cdl, annotated in place")
    options = parser.parse_args(arguments)
    try:
        caps = wire_caps(options.spef.read_text())
        text = annotate(options.cdl.read_text(), caps)
    except (OSError, SpefError) as error:
        print(f"spef_caps: {error}", file=sys.stderr)
        return 1
    options.cdl.write_text(text)
    total = sum(caps.values())
    print(f"{len(caps)} nets, {total * 1e15:.1f} fF of routed wire")
    return 0


if __name__ == "__main__":
    sys.exit(main())
