#!/usr/bin/env python3
"""Figures from the bench logs and wrdata files of one ngspice run."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

FULL_SCALE_A = 130e-9
NOISE_SOURCES_LISTED = 3

# the specification's nonlinearity points; inl_fs_pct adds full scale
NONLINEARITY_NA = (50.0, 75.0, 100.0, 120.0)
FULL_SCALE_NA = 130.0
CURRENT_MATCH_NA = 1e-3

# VCOM ring after CLAMP falls
RING_DELAY_S = 1e-6

# injection current as the slope of INT
SLOPE_WINDOW_S = 100e-9
SLOPE_STEP_S = 1e-9
INT_RANGE_V = 0.19

# read path: four slots at two rates, settled to 0.1% of full scale
SLOTS = (1, 2, 3, 4)
READ_RATES = ("1mhz", "2mhz")
SETTLE_BAND = 1e-3
STROBE_LEAVE = 1e-3

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
POINT_NAME = re.compile(r"iph(\d+)_na|vout(\d+)_v")
STEP_NAME = re.compile(r"step(\d+)_(us|mv)|dh\d+_step(\d+)_uv")
CROSSTALK_NAME = re.compile(r"step(\d+)_(us|na)|ref(\d+)_na|h\d+_ref(\d+)_v|dh\d+_step(\d+)_uv")


class MeasureError(Exception):
    pass


# run.log figures

def read_figures(text):
    """Map each `name = number` line of a log to its value, the last one winning.

    Names are folded to lower case, as ngspice does for its own vectors. A value
    that is not a plain number is kept as its text, so that figure() refuses it.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        fields = match.group(2).split()
        token = fields[0] if fields else ""
        # a second number means a vector was printed where a scalar belongs
        scalar = NUMBER.match(token) and not (len(fields) > 1 and NUMBER.match(fields[1]))
        figures[name] = float(token) if scalar else match.group(2).strip()
    return figures


def figure(figures, name):
    if name not in figures:
        raise MeasureError(f"{name} is missing from the log")
    value = figures[name]
    if isinstance(value, str):
        raise MeasureError(f"{name} = {value!r} is not a number")
    return value


def load_figures(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    return read_figures(text)


# wrdata files

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, time first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0].split()
    if NUMBER.match(names[0]):
        raise MeasureError(f"{path} has no header line (set wr_vecnames before wrdata)")
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names} (set wr_singlescale before wrdata)")
    if len(names) < 2:
        raise MeasureError(f"{path} holds time only")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields under {len(names)} names")
        if not all(NUMBER.match(field) for field in fields):
            raise MeasureError(f"{path} line {number}: not a number in {line.strip()!r}")
        rows.append([float(field) for field in fields])

    table = np.array(rows)
    data = {"time": table[:, 0]}
    data.update((name, table[:, index]) for index, name in enumerate(names) if index > 0)
    return data


def node_name(column_name):
    name = column_name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def column(data, *names):
    """The one signal column whose node, or its last hierarchical part, is a given name.

    The names are tried in turn, so v(in1), v(xdut.in1) and v(xdut.xcore.xfe1.in)
    all answer to column(data, "in1", "in").
    """
    signals = list(data)[1:]
    for wanted in names:
        wanted = wanted.lower()
        found = [key for key in signals
                 if node_name(key) == wanted or node_name(key).split(".")[-1] == wanted]
        if len(found) > 1:
            raise MeasureError(f"{' or '.join(names)}: several columns match ({', '.join(found)})")
        if found:
            return data[found[0]]
    raise MeasureError(f"no column named {' or '.join(names)} among {', '.join(signals)}")


def noise_names(header):
    """Vector names of a noise1 header line.

    OSDI devices name some of their parts with spaces ("onoise_n.x1.nr1_end 1
    resistance thermal noise"), so after the first onoise_ or inoise_ word a
    word without that prefix continues the name before it.
    """
    names = []
    for word in header.split():
        if names and names[-1].startswith(("onoise_", "inoise_")) and not word.startswith(("onoise_", "inoise_")):
            names[-1] += " " + word
        else:
            names.append(word)
    return names


