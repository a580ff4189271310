#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from transistor runs at one corner, and its agreement."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, figure, line_fit_error_pct, read_figures

ROOT = Path(__file__).resolve().parents[1]
FULL_SCALE_NA = 130.0
AGREEMENT_NA = 100.0
CI_LINEARITY_NA = (50.0, 75.0, 100.0, 120.0)
RECORD_LINEARITY_NA = tuple(float(current) for current in range(50, 121, 5))
CREEP_LIMIT_NA = 2.0
SHUNT_OHM = 5e6
CLOCK_S = 125e-9
AFTER_WAKE_T0_S = 5e-6
SETTLED_EN_S = 1.5e-6
SETTLED_T0_S = 12e-6

# frame steps of the sequencer, in clock periods from EN rising
CLAMP_FALL = 12
RST_FALL = 40
CDS_FALL = 41
SH_FALL = 61
WAKE_END = 62
SLOT_START = 63
CDS_RISE = 95
LAST_STEP = 95

PARAMETER_NAMES = ("gain", "pedestal_v", "cint_pf", "eta_int", "ioffset_pa", "leak_pa", "creep_fc",
                   "creep_limit_na", "xtalk", "lin_na", "lin_res_pct", "fs_v")


# parameter extraction

def parameters(figures, linearity_na):
    """The model's parameter set from the figures of the bench's transistor runs.

    figures holds the block frame (cint_pf, tint_us, ioffset_pa, dark_dint2_v
    for 0 nA), the leakage run (leak_pa), the crosstalk pair (quiet<k>_v,
    step<k>_v), the settled frames (low_adc1_v, low_dint1_v, high_adc1_v,
    high_dint1_v), the zero-charge frame (pedestal_v) and one frame after wake
    at each linearity current (lin<k>_v, lin<k>_dint_v).
    """
    cint = figure(figures, "cint_pf") * 1e-12
    tint = figure(figures, "tint_us") * 1e-6
    if not (cint > 0 and tint > 0):
        raise MeasureError(f"cint_pf and tint_us must be positive, got {cint * 1e12:g} and {tint * 1e6:g}")
    ioffset = figure(figures, "ioffset_pa") * 1e-12
    leak = figure(figures, "leak_pa") * 1e-12
    currents = np.asarray(linearity_na, dtype=float)
    eta_int = efficiency(figures, currents)

    # dark charge that the offset and leakage terms leave unexplained
    creep = cint * figure(figures, "dark_dint2_v") - (leak - ioffset) * tint

    # chain gain from INT to the ADC sample, channel 1 in two settled frames
    adc_change = figure(figures, "high_adc1_v") - figure(figures, "low_adc1_v")
    int_change = figure(figures, "high_dint1_v") - figure(figures, "low_dint1_v")
    if int_change == 0:
        raise MeasureError("the settled frames moved INT equally, so the gain has no reference")
    gain = adc_change / int_change

    # linearity record
    volts = np.array([figure(figures, f"lin{k}_v") for k in range(1, currents.size + 1)])
    _, slope = line_fit_error_pct(currents * 1e-9, volts, FULL_SCALE_NA * 1e-9)
    full_scale = slope * FULL_SCALE_NA * 1e-9
    fitted = volts.mean() + slope * 1e-9 * (currents - currents.mean())
    residuals = 100 * (volts - fitted) / full_scale

    return {
        "gain": gain,
        "pedestal_v": figure(figures, "pedestal_v"),
        "cint_pf": cint * 1e12,
        "eta_int": eta_int,
        "ioffset_pa": ioffset * 1e12,
        "leak_pa": leak * 1e12,
        "creep_fc": creep * 1e15,
        "creep_limit_na": CREEP_LIMIT_NA,
        "xtalk": crosstalk(figures),
        "lin_na": [float(current) for current in currents],
        "lin_res_pct": [float(residual) for residual in residuals],
        "fs_v": full_scale,
    }


def efficiency(figures, currents):
    """Slope of the charge on INT (Cint times its ramp over the window) against Iph times Tint.

    The frames after wake over the linearity currents give it. The charge of
    the 5 nA frame against its own Iph times Tint (the efficiency bench's
    figure) also holds the offset current, the leakage and the loop's charge
    after wake, which the model adds as terms of their own.
    """
    cint = figure(figures, "cint_pf") * 1e-12
    tint = figure(figures, "tint_us") * 1e-6
    charges = np.array([cint * figure(figures, f"lin{k}_dint_v") for k in range(1, len(currents) + 1)])
    photocharges = np.asarray(currents, dtype=float) * 1e-9 * tint
    if photocharges.size < 2 or np.ptp(photocharges) == 0:
        raise MeasureError("the efficiency needs frames at two or more currents")
    spread = photocharges - photocharges.mean()
    return float(np.sum(spread * (charges - charges.mean())) / np.sum(spread ** 2))


