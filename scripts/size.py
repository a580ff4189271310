#!/usr/bin/env python3
"""Main device sizes from the specification's figures and the kit's devices, against the sizes in cells/."""

import math
import os
import pickle
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# specification
FULL_SCALE_A = 130e-9
LOW_CURRENT_A = 5e-9
WINDOW_S = 2.5e-6
DETECTOR_F = 10e-12
SHUNT_OHM = 5e6
NOISE_LIMIT_A = 40e-15
NOISE_FREQUENCY_HZ = 10e3
EFFICIENCY_LIMIT = 0.95
OVERLOAD_LIMIT = 0.005
SETTLE_TIME_S = 250e-9
SETTLE_BAND = 1e-3
ADC_F = 1e-12

# plan, section "Budgets"
INT_FULL_SCALE_V = 0.1625
LOOP_SETTLE_S = 0.7e-6
MARGIN_FACTOR = 0.8
MARGIN_LIMIT_DEG = 45.0
PASSED_TO_INT = 0.88
REFERENCE_UNITS = 4
OFFSET_SIGMAS = 3.0

# plan, section "Operating point at slow_cold": kit DC point of a 4/0.5 injection PMOS
ANCHOR_VSG_V = 0.37
ANCHOR_WIDTH_UM = 4.0
ANCHOR_SLOPE_N = 1.26
SLOW_COLD_VCOM_V = 0.55
SLOW_COLD_K = 273.15
SLOW_COLD_LOAD_DRAIN_V = 0.13
CASCODE_SATURATION_UT = 3.0

# plan, section "Settled from the first frame": the loop's aim at typical, with room for the corners
MARGIN_AIM_DEG = 60.0

# targets that the plan leaves to the design
HOLD_NOISE_V = 0.3e-3
CHARGE_SHARING_LOSS = 0.01
WEAK_INVERSION_IC = 0.1
G_WIRE_F = 10e-15
IN_SUBSTRATE_F = 16.4e-15

# device sweep
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 4.0, 8.0)
DRAIN_V = (0.05, 0.1, 0.2, 0.4, 0.6)
BULK_V = (0.0, 0.1)
GATE_STEP_V = 0.005
GATE_MAX_V = 1.2
SWEEP_WIDTH_UM = 5.0
QUANTITIES = {"ids": "ID", "gm": "GM", "gds": "GDS", "cgg": "CGG", "cgd": "CGD", "cgsol": "CGSOL", "cgdol": "CGDOL",
              "cjd": "CJD", "sfl": "SFL", "sid": "STH"}
CAP_SIDES_UM = (10.0, 40.0)
CAP_FREQUENCY_HZ = 1e6
RESISTOR_PROBE_V = 0.05

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)


class SizingError(Exception):
    pass


# cell files

def spice_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise SizingError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def read_cells(text):
    """Instances of each .subckt as {cell: {device: {"model": ..., "params": {...}}}}, names in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = {}
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            cells[current][keyword] = {"model": plain[-1].lower(), "nodes": plain[:-1], "params": params}
    return cells


def device(cells, cell, name):
    try:
        return cells[cell.lower()][name.lower()]
    except KeyError:
        raise SizingError(f"no device {name} in cell {cell}") from None


def parameter(cells, cell, name, key):
    params = device(cells, cell, name)["params"]
    if key not in params:
        raise SizingError(f"{cell} {name} has no {key}=")
    return spice_value(params[key])


def mos_size(cells, cell, name):
    """Width and length in um of a MOS instance."""
    return parameter(cells, cell, name, "w") * 1e6, parameter(cells, cell, name, "l") * 1e6


def load_cells(names):
    cells = {}
    for name in names:
        path = ROOT / "cells" / f"{name}.sp"
        if not path.is_file():
            raise SizingError(f"{path} does not exist")
        cells.update(read_cells(path.read_text()))
    return cells


def mismatch_coefficients(path):
    """Pelgrom coefficients of the lv devices from the kit's mismatch parameters, V um and 1 um."""
    text = Path(path).read_text()
    values = {}
    for kind in ("nmos", "pmos"):
        for key in ("delvto", "factuo"):
            match = re.search(rf"\.param\s+sg13g2_lv_{kind}_{key}_mm\s*=\s*([0-9.eE+-]+)", text)
            if not match:
                raise SizingError(f"{path} has no sg13g2_lv_{kind}_{key}_mm")
            values[(kind, key)] = float(match.group(1))
    return values


