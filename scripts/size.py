#!/usr/bin/env python3
"""Main device sizes from the specification's figures and the kit's devices, against the sizes in cells/."""

import math
import os
import pickle
import re
import subprocess
import sys
import tomllib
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
OUTPUT_FULL_SCALE_V = 0.16

# plan, section "Budgets"
INT_FULL_SCALE_V = 0.1625
LOOP_SETTLE_S = 0.7e-6
MARGIN_FACTOR = 0.8
MARGIN_LIMIT_DEG = 45.0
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

# plan, section "Settled from the first frame": the loop's aim, at its worst corner
MARGIN_AIM_DEG = 60.0
MARGIN_CORNER = "fast_hot"

# plan, section "Core floorplan": share of a charge on IN that reaches INT
# after the reset level is held
PASSED_TO_INT = 0.88

# design notes, "Room for G at full scale": tail room that the VCOM replica
# leaves at slow_cold, below which the loop gain at 130 nA fell
TAIL_ROOM_V = 0.14
HEADROOM_CORNER = "slow_cold"

# project row full_scale: the specification's 0.16 V less 20%, at the wcs capacitors
FULL_SCALE_MIN_V = 0.128
CHAIN_CORNER = "slow_cold"

# datasheet, "Operating conditions": the ADC's switch into its 1 pF
ADC_SWITCH_OHM = 7e3
SETTLE_CORNER = "fast_hot"

# datasheet, "Core": extracted wiring on the joined G and GA node
G_WIRE_F = 9.79e-15

# extracted core: IN1 to the substrate
IN_SUBSTRATE_F = 16.4e-15

# project row read_error: a sample against the same read held 4 us longer
READ_ERROR_LIMIT = 1e-3
HELD_READ_S = 4e-6
LEAK_CORNER = "fast_hot"

# targets that the plan leaves to the design
HOLD_NOISE_V = 0.3e-3
DROOP_SHARE = 0.5
WEAK_INVERSION_IC = 0.1

# device sweep
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 4.0, 8.0)
DRAIN_V = (0.05, 0.1, 0.2, 0.4, 0.6, 0.8)
BULK_V = (0.0, 0.1, 0.2)
GATE_STEP_V = 0.005
GATE_MAX_V = 1.2
SWEEP_WIDTH_UM = 5.0
QUANTITIES = {"ids": "ID", "gm": "GM", "gds": "GDS", "cgg": "CGG", "cgd": "CGD", "cgsol": "CGSOL", "cgdol": "CGDOL",
              "cjd": "CJD", "sfl": "SFL", "sid": "STH", "ige": "IG"}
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

    def value(self, name, density, length, drain, bulk=0.0):
        """A ratio such as GM_ID or CGG_W at a current density (A/um)."""
        result = np.asarray(self.lookup.look_up(name, ID_W=density, L=length, VDS=drain, VSB=bulk), dtype=float)
        if result.size != 1 or not np.isfinite(result):
            raise SizingError(f"{self.kind}MOS {name} at {density:g} A/um, L {length:g} um is outside the sweep")
        return float(result)

    def gate_voltage(self, density, length, drain, bulk=0.0):
        result = np.asarray(self.lookup.look_upVGS(ID_W=density, L=length, VDS=drain, VSB=bulk), dtype=float)
        if result.size != 1 or not np.isfinite(result):
            raise SizingError(f"{self.kind}MOS gate voltage at {density:g} A/um is outside the sweep")
        return float(result)

    def density_at_gate(self, gate, length, drain, bulk=0.0):
        """Current density (A/um) at a gate voltage."""
        if not self.lookup["VGS"][0] <= gate <= self.lookup["VGS"][-1]:
            raise SizingError(f"{self.kind}MOS gate voltage {gate:g} V is outside the sweep")
        result = np.asarray(self.lookup.look_up("ID_W", VGS=gate, L=length, VDS=drain, VSB=bulk), dtype=float)
        if result.size != 1 or not (np.isfinite(result) and result > 0):
            raise SizingError(f"{self.kind}MOS current density at {gate:g} V is outside the sweep")
        return float(result)

    def junction(self, width, length, drain):
        """Drain junction capacitance of a device held off."""
        result = np.asarray(self.lookup.look_up("CJD_W", VGS=0.0, L=length, VDS=drain, VSB=0.0), dtype=float)
        if result.size != 1 or not np.isfinite(result):
            raise SizingError(f"{self.kind}MOS junction at {drain:g} V is outside the sweep")
        return float(result) * width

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