def crosstalk(figures):
    """Signed change of the worst neighbour over channel 2's own change, both as CDS outputs."""
    step = figure(figures, "step2_v") - figure(figures, "quiet2_v")
    if step == 0:
        raise MeasureError("channel 2 did not move, so crosstalk has no reference")
    ratios = [(figure(figures, f"step{k}_v") - figure(figures, f"quiet{k}_v")) / step for k in (1, 3, 4)]
    return max(ratios, key=abs)


def creep_parts(figures, eta_int):
    """Unexplained dark charge at 0, 1 and 2 nA, fC, for the record."""
    cint = figure(figures, "cint_pf") * 1e-12
    tint = figure(figures, "tint_us") * 1e-6
    rest = (figure(figures, "leak_pa") - figure(figures, "ioffset_pa")) * 1e-12 * tint
    parts = {}
    for channel, current in ((2, 0.0), (3, 1.0), (4, 2.0)):
        charge = cint * figure(figures, f"dark_dint{channel}_v")
        parts[f"creep{current:g}_fc"] = 1e15 * (charge - eta_int * current * 1e-9 * tint - rest)
    return parts


def efficiency_5na(figures):
    """The efficiency bench's integrator-level figure, channel 1 at 5 nA after wake, for the record."""
    charge = figure(figures, "cint_pf") * 1e-12 * figure(figures, "eta_dint1_v")
    return charge / (figure(figures, "iph1_na") * 1e-9 * figure(figures, "tint_us") * 1e-6)


def agreement_pct(model_v, transistors_v, full_scale_v):
    if not full_scale_v > 0:
        raise MeasureError(f"full scale {full_scale_v:g} V is not positive")
    return 100 * abs(model_v - transistors_v) / full_scale_v


# parameter file

def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (list, tuple)):
        return " ".join(f"{item:.9g}" for item in value)
    return f"{value:.9g}"