# device sweep

def column_name(kind, i, j, k, quantity):
    return f"@n.xm{kind}_{i}_{j}_{k}.nsg13_lv_{kind}mos[{quantity}]"


def sweep_deck(header, netlist, resistors):
    """Gate sweep of lv NMOS and PMOS over length, drain and bulk bias, then two cap_cmim and the given rppd."""
    lines = ["* sizing sweep of the kit's lv devices", f".include {header}", f".include {netlist}", "vgate gate 0 0",
             "egn gn 0 gate 0 1", "egp gp 0 gate 0 -1"]
    saves = []
    for kind, sign, gate in (("n", 1, "gn"), ("p", -1, "gp")):
        for i, length in enumerate(LENGTHS_UM):
            for j, drain in enumerate(DRAIN_V):
                for k, bulk in enumerate(BULK_V):
                    tag = f"{kind}_{i}_{j}_{k}"
                    lines.append(f"vd{tag} d{tag} 0 {sign * drain:g}")
                    lines.append(f"vb{tag} b{tag} 0 {-sign * bulk:g}")
                    lines.append(f"xm{tag} d{tag} {gate} 0 b{tag} sg13_lv_{kind}mos w={SWEEP_WIDTH_UM:g}u l={length:g}u")
                    saves += [column_name(kind, i, j, k, quantity) for quantity in QUANTITIES]

    # capacitors
    for index, side in enumerate(CAP_SIDES_UM):
        lines.append(f"vcap{index} cap{index} 0 dc 0 ac 1")
        lines.append(f"xcap{index} cap{index} 0 cap_cmim w={side:g}u l={side:g}u")

    # resistors, one probe each
    for index, (width, length, bends) in enumerate(resistors):
        lines.append(f"vres{index} res{index} 0 {RESISTOR_PROBE_V:g}")
        lines.append(f"xres{index} res{index} 0 0 rppd w={width:g}u l={length:g}u b={bends:d}")

    measures = []
    for index in range(len(CAP_SIDES_UM)):
        measures += [f"let cap{index}_f = abs(imag(i(vcap{index})))/(2*pi*{CAP_FREQUENCY_HZ:g})",
                     f'echo "cap{index}_f = $&cap{index}_f"']
    resistor_lines = []
    for index in range(len(resistors)):
        resistor_lines += [f"let res{index}_ohm = -{RESISTOR_PROBE_V:g}/i(vres{index})",
                           f'echo "res{index}_ohm = $&res{index}_ohm"']
    # ngspice refuses a save or wrdata line with too many vectors, so one of each a length
    groups = [(kind, i) for kind in "np" for i in range(len(LENGTHS_UM))]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += ["save " + " ".join(name for name in saves if f".xm{kind}_{i}_" in name) for kind, i in groups]
    lines.append(f"dc vgate 0 {GATE_MAX_V:g} {GATE_STEP_V:g}")
    lines += [f"wrdata {sweep_file(kind, i)} " + " ".join(name for name in saves if f".xm{kind}_{i}_" in name)
              for kind, i in groups]
    lines += ["save all", f"ac lin 1 {CAP_FREQUENCY_HZ:g} {CAP_FREQUENCY_HZ:g}"]
    lines += measures
    lines += ["op"] + resistor_lines + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_file(kind, length_index):
    return f"sweep_{kind}{length_index}.txt"


