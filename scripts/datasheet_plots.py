#!/usr/bin/env python3
"""Datasheet curves (efficiency, wake, output settling) from bench run folders, as PNG in doc/."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import (SETTLE_BAND, MeasureError, column, figure, load_figures, read_wrdata,  # noqa: E402
                     settled_reads)

CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
REFERENCE_CURRENT = 5e-9
SWEEP_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_iph1_(?P<value>[-+0-9.eE]+[a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SIZE_INCHES = (6, 4)
SETTLING_SPAN_S = 500e-9
DPI = 100


# readers

def spice_value(text):
    """A SPICE number such as 2n, 2.5e-9 or 1meg; a trailing unit such as A is ignored."""
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    suffix = match.group(2).lower()
    for prefix in ("meg", "f", "p", "n", "u", "m", "k"):
        if suffix.startswith(prefix):
            return float(match.group(1)) * SCALE[prefix]
    if suffix and suffix != "a":
        raise MeasureError(f"{text!r} has an unknown scale {match.group(2)!r}")
    return float(match.group(1))


def bench_folder(run_folder, bench):
    folder = Path(run_folder) / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder} does not exist (no {bench} run in {run_folder})")
    return folder


def corner_folders(run_folder, bench):
    folder = bench_folder(run_folder, bench)
    missing = [corner for corner in CORNERS if not (folder / corner).is_dir()]
    if missing:
        raise MeasureError(f"{folder} has no run at {', '.join(missing)}")
    return {corner: folder / corner for corner in CORNERS}


def read_efficiency(run_folder):
    """eta_pct, eta_int_pct and the frame's charge beyond Iph t of each corner against iph1, from an --at iph1 sweep.

    Every run also holds a dark frame after wake (creep_fc); the runs of one corner must agree on it, and it
    gives the curve its point at 0 nA.
    """
    folder = bench_folder(run_folder, "efficiency")
    points = {corner: [] for corner in CORNERS}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = SWEEP_FOLDER.match(run.name)
        if not match:
            raise MeasureError(f"{run} is not a run of an iph1 sweep (corner_iph1_value)")
        corner = match.group("corner")
        if corner not in points:
            continue
        figures = load_figures(run)
        points[corner].append((spice_value(match.group("value")), figure(figures, "eta_pct"),
                               figure(figures, "eta_int_pct"), figure(figures, "tint_us"),
                               figure(figures, "creep_fc")))

    curves = {}
    for corner, rows in points.items():
        if len(rows) < 2:
            raise MeasureError(f"{folder}: {len(rows)} iph1 point(s) at {corner}, a curve needs 2")
        table = np.array(sorted(rows))
        if np.any(np.diff(table[:, 0]) == 0):
            raise MeasureError(f"{folder}: one iph1 value twice at {corner}")
        dark = table[:, 4]
        if np.ptp(dark) > max(0.01, 0.01 * np.max(np.abs(dark))):
            raise MeasureError(f"{folder}: the dark frames at {corner} disagree ({np.min(dark):g} to {np.max(dark):g} fC)")
        curves[corner] = {"iph": table[:, 0], "eta_pct": table[:, 1], "eta_int_pct": table[:, 2],
                          "excess_fc": excess_charge(table[:, 1], table[:, 0], table[:, 3] * 1e-6),
                          "dark_fc": float(np.mean(dark))}
    return curves


def excess_charge(eta_pct, iph, tint):
    """Input charge of the frame after wake beyond Iph times the window, in fC.

    eta_pct is the frame's change of the output against the settled chain's 5 nA step, so the frame
    carries eta_pct/100 times 5 nA times the window; the dark frame's creep_fc is the same measure at 0 nA.
    """
    eta_pct, iph, tint = (np.asarray(value, dtype=float) for value in (eta_pct, iph, tint))
    return 1e15 * (eta_pct / 100 * REFERENCE_CURRENT - iph) * tint


def referred_to_current(eta_pct, iph):
    """eta_pct rescaled from the bench's 5 nA reference step to the current of the frame."""
    return np.asarray(eta_pct, dtype=float) * REFERENCE_CURRENT / np.asarray(iph, dtype=float)