def write_parameters(path, corner, values):
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# model parameters from transistor runs at {corner}", f"corner = {corner}"]
    lines += [f"{name} = {format_value(values[name])}" for name in PARAMETER_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = line.partition("=")
        if not equals or not name.strip() or not value.strip():
            raise MeasureError(f"{path} line {number}: not a 'name = value' line")
        values[name.strip()] = value.strip()
    return values


# decks

def pwl(levels, high):
    """PWL text of a logic level from a list of (time, level), 2 ns edges."""
    value = lambda level: high if level else "0"
    points = ["0", value(levels[0][1])]
    state = levels[0][1]
    for time, level in levels[1:]:
        if level == state:
            continue
        points += [f"{time:.6g}", value(state), f"{time + 2e-9:.6g}", value(level)]
        state = level
    return "pwl(" + " ".join(points) + ")"


def phase_sources(t0, settled, rst_held, high):
    """Readout phases as rtl/sequencer.sv drives them, one frame with EN rising at t0.

    A settled frame raises EN 0.5 us after the supplies have ramped and drops
    CLAMP 0.2 us later, so the loop is at rest long before RST falls.
    """
    step = lambda count: t0 + count * CLOCK_S
    en_rise, clamp_fall = (SETTLED_EN_S, SETTLED_EN_S + 0.2e-6) if settled else (t0, step(CLAMP_FALL))
    phases = {
        "EN": [(0, 0), (en_rise, 1), (step(WAKE_END), 0)],
        "CLAMP": [(0, 1), (clamp_fall, 0), (step(WAKE_END), 1)],
        "RST": [(0, 1)] if rst_held else [(0, 1), (step(RST_FALL), 0), (step(WAKE_END), 1)],
        "CDS": [(0, 1), (step(CDS_FALL), 0), (step(CDS_RISE), 1)],
        "SH": [(0, 1), (step(SH_FALL), 0), (step(LAST_STEP + 1), 1)],
        "DYRST": [(0, 0)],
    }
    for channel in range(4):
        start = SLOT_START + 8 * channel
        phases["DYRST"] += [(step(start), 1), (step(start + 1), 0)]
        phases[f"ADC{channel + 1}"] = [(0, 0), (step(start), 1), (step(start + 6), 0)]
        phases[f"ADCN{channel + 1}"] = [(0, 1), (step(start), 0), (step(start + 6), 1)]
        phases[f"SEL{channel + 1}"] = [(0, 0), (step(start + 1), 1), (step(start + 7), 0)]
    return "\n".join(f"V{name} {name} 0 {pwl(levels, high)}" for name, levels in phases.items())


def adc_strobe_fall(t0, channel):
    return t0 + (SLOT_START + 8 * (channel - 1) + 6) * CLOCK_S


def frame_deck(header, netlist, title, currents, t0, settled=False, rst_held=False, read=(1,), prefix=""):
    """Whole readout with its phases from PWL sources; prints each read channel's ADC sample and INT ramp."""
    vdd, dvdd = "{vdd}", "{dvdd}"
    detectors = "\n".join(f"i{k} VCOM IN{k} {current:g}n\nc{k} VCOM IN{k} 10p\ng{k} VCOM IN{k} VCOM IN{k} 0.2u"
                          for k, current in enumerate(currents, start=1))
    switches = "\n".join(f"XMadcn{k} OUT{k} ADC{k} ADCIN{k} 0 sg13_lv_nmos w=2u l=0.13u\n"
                         f"XMadcp{k} OUT{k} ADCN{k} ADCIN{k} DVDD sg13_lv_pmos w=4u l=0.13u\n"
                         f"Cadc{k} ADCIN{k} 0 1p" for k in range(1, 5))
    stop = adc_strobe_fall(t0, max(read)) + 0.1e-6
    saves = " ".join(f"v(ADCIN{k}) v(ADC{k}) v(xdut.int{k})" for k in read)
    measures = []
    for k in read:
        measures += [
            f"meas tran t_open{k} when v(ADC{k})=$&level_95 fall=1",
            f"meas tran adc{k} find v(ADCIN{k}) at=$&t_open{k}",
            f"meas tran int_start{k} find v(xdut.int{k}) at=$&t_cds_fall",
            f"meas tran int_end{k} find v(xdut.int{k}) at=$&t_sh_fall",
            f"let {prefix}adc{k}_v = adc{k}",
            f"let {prefix}dint{k}_v = int_end{k} - int_start{k}",
            f'echo "{prefix}adc{k}_v = $&{prefix}adc{k}_v"',
            f'echo "{prefix}dint{k}_v = $&{prefix}dint{k}_v"',
        ]
    measures = "\n".join(measures)
    return f"""* model bench: {title}
.include {header}
.include {netlist}
.include {ROOT}/cells/ambientreadout.sp

* supplies and bias, ramped over the first 1 us
Vavdd AVDD 0 pwl(0 0 1u {vdd})
Vdvdd DVDD 0 pwl(0 0 1u {dvdd})
Ibias AVDD IBIAS pwl(0 0 1u 1u)

* detectors
{detectors}

* phases
{phase_sources(t0, settled, rst_held, dvdd)}

* readout
Xdut AVDD 0 IBIAS IN1 IN2 IN3 IN4 VCOM EN CLAMP RST CDS SH SEL1 SEL2 SEL3 SEL4 DYRST
+ OUT1 OUT2 OUT3 OUT4 ambientreadout

* ADC input switches and sampling capacitors
{switches}

.options reltol=1e-4 vntol=1e-5 method=gear
.control
set num_threads=1
save v(DVDD) v(xdut.cdsa) v(xdut.sha) {saves}
tran 5n {stop:.6g} 0 20n
let half = vecmax(v(DVDD))/2
let level_95 = vecmax(v(DVDD))*0.95
meas tran t_cds_fall when v(xdut.cdsa)=$&half fall=1
meas tran t_sh_fall when v(xdut.sha)=$&half fall=1
{measures}
.endc
.end
"""


FRONTEND = """* biases, front end and CDS of the four channels
vdd avdd 0 {vdd}
ibias avdd ibias 1u
xbias avdd 0 ibias ena enn pbo vbpt vcn vatb bias
xvcom avdd 0 ibias pbo ena enn clampn vcom vclp1 vclp2 vclp3 vclp4 gpark vcp vcom
xcore avdd 0 in1 in2 in3 in4 vcom vclp1 vclp2 vclp3 vclp4 gpark vcn vcp vbpt vatb
+ g1 g2 g3 g4 g1 g2 g3 g4 int1 int2 int3 int4 clampa clampn rsta enn sbdi_core
xcds1 avdd 0 int1 cdsa cdsn sha shn pbo enn h1 cds
xcds2 avdd 0 int2 cdsa cdsn sha shn pbo enn h2 cds
xcds3 avdd 0 int3 cdsa cdsn sha shn pbo enn h3 cds
xcds4 avdd 0 int4 cdsa cdsn sha shn pbo enn h4 cds"""


def block_deck(header, netlist):
    """Frames after wake at 5, 0, 1 and 2 nA on channels 1 to 4, then the same with channel 2 stepping to 130 nA."""
    return f"""* model bench: front end after wake, efficiency, dark charge and crosstalk
.param iph1=5n gsh1=0.2u settled=0 rsthold=0
.param iph2=0 iph3=1n iph4=2n step2=0 tstep=6u t0=1u
.include {header}
.include {netlist}
.include {ROOT}/benches/common/phases.inc
.include {ROOT}/benches/common/detectors.inc
{FRONTEND}

* copy of Cint, ramped at 1 V/us over INT's range before EN rises
vcref cref 0 pwl(0 0 0.2u 0 0.4u 0.2)
xcref cref crefs cap_cmim w=36.5u l=36.5u
vcrefs crefs 0 0

.options reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18 method=gear
.control
set num_threads=1
save v(int1) v(int2) v(int3) v(int4) v(h1) v(h2) v(h3) v(h4) v(in1) v(vcom) v(cdsa) v(sha) i(vcrefs) @i1[current]
tran 5n 9.2u 0 20n

* integration window, CDS falling to SH falling
let half = vecmax(v(cdsa))/2
meas tran t_cds_fall when v(cdsa)=$&half fall=1
meas tran t_sh_fall when v(sha)=$&half fall=1
meas tran iph_avg avg @i1[current] from=$&t_cds_fall to=$&t_sh_fall
let vos_window = v(in1) - v(vcom)
meas tran vos_avg avg vos_window from=$&t_cds_fall to=$&t_sh_fall
meas tran i_cref avg i(vcrefs) from=0.25u to=0.35u
meas tran s1 find v(int1) at=$&t_cds_fall
meas tran e1 find v(int1) at=$&t_sh_fall
meas tran s2 find v(int2) at=$&t_cds_fall
meas tran e2 find v(int2) at=$&t_sh_fall
meas tran s3 find v(int3) at=$&t_cds_fall
meas tran e3 find v(int3) at=$&t_sh_fall
meas tran s4 find v(int4) at=$&t_cds_fall
meas tran e4 find v(int4) at=$&t_sh_fall
meas tran q1 find v(h1) at=8.7u
meas tran q2 find v(h2) at=8.7u
meas tran q3 find v(h3) at=8.7u
meas tran q4 find v(h4) at=8.7u
let tint_us = 1e6*(t_sh_fall - t_cds_fall)
let cint_pf = i_cref*1e6
let iph1_na = 1e9*iph_avg
let ioffset_pa = 1e12*vos_avg/{SHUNT_OHM:g}
let eta_dint1_v = e1 - s1
let dark_dint2_v = e2 - s2
let dark_dint3_v = e3 - s3
let dark_dint4_v = e4 - s4
echo "tint_us = $&tint_us"
echo "cint_pf = $&cint_pf"
echo "iph1_na = $&iph1_na"
echo "ioffset_pa = $&ioffset_pa"
echo "eta_dint1_v = $&eta_dint1_v"
echo "dark_dint2_v = $&dark_dint2_v"
echo "dark_dint3_v = $&dark_dint3_v"
echo "dark_dint4_v = $&dark_dint4_v"
echo "quiet1_v = $&q1"
echo "quiet2_v = $&q2"
echo "quiet3_v = $&q3"
echo "quiet4_v = $&q4"

* channel 2 steps from 0 to 130 nA inside the CDS window
alterparam step2=130n
reset
tran 5n 9.2u 0 20n
meas tran p1 find v(h1) at=8.7u
meas tran p2 find v(h2) at=8.7u
meas tran p3 find v(h3) at=8.7u
meas tran p4 find v(h4) at=8.7u
echo "step1_v = $&p1"
echo "step2_v = $&p2"
echo "step3_v = $&p3"
echo "step4_v = $&p4"
.endc
.end
"""


def leakage_deck(header, netlist):
    """The leakage bench, with the netlist that signoff gives in place of the core's schematic."""
    text = (ROOT / "benches" / "leakage.sp").read_text()
    core = ".include $ROOT/cells/sbdi_core.sp"
    if core not in text:
        raise MeasureError(f"the leakage bench no longer includes the core as '{core}'")
    text = text.replace(core, f".include {header}\n.include {netlist}")
    return text.replace("$ROOT", str(ROOT))


# runs

def run_spice(folder, name, deck):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited {result.returncode}, see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower()]
    if errors:
        raise MeasureError(f"{name}: {errors[0].strip()} (see {log})")
    return read_figures(result.stdout)


