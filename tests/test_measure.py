import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
from wrdata import write_wrdata
from measure import (MeasureError, READ_RATES, SLOTS, column, figure, line_fit_error_pct, read_figures, read_wrdata,
                     settle_time)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(folder, command):
    return measure.main([command, "--dir", str(folder)])


def figures_printed(capsys):
    return read_figures(capsys.readouterr().out)


# read_figures and figure

NGSPICE_LOG = """
Note: No compatibility mode selected!
Circuit: efficiency bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 244
vy                  =  7.979254e-08
vy_v = 7.97925E-08
tdelay              =  1.250000e-09 targ=  3.250000e-09 trig=  2.000000e-09
Tint_us = 2.5
"""


def test_figures_from_meas_and_echo_lines():
    figures = read_figures(NGSPICE_LOG)
    assert figure(figures, "vy") == 7.979254e-08
    assert figure(figures, "vy_v") == 7.97925e-08
    assert figure(figures, "tdelay") == 1.25e-09
    assert figure(figures, "tint_us") == 2.5
    assert "doing" not in figures and "no" not in figures


@pytest.mark.parametrize("first, second", [(1.5, -2.0), (-2.0, 1.5)])
def test_last_value_wins(first, second):
    figures = read_figures(f"x_v = {first}\nother = 1\nx_v = {second}\n")
    assert figure(figures, "x_v") == second


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="adc3_v is missing"):
        figure(read_figures(NGSPICE_LOG), "adc3_v")


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", "", "abc", "1,5", "1 2 3", "1_000"])
def test_garbled_figure_fails(value):
    with pytest.raises(MeasureError, match="not a number"):
        figure(read_figures(f"vy = {value}\n"), "vy")


def test_garbled_last_value_hides_good_one():
    with pytest.raises(MeasureError, match="not a number"):
        figure(read_figures("vy = 1.0\nvy = failed\n"), "vy")


# read_wrdata and column

def test_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    write_wrdata(path, ["time", "v(xdut.x1.in)", "v(out1)"], [[0, 1e-9, 2e-9], [0.5, 0.6, 0.7], [-1, -2, -3]])
    data = read_wrdata(path)
    assert list(data) == ["time", "v(xdut.x1.in)", "v(out1)"]
    np.testing.assert_array_equal(data["time"], [0, 1e-9, 2e-9])
    np.testing.assert_array_equal(data["v(out1)"], [-1, -2, -3])
    np.testing.assert_array_equal(column(data, "in"), [0.5, 0.6, 0.7])
    np.testing.assert_array_equal(column(data, "OUT1"), [-1, -2, -3])


def test_column_tries_names_in_turn(tmp_path):
    path = tmp_path / "wave.txt"
    write_wrdata(path, ["time", "v(xdut.xcore.xfe1.in)", "v(in1)", "g1"], [[0, 1], [1, 1], [2, 2], [3, 3]])
    data = read_wrdata(path)
    np.testing.assert_array_equal(column(data, "in1", "in"), [2, 2])
    np.testing.assert_array_equal(column(data, "in", "in1"), [1, 1])
    np.testing.assert_array_equal(column(data, "g1", "g"), [3, 3])


def test_column_missing_or_ambiguous_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wrdata(path, ["time", "v(xdut.xfe1.g)", "v(xdut.xfe2.g)"], [[0, 1], [1, 1], [2, 2]])
    data = read_wrdata(path)
    with pytest.raises(MeasureError, match="several columns"):
        column(data, "g")
    with pytest.raises(MeasureError, match="no column named in1"):
        column(data, "in1")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(out)\n", "fewer than two data rows"),
    (" 0.0 1.0\n 1.0 2.0\n", "wr_vecnames"),
    (" time v(out) time v(in)\n 0 1 0 2\n 1 1 1 2\n", "wr_singlescale"),
    (" frequency v(out)\n 0 1\n 1 2\n", "not time"),
    (" time\n 0\n 1\n", "time only"),
    (" time v(out)\n 0 1\n 1\n", "1 fields under 2 names"),
    (" time v(out)\n 0 1\n 1 nan\n", "not a number"),
    (" time v(out)\n 0 1\n 1 1.0e-3x\n", "not a number"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        read_wrdata(tmp_path / "absent.txt")


# line_fit_error_pct

# residual shapes orthogonal to a constant and to equally spaced currents, so the
# least-squares line is exactly the line they are added to
FOUR_POINT_SHAPE = np.array([1.0, -1.0, -1.0, 1.0])
FIVE_POINT_SHAPE = np.array([3.0, 0.0, -4.0, -4.0, 5.0])


@pytest.mark.parametrize("slope", [1e6, -1e6, 2e6])
def test_line_fit_known_error_and_slope(slope):
    currents = np.array([10e-9, 50e-9, 90e-9, 130e-9])
    deviation = 1.3e-3
    volts = 0.3 + slope * currents + deviation * FOUR_POINT_SHAPE
    error, fitted = line_fit_error_pct(currents, volts, 130e-9)
    assert fitted == pytest.approx(slope, rel=1e-9)
    assert error == pytest.approx(deviation / abs(slope * 130e-9) * 100, rel=1e-9)


@pytest.mark.parametrize("shape", [FIVE_POINT_SHAPE, FIVE_POINT_SHAPE[::-1]])
def test_line_fit_takes_worst_residual(shape):
    currents = np.linspace(50e-9, 130e-9, 5)
    volts = 0.2 + 1e6 * currents + 0.1e-3 * shape
    error, _ = line_fit_error_pct(currents, volts, 130e-9)
    assert error == pytest.approx(0.5e-3 / 0.13 * 100, rel=1e-9)


def test_line_fit_ignores_point_order():
    currents = np.linspace(50e-9, 130e-9, 5)
    volts = 0.2 - 1e6 * currents + 0.1e-3 * FIVE_POINT_SHAPE
    order = [3, 0, 4, 2, 1]
    assert line_fit_error_pct(currents[order], volts[order], 130e-9) == pytest.approx(
        line_fit_error_pct(currents, volts, 130e-9), rel=1e-12)


def test_line_fit_on_a_straight_line_is_zero():
    currents = np.array([50e-9, 75e-9, 100e-9, 120e-9])
    error, slope = line_fit_error_pct(currents, 0.1 + 8e5 * currents, 130e-9)
    assert error == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(8e5, rel=1e-12)


@pytest.mark.parametrize("currents, volts, span, message", [
    ([1, 2], [1, 2], 1, "at least 3 points"),
    ([1, 2, 3], [1, 2], 1, "currents against"),
    ([1, 2, float("nan")], [1, 2, 3], 1, "not finite"),
    ([1, 2, 3], [1, float("inf"), 3], 1, "not finite"),
    ([2, 2, 2], [1, 2, 3], 1, "same current"),
    ([1, 2, 3], [5, 5, 5], 1, "flat"),
    ([1, 2, 3], [1, 2, 3], 0, "not positive"),
])
def test_line_fit_bad_input_fails(currents, volts, span, message):
    with pytest.raises(MeasureError, match=message):
        line_fit_error_pct(currents, volts, span)


# settle_time

def exponential_step(start, tau, initial, final, end, points=20001):
    t = np.linspace(0, end, points)
    v = np.where(t < start, initial, final + (initial - final) * np.exp(-(t - start) / tau))
    return t, v


@pytest.mark.parametrize("initial, final", [(0.0, 1.0), (1.0, 0.0), (0.2, -0.3)])
def test_settle_time_of_exponential(initial, final):
    tau = 10e-9
    start = 3e-6
    t, v = exponential_step(start, tau, initial, final, start + 400e-9)
    band = 1e-3 * abs(final - initial)
    expected = tau * math.log(1e3)
    assert settle_time(t, v, start, start + 400e-9, band) == pytest.approx(expected, rel=2e-3)


def test_settle_time_takes_last_excursion():
    # a large early peak and a small late dip: the dip ends at 5.8
    t = np.array([0, 1, 2, 3, 4, 5, 6, 100.0])
    v = np.array([1, 1, 1.5, 1, 1, 0.95, 1, 1])
    assert settle_time(t, v, 0, 100, 0.01) == pytest.approx(5.8, rel=1e-12)


@pytest.mark.parametrize("early, late, expected", [(1.05, 0.97, 5 + 2 / 3), (0.97, 1.05, 5.8)])
def test_settle_time_later_excursion_either_sign(early, late, expected):
    t = np.array([0, 1, 2, 3, 4, 5, 6, 100.0])
    v = np.array([1, 1, early, 1, 1, late, 1, 1])
    assert settle_time(t, v, 0, 100, 0.01) == pytest.approx(expected, rel=1e-12)


def test_settle_time_is_from_window_start():
    t = np.array([0, 10, 11, 12, 100.0])
    v = np.array([1, 1, 2, 1, 1])
    assert settle_time(t, v, 10, 100, 0.5) == pytest.approx(1.5, rel=1e-12)
    assert settle_time(t, v, 0, 100, 0.5) == pytest.approx(11.5, rel=1e-12)


def test_settle_time_never_outside_is_zero():
    t = np.linspace(0, 1, 11)
    assert settle_time(t, 1 + 1e-4 * np.sin(t), 0, 1, 1e-3) == 0.0


def test_settle_time_explicit_final():
    tau = 1e-6
    t, v = exponential_step(1e-6, tau, 0.45, 0.5, 30e-6)
    # 1% of 0.5 V from a 50 mV start takes tau ln(10)
    assert settle_time(t, v, 1e-6, 30e-6, 0.005, final=0.5) == pytest.approx(tau * math.log(10), rel=2e-3)


def test_settle_time_still_moving_at_end_fails():
    t, v = exponential_step(0, 1e-6, 0.0, 1.0, 3e-6)
    with pytest.raises(MeasureError, match="last 2%"):
        settle_time(t, v, 0, 3e-6, 1e-3)


def test_settle_time_outside_at_end_against_explicit_final_fails():
    t, v = exponential_step(0, 1e-6, 0.0, 1.0, 3e-6)
    with pytest.raises(MeasureError, match="still outside"):
        settle_time(t, v, 0, 3e-6, 1e-3, final=1.0)


@pytest.mark.parametrize("start, end", [(-1e-9, 1e-6), (0, 2e-6), (2e-6, 3e-6)])
def test_settle_time_window_not_covered_fails(start, end):
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="not covered"):
        settle_time(t, np.ones_like(t), start, end, 1e-3)


