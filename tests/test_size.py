import math

import numpy as np
import pytest

import size
from size import SizingError


# equations on known answers

def test_integration_capacitor():
    assert size.integration_capacitor(130e-9, 2.5e-6, 0.1625) == pytest.approx(2e-12, rel=1e-9)


def test_sampled_noise_capacitor():
    # kT at 300 K over (0.3 mV)^2
    assert size.sampled_noise_capacitor(300.0, 0.3e-3) == pytest.approx(46.02e-15, rel=1e-3)


def test_droop_allowed():
    # half of 0.1% of 0.16 V, referred back through a gain of 0.8
    assert size.droop_allowed(0.5, 1e-3, 0.16, 0.8) == pytest.approx(100e-6)
    assert size.droop_allowed(1.0, 1e-3, 0.16, 0.8) == pytest.approx(200e-6)
    assert size.droop_allowed(0.5, 1e-3, 0.16, 0.5) == pytest.approx(160e-6)


@pytest.mark.parametrize("share, limit, full_scale, gain", [
    (0.0, 1e-3, 0.16, 0.9), (1.5, 1e-3, 0.16, 0.9), (0.5, -1e-3, 0.16, 0.9), (0.5, 1e-3, 0.0, 0.9),
    (0.5, 1e-3, 0.16, 0.0), (0.5, 1e-3, 0.16, 1.2), (0.5, 1e-3, 0.16, float("nan"))])
def test_droop_allowed_refuses_a_garbled_budget(share, limit, full_scale, gain):
    with pytest.raises(SizingError, match="droop budget"):
        size.droop_allowed(share, limit, full_scale, gain)


def test_droop_capacitor():
    # 2 pA for 4 us on 100 fF drifts by 80 uV
    assert size.droop_capacitor(2e-12, 4e-6, 80e-6) == pytest.approx(100e-15)
    assert size.droop_capacitor(1e-12, 4e-6, 80e-6) == pytest.approx(50e-15)
    assert size.droop_capacitor(2e-12, 4e-6, 160e-6) == pytest.approx(50e-15)
    assert size.droop_capacitor(0.0, 4e-6, 80e-6) == 0.0


@pytest.mark.parametrize("leakage, hold_time, allowed, message", [
    (-2e-12, 4e-6, 80e-6, "not a current"), (float("nan"), 4e-6, 80e-6, "not a current"),
    (2e-12, 0.0, 80e-6, "must be positive"), (2e-12, 4e-6, -80e-6, "must be positive"),
    (2e-12, 4e-6, 0.0, "must be positive")])
def test_droop_capacitor_refuses_garbled_inputs(leakage, hold_time, allowed, message):
    with pytest.raises(SizingError, match=message):
        size.droop_capacitor(leakage, hold_time, allowed)


def test_series_capacitor():
    assert size.series_capacitor(50e-15, 0.01) == pytest.approx(4.95e-12, rel=1e-9)
    assert size.series_capacitor(50e-15, 0.02) == pytest.approx(2.45e-12, rel=1e-9)


@pytest.mark.parametrize("loss", [0.0, 1.0, -0.01, 1.5])
def test_series_capacitor_refuses_a_loss_outside_0_to_1(loss):
    with pytest.raises(SizingError, match="between 0 and 1"):
        size.series_capacitor(50e-15, loss)


def test_square_cap_side_and_back():
    # a 36.5 um square of 1.5 fF/um2 and 40 aF/um
    assert size.square_capacitance(36.5, 1.5e-15, 40e-18) == pytest.approx(2.00421e-12, rel=1e-5)
    side = size.square_side(2e-12, 1.5e-15, 40e-18)
    assert side == pytest.approx(36.4615, abs=1e-3)
    assert size.square_capacitance(side, 1.5e-15, 40e-18) == pytest.approx(2e-12, rel=1e-9)