def read_wake(run_folder):
    """IN1 - VCOM in mV and G1 in V against time from EN rising in us, at each corner."""
    curves = {}
    for corner, folder in corner_folders(run_folder, "wake").items():
        en_rise = figure(load_figures(folder), "en_rise_us") * 1e-6
        data = read_wrdata(folder / "wake.txt")
        time = data["time"]
        if time[0] > en_rise or time[-1] <= en_rise:
            raise MeasureError(f"{folder / 'wake.txt'} does not span EN rising at {en_rise:g} s")
        after = time >= en_rise
        curves[corner] = {
            "time_us": (time[after] - en_rise) * 1e6,
            "in_mv": (column(data, "in1")[after] - column(data, "vcom")[after]) * 1e3,
            "g_v": column(data, "g1")[after],
        }
    return curves


def read_settling(run_folder):
    """The ADC input over the slowest 2 MHz read of each corner, from SEL rising, and its 0.1% band."""
    curves = {}
    for corner, folder in corner_folders(run_folder, "settling").items():
        reads, full_scale = settled_reads(folder)
        slots = reads["2mhz"]
        slowest = max(slots, key=lambda k: slots[k]["settle"])
        time, adc = slots[slowest]["wave"]
        start = slots[slowest]["select"]
        end = start + SETTLING_SPAN_S
        inside = (time > start) & (time < end)
        window = np.concatenate(([start], time[inside], [end]))
        curves[corner] = {
            "time_ns": (window - start) * 1e9,
            "adc_v": np.interp(window, time, adc),
            "final_v": slots[slowest]["held"],
            "band_mv": SETTLE_BAND * abs(full_scale) * 1e3,
            "slot": slowest,
        }
    return curves


# plots

def new_figure(rows=1):
    figure_, axes = plt.subplots(rows, 1, sharex=True, squeeze=False, figsize=SIZE_INCHES)
    return figure_, axes[:, 0]


def finish(figure_, title, source, target, bottom=0.03):
    figure_.suptitle(title, fontsize=10)
    figure_.text(0.01, 0.01, f"generated by scripts/datasheet_plots.py from {source}", fontsize=6, color="0.4")
    figure_.tight_layout(rect=(0, bottom, 1, 1))
    figure_.savefig(target, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure_)