def read_wrdata(path):
    """Columns of one wrdata file by lower-case name, the gate sweep first."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} does not exist")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise SizingError(f"{path} holds fewer than two data rows")
    names = lines[0].split()
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise SizingError(f"{path}: a field is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise SizingError(f"{path}: rows do not match the {len(names)} names of its header")
    if not np.all(np.isfinite(table)):
        raise SizingError(f"{path} holds a value that is not finite")

    expected = np.arange(0.0, GATE_MAX_V + GATE_STEP_V / 2, GATE_STEP_V)
    if table.shape[0] != expected.size or not np.allclose(table[:, 0], expected, atol=1e-9):
        raise SizingError(f"{path}: the gate sweep does not run from 0 to {GATE_MAX_V:g} V in {GATE_STEP_V:g} V steps")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def read_sweep(folder):
    """Tables of each device kind as arrays over (length, gate, drain, bulk), magnitudes, from the wrdata files."""
    columns = {}
    for kind in "np":
        for i in range(len(LENGTHS_UM)):
            columns.update(read_wrdata(Path(folder) / sweep_file(kind, i)))
    gate = np.arange(0.0, GATE_MAX_V + GATE_STEP_V / 2, GATE_STEP_V)

    tables = {}
    for kind in ("n", "p"):
        data = {}
        for quantity, key in QUANTITIES.items():
            array = np.zeros((len(LENGTHS_UM), gate.size, len(DRAIN_V), len(BULK_V)))
            for i in range(len(LENGTHS_UM)):
                for j in range(len(DRAIN_V)):
                    for k in range(len(BULK_V)):
                        name = column_name(kind, i, j, k, quantity)
                        if name not in columns:
                            raise SizingError(f"the sweep in {folder} has no column {name}")
                        array[i, :, j, k] = np.abs(columns[name])
            data[key] = array
        current = data["ID"]
        if np.any(np.diff(current, axis=1) <= 0):
            raise SizingError(f"the sweep in {folder}: the {kind}MOS drain current does not rise with the gate voltage")
        data.update(L=np.array(LENGTHS_UM), VGS=gate.copy(), VDS=np.array(DRAIN_V), VSB=np.array(BULK_V),
                    W=SWEEP_WIDTH_UM)
        tables[kind] = data
    return tables


class Transistor:
    """gm/ID look-ups of one device kind at one corner, through pygmid's Lookup on the sweep's tables.

    pygmid reads its tables from a pickle of the starter kit's layout (arrays over
    L, VGS, VDS and VSB), which the sweep writes; its own sweep drives Spectre
    only, so ngspice makes the tables here.
    """

    def __init__(self, table, folder, kind, temperature_k):
        from pygmid import Lookup

        data = dict(table, TEMP=np.array(temperature_k))
        path = Path(folder) / f"lookup_{kind}.pkl"
        with open(path, "wb") as handle:
            pickle.dump(data, handle)
        self.lookup = Lookup(str(path))
        self.kind = kind

    def value(self, name, density, length, drain):
        """A ratio such as GM_ID or CGG_W at a current density (A/um)."""
        result = np.asarray(self.lookup.look_up(name, ID_W=density, L=length, VDS=drain, VSB=0.0), dtype=float)
        if result.size != 1 or not np.isfinite(result):
            raise SizingError(f"{self.kind}MOS {name} at {density:g} A/um, L {length:g} um is outside the sweep")
        return float(result)

    def gate_voltage(self, density, length, drain):
        result = np.asarray(self.lookup.look_upVGS(ID_W=density, L=length, VDS=drain, VSB=0.0), dtype=float)
        if result.size != 1 or not np.isfinite(result):
            raise SizingError(f"{self.kind}MOS gate voltage at {density:g} A/um is outside the sweep")
        return float(result)

    def peak_gm_id(self, length, drain):
        return float(np.max(self.lookup.look_up("GM_ID", VGS=self.lookup["VGS"], L=length, VDS=drain, VSB=0.0)))

    def density_at(self, gm_id, length, drain):
        result = np.asarray(self.lookup.look_up("ID_W", GM_ID=gm_id, L=length, VDS=drain, VSB=0.0), dtype=float)
        if result.size != 1 or not np.isfinite(result):
            raise SizingError(f"{self.kind}MOS gm/ID of {gm_id:g} is outside the sweep")
        return float(result)

    def operating_point(self, current, width, length, drain):
        """gm, gds, gate and drain capacitances and noise densities of a device of given W/L at a current."""
        density = current / width
        point = {"gm_id": self.value("GM_ID", density, length, drain)}
        point["gm"] = point["gm_id"] * current
        point["gds"] = point["gm"] / self.value("GM_GDS", density, length, drain)
        for key in ("CGG", "CGD", "CGSOL", "CGDOL", "CJD", "SFL", "STH"):
            point[key.lower()] = self.value(f"{key}_W", density, length, drain) * width

        # PSP gives the overlaps apart from the intrinsic capacitances
        point["cgg"] += point["cgsol"] + point["cgdol"]
        point["cgd"] += point["cgdol"]
        point["vgs"] = self.gate_voltage(density, length, drain)
        return point


# equations

def thermal_voltage(temperature_k):
    return BOLTZMANN * temperature_k / CHARGE


def integration_capacitor(full_scale, window, swing):
    """Charge of full scale over the window on the integrator's swing, C = I T / V (plan, "Transfer")."""
    return full_scale * window / swing


