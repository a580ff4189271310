import pytest

import model_bench
from measure import MeasureError
from model_bench import (agreement_pct, crosstalk, creep_parts, efficiency_5na, parameters, read_parameters,
                         write_parameters)

LINEARITY_NA = (50.0, 75.0, 100.0, 120.0)

# chain at 1.2 mV/nA, so 156 mV full scale, with a residual of (1, -2, 1, 0)% FS
SLOPE_V_NA = 0.0012
RESIDUAL_PCT = (1.0, -2.0, 1.0, 0.0)

# charge on INT: 95% of Iph times 2.5 us, and 0.3 fC besides
ETA = 0.95
FIXED_CHARGE_C = 0.3e-15


def bench_figures():
    figures = {
        "cint_pf": 2.0,
        "tint_us": 2.5,
        "iph1_na": 5.0,
        "eta_dint1_v": 0.0061,
        "ioffset_pa": -30.0,
        "leak_pa": 20.0,
        "dark_dint2_v": 0.002,
        "dark_dint3_v": 0.003,
        "dark_dint4_v": 0.0045,
        "high_adc1_v": 0.5,
        "low_adc1_v": 0.35,
        "high_dint1_v": 0.16,
        "low_dint1_v": 0.08,
        "pedestal_v": 0.41,
        "quiet1_v": 0.24, "quiet2_v": 0.24, "quiet3_v": 0.24, "quiet4_v": 0.24,
        "step1_v": 0.24002, "step2_v": 0.34, "step3_v": 0.23995, "step4_v": 0.24001,
    }
    for k, (current, residual) in enumerate(zip(LINEARITY_NA, RESIDUAL_PCT), start=1):
        figures[f"lin{k}_v"] = 0.3 + SLOPE_V_NA * current + residual / 100 * SLOPE_V_NA * 130
        figures[f"lin{k}_dint_v"] = (ETA * current * 1e-9 * 2.5e-6 + FIXED_CHARGE_C) / 2e-12
    return figures


# parameters

def test_parameters_known_answer():
    values = parameters(bench_figures(), LINEARITY_NA)
    assert values["eta_int"] == pytest.approx(ETA)
    assert values["cint_pf"] == pytest.approx(2.0)
    assert values["ioffset_pa"] == pytest.approx(-30.0)
    assert values["leak_pa"] == pytest.approx(20.0)
    # 4 fC on INT, less 50 pA of leakage and offset over 2.5 us
    assert values["creep_fc"] == pytest.approx(3.875)
    assert values["gain"] == pytest.approx(1.875)
    assert values["pedestal_v"] == pytest.approx(0.41)
    assert values["xtalk"] == pytest.approx(-0.0005)
    assert values["fs_v"] == pytest.approx(0.156)
    assert values["lin_na"] == list(LINEARITY_NA)
    assert values["lin_res_pct"] == pytest.approx(list(RESIDUAL_PCT), abs=1e-9)


def test_gain_keeps_its_sign():
    figures = bench_figures()
    figures["high_adc1_v"], figures["low_adc1_v"] = 0.35, 0.5
    assert parameters(figures, LINEARITY_NA)["gain"] == pytest.approx(-1.875)


def test_offset_that_adds_to_the_photocurrent_raises_creep_less():
    figures = bench_figures()
    figures["ioffset_pa"] = 30.0
    # -(20 - 30) pA over 2.5 us adds 0.025 fC
    assert parameters(figures, LINEARITY_NA)["creep_fc"] == pytest.approx(4.025)


def test_efficiency_ignores_charge_that_does_not_scale():
    figures = bench_figures()
    for k in range(1, 5):
        figures[f"lin{k}_dint_v"] += 0.01
    assert parameters(figures, LINEARITY_NA)["eta_int"] == pytest.approx(ETA)


def test_efficiency_needs_two_currents():
    with pytest.raises(MeasureError, match="two or more"):
        parameters(bench_figures(), (50.0, 50.0, 50.0, 50.0))


def test_creep_parts_known_answer():
    parts = creep_parts(bench_figures(), ETA)
    assert parts["creep0_fc"] == pytest.approx(3.875)
    assert parts["creep1_fc"] == pytest.approx(6.0 - ETA * 2.5 - 0.125)
    assert parts["creep2_fc"] == pytest.approx(9.0 - ETA * 5.0 - 0.125)


def test_efficiency_bench_figure_known_answer():
    assert efficiency_5na(bench_figures()) == pytest.approx(0.976)


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_crosstalk_picks_the_worst_neighbour_in_either_order(order):
    figures = bench_figures()
    large, small = order
    figures[f"step{large}_v"] = 0.24 + 0.0003
    figures[f"step{small}_v"] = 0.24 - 0.0001
    figures["step4_v"] = 0.24
    assert crosstalk(figures) == pytest.approx(0.003)


