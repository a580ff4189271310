import pytest

import core_caps
from core_caps import CapsError, figures

PORTS = "AVDD AVSS IN1 IN2 IN3 IN4 VCOM GA1 GA2 GA3 GA4 G1 G2 G3 G4 INT1 INT2 INT3 INT4 RSTA"


def netlist(*lines, ports=PORTS):
    body = "\n".join(lines)
    return f"* extracted\n.subckt sbdi_core {ports}\nX0 INT1 AVSS cap_cmim l=36.5u w=36.5u\n{body}\n.ends\n"


def read(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


BALANCED = [
    "Cw0 G1 AVSS 4f", "Cw1 G2 AVSS 4f", "Cw2 G3 AVSS 4f", "Cw3 G4 AVSS 4f",
    "Cw4 IN1 G1 2e-15", "Cw5 G2 IN2 2e-15", "Cw6 G3 IN3 2e-15", "Cw7 G4 IN4 2e-15",
]


# known answers

def test_sums_every_capacitor_on_g():
    values = read(figures(netlist(*BALANCED, "Cw8 G1 xch1_d 1.5f")))
    assert values["g1_ff"] == pytest.approx(7.5)
    assert values["g2_ff"] == pytest.approx(6.0)
    assert values["g_excess_ff"] == pytest.approx(-4.0)


def test_ga_counts_with_g():
    values = read(figures(netlist(*BALANCED, "Cw8 GA2 AVSS 3f", "Cw9 xch2_nd GA2 1f")))
    assert values["g2_ff"] == pytest.approx(10.0)
    assert values["g1_ff"] == pytest.approx(6.0)


def test_capacitance_between_g_and_ga_is_not_a_load():
    values = read(figures(netlist(*BALANCED, "Cw8 G3 GA3 5f", "Cw9 GA3 G3 2f")))
    assert values["g3_ff"] == pytest.approx(6.0)


def test_excess_above_the_schematic_load_is_positive():
    values = read(figures(netlist(*BALANCED, "Cw8 G3 AVSS 14f")))
    assert values["g_excess_ff"] == pytest.approx(10.0)


def test_rsta_to_in_in_either_node_order():
    values = read(figures(netlist(*BALANCED, "Cw8 RSTA IN2 0.05f", "Cw9 IN2 RSTA 0.02f", "Cw10 RSTA INT2 3f")))
    assert values["rsta_in2_ff"] == pytest.approx(0.07)
    assert values["rsta_in1_ff"] == 0
    assert values["rsta_in_ff"] == pytest.approx(0.07)


def test_no_rsta_coupling_reads_zero():
    assert read(figures(netlist(*BALANCED)))["rsta_in_ff"] == 0


def test_continuation_lines_and_units():
    values = read(figures(netlist(*BALANCED, "Cw8 G4\n+ AVDD 0.002p")))
    assert values["g4_ff"] == pytest.approx(8.0)


# worst channel, in both orders

@pytest.mark.parametrize("heavy, light", [("G1", "G4"), ("G4", "G1")])
def test_worst_g_is_the_heaviest_channel(heavy, light):
    values = read(figures(netlist(*BALANCED, f"Cw8 {heavy} AVSS 12f", f"Cw9 {light} AVSS 1f")))
    assert values["g_excess_ff"] == pytest.approx(8.0)


@pytest.mark.parametrize("first, second", [("IN1", "IN4"), ("IN4", "IN1")])
def test_worst_rsta_coupling(first, second):
    values = read(figures(netlist(*BALANCED, f"Cw8 RSTA {first} 0.3f", f"Cw9 RSTA {second} 0.01f")))
    assert values["rsta_in_ff"] == pytest.approx(0.3)


def test_light_channel_far_below_wins_over_a_small_excess():
    lines = ["Cw0 G1 AVSS 11f", "Cw1 G2 AVSS 0.5f", "Cw2 G3 AVSS 10f", "Cw3 G4 AVSS 10f"]
    assert read(figures(netlist(*lines)))["g_excess_ff"] == pytest.approx(-9.5)


# missing or garbled input

def test_missing_file_fails(tmp_path, capsys):
    assert core_caps.main(["core_caps.py", str(tmp_path / "none.spice")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_empty_file_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("\n")
    assert core_caps.main(["core_caps.py", str(path)]) == 1


def test_file_gives_figures(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text(netlist(*BALANCED))
    assert core_caps.main(["core_caps.py", str(path)]) == 0
    assert "g_excess_ff = -4" in capsys.readouterr().out


def test_other_cell_only_fails():
    with pytest.raises(CapsError, match="no .subckt"):
        figures(netlist(*BALANCED).replace("sbdi_core", "frontend"))


def test_garbled_value_fails():
    with pytest.raises(CapsError, match="not a capacitance"):
        figures(netlist(*BALANCED, "Cw8 G1 AVSS lots"))


def test_short_capacitor_line_fails():
    with pytest.raises(CapsError, match="too short"):
        figures(netlist(*BALANCED, "Cw8 G1"))


def test_missing_port_fails():
    with pytest.raises(CapsError, match="no port RSTA"):
        figures(netlist(*BALANCED, ports=PORTS.replace(" RSTA", "")))


def test_missing_ga_port_fails():
    with pytest.raises(CapsError, match="no port GA4"):
        figures(netlist(*BALANCED, ports=PORTS.replace(" GA4", "")))


def test_schematic_without_wiring_fails():
    with pytest.raises(CapsError, match="not extracted"):
        figures(netlist())


def test_channel_without_wiring_fails():
    with pytest.raises(CapsError, match="G3 has no wiring"):
        figures(netlist(*[line for line in BALANCED if "G3" not in line]))