def test_offset_budget():
    # 5 points of efficiency at 5 nA through 5 MOhm, three sigma
    assert size.offset_budget(0.95, 5e6, 5e-9, 3) == pytest.approx(0.41667e-3, rel=1e-4)


def test_offset_areas_meet_the_budget_with_least_area():
    input_area, load_area = size.offset_areas(1.0, 2.0, 2.0, 1.0, 4)
    assert input_area == pytest.approx(10.0)
    assert load_area == pytest.approx(10.0)

    # a load term three times the input's gets three times the area
    input_area, load_area = size.offset_areas(1.0, 1.0, 1.5, 2.0, 4)
    assert load_area / input_area == pytest.approx(3.0)
    sigma = math.sqrt((1 + 1 / 4) * (1.0 ** 2 / input_area + (2.0 * 1.5) ** 2 / load_area))
    assert sigma == pytest.approx(1.0)


def test_pelgrom_sigma():
    assert size.pelgrom_sigma(2.2e-3, 0.0, 25.0, 4.0) == pytest.approx(1.1e-3)
    assert size.pelgrom_sigma(0.0, 0.005, 25.0, 1.0) == pytest.approx(0.2e-3)


def test_degeneration_halves_gm():
    resistance = size.degeneration(4e-6)
    assert resistance == pytest.approx(250e3)
    assert size.degenerated_gm(4e-6, resistance) == pytest.approx(2e-6)


def test_loop_transconductance():
    assert size.loop_transconductance(10e-12, 2e-6, 0.15e-6, 0.8, 0.7e-6) == pytest.approx(152.38e-6, rel=1e-4)


def test_noise_current():
    assert size.noise_current(100.0, 6e-6, 50.0, 150.0) == pytest.approx(6e-6)
    assert size.noise_current(100.0, 6e-6, 50.0, 250.0) == pytest.approx(3e-6)
    with pytest.raises(SizingError, match="flicker"):
        size.noise_current(100.0, 6e-6, 150.0, 150.0)


def test_input_noise_budget():
    # 40 fA over |0.2 uS + j 0.628 uS|
    assert size.input_noise_budget(40e-15, 10e3, 10e-12, 5e6) == pytest.approx(60.66e-9, rel=1e-3)


def test_phase_margin_of_the_textbook_case():
    # C_G and go negligible: T ~ gm_a (gm + s Cc) / (s Cc s Cin) crosses where
    # w Cc = gm when Cc = gm Cin / (sqrt 2 gm_a), so the zero gives 45 deg
    gm_a, gm, c_in = 160e-6, 2e-6, 10e-12
    cc = gm * c_in / (math.sqrt(2) * gm_a)
    margin = size.phase_margin(gm_a, gm, cc, c_in, 1e-18, 1e-12)
    assert 43.5 < margin < 45.5
    assert size.phase_margin(gm_a, gm, 2 * cc, c_in, 1e-18, 1e-12) > 55


def test_compensation_for_margin_inverts_phase_margin():
    gm_a, gm, c_in, c_g, g_o = 163e-6, 2e-6, 10.5e-12, 90e-15, 1e-9
    for margin in (45.0, 60.0):
        cc = size.compensation_for_margin(margin, gm_a, gm, c_in, c_g, g_o)
        assert size.phase_margin(gm_a, gm, cc, c_in, c_g, g_o) == pytest.approx(margin, abs=0.1)
        assert size.phase_margin(gm_a, gm, 0.9 * cc, c_in, c_g, g_o) < margin


def test_headroom_width():
    # room exactly the anchor's Vsg: the anchor width
    ut, n = 0.025, 1.25
    assert size.headroom_width(0.37, 4.0, n, ut, 0.60, 0.0, 0.23) == pytest.approx(4.0)
    # one n Ut less room: e times wider
    assert size.headroom_width(0.37, 4.0, n, ut, 0.60 - n * ut, 0.0, 0.23) == pytest.approx(4.0 * math.e)
    # the drop counts once below IN and (n - 1) times in the body effect
    assert size.headroom_width(0.37, 4.0, n, ut, 0.60, 0.01, 0.23) == pytest.approx(
        4.0 * math.exp(n * 0.01 / (n * ut)))