@pytest.mark.parametrize("t, v, start, end, band, message", [
    ([0, 1, 2], [1, 1], 0, 2, 0.1, "equal vectors"),
    ([0], [1], 0, 0, 0.1, "equal vectors"),
    ([0, 2, 1], [1, 1, 1], 0, 1, 0.1, "backwards"),
    ([0, 1, 2], [1, float("nan"), 1], 0, 2, 0.1, "not finite"),
    ([0, 1, 2], [1, 1, 1], 2, 1, 0.1, "not after"),
    ([0, 1, 2], [1, 1, 1], 0, 2, 0, "not positive"),
])
def test_settle_time_bad_input_fails(t, v, start, end, band, message):
    with pytest.raises(MeasureError, match=message):
        settle_time(t, v, start, end, band)


# frame

def frame_log(slope, deviation=0.0, skip=None, **replace):
    currents = [10, 50, 90, 130]
    lines = ["Note: No compatibility mode selected!", "tint_us = 2.5", "cint_pf = 2"]
    for k, (current, shape) in enumerate(zip(currents, FOUR_POINT_SHAPE), start=1):
        lines.append(f"iph{k}_na = {current}")
        lines.append(f"adc{k}_v            =  {0.3 + slope * current * 1e-9 + deviation * shape:.9e}")
    lines = [line for line in lines if skip is None or not line.startswith(skip)]
    lines += [f"{name} = {value}" for name, value in replace.items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("slope", [1e6, -1e6])
def test_frame_known_answer(tmp_path, capsys, slope):
    (tmp_path / "run.log").write_text(frame_log(slope, deviation=0.65e-3))
    assert run(tmp_path, "frame") == 0
    printed = figures_printed(capsys)
    assert printed["error_pct"] == pytest.approx(0.5, rel=1e-6)
    assert printed["gain"] == pytest.approx(0.8 * np.sign(slope), rel=1e-6)
    assert printed["fs_mv"] == pytest.approx(130 * np.sign(slope), rel=1e-6)
    assert set(printed) == {"error_pct", "gain", "fs_mv"}


def test_frame_gain_follows_cint_and_tint(tmp_path, capsys):
    (tmp_path / "run.log").write_text(frame_log(1e6, tint_us=5, cint_pf=1))
    assert run(tmp_path, "frame") == 0
    assert figures_printed(capsys)["gain"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    (frame_log(1e6, skip="adc3_v"), "adc3_v is missing"),
    (frame_log(1e6, skip="iph1_na"), "iph1_na is missing"),
    (frame_log(1e6, skip="tint_us"), "tint_us is missing"),
    (frame_log(1e6, cint_pf="2p"), "cint_pf = '2p' is not a number"),
    (frame_log(1e6, adc2_v="failed"), "adc2_v = 'failed' is not a number"),
    (frame_log(1e6, tint_us=0), "must be positive"),
    ("", "is empty"),
])
def test_frame_bad_log_fails(tmp_path, capsys, text, message):
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path, "frame") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_missing_log_fails(tmp_path, capsys):
    assert run(tmp_path, "frame") == 1
    assert "run.log does not exist" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["frame"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert run(tmp_path / "absent", "frame") == 1
    assert "does not exist" in capsys.readouterr().err


# linearity

# residual shapes orthogonal to a constant and to 50, 75, 100 and 120 nA, worst at 100 and at 75 nA
SPEC_POINT_SHAPES = [np.array([2.0, 0.0, -7.0, 5.0]), np.array([2.0, -4.0, 2.0, 0.0])]
# A deviation d at 130 nA alone (mean current 95 nA, 4300 nA^2 of spread) tilts the five-point
# line by d 35/4300 per nA and leaves it d (1 - 1/5 - 35^2/4300) from the point.
FULL_SCALE_LEVERAGE = 0.8 - 35 ** 2 / 4300
FULL_SCALE_TILT_PER_A = 35 / 4300 * 1e9


def linearity_log(volts, currents=(50, 75, 100, 120, 130), order=None):
    order = range(len(currents)) if order is None else order
    lines = []
    for k, index in enumerate(order, start=1):
        lines.append(f"iph{k}_na = {currents[index]}")
        lines.append(f"vout{k}_v = {volts[index]:.12e}")
    return "\n".join(lines) + "\n"


def straight(slope, currents=(50, 75, 100, 120, 130)):
    return 0.2 + slope * np.array(currents, dtype=float) * 1e-9


@pytest.mark.parametrize("shape", SPEC_POINT_SHAPES)
@pytest.mark.parametrize("slope", [1e6, -5e5])
def test_linearity_known_answer(tmp_path, capsys, shape, slope):
    deviation = 0.1e-3
    volts = straight(slope)
    volts[:4] += deviation * shape
    (tmp_path / "run.log").write_text(linearity_log(volts))
    assert run(tmp_path, "linearity") == 0
    printed = figures_printed(capsys)
    expected = np.max(np.abs(shape)) * deviation / abs(slope * 130e-9) * 100
    # the 130 nA point lies on the four-point line, so the five-point line is the same
    assert printed["inl_pct"] == pytest.approx(expected, rel=1e-6)
    assert printed["inl_fs_pct"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("deviation", [0.2e-3, -0.2e-3])
@pytest.mark.parametrize("slope", [1e6, -5e5])
def test_linearity_full_scale_point_only_in_inl_fs(tmp_path, capsys, deviation, slope):
    volts = straight(slope)
    volts[4] += deviation
    (tmp_path / "run.log").write_text(linearity_log(volts))
    assert run(tmp_path, "linearity") == 0
    printed = figures_printed(capsys)
    assert printed["inl_pct"] == pytest.approx(0, abs=1e-9)
    fitted = slope + deviation * FULL_SCALE_TILT_PER_A
    expected = abs(deviation) * FULL_SCALE_LEVERAGE / abs(fitted * 130e-9) * 100
    assert printed["inl_fs_pct"] == pytest.approx(expected, rel=1e-6)


def test_linearity_points_in_any_order(tmp_path, capsys):
    volts = straight(1e6)
    volts[:4] += 0.1e-3 * SPEC_POINT_SHAPES[0]
    volts[4] += 0.3e-3
    (tmp_path / "run.log").write_text(linearity_log(volts))
    assert run(tmp_path, "linearity") == 0
    in_order = figures_printed(capsys)
    (tmp_path / "run.log").write_text(linearity_log(volts, order=[4, 2, 0, 3, 1]))
    assert run(tmp_path, "linearity") == 0
    assert figures_printed(capsys) == pytest.approx(in_order, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (linearity_log(straight(1e6)[:4], currents=(50, 75, 100, 120)), "no linearity point at 130 nA"),
    (linearity_log(straight(1e6, (50, 75, 120, 130)), currents=(50, 75, 120, 130)), "no linearity point at 100 nA"),
    (linearity_log(straight(1e6, (50, 75, 100, 110, 120, 130)), currents=(50, 75, 100, 110, 120, 130)),
     "110 nA is not one of"),
    (linearity_log(straight(1e6, (50, 75, 75, 100, 120, 130)), currents=(50, 75, 75, 100, 120, 130)),
     "two linearity points at 75 nA"),
    ("iph1_na = 50\nvout1_v = 0.1\niph2_na = 75\nvout2_v = 0.2\niph4_na = 100\nvout4_v = 0.3\n", "without a gap"),
    ("iph1_na = 50\nvout1_v = 0.1\niph2_na = 75\nvout2_v = 0.2\niph3_na = 100\n", "vout3_v is missing"),
    (linearity_log(straight(1e6)).replace("vout2_v = ", "vout2_v = x"), "not a number"),
    ("Note: nothing here\n", "no linearity point at 50 nA"),
])
def test_linearity_bad_log_fails(tmp_path, capsys, text, message):
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path, "linearity") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


