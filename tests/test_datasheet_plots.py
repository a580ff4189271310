import math

import numpy as np
import pytest

import datasheet_plots
from datasheet_plots import excess_charge, read_efficiency, read_settling, read_wake, referred_to_current, spice_value
from measure import MeasureError
from test_measure import FS, settling_case
from wrdata import write_wrdata

CORNERS = ("tt", "slow_cold", "fast_hot")
PNG = b"\x89PNG\r\n\x1a\n"


def efficiency_run(root, points, dark=None):
    for (corner, value), (eta, eta_int) in points.items():
        folder = root / "spec" / "efficiency" / f"{corner}_iph1_{value}"
        folder.mkdir(parents=True)
        creep = (dark or {}).get((corner, value), 4.0)
        (folder / "run.log").write_text(f"eta_pct = {eta}\neta_int_pct = {eta_int}\ntint_us = 2.5\ncreep_fc = {creep}\n")
    return root


def full_efficiency_run(root):
    points = {}
    for offset, corner in enumerate(CORNERS):
        points[(corner, "10n")] = (206.0 + offset, 99.0 + offset)
        points[(corner, "2n")] = (41.0 + offset, 97.0 + offset)
        points[(corner, "5n")] = (103.0 + offset, 98.0 + offset)
    return efficiency_run(root, points)


def wake_run(root, corners=CORNERS, names=("in1", "g1", "v(vcom)")):
    time = np.linspace(0, 15e-6, 31)
    for offset, corner in enumerate(corners):
        folder = root / "spec" / "wake" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("en_rise_us = 1\nwake_end_us = 14\n")
        in1 = 0.75 + 0.002 * (offset + 1) + 0 * time
        g1 = 0.4 + 0.1 * offset + time * 1e3
        vcom = 0.75 + 0 * time
        write_wrdata(folder / "wake.txt", ("time",) + names, (time, in1, g1, vcom)[:len(names) + 1])
    return root


def settling_run(root, corners=CORNERS):
    for offset, corner in enumerate(corners):
        folder = root / "spec" / "settling" / corner
        folder.mkdir(parents=True)
        slow = {("2mhz", 3 - offset): 30e-9 + 10e-9 * offset}
        settling_case(folder, taus=slow)
    return root


# numbers

@pytest.mark.parametrize("text, value", [("2n", 2e-9), ("50n", 50e-9), ("2.5e-9", 2.5e-9), ("1meg", 1e6),
                                         ("130nA", 130e-9), ("3", 3.0)])
def test_spice_value(text, value):
    assert spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["n", "2x", "", "2..5n"])
def test_garbled_spice_value_fails(text):
    with pytest.raises(MeasureError):
        spice_value(text)


def test_referred_to_current():
    assert referred_to_current([206.0, 41.0], [10e-9, 2e-9]) == pytest.approx([103.0, 102.5])


# efficiency

def test_efficiency_sorted_by_current(tmp_path):
    curves = read_efficiency(full_efficiency_run(tmp_path))
    assert list(curves) == list(CORNERS)
    assert curves["tt"]["iph"] == pytest.approx([2e-9, 5e-9, 10e-9])
    assert curves["tt"]["eta_pct"] == pytest.approx([41.0, 103.0, 206.0])
    assert curves["fast_hot"]["eta_int_pct"] == pytest.approx([99.0, 100.0, 101.0])
    # 41% of 5 nA for 2.5 us is 5.125 fC against 5 fC; 103% is 12.875 against 12.5; 206% is 25.75 against 25
    assert curves["tt"]["excess_fc"] == pytest.approx([0.125, 0.375, 0.75])
    assert curves["tt"]["dark_fc"] == pytest.approx(4.0)


def test_excess_charge_known_answer():
    # a frame that reads exactly its current carries no excess; one that reads half of it lacks half
    assert excess_charge([100.0, 50.0], [5e-9, 5e-9], [2.5e-6, 2.5e-6]) == pytest.approx([0.0, -6.25])
    assert excess_charge([40.0], [2e-9], [2.5e-6]) == pytest.approx([0.0], abs=1e-12)


def test_efficiency_dark_frames_disagree_fails(tmp_path):
    points = {(corner, value): (103.0, 98.0) for corner in CORNERS for value in ("2n", "5n")}
    efficiency_run(tmp_path, points, dark={("slow_cold", "5n"): 4.5})
    with pytest.raises(MeasureError, match="dark frames at slow_cold disagree"):
        read_efficiency(tmp_path)



def test_efficiency_missing_corner_fails(tmp_path):
    efficiency_run(tmp_path, {("tt", "2n"): (41, 97), ("tt", "5n"): (103, 98),
                              ("slow_cold", "2n"): (41, 97), ("slow_cold", "5n"): (103, 98)})
    with pytest.raises(MeasureError, match="0 iph1 point"):
        read_efficiency(tmp_path)