def test_weak_inversion_gm_id():
    assert size.weak_inversion_gm_id(30.0, 0.0) == pytest.approx(30.0)
    assert size.weak_inversion_gm_id(30.0, 0.1) == pytest.approx(27.482, rel=1e-4)
    assert size.weak_inversion_gm_id(30.0, 1.0) == pytest.approx(18.541, rel=1e-4)


def test_decoupling():
    # Cd Vstart / dV: 10 pF x 52 mV / 26 mV
    assert size.decoupling(10e-12, 52e-3, 26e-3) == pytest.approx(20e-12)
    assert size.decoupling(10e-12, 26e-3, 52e-3) == pytest.approx(5e-12)
    with pytest.raises(SizingError, match="must be positive"):
        size.decoupling(10e-12, 52e-3, 0.0)


def test_vcom_move_allowed():
    # 0.5% of 130 nA x 2.5 us over 0.88 x 16.4 fF
    assert size.vcom_move_allowed(0.005, 130e-9, 2.5e-6, 0.88, 16.4e-15) == pytest.approx(0.112597, rel=1e-4)
    assert size.vcom_move_allowed(0.005, 130e-9, 2.5e-6, 0.88, 32.8e-15) == pytest.approx(0.0562985, rel=1e-4)


def test_vcom_floor_and_input_room():
    assert size.vcom_floor(0.20, 0.035, 0.31) == pytest.approx(0.545)
    assert size.input_gate_room(1.08, 0.14, 0.55) == pytest.approx(0.39)
    # a higher floor leaves the input device less room, volt for volt
    assert size.input_gate_room(1.08, 0.14, 0.60) == pytest.approx(0.34)
    with pytest.raises(SizingError, match="no room"):
        size.input_gate_room(1.08, 0.14, 0.95)


def test_wide_swing_drain():
    # d = 0.5 - (0.3 + 0.2 d), so d = 0.2 / 1.2
    assert size.wide_swing_drain(0.5, lambda source: 0.3 + 0.2 * source) == pytest.approx(0.2 / 1.2, abs=1e-9)
    assert size.wide_swing_drain(0.5, lambda source: 0.3 - 0.2 * source) == pytest.approx(0.2 / 0.8, abs=1e-9)
    with pytest.raises(SizingError, match="does not settle"):
        size.wide_swing_drain(0.5, lambda source: 0.6)
    with pytest.raises(SizingError, match="does not settle"):
        size.wide_swing_drain(0.5, lambda source: 0.3 + 2.0 * source)


def test_follower_gain():
    assert size.follower_gain(20e-6, 1e-6) == pytest.approx(20 / 21)


def test_sharing_gain_needed():
    # 128 mV from 0.1475 V through followers of 0.95
    assert size.sharing_gain_needed(0.128, 0.1475, 0.95) == pytest.approx(0.913470, rel=1e-5)
    # the full 0.16 V lies beyond any Ccds
    with pytest.raises(SizingError, match="no Ccds"):
        size.sharing_gain_needed(0.16, 0.1625, 0.95)


def test_series_capacitor_from_the_chain_gain():
    gain = size.sharing_gain_needed(0.128, 0.1475, 0.95)
    ccds = size.series_capacitor(50e-15, 1 - gain)
    assert ccds == pytest.approx(50e-15 * gain / (1 - gain))
    assert size.sharing_of(ccds, 50e-15) == pytest.approx(gain)
    assert size.sharing_of(4e-12, 50e-15) == pytest.approx(4 / 4.05)