# settling

# Each slot's run, as the sequencer reads: the strobe rises through mid-rail at
# CLOSE, the ADC input stays discharged until SEL rises at CLOSE + SELECT and
# then approaches its final value as final - step exp(-(t - CLOSE - SELECT) / tau),
# and the strobe starts to fall at CLOSE + window + HOLD.
CLOSE = 1e-6
SELECT = 125e-9
HOLD = 4e-6
WINDOWS = {"1mhz": 750e-9, "2mhz": 375e-9}
SETTLING_CURRENTS = {"1mhz": (50, 50, 50, 50), "2mhz": (130, 0, 130, 0)}
GAIN_V_PER_NA = 1.2e-3
FS = GAIN_V_PER_NA * 130


def slot_wave(rate, tau, step, final, hold=HOLD, strobe_high=1.2, select=SELECT):
    window = WINDOWS[rate]
    fall = CLOSE + window + hold
    rise = CLOSE + select
    t = np.unique(np.concatenate((np.arange(0, fall + 100e-9, 1e-9),
                                  [CLOSE - 1e-9, CLOSE + 1e-9, rise - 1e-9, rise + 1e-9, fall, fall + 2e-9])))
    # the input charges once SEL is high and the switch is closed
    start = max(rise, CLOSE)
    adc = np.where(t < start, 0.0, final - step * np.exp(-np.clip(t - start, 0, None) / tau))
    strobe = strobe_high * np.clip(np.minimum((t - CLOSE + 1e-9) / 2e-9, 1 - (t - fall) / 2e-9), 0, 1)
    sel = 1.2 * np.clip((t - rise + 1e-9) / 2e-9, 0, 1)
    return t, adc, strobe, sel


