"""Loop cut of the vcom_loop and park_loop benches, on netlist text and on a two-pole loop closed inside a cell."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import loop_bench
from loop_bench import cut_loop, worst_margin
from measure import MeasureError, read_figures
from test_loop_method import expected

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "loop_two_pole.sp"

NETLIST = """* two cells
.subckt follower AVDD AVSS VQ OUT
XMf1 XF1 VQ OUT OUT sg13_lv_pmos w=16u l=1u ng=2 $ input
XMen XF AVDD XF1 AVSS sg13_lv_nmos w=2u l=0.13u
XMf2 OUT XF AVSS AVSS sg13_lv_nmos w=1u
+ l=1u
XCm XF OUT cap_cmim w=32u l=32u
.ends follower
.subckt other A B
XMf1 A B A A sg13_lv_pmos w=1u l=1u
.ends other
"""


def subckt(text, name):
    lines = text.split("\n")
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {name}"))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return lines[start:end + 1]


# netlist text

def test_cut_of_an_inner_node_brings_both_sides_out():
    lines = subckt(cut_loop(NETLIST, "follower", "XMf1", ("drain",), "XF1X"), "follower")
    assert lines[0] == ".subckt follower AVDD AVSS VQ OUT XF1X XF1"
    assert lines[1] == "XMf1 XF1X VQ OUT OUT sg13_lv_pmos w=16u l=1u ng=2 $ input"
    assert "XMen XF AVDD XF1 AVSS" in lines[2]


def test_cut_of_a_port_adds_one_port_and_moves_every_named_terminal():
    text = cut_loop(NETLIST, "follower", "xmf1", ("source", "bulk"), "OUTX")
    lines = subckt(text, "follower")
    assert lines[0] == ".subckt follower AVDD AVSS VQ OUT OUTX"
    assert lines[1].startswith("XMf1 XF1 VQ OUTX OUTX ")
    assert subckt(text, "other") == subckt(NETLIST, "other")
    assert text.startswith("* two cells\n")


def test_cut_joins_continuation_lines():
    lines = subckt(cut_loop(NETLIST, "follower", "XMf2", ("gate",), "XFX"), "follower")
    assert "XMf2 OUT XFX AVSS AVSS sg13_lv_nmos w=1u l=1u" in lines
    assert not any(line.startswith("+") for line in lines)


@pytest.mark.parametrize("cell, device, terminals, port, message", [
    ("amp", "XMf1", ("drain",), "X", "defines subcircuit amp 0 times"),
    ("follower", "XMf9", ("drain",), "X", "holds device XMf9 0 times"),
    ("follower", "XMf1", ("drain", "gate"), "X", "sit on different nodes"),
    ("follower", "XMf1", ("collector",), "X", "unknown terminal collector"),
    ("follower", "XMf1", (), "X", "no terminal"),
    ("follower", "XMf1", ("drain",), "XF", "already a name"),
    ("follower", "XCm", ("drain",), "X", "does not have four terminals"),
])
def test_cut_bad_request_fails(cell, device, terminals, port, message):
    with pytest.raises(MeasureError, match=message):
        cut_loop(NETLIST, cell, device, terminals, port)


def test_cut_that_leaves_a_device_alone_fails():
    text = NETLIST.replace("XMen XF AVDD XF1 AVSS", "XMen XF AVDD XF2 AVSS")
    with pytest.raises(MeasureError, match="nothing else in follower is on XF1"):
        cut_loop(text, "follower", "XMf1", ("drain",), "XF1X")


def test_cut_of_a_cell_defined_twice_fails():
    with pytest.raises(MeasureError, match="2 times"):
        cut_loop(NETLIST + NETLIST, "follower", "XMf1", ("drain",), "XF1X")


# a known loop closed inside a cell and cut there

CLOSED_LOOP = """* two-pole loop closed inside a cell
.subckt stage d g s b
gx d s g s 1m
.ends stage
.subckt loopcase OUT
X1 n1 OUT 0 0 stage
r1 n1 0 100k
c1 n1 0 1.6n
g2 0 OUT n1 0 1m
r2 OUT 0 10k
r3 OUT 0 10k
c2 OUT 0 64p
.ends loopcase
"""


# a cut at the gate, which senses the loop, and at the drain, which drives it;
# the double injection reads the same return ratio with the probe either way round
@pytest.mark.parametrize("terminal, port, instance, sense, drive", [
    ("gate", "OUTX", "xcase out outx loopcase", "outx", "out"),
    ("gate", "OUTX", "xcase out outx loopcase", "out", "outx"),
    ("drain", "N1X", "xcase out n1x n1 loopcase", "n1", "n1x"),
    ("drain", "N1X", "xcase out n1x n1 loopcase", "n1x", "n1"),
])
def test_cut_loop_reads_the_known_return_ratio(tmp_path, terminal, port, instance, sense, drive):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    control = CASE.read_text().split(".control", 1)[1].replace("v(x)", f"v({sense})")
    deck = "\n".join([
        "Return ratio of a loop cut inside its cell",
        cut_loop(CLOSED_LOOP, "loopcase", "X1", (terminal,), port),
        instance,
        f"vprobe {sense} {drive} dc 0 ac 1",
        f"iprobe 0 {sense} dc 0 ac 0",
        ".control" + control,
    ])
    (tmp_path / "case.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = read_figures(result.stdout)
    pm, ugf_khz, dc_db = expected()
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert figures["ugf_khz"] == pytest.approx(ugf_khz, rel=2e-3)
    assert figures["dc_db"] == pytest.approx(dc_db, abs=0.05)


# figures

@pytest.mark.parametrize("pm5, pm130, worst", [(61.0, 47.5, 130), (47.5, 61.0, 5)])
def test_worst_margin_in_either_order(pm5, pm130, worst):
    figures = {"pm5_deg": pm5, "pm130_deg": pm130, "ugf5_khz": 700.0, "ugf130_khz": 640.0,
               "dc5_db": 42.3, "dc130_db": 40.7}
    result = worst_margin(figures)
    assert result["pm_deg"] == 47.5
    assert result["pm_worst_na"] == worst
    assert result["ugf_khz"] == (640.0 if worst == 130 else 700.0)
    assert result["dc_db"] == (40.7 if worst == 130 else 42.3)


@pytest.mark.parametrize("figures, message", [
    ({"pm5_deg": 60.0, "ugf5_khz": 1.0, "dc5_db": 1.0}, "pm130_deg is missing"),
    ({"pm5_deg": 60.0, "pm130_deg": "nan", "ugf5_khz": 1.0, "dc5_db": 1.0}, "not a number"),
    ({"pm5_deg": 60.0, "pm130_deg": 70.0, "dc5_db": 1.0}, "ugf5_khz is missing"),
])
def test_worst_margin_bad_figures_fail(figures, message):
    with pytest.raises(MeasureError, match=message):
        worst_margin(figures)


def test_loop_deck_needs_the_core_include():
    with pytest.raises(MeasureError, match="no longer includes the core"):
        loop_bench.loop_deck("* deck\n.include cells/sbdi_core.sp\n", "h.spice", "n.spice")
    deck = loop_bench.loop_deck(f"* deck\n{loop_bench.CORE_INCLUDE}\n", "h.spice", "n.spice")
    assert ".include h.spice\n.include n.spice" in deck


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_command_without_signoff_fails(tmp_path, missing):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    (tmp_path / "cells.spice").write_text(NETLIST)
    del environment[missing]
    result = subprocess.run([sys.executable, "scripts/loop_bench.py", "vcom"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{missing} is not set" in result.stderr


def test_command_on_a_netlist_without_the_cell_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    result = subprocess.run([sys.executable, "scripts/loop_bench.py", "park"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "defines subcircuit vcom 0 times" in result.stderr