def droop_allowed(share, limit, full_scale, gain):
    """Drift of H during a held read that moves the ADC sample by a share of the read error's limit.

    The output stage passes H to the ADC with its gain, so H may move by
    share x limit x full scale / gain.
    """
    if not (0 < share <= 1 and limit > 0 and full_scale > 0 and 0 < gain <= 1):
        raise SizingError(f"droop budget needs a share in (0, 1], a positive limit and full scale and a gain in "
                          f"(0, 1], not {share:g}, {limit:g}, {full_scale:g}, {gain:g}")
    return share * limit * full_scale / gain


def droop_capacitor(leakage, hold_time, allowed):
    """Total capacitance on H that a leakage current drifts by no more than allowed over a held read, C = I t / dV."""
    if not (math.isfinite(leakage) and leakage >= 0):
        raise SizingError(f"leakage into H of {leakage:g} A is not a current")
    if not (hold_time > 0 and allowed > 0):
        raise SizingError(f"hold time {hold_time:g} s and allowed drift {allowed:g} V must be positive")
    return leakage * hold_time / allowed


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


def vcom_floor(gate_min, drop, injection_vsg):
    """Lowest VCOM that carries full scale: G's room, the degeneration drop and the injection Vsg.

    Plan, "Operating point at slow_cold": VCOM >= G + I Rdeg + Vsg(130 nA).
    """
    return gate_min + drop + injection_vsg


def input_gate_room(supply, tail_room, floor):
    """Largest input Vsg that keeps VCOM's ceiling on its floor.

    The input device sits between CS and VCOM, so VCOM <= AVDD - Vsd(tail) - Vsg(input)
    (plan, "Operating point at slow_cold"); a wider input device in weak inversion
    lowers Vsg by n Ut ln(10) a decade.
    """
    room = supply - tail_room - floor
    if room <= 0:
        raise SizingError(f"VCOM's floor of {floor:g} V leaves the input device no room under {supply:g} V")
    return room


def wide_swing_drain(bias_vgs, cascode_vgs, start=0.1, steps=60):
    """Drain of a wide-swing cascoded load: the bias diode's Vgs less the cascode's at that source.

    d = Vgs(bias) - Vgs(cascode, source at d); cascode_vgs is a function of d
    (body effect), solved by fixed-point steps.
    """
    drain = start
    for _ in range(steps):
        drain = bias_vgs - cascode_vgs(drain)
    if not drain > 0 or abs(bias_vgs - cascode_vgs(drain) - drain) > 1e-6:
        raise SizingError(f"the cascoded load's drain does not settle ({drain:g} V)")
    return drain


def vcom_move_allowed(limit, full_scale, window, passed, input_f):
    """VCOM move whose charge on a neighbour's IN to the substrate stays within a share of full scale.

    Every IN follows VCOM, and the loop passes that charge C dV on to INT
    (plan, "Budgets", Crosstalk).
    """
    return limit * full_scale * window / (passed * input_f)


def decoupling(detector_f, start_v, allowed_v):
    """VCOM decoupling for an overloaded input that starts start_v above VCOM.

    Its loop removes Cd start_v from the detector, which VCOM supplies from
    Cdec: dVCOM = Cd start_v / Cdec <= allowed_v.
    """
    if not (start_v > 0 and allowed_v > 0):
        raise SizingError(f"overload start {start_v:g} V and allowed move {allowed_v:g} V must be positive")
    return detector_f * start_v / allowed_v


def follower_gain(gm, conductance):
    """Gain of a source follower with no body effect, gm / (gm + gds + load)."""
    return gm / (gm + conductance)


def sharing_gain_needed(full_scale_min, int_swing, followers):
    """Least charge-sharing gain Ccds / (Ccds + CL) that still gives the output its full scale."""
    gain = full_scale_min / (int_swing * followers)
    if not 0 < gain < 1:
        raise SizingError(f"no Ccds gives {full_scale_min:g} V from {int_swing:g} V through a gain of {followers:g}")
    return gain


def sharing_of(series, load):
    return series / (series + load)


