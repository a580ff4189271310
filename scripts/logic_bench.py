#!/usr/bin/env python3
"""Self-checking bench of the sequencer around the readout model, and its reset test."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tests/logic_tb.sv", "rtl/sequencer.sv", "model/ambientreadout.sv"]
DEFAULT_PARAMS = ROOT / "tests/cases/model_tt.params"

PERIOD_S = 125e-9
FRAME_STEPS = 96
SIGNALS = ["en", "clamp", "rst", "cds", "sh", "sel4", "sel3", "sel2", "sel1", "dyrst",
           "adc4", "adc3", "adc2", "adc1"]
STANDBY = {"en": 0, "clamp": 1, "rst": 1, "cds": 1, "sh": 1, "dyrst": 0,
           **{f"sel{k}": 0 for k in range(1, 5)}, **{f"adc{k}": 0 for k in range(1, 5)}}

# Frame steps of every edge, from EN rising. Step 96 is the return to standby.
PHASE_EDGES = {
    "en": [(0, "rise"), (62, "fall")],
    "clamp": [(12, "fall"), (62, "rise")],
    "rst": [(40, "fall"), (62, "rise")],
    "cds": [(41, "fall"), (95, "rise")],
    "sh": [(61, "fall"), (96, "rise")],
}
CDS_FALL, SH_FALL = 41, 61
SLOT_START, SLOT_STEPS = 63, 8

# The ADC switch closes with DYRST at the start of a slot, so that DYRST also
# empties the sampling capacitor, and opens one step before SEL falls.
SLOT_EDGES = {"dyrst": [(0, "rise"), (1, "fall")],
              "sel": [(1, "rise"), (7, "fall")],
              "adc": [(0, "rise"), (6, "fall")]}

# Edges that may share a step because neither can race the other: the front end
# returns to standby after SH has fallen, and a slot opens with DYRST.
SHARED_STEPS = ([{("en", "fall"), ("clamp", "rise"), ("rst", "rise")}]
                + [{("dyrst", "rise"), (f"adc{k}", "rise")} for k in range(1, 5)]
                + [{("dyrst", "fall"), (f"sel{k}", "rise")} for k in range(1, 5)])

# The model and this script evaluate the same equation apart, both in double
# precision, so they agree to about 1e-13 V. 1 uV is 7 ppm of full scale, and
# one step of integration time (5%) or a lost term such as the leakage (29 uV
# at tt) is far outside it.
SAMPLE_TOLERANCE_V = 1e-6

PARAMETER_NAMES = ["gain", "pedestal_v", "cint_pf", "eta_int", "ioffset_pa", "leak_pa",
                   "creep_fc", "creep_limit_na", "xtalk", "fs_v"]
RESET_CASES = ["before_clock", "standby"] + [f"step{n}" for n in range(FRAME_STEPS)]
RESET_PHASES = ["held", "released", "after1", "after2"]

CHECKS = ["unknown_trace", "frame_starts", "start_ignored", "phase_edges", "shared_steps",
          "slot_edges", "one_sel", "dyrst_before_sel", "adc_in_sel", "samples", "reset_state"]


class BenchError(Exception):
    pass


def read_parameters(path):
    """Model parameters from a name = value file, lists as numpy arrays."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = line.partition("=")
        if not equals or not name.strip() or not value.strip():
            raise BenchError(f"{path}:{number}: not a name = value line")
        values[name.strip()] = value.strip()

    parameters = {}
    try:
        for name in PARAMETER_NAMES:
            parameters[name] = float(values[name])
        parameters["lin_na"] = np.array([float(v) for v in values["lin_na"].split()])
        parameters["lin_res_pct"] = np.array([float(v) for v in values["lin_res_pct"].split()])
    except KeyError as missing:
        raise BenchError(f"{path}: {missing.args[0]} is missing") from None
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if parameters["lin_na"].size != parameters["lin_res_pct"].size or parameters["lin_na"].size < 2:
        raise BenchError(f"{path}: lin_na and lin_res_pct differ in length or are too short")
    return parameters