def sampled_noise_capacitor(temperature_k, noise_rms):
    """Total capacitance for a sampled kT/C noise, C = kT / v^2."""
    return BOLTZMANN * temperature_k / noise_rms ** 2


def series_capacitor(load, loss):
    """Coupling capacitor whose charge sharing with a load costs a given share of the gain.

    Gain Cs / (Cs + CL) = 1 - loss, so Cs = CL (1 - loss) / loss.
    """
    if not 0 < loss < 1:
        raise SizingError(f"charge-sharing loss {loss:g} must lie between 0 and 1")
    return load * (1 - loss) / loss


def square_side(capacitance, area_f, perimeter_f):
    """Side s of a square cap_cmim, area_f s^2 + 4 perimeter_f s = C (s in um)."""
    return (-4 * perimeter_f + math.sqrt(16 * perimeter_f ** 2 + 4 * area_f * capacitance)) / (2 * area_f)


def square_capacitance(side, area_f, perimeter_f):
    return area_f * side ** 2 + 4 * perimeter_f * side


def offset_budget(efficiency_limit, shunt, low_current, sigmas):
    """Random offset sigma whose spread keeps efficiency above its limit.

    An offset Vos drives Vos / Rsh through the shunt, so efficiency moves by
    Vos / (Rsh I) (the plan's "Budgets", 1% for each 0.25 mV at 5 nA).
    """
    return (1 - efficiency_limit) * shunt * low_current / sigmas


def offset_areas(sigma, input_avt, load_avt, gm_ratio, units):
    """Gate areas (um2) of input and mirror load that meet an offset sigma with least total area.

    The channel's own input and load add to a reference of `units` of each
    (Wu and Hsieh, section 2.2, eq. 18, with the load referred by gm5/gm2):
    sigma^2 = (1 + 1/units) (Ain^2/WLin + (gm_ld/gm_in)^2 Ald^2/WLld). The least
    total area puts WL in proportion to each term's coefficient.
    """
    budget = sigma ** 2 / (1 + 1 / units)
    input_term = input_avt
    load_term = gm_ratio * load_avt
    total = input_term + load_term
    return input_term * total / budget, load_term * total / budget


def pelgrom_sigma(avt, abeta, gm_id, area):
    """Offset sigma of one device from threshold and current-factor mismatch.

    Pelgrom, Duinmaijer and Welbers, "Matching properties of MOS transistors":
    sigma^2 = (A_VT^2 + (A_beta / (gm/ID))^2) / WL.
    """
    return math.sqrt((avt ** 2 + (abeta / gm_id) ** 2) / area)


def degenerated_gm(gm, resistance):
    return gm / (1 + gm * resistance)


def degeneration(gm_full_scale):
    """Source resistor that halves the injection device's gm at full scale, gm R = 1."""
    return 1 / gm_full_scale


def loop_transconductance(input_f, gm_full_scale, gm_low, margin_factor, settle_time):
    """Amplifier gm for the loop's margin at full scale with Cc settling fast enough at 5 nA.

    45 deg needs Cc >= k gm(130 nA) Cin / gm_a and settling Cc / gm(5 nA) <= t
    (plan, "Budgets"), so gm_a >= k Cin gm(130 nA) / (t gm(5 nA)).
    """
    return margin_factor * input_f * gm_full_scale / (settle_time * gm_low)


def noise_current(thermal_sq, current, flicker_sq, budget_sq):
    """Amplifier current at which thermal noise (falling as 1/I) fits beside the flicker noise."""
    room = budget_sq - flicker_sq
    if room <= 0:
        raise SizingError("flicker noise alone exceeds the noise budget")
    return thermal_sq * current / room


def input_noise_budget(limit, frequency, input_f, shunt):
    """Input voltage noise that the specification's current noise allows, e = i / |1/Rsh + j w Cin|."""
    admittance = math.hypot(1 / shunt, 2 * math.pi * frequency * input_f)
    return limit / admittance