def transistor_figures(folder, header, netlist, linearity_na):
    """Every transistor figure that the parameters need, from the runs of this corner."""
    figures = {}
    figures.update(run_spice(folder, "block", block_deck(header, netlist)))
    figures.update(run_spice(folder, "leakage", leakage_deck(header, netlist)))

    # settled frames, channel 1 at 50 and 120 nA
    for name, current in (("low", 50), ("high", 120)):
        figures.update(run_spice(folder, f"settled_{name}", frame_deck(
            header, netlist, f"settled frame at {current} nA", (current, 0, 0, 0), t0=SETTLED_T0_S, settled=True,
            prefix=f"{name}_")))

    zero = run_spice(folder, "zero", frame_deck(
        header, netlist, "zero-charge frame, RST held", (AGREEMENT_NA, 0, 0, 0), t0=AFTER_WAKE_T0_S, rst_held=True))
    figures["pedestal_v"] = figure(zero, "adc1_v")

    for k, current in enumerate(linearity_na, start=1):
        point = run_spice(folder, f"lin{k}", frame_deck(
            header, netlist, f"frame after wake at {current:g} nA", (current, 0, 0, 0), t0=AFTER_WAKE_T0_S))
        figures[f"lin{k}_v"] = figure(point, "adc1_v")
        figures[f"lin{k}_dint_v"] = figure(point, "dint1_v")
    return figures