def series_for_node(total, load, other):
    """Series capacitor Cs that brings a node to a total capacitance, load + Cs other / (Cs + other) = total."""
    room = total - load
    if room <= 0:
        return 0.0
    if room >= other:
        raise SizingError(f"no series capacitor with {other:g} F reaches {total:g} F")
    return other * room / (other - room)


def slew_time(capacitance, swing, current):
    return capacitance * swing / current


def read_current(load_f, gm_id, step_v, band_v, settle_time, slew, other_tau):
    """Sink current under a source follower that settles a read to its band in time.

    The read starts from the discharged output, so once the shifter output has
    slewed the follower settles the whole step with its own C/gm and the other
    time constants in series: t = t_slew + (C / (gm/ID I) + tau_other) ln(step / band).
    """
    steps = math.log(step_v / band_v)
    tau = (settle_time - slew) / steps - other_tau
    if not (steps > 0 and tau > 0):
        raise SizingError(f"the slew and the other time constants leave the follower no time in {settle_time:g} s")
    return load_f / (gm_id * tau)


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

CORNER_FILE = ROOT / "signoff" / "corners.limits.toml"
MODEL_LIBRARIES = (("cornerMOSlv.lib", "mos", "process"), ("cornerRES.lib", "res", "res"),
                   ("cornerCAP.lib", "cap", "cap"))


def corner_settings(path, name):
    """Process, passives, temperature (C) and supply of one locked corner."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} does not exist")
    for corner in tomllib.loads(path.read_text()).get("corner", []):
        if corner.get("name") == name:
            try:
                return {"process": corner["process"], "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
                        "temp": float(corner["temp"]), "vdd": float(corner["vdd"])}
            except (KeyError, TypeError, ValueError):
                raise SizingError(f"corner {name} in {path} lacks a process, temperature or supply") from None
    raise SizingError(f"{path} has no corner {name}")


def corner_header(models, name, settings):
    """Model sections of the kit's lv devices, resistors and capacitors at one corner."""
    lines = [f"* {name}"]
    lines += [f".lib {Path(models) / library} {prefix}_{settings[key]}" for library, prefix, key in MODEL_LIBRARIES]
    lines += [f".temp {settings['temp']:g}", f".param vdd={settings['vdd']:g}"]
    return "\n".join(lines) + "\n"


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


class Corner:
    """Device look-ups and passives of one corner's sweep."""

    def __init__(self, folder, tables, values, temperature_k):
        self.nmos = Transistor(tables["n"], folder, "n", temperature_k)
        self.pmos = Transistor(tables["p"], folder, "p", temperature_k)
        self.cap_area, self.cap_edge = cap_coefficients(values)
        self.resistances = {"rdeg": values["res0_ohm"], "clamp": values["res1_ohm"]}
        self.temperature_k = temperature_k

    def cap(self, side):
        return square_capacitance(side, self.cap_area, self.cap_edge)

    def side(self, capacitance):
        return square_side(capacitance, self.cap_area, self.cap_edge)