def test_series_for_node():
    # 50 fF on the node and 10 fF more through a series capacitor into 2 pF
    assert size.series_for_node(60e-15, 50e-15, 2e-12) == pytest.approx(2e-12 * 10e-15 / 1.99e-12)
    assert size.series_for_node(40e-15, 50e-15, 2e-12) == 0.0
    with pytest.raises(SizingError, match="no series capacitor"):
        size.series_for_node(3e-12, 50e-15, 2e-12)


def test_slew_time():
    assert size.slew_time(20e-15, 0.5, 0.5e-6) == pytest.approx(20e-9)


def test_read_current():
    # a single pole from the whole step: C ln(1 / band) / (gm/ID t)
    assert size.read_current(1e-12, 25.0, 1.0, 1e-3, 250e-9, 0.0, 0.0) == pytest.approx(1.1052e-6, rel=1e-4)
    assert size.read_current(1e-12, 25.0, 1.0, 1e-3, 125e-9, 0.0, 0.0) == pytest.approx(2.2104e-6, rel=1e-4)
    # slew and other time constants take their share first
    steps = math.log(0.4 / 0.16e-3)
    expected = 1e-12 / (25.0 * ((225e-9 / steps) - 5e-9))
    assert size.read_current(1e-12, 25.0, 0.4, 0.16e-3, 250e-9, 25e-9, 5e-9) == pytest.approx(expected)
    assert expected == pytest.approx(1.6837e-6, rel=1e-4)
    with pytest.raises(SizingError, match="no time"):
        size.read_current(1e-12, 25.0, 0.4, 0.16e-3, 250e-9, 260e-9, 0.0)
    with pytest.raises(SizingError, match="no time"):
        size.read_current(1e-12, 25.0, 0.4, 0.16e-3, 250e-9, 0.0, 40e-9)


def test_thermal_voltage():
    assert size.thermal_voltage(300.0) == pytest.approx(25.852e-3, rel=1e-4)


# comparison

@pytest.mark.parametrize("cell, script, expected", [
    (1.05, 1.0, True), (0.95, 1.0, True), (1.2, 1.0, False), (0.8, 1.0, False), (1.0, 1.2, False),
    (1.0, 0.8, False),
])
def test_within_relative_both_orders(cell, script, expected):
    assert size.within(cell, script, ("rel", 0.1)) is expected


@pytest.mark.parametrize("cell, script, expected", [(32.0, 30.0, True), (30.0, 32.0, True), (40.0, 30.0, False),
                                                     (30.0, 40.0, False)])
def test_within_log_both_orders(cell, script, expected):
    assert size.within(cell, script, ("log", 0.17)) is expected


def test_within_refuses_nonpositive_and_unknown():
    assert size.within(0.0, 1.0, ("rel", 0.1)) is False
    assert size.within(1.0, -1.0, ("rel", 0.1)) is False
    with pytest.raises(SizingError, match="unknown rounding"):
        size.within(1.0, 1.0, ("abs", 0.1))


def test_count_off():
    rows = [("a", 1.0, 1.05, ("rel", 0.1), None), ("b", 1.0, 2.0, ("rel", 0.1), None),
            ("c", 2.0, 1.0, ("rel", 0.1), None)]
    assert size.count_off(rows) == 2


# cell files

CELL_TEXT = """* test cells
.subckt one A B
* label
XMin ND IN CS CS sg13_lv_pmos w=160u l=1u ng=16 $ weak inversion
XCint INT AVSS cap_cmim w=36.5u
+ l=36.5u $ 2 pF
xcx X AVSS cparasitic c=5f
.ends one
.subckt two A
XRdeg IN SI AVSS rppd w=0.5u l=21.44u b=21
.ends
"""


def test_read_cells():
    cells = size.read_cells(CELL_TEXT)
    assert size.mos_size(cells, "one", "XMin") == pytest.approx((160.0, 1.0))
    assert size.parameter(cells, "one", "xcint", "l") == pytest.approx(36.5e-6)
    assert size.parameter(cells, "ONE", "xcx", "c") == pytest.approx(5e-15)
    assert size.parameter(cells, "two", "XRdeg", "b") == 21
    assert size.device(cells, "one", "XMin")["nodes"] == ["ND", "IN", "CS", "CS"]