def expected_samples(parameters, currents, tint):
    """ADC samples of the four channels for photocurrents in A over a window of tint seconds."""
    p = parameters
    currents = np.asarray(currents, dtype=float)
    charge0 = p["eta_int"] * currents * tint
    charge = (charge0
              - p["ioffset_pa"] * 1e-12 * tint
              + p["leak_pa"] * 1e-12 * tint
              + np.where(currents * 1e9 < p["creep_limit_na"], p["creep_fc"] * 1e-15, 0.0)
              + p["xtalk"] * (charge0.sum() - charge0))
    current_na = currents * 1e9
    inside = (current_na >= p["lin_na"][0]) & (current_na <= p["lin_na"][-1])
    residual = np.where(inside, np.interp(current_na, p["lin_na"], p["lin_res_pct"]), 0.0)
    return p["pedestal_v"] + p["gain"] * charge / (p["cint_pf"] * 1e-12) + residual * p["fs_v"] / 100


def parse_bits(text):
    """Output bits of a trace or reset line: 0, 1, or None for x and z."""
    bits = text.replace(" ", "")
    if len(bits) != len(SIGNALS) or not re.fullmatch(r"[01xXzZ]+", bits):
        raise BenchError(f"garbled outputs '{text}'")
    return {name: int(bit) if bit in "01" else None for name, bit in zip(SIGNALS, bits)}


def parse_log(text):
    """Trace, photocurrents, samples and reset lines of the testbench output."""
    log = {"trace": [], "currents": [], "samples": [], "reset": [], "end": None}
    outputs = r"([01xzXZ]{5} [01xzXZ]{4} [01xzXZ] [01xzXZ]{4})"
    number = r"([-+0-9.eE]+)"
    for line in text.splitlines():
        if match := re.fullmatch(rf"trace (\d+) ([01]) {outputs}", line):
            log["trace"].append((int(match[1]), int(match[2]), parse_bits(match[3])))
        elif match := re.fullmatch(rf"current (\d+) {number} {number} {number} {number}", line):
            log["currents"].append((int(match[1]), [float(match[k]) for k in range(2, 6)]))
        elif match := re.fullmatch(rf"sample (\d+) ([1-4]) {number}", line):
            log["samples"].append((int(match[1]), int(match[2]), float(match[3])))
        elif match := re.fullmatch(rf"reset (\S+) (\S+) {outputs}", line):
            log["reset"].append((match[1], match[2], parse_bits(match[3])))
        elif match := re.fullmatch(r"end (\d+)", line):
            log["end"] = int(match[1])
        elif line.startswith("ambientreadout_model: corner "):
            pass
        else:
            raise BenchError(f"unparsed line from the testbench: '{line}'")
    if log["end"] is None:
        raise BenchError("the testbench did not reach its end")
    if log["end"] != len(log["reset"]):
        raise BenchError(f"the testbench made {log['end']} reset checks and printed {len(log['reset'])}")
    indices = [index for index, _, _ in log["trace"]]
    if not indices or indices != list(range(indices[0], indices[0] + len(indices))):
        raise BenchError("the trace is empty or has gaps")
    return log


def edges_of(values, first, last):
    """(index, rise or fall) of one signal between two indices of a trace."""
    found = []
    for index in range(max(first, 1), last + 1):
        before, now = values[index - 1], values[index]
        if before is not None and now is not None and before != now:
            found.append((index, "rise" if now else "fall"))
    return found


