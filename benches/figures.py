import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from settling import SettlingError, settled_value

# CLOCK AND TARGETS
PERIOD = 500e-9
SAMPLE_LEAD = 1e-9  # the output is read this long before the 50% point of the falling ph1 edge
CM_TARGET = 1.5
MIN_SAMPLES = 3

# FILES AND COLUMNS
FILES = {
    "filter_dc": {"filter_dc.txt": ("time", "ph1", "inp", "inn", "outp", "outn", "idd")},
    "filter_sine": {"filter_sine.txt": ("time", "ph1", "inp", "inn", "outp", "outn")},
    "filter_startup": {"filter_startup.txt": ("time", "ph1", "v1p", "v1n", "outp", "outn")},
    "ota_offset": {"ota_offset.txt": ("time", "ph1", "outp", "outn")},
    "settle": {"settle_normal.txt": ("time", "phase", "outp", "outn"),
               "settle_long.txt": ("time", "phase", "outp", "outn")},
    "tg_ron": {"tg_ron.txt": ("v-sweep", "drop", "current")},
    "cm_step": {"cm_step.txt": ("time", "ph1", "ph2", "v1p", "v1n", "outp", "outn", "x1p", "x1n", "x2p", "x2n")},
    "power_up": {"power_up.txt": ("time", "ph1", "v1p", "v1n", "outp", "outn", "x1p", "x1n", "x2p", "x2n")},
}
CLOCK_ALIASES = {"ph1": ("ph1", "clk")}

# STEP DETECTION
DC_STEP = 0.1
DC_ZERO_LIMIT = 0.02
DC_STEP_LIMIT = 0.05
MIN_WINDOW_PERIODS = 4
# The filter's step response rings with a pole radius of 0.803 a sample, so each
# level is read as the final value of a second-order fit to its samples, from
# 1 us after its edge, and the common mode over its last quarter.
DC_FIT_SKIP = 1e-6
DC_CM_FRACTION = 0.25

# SINE FIT
SINE_FREQUENCY = 100e3
SINE_SKIP_PERIODS = 2
SINE_FIT_PERIODS = 3

# START-UP AND OFFSET
STARTUP_TIME = 8e-6
POWER_UP_TIME = 30e-6
OFFSET_PERIODS = 2

# PRE-ROLL STATE: figure, columns, reference column (none: against 1.5 V)
OTA_PREROLL_TIME = 5.95e-6  # ota_offset, which holds a single OTA
FILTER_PREROLL_TIME = 5.95e-6  # filter_dc and filter_sine, after a 6 us pre-roll
SETTLE_PREROLL_TIME = 4.95e-6  # int1_settle and int2_settle, after a 5 us pre-roll
PREROLL = {
    "filter": (("preroll_xcm1_mv", "x1p", "x1n", "xref1"), ("preroll_xcm2_mv", "x2p", "x2n", "xref2"),
               ("preroll_ocm1_mv", "v1p", "v1n", None), ("preroll_ocm2_mv", "outp", "outn", None)),
    "ota": (("preroll_xcm_mv", "xp", "xn", "xref"), ("preroll_ocm_mv", "outp", "outn", None)),
}

# SETTLING
SETTLE_STEP = 0.4
SETTLE_BAND = 0.4e-3
SETTLE_STEP_TOLERANCE = 0.05
LONG_PHASE_MIN = 1e-6
EDGE_MATCH = 5e-9
TRACK_TOLERANCE = 2e-3

# COMMON-MODE STEPS: control node and OTA of each step, with the columns that its CMFB senses
STEP_PHASES = 40
STEP_WIDTH = 10e-9
STEP_MIN_ERROR = 5e-3
STEPS = {
    "pctl1": ("x1p", "x1n"),
    "nctl2": ("outp", "outn"),
    "nctl1": ("v1p", "v1n"),
    "pctl2": ("x2p", "x2n"),
}


class FigureError(Exception):
    pass