def settling_case(folder, taus=None, steps=None, offsets=None, currents=None, gain=GAIN_V_PER_NA, skip=None,
                  names=("v(xdut.adc{k})", "v(adcg{k})", "v(sel{k})"), select=SELECT, **replace):
    """Eight runs with known settling. taus, steps and offsets map (rate, slot) to a value."""
    currents = currents or SETTLING_CURRENTS
    lines = [f"hold_ns = {HOLD * 1e9:g}"]
    for rate in READ_RATES:
        for k in SLOTS:
            lines.append(f"iph{k}_{rate}_na = {currents[rate][k - 1]}")
            tau = (taus or {}).get((rate, k), 20e-9)
            step = (steps or {}).get((rate, k), 0.4)
            final = 0.4 + gain * currents[rate][k - 1] + (offsets or {}).get((rate, k), 0.0)
            t, adc, strobe, sel = slot_wave(rate, tau, step, final, select=select)
            write_wrdata(folder / f"read_{rate}_{k}.txt", ["time", *(name.format(k=k) for name in names)],
                         [t, adc, strobe, sel][:len(names) + 1])
    lines = [line for line in lines if skip is None or not line.startswith(skip)]
    lines += [f"{name} = {value}" for name, value in replace.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def expected_error_pct(rate, tau, step):
    window = WINDOWS[rate] - SELECT
    return -100 * step * (math.exp(-window / tau) - math.exp(-(window + HOLD) / tau)) / FS


def expected_time_ns(tau, step):
    return tau * math.log(abs(step) / (1e-3 * FS)) * 1e9


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_known_answer(tmp_path, capsys, sign):
    taus = {("1mhz", k): (40 + 10 * k) * 1e-9 for k in SLOTS}
    taus.update({("2mhz", k): (20 + 5 * k) * 1e-9 for k in SLOTS})
    steps = {(rate, k): sign * 0.4 for rate in READ_RATES for k in SLOTS}
    settling_case(tmp_path, taus=taus, steps=steps)
    assert run(tmp_path, "settling") == 0
    printed = figures_printed(capsys)
    assert printed["fs_mv"] == pytest.approx(FS * 1e3, rel=1e-6)
    for rate in READ_RATES:
        for k in SLOTS:
            tau = taus[(rate, k)]
            assert printed[f"error{k}_{rate}_pct"] == pytest.approx(expected_error_pct(rate, tau, sign * 0.4), rel=2e-3)
            assert printed[f"t{k}_{rate}_ns"] == pytest.approx(expected_time_ns(tau, 0.4), rel=2e-3)
    assert printed["t_ns"] == pytest.approx(expected_time_ns(40e-9, 0.4), rel=2e-3)
    assert printed["t_slot"] == 4
    assert printed["t_1mhz_ns"] == pytest.approx(expected_time_ns(80e-9, 0.4), rel=2e-3)
    assert printed["read_error_pct"] == pytest.approx(abs(expected_error_pct("1mhz", 80e-9, 0.4)), rel=2e-3)
    assert printed["read_error_2mhz_pct"] == pytest.approx(abs(expected_error_pct("2mhz", 40e-9, 0.4)), rel=2e-3)
    assert printed["slot_match_pct"] == pytest.approx(
        abs(expected_error_pct("1mhz", 80e-9, 0.4) - expected_error_pct("1mhz", 50e-9, 0.4)), rel=2e-3)


def test_settling_error_has_the_sign_of_the_sample(tmp_path, capsys):
    # a slot that settles from above reads high, one from below reads low
    steps = {("1mhz", 1): -0.4, ("1mhz", 2): 0.4}
    settling_case(tmp_path, taus={("1mhz", 1): 85e-9, ("1mhz", 2): 85e-9}, steps=steps)
    assert run(tmp_path, "settling") == 0
    printed = figures_printed(capsys)
    assert printed["error1_1mhz_pct"] > 0.1
    assert printed["error2_1mhz_pct"] == pytest.approx(-printed["error1_1mhz_pct"], rel=1e-6)


@pytest.mark.parametrize("slow, fast", [(2, 3), (3, 2)])
def test_settling_picks_worst_slot_in_either_order(tmp_path, capsys, slow, fast):
    taus = {("1mhz", slow): 90e-9, ("1mhz", fast): 60e-9, ("2mhz", slow): 45e-9, ("2mhz", fast): 30e-9}
    settling_case(tmp_path, taus=taus)
    assert run(tmp_path, "settling") == 0
    printed = figures_printed(capsys)
    assert printed["t_slot"] == slow and printed["t_1mhz_slot"] == slow
    assert printed["read_error_slot"] == slow and printed["read_error_2mhz_slot"] == slow
    assert printed["t_ns"] == pytest.approx(expected_time_ns(45e-9, 0.4), rel=2e-3)
    assert printed["read_error_pct"] == pytest.approx(abs(expected_error_pct("1mhz", 90e-9, 0.4)), rel=2e-3)


@pytest.mark.parametrize("high, low", [(1, 4), (4, 1)])
def test_slot_match_is_the_spread_of_the_samples(tmp_path, capsys, high, low):
    offsets = {("1mhz", high): 0.3e-3, ("1mhz", low): -0.15e-3, ("1mhz", 2): 0.1e-3}
    settling_case(tmp_path, offsets=offsets)
    assert run(tmp_path, "settling") == 0
    assert figures_printed(capsys)["slot_match_pct"] == pytest.approx(100 * 0.45e-3 / FS, rel=1e-3)


def test_settling_full_scale_of_a_falling_chain(tmp_path, capsys):
    settling_case(tmp_path, gain=-GAIN_V_PER_NA)
    assert run(tmp_path, "settling") == 0
    printed = figures_printed(capsys)
    assert printed["fs_mv"] == pytest.approx(-FS * 1e3, rel=1e-6)
    assert printed["t_ns"] == pytest.approx(expected_time_ns(20e-9, 0.4), rel=2e-3)


def settling_fails(folder, capsys, message):
    assert run(folder, "settling") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("missing", ["read_1mhz_3.txt", "read_2mhz_1.txt"])
def test_settling_missing_wrdata_fails(tmp_path, capsys, missing):
    settling_case(tmp_path)
    (tmp_path / missing).unlink()
    settling_fails(tmp_path, capsys, f"{missing} does not exist")


@pytest.mark.parametrize("skip, message", [("hold_ns", "hold_ns is missing"),
                                           ("iph2_2mhz_na", "iph2_2mhz_na is missing")])
def test_settling_missing_figure_fails(tmp_path, capsys, skip, message):
    settling_case(tmp_path, skip=skip)
    settling_fails(tmp_path, capsys, message)


def test_settling_garbled_wrdata_fails(tmp_path, capsys):
    settling_case(tmp_path)
    path = tmp_path / "read_2mhz_4.txt"
    text = path.read_text().splitlines()
    text[300] = text[300].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    settling_fails(tmp_path, capsys, "not a number")


def test_settling_wrong_column_fails(tmp_path, capsys):
    settling_case(tmp_path, names=("v(adc{k})", "v(adcs{k})", "v(sel{k})"))
    settling_fails(tmp_path, capsys, "no column named adcg1")


def test_settling_without_sel_fails(tmp_path, capsys):
    settling_case(tmp_path, names=("v(adc{k})", "v(adcg{k})"))
    settling_fails(tmp_path, capsys, "no column named sel1")


def test_settling_counts_from_sel_ahead_of_the_strobe(tmp_path, capsys):
    # SEL 125 ns before the switch closes: the ADC input stays at zero until it
    # closes, and the time still counts from SEL
    settling_case(tmp_path, select=-SELECT)
    assert run(tmp_path, "settling") == 0
    printed = figures_printed(capsys)
    for name in ("t_ns", "t_1mhz_ns"):
        assert printed[name] == pytest.approx(SELECT * 1e9 + expected_time_ns(20e-9, 0.4), rel=2e-3)


@pytest.mark.parametrize("hold, message", [(4.6e-6, "not longer than"), (-1, "not positive")])
def test_settling_hold_that_does_not_fit_fails(tmp_path, capsys, hold, message):
    settling_case(tmp_path, hold_ns=hold * 1e9)
    settling_fails(tmp_path, capsys, message)


def test_settling_strobe_that_never_falls_fails(tmp_path, capsys):
    settling_case(tmp_path)
    t, adc, strobe, sel = slot_wave("1mhz", 20e-9, 0.4, 0.46)
    keep = t < CLOSE + 2e-6
    write_wrdata(tmp_path / "read_1mhz_2.txt", ["time", "v(adc2)", "v(adcg2)", "v(sel2)"],
                 [t[keep], adc[keep], strobe[keep], sel[keep]])
    settling_fails(tmp_path, capsys, "never falls")


@pytest.mark.parametrize("falls, message", [(True, "SEL never rises"), (False, "not before the sample")])
def test_settling_sel_that_misses_the_read_fails(tmp_path, capsys, falls, message):
    # SEL either only falls, or rises 700 ns after the strobe closes, past the 2 MHz sample
    settling_case(tmp_path)
    t, adc, strobe, sel = slot_wave("2mhz", 20e-9, 0.4, 0.4, select=700e-9)
    if falls:
        sel = 1.2 - sel
    write_wrdata(tmp_path / "read_2mhz_3.txt", ["time", "v(adc3)", "v(adcg3)", "v(sel3)"], [t, adc, strobe, sel])
    settling_fails(tmp_path, capsys, message)


def test_settling_unequal_currents_fail_slot_match(tmp_path, capsys):
    settling_case(tmp_path, currents={"1mhz": (50, 50, 60, 50), "2mhz": SETTLING_CURRENTS["2mhz"]})
    settling_fails(tmp_path, capsys, "one current")


def test_settling_full_scale_needs_two_currents(tmp_path, capsys):
    settling_case(tmp_path, currents={"1mhz": SETTLING_CURRENTS["1mhz"], "2mhz": (130, 130, 130, 130)})
    settling_fails(tmp_path, capsys, "same current")


def test_settling_not_settled_in_the_hold_fails(tmp_path, capsys):
    settling_case(tmp_path, taus={("2mhz", 3): 1e-6})
    settling_fails(tmp_path, capsys, "last 2%")


def test_settling_on_ngspice_output(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    with open(tmp_path / "run.log", "w") as log:
        subprocess.run([ngspice, "-b", str(CASES / "rc_settle.sp")], cwd=tmp_path, stdout=log,
                       stderr=subprocess.STDOUT, check=True, timeout=120)
    assert list(read_wrdata(tmp_path / "read_2mhz_3.txt"))[1:] == ["v(xtwo.adc3)", "v(xtwo.adcg3)", "v(xtwo.sel3)"]
    assert run(tmp_path, "settling") == 0
    printed = figures_printed(capsys)
    # 0.55 V steps through 1 kOhm into 1 pF, full scale 0.15 V: tau ln(0.55 / 0.15 mV)
    assert printed["fs_mv"] == pytest.approx(150, rel=1e-3)
    assert printed["t_ns"] == pytest.approx(math.log(0.55 / 0.15e-3), rel=5e-3)
    assert printed["read_error_pct"] == pytest.approx(0, abs=1e-3)


# wake

WAKE_LOG = ("en_rise_us = 1\nclamp_fall_us = 2.5\nwake_end_us = 21\nin1_final_v = 0.5\ng1_final_v = 0.2\n"
            "vcom_final_v = 0.74\ncurrent_end_us = 8.5\n")
SETTLED_SLOPE = 24e3
CURRENT_RST = 2.5e-6
SETTLED_RST = 16.5e-6


def integrator(t, rst, slope, tau=None, share=0.9, bump_at=None):
    """INT held until rst, then rising at slope (1 - share exp(-t/tau)), with an optional common bump.

    The bump is 5% more slope for 0.2 us from bump_at after RST, and a 1 mV
    step at 0.125 us after RST stands for the CDS release in both frames.
    """
    after = np.clip(t - rst, 0, None)
    v = slope * after
    if tau is not None:
        v -= slope * share * tau * (1 - np.exp(-after / tau))
    v += 1e-3 * np.clip((after - 0.125e-6) / 5e-9, 0, 1)
    if bump_at is not None:
        v += 0.05 * slope * np.clip(after - bump_at, 0, 0.2e-6)
    return v


def reset_phase(t, rst):
    return 1.2 * np.clip(1 - (t - rst) / 2e-9, 0, 1)


def uneven_time(end, step=5e-9, seed=3):
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(end / step * 1.1))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < end], end)


