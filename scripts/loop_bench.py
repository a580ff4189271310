#!/usr/bin/env python3
"""Loop gain of a feedback amplifier inside a cell, with the loop cut in the netlist that signoff gives."""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, figure, read_figures

ROOT = Path(__file__).resolve().parents[1]
CURRENTS_NA = (5, 130)

# terminal order of the kit's MOS subcircuits
TERMINALS = {"drain": 0, "gate": 1, "source": 2, "bulk": 3}
CORE_INCLUDE = ".include $ROOT/cells/sbdi_core.sp"


@dataclasses.dataclass(frozen=True)
class Cut:
    deck: str
    cell: str
    device: str
    terminals: tuple
    port: str


CUTS = {
    "vcom": Cut("benches/vcom_loop.sp", "vcom", "XMf2", ("gate",), "XF2X"),
    "park": Cut("benches/park_loop.sp", "vcom", "XMbi2", ("gate",), "GPARKX"),
}


# netlist

def logical_lines(text):
    """The lines of a netlist with continuation lines joined to the line they continue."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_comment(line):
    match = re.search(r"\s(\$|;)\s", line)
    return (line[:match.start()], line[match.start():]) if match else (line, "")


def cut_loop(text, cell, device, terminals, port):
    """The netlist with some terminals of one device in a subcircuit moved from their node to a new port.

    Every named terminal must sit on one and the same node, which stays on the
    device's other terminals and on the rest of the cell. The new port is added
    at the end of the subcircuit's port list, followed by that node where it is
    not a port already, so the deck reaches both sides of the cut.
    """
    if not terminals:
        raise MeasureError("no terminal to move")
    unknown = [name for name in terminals if name not in TERMINALS]
    if unknown:
        raise MeasureError(f"unknown terminal {', '.join(unknown)}; known are {', '.join(TERMINALS)}")

    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines)
              if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}(\s|$)", line.strip())]
    if len(starts) != 1:
        raise MeasureError(f"the netlist defines subcircuit {cell} {len(starts)} times, not once")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[k].strip())]
    if not ends:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    end = ends[0]

    header, header_comment = split_comment(lines[start])
    ports = header.split()[2:]
    body = lines[start + 1:end]
    names = {word.lower() for line in [header, *body] for word in re.split(r"[\s=()]+", split_comment(line)[0])}
    if port.lower() in names:
        raise MeasureError(f"{port} is already a name in subcircuit {cell}")

    found = [k for k, line in enumerate(body) if line.split() and line.split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise MeasureError(f"subcircuit {cell} holds device {device} {len(found)} times, not once")
    line, comment = split_comment(body[found[0]])
    fields = line.split()
    nodes = fields[1:5]
    if len(nodes) < 4 or "=" in "".join(nodes):
        raise MeasureError(f"{device} in {cell} does not have four terminals: {line.strip()}")
    moved = {nodes[TERMINALS[name]] for name in terminals}
    if len(moved) != 1:
        raise MeasureError(f"the {' and '.join(terminals)} of {device} sit on different nodes ({', '.join(sorted(moved))})")
    node = moved.pop()
    for name in terminals:
        nodes[TERMINALS[name]] = port
    body[found[0]] = " ".join([fields[0], *nodes, *fields[5:]]) + comment

    # the rest of the node must stay connected, or the cut leaves nothing to drive
    is_port = node.lower() in {name.lower() for name in ports}
    elsewhere = [other for k, other in enumerate(body) if k != found[0]
                 and node.lower() in {word.lower() for word in split_comment(other)[0].split()[1:]}]
    if not (is_port or elsewhere or node in nodes):
        raise MeasureError(f"nothing else in {cell} is on {node}, so the cut would leave {device} alone on it")

    added = [port] if is_port else [port, node]
    new_header = " ".join([*header.split()[:2], *ports, *added]) + header_comment
    return "\n".join([*lines[:start], new_header, *body, *lines[end:]])


def loop_deck(template, header, netlist):
    """The bench deck with the signoff header and the cut netlist in place of the core's schematic."""
    if CORE_INCLUDE not in template:
        raise MeasureError(f"the loop deck no longer includes the core as '{CORE_INCLUDE}'")
    text = template.replace(CORE_INCLUDE, f".include {header}\n.include {netlist}")
    return text.replace("$ROOT", str(ROOT))


# figures

def worst_margin(figures):
    """The lower phase margin of the deck's currents, with its unity-gain frequency and low-frequency gain."""
    margins = {current: figure(figures, f"pm{current}_deg") for current in CURRENTS_NA}
    worst = min(margins, key=margins.get)
    return {
        "pm_deg": margins[worst],
        "pm_worst_na": worst,
        "ugf_khz": figure(figures, f"ugf{worst}_khz"),
        "dc_db": figure(figures, f"dc{worst}_db"),
    }


def run_spice(folder, name, deck):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    errors = [line.strip() for line in text.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower()]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{name}: {errors[0] if errors else f'ngspice exited {result.returncode}'} (see {log})")
    return read_figures(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Return ratio of a loop inside a cell at 5 and 130 nA; "
                                                 "prints each current's figures and pm_deg, the worst.")
    parser.add_argument("loop", choices=sorted(CUTS))
    arguments = parser.parse_args(argv)
    cut = CUTS[arguments.loop]

    try:
        environment = {}
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise MeasureError(f"{name} is not set")
            environment[name] = Path(os.environ[name])
        netlist = environment["SIGNOFF_NETLIST"]
        if not netlist.is_file():
            raise MeasureError(f"netlist {netlist} does not exist")
        folder = environment["SIGNOFF_DIR"]

        cut_path = folder / f"{arguments.loop}_cut.spice"
        cut_path.write_text(cut_loop(netlist.read_text(errors="replace"), cut.cell, cut.device, cut.terminals,
                                     cut.port))
        deck = loop_deck((ROOT / cut.deck).read_text(), environment["SIGNOFF_HEADER"], cut_path)
        figures = run_spice(folder, f"{arguments.loop}_loop", deck)
        results = {name: figure(figures, name) for current in CURRENTS_NA
                   for name in (f"pm{current}_deg", f"ugf{current}_khz", f"dc{current}_db")}
        results.update(worst_margin(figures))
    except MeasureError as error:
        print(f"loop_bench.py {arguments.loop}: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