def sizes(cells, corners, mismatch, supplies):
    """Each main size as (name, script value, cell value, rounding, printed unit scale and suffix).

    Sizes come from the typical sweep unless their constraint binds at another
    corner; a capacitor sized there is given as the typical value of the same
    drawn square, so that it compares with the cell's typical value.

    Roundings: Cint to 1% (the specification names 2 pF), the other capacitors,
    the gate areas, the degeneration and the currents to 10%, and the injection
    width to 5 mV of its subthreshold Vsg (17% of width).
    """
    rows = []
    typical = corners["tt"]
    nmos, pmos, temperature_k = typical.nmos, typical.pmos, typical.temperature_k

    def cap_of(cell, name):
        return typical.cap(parameter(cells, cell, name, "w") * 1e6)

    def as_typical(capacitance, corner):
        return typical.cap(corner.side(capacitance))

    def load_drain(corner):
        bias_w, bias_l = mos_size(cells, "bias", "XMncn")
        cascode_w, cascode_l = mos_size(cells, "frontend", "XMlc")
        bias_vgs = corner.nmos.gate_voltage(parameter_current(cells, "cascode_bias") / bias_w, bias_l, 0.4)
        return wide_swing_drain(bias_vgs, lambda source: corner.nmos.gate_voltage(
            tail / cascode_w, cascode_l, 0.3, bulk=source))

    # integrator
    cint = integration_capacitor(FULL_SCALE_A, WINDOW_S, INT_FULL_SCALE_V)
    rows.append(("cint", cint, cap_of("frontend", "XCint"), ("rel", 0.01), (1e12, "pf")))

    # hold capacitor from kT/C at H
    shifter_w, shifter_l = mos_size(cells, "outstage", "xmpls")
    shifter_current = parameter_current(cells, "shifter")

    def shifter_load(corner):
        shifter = corner.pmos.operating_point(shifter_current, shifter_w, shifter_l, 0.4)
        follow = shifter["gm"] / (shifter["gm"] + shifter["gds"])
        return shifter["cgd"] + (1 - follow) * (shifter["cgg"] - shifter["cgd"])

    follower_w, follower_l = mos_size(cells, "outstage", "xmnf")
    sink_w, sink_l = mos_size(cells, "outstage", "xmnsink")
    source_w, source_l = mos_size(cells, "outstage", "xmpsrc")
    sink = parameter_current(cells, "sink")

    def output_gain(corner):
        shifter = corner.pmos.operating_point(shifter_current, shifter_w, shifter_l, 0.4)
        shifter_source = corner.pmos.operating_point(shifter_current, source_w, source_l, 0.4)
        follower = corner.nmos.operating_point(sink, follower_w, follower_l, 0.6)
        follower_sink = corner.nmos.operating_point(sink, sink_w, sink_l, 0.3)
        return (follower_gain(shifter["gm"], shifter["gds"] + shifter_source["gds"])
                * follower_gain(follower["gm"], follower["gds"] + follower_sink["gds"]))

    def shifter_gate_leakage(corner, level):
        """Gate current of the level shifter while read, with H at level and B one read Vsg above it."""
        density = shifter_current / shifter_w
        vsg = corner.pmos.gate_voltage(density, shifter_l, 0.4)
        for _ in range(20):
            vsg = corner.pmos.gate_voltage(density, shifter_l, level + vsg)
        if abs(corner.pmos.gate_voltage(density, shifter_l, level + vsg) - vsg) > 1e-6:
            raise SizingError(f"the level shifter's Vsg with H at {level:g} V does not settle")
        return corner.pmos.value("IG_W", density, shifter_l, level + vsg) * shifter_w

    hold_total = sampled_noise_capacitor(temperature_k, HOLD_NOISE_V)
    hold_noise = hold_total - parameter(cells, "cds", "xch", "c") - shifter_load(typical)

    # hold capacitor from the drift of a held read at fast_hot
    # The leakage is the shifter's gate current alone. Its junctions lie on B and
    # AVSS, and the sample switches as drawn drifted H by under 0.01 mV/us.
    leak = corners[LEAK_CORNER]
    leak_gain = output_gain(leak)
    diode_w, diode_l = mos_size(cells, "cds", "xmnvcl")
    leak_clamp = leak.nmos.gate_voltage(parameter_current(cells, "clamp_diode") / diode_w, diode_l, 0.2)
    leakages = {"dark": shifter_gate_leakage(leak, leak_clamp),
                "full": shifter_gate_leakage(leak, leak_clamp + OUTPUT_FULL_SCALE_V / leak_gain)}
    allowed_droop = droop_allowed(DROOP_SHARE, READ_ERROR_LIMIT, OUTPUT_FULL_SCALE_V, leak_gain)
    droop_total = droop_capacitor(max(leakages.values()), HELD_READ_S, allowed_droop)
    hold_droop = as_typical(droop_total - parameter(cells, "cds", "xch", "c") - shifter_load(leak), leak)
    rows.append(("hold", max(hold_noise, hold_droop), cap_of("cds", "xchold"), ("rel", 0.1), (1e15, "ff")))
    cell_droop = (max(leakages.values()) * HELD_READ_S * leak_gain / OUTPUT_FULL_SCALE_V
                  / (leak.cap(parameter(cells, "cds", "xchold", "w") * 1e6) + parameter(cells, "cds", "xch", "c")
                     + shifter_load(leak)))

    # series capacitor from the chain gain at the wcs capacitors, and from kT/C at X
    chain = corners[CHAIN_CORNER]
    followers = output_gain(chain)
    x_and_h = (chain.cap(parameter(cells, "cds", "xchold", "w") * 1e6) + parameter(cells, "cds", "xch", "c")
               + parameter(cells, "cds", "xcx", "c") + shifter_load(chain))
    chain_cint = chain.cap(parameter(cells, "frontend", "XCint", "w") * 1e6)
    sharing = sharing_gain_needed(FULL_SCALE_MIN_V, FULL_SCALE_A * WINDOW_S / chain_cint, followers)
    ccds_chain = as_typical(series_capacitor(x_and_h, 1 - sharing), chain)

    # X and H are joined while the clamp opens, and Ccds reaches AVSS through Cint
    typical_x_and_h = (cap_of("cds", "xchold") + parameter(cells, "cds", "xch", "c")
                       + parameter(cells, "cds", "xcx", "c") + shifter_load(typical))
    ccds_noise = series_for_node(hold_total, typical_x_and_h, cap_of("frontend", "XCint"))
    rows.append(("ccds", max(ccds_chain, ccds_noise), cap_of("cds", "xccds"), ("rel", 0.1), (1e12, "pf")))

    # input pair and mirror load areas from the offset budget
    input_w, input_l = mos_size(cells, "frontend", "XMin")
    load_w, load_l = mos_size(cells, "frontend", "XMld")
    tail = parameter_current(cells, "tail")
    amp_in = pmos.operating_point(tail, input_w, input_l, 0.13)
    amp_load = nmos.operating_point(tail, load_w, load_l, load_drain(typical))
    gm_ratio = amp_load["gm"] / amp_in["gm"]
    sigma = offset_budget(EFFICIENCY_LIMIT, SHUNT_OHM, LOW_CURRENT_A, OFFSET_SIGMAS)
    input_avt = math.hypot(mismatch[("pmos", "delvto")], mismatch[("pmos", "factuo")] / amp_in["gm_id"]) * 1e6
    load_avt = math.hypot(mismatch[("nmos", "delvto")], mismatch[("nmos", "factuo")] / amp_load["gm_id"]) * 1e6
    offset_input, load_area = offset_areas(sigma * 1e6, input_avt, load_avt, gm_ratio, REFERENCE_UNITS)
    cell_sigma = math.sqrt((1 + 1 / REFERENCE_UNITS) * (
        pelgrom_sigma(mismatch[("pmos", "delvto")], mismatch[("pmos", "factuo")], amp_in["gm_id"],
                      input_w * input_l) ** 2
        + (gm_ratio * pelgrom_sigma(mismatch[("nmos", "delvto")], mismatch[("nmos", "factuo")],
                                    amp_load["gm_id"], load_w * load_l)) ** 2))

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

    # input device wide enough for VCOM's ceiling to reach its floor at slow_cold
    cold = corners[HEADROOM_CORNER]
    cold_drop = FULL_SCALE_A * cold.resistances["rdeg"]
    cold_injection_vsg = cold.pmos.gate_voltage(FULL_SCALE_A / injection_w, injection_l, 0.1, bulk=cold_drop)
    floor = vcom_floor(gate_min, cold_drop, cold_injection_vsg)
    input_room = input_gate_room(supplies[HEADROOM_CORNER], TAIL_ROOM_V, floor)
    headroom_input = tail / cold.pmos.density_at_gate(input_room, input_l, 0.13) * input_l
    rows.append(("input_area", max(offset_input, headroom_input), input_w * input_l, ("rel", 0.1), (1, "um2")))
    rows.append(("load_area", load_area, load_w * load_l, ("rel", 0.1), (1, "um2")))
    rows.append(("injection_width", max(weak_width, room_width), injection_w, ("log", 5e-3 / (ANCHOR_SLOPE_N * cold_ut)),
                 (1, "um")))
    rows.append(("rdeg", rdeg, typical.resistances["rdeg"], ("rel", 0.1), (1e-3, "kohm")))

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

    # compensation from the loop margin at full scale, at the worst corner with the drawn G node
    hot = corners[MARGIN_CORNER]
    hot_in = hot.pmos.operating_point(tail, input_w, input_l, 0.13)
    hot_load = hot.nmos.operating_point(tail, load_w, load_l, load_drain(hot))
    hot_injection = hot.pmos.operating_point(FULL_SCALE_A, injection_w, injection_l, 0.1)
    cascode_p = hot.pmos.operating_point(tail, *mos_size(cells, "frontend", "XMcp"), 0.3)
    cascode_n = hot.nmos.operating_point(tail, *mos_size(cells, "frontend", "XMlc"), 0.3)
    hot_gm_fs = degenerated_gm(hot_injection["gm"], hot.resistances["rdeg"])
    hot_input_f = DETECTOR_F + hot_in["cgg"] + IN_SUBSTRATE_F
    gate_f = (hot_injection["cgd"] + cascode_p["cgd"] + cascode_p["cjd"] + cascode_n["cgd"] + cascode_n["cjd"]
              + G_WIRE_F)
    output_g = hot_in["gds"] * cascode_p["gds"] / cascode_p["gm"] + hot_load["gds"] * cascode_n["gds"] / cascode_n["gm"]
    loop = (hot_in["gm"], hot_gm_fs, hot_input_f, gate_f, output_g)

    # the injection device's gate to source and to well (on IN) adds to Cc
    gate_to_input = hot_injection["cgg"] - hot_injection["cgd"]
    aim_cc = compensation_for_margin(MARGIN_AIM_DEG, *loop) - gate_to_input
    least_cc = compensation_for_margin(MARGIN_LIMIT_DEG, *loop) - gate_to_input
    hot_cc = hot.cap(parameter(cells, "frontend", "XCc", "w") * 1e6)
    rows.append(("cc", as_typical(aim_cc, hot), cap_of("frontend", "XCc"), ("rel", 0.1), (1e12, "pf")))

    # VCOM decoupling from a channel at ten times full scale
    # At slow_cold the overloaded loop cannot hold IN, so its start above VCOM is
    # taken at typical, where the clamp-level resistor is larger than at fast_hot.
    level_current = parameter_current(cells, "clamp_level")
    start = typical.resistances["clamp"] * (level_current + 10 * FULL_SCALE_A)
    allowed = vcom_move_allowed(OVERLOAD_LIMIT, FULL_SCALE_A, WINDOW_S, PASSED_TO_INT, IN_SUBSTRATE_F)
    rows.append(("cdec", decoupling(DETECTOR_F, start, allowed), cap_of("vcom", "XCdec"), ("rel", 0.1),
                 (1e12, "pf")))

    # output sink from a full-scale read settled at fast_hot, where n Ut is largest
    read = corners[SETTLE_CORNER]
    clamp_level = read.nmos.gate_voltage(parameter_current(cells, "clamp_diode") / diode_w, diode_l, 0.2)
    read_shifter = read.pmos.operating_point(shifter_current, shifter_w, shifter_l, 0.4)
    shifter_out = clamp_level + OUTPUT_FULL_SCALE_V + read_shifter["vgs"]

    # the shifter's drain junction lies between its well (on B) and AVSS
    junctions = read_shifter["cjd"]
    for name, instance in cells["outstage"].items():
        if name == "xmpls" or instance["model"] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        if "b" in (instance["nodes"][0].lower(), instance["nodes"][2].lower()):
            width, length = mos_size(cells, "outstage", name)
            if instance["model"] == "sg13_lv_pmos":
                junctions += read.pmos.junction(width, length, 0.6)
            else:
                junctions += read.nmos.junction(width, length, 0.4)
    output_f = ADC_F + parameter(cells, "outstage", "xcwell", "c")
    band = SETTLE_BAND * OUTPUT_FULL_SCALE_V
    current = sink
    for _ in range(50):
        read_follower = read.nmos.operating_point(current, follower_w, follower_l, 0.6)
        shifter_f = read_follower["cgg"] + junctions
        slew = slew_time(shifter_f, shifter_out, shifter_current)
        other_tau = shifter_f / read_shifter["gm"] + ADC_SWITCH_OHM * ADC_F
        step = shifter_out - read_follower["vgs"]
        current, previous = read_current(output_f, read_follower["gm_id"], step, band, SETTLE_TIME_S, slew,
                                          other_tau), current
        if abs(current - previous) < 1e-4 * current:
            break
    else:
        raise SizingError("the sink current from the read's settling does not converge")
    rows.append(("sink", current, sink, ("rel", 0.1), (1e6, "ua")))

    extra = {
        "offset_sigma_mv": 1e3 * sigma,
        "offset_sigma_cell_mv": 1e3 * cell_sigma,
        "input_area_offset_um2": offset_input,
        "input_area_headroom_um2": headroom_input,
        "vcom_floor_v": floor,
        "input_vsg_room_v": input_room,
        "input_vsg_cell_v": cold.pmos.gate_voltage(tail / input_w, input_l, 0.13),
        "weak_width_um": weak_width,
        "room_width_um": room_width,
        "loop_current_ua": 1e6 * loop_current,
        "noise_current_ua": 1e6 * noise_limited,
        "hold_noise_ff": 1e15 * hold_noise,
        "hold_droop_ff": 1e15 * hold_droop,
        "hold_leak_dark_pa": 1e12 * leakages["dark"],
        "hold_leak_full_pa": 1e12 * leakages["full"],
        "droop_allowed_uv": 1e6 * allowed_droop,
        "droop_cell_pct": 100 * cell_droop,
        "output_gain_hot": leak_gain,
        "ccds_chain_pf": 1e12 * ccds_chain,
        "x_and_h_ff": 1e15 * typical_x_and_h,
        "chain_gain_cell": followers * sharing_of(chain.cap(parameter(cells, "cds", "xccds", "w") * 1e6), x_and_h),
        "ccds_noise_pf": 1e12 * ccds_noise,
        "sharing_gain_needed": sharing,
        "follower_gain": followers,
        "load_drain_tt_v": load_drain(typical),
        "load_drain_hot_v": load_drain(hot),
        "loop_gain_hot_db": 20 * math.log10(hot_in["gm"] / output_g),
        "cc_least_pf": 1e12 * as_typical(least_cc, hot),
        "cc_settle_limit_pf": 1e12 * (LOOP_SETTLE_S * gm_low - injection_fs["cgg"] + injection_fs["cgd"]),
        "cc_cell_pm_deg": phase_margin(hot_in["gm"], hot_gm_fs, hot_cc + gate_to_input, hot_input_f, gate_f,
                                       output_g),
        "overload_start_mv": 1e3 * start,
        "vcom_move_allowed_mv": 1e3 * allowed,
        "vcom_move_cell_mv": 1e3 * DETECTOR_F * start / cap_of("vcom", "XCdec"),
        "read_step_v": step,
        "shifter_slew_ns": 1e9 * slew,
        "int_swing_bcs_v": FULL_SCALE_A * WINDOW_S / (0.9 * cap_of("frontend", "XCint")),
    }
    return rows, extra