def check_frames(log, parameters):
    """Failures of each frame check, the lines that explain them, the frame count and the worst sample error."""
    failures = dict.fromkeys(CHECKS, 0)
    notes = []

    def fail(check, text):
        failures[check] += 1
        notes.append(f"{check}: {text}")

    base = log["trace"][0][0]
    starts = [start for _, start, _ in log["trace"]]
    bits = {name: [outputs[name] for _, _, outputs in log["trace"]] for name in SIGNALS}
    steps = len(starts)

    for index, _, outputs in log["trace"]:
        if None in outputs.values():
            fail("unknown_trace", f"step {index} has an unknown output")

    # A START sampled while no frame runs opens one at the next step; one
    # sampled during a frame, up to its last step, is ignored.
    expected, ignored, busy_until = [], 0, -1
    for position, start in enumerate(starts):
        if start and position > busy_until:
            expected.append(position + 1)
            busy_until = position + FRAME_STEPS
        elif start:
            ignored += 1
    frames = [index for index, edge in edges_of(bits["en"], 0, steps - 1) if edge == "rise"]
    if bits["en"][0] != 0:
        fail("frame_starts", "EN is not low at the first step of the trace")
    if len(expected) < 3:
        fail("frame_starts", f"the trace holds {len(expected)} START pulses outside frames, at least 3 are needed")
    for position in sorted(set(expected) ^ set(frames)):
        if position in expected:
            fail("frame_starts", f"no frame started at step {base + position}")
        else:
            fail("start_ignored", f"a frame started at step {base + position} without a START to begin it")
    if ignored == 0:
        fail("start_ignored", "no START pulse arrived during a frame")

    window_s = (SH_FALL - CDS_FALL) * PERIOD_S
    worst_error = 0.0
    for first in frames:
        last = first + FRAME_STEPS
        if last >= steps:
            fail("frame_starts", f"the frame from step {base + first} is cut off by the end of the trace")
            continue
        where = f"frame at step {base + first}"

        def relative(name):
            return [(index - first, edge) for index, edge in edges_of(bits[name], first, last)]

        for name, wanted in PHASE_EDGES.items():
            if relative(name) != wanted:
                fail("phase_edges", f"{where}: {name} edges at {relative(name)}, expected {wanted}")

        # edges that share a step
        by_step = {}
        for name in SIGNALS:
            for index, edge in edges_of(bits[name], first, last):
                by_step.setdefault(index, set()).add((name, edge))
        for index, group in sorted(by_step.items()):
            if len(group) > 1 and group not in SHARED_STEPS:
                fail("shared_steps", f"{where}: step {index - first} has {sorted(group)}")

        # read slots
        dyrst = relative("dyrst")
        for k in range(1, 5):
            slot = SLOT_START + SLOT_STEPS * (k - 1)
            wanted = [(slot + step, edge) for step, edge in SLOT_EDGES["sel"]]
            if relative(f"sel{k}") != wanted:
                fail("slot_edges", f"{where}: sel{k} edges at {relative(f'sel{k}')}, expected {wanted}")
            wanted = [(slot + step, edge) for step, edge in SLOT_EDGES["adc"]]
            if relative(f"adc{k}") != wanted:
                fail("slot_edges", f"{where}: adc{k} edges at {relative(f'adc{k}')}, expected {wanted}")
            wanted = [(slot + step, edge) for step, edge in SLOT_EDGES["dyrst"]]
            if [edge for edge in dyrst if slot <= edge[0] < slot + SLOT_STEPS] != wanted:
                fail("slot_edges", f"{where}: dyrst edges in slot {k} differ from {wanted}")

        # one SEL at a time, and each channel read once
        for index in range(first, last + 1):
            high = [k for k in range(1, 5) if bits[f"sel{k}"][index]]
            if len(high) > 1:
                fail("one_sel", f"{where}: step {index - first} has SEL {high} high")
        for k in range(1, 5):
            rises = [index for index, edge in edges_of(bits[f"sel{k}"], first, last) if edge == "rise"]
            if len(rises) != 1:
                fail("one_sel", f"{where}: sel{k} rises {len(rises)} times")

            # a one-step DYRST pulse just before SEL rises
            if not rises:
                fail("dyrst_before_sel", f"{where}: no sel{k} to check DYRST against")
            for index in rises:
                if not (bits["dyrst"][index - 2] == 0 and bits["dyrst"][index - 1] == 1 and bits["dyrst"][index] == 0):
                    fail("dyrst_before_sel", f"{where}: no one-step DYRST pulse before sel{k} rises")

            # the strobe falls while its SEL is high and lies in no other SEL
            falls = [index for index, edge in edges_of(bits[f"adc{k}"], first, last) if edge == "fall"]
            if len(falls) != 1:
                fail("adc_in_sel", f"{where}: adc{k} falls {len(falls)} times")
            for index in falls:
                if not (bits[f"sel{k}"][index - 1] == 1 and bits[f"sel{k}"][index] == 1):
                    fail("adc_in_sel", f"{where}: adc{k} falls outside sel{k}")
            for index in range(first, last + 1):
                others = [j for j in range(1, 5) if j != k and bits[f"sel{j}"][index]]
                if bits[f"adc{k}"][index] and others:
                    fail("adc_in_sel", f"{where}: adc{k} is high with SEL {others} at step {index - first}")

        # samples against the model's equation
        in_force = [currents for index, currents in log["currents"] if index - base <= first + CDS_FALL]
        changed = [index for index, _ in log["currents"] if first + CDS_FALL < index - base <= first + SH_FALL]
        if not in_force or changed:
            fail("samples", f"{where}: no steady photocurrents over its window")
            continue
        wanted = expected_samples(parameters, in_force[-1], window_s)
        for k in range(1, 5):
            seen = [value for index, channel, value in log["samples"]
                    if channel == k and first <= index - base <= last]
            if len(seen) != 1:
                fail("samples", f"{where}: {len(seen)} samples of channel {k}")
                continue
            worst_error = max(worst_error, abs(seen[0] - wanted[k - 1]))
            if not abs(seen[0] - wanted[k - 1]) <= SAMPLE_TOLERANCE_V:
                fail("samples", f"{where}: channel {k} sample {seen[0]:.6f} V, expected {wanted[k - 1]:.6f} V")

    if not frames:
        fail("samples", "no frame, so no sample to check")
    return failures, notes, len(frames), worst_error