def current_case(folder, tau_us=0.5, share=0.9, slope=SETTLED_SLOPE, bump_at=None, names=("v(int1)", "v(rsta)")):
    # both frames on one 5 ns grid, so the 5 ns step is sampled alike in both
    t = np.arange(0, 8.6e-6 + 1e-12, 5e-9)
    integrator_current = integrator(t, CURRENT_RST, slope, tau_us * 1e-6, share, bump_at)
    write_wrdata(folder / "wake_current.txt", ["time", *names], [t, integrator_current, reset_phase(t, CURRENT_RST)])
    t = np.arange(0, 22.6e-6 + 1e-12, 5e-9)
    integrator_settled = integrator(t, SETTLED_RST, slope, bump_at=bump_at)
    write_wrdata(folder / "wake_settled.txt", ["time", *names], [t, integrator_settled, reset_phase(t, SETTLED_RST)])


def bump(t, centre, height, width=0.2e-6):
    return height * np.clip(1 - np.abs(t - centre) / width, 0, None)


def wake_case(folder, in_time_us, g_time_us, names=("v(in1)", "v(xdut.xcore.xfe1.g)"), vcom=None):
    # IN1 rises from 0.45 V to 0.5 V and G1 falls from 0.3 V to 0.2 V after EN at 1 us
    t = np.linspace(0, 21e-6, 42001)
    in_tau = in_time_us * 1e-6 / math.log(0.05 / 0.005)
    g_tau = g_time_us * 1e-6 / math.log(0.1 / 0.002)
    _, in1 = exponential_step(1e-6, in_tau, 0.45, 0.5, 21e-6, t.size)
    _, g1 = exponential_step(1e-6, g_tau, 0.3, 0.2, 21e-6, t.size)
    # VCOM at 0.74 V with a 20 mV kick 0.5 us after CLAMP falls and a 4 mV dip 2 us after it
    if vcom is None:
        vcom = 0.74 + bump(t, 3e-6, 20e-3) + bump(t, 4.5e-6, -4e-3)
    columns = dict(zip((*names, "v(vcom)"), (in1, g1, vcom)))
    write_wrdata(folder / "wake.txt", ["time", *columns], [t, *columns.values()])
    (folder / "run.log").write_text(WAKE_LOG)
    current_case(folder)


@pytest.mark.parametrize("in_time, g_time", [(1.0, 2.0), (2.0, 1.0)])
def test_wake_takes_later_signal(tmp_path, capsys, in_time, g_time):
    wake_case(tmp_path, in_time, g_time)
    assert run(tmp_path, "wake") == 0
    printed = figures_printed(capsys)
    assert printed["t_in_us"] == pytest.approx(in_time, rel=2e-3)
    assert printed["t_g_us"] == pytest.approx(g_time, rel=2e-3)
    assert printed["t_us"] == pytest.approx(2.0, rel=2e-3)


def test_wake_finds_columns_by_name_in_any_order(tmp_path, capsys):
    wake_case(tmp_path, 1.0, 3.0, names=("v(xdut.xcore.xfe1.in)", "g1"))
    data = read_wrdata(tmp_path / "wake.txt")
    write_wrdata(tmp_path / "wake.txt", ["time", "v(vcom)", "g1", "v(xdut.xcore.xfe1.in)"],
                 [data["time"], data["v(vcom)"], data["g1"], data["v(xdut.xcore.xfe1.in)"]])
    assert run(tmp_path, "wake") == 0
    printed = figures_printed(capsys)
    assert printed["t_in_us"] == pytest.approx(1.0, rel=2e-3)
    assert printed["t_g_us"] == pytest.approx(3.0, rel=2e-3)


def test_wake_missing_column_fails(tmp_path, capsys):
    wake_case(tmp_path, 1.0, 2.0, names=("v(in1)", "v(xdut.xcore.xfe1.gate)"))
    assert run(tmp_path, "wake") == 1
    assert "no column named g1 or g" in capsys.readouterr().err


def test_wake_not_settled_in_window_fails(tmp_path, capsys):
    wake_case(tmp_path, 1.0, 2.0)
    (tmp_path / "run.log").write_text(WAKE_LOG.replace("g1_final_v = 0.2", "g1_final_v = 0.25"))
    assert run(tmp_path, "wake") == 1
    assert "still outside" in capsys.readouterr().err


def test_wake_ring_starts_1_us_after_clamp(tmp_path, capsys):
    wake_case(tmp_path, 1.0, 2.0)
    assert run(tmp_path, "wake") == 0
    assert figures_printed(capsys)["vcom_ring_mv"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(5e-3, -7e-3), (-7e-3, 5e-3)])
def test_wake_ring_takes_larger_excursion_either_sign(tmp_path, capsys, first, second):
    t = np.linspace(0, 21e-6, 42001)
    wake_case(tmp_path, 1.0, 2.0, vcom=0.74 + bump(t, 4.5e-6, first) + bump(t, 6e-6, second))
    assert run(tmp_path, "wake") == 0
    assert figures_printed(capsys)["vcom_ring_mv"] == pytest.approx(7.0, rel=1e-6)


def test_wake_ring_is_from_the_final_value(tmp_path, capsys):
    wake_case(tmp_path, 1.0, 2.0)
    (tmp_path / "run.log").write_text(WAKE_LOG.replace("vcom_final_v = 0.74", "vcom_final_v = 0.741"))
    assert run(tmp_path, "wake") == 0
    assert figures_printed(capsys)["vcom_ring_mv"] == pytest.approx(5.0, rel=1e-6)


def test_wake_ring_from_a_mid_sample_start():
    t = np.array([0.0, 1e-6, 3e-6])
    v = np.array([0.0, 2.0, 0.0])
    assert measure.ring_excursion(t, v, 2e-6, 0.0) == pytest.approx(1.0)
    assert measure.ring_excursion(t, v, 0.5e-6, 0.5) == pytest.approx(1.5)


@pytest.mark.parametrize("change, message", [
    (("vcom_final_v = 0.74\n", ""), "vcom_final_v is missing"),
    (("clamp_fall_us = 2.5\n", ""), "clamp_fall_us is missing"),
    (("clamp_fall_us = 2.5", "clamp_fall_us = 0.5"), "not between EN"),
    (("clamp_fall_us = 2.5", "clamp_fall_us = 20.5"), "not inside the waveform"),
])
def test_wake_ring_bad_log_fails(tmp_path, capsys, change, message):
    wake_case(tmp_path, 1.0, 2.0)
    (tmp_path / "run.log").write_text(WAKE_LOG.replace(*change))
    assert run(tmp_path, "wake") == 1
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_wake_missing_vcom_fails(tmp_path, capsys):
    wake_case(tmp_path, 1.0, 2.0)
    data = read_wrdata(tmp_path / "wake.txt")
    write_wrdata(tmp_path / "wake.txt", ["time", "v(in1)", "v(xdut.xcore.xfe1.g)"],
                 [data["time"], data["v(in1)"], data["v(xdut.xcore.xfe1.g)"]])
    assert run(tmp_path, "wake") == 1
    assert "no column named vcom" in capsys.readouterr().err


def test_wake_missing_final_fails(tmp_path, capsys):
    wake_case(tmp_path, 1.0, 2.0)
    (tmp_path / "run.log").write_text(WAKE_LOG.replace("g1_final_v = 0.2\n", ""))
    assert run(tmp_path, "wake") == 1
    assert "g1_final_v is missing" in capsys.readouterr().err


# injection current after wake

def test_sliding_slope_of_a_parabola_is_its_derivative():
    t = uneven_time(2e-6)
    centres, slopes = measure.sliding_slope(t, 3e3 * t - 4e9 * t ** 2)
    assert centres[0] == pytest.approx(50e-9, abs=1e-15)
    inside = (centres > 0.2e-6) & (centres < 1.8e-6)
    # linear interpolation of the parabola between samples up to 7.5 ns apart
    np.testing.assert_allclose(slopes[inside], 3e3 - 8e9 * centres[inside], atol=1.0)