# READING
def read_table(path, columns, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise FigureError(f"{path}: no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise FigureError(f"{path}: not numeric ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise FigureError(f"{path}: rows do not match the header of {len(names)} names")
    table = {}
    for column in columns:
        choices = CLOCK_ALIASES.get(column, (column,))
        found = [name for name in choices if name in names]
        if not found:
            raise FigureError(f"{path}: no column {' or '.join(choices)}")
        table[column] = data[:, names.index(found[0])]
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: NaN or infinite values")
    time = table[scale]
    if len(time) < 10 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise FigureError(f"{path}: {scale} column too short or not increasing")
    return table


def read_parameters(path, keys):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        key, equals, value = line.partition("=")
        try:
            values[key.strip().lower()] = float(value)
        except ValueError:
            raise FigureError(f"{path}: bad line '{line}'") from None
        if not equals:
            raise FigureError(f"{path}: bad line '{line}'")
    for key in keys:
        if key not in values or not math.isfinite(values[key]):
            raise FigureError(f"{path}: no value for {key}")
    return values


# CLOCK EDGES
def crossings(time, signal, rising):
    low, high = np.min(signal), np.max(signal)
    if high - low < 0.5:
        raise FigureError("clock column does not toggle")
    level = 0.5 * (low + high)
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def end_of_ph1(table):
    instants = crossings(table["time"], table["ph1"], rising=False) - SAMPLE_LEAD
    return instants[instants >= table["time"][0]]


def sample(table, name, instants):
    return np.interp(instants, table["time"], table[name])


def window_mean(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return np.trapezoid(values, points) / (stop - start)


def require_samples(instants, what):
    if len(instants) < MIN_SAMPLES:
        raise FigureError(f"{what}: only {len(instants)} end-of-ph1 samples")
    return instants


def preroll(table, kind, moment):
    """Common-mode state at the end of the pre-roll, in mV."""
    time = table["time"]
    if not time[0] < moment < time[-1]:
        raise FigureError(f"record does not cover the end of the pre-roll at {moment:.3g} s")
    figures = {}
    for name, positive, negative, against in PREROLL[kind]:
        for column in (positive, negative) + ((against,) if against else ()):
            if column not in table:
                raise FigureError(f"no column {column} for {name}")
        reference = np.interp(moment, time, table[against]) if against else CM_TARGET
        common = 0.5 * (np.interp(moment, time, table[positive]) + np.interp(moment, time, table[negative]))
        figures[name] = 1e3 * (common - reference)
    return figures


def state_columns(kind):
    names = []
    for _, positive, negative, against in PREROLL[kind]:
        names += [positive, negative] + ([against] if against else [])
    return tuple(dict.fromkeys(names))


# FILTER DC
def step_windows(time, differential):
    level = np.where(differential > DC_STEP_LIMIT, 1, np.where(differential < -DC_STEP_LIMIT, -1, 9))
    level[np.abs(differential) < DC_ZERO_LIMIT] = 0
    edges = np.nonzero(np.diff(level))[0]
    starts = np.concatenate(([0], edges + 1))
    stops = np.concatenate((edges, [len(time) - 1]))
    windows = {}
    for start, stop in zip(starts, stops):
        if level[start] in (-1, 0, 1) and time[stop] - time[start] >= MIN_WINDOW_PERIODS * PERIOD:
            windows.setdefault(int(level[start]), []).append((time[start], time[stop]))
    for key, label in ((0, "zero"), (1, "positive"), (-1, "negative")):
        if len(windows.get(key, [])) != 1:
            raise FigureError(f"input: expected one {label} step window, found {len(windows.get(key, []))}")
    zero, plus, minus = (windows[key][0] for key in (0, 1, -1))
    if not zero[1] < plus[0] < minus[0]:
        raise FigureError("input: windows are not zero, then positive, then negative")
    return zero, plus, minus


def filter_dc(folder):
    table = read_table(folder / "filter_dc.txt", FILES["filter_dc"]["filter_dc.txt"] + state_columns("filter"))
    time = table["time"]
    differential = table["inp"] - table["inn"]
    zero, plus, minus = step_windows(time, differential)
    instants = end_of_ph1(table)

    levels, common = [], []
    for start, stop in (plus, minus):
        chosen = require_samples(instants[(instants > start + DC_FIT_SKIP) & (instants < stop)], "step window")
        vod = sample(table, "outp", chosen) - sample(table, "outn", chosen)
        vid = sample(table, "inp", chosen) - sample(table, "inn", chosen)
        try:
            settled = settled_value(vod)[0]
        except SettlingError as error:
            raise FigureError(f"level from {start:.4g} s: {error}") from None
        levels.append((settled, np.mean(vid)))
        last = chosen[chosen > stop - DC_CM_FRACTION * (stop - start)]
        common.append(0.5 * (sample(table, "outp", last) + sample(table, "outn", last)))
    ratio = (levels[0][0] - levels[1][0]) / (levels[0][1] - levels[1][1])
    if ratio <= 0:
        raise FigureError(f"output moves against the input (ratio {ratio:.4g})")
    common = np.concatenate(common)
    worst = common[np.argmax(np.abs(common - CM_TARGET))]

    edges = instants[(instants > 0.5 * (zero[0] + zero[1])) & (instants < zero[1])] + SAMPLE_LEAD
    if len(edges) < 3:
        raise FigureError("zero window holds fewer than two whole clock periods")
    idd = window_mean(time, table["idd"], edges[0], edges[-1])
    if idd <= 0:
        raise FigureError(f"supply current is not positive ({idd:.4g} A)")

    return {**preroll(table, "filter", FILTER_PREROLL_TIME), "gain_db": 20 * math.log10(ratio), "vocm_v": worst,
            "idd_ua": idd * 1e6}


# FILTER SINE
def sine_amplitude(instants, values, frequency=SINE_FREQUENCY):
    phase = 2 * math.pi * frequency * instants
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(phase)))
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return math.hypot(coefficients[0], coefficients[1])


def filter_sine(folder):
    table = read_table(folder / "filter_sine.txt", FILES["filter_sine"]["filter_sine.txt"] + state_columns("filter"))
    stimulus = read_parameters(folder / "filter_sine.par", ("tstart", "frequency"))
    start, frequency = stimulus["tstart"], stimulus["frequency"]
    if frequency <= 0:
        raise FigureError(f"sine frequency is {frequency:.4g} Hz")
    first = start + SINE_SKIP_PERIODS / frequency
    last = first + SINE_FIT_PERIODS / frequency
    if table["time"][-1] < last - PERIOD:
        raise FigureError(f"record ends at {table['time'][-1]:.4g} s, before the fit window ends at {last:.4g} s")
    instants = end_of_ph1(table)
    chosen = instants[(instants >= first) & (instants <= last)]
    if len(chosen) < 0.9 * SINE_FIT_PERIODS / (frequency * PERIOD):
        raise FigureError(f"fit window holds only {len(chosen)} end-of-ph1 samples")
    output = sine_amplitude(chosen, sample(table, "outp", chosen) - sample(table, "outn", chosen), frequency)
    source = sine_amplitude(chosen, sample(table, "inp", chosen) - sample(table, "inn", chosen), frequency)
    if source < 1e-3 or output <= 0:
        raise FigureError(f"no sine found (input {source:.3g} V, output {output:.3g} V)")
    gain = {"gain_db": 20 * math.log10(output / source), "frequency_khz": frequency / 1e3}
    # the row's figure exists only at the row's frequency
    if math.isclose(frequency, SINE_FREQUENCY, rel_tol=1e-9):
        gain["gain_100k_db"] = gain["gain_db"]
    return {**preroll(table, "filter", FILTER_PREROLL_TIME), **gain}


# FILTER START-UP
def filter_startup(folder):
    table = read_table(folder / "filter_startup.txt", FILES["filter_startup"]["filter_startup.txt"])
    time = table["time"]
    if time[-1] < STARTUP_TIME:
        raise FigureError(f"record ends at {time[-1]:.4g} s, before {STARTUP_TIME:.3g} s")
    edges = end_of_ph1(table) + SAMPLE_LEAD
    edges = edges[edges <= STARTUP_TIME]
    if len(edges) < 2 or STARTUP_TIME - edges[-1] > PERIOD * 1.1:
        raise FigureError(f"no whole clock period ends near {STARTUP_TIME:.3g} s")
    start, stop = edges[-2], edges[-1]
    figures = {}
    for label, positive, negative in (("vocm1_v", "v1p", "v1n"), ("vocm2_v", "outp", "outn")):
        figures[label] = window_mean(time, 0.5 * (table[positive] + table[negative]), start, stop)
    figures["vocm_v"] = max(figures.values(), key=lambda value: abs(value - CM_TARGET))
    return figures


# POWER-UP
def power_up(folder):
    table = read_table(folder / "power_up.txt", FILES["power_up"]["power_up.txt"])
    time = table["time"]
    if time[-1] < POWER_UP_TIME:
        raise FigureError(f"record ends at {time[-1]:.4g} s, before {POWER_UP_TIME:.3g} s")
    edges = end_of_ph1(table) + SAMPLE_LEAD
    edges = edges[edges <= POWER_UP_TIME]
    if len(edges) < 2 or POWER_UP_TIME - edges[-1] > PERIOD * 1.1 or edges[-1] - edges[-2] > PERIOD * 1.1:
        raise FigureError(f"no whole clock period ends near {POWER_UP_TIME:.3g} s")
    start, stop = edges[-2], edges[-1]
    figures = {}
    for label, positive, negative in (("ocm1_v", "v1p", "v1n"), ("ocm2_v", "outp", "outn"),
                                      ("xcm1_v", "x1p", "x1n"), ("xcm2_v", "x2p", "x2n")):
        figures[label] = window_mean(time, 0.5 * (table[positive] + table[negative]), start, stop)
    figures["vocm_v"] = max((figures["ocm1_v"], figures["ocm2_v"]), key=lambda value: abs(value - CM_TARGET))
    return figures


# OTA OFFSET
def ota_offset(folder):
    table = read_table(folder / "ota_offset.txt", FILES["ota_offset"]["ota_offset.txt"] + state_columns("ota"))
    instants = require_samples(end_of_ph1(table), "ota_offset")
    if len(instants) < OFFSET_PERIODS:
        raise FigureError(f"ota_offset: only {len(instants)} end-of-ph1 samples")
    chosen = instants[-OFFSET_PERIODS:]
    if chosen[0] <= OTA_PREROLL_TIME:
        raise FigureError("ota_offset: the offset samples start before the end of the pre-roll")
    outp, outn = sample(table, "outp", chosen), sample(table, "outn", chosen)
    return {**preroll(table, "ota", OTA_PREROLL_TIME), "vos_mv": 1e3 * np.mean(outp - outn),
            "ocm_mv": 1e3 * (np.mean(0.5 * (outp + outn)) - CM_TARGET)}


# INTEGRATOR SETTLING
def pulses(table):
    rises = crossings(table["time"], table["phase"], rising=True)
    falls = crossings(table["time"], table["phase"], rising=False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((rise, later[0]))
    if not found:
        raise FigureError("measured phase has no whole pulse")
    return np.array(found)


def settling_exit(normal, long, rise, fall, normal_fall):
    """Last exit from the band around the stretched run's final value, with the step and that value."""
    time = long["time"]
    output = long["outp"] - long["outn"]
    final = np.interp(fall - SAMPLE_LEAD, time, output)
    step = final - np.interp(rise, time, output)
    if abs(abs(step) - SETTLE_STEP) > SETTLE_STEP_TOLERANCE * SETTLE_STEP:
        raise FigureError(f"step is {1e3 * step:.1f} mV, not about {1e3 * SETTLE_STEP:.0f} mV")

    end = normal_fall - SAMPLE_LEAD
    grid = np.union1d(time, normal["time"])
    grid = np.concatenate(([rise], grid[(grid > rise) & (grid < end)], [end]))
    apart = np.interp(grid, normal["time"], normal["outp"] - normal["outn"]) - np.interp(grid, time, output)
    if np.max(np.abs(apart)) > TRACK_TOLERANCE:
        raise FigureError(f"the normal run leaves the stretched one by {1e3 * np.max(np.abs(apart)):.2f} mV")

    inside = (time > rise) & (time < fall - SAMPLE_LEAD)
    points = np.concatenate(([rise], time[inside], [fall - SAMPLE_LEAD]))
    error = np.abs(np.interp(points, time, output) - final)
    outside = np.nonzero(error > SETTLE_BAND)[0]
    if not len(outside):
        raise FigureError("the output never leaves the settling band")
    last = outside[-1]
    fraction = (error[last] - SETTLE_BAND) / (error[last] - error[last + 1])
    return points[last] + fraction * (points[last + 1] - points[last]), step, final


def settle(folder):
    normal = read_table(folder / "settle_normal.txt", FILES["settle"]["settle_normal.txt"] + state_columns("ota"))
    long = read_table(folder / "settle_long.txt", FILES["settle"]["settle_long.txt"])

    long_pulses = pulses(long)
    rise, fall = long_pulses[np.argmax(long_pulses[:, 1] - long_pulses[:, 0])]
    if fall - rise < LONG_PHASE_MIN:
        raise FigureError(f"stretched phase lasts only {1e9 * (fall - rise):.0f} ns")
    normal_pulses = pulses(normal)
    match = normal_pulses[np.argmin(np.abs(normal_pulses[:, 0] - rise))]
    if abs(match[0] - rise) > EDGE_MATCH:
        raise FigureError("the normal run has no phase starting with the stretched one")
    if match[1] - match[0] >= LONG_PHASE_MIN:
        raise FigureError("the normal run's measured phase is stretched too")
    if rise <= SETTLE_PREROLL_TIME:
        raise FigureError("the stretched phase starts before the end of the pre-roll")

    exit_time, step, final = settling_exit(normal, long, rise, fall, match[1])
    return {**preroll(normal, "ota", SETTLE_PREROLL_TIME), "settle_ns": 1e9 * (exit_time - rise), "step_mv": 1e3 * step,
            "final_mv": 1e3 * final}


# COMMON-MODE STEPS
def phase_ends(table):
    ends = [(instant, name) for name in ("ph1", "ph2")
            for instant in crossings(table["time"], table[name], rising=False) - SAMPLE_LEAD]
    return sorted(ends)


def cm_step(folder):
    table = read_table(folder / "cm_step.txt", FILES["cm_step"]["cm_step.txt"])
    times = read_parameters(folder / "cm_step.par", tuple(STEPS))
    ends = phase_ends(table)

    figures = {}
    for step, (positive, negative) in STEPS.items():
        start = times[step]
        common = 0.5 * (table[positive] + table[negative])
        reference = {}
        for instant, phase in ends:
            if instant < start:
                reference[phase] = np.interp(instant, table["time"], common)
        if len(reference) != 2:
            raise FigureError(f"{step} step at {start:.4g} s has no phase end of each kind before it")
        after = [(instant, phase) for instant, phase in ends if instant > start + STEP_WIDTH][:STEP_PHASES]
        if len(after) < STEP_PHASES:
            raise FigureError(f"{step} step at {start:.4g} s is followed by only {len(after)} phase ends")
        later = [times[other] for other in STEPS if times[other] >= start and other != step]
        if later and after[-1][0] > min(later):
            raise FigureError(f"another step comes within {STEP_PHASES} phases of the {step} step")
        error = np.array([np.interp(instant, table["time"], common) - reference[phase] for instant, phase in after])
        initial = error[0]
        if abs(initial) < STEP_MIN_ERROR:
            raise FigureError(f"{step} step moved the common mode by only {1e3 * initial:.3g} mV")
        figures[f"{step}_initial_mv"] = 1e3 * initial
        figures[f"{step}_rest_pct"] = 100 * abs(error[-1]) / abs(initial)
        figures[f"{step}_overshoot_pct"] = 100 * max(0.0, float(np.max(-error * np.sign(initial)))) / abs(initial)

    # worst of both OTAs for each control node
    for node in ("pctl", "nctl"):
        for figure in ("rest_pct", "overshoot_pct"):
            figures[f"{node}_{figure}"] = max(figures[f"{node}{ota}_{figure}"] for ota in (1, 2))
    return figures


# SWITCH ON-RESISTANCE
def tg_ron(folder):
    table = read_table(folder / "tg_ron.txt", FILES["tg_ron"]["tg_ron.txt"], scale="v-sweep")
    level, drop, current = table["v-sweep"], table["drop"], np.abs(table["current"])
    if level[0] > 0.9 + 1e-6 or level[-1] < 2.1 - 1e-6:
        raise FigureError(f"sweep covers {level[0]:.3g} to {level[-1]:.3g} V, not 0.9 to 2.1 V")
    if np.any(drop <= 0) or np.any(current <= 0):
        raise FigureError("no current through the switch, or no drop across it")
    resistance = drop / current
    return {"ron_max_ohm": float(np.max(resistance)), "ron_min_ohm": float(np.min(resistance))}


# COMMAND LINE
BENCHES = {"filter_dc": filter_dc, "filter_sine": filter_sine, "filter_startup": filter_startup,
           "ota_offset": ota_offset, "settle": settle, "tg_ron": tg_ron, "cm_step": cm_step,
           "power_up": power_up}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="figures of one FOSSA filter bench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    return print_figures("figures.py", options.bench, BENCHES[options.bench], options.dir)


# one bench's figures from its run folder, as signoff reads them; the exit code for the script
def print_figures(script, bench, measure, folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{script}: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 2
    try:
        figures = measure(Path(folder))
    except FigureError as error:
        print(f"{script} {bench}: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in figures.values()):
        print(f"{script} {bench}: a figure is not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