def test_missing_device_or_parameter_fails():
    cells = size.read_cells(CELL_TEXT)
    with pytest.raises(SizingError, match="no device XMld"):
        size.device(cells, "one", "XMld")
    with pytest.raises(SizingError, match="has no ng="):
        size.parameter(cells, "one", "XCint", "ng")


@pytest.mark.parametrize("text", ["abc", "1.2.3u", "", "u5"])
def test_garbled_value_fails(text):
    with pytest.raises(SizingError, match="not a SPICE number"):
        size.spice_value(text)


@pytest.mark.parametrize("text, value", [("36.5u", 36.5e-6), ("8p", 8e-12), ("40k", 40e3), ("1meg", 1e6),
                                         ("21", 21.0), ("2e-6", 2e-6), ("0.5U", 0.5e-6)])
def test_spice_values(text, value):
    assert size.spice_value(text) == pytest.approx(value)


def test_mirror_current():
    cells = size.read_cells(""".subckt bias
XMnb IBIAS IBIAS AVSS AVSS sg13_lv_nmos w=2u l=4u
XMntl VBPTN IBIAS AVSS AVSS sg13_lv_nmos w=8u l=4u ng=4
XMptl VBPT VBPT AVDD AVDD sg13_lv_pmos w=16u l=1u ng=4
.ends
.subckt frontend
XMtl CS VBPT AVDD AVDD sg13_lv_pmos w=24u l=1u ng=4
.ends
""")
    pairs = [("bias", "XMnb", "bias", "XMntl"), ("bias", "XMptl", "frontend", "XMtl")]
    assert size.mirror_current(cells, 1e-6, pairs) == pytest.approx(6e-6)
    assert size.mirror_current(cells, 1e-6, pairs[:1]) == pytest.approx(4e-6)


def test_mismatch_coefficients(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n"
                    ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n.param sg13g2_lv_pmos_factuo_mm  = 0.0033\n")
    values = size.mismatch_coefficients(path)
    assert values[("nmos", "delvto")] == pytest.approx(3.9e-3)
    assert values[("pmos", "factuo")] == pytest.approx(3.3e-3)
    path.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n")
    with pytest.raises(SizingError, match="no sg13g2_lv_nmos_factuo_mm"):
        size.mismatch_coefficients(path)


# sweep files

SLOPE_N = 1.25
UT = 0.025


def weak_inversion_current(kind, gate, length):
    """An exponential device: gm/ID is exactly 1/(n Ut) at every point."""
    scale = 1e-7 if kind == "n" else 4e-8
    return scale * size.SWEEP_WIDTH_UM / length * np.exp((gate - 0.3) / (SLOPE_N * UT))


def write_sweep(folder, change=None):
    gate = np.arange(0.0, size.GATE_MAX_V + size.GATE_STEP_V / 2, size.GATE_STEP_V)
    for kind in "np":
        for i, length in enumerate(size.LENGTHS_UM):
            names, columns = ["v-sweep"], [gate]
            for j in range(len(size.DRAIN_V)):
                for k in range(len(size.BULK_V)):
                    current = weak_inversion_current(kind, gate, length)
                    values = {"ids": current, "gm": current / (SLOPE_N * UT), "gds": current / 10,
                              "cgg": 1e-15 * length * size.SWEEP_WIDTH_UM + 0 * gate, "cgd": 1e-17 + 0 * gate,
                              "cgsol": 1e-16 + 0 * gate, "cgdol": 1e-16 + 0 * gate, "cjd": 1e-15 + 0 * gate,
                              "sfl": 1e-3 * current ** 2, "sid": 4e-21 * current / (SLOPE_N * UT),
                              "ige": 1e-13 * length * size.SWEEP_WIDTH_UM * gate}
                    for quantity in size.QUANTITIES:
                        names.append(size.column_name(kind, i, j, k, quantity))
                        columns.append(values[quantity] * (1 if kind == "n" else -1))
            table = np.column_stack(columns)
            lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in table]
            text = "\n".join(lines) + "\n"
            if change:
                text = change(kind, i, text)
            (folder / size.sweep_file(kind, i)).write_text(text)