@pytest.mark.parametrize("name", ["cint_pf", "lin2_dint_v", "leak_pa", "dark_dint2_v", "low_dint1_v",
                                  "pedestal_v", "step3_v", "lin4_v"])
def test_missing_figure_fails(name):
    figures = bench_figures()
    del figures[name]
    with pytest.raises(MeasureError, match=name):
        parameters(figures, LINEARITY_NA)


def test_garbled_figure_fails():
    figures = bench_figures()
    figures["leak_pa"] = "nan pA"
    with pytest.raises(MeasureError, match="leak_pa"):
        parameters(figures, LINEARITY_NA)


def test_non_positive_capacitance_fails():
    figures = bench_figures()
    figures["cint_pf"] = -2.0
    with pytest.raises(MeasureError, match="positive"):
        parameters(figures, LINEARITY_NA)


def test_unmoved_channel_fails():
    figures = bench_figures()
    figures["step2_v"] = figures["quiet2_v"]
    with pytest.raises(MeasureError, match="channel 2"):
        parameters(figures, LINEARITY_NA)


# agreement figure

def test_agreement_known_answer():
    assert agreement_pct(0.5015, 0.5, 0.15) == pytest.approx(1.0)
    assert agreement_pct(0.5, 0.5015, 0.15) == pytest.approx(1.0)
    assert agreement_pct(0.503, 0.5, 0.15) == pytest.approx(2.0)


def test_agreement_without_full_scale_fails():
    with pytest.raises(MeasureError):
        agreement_pct(0.5, 0.5, 0.0)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    values = parameters(bench_figures(), LINEARITY_NA)
    path = tmp_path / "model.params"
    write_parameters(path, "tt", values)
    written = read_parameters(path)
    assert written["corner"] == "tt"
    assert float(written["gain"]) == pytest.approx(1.875)
    assert float(written["creep_limit_na"]) == pytest.approx(2.0)
    assert [float(word) for word in written["lin_na"].split()] == list(LINEARITY_NA)
    assert len(written["lin_res_pct"].split()) == len(LINEARITY_NA)


def test_parameter_file_missing_value_fails(tmp_path):
    values = parameters(bench_figures(), LINEARITY_NA)
    del values["xtalk"]
    with pytest.raises(MeasureError, match="xtalk"):
        write_parameters(tmp_path / "model.params", "tt", values)


def test_garbled_parameter_line_fails(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("gain = 0.94\npedestal_v 0.41\n")
    with pytest.raises(MeasureError, match="line 2"):
        read_parameters(path)


# phases and decks

def test_phases_follow_the_sequencer_steps():
    text = model_bench.phase_sources(1e-6, settled=False, rst_held=False, high="1.2")
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert "6.125e-06" in lines["VCDS"] and "8.625e-06" in lines["VSH"]
    assert "6e-06" in lines["VRST"] and "2.5e-06" in lines["VCLAMP"]
    assert model_bench.adc_strobe_fall(1e-6, 1) == pytest.approx(9.625e-6)
    assert model_bench.adc_strobe_fall(1e-6, 4) == pytest.approx(12.625e-6)


def test_held_reset_never_falls():
    text = model_bench.phase_sources(1e-6, settled=False, rst_held=True, high="1.2")
    assert [line for line in text.splitlines() if line.startswith("VRST")] == ["VRST RST 0 pwl(0 1.2)"]


def test_leakage_deck_takes_the_given_netlist():
    deck = model_bench.leakage_deck("/run/header.spice", "/run/cells.spice")
    assert ".include /run/cells.spice" in deck
    assert "cells/sbdi_core.sp" not in deck and "$ROOT" not in deck


def test_bench_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_failed_simulation_fails(tmp_path):
    deck = "* broken\n.include /nonexistent/cells.spice\nv1 a 0 1\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        model_bench.run_spice(tmp_path, "broken", deck)


MODEL_PRINTOUT = """ambientreadout_model: corner tt
model_out1_v = 0.520388
benches/model_tb.sv:41: $finish called at 9001000 (1ps)
"""


def test_model_output_known_answer():
    assert model_bench.model_output(MODEL_PRINTOUT, 0) == pytest.approx(0.520388)


def test_model_output_missing_sample_fails():
    with pytest.raises(MeasureError, match="model_out1_v"):
        model_bench.model_output(MODEL_PRINTOUT.replace("model_out1_v = 0.520388\n", ""), 0)


def test_model_fatal_fails():
    text = "FATAL: model/ambientreadout.sv:80: ambientreadout_model: xtalk missing from the parameter file\n"
    with pytest.raises(MeasureError, match="xtalk missing"):
        model_bench.model_output(text + MODEL_PRINTOUT, 1)
    with pytest.raises(MeasureError, match="exit 1"):
        model_bench.model_output(MODEL_PRINTOUT, 1)


def test_missing_model_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        model_bench.run_model(tmp_path, tmp_path / "absent_model.sv", tmp_path / "model.params")