def read_noise_sources(path):
    """Output noise density of each device at the first frequency of a noise1 plot written with wrdata.

    ngspice writes a device's total as onoise_<path> and its parts as
    onoise_<path>_<part> (flicker, idid, ...); only totals are kept.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data row")

    names = noise_names(lines[0])
    if names[0].lower() != "frequency":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not frequency (set wr_vecnames before wrdata)")
    fields = lines[1].split()
    if len(fields) != len(names):
        raise MeasureError(f"{path} line 2: {len(fields)} fields under {len(names)} names")
    if not all(NUMBER.match(field) for field in fields):
        raise MeasureError(f"{path} line 2: a field is not a number")

    sources = [(name.lower(), float(field)) for name, field in zip(names, fields)
               if name.lower().startswith("onoise_") and name.lower() != "onoise_spectrum"
               and not name.lower().startswith("onoise_total")]
    known = {name for name, _ in sources}

    # a part may repeat (PSP lists two flicker parts under one name); a total may not
    totals = {}
    for name, value in sources:
        if any(name.startswith(other + "_") for other in known if other != name):
            continue
        device = name[len("onoise_"):]
        if device in totals and totals[device] != value:
            raise MeasureError(f"{path}: {name} appears twice with different values")
        totals[device] = value
    if not totals:
        raise MeasureError(f"{path} holds no device noise source")
    negative = [name for name, value in totals.items() if value < 0]
    if negative:
        raise MeasureError(f"{path}: negative noise density for {', '.join(negative)}")
    return totals


# measurements

def line_fit_error_pct(currents, volts, span_current):
    """Worst residual from the least-squares line, in % of the line's change over span_current.

    Returns the error and the slope (volts per unit of current).
    """
    currents = np.asarray(currents, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if currents.shape != volts.shape or currents.ndim != 1:
        raise MeasureError(f"{currents.size} currents against {volts.size} voltages")
    if currents.size < 3:
        raise MeasureError(f"a line fit needs at least 3 points, got {currents.size}")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(volts))):
        raise MeasureError("a current or voltage is not finite")
    if not span_current > 0:
        raise MeasureError(f"span {span_current} is not positive")

    # centered normal equations
    current_mean = currents.mean()
    volt_mean = volts.mean()
    spread = np.sum((currents - current_mean) ** 2)
    if spread == 0:
        raise MeasureError("every point has the same current")
    slope = np.sum((currents - current_mean) * (volts - volt_mean)) / spread
    change = slope * span_current
    if change == 0:
        raise MeasureError("the fitted line is flat")

    residuals = volts - (volt_mean + slope * (currents - current_mean))
    return float(np.max(np.abs(residuals)) / abs(change) * 100), float(slope)


def settle_time(t, v, t_start, t_end, band, final=None):
    """Time after t_start at which v last leaves final +/- band within [t_start, t_end].

    final defaults to v at t_end. The crossing is interpolated between samples.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("time and signal must be equal vectors of at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards in the waveform")
    if not t_end > t_start:
        raise MeasureError(f"window end {t_end} is not after its start {t_start}")
    if not band > 0:
        raise MeasureError(f"band {band} is not positive")

    # ngspice ends a transient within rounding of tstop
    slack = 1e-9 * (t_end - t_start)
    if t[0] > t_start + slack or t[-1] < t_end - slack:
        raise MeasureError(f"window {t_start:g} to {t_end:g} is not covered by data from {t[0]:g} to {t[-1]:g}")

    if final is None:
        final = np.interp(t_end, t, v)
    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    error = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_end, t, v)])) - final

    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError(f"the signal is still outside the band at the end of the window ({t_end:g})")

    # linear crossing into the band on the side it left from
    edge = np.sign(error[last]) * band
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    if crossing > t_end - 0.02 * (t_end - t_start):
        raise MeasureError(f"the signal is outside the band until {crossing:g}, within the last 2% of the window")
    return float(crossing - t_start)


def check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("time and signal must be equal vectors of at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards in the waveform")
    if not t[-1] > t[0]:
        raise MeasureError("the waveform spans no time")
    return t, v


def ring_excursion(t, v, start, final):
    """Largest distance of v from final at or after start, with v at start interpolated."""
    t, v = check_waveform(t, v)
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"{start:g} is not inside the waveform from {t[0]:g} to {t[-1]:g}")
    values = np.concatenate(([np.interp(start, t, v)], v[t > start]))
    return float(np.max(np.abs(values - final)))