def test_read_sweep_and_look_up(tmp_path):
    write_sweep(tmp_path)
    tables = size.read_sweep(tmp_path)
    assert tables["p"]["ID"].shape == (len(size.LENGTHS_UM), 241, len(size.DRAIN_V), len(size.BULK_V))
    assert np.all(tables["p"]["ID"] > 0)

    pmos = size.Transistor(tables["p"], tmp_path, "p", 300.0)
    density = 4e-8 / 0.5 * np.exp((0.25 - 0.3) / (SLOPE_N * UT))
    assert pmos.value("GM_ID", density, 0.5, 0.1) == pytest.approx(1 / (SLOPE_N * UT), rel=1e-3)
    assert pmos.gate_voltage(density, 0.5, 0.1) == pytest.approx(0.25, abs=1e-3)
    point = pmos.operating_point(130e-9, 32.0, 0.5, 0.1)
    assert point["gm"] == pytest.approx(130e-9 / (SLOPE_N * UT), rel=1e-3)
    assert point["gm"] / point["gds"] == pytest.approx(10.0 / (SLOPE_N * UT), rel=1e-3)
    assert point["cgg"] == pytest.approx(1e-15 * 0.5 * 32 + 2e-16 * 32 / size.SWEEP_WIDTH_UM, rel=1e-3)

    # gate current of a 4/0.5 device at 0.25 V: 1e-13 A per um2 and volt, whatever its sign in the file
    assert pmos.value("IG_W", density, 0.5, 0.1) * 4.0 == pytest.approx(1e-13 * 0.5 * 4.0 * 0.25, rel=1e-3)


def test_missing_sweep_file_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / size.sweep_file("p", 3)).unlink()
    with pytest.raises(SizingError, match="does not exist"):
        size.read_sweep(tmp_path)


def last_column_nan(text):
    lines = text.splitlines()
    return "\n".join([lines[0]] + [line.rsplit(" ", 1)[0] + " nan" for line in lines[1:]]) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda kind, i, text: text.replace("e-", "x-", 1) if (kind, i) == ("n", 2) else text, "not a number"),
    (lambda kind, i, text: "\n".join(text.splitlines()[:-5]) if (kind, i) == ("p", 0) else text, "gate sweep"),
    (lambda kind, i, text: text.replace("[sfl]", "[xyz]") if (kind, i) == ("n", 0) else text, "no column"),
    (lambda kind, i, text: last_column_nan(text) if (kind, i) == ("p", 1) else text, "not finite"),
    (lambda kind, i, text: text.splitlines()[0] + "\n" if (kind, i) == ("n", 5) else text, "fewer than two"),
    (lambda kind, i, text: "\n".join(line + " 1.0" if n else line for n, line in enumerate(text.splitlines()))
     if (kind, i) == ("n", 1) else text, "do not match"),
])
def test_garbled_sweep_fails(tmp_path, change, message):
    write_sweep(tmp_path, change)
    with pytest.raises(SizingError, match=message):
        size.read_sweep(tmp_path)


def test_flat_current_fails(tmp_path):
    def flat(kind, i, text):
        if (kind, i) != ("p", 2):
            return text
        lines = text.splitlines()
        names = lines[0].split()
        column = names.index(size.column_name("p", 2, 0, 0, "ids"))
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[column] = "1.0e-06"
        return "\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n"

    write_sweep(tmp_path, flat)
    with pytest.raises(SizingError, match="does not rise"):
        size.read_sweep(tmp_path)