TESTBENCH = ROOT / "benches" / "model_tb.sv"


def run_model(folder, model, parameter_path, iph_na=AGREEMENT_NA):
    if not Path(model).is_file():
        raise MeasureError(f"the model {model} does not exist")
    image = Path(folder) / "model_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "sequencer.sv"),
                            str(model), str(TESTBENCH)], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {(build.stderr or build.stdout).strip()}")
    result = subprocess.run(["vvp", "-n", str(image), f"+params={parameter_path}", f"+iph1={iph_na:g}e-9"],
                            capture_output=True, text=True)
    log = Path(folder) / "model.log"
    log.write_text(result.stdout + result.stderr)
    try:
        return model_output(result.stdout + result.stderr, result.returncode)
    except MeasureError as error:
        raise MeasureError(f"{error}, see {log}")


def model_output(text, returncode):
    """Channel 1's ADC sample from the model testbench's printout."""
    failed = [line for line in text.splitlines() if re.search(r"\b(fatal|error)\b", line, re.IGNORECASE)]
    if returncode != 0 or failed:
        raise MeasureError(f"the model run failed: {failed[0].strip() if failed else f'exit {returncode}'}")
    return figure(read_figures(text), "model_out1_v")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameters from transistor runs at the signoff corner, "
                                                 "and the model's CDS output at 100 nA against the transistors'.")
    parser.add_argument("--record", action="store_true",
                        help="linearity from 50 to 120 nA in 5 nA steps instead of 4 points")
    parser.add_argument("--model", default=str(ROOT / "model" / "ambientreadout.sv"), help="model source")
    arguments = parser.parse_args(argv)

    try:
        environment = {}
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
            if not os.environ.get(name):
                raise MeasureError(f"{name} is not set")
            environment[name] = os.environ[name]
        folder = Path(environment["SIGNOFF_DIR"])
        linearity_na = RECORD_LINEARITY_NA if arguments.record else CI_LINEARITY_NA

        figures = transistor_figures(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                     linearity_na)
        values = parameters(figures, linearity_na)
        parameter_path = folder / "model.params"
        write_parameters(parameter_path, environment["SIGNOFF_CORNER"], values)

        transistors_v = figures[f"lin{linearity_na.index(AGREEMENT_NA) + 1}_v"]
        print(f"transistors_v = {transistors_v:.9g}")
        for name, value in values.items():
            if not isinstance(value, list):
                print(f"{name} = {value:.9g}")
        for name, value in creep_parts(figures, values["eta_int"]).items():
            print(f"{name} = {value:.9g}")
        print(f"eta_int_5na = {efficiency_5na(figures):.9g}")
        for k, (current, residual) in enumerate(zip(values["lin_na"], values["lin_res_pct"]), start=1):
            print(f"lin{k}_na = {current:.9g}")
            print(f"lin{k}_res_pct = {residual:.9g}")

        model_v = run_model(folder, arguments.model, parameter_path)
        print(f"model_v = {model_v:.9g}")
        print(f"error_pct = {agreement_pct(model_v, transistors_v, values['fs_v']):.9g}")
    except MeasureError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