@pytest.mark.parametrize("run, text, missing", [
    ("slow_cold_iph1_5n", "eta_pct = 103\ntint_us = 2.5\ncreep_fc = 4\n", "eta_int_pct"),
    ("tt_iph1_5n", "eta_pct = 103\neta_int_pct = 98\ntint_us = 2.5\n", "creep_fc"),
])
def test_efficiency_missing_figure_fails(tmp_path, run, text, missing):
    full_efficiency_run(tmp_path)
    (tmp_path / "spec" / "efficiency" / run / "run.log").write_text(text)
    with pytest.raises(MeasureError, match=f"{missing} is missing"):
        read_efficiency(tmp_path)


def test_efficiency_missing_log_fails(tmp_path):
    full_efficiency_run(tmp_path)
    (tmp_path / "spec" / "efficiency" / "tt_iph1_2n" / "run.log").unlink()
    with pytest.raises(MeasureError, match="does not exist"):
        read_efficiency(tmp_path)


def test_efficiency_run_without_sweep_fails(tmp_path):
    full_efficiency_run(tmp_path)
    (tmp_path / "spec" / "efficiency" / "tt").mkdir()
    with pytest.raises(MeasureError, match="not a run of an iph1 sweep"):
        read_efficiency(tmp_path)


# wake

def test_wake_from_en_rising(tmp_path):
    curves = read_wake(wake_run(tmp_path))
    tt = curves["tt"]
    assert tt["time_us"][0] == pytest.approx(0.0)
    assert tt["time_us"][-1] == pytest.approx(14.0)
    assert tt["in_mv"] == pytest.approx(np.full(29, 2.0))
    assert curves["fast_hot"]["in_mv"][0] == pytest.approx(6.0)
    # G1 at EN rising, 1 us into the file
    assert curves["slow_cold"]["g_v"][0] == pytest.approx(0.501)


def test_wake_missing_vcom_fails(tmp_path):
    wake_run(tmp_path, names=("in1", "g1"))
    with pytest.raises(MeasureError, match="no column named vcom"):
        read_wake(tmp_path)


def test_wake_missing_corner_fails(tmp_path):
    wake_run(tmp_path, corners=("tt", "fast_hot"))
    with pytest.raises(MeasureError, match="no run at slow_cold"):
        read_wake(tmp_path)


# settling

def test_settling_slowest_slot_from_sel_rising(tmp_path):
    curves = read_settling(settling_run(tmp_path))
    for offset, corner in enumerate(CORNERS):
        curve = curves[corner]
        assert curve["slot"] == 3 - offset
        assert curve["time_ns"][0] == pytest.approx(0.0)
        assert curve["time_ns"][-1] == pytest.approx(500.0)
        assert curve["band_mv"] == pytest.approx(FS * 1e3 * 1e-3, rel=1e-6)
        # slots 1 and 3 read full scale at 2 MHz, slot 2 reads 0 nA
        assert curve["final_v"] == pytest.approx(0.4 + (FS if curve["slot"] in (1, 3) else 0), abs=1e-9)
        error_100ns = np.interp(100.0, curve["time_ns"], curve["adc_v"]) - curve["final_v"]
        assert error_100ns == pytest.approx(-0.4 * math.exp(-100e-9 / (30e-9 + 10e-9 * offset)), rel=2e-2)


def test_settling_missing_wrdata_fails(tmp_path):
    settling_run(tmp_path)
    (tmp_path / "spec" / "settling" / "fast_hot" / "read_2mhz_2.txt").unlink()
    with pytest.raises(MeasureError, match="read_2mhz_2.txt does not exist"):
        read_settling(tmp_path)


def test_settling_missing_corner_fails(tmp_path):
    settling_run(tmp_path, corners=("tt", "fast_hot"))
    with pytest.raises(MeasureError, match="no run at slow_cold"):
        read_settling(tmp_path)


# whole script

def test_three_pngs(tmp_path, capsys):
    out = tmp_path / "doc"
    arguments = ["--efficiency", str(full_efficiency_run(tmp_path / "eff")),
                 "--wake", str(wake_run(tmp_path / "wake")),
                 "--settling", str(settling_run(tmp_path / "settling")), "--out", str(out)]
    assert datasheet_plots.main(arguments) == 0
    assert sorted(path.name for path in out.iterdir()) == ["efficiency_vs_current.png", "settling.png", "wake.png"]
    for path in out.iterdir():
        assert path.read_bytes()[:8] == PNG


def test_missing_run_folder_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    arguments = ["--efficiency", str(full_efficiency_run(tmp_path / "eff")),
                 "--wake", str(tmp_path / "nowhere"),
                 "--settling", str(settling_run(tmp_path / "settling")), "--out", str(out)]
    assert datasheet_plots.main(arguments) == 1
    assert "no wake run" in capsys.readouterr().err
    assert not out.exists()