def plot_efficiency(curves, target, source="the efficiency bench, extracted core"):
    figure_, (axis, charge) = plt.subplots(2, 1, squeeze=True, figsize=(SIZE_INCHES[0], SIZE_INCHES[1] * 1.5))
    for corner, curve in curves.items():
        iph_na = curve["iph"] * 1e9
        axis.plot(iph_na, curve["eta_int_pct"], "o-", color=COLORS[corner], linewidth=1, markersize=3,
                  label=f"{corner} eta_int_pct")
        axis.plot(iph_na, referred_to_current(curve["eta_pct"], curve["iph"]), "s--", color=COLORS[corner],
                  linewidth=1, markersize=3, label=f"{corner} eta_pct x 5 nA / Iph")
        charge.plot(np.concatenate(([0.0], iph_na)), np.concatenate(([curve["dark_fc"]], curve["excess_fc"])),
                    "o-", color=COLORS[corner], linewidth=1, markersize=3, label=corner)
    axis.axhline(95, color="0.3", linewidth=0.8, linestyle=":")
    axis.set_xscale("log")
    currents_na = sorted({value for curve in curves.values() for value in np.round(curve["iph"] * 1e9, 6)})
    axis.set_xticks(currents_na, [f"{value:g}" for value in currents_na])
    axis.minorticks_off()
    axis.set_xlabel("photocurrent Iph (nA)")
    axis.set_ylabel("efficiency (%)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    # 0 nA has no efficiency, but it has a charge: the dark frame's
    charge.set_xscale("symlog", linthresh=1)
    charge.set_xticks([0.0] + currents_na, ["0"] + [f"{value:g}" for value in currents_na])
    charge.minorticks_off()
    charge.axhline(1, color="0.3", linewidth=0.8, linestyle=":")
    charge.set_xlabel("photocurrent Iph (nA)")
    charge.set_ylabel("charge beyond Iph t (fC)")
    charge.grid(True, linewidth=0.3)
    charge.legend(fontsize=6)
    # eta_pct divides by the bench's settled 5 nA step, whatever the frame's current
    figure_.text(0.01, 0.035, "eta_pct holds at 5 nA only (its reference is the bench's settled 5 nA step), so it is "
                 "shown times 5 nA / Iph;\neta_int_pct uses the frame's own Iph. Dotted: 95 %.\n"
                 "Below: the frame's input charge (eta_pct times 5 nA t) less Iph t; at 0 nA the dark frame after wake. "
                 "Dotted: the 1 fC dark-charge limit.", fontsize=6)
    finish(figure_, "Injection efficiency and charge against photocurrent, after wake", source, target, bottom=0.09)


def plot_wake(curves, target, source="the wake bench, extracted core, 50 nA"):
    figure_, (top, bottom) = new_figure(2)
    for corner, curve in curves.items():
        top.plot(curve["time_us"], curve["in_mv"], color=COLORS[corner], linewidth=0.8, label=corner)
        bottom.plot(curve["time_us"], curve["g_v"], color=COLORS[corner], linewidth=0.8, label=corner)
    top.set_ylabel("IN1 - VCOM (mV)", fontsize=8)
    bottom.set_ylabel("G1 (V)", fontsize=8)
    bottom.set_xlabel("time from EN rising (us)")
    for axis in (top, bottom):
        axis.axvline(1.5, color="0.3", linewidth=0.6, linestyle=":")
        axis.grid(True, linewidth=0.3)
    top.legend(fontsize=7)
    top.annotate("CLAMP falls", (1.55, 0.9), xycoords=("data", "axes fraction"), fontsize=6)
    finish(figure_, "Wake of the input node and the injection gate", source, target)


def plot_settling(curves, target, source="the settling bench on the whole chain"):
    figure_, (top, bottom) = new_figure(2)
    band = max(curve["band_mv"] for curve in curves.values())
    for corner, curve in curves.items():
        error_mv = (curve["adc_v"] - curve["final_v"]) * 1e3
        label = f"{corner}, slot {curve['slot']}"
        top.plot(curve["time_ns"], curve["adc_v"], color=COLORS[corner], linewidth=0.8, label=label)
        bottom.plot(curve["time_ns"], error_mv, color=COLORS[corner], linewidth=0.8, label=label)
        bottom.axhline(curve["band_mv"], color=COLORS[corner], linewidth=0.5, linestyle=":")
        bottom.axhline(-curve["band_mv"], color=COLORS[corner], linewidth=0.5, linestyle=":")
    bottom.set_ylim(-6 * band, 6 * band)
    top.set_ylabel("ADC input (V)", fontsize=8)
    bottom.set_ylabel("from held read (mV)", fontsize=8)
    bottom.set_xlabel("time from SEL rising (ns)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    top.legend(fontsize=7)
    bottom.annotate("dotted: 0.1 % of full scale", (0.55, 0.05), xycoords="axes fraction", fontsize=6)
    finish(figure_, "Output settling into the 1 pF ADC load, slowest slot at 2 MHz", source, target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the datasheet curves from bench run folders.")
    parser.add_argument("--efficiency", type=Path, required=True, help="run folder of an iph1 sweep of efficiency")
    parser.add_argument("--wake", type=Path, required=True, help="run folder of wake at tt, slow_cold, fast_hot")
    parser.add_argument("--settling", type=Path, required=True,
                        help="run folder of settling at tt, slow_cold, fast_hot")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)

    try:
        plots = [
            (plot_efficiency, read_efficiency(arguments.efficiency), "efficiency_vs_current.png"),
            (plot_wake, read_wake(arguments.wake), "wake.png"),
            (plot_settling, read_settling(arguments.settling), "settling.png"),
        ]
    except MeasureError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    for plot, curves, name in plots:
        target = arguments.out / name
        plot(curves, target)
        print(f"{target}: {target.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