def test_sliding_slope_window_is_100_ns():
    t = np.linspace(0, 2e-6, 2001)
    v = np.where(t < 1e-6, 1e3 * t, 1e-3 + 3e3 * (t - 1e-6))
    centres, slopes = measure.sliding_slope(t, v)
    at = lambda time: slopes[np.argmin(np.abs(centres - time))]
    assert at(1e-6 - 51e-9) == pytest.approx(1e3, rel=1e-9)
    assert at(1e-6 + 51e-9) == pytest.approx(3e3, rel=1e-9)
    # 10 ns of the steeper ramp in the window: 2e3 (50^3 - 40^3 - 3/2 40 (50^2 - 40^2)) / (2 50^3)
    assert at(1e-6 - 40e-9) == pytest.approx(1e3 + 2e3 * 0.028, rel=1e-2)


@pytest.mark.parametrize("t, v, message", [
    (np.linspace(0, 80e-9, 81), np.zeros(81), "shorter than"),
    ([0, 2e-6, 1e-6, 3e-6], [0, 1, 2, 3], "backwards"),
    ([1e-6, 1e-6], [0, 1], "spans no time"),
    ([0, 1e-6, 2e-6], [0, float("nan"), 1], "not finite"),
    ([0, 1e-6], [0], "equal vectors"),
])
def test_sliding_slope_bad_input_fails(t, v, message):
    with pytest.raises(MeasureError, match=message):
        measure.sliding_slope(t, v)


@pytest.mark.parametrize("tau_us", [0.5, 0.8])
@pytest.mark.parametrize("share", [0.9, -0.9])
def test_current_known_answer(tmp_path, capsys, tau_us, share):
    wake_case(tmp_path, 1.0, 2.0)
    current_case(tmp_path, tau_us=tau_us, share=share)
    assert run(tmp_path, "wake") == 0
    printed = figures_printed(capsys)
    # 0.9 exp(-t/tau) reaches 1% at tau ln 90 after RST, which falls 1.5 us after EN
    assert printed["t_current_us"] == pytest.approx(1.5 + tau_us * math.log(90), abs=3e-3)
    assert printed["slope_settled_mv_us"] == pytest.approx(24, rel=1e-3)
    assert printed["current_rst_us"] == pytest.approx(1.5, abs=5e-3)
    assert printed["current_judged_us"] == pytest.approx(7.5, rel=1e-9)
    assert printed["t_us"] == pytest.approx(2.0, rel=2e-3)


def test_current_compares_at_equal_times_after_reset(tmp_path, capsys):
    # the same 5% bump 4.5 us after RST in both frames is not a wake error
    wake_case(tmp_path, 1.0, 2.0)
    current_case(tmp_path, tau_us=0.5, bump_at=4.5e-6)
    assert run(tmp_path, "wake") == 0
    assert figures_printed(capsys)["t_current_us"] == pytest.approx(1.5 + 0.5 * math.log(90), abs=3e-3)


def test_current_settled_from_reset_is_reset_time(tmp_path, capsys):
    wake_case(tmp_path, 1.0, 2.0)
    current_case(tmp_path, tau_us=0.5, share=0.0)
    assert run(tmp_path, "wake") == 0
    # the 2 ns RST edge between 5 ns samples reads as falling 2.5 ns after 1.5 us
    assert figures_printed(capsys)["t_current_us"] == pytest.approx(1.5025, abs=1e-4)


def current_left_out(capsys, message):
    # the input settles, so its figures stand; the current's row fails unmeasured
    captured = capsys.readouterr()
    printed = read_figures(captured.out)
    assert printed["t_us"] == pytest.approx(2.0, rel=2e-3)
    assert "t_current_us" not in printed and "slope_settled_mv_us" not in printed
    assert "t_current_us not measured" in captured.err and message in captured.err


@pytest.mark.parametrize("case, message", [
    (dict(tau_us=3.0), "still outside the band"),
    (dict(slope=40e3), "leaves its 0.19 V range"),
    (dict(slope=-24e3, share=0.0), "INT falls or stays flat"),
    (dict(names=("v(int1)", "v(rst)")), "no column named rsta"),
])
def test_current_bad_frames_fail(tmp_path, capsys, case, message):
    wake_case(tmp_path, 1.0, 2.0)
    current_case(tmp_path, **case)
    waveforms = [(data["time"], column(data, "int1"), column(data, "rsta", "rst"))
                 for data in (read_wrdata(tmp_path / name) for name in ("wake_current.txt", "wake_settled.txt"))]
    if "rsta" not in message:
        with pytest.raises(MeasureError, match=message):
            measure.current_settle_time(*waveforms, 1e-6, 8.5e-6)
    assert run(tmp_path, "wake") == 0
    current_left_out(capsys, message)


def test_current_reset_never_falls_fails(tmp_path, capsys):
    wake_case(tmp_path, 1.0, 2.0)
    data = read_wrdata(tmp_path / "wake_settled.txt")
    write_wrdata(tmp_path / "wake_settled.txt", list(data), [data["time"], data["v(int1)"], np.full(data["time"].size, 1.2)])
    assert run(tmp_path, "wake") == 0
    current_left_out(capsys, "has no edge")


@pytest.mark.parametrize("missing", ["wake_current.txt", "wake_settled.txt"])
def test_current_missing_frame_fails(tmp_path, capsys, missing):
    wake_case(tmp_path, 1.0, 2.0)
    (tmp_path / missing).unlink()
    assert run(tmp_path, "wake") == 0
    current_left_out(capsys, f"{missing} does not exist")