def sliding_slope(t, v, window=SLOPE_WINDOW_S, step=SLOPE_STEP_S):
    """Least-squares slope of v over a centred window, at every step of a uniform grid.

    v is interpolated linearly onto the grid, which starts at t[0]. Returns the
    window centres and the slopes there.
    """
    t, v = check_waveform(t, v)
    intervals = int(round(window / step))
    if intervals < 2 or intervals % 2:
        raise MeasureError(f"a {window:g} s window is not an even number (at least 2) of {step:g} s steps")
    count = int(np.floor((t[-1] - t[0]) / step * (1 + 1e-12))) + 1
    if count <= intervals:
        raise MeasureError(f"the waveform from {t[0]:g} to {t[-1]:g} is shorter than the {window:g} s window")

    grid = t[0] + step * np.arange(count)
    samples = np.interp(grid, t, v)
    offsets = np.arange(intervals + 1) - intervals / 2
    kernel = offsets / (np.sum(offsets ** 2) * step)
    slopes = np.correlate(samples, kernel, mode="valid")
    return grid[intervals // 2:intervals // 2 + slopes.size], slopes


def falling_edge(t, v):
    """First time v falls through the middle of its swing, interpolated between samples."""
    t, v = check_waveform(t, v)
    middle = (v.max() + v.min()) / 2
    if not v.max() - v.min() > 0.1 * max(abs(v.max()), abs(v.min())):
        raise MeasureError(f"the signal swings only from {v.min():g} to {v.max():g}, so it has no edge")
    falls = np.flatnonzero((v[:-1] >= middle) & (v[1:] < middle))
    if falls.size == 0:
        raise MeasureError("the signal never falls through the middle of its swing")
    k = falls[0]
    return float(t[k] + (middle - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))


def current_settle_time(current, settled, en_time, end_time):
    """Time from EN until the slope of INT stays within 1% of the settled frame's slope.

    current and settled are (time, INT, RST) waveforms. The two are aligned at RST
    falling and compared at equal times after it, so what the phases do to INT
    (switch kicks, the CDS release) is common to both; the band is 1% of the
    median settled slope over the stretch. The stretch runs from RST falling in
    the current frame to end_time, and INT must stay within its range there.
    """
    time, integrator, reset = (np.asarray(x, dtype=float) for x in current)
    settled_time, settled_integrator, settled_reset = (np.asarray(x, dtype=float) for x in settled)
    start = falling_edge(time, reset)
    settled_start = falling_edge(settled_time, settled_reset)
    if not en_time <= start < end_time:
        raise MeasureError(f"RST falls at {start:g}, not between EN ({en_time:g}) and the stretch end ({end_time:g})")
    settled_end = settled_start + (end_time - start)

    for label, t, v, first, last in (("current", time, integrator, en_time, end_time),
                                     ("settled", settled_time, settled_integrator, settled_start, settled_end)):
        inside = (t >= first) & (t <= last)
        if not inside.any():
            raise MeasureError(f"the {label} frame holds no sample between {first:g} and {last:g}")
        if v[inside].max() > INT_RANGE_V:
            peak = t[inside][np.argmax(v[inside])]
            raise MeasureError(f"INT leaves its {INT_RANGE_V:g} V range at {peak:g} in the {label} frame")

    centres, slopes = sliding_slope(time, integrator)
    settled_centres, settled_slopes = sliding_slope(settled_time, settled_integrator)
    margin = 1e-3 * SLOPE_STEP_S
    if centres[0] > start - SLOPE_STEP_S + margin or centres[-1] < end_time + SLOPE_STEP_S - margin:
        raise MeasureError(f"the current frame's slope from {centres[0]:g} to {centres[-1]:g} "
                           f"does not cover {start:g} to {end_time:g}")
    if settled_centres[0] > settled_start - SLOPE_STEP_S + margin or \
            settled_centres[-1] < settled_end + SLOPE_STEP_S - margin:
        raise MeasureError(f"the settled frame's slope from {settled_centres[0]:g} to {settled_centres[-1]:g} "
                           f"does not cover {settled_start:g} to {settled_end:g}")

    # one grid step either side, so that settle_time can interpolate at both ends
    judged = (centres >= start - SLOPE_STEP_S) & (centres <= end_time + SLOPE_STEP_S)
    reference = np.interp(centres[judged] - start + settled_start, settled_centres, settled_slopes)
    settled_slope = float(np.median(reference))
    if not settled_slope > 0:
        raise MeasureError(f"INT falls or stays flat in the settled frame (median slope {settled_slope:g} V/s)")

    error = slopes[judged] - reference
    time_settled = settle_time(centres[judged], error, start, end_time, 0.01 * settled_slope, final=0.0)
    return {
        "t_current_us": (start - en_time + time_settled) * 1e6,
        "slope_settled_mv_us": settled_slope * 1e-3,
        "current_rst_us": (start - en_time) * 1e6,
        "current_judged_us": (end_time - en_time) * 1e6,
    }


# subcommands

def measure_frame(folder):
    figures = load_figures(folder)
    currents = [figure(figures, f"iph{k}_na") * 1e-9 for k in range(1, 5)]
    volts = [figure(figures, f"adc{k}_v") for k in range(1, 5)]
    integration = figure(figures, "tint_us") * 1e-6
    capacitance = figure(figures, "cint_pf") * 1e-12
    if not (integration > 0 and capacitance > 0):
        raise MeasureError(f"tint_us and cint_pf must be positive, got {integration * 1e6:g} and {capacitance * 1e12:g}")

    error, slope = line_fit_error_pct(currents, volts, FULL_SCALE_A)
    return {
        "error_pct": error,
        "gain": slope * capacitance / integration,
        "fs_mv": slope * FULL_SCALE_A * 1e3,
    }


def measure_linearity(folder):
    figures = load_figures(folder)
    indices = set()
    for name in figures:
        match = POINT_NAME.fullmatch(name)
        if match:
            indices.add(int(match.group(1) or match.group(2)))
    indices = sorted(indices)
    if indices != list(range(1, len(indices) + 1)):
        raise MeasureError(f"linearity points must be numbered from 1 without a gap, found {indices}")

    points = []
    for k in indices:
        current = figure(figures, f"iph{k}_na")
        if any(abs(current - other) < CURRENT_MATCH_NA for other, _ in points):
            raise MeasureError(f"two linearity points at {current:g} nA")
        points.append((current, figure(figures, f"vout{k}_v")))

    wanted = NONLINEARITY_NA + (FULL_SCALE_NA,)
    extra = [current for current, _ in points if min(abs(current - other) for other in wanted) >= CURRENT_MATCH_NA]
    if extra:
        raise MeasureError(f"linearity point at {', '.join(f'{c:g}' for c in extra)} nA is not one of "
                           f"{', '.join(f'{c:g}' for c in wanted)} nA")

    def error_over(currents_na):
        volts = []
        for current in currents_na:
            found = [volt for other, volt in points if abs(other - current) < CURRENT_MATCH_NA]
            if not found:
                raise MeasureError(f"no linearity point at {current:g} nA (iph<k>_na and vout<k>_v)")
            volts.append(found[0])
        error, _ = line_fit_error_pct(np.array(currents_na) * 1e-9, volts, FULL_SCALE_A)
        return error

    return {"inl_pct": error_over(NONLINEARITY_NA), "inl_fs_pct": error_over(wanted)}


def strobe_times(t, strobe, hold):
    """Closing, normal sample and held sample times of one ADC strobe held for hold more.

    The strobe closes the switch where it rises through the middle of its swing.
    Both samples are taken before the strobe's fall couples into the sampling
    capacitor: the held one where the strobe leaves its high level (0.1% of its
    swing below it), the normal one hold earlier.
    """
    t, strobe = check_waveform(t, strobe)
    high, low = strobe.max(), strobe.min()
    if not high - low > 0.1 * max(abs(high), abs(low)):
        raise MeasureError(f"the ADC strobe swings only from {low:g} to {high:g}")
    middle = (high + low) / 2
    rises = np.flatnonzero((strobe[:-1] < middle) & (strobe[1:] >= middle))
    if rises.size == 0:
        raise MeasureError("the ADC strobe never rises")
    k = rises[0]
    closing = t[k] + (middle - strobe[k]) / (strobe[k + 1] - strobe[k]) * (t[k + 1] - t[k])

    falls = np.flatnonzero((t[:-1] > closing) & (strobe[:-1] >= middle) & (strobe[1:] < middle))
    if falls.size == 0:
        raise MeasureError(f"the ADC strobe never falls after it closes at {closing:g}")
    # the switch's gate charge kicks the strobe at the edges, so its high level is the median
    high = float(np.median(strobe[strobe >= middle]))
    level = high - STROBE_LEAVE * (high - low)
    above = np.flatnonzero(strobe[:falls[0] + 1] >= level)
    if above.size == 0 or t[above[-1]] <= closing:
        raise MeasureError(f"the ADC strobe never reaches its high level between {closing:g} and its fall")
    k = above[-1]
    held = t[k] + (level - strobe[k]) / (strobe[k + 1] - strobe[k]) * (t[k + 1] - t[k])
    sample = held - hold
    if not sample > closing:
        raise MeasureError(f"the strobe is high from {closing:g} to {held:g}, not longer than the {hold:g} s hold")
    return closing, sample, held


def select_rise(t, select, before):
    """Time at which SEL first rises through the middle of its swing, which must come before `before`."""
    t, select = check_waveform(t, select)
    high, low = select.max(), select.min()
    if not high - low > 0.1 * max(abs(high), abs(low)):
        raise MeasureError(f"SEL swings only from {low:g} to {high:g}")
    middle = (high + low) / 2
    rises = np.flatnonzero((select[:-1] < middle) & (select[1:] >= middle))
    if rises.size == 0:
        raise MeasureError("SEL never rises")
    k = rises[0]
    rise = t[k] + (middle - select[k]) / (select[k + 1] - select[k]) * (t[k + 1] - t[k])
    if not rise < before:
        raise MeasureError(f"SEL rises at {rise:g}, not before the sample at {before:g}")
    return float(rise)


def read_slots(folder, rate, hold):
    """Each slot's currents, SEL and strobe times, samples and waveform at one read rate."""
    figures = load_figures(folder)
    slots = {}
    for k in SLOTS:
        data = read_wrdata(Path(folder) / f"read_{rate}_{k}.txt")
        time, adc = check_waveform(data["time"], column(data, f"adc{k}"))
        _, sample_time, held_time = strobe_times(time, column(data, f"adcg{k}"), hold)
        slots[k] = {
            "current": figure(figures, f"iph{k}_{rate}_na") * 1e-9,
            "select": select_rise(time, column(data, f"sel{k}"), sample_time),
            "held_time": held_time,
            "sample": float(np.interp(sample_time, time, adc)),
            "held": float(np.interp(held_time, time, adc)),
            "wave": (time, adc),
        }
    return slots


def settled_reads(folder):
    """Both rates' slots, each with its settling time, and full scale.

    Full scale is the least-squares slope of the held 2 MHz samples against the
    channel currents, times 130 nA. A slot settles where its ADC input last
    enters 0.1% of full scale around its held sample, counted from SEL rising,
    where the read current turns on. The sequencer closes the ADC switch a
    step earlier, with DYRST, so the strobe is no origin for the read.
    """
    hold = figure(load_figures(folder), "hold_ns") * 1e-9
    if not hold > 0:
        raise MeasureError(f"hold_ns = {hold * 1e9:g} is not positive")
    reads = {rate: read_slots(folder, rate, hold) for rate in READ_RATES}

    full_scale_reads = reads["2mhz"]
    _, slope = line_fit_error_pct([full_scale_reads[k]["current"] for k in SLOTS],
                                  [full_scale_reads[k]["held"] for k in SLOTS], FULL_SCALE_A)
    full_scale = slope * FULL_SCALE_A
    band = SETTLE_BAND * abs(full_scale)
    for slots in reads.values():
        for slot in slots.values():
            slot["settle"] = settle_time(*slot["wave"], slot["select"], slot["held_time"], band, final=slot["held"])
    return reads, full_scale


def measure_settling(folder):
    """Every slot's sample against the same read held, at 1 and 2 MHz, in % of full scale.

    slot_match is the spread of the four 1 MHz samples, which must all be at one current.
    """
    reads, full_scale = settled_reads(folder)

    results = {}
    worst = {}
    for rate, slots in reads.items():
        errors = {k: 100 * (slots[k]["sample"] - slots[k]["held"]) / abs(full_scale) for k in SLOTS}
        slowest = max(SLOTS, key=lambda k: slots[k]["settle"])
        largest = max(SLOTS, key=lambda k: abs(errors[k]))
        worst[rate] = (slowest, slots[slowest]["settle"] * 1e9, largest, abs(errors[largest]))
        for k in SLOTS:
            results[f"error{k}_{rate}_pct"] = errors[k]
            results[f"t{k}_{rate}_ns"] = slots[k]["settle"] * 1e9

    matched = reads["1mhz"]
    currents = {matched[k]["current"] for k in SLOTS}
    if max(currents) - min(currents) >= CURRENT_MATCH_NA * 1e-9:
        raise MeasureError(f"slot_match needs the four 1 MHz channels at one current, not "
                           f"{', '.join(f'{c * 1e9:g}' for c in sorted(currents))} nA")
    samples = [matched[k]["sample"] for k in SLOTS]

    summary = {
        "t_ns": worst["2mhz"][1],
        "t_slot": worst["2mhz"][0],
        "t_1mhz_ns": worst["1mhz"][1],
        "t_1mhz_slot": worst["1mhz"][0],
        "read_error_pct": worst["1mhz"][3],
        "read_error_slot": worst["1mhz"][2],
        "read_error_2mhz_pct": worst["2mhz"][3],
        "read_error_2mhz_slot": worst["2mhz"][2],
        "slot_match_pct": 100 * (max(samples) - min(samples)) / abs(full_scale),
        "fs_mv": full_scale * 1e3,
        "listing": ["full scale: least-squares slope of the held 2 MHz samples against the channel currents, "
                    "times 130 nA",
                    "t_ns, t_1mhz_ns and t<k>_<rate>_ns: from SEL rising to 0.1% FS of the held sample"],
    }
    return {**summary, **results}


def measure_wake(folder):
    figures = load_figures(folder)
    start = figure(figures, "en_rise_us") * 1e-6
    end = figure(figures, "wake_end_us") * 1e-6
    data = read_wrdata(Path(folder) / "wake.txt")

    times = {}
    for label, names, final_name in (("in", ("in1", "in"), "in1_final_v"), ("g", ("g1", "g"), "g1_final_v")):
        final = figure(figures, final_name)
        if final == 0:
            raise MeasureError(f"{final_name} is zero, so 1% of it is no band")
        times[label] = settle_time(data["time"], column(data, *names), start, end, 0.01 * abs(final), final=final)

    clamp = figure(figures, "clamp_fall_us") * 1e-6
    if not start < clamp < end:
        raise MeasureError(f"CLAMP falls at {clamp:g}, not between EN ({start:g}) and the wake end ({end:g})")
    ring = ring_excursion(data["time"], column(data, "vcom"), clamp + RING_DELAY_S, figure(figures, "vcom_final_v"))

    results = {
        "t_us": max(times.values()) * 1e6,
        "t_in_us": times["in"] * 1e6,
        "t_g_us": times["g"] * 1e6,
        "vcom_ring_mv": ring * 1e3,
    }

    # A failed post would void t_us as well, and a VCOM that rings through the
    # stretch must still read as a late wake, so an injection current that
    # cannot be judged is reported and left out, and its own row fails unmeasured.
    try:
        current = read_wrdata(Path(folder) / "wake_current.txt")
        settled = read_wrdata(Path(folder) / "wake_settled.txt")
        waveforms = [(data["time"], column(data, "int1", "int"), column(data, "rsta")) for data in (current, settled)]
        results.update(current_settle_time(*waveforms, start, figure(figures, "current_end_us") * 1e-6))
    except MeasureError as error:
        print(f"measure.py wake: t_current_us not measured: {error}", file=sys.stderr)
    return results


def numbered_frames(figures, pattern, what, names):
    """The frame numbers k that a name pattern finds in the log, which must run from 1 without a gap."""
    frames = sorted({int(next(group for group in match.groups() if group and group.isdigit()))
                     for match in map(pattern.fullmatch, figures) if match})
    if not frames:
        raise MeasureError(f"no {what} ({names}) in the log")
    if frames != list(range(1, len(frames) + 1)):
        raise MeasureError(f"{what}s must be numbered from 1 without a gap, found {frames}")
    return frames


def measure_crosstalk(folder):
    """Worst change of a quiet channel's CDS output in a window where the stepping channel steps, in % of full scale.

    Each window k is judged against the reference run's window k, in which the
    stepping channel holds the level that window k starts from. Full scale is
    the stepping channel's own output in the reference windows at 130 nA less
    that at 0, both averaged.
    """
    figures = load_figures(folder)
    stepping = figure(figures, "step_channel")
    if stepping not in (1, 2, 3, 4):
        raise MeasureError(f"step_channel = {stepping:g} is not a channel from 1 to 4")
    stepping = int(stepping)
    quiet = [c for c in range(1, 5) if c != stepping]

    frames = numbered_frames(figures, CROSSTALK_NAME, "step window", "step<k>_us, step<k>_na, dh<c>_step<k>_uv")
    levels = {}
    for k in frames:
        level = figure(figures, f"ref{k}_na")
        if min(abs(level), abs(level - FULL_SCALE_NA)) >= CURRENT_MATCH_NA:
            raise MeasureError(f"reference window {k} holds {level:g} nA, neither 0 nor {FULL_SCALE_NA:g} nA")
        levels[k] = round(level)
    outputs = {level: [figure(figures, f"h{stepping}_ref{k}_v") for k in frames if levels[k] == level]
               for level in (0, round(FULL_SCALE_NA))}
    if not all(outputs.values()):
        raise MeasureError(f"the reference windows need both 0 and {FULL_SCALE_NA:g} nA, found only "
                           f"{', '.join(f'{level} nA' for level, volts in outputs.items() if volts)}")
    full_scale = np.mean(outputs[round(FULL_SCALE_NA)]) - np.mean(outputs[0])
    if full_scale == 0:
        raise MeasureError("the stepping channel reads the same at 0 and at full scale")

    changes = []
    for k in frames:
        onset = figure(figures, f"step{k}_us")
        size = figure(figures, f"step{k}_na")
        if abs(abs(size) - FULL_SCALE_NA) >= CURRENT_MATCH_NA:
            raise MeasureError(f"window {k} steps by {size:g} nA, not by {FULL_SCALE_NA:g} nA")
        if abs(levels[k] + size - FULL_SCALE_NA / 2) > FULL_SCALE_NA / 2 + CURRENT_MATCH_NA:
            raise MeasureError(f"window {k} steps by {size:g} nA from {levels[k]} nA, out of 0 to full scale")
        for c in quiet:
            change = figure(figures, f"dh{c}_step{k}_uv") * 1e-6
            changes.append((100 * abs(change) / abs(full_scale), k, c, onset, size))

    worst = max(changes)
    results = {
        "xtalk_pct": worst[0],
        "worst_window": worst[1],
        "worst_channel": worst[2],
        "worst_step_us": worst[3],
        "worst_step_na": worst[4],
        "fs_mv": full_scale * 1e3,
    }
    for name, sign in (("rising_pct", 1), ("falling_pct", -1)):
        group = [change for change in changes if change[4] * sign > 0]
        if group:
            results[name] = max(group)[0]
    return results


def measure_supply(folder):
    """Worst change of a CDS output in a frame with an AVDD step, against the steady frame, in % of full scale.

    Full scale is the steady frame's least-squares slope of H against the
    channels' photocurrents, times 130 nA.
    """
    figures = load_figures(folder)
    channels = range(1, 5)
    currents = {c: figure(figures, f"iph{c}_na") for c in channels}
    reference = {c: figure(figures, f"h{c}_ref_v") for c in channels}
    _, slope = line_fit_error_pct([currents[c] * 1e-9 for c in channels], [reference[c] for c in channels],
                                  FULL_SCALE_A)
    full_scale = abs(slope) * FULL_SCALE_A

    frames = numbered_frames(figures, STEP_NAME, "step frame", "step<k>_us, step<k>_mv, dh<c>_step<k>_uv")

    changes = []
    for k in frames:
        onset = figure(figures, f"step{k}_us")
        size = figure(figures, f"step{k}_mv")
        if not abs(size) > 1:
            raise MeasureError(f"AVDD moved by {size:g} mV in step frame {k}, so it is no step")
        for c in channels:
            change = figure(figures, f"dh{c}_step{k}_uv") * 1e-6
            changes.append((100 * abs(change) / full_scale, k, c, onset, size))

    worst = max(changes)
    results = {
        "step_pct": worst[0],
        "worst_frame": worst[1],
        "worst_channel": worst[2],
        "worst_step_us": worst[3],
        "worst_step_mv": worst[4],
        "fs_mv": full_scale * 1e3,
    }
    for current in sorted(set(currents.values())):
        if abs(current - round(current)) >= CURRENT_MATCH_NA or round(current) < 0:
            raise MeasureError(f"channel current {current:g} nA is not a whole number of nA")
        group = [change for change in changes if currents[change[2]] == current]
        results[f"step{round(current)}_pct"] = max(group)[0]
    return results


def measure_loop(folder):
    figures = load_figures(folder)
    margins = {name: figure(figures, f"{name}_deg") for name in ("pm5", "pm130")}
    worst = min(margins, key=margins.get)
    return {"pm_deg": margins[worst], "pm_worst_na": 5 if worst == "pm5" else 130}


def noise_listing(folder):
    """The largest device sources, input-referred, as figures and as lines naming each device."""
    transfer = figure(load_figures(folder), "transfer_aa")
    if not transfer > 0:
        raise MeasureError(f"transfer_aa = {transfer:g} is not positive")
    totals = read_noise_sources(Path(folder) / "noise_sources.txt")
    largest = sorted(totals.items(), key=lambda item: item[1], reverse=True)[:NOISE_SOURCES_LISTED]

    figures = {f"source{rank}_fa": 1e15 * value / transfer for rank, (_, value) in enumerate(largest, start=1)}
    lines = [f"source {rank}: {device}" for rank, (device, _) in enumerate(largest, start=1)]
    return figures, lines


def measure_noise(folder):
    # in_fa comes from the deck, and a failed post would void it, so a listing
    # that cannot be made is reported and leaves the run standing
    try:
        figures, lines = noise_listing(folder)
    except MeasureError as error:
        print(f"measure.py noise: listing not made: {error}", file=sys.stderr)
        return {}
    return {**figures, "listing": lines}


SUBCOMMANDS = {
    "frame": (measure_frame,
              "reads iph1_na..iph4_na, adc1_v..adc4_v, tint_us, cint_pf; prints error_pct, gain, fs_mv"),
    "linearity": (measure_linearity,
                  "reads iph<k>_na, vout<k>_v for k = 1..5 at 50, 75, 100, 120 and 130 nA in any order; "
                  "prints inl_pct (the first four) and inl_fs_pct (all five)"),
    "settling": (measure_settling,
                 "reads hold_ns, iph<k>_<rate>_na and columns adc<k>, adcg<k>, sel<k> of read_<rate>_<k>.txt for "
                 "slots k = 1..4 at rates 1mhz and 2mhz, each slot's run holding its read for hold_ns; prints t_ns "
                 "(slowest 2 MHz slot from SEL rising to 0.1% FS of its held sample) and t_1mhz_ns, read_error_pct (worst 1 MHz "
                 "sample against its held sample, % FS) and read_error_2mhz_pct, slot_match_pct (spread of the "
                 "1 MHz samples), fs_mv, the worst slots and every slot's figures"),
    "crosstalk": (measure_crosstalk,
                  "reads step_channel and, for windows k = 1..N, step<k>_us, step<k>_na, ref<k>_na, "
                  "h<c>_ref<k>_v and dh<c>_step<k>_uv; prints xtalk_pct, the worst quiet change in % FS, "
                  "rising_pct, falling_pct, the worst's window, channel, onset and step, and fs_mv"),
    "supply": (measure_supply,
               "reads iph1_na..iph4_na, h1_ref_v..h4_ref_v (steady frame) and step<k>_us, step<k>_mv, "
               "dh1_step<k>_uv..dh4_step<k>_uv (change against it) for k = 1..N; prints step_pct, the worst in % FS, "
               "step<I>_pct for each channel current I nA, the worst's frame, channel, onset and step, and fs_mv"),
    "loop": (measure_loop,
             "reads pm5_deg and pm130_deg; prints pm_deg, the lower, and pm_worst_na, its current"),
    "noise": (measure_noise,
              "reads transfer_aa and noise_sources.txt (wrdata of the noise1 plot); "
              "prints source1_fa..source3_fa, the largest devices input-referred, and their paths"),
    "wake": (measure_wake,
             "reads en_rise_us, clamp_fall_us, wake_end_us, in1_final_v, g1_final_v, vcom_final_v, current_end_us, "
             "columns in1 (or in), g1 (or g), vcom of wake.txt and int1 (or int), rsta of wake_current.txt and "
             "wake_settled.txt; prints t_us, t_in_us, t_g_us, vcom_ring_mv (VCOM's largest distance from its "
             "final value from 1 us after CLAMP falls), t_current_us, slope_settled_mv_us, current_rst_us, "
             "current_judged_us"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print bench figures as 'name = number' from run.log and wrdata files in a run folder.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, about) in SUBCOMMANDS.items():
        command = commands.add_parser(name, help=about, description=about)
        command.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set and no --dir was given")
        if not Path(folder).is_dir():
            raise MeasureError(f"run folder {folder} does not exist")
        results = SUBCOMMANDS[arguments.command][0](folder)
    except MeasureError as error:
        print(f"measure.py {arguments.command}: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        if name != "listing":
            print(f"{name} = {value:.9g}")
    for line in results.get("listing", []):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
