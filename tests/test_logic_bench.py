"""Tests of the sequencer's logic bench and the model's parameter file."""

import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

OUTPUT_NAMES = logic_bench.SIGNALS


def parameters(**changes):
    values = {"gain": -2.0, "pedestal_v": 0.5, "cint_pf": 1.0, "eta_int": 0.5, "ioffset_pa": -4.0,
              "leak_pa": 2.0, "creep_fc": 1.0, "creep_limit_na": 2.0, "xtalk": 0.01, "fs_v": 0.2,
              "lin_na": np.array([50.0, 150.0]), "lin_res_pct": np.array([0.0, 10.0])}
    values.update(changes)
    return values


def write_params(path, values):
    lines = ["# test parameters", "corner = tt"]
    for name, value in values.items():
        if isinstance(value, np.ndarray):
            value = " ".join(f"{v:g}" for v in value)
        lines.append(f"{name} = {value}")
    path.write_text("\n".join(lines) + "\n")
    return path


# frame outputs at a step, from the frame table: EN at 0, CLAMP falls at 1.5 us,
# RST at 5 us, CDS at 5.125 us, SH at 7.625 us, all back at 7.75 us (CDS at the
# end of the last slot, SH at the frame's end); slots of 8 steps from 7.875 us
def frame_outputs(n):
    outputs = dict(logic_bench.STANDBY)
    if not 0 <= n < 96:
        return outputs
    outputs.update(en=int(n < 62), clamp=int(not 12 <= n < 62), rst=int(not 40 <= n < 62),
                   cds=int(not 41 <= n < 95), sh=int(n < 61))
    for k in range(1, 5):
        slot = 63 + 8 * (k - 1)
        if n == slot:
            outputs["dyrst"] = 1
        outputs[f"adc{k}"] = int(slot <= n <= slot + 5)
        outputs[f"sel{k}"] = int(slot + 1 <= n <= slot + 6)
    return outputs


def good_log(params, shift_dyrst=False):
    """Three frames. START at 73 and 98 falls in the first and is ignored, and
    START at 99 begins the next frame at the first step after the last."""
    starts = {2, 73, 98, 99, 200}
    frame_firsts = [3, 100, 201]
    currents = [(0, [5e-9, 50e-9, 100e-9, 130e-9]), (99, [130e-9, 1.5e-9, 75e-9, 0.0]),
                (170, [60e-9, 120e-9, 0.0, 87.5e-9])]
    trace = []
    for index in range(320):
        n = next((index - first for first in reversed(frame_firsts) if index >= first), -1)
        outputs = frame_outputs(n)
        if shift_dyrst:
            outputs["dyrst"] = frame_outputs(n - 1)["dyrst"] if n >= 0 else 0
        trace.append((index, int(index in starts), outputs))
    samples = []
    for first, (_, values) in zip(frame_firsts, currents):
        expected = logic_bench.expected_samples(params, values, 2.5e-6)
        for k in range(1, 5):
            samples.append((first + 63 + 8 * (k - 1) + 6, k, float(expected[k - 1])))
    return {"trace": trace, "currents": currents, "samples": samples, "reset": [], "end": 0}


def test_expected_samples_known_answer():
    # q0 = 50, 0.5, 0, 0 fC; offset and leakage add 6 aC; creep 1 fC below 2 nA;
    # xtalk 1% of the neighbours' q0; residual 5% of 0.2 V at 100 nA
    got = logic_bench.expected_samples(parameters(), [100e-9, 1e-9, 0.0, 0.0], 1e-6)
    assert got == pytest.approx([0.409978, 0.495988, 0.496978, 0.496978], abs=1e-9)


def test_expected_samples_follow_sign_and_scale():
    base = logic_bench.expected_samples(parameters(), [100e-9, 0, 0, 0], 1e-6)
    double = logic_bench.expected_samples(parameters(gain=-4.0), [100e-9, 0, 0, 0], 1e-6)
    assert double[0] - 0.5 - 0.01 == pytest.approx(2 * (base[0] - 0.5 - 0.01))
    positive = logic_bench.expected_samples(parameters(gain=2.0), [100e-9, 0, 0, 0], 1e-6)
    assert positive[0] > 0.5 > base[0] - 0.01


def test_read_parameters(tmp_path):
    path = write_params(tmp_path / "p.params", parameters())
    values = logic_bench.read_parameters(path)
    assert values["gain"] == -2.0
    assert list(values["lin_na"]) == [50.0, 150.0]


@pytest.mark.parametrize("broken", ["missing", "garbled", "short_list"])
def test_read_parameters_rejects(tmp_path, broken):
    values = parameters()
    if broken == "missing":
        del values["leak_pa"]
    path = write_params(tmp_path / "p.params", values)
    text = path.read_text()
    if broken == "garbled":
        text = text.replace("xtalk = 0.01", "xtalk 0.01")
    if broken == "short_list":
        text = text.replace("lin_res_pct = 0 10", "lin_res_pct = 0")
    path.write_text(text)
    with pytest.raises(BenchError):
        logic_bench.read_parameters(path)