MIRRORS = {
    # name: (reference current, [(cell, device on the reference side, cell, device on the copy side), ...])
    "tail": (1e-6, [("bias", "XMnb", "bias", "XMntl"), ("bias", "XMptl", "frontend", "XMtl")]),
    "shifter": (1e-6, [("bias", "XMnb", "outstage", "xmnb"), ("outstage", "xmpd", "outstage", "xmpsrc")]),
    "sink": (1e-6, [("bias", "XMnb", "outstage", "xmnsink")]),
    "cascode_bias": (1e-6, [("bias", "XMnb", "bias", "XMnbo"), ("bias", "XMpbo", "bias", "XMpcn")]),
    "clamp_level": (1e-6, [("bias", "XMnb", "bias", "XMnbo"), ("bias", "XMpbo", "vcom", "XMpc1")]),
    "clamp_diode": (1e-6, [("bias", "XMnb", "bias", "XMnbo"), ("bias", "XMpbo", "cds", "xmpvcl")]),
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
        resistors = [degeneration_device, clamp_device]
        tables, values = run_sweep(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], resistors)
        corners = {"tt": Corner(folder, tables, values, temperature_k)}
        supplies = {}

        # constraints that bind at another corner get that corner's own sweep
        models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        for name in sorted({HEADROOM_CORNER, CHAIN_CORNER, MARGIN_CORNER, SETTLE_CORNER}):
            settings = corner_settings(CORNER_FILE, name)
            corner_folder = folder / name
            corner_folder.mkdir(exist_ok=True)
            header = corner_folder / "header.spice"
            header.write_text(corner_header(models, name, settings))
            tables, values = run_sweep(corner_folder, header, environment["SIGNOFF_NETLIST"], resistors)
            corners[name] = Corner(corner_folder, tables, values, settings["temp"] + 273.15)
            supplies[name] = settings["vdd"]

        mismatch = mismatch_coefficients(models / "sg13g2_moslv_mismatch.lib")
        rows, extra = sizes(cells, corners, mismatch, supplies)
        cap_area, cap_edge = corners["tt"].cap_area, corners["tt"].cap_edge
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