def test_current_garbled_frame_fails(tmp_path, capsys):
    wake_case(tmp_path, 1.0, 2.0)
    text = (tmp_path / "wake_current.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "wake_current.txt").write_text("\n".join(text) + "\n")
    assert run(tmp_path, "wake") == 0
    current_left_out(capsys, "not a number")


def test_current_stretch_past_data_fails(tmp_path, capsys):
    wake_case(tmp_path, 1.0, 2.0)
    (tmp_path / "run.log").write_text(WAKE_LOG.replace("current_end_us = 8.5", "current_end_us = 8.58"))
    assert run(tmp_path, "wake") == 0
    current_left_out(capsys, "does not cover")


def test_current_missing_stretch_end_fails(tmp_path, capsys):
    wake_case(tmp_path, 1.0, 2.0)
    (tmp_path / "run.log").write_text(WAKE_LOG.replace("current_end_us = 8.5\n", ""))
    assert run(tmp_path, "wake") == 0
    current_left_out(capsys, "current_end_us is missing")


def test_wake_input_failure_still_fails_with_current_in_place(tmp_path, capsys):
    wake_case(tmp_path, 1.0, 2.0)
    (tmp_path / "wake.txt").unlink()
    assert run(tmp_path, "wake") == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "wake.txt does not exist" in captured.err


# command line as the post step runs it

def test_command_line_from_project_root(tmp_path):
    (tmp_path / "run.log").write_text(frame_log(-1e6))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "scripts/measure.py", "frame"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["gain"] == pytest.approx(-0.8, rel=1e-6)


def test_command_line_fails_on_missing_input(tmp_path):
    (tmp_path / "run.log").write_text(frame_log(1e6, skip="adc4_v"))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "scripts/measure.py", "frame"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "adc4_v is missing" in result.stderr


# crosstalk

CROSSTALK_WINDOWS = ((-0.5, 130), (-0.5, -130), (0.375, 130), (0.375, -130),
                     (1.625, 130), (1.625, -130), (2.375, 130), (2.375, -130))


def crosstalk_log(changes, stepping=2, low=0.24, high=0.39, windows=CROSSTALK_WINDOWS, skip=None, **replace):
    """changes maps (window, channel) to the change of H in V; the stepping channel moves by its step."""
    lines = [f"step_channel = {stepping}"]
    for k, (onset, size) in enumerate(windows, start=1):
        level = 0 if size > 0 else 130
        lines += [f"step{k}_us = {onset}", f"step{k}_na = {size}", f"ref{k}_na = {level}"]
        for c in range(1, 5):
            reference = (high if level else low) if c == stepping else 0.244
            change = (high - low) * size / 130 if c == stepping else changes.get((k, c), 0)
            lines += [f"h{c}_ref{k}_v = {reference:.9g}", f"dh{c}_step{k}_uv = {1e6 * change:.6f}"]
    lines = [line for line in lines if skip is None or not line.startswith(skip)]
    lines += [f"{name} = {value}" for name, value in replace.items()]
    return "\n".join(lines) + "\n"


def test_crosstalk_known_answer(tmp_path, capsys):
    (tmp_path / "run.log").write_text(crosstalk_log({(3, 4): -30e-6, (6, 1): 12e-6}))
    assert run(tmp_path, "crosstalk") == 0
    printed = figures_printed(capsys)
    assert printed["fs_mv"] == pytest.approx(150, rel=1e-9)
    assert printed["xtalk_pct"] == pytest.approx(0.02, rel=1e-6)
    assert (printed["worst_window"], printed["worst_channel"]) == (3, 4)
    assert printed["worst_step_us"] == 0.375
    assert printed["worst_step_na"] == 130
    assert printed["rising_pct"] == pytest.approx(0.02, rel=1e-6)
    assert printed["falling_pct"] == pytest.approx(0.008, rel=1e-6)


@pytest.mark.parametrize("first, second, worst", [(20e-6, -25e-6, (5, 3)), (-25e-6, 20e-6, (2, 1))])
def test_crosstalk_picks_worst_in_either_order(tmp_path, capsys, first, second, worst):
    (tmp_path / "run.log").write_text(crosstalk_log({(2, 1): first, (5, 3): second}))
    assert run(tmp_path, "crosstalk") == 0
    printed = figures_printed(capsys)
    assert printed["xtalk_pct"] == pytest.approx(25e-6 / 0.15 * 100, rel=1e-6)
    assert (printed["worst_window"], printed["worst_channel"]) == worst
    assert printed["worst_step_na"] == (-130 if worst[0] == 2 else 130)


def test_crosstalk_stepping_channel_is_no_neighbour(tmp_path, capsys):
    (tmp_path / "run.log").write_text(crosstalk_log({(1, 2): 1e-3, (1, 1): 3e-6}, stepping=3))
    assert run(tmp_path, "crosstalk") == 0
    printed = figures_printed(capsys)
    assert printed["fs_mv"] == pytest.approx(150, rel=1e-9)
    assert printed["xtalk_pct"] == pytest.approx(1e-3 / 0.15 * 100, rel=1e-6)
    assert printed["worst_channel"] == 2


def test_crosstalk_full_scale_of_a_falling_output(tmp_path, capsys):
    (tmp_path / "run.log").write_text(crosstalk_log({(7, 1): 15e-6}, low=0.39, high=0.24))
    assert run(tmp_path, "crosstalk") == 0
    printed = figures_printed(capsys)
    assert printed["fs_mv"] == pytest.approx(-150, rel=1e-9)
    assert printed["xtalk_pct"] == pytest.approx(0.01, rel=1e-6)


def test_crosstalk_full_scale_is_the_mean_of_the_reference_windows(tmp_path, capsys):
    text = crosstalk_log({(1, 4): 30e-6}).replace("h2_ref3_v = 0.24\n", "h2_ref3_v = 0.2404\n")
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path, "crosstalk") == 0
    assert figures_printed(capsys)["fs_mv"] == pytest.approx(150 - 0.1, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    (crosstalk_log({}, skip="dh3_step4_uv"), "dh3_step4_uv is missing"),
    (crosstalk_log({}, skip="h2_ref6_v"), "h2_ref6_v is missing"),
    (crosstalk_log({}, skip="step_channel"), "step_channel is missing"),
    (crosstalk_log({}, dh1_step2_uv="failed"), "not a number"),
    (crosstalk_log({}, step_channel=5), "not a channel"),
    (crosstalk_log({}, step3_na=100), "not by 130"),
    (crosstalk_log({}, step4_na=130), "out of 0 to full scale"),
    (crosstalk_log({}, ref5_na=65), "neither 0 nor 130"),
    (crosstalk_log({}, windows=((0.375, 130), (1.625, 130))), "need both 0 and 130"),
    (crosstalk_log({}, low=0.3, high=0.3), "same at 0 and at full scale"),
    (crosstalk_log({}, skip=("step", "dh", "ref", "h1", "h2", "h3", "h4"), step_channel=2), "no step window"),
    (crosstalk_log({}, skip=("step3", "dh1_step3", "dh2_step3", "dh3_step3", "dh4_step3", "ref3", "h1_ref3",
                             "h2_ref3", "h3_ref3", "h4_ref3")), "without a gap"),
    ("", "is empty"),
])
def test_crosstalk_bad_log_fails(tmp_path, capsys, text, message):
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path, "crosstalk") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


# supply

SUPPLY_REFERENCE = {1: 0.25, 2: 0.40, 3: 0.2502, 4: 0.4002}
# the reference rises 0.15 V from 5 to 130 nA, so full scale is 0.15 x 130/125 V
SUPPLY_FULL_SCALE = 0.15 * 130 / 125


def supply_log(changes, onsets=(0.375, 1.25, 2.125), sizes=(10, -10, 10), gain=1, skip=None, **replace):
    """changes maps (frame, channel) to the change of H in V; the rest do not move."""
    lines = [f"iph{c}_na = {current}" for c, current in zip(range(1, 5), (5, 130, 5, 130))]
    lines += [f"h{c}_ref_v = {gain * v:.12e}" for c, v in SUPPLY_REFERENCE.items()]
    for k, (onset, size) in enumerate(zip(onsets, sizes), start=1):
        lines += [f"step{k}_us = {onset}", f"step{k}_mv = {size}"]
        lines += [f"dh{c}_step{k}_uv = {1e6 * changes.get((k, c), 0):.6f}" for c in SUPPLY_REFERENCE]
    lines = [line for line in lines if skip is None or not line.startswith(skip)]
    lines += [f"{name} = {value}" for name, value in replace.items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("dark, bright, worst", [(0.1e-3, -0.2e-3, (3, 4)), (-0.2e-3, 0.1e-3, (2, 3))])
def test_supply_picks_worst_in_either_order(tmp_path, capsys, dark, bright, worst):
    (tmp_path / "run.log").write_text(supply_log({(2, 3): dark, (3, 4): bright, (1, 1): 0.01e-3}))
    assert run(tmp_path, "supply") == 0
    printed = figures_printed(capsys)
    assert printed["fs_mv"] == pytest.approx(156, rel=1e-9)
    assert printed["step_pct"] == pytest.approx(0.2e-3 / SUPPLY_FULL_SCALE * 100, rel=1e-6)
    assert printed["step5_pct"] == pytest.approx(abs(dark) / SUPPLY_FULL_SCALE * 100, rel=1e-6)
    assert printed["step130_pct"] == pytest.approx(abs(bright) / SUPPLY_FULL_SCALE * 100, rel=1e-6)
    assert (printed["worst_frame"], printed["worst_channel"]) == worst
    assert printed["worst_step_us"] == (2.125 if worst[0] == 3 else 1.25)
    assert printed["worst_step_mv"] == (10 if worst[0] == 3 else -10)


def test_supply_full_scale_of_a_falling_output(tmp_path, capsys):
    (tmp_path / "run.log").write_text(supply_log({(1, 2): 0.3e-3}, gain=-1))
    assert run(tmp_path, "supply") == 0
    printed = figures_printed(capsys)
    assert printed["fs_mv"] == pytest.approx(156, rel=1e-9)
    assert printed["step_pct"] == pytest.approx(0.3e-3 / SUPPLY_FULL_SCALE * 100, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    (supply_log({}, skip="dh3_step2_uv"), "dh3_step2_uv is missing"),
    (supply_log({}, skip="h2_ref_v"), "h2_ref_v is missing"),
    (supply_log({}, skip="step3_us"), "step3_us is missing"),
    (supply_log({}, dh4_step1_uv="failed"), "not a number"),
    (supply_log({}, sizes=(10, 0, 10)), "no step"),
    (supply_log({}, skip=("step", "dh")), "no step frame"),
    (supply_log({}, skip=("step2", "dh1_step2", "dh2_step2", "dh3_step2", "dh4_step2")), "without a gap"),
    (supply_log({}).replace("iph2_na = 130", "iph2_na = 5").replace("iph4_na = 130", "iph4_na = 5"), "same current"),
    ("", "is empty"),
])
def test_supply_bad_log_fails(tmp_path, capsys, text, message):
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path, "supply") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