def test_good_frames_pass():
    params = parameters()
    failures, notes, frames, worst = logic_bench.check_frames(good_log(params), params)
    assert sum(failures.values()) == 0, notes
    assert frames == 3
    assert worst < 1e-12


def test_late_dyrst_fails():
    params = parameters()
    failures, _, _, _ = logic_bench.check_frames(good_log(params, shift_dyrst=True), params)
    assert failures["dyrst_before_sel"] == 12
    assert failures["slot_edges"] == 12
    assert failures["shared_steps"] == 12


def test_start_during_frame_must_be_ignored():
    params = parameters()
    log = good_log(params)
    # a frame that restarts on the START at 73 instead of ignoring it
    trace = []
    for index, start, outputs in log["trace"]:
        if 74 <= index < 100:
            outputs = frame_outputs(index - 74)
        trace.append((index, start, outputs))
    log["trace"] = trace
    failures, _, _, _ = logic_bench.check_frames(log, params)
    assert failures["start_ignored"] >= 1


def test_overlapping_sel_and_missing_sample_fail():
    params = parameters()
    log = good_log(params)
    for index, _, outputs in log["trace"]:
        if index == 3 + 66:
            outputs["sel2"] = 1
    log["samples"] = log["samples"][1:]
    failures, _, _, _ = logic_bench.check_frames(log, params)
    assert failures["one_sel"] >= 1
    assert failures["adc_in_sel"] >= 1
    assert failures["samples"] == 1


def test_sample_off_by_half_the_gain_fails():
    params = parameters()
    log = good_log(params)
    failures, _, _, _ = logic_bench.check_frames(log, parameters(gain=-1.0))
    assert failures["samples"] == 12


def test_reset_counts():
    standby = dict(logic_bench.STANDBY)
    lines = [(case, phase, dict(standby)) for case in logic_bench.RESET_CASES for phase in logic_bench.RESET_PHASES]
    assert logic_bench.check_reset({"reset": lines})[:2] == (0, 0)

    lines[0][2]["dyrst"] = None
    lines[5][2]["en"] = 1
    assert logic_bench.check_reset({"reset": lines})[:2] == (1, 1)

    # a check that was not made counts every output as unknown
    assert logic_bench.check_reset({"reset": lines[1:]})[0] == len(OUTPUT_NAMES)


@pytest.mark.parametrize("text", [
    "trace 0 0 01111 0000 0 0000\nend 0\nsomething else",
    "trace 0 0 01111 0000 0 000\nend 0",
    "trace 0 0 01111 0000 0 0000",
    "trace 0 0 01111 0000 0 0000\ntrace 2 0 01111 0000 0 0000\nend 0",
    "trace 0 0 01111 0000 0 0000\nreset standby held 01111 0000 0 0000\nend 2",
])
def test_parse_log_rejects(text):
    with pytest.raises(BenchError):
        logic_bench.parse_log(text)


def test_parse_log_reads_unknown_bits():
    log = logic_bench.parse_log("trace 4 1 01111 0000 x 0000\ncurrent 4 1e-9 2e-9 3e-9 4e-9\n"
                                "sample 5 2 4.1e-01\nreset standby held 01111 0000 z 0000\nend 1")
    assert log["trace"][0][1] == 1 and log["trace"][0][2]["dyrst"] is None
    assert log["currents"] == [(4, [1e-9, 2e-9, 3e-9, 4e-9])]
    assert log["samples"] == [(5, 2, 0.41)]


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus Verilog")
def test_bench_passes_with_tt_parameters(tmp_path, capsys):
    assert logic_bench.main(["--work", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["failures"] == 0
    assert printed["unknown_outputs"] == 0
    assert printed["frames"] == 3


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus Verilog")
def test_model_follows_a_linearity_record(tmp_path, capsys):
    # residuals that the model must interpolate as the bench does
    values = parameters(gain=0.95, pedestal_v=0.4, cint_pf=2.0, eta_int=0.99, fs_v=0.152,
                        lin_na=np.arange(50.0, 125.0, 5.0),
                        lin_res_pct=np.array([0.1, -0.2, 0.3, 0, 0.05, -0.1, 0.2, 0, 0, 0.4, -0.3, 0, 0.1, 0, 0.2]))
    path = write_params(tmp_path / "lin.params", values)
    assert logic_bench.main(["--params", str(path), "--work", str(tmp_path / "run")]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["failures"] == 0
    assert printed["samples_failures"] == 0


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus Verilog")
def test_model_stops_on_a_missing_parameter(tmp_path):
    values = parameters()
    path = write_params(tmp_path / "p.params", values)
    path.write_text(path.read_text().replace("fs_v = 0.2\n", ""))
    with pytest.raises(BenchError, match="fs_v missing"):
        logic_bench.run_bench(path, tmp_path / "run")