def check_reset(log):
    """Unknown outputs after reset, and reset states that are not standby."""
    unknown, wrong, notes = 0, 0, []
    seen = {}
    for case, phase, outputs in log["reset"]:
        seen[(case, phase)] = outputs
    for case in RESET_CASES:
        for phase in RESET_PHASES:
            outputs = seen.get((case, phase))
            if outputs is None:
                # a check that was not made counts every output as unknown
                unknown += len(SIGNALS)
                notes.append(f"unknown_outputs: no reset check {case} {phase}")
                continue
            missing = [name for name, value in outputs.items() if value is None]
            unknown += len(missing)
            if missing:
                notes.append(f"unknown_outputs: {case} {phase}: {', '.join(missing)}")
            elif outputs != STANDBY:
                wrong += 1
                notes.append(f"reset_state: {case} {phase}: not standby")
    return unknown, wrong, notes


def run_bench(params, work):
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "logic.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / s) for s in SOURCES],
                              capture_output=True, text=True, cwd=ROOT)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image), f"+params={Path(params).resolve()}"],
                         capture_output=True, text=True, cwd=work, timeout=600)
    (work / "logic.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or ran.stderr.strip():
        raise BenchError(f"vvp failed (exit {ran.returncode}):\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(DEFAULT_PARAMS), help="model parameter file")
    parser.add_argument("--work", help="folder for the image and the log (default $SIGNOFF_DIR or a new one)")
    args = parser.parse_args(argv)

    try:
        parameters = read_parameters(args.params)
        if args.work or os.environ.get("SIGNOFF_DIR"):
            output = run_bench(args.params, Path(args.work or os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory() as folder:
                output = run_bench(args.params, Path(folder))
        log = parse_log(output)
        failures, notes, frames, worst_error = check_frames(log, parameters)
        unknown, wrong, reset_notes = check_reset(log)
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    failures["reset_state"] = wrong
    for note in notes + reset_notes:
        print(note)
    for check in CHECKS:
        print(f"{check}_failures = {failures[check]}")
    print(f"frames = {frames}")
    print(f"sample_error_uv = {worst_error * 1e6:.4f}")
    print(f"failures = {sum(failures.values())}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
