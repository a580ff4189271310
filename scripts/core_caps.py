#!/usr/bin/env python3
"""Wiring capacitance of the drawn core from its extracted netlist."""

import os
import re
import sys
from pathlib import Path

CHANNELS = 4
SCHEMATIC_G_FF = 10.0
CELL = "sbdi_core"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class CapsError(Exception):
    pass


def number(text):
    match = VALUE.match(text)
    if not match:
        raise CapsError(f"{text!r} is not a capacitance")
    unit = match.group(2).lower()
    if unit and unit[0] not in SUFFIX:
        raise CapsError(f"{text!r} has an unknown unit")
    return float(match.group(1)) * (SUFFIX[unit[0]] if unit else 1.0)


def cards(text):
    """Lines of the netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def read_core(text):
    """(ports, [(node, node, farads)]) of the core's subcircuit, node names in upper case."""
    ports, capacitors, inside = None, [], False
    for card in cards(text):
        fields = card.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == CELL
            if inside:
                ports = [field.upper() for field in fields[2:] if "=" not in field]
        elif keyword == ".ends":
            if inside:
                break
        elif inside and keyword[0] == "c":
            if len(fields) < 4:
                raise CapsError(f"capacitor line too short: {card!r}")
            value = fields[3].split("=", 1)[1] if fields[3].lower().startswith("c=") else fields[3]
            capacitors.append((fields[1].upper(), fields[2].upper(), number(value)))
    if ports is None:
        raise CapsError(f"the netlist has no .subckt {CELL}")
    return ports, capacitors


def wiring(ports, capacitors):
    """Per channel: the capacitance on the joined node Gk and GAk to every other node, and from RSTA to IN, in fF."""
    wanted = ([f"G{k}" for k in range(1, CHANNELS + 1)] + [f"GA{k}" for k in range(1, CHANNELS + 1)]
              + [f"IN{k}" for k in range(1, CHANNELS + 1)] + ["RSTA"])
    missing = [name for name in wanted if name not in ports]
    if missing:
        raise CapsError(f"the core has no port {', '.join(missing)}")
    if not capacitors:
        raise CapsError("the core has no wiring capacitors, so it was not extracted")

    # the top netlist joins GAk to Gk, so a capacitor between the two is not a load
    on_g, rsta_in = [], []
    for k in range(1, CHANNELS + 1):
        node, joined = f"IN{k}", {f"G{k}", f"GA{k}"}
        on_g.append(sum(value for a, b, value in capacitors if (a in joined) != (b in joined)) * 1e15)
        rsta_in.append(sum(value for a, b, value in capacitors if {a, b} == {"RSTA", node}) * 1e15)
    for k, value in enumerate(on_g, 1):
        if value <= 0:
            raise CapsError(f"G{k} has no wiring capacitance in the extracted netlist")
    return on_g, rsta_in


def figures(text):
    on_g, rsta_in = wiring(*read_core(text))
    lines = []
    for k, (gate, reset) in enumerate(zip(on_g, rsta_in), 1):
        lines.append(f"g{k}_ff = {gate:.4g}")
        lines.append(f"rsta_in{k}_ff = {reset:.4g}")

    # both bounds of the G row are judged, so the worst channel is the one farthest from the schematic
    excess = max((gate - SCHEMATIC_G_FF for gate in on_g), key=abs)
    lines.append(f"g_excess_ff = {excess:.4g}")
    lines.append(f"rsta_in_ff = {max(rsta_in):.4g}")
    return lines


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", ""))
    try:
        if not path.is_file():
            raise CapsError(f"netlist {str(path) or '(none given)'} does not exist")
        text = path.read_text(errors="replace")
        if not text.strip():
            raise CapsError(f"{path} is empty")
        lines = figures(text)
    except CapsError as error:
        print(f"core_caps: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