def test_cap_coefficients():
    area, edge = 1.5e-15, 40e-18
    values = {"cap0_f": size.square_capacitance(10.0, area, edge), "cap1_f": size.square_capacitance(40.0, area, edge)}
    assert size.cap_coefficients(values) == pytest.approx((area, edge))
    values["cap1_f"] = values["cap0_f"]
    with pytest.raises(SizingError, match="not physical"):
        size.cap_coefficients(values)


def test_sweep_deck_holds_every_saved_vector():
    deck = size.sweep_deck("/h.spice", "/n.spice", [(0.5, 21.44, 21)])
    assert ".include /h.spice" in deck and ".include /n.spice" in deck
    assert "set num_threads=1" in deck
    assert deck.count("sg13_lv_nmos w=") == len(size.LENGTHS_UM) * len(size.DRAIN_V) * len(size.BULK_V)
    for kind in "np":
        for i in range(len(size.LENGTHS_UM)):
            assert f"wrdata {size.sweep_file(kind, i)} " in deck
    assert "rppd w=0.5u l=21.44u b=21" in deck


CORNERS = """kit = "ihp-sg13g2"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"
cap = "wcs"
"""


def test_corner_settings(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text(CORNERS)
    assert size.corner_settings(path, "slow_cold") == {"process": "ss", "res": "wcs", "cap": "wcs", "temp": 0.0,
                                                        "vdd": 1.08}
    assert size.corner_settings(path, "tt")["res"] == "typ"
    with pytest.raises(SizingError, match="no corner fast_hot"):
        size.corner_settings(path, "fast_hot")
    path.write_text(CORNERS.replace("temp = 0\n", ""))
    with pytest.raises(SizingError, match="lacks"):
        size.corner_settings(path, "slow_cold")
    with pytest.raises(SizingError, match="does not exist"):
        size.corner_settings(tmp_path / "none.toml", "tt")


def test_project_corners():
    assert size.corner_settings(size.CORNER_FILE, "fast_hot") == {"process": "ff", "res": "bcs", "cap": "bcs",
                                                                   "temp": 70.0, "vdd": 1.32}


def test_corner_header(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text(CORNERS)
    header = size.corner_header("/models", "slow_cold", size.corner_settings(path, "slow_cold"))
    lines = header.splitlines()
    assert ".lib /models/cornerMOSlv.lib mos_ss" in lines
    assert ".lib /models/cornerRES.lib res_wcs" in lines
    assert ".lib /models/cornerCAP.lib cap_wcs" in lines
    assert ".temp 0" in lines and ".param vdd=1.08" in lines


def test_density_at_gate_and_junction(tmp_path):
    write_sweep(tmp_path)
    pmos = size.Transistor(size.read_sweep(tmp_path)["p"], tmp_path, "p", 300.0)
    density = 4e-8 / 0.5 * np.exp((0.25 - 0.3) / (SLOPE_N * UT))
    assert pmos.density_at_gate(0.25, 0.5, 0.1) == pytest.approx(density, rel=1e-3)
    # 30 mV more, on the sweep's grid: exp(0.03 / (n Ut)) more current
    assert pmos.density_at_gate(0.28, 0.5, 0.1) == pytest.approx(density * math.exp(0.03 / (SLOPE_N * UT)), rel=1e-3)
    assert pmos.gate_voltage(density, 0.5, 0.1, bulk=0.05) == pytest.approx(0.25, abs=1e-3)
    assert pmos.junction(2.0, 0.5, 0.1) == pytest.approx(2.0 * 1e-15 / size.SWEEP_WIDTH_UM)
    with pytest.raises(SizingError, match="outside the sweep"):
        pmos.density_at_gate(1.5, 0.5, 0.1)


def test_main_fails_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert size.main() == 1
    assert "is not set" in capsys.readouterr().err