def loop_gain(frequency, gm_amplifier, gm_injection, compensation, input_f, gate_f, output_g):
    """Injection loop broken at G (Miller-compensated two-node loop).

    T(s) = (gm_a - s Cc)(gm + s Cc) / ((s (Cin + Cc) + gm)(s (CG + Cc) + go)):
    the amplifier drives G, the injection device returns G to IN, and Cc joins them.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return ((gm_amplifier - s * compensation) * (gm_injection + s * compensation)
            / ((s * (input_f + compensation) + gm_injection) * (s * (gate_f + compensation) + output_g)))


def phase_margin(gm_amplifier, gm_injection, compensation, input_f, gate_f, output_g):
    frequency = np.logspace(2, 11, 9001)
    gain = loop_gain(frequency, gm_amplifier, gm_injection, compensation, input_f, gate_f, output_g)
    magnitude = np.abs(gain)
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] <= 1 or below.size == 0:
        raise SizingError("the loop gain does not cross unity in the swept range")
    k = below[0]
    return 180 + float(np.degrees(np.angle(gain[k])))


def compensation_for_margin(margin, gm_amplifier, gm_injection, input_f, gate_f, output_g):
    """Least Cc (bisection over 1 fF to 10 pF) that gives the loop its phase margin."""
    low, high = 1e-15, 10e-12
    if phase_margin(gm_amplifier, gm_injection, high, input_f, gate_f, output_g) < margin:
        raise SizingError(f"no Cc up to 10 pF reaches {margin:g} deg")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if phase_margin(gm_amplifier, gm_injection, middle, input_f, gate_f, output_g) >= margin:
            high = middle
        else:
            low = middle
    return high


def headroom_width(anchor_vsg, anchor_width, slope_n, ut, vcom, drop, gate_min):
    """Injection width whose Vsg at full scale leaves G its room, in weak inversion.

    Vsg(W) = Vsg0 - n Ut ln(W / W0) + (n - 1) I Rdeg (well on IN, source below it),
    and G = VCOM - I Rdeg - Vsg >= Gmin.
    """
    excess = anchor_vsg + (slope_n - 1) * drop - (vcom - drop - gate_min)
    return anchor_width * math.exp(excess / (slope_n * ut))


def weak_inversion_gm_id(peak, inversion):
    """gm/ID at an inversion coefficient IC, from its weak-inversion peak.

    Jespers and Murmann, "Systematic Design of Analog CMOS Circuits Using
    Pre-Computed Transistor Characteristics", the basic EKV model:
    gm n Ut / ID = 2 / (1 + sqrt(1 + 4 IC)).
    """
    return peak * 2 / (1 + math.sqrt(1 + 4 * inversion))


def decoupling(detector_f, start_v, allowed_v):
    """VCOM decoupling such that an input emptied by start_v moves VCOM by at most allowed_v.

    VCOM follows through the detector by Cd / (Cd + Cdec).
    """
    return max(0.0, detector_f * (start_v / allowed_v - 1))


def settling_current(load_f, gm_id, band, settle_time):
    """Follower current that settles its load to a band in time, single pole.

    t = (C / gm) ln(1 / band) with gm = I (gm/ID).
    """
    return load_f * math.log(1 / band) / (gm_id * settle_time)


# comparison

def within(cell_value, script_value, rounding):
    """Whether a cell's size matches the script's within a rounding ("rel", x) or ("log", x)."""
    kind, amount = rounding
    if not (cell_value > 0 and script_value > 0):
        return False
    if kind == "rel":
        return abs(cell_value - script_value) <= amount * script_value
    if kind == "log":
        return abs(math.log(cell_value / script_value)) <= amount
    raise SizingError(f"unknown rounding {kind!r}")


def count_off(sizes):
    return sum(0 if within(cell, script, rounding) else 1 for _, script, cell, rounding, _ in sizes)


# runs

def run_sweep(folder, header, netlist, resistors):
    folder = Path(folder)
    deck = folder / "sweep.sp"
    deck.write_text(sweep_deck(header, netlist, resistors))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / "sweep.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SizingError(f"ngspice exited {result.returncode}, see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|too many|no such vector|unknown", line, re.IGNORECASE)
              and "no error" not in line.lower()]
    if errors:
        raise SizingError(f"{errors[0].strip()} (see {log})")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1).lower()] = match.group(2)
    values = {}
    names = [f"cap{index}_f" for index in range(len(CAP_SIDES_UM))]
    names += [f"res{index}_ohm" for index in range(len(resistors))]
    for name in names:
        try:
            values[name] = float(figures[name])
        except (KeyError, ValueError):
            raise SizingError(f"the sweep printed no number for {name} (see {log})") from None
        if not values[name] > 0:
            raise SizingError(f"the sweep's {name} is {values[name]:g}, not positive")
    return read_sweep(folder), values


def cap_coefficients(values):
    """Area (F/um2) and edge (F/um) coefficients of cap_cmim from two squares."""
    (small, large), (c_small, c_large) = CAP_SIDES_UM, (values["cap0_f"], values["cap1_f"])
    matrix = np.array([[small ** 2, 4 * small], [large ** 2, 4 * large]])
    area, edge = np.linalg.solve(matrix, np.array([c_small, c_large]))
    if not (area > 0 and edge >= 0):
        raise SizingError(f"cap_cmim coefficients {area:g} F/um2 and {edge:g} F/um are not physical")
    return float(area), float(edge)


def sizes(cells, nmos, pmos, cap_area, cap_edge, resistances, mismatch, temperature_k):
    """Each main size as (name, script value, cell value, rounding, printed unit scale and suffix).

    Roundings: Cint to 1% (the specification names 2 pF), the other capacitors,
    the gate areas, the degeneration and the currents to 10%, and the injection
    width to 5 mV of its subthreshold Vsg (17% of width).
    """
    rows = []

    def cap_of(cell, name):
        return square_capacitance(parameter(cells, cell, name, "w") * 1e6, cap_area, cap_edge)

    # integrator
    cint = integration_capacitor(FULL_SCALE_A, WINDOW_S, INT_FULL_SCALE_V)
    rows.append(("cint", cint, cap_of("frontend", "XCint"), ("rel", 0.01), (1e12, "pf")))

    # hold and series capacitor of the CDS stage
    shifter_w, shifter_l = mos_size(cells, "outstage", "xmpls")
    shifter = pmos.operating_point(parameter_current(cells, "shifter"), shifter_w, shifter_l, 0.4)
    follow = shifter["gm"] / (shifter["gm"] + shifter["gds"])
    shifter_load = shifter["cgd"] + (1 - follow) * (shifter["cgg"] - shifter["cgd"])
    hold_total = sampled_noise_capacitor(temperature_k, HOLD_NOISE_V)
    hold = hold_total - parameter(cells, "cds", "xch", "c") - shifter_load
    rows.append(("hold", hold, cap_of("cds", "xchold"), ("rel", 0.1), (1e15, "ff")))
    x_and_h = hold_total + parameter(cells, "cds", "xcx", "c")
    ccds = series_capacitor(x_and_h, CHARGE_SHARING_LOSS)
    rows.append(("ccds", ccds, cap_of("cds", "xccds"), ("rel", 0.1), (1e12, "pf")))

    # input pair and mirror load areas from the offset budget
    input_w, input_l = mos_size(cells, "frontend", "XMin")
    load_w, load_l = mos_size(cells, "frontend", "XMld")
    tail = parameter_current(cells, "tail")
    amp_in = pmos.operating_point(tail, input_w, input_l, 0.13)
    amp_load = nmos.operating_point(tail, load_w, load_l, 0.1)
    gm_ratio = amp_load["gm"] / amp_in["gm"]
    sigma = offset_budget(EFFICIENCY_LIMIT, SHUNT_OHM, LOW_CURRENT_A, OFFSET_SIGMAS)
    input_avt = math.hypot(mismatch[("pmos", "delvto")], mismatch[("pmos", "factuo")] / amp_in["gm_id"]) * 1e6
    load_avt = math.hypot(mismatch[("nmos", "delvto")], mismatch[("nmos", "factuo")] / amp_load["gm_id"]) * 1e6
    input_area, load_area = offset_areas(sigma * 1e6, input_avt, load_avt, gm_ratio, REFERENCE_UNITS)
    cell_sigma = math.sqrt((1 + 1 / REFERENCE_UNITS) * (
        pelgrom_sigma(mismatch[("pmos", "delvto")], mismatch[("pmos", "factuo")], amp_in["gm_id"],
                      input_w * input_l) ** 2
        + (gm_ratio * pelgrom_sigma(mismatch[("nmos", "delvto")], mismatch[("nmos", "factuo")],
                                    amp_load["gm_id"], load_w * load_l)) ** 2))
    rows.append(("input_area", input_area, input_w * input_l, ("rel", 0.1), (1, "um2")))
    rows.append(("load_area", load_area, load_w * load_l, ("rel", 0.1), (1, "um2")))

    # injection device: weak inversion over the range, room for G at slow_cold
    injection_w, injection_l = mos_size(cells, "frontend", "XMinj")
    peak = pmos.peak_gm_id(injection_l, 0.1)
    weak_width = FULL_SCALE_A / pmos.density_at(weak_inversion_gm_id(peak, WEAK_INVERSION_IC), injection_l, 0.1)
    injection_fs = pmos.operating_point(FULL_SCALE_A, injection_w, injection_l, 0.1)
    rdeg = degeneration(injection_fs["gm"])
    drop = FULL_SCALE_A * rdeg
    cold_ut = thermal_voltage(SLOW_COLD_K)
    gate_min = SLOW_COLD_LOAD_DRAIN_V + CASCODE_SATURATION_UT * cold_ut
    room_width = headroom_width(ANCHOR_VSG_V, ANCHOR_WIDTH_UM, ANCHOR_SLOPE_N, cold_ut, SLOW_COLD_VCOM_V, drop, gate_min)
    rows.append(("injection_width", max(weak_width, room_width), injection_w, ("log", 5e-3 / (ANCHOR_SLOPE_N * cold_ut)),
                 (1, "um")))
    rows.append(("rdeg", rdeg, resistances["rdeg"], ("rel", 0.1), (1e-3, "kohm")))

    # amplifier current from the loop and the noise budgets
    injection_low = pmos.operating_point(LOW_CURRENT_A, injection_w, injection_l, 0.1)
    gm_fs = degenerated_gm(injection_fs["gm"], rdeg)
    gm_low = degenerated_gm(injection_low["gm"], rdeg)
    input_f = DETECTOR_F + amp_in["cgg"] + IN_SUBSTRATE_F
    gm_amplifier = loop_transconductance(input_f, gm_fs, gm_low, MARGIN_FACTOR, LOOP_SETTLE_S)
    loop_current = gm_amplifier / amp_in["gm_id"]
    budget = input_noise_budget(NOISE_LIMIT_A, NOISE_FREQUENCY_HZ, input_f, SHUNT_OHM)
    share = 1 + 1 / REFERENCE_UNITS
    flicker = (amp_in["sfl"] + amp_load["sfl"]) / NOISE_FREQUENCY_HZ / amp_in["gm"] ** 2
    thermal = (amp_in["sth"] + amp_load["sth"]) / amp_in["gm"] ** 2
    noise_limited = noise_current(thermal, tail, flicker, budget ** 2 / share)
    rows.append(("amplifier_current", max(loop_current, noise_limited), tail, ("rel", 0.1), (1e6, "ua")))

    # compensation from the loop margin at full scale
    cascode_p = pmos.operating_point(tail, *mos_size(cells, "frontend", "XMcp"), 0.3)
    cascode_n = nmos.operating_point(tail, *mos_size(cells, "frontend", "XMlc"), 0.3)
    gate_f = (injection_fs["cgd"] + cascode_p["cgd"] + cascode_p["cjd"] + cascode_n["cgd"] + cascode_n["cjd"]
              + G_WIRE_F)
    output_g = (amp_in["gds"] * cascode_p["gds"] / cascode_p["gm"] + amp_load["gds"] * cascode_n["gds"] / cascode_n["gm"])
    total_cc = compensation_for_margin(MARGIN_AIM_DEG, gm_amplifier, gm_fs, input_f, gate_f, output_g)
    least_cc = compensation_for_margin(MARGIN_LIMIT_DEG, gm_amplifier, gm_fs, input_f, gate_f, output_g)

    # the injection device's gate to source and to well (on IN) adds to Cc
    gate_to_input = injection_fs["cgg"] - injection_fs["cgd"]
    rows.append(("cc", total_cc - gate_to_input, cap_of("frontend", "XCc"), ("rel", 0.1), (1e12, "pf")))

    # VCOM decoupling from a channel at ten times full scale
    start = resistances["clamp"] * 10 * FULL_SCALE_A
    allowed = OVERLOAD_LIMIT * FULL_SCALE_A * WINDOW_S / (PASSED_TO_INT * IN_SUBSTRATE_F)
    rows.append(("cdec", decoupling(DETECTOR_F, start, allowed), cap_of("vcom", "XCdec"), ("rel", 0.1),
                 (1e12, "pf")))

    # output sink from read settling
    follower_w, follower_l = mos_size(cells, "outstage", "xmnf")
    sink = parameter_current(cells, "sink")
    follower = nmos.operating_point(sink, follower_w, follower_l, 0.6)
    load = ADC_F + parameter(cells, "outstage", "xcwell", "c")
    rows.append(("sink", settling_current(load, follower["gm_id"], SETTLE_BAND, SETTLE_TIME_S), sink, ("rel", 0.1),
                 (1e6, "ua")))

    extra = {
        "offset_sigma_mv": 1e3 * sigma,
        "offset_sigma_cell_mv": 1e3 * cell_sigma,
        "weak_width_um": weak_width,
        "room_width_um": room_width,
        "loop_current_ua": 1e6 * loop_current,
        "noise_current_ua": 1e6 * noise_limited,
        "cc_least_pf": 1e12 * (least_cc - gate_to_input),
        "cc_settle_limit_pf": 1e12 * (LOOP_SETTLE_S * gm_low - gate_to_input),
        "cc_cell_pm_deg": phase_margin(gm_amplifier, gm_fs, cap_of("frontend", "XCc") + gate_to_input, input_f,
                                       gate_f, output_g),
        "int_swing_bcs_v": FULL_SCALE_A * WINDOW_S / (0.9 * cap_of("frontend", "XCint")),
    }
    return rows, extra


MIRRORS = {
    # name: (reference current, [(cell, device on the reference side, cell, device on the copy side), ...])
    "tail": (1e-6, [("bias", "XMnb", "bias", "XMntl"), ("bias", "XMptl", "frontend", "XMtl")]),
    "shifter": (1e-6, [("bias", "XMnb", "bias", "XMnbo"), ("bias", "XMpbo", "outstage", "xmpsrc")]),
    "sink": (1e-6, [("bias", "XMnb", "outstage", "xmnsink")]),
}
CELLS = ("frontend", "cds", "outstage", "bias", "vcom")


def mirror_current(cells, reference, pairs):
    """Copy of the IBIAS current through a chain of mirrors, each by its W/L ratio (fingers in W)."""
    current = reference
    for ref_cell, ref_name, copy_cell, copy_name in pairs:
        ref_w, ref_l = mos_size(cells, ref_cell, ref_name)
        copy_w, copy_l = mos_size(cells, copy_cell, copy_name)
        current *= (copy_w / copy_l) / (ref_w / ref_l)
    return current


def parameter_current(cells, name):
    reference, pairs = MIRRORS[name]
    return mirror_current(cells, reference, pairs)


def main():
    try:
        environment = {}
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
            if not os.environ.get(name):
                raise SizingError(f"{name} is not set")
            environment[name] = os.environ[name]
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise SizingError("PDK_ROOT is not set")
        temperature_k = float(environment["SIGNOFF_TEMP"]) + 273.15
        folder = Path(environment["SIGNOFF_DIR"])

        cells = load_cells(CELLS)
        degeneration_device = (parameter(cells, "frontend", "XRdeg", "w") * 1e6,
                               parameter(cells, "frontend", "XRdeg", "l") * 1e6,
                               int(parameter(cells, "frontend", "XRdeg", "b")))
        clamp_device = (parameter(cells, "vcom", "XRc1", "w") * 1e6, parameter(cells, "vcom", "XRc1", "l") * 1e6,
                        int(parameter(cells, "vcom", "XRc1", "b")) if "b" in device(cells, "vcom", "XRc1")["params"]
                        else 0)
        tables, values = run_sweep(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                   [degeneration_device, clamp_device])
        cap_area, cap_edge = cap_coefficients(values)
        resistances = {"rdeg": values["res0_ohm"], "clamp": values["res1_ohm"]}
        mismatch = mismatch_coefficients(Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
                                         / "sg13g2_moslv_mismatch.lib")
        nmos = Transistor(tables["n"], folder, "n", temperature_k)
        pmos = Transistor(tables["p"], folder, "p", temperature_k)

        rows, extra = sizes(cells, nmos, pmos, cap_area, cap_edge, resistances, mismatch, temperature_k)
        print(f"cap_area_ff_um2 = {cap_area * 1e15:.6g}")
        print(f"cap_edge_af_um = {cap_edge * 1e18:.6g}")
        for name, script, cell, rounding, (scale, unit) in rows:
            print(f"{name}_{unit} = {script * scale:.6g}")
            print(f"{name}_cell_{unit} = {cell * scale:.6g}")
            print(f"{name}_off = {0 if within(cell, script, rounding) else 1}")
        for name in ("cint", "hold", "ccds"):
            script = next(row[1] for row in rows if row[0] == name)
            print(f"{name}_side_um = {square_side(script, cap_area, cap_edge):.6g}")
        for name, value in extra.items():
            print(f"{name} = {value:.6g}")
        print(f"sizes_off = {count_off(rows)}")
    except SizingError as error:
        print(f"size.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