# loop

@pytest.mark.parametrize("pm5, pm130, worst, current", [(85.0, 47.0, 47.0, 130), (47.0, 85.0, 47.0, 5)])
def test_loop_picks_lower_margin_in_either_order(tmp_path, capsys, pm5, pm130, worst, current):
    (tmp_path / "run.log").write_text(f"pm5_deg = {pm5}\npm130_deg = {pm130}\n")
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 0
    figures = measure.read_figures(capsys.readouterr().out)
    assert figures["pm_deg"] == pytest.approx(worst)
    assert figures["pm_worst_na"] == current


def test_loop_keeps_a_negative_margin(tmp_path, capsys):
    (tmp_path / "run.log").write_text("pm5_deg = 60\npm130_deg = -12.5\n")
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 0
    assert measure.read_figures(capsys.readouterr().out)["pm_deg"] == pytest.approx(-12.5)


@pytest.mark.parametrize("text", ["pm5_deg = 60\n", "pm5_deg = 60\npm130_deg = nan\n", ""])
def test_loop_bad_log_fails(tmp_path, capsys, text):
    (tmp_path / "run.log").write_text(text)
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# noise

def write_noise_sources(path, sources, header="frequency frequency"):
    names = header.split() + list(sources)
    values = [1e4] * len(header.split()) + list(sources.values())
    path.write_text(" " + " ".join(names) + "\n " + " ".join(f"{value:.8e}" for value in values) + "\n")


def noise_folder(tmp_path, sources, transfer=0.5):
    (tmp_path / "run.log").write_text(f"in_fa = 20\ntransfer_aa = {transfer}\n")
    write_noise_sources(tmp_path / "noise_sources.txt", sources)
    return tmp_path


def listed(capsys):
    out = capsys.readouterr().out
    return read_figures(out), [line.split(": ", 1)[1] for line in out.splitlines() if line.startswith("source ")]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_noise_lists_largest_totals_in_either_order(tmp_path, capsys, order):
    devices = ["n.xcore.xch1.xmin.nsg13_lv_pmos", "n.xcore.xch1.xmld.nsg13_lv_nmos",
               "n.xcore.xch1.xminj.nsg13_lv_pmos", "n.xcore.xch1.xrdeg.nr1"]
    densities = [8e-15, 4e-15, 2e-15, 1e-15]
    sources = {"in_fa": 20.0, "inoise_spectrum": 1.0, "onoise_spectrum": 9e-14}
    for index in order:
        sources[f"onoise_{devices[index]}"] = densities[index]
    assert run(noise_folder(tmp_path, sources), "noise") == 0
    figures, paths = listed(capsys)
    assert paths == devices[:3]
    assert [figures[f"source{k}_fa"] for k in (1, 2, 3)] == pytest.approx([16, 8, 4], rel=1e-6)


def test_noise_parts_are_not_devices(tmp_path, capsys):
    sources = {
        "onoise_n.x1_min.nsg13_lv_pmos": 3e-15,
        "onoise_n.x1_min.nsg13_lv_pmos_flicker": 2.9e-15,
        "onoise_n.x1_min.nsg13_lv_pmos_flicker ": 2e-16,
        "onoise_n.x1_min.nsg13_lv_pmos_idid": 1e-16,
        "onoise_n.x1_ld.nsg13_lv_nmos": 1e-15,
    }
    assert run(noise_folder(tmp_path, sources, transfer=1.0), "noise") == 0
    figures, paths = listed(capsys)
    assert paths == ["n.x1_min.nsg13_lv_pmos", "n.x1_ld.nsg13_lv_nmos"]
    assert figures == {"source1_fa": pytest.approx(3.0), "source2_fa": pytest.approx(1.0)}


def test_noise_names_with_spaces(tmp_path, capsys):
    header = ("frequency frequency in_fa inoise_spectrum onoise_n.xm1.nsg13_lv_pmos onoise_n.xm1.nsg13_lv_pmos_flicker "
              "onoise_n.xr1.nr1 onoise_n.xr1.nr1_end 1 resistance thermal noise onoise_n.xr1.nr1_1/f noise "
              "onoise_spectrum")
    assert measure.noise_names(header)[4:] == [
        "onoise_n.xm1.nsg13_lv_pmos", "onoise_n.xm1.nsg13_lv_pmos_flicker", "onoise_n.xr1.nr1",
        "onoise_n.xr1.nr1_end 1 resistance thermal noise", "onoise_n.xr1.nr1_1/f noise", "onoise_spectrum"]
    values = [1e4, 1e4, 20, 1e-14, 1e-15, 9e-16, 3e-15, 2.9e-15, 1e-16, 4e-15]
    (tmp_path / "run.log").write_text("transfer_aa = 1\n")
    (tmp_path / "noise_sources.txt").write_text(" " + header + "\n " + " ".join(f"{v:.6e}" for v in values) + "\n")
    assert run(tmp_path, "noise") == 0
    figures, paths = listed(capsys)
    assert paths == ["n.xr1.nr1", "n.xm1.nsg13_lv_pmos"]
    assert figures == {"source1_fa": pytest.approx(3.0), "source2_fa": pytest.approx(1.0)}


@pytest.mark.parametrize("transfer, sources, message", [
    (0.5, {"onoise_spectrum": 1e-14}, "no device noise source"),
    (0.5, {"onoise_n.xm1.nsg13_lv_pmos": -1e-15}, "negative noise density"),
    (0.5, {"onoise_n.xm1.nsg13_lv_pmos": 1e-15, "onoise_n.xm1.nsg13_lv_pmos ": 2e-15}, "appears twice"),
    (0.0, {"onoise_n.xm1.nsg13_lv_pmos": 1e-15}, "not positive"),
    ("failed", {"onoise_n.xm1.nsg13_lv_pmos": 1e-15}, "not a number"),
])
def test_noise_bad_input_leaves_listing_out(tmp_path, capsys, transfer, sources, message):
    with pytest.raises(MeasureError, match=message):
        measure.noise_listing(noise_folder(tmp_path, sources, transfer))
    assert run(tmp_path, "noise") == 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "listing not made" in captured.err and message in captured.err


@pytest.mark.parametrize("text, message", [
    ("", "no data row"),
    (" frequency onoise_n.xm1.nsg13_lv_pmos\n", "no data row"),
    (" time onoise_n.xm1.nsg13_lv_pmos\n 0 1e-15\n", "not frequency"),
    (" frequency onoise_n.xm1.nsg13_lv_pmos\n 1e4\n", "1 fields under 2 names"),
    (" frequency onoise_n.xm1.nsg13_lv_pmos\n 1e4 nan\n", "not a number"),
])
def test_noise_garbled_sources_fail(tmp_path, capsys, text, message):
    (tmp_path / "noise_sources.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_noise_sources(tmp_path / "noise_sources.txt")
    (tmp_path / "run.log").write_text("transfer_aa = 1\n")
    assert run(tmp_path, "noise") == 0
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_noise_missing_sources_or_log_leave_listing_out(tmp_path, capsys):
    assert run(tmp_path, "noise") == 0
    assert "run.log does not exist" in capsys.readouterr().err
    (tmp_path / "run.log").write_text("transfer_aa = 1\n")
    assert run(tmp_path, "noise") == 0
    captured = capsys.readouterr()
    assert captured.out == "" and "noise_sources.txt does not exist" in captured.err
