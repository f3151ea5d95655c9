import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from figures import FigureError, crossings, end_of_ph1, print_figures, pulses, read_parameters, read_table, sample, \
    settling_exit, sine_amplitude, window_mean

# TARGETS
CM_TARGET = 1.5
SAMPLE_LEAD = 1e-9
OUT_CM_LIMIT = 0.02
DC_GAIN_LIMIT = 0.3
SINE_GAIN_TARGET = -3.0
SINE_GAIN_LIMIT = 0.5

# CLOCK RANGE STIMULUS, in clock periods
PREROLL_PERIODS = 20
LEVEL = 0.1
LEVEL_TOLERANCE = 5e-3
LEVEL_QUARTER = 0.25
SINE_CLOCKS = 20
SINE_SKIP_PERIODS = 2
SINE_FIT_PERIODS = 3
MIN_LEVEL_SAMPLES = 5
FLOATING = (("pctl1", ("pctl1",)), ("pctl2", ("pctl2",)), ("nctl1", ("nctl1",)), ("nctl2", ("nctl2",)),
            ("vg1", ("vg1p", "vg1n")), ("vg2", ("vg2p", "vg2n")))

# SUPPLY RIPPLE
RIPPLE_TOLERANCE = 0.02
WHOLE_PERIOD_TOLERANCE = 0.01

# STOPPED CLOCK
REFERENCE_PERIODS = 5
STOP_SETTLE = 2e-6
RECOVERY_BAND = 1e-3
RECOVERY_HOLD_SAMPLES = 10

# SETTLING, band and step as in the CI settling benches
LONG_PHASE_PERIODS = 2
EDGE_MATCH = 5e-9

COLUMNS = {
    "clock_range": ("time", "ph1", "inp", "inn", "outp", "outn", "idd", "v1p", "v1n", "x1p", "x1n", "x2p", "x2n",
                    "xref1", "xref2"),
    "clock_range_nodes": ("time", "ph1", "pctl1", "pctl2", "nctl1", "nctl2", "vg1p", "vg1n", "vg2p", "vg2n"),
    "psrr": ("time", "ph1", "supply", "outp", "outn", "v1p", "v1n"),
    "clock_stop": ("time", "ph1", "outp", "outn", "v1p", "v1n", "x1p", "x1n", "x2p", "x2n", "xref1", "xref2",
                   "pctl1", "pctl2", "nctl1", "nctl2", "vg1p", "vg1n", "vg2p", "vg2n"),
    "settle_normal": ("time", "phase", "early", "outp", "outn", "xp", "xn", "xref"),
    "settle_long": ("time", "phase", "outp", "outn"),
}


def positive(values, names, where):
    for name in names:
        if values[name] <= 0:
            raise FigureError(f"{where}: {name} is {values[name]:.4g}, not positive")


def common(table, positive_name, negative_name):
    return 0.5 * (table[positive_name] + table[negative_name])


def between(instants, start, stop):
    return instants[(instants > start) & (instants < stop)]


def tone_amplitude(instants, values, frequency):
    # a slope term keeps a slow drift out of the tone
    phase = 2 * math.pi * frequency * instants
    centre = instants - np.mean(instants)
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(phase), centre / np.ptp(instants)))
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return math.hypot(coefficients[0], coefficients[1]), float(np.sqrt(np.mean(residual ** 2)))


def slope(time, values):
    centre = time - np.mean(time)
    return float(np.sum(centre * (values - np.mean(values))) / np.sum(centre ** 2))


def worst_deviation(values, target):
    values = np.asarray(values, dtype=float)
    if not len(values):
        raise FigureError("no values to pick the worst from")
    return float(values[np.argmax(np.abs(values - target))])


def folded(frequency, period):
    rate = 1 / period
    return abs(frequency - round(frequency / rate) * rate)


# CLOCK RANGE
def clock_range(folder):
    table = read_table(folder / "clock_range.txt", COLUMNS["clock_range"])
    nodes = read_table(folder / "clock_range_nodes.txt", COLUMNS["clock_range_nodes"])
    stimulus = read_parameters(folder / "clock_range.par", ("period", "plus", "minus", "sine", "incm"))
    positive(stimulus, ("period", "plus", "minus", "sine", "incm"), "clock_range.par")
    period, plus, minus, sine = (stimulus[key] for key in ("period", "plus", "minus", "sine"))
    if not plus < minus < sine:
        raise FigureError("clock_range.par: the levels are not in the order plus, minus, sine")
    time = table["time"]
    instants = end_of_ph1(table)
    if len(instants) < 2 or not np.isclose(np.median(np.diff(instants)), period, rtol=0.01):
        raise FigureError(f"ph1 does not fall once every {period:.4g} s")

    # DC LEVELS
    levels, cm_samples = [], []
    for start, stop, sign in ((plus, minus, 1), (minus, sine, -1)):
        chosen = between(instants, stop - LEVEL_QUARTER * (stop - start), stop)
        if len(chosen) < MIN_LEVEL_SAMPLES:
            raise FigureError(f"level ending at {stop:.4g} s holds only {len(chosen)} end-of-ph1 samples")
        vod = sample(table, "outp", chosen) - sample(table, "outn", chosen)
        vid = sample(table, "inp", chosen) - sample(table, "inn", chosen)
        if abs(np.mean(vid) - sign * LEVEL) > LEVEL_TOLERANCE:
            raise FigureError(f"input level ending at {stop:.4g} s is {np.mean(vid):.4g} V, not {sign * LEVEL:+.3g} V")
        levels.append((np.mean(vod), np.mean(vid)))
        cm_samples.append(0.5 * (sample(table, "outp", chosen) + sample(table, "outn", chosen)))
    ratio = (levels[0][0] - levels[1][0]) / (levels[0][1] - levels[1][1])
    if ratio <= 0:
        raise FigureError(f"output moves against the input (ratio {ratio:.4g})")
    offset = 0.5 * (levels[0][0] + levels[1][0] - ratio * (levels[0][1] + levels[1][1]))

    # SINE AT FS/20
    frequency = 1 / (SINE_CLOCKS * period)
    first = sine + SINE_SKIP_PERIODS / frequency
    last = first + SINE_FIT_PERIODS / frequency
    if time[-1] < last - period:
        raise FigureError(f"record ends at {time[-1]:.4g} s, before the fit window ends at {last:.4g} s")
    chosen = instants[(instants >= first) & (instants <= last)]
    if len(chosen) < 0.9 * SINE_FIT_PERIODS * SINE_CLOCKS:
        raise FigureError(f"fit window holds only {len(chosen)} end-of-ph1 samples")
    output = sine_amplitude(chosen, sample(table, "outp", chosen) - sample(table, "outn", chosen), frequency)
    source = sine_amplitude(chosen, sample(table, "inp", chosen) - sample(table, "inn", chosen), frequency)
    if source < 1e-3 or output <= 0:
        raise FigureError(f"no sine found (input {source:.3g} V, output {output:.3g} V)")
    cm_samples.append(0.5 * (sample(table, "outp", chosen) + sample(table, "outn", chosen)))

    # SUPPLY CURRENT AND STATE AT THE END OF THE PRE-ROLL
    edges = between(instants, 0.5 * plus, plus) + SAMPLE_LEAD
    if len(edges) < 3:
        raise FigureError("pre-roll holds fewer than two whole clock periods")
    idd = window_mean(time, table["idd"], edges[0], edges[-1])
    if idd <= 0:
        raise FigureError(f"supply current is not positive ({idd:.4g} A)")
    state_instant = edges[-1] - SAMPLE_LEAD
    state = {}
    for name, (first_column, second_column, against) in {
            "preroll_xcm1_mv": ("x1p", "x1n", "xref1"), "preroll_xcm2_mv": ("x2p", "x2n", "xref2"),
            "preroll_ocm1_mv": ("v1p", "v1n", None), "preroll_ocm2_mv": ("outp", "outn", None)}.items():
        reference = np.interp(state_instant, time, table[against]) if against else CM_TARGET
        state[name] = 1e3 * (np.interp(state_instant, time, common(table, first_column, second_column)) - reference)

    # FLOATING NODES over the last clock period of the -100 mV level
    node_edges = between(end_of_ph1(nodes), plus, sine)
    if len(node_edges) < 2:
        raise FigureError("node record holds no whole period in the levels")
    floating = {}
    inside = (nodes["time"] >= node_edges[-2]) & (nodes["time"] <= node_edges[-1])
    for name, columns in FLOATING:
        values = sum(nodes[column] for column in columns) / len(columns)
        floating[f"{name}_v"] = float(np.interp(node_edges[-1], nodes["time"], values))
        floating[f"{name}_swing_mv"] = 1e3 * float(np.ptp(values[inside]))

    return {"clock_mhz": 1e-6 / period, "incm_v": stimulus["incm"], "gain_db": 20 * math.log10(ratio),
            "offset_mv": 1e3 * offset, "vocm_v": worst_deviation(np.concatenate(cm_samples), CM_TARGET),
            "gain_fs20_db": 20 * math.log10(output / source), "idd_ua": 1e6 * idd, **state, **floating}


# SUPPLY RIPPLE
def psrr(folder):
    table = read_table(folder / "psrr.txt", COLUMNS["psrr"])
    stimulus = read_parameters(folder / "psrr.par", ("period", "start", "window", "ripple", "ripple_frequency"))
    positive(stimulus, ("period", "start", "window", "ripple", "ripple_frequency"), "psrr.par")
    period, start, window, ripple, frequency = (stimulus[key] for key in
                                                ("period", "start", "window", "ripple", "ripple_frequency"))
    tone = folded(frequency, period)
    cycles = tone * window
    if cycles < 1 - WHOLE_PERIOD_TOLERANCE or abs(cycles - round(cycles)) > WHOLE_PERIOD_TOLERANCE:
        raise FigureError(f"the window holds {cycles:.3f} periods of the {tone:.4g} Hz tone, not a whole number")
    time = table["time"]
    stop = start + window
    if time[-1] < stop:
        raise FigureError(f"record ends at {time[-1]:.4g} s, before the window ends at {stop:.4g} s")

    inside = (time >= start) & (time <= stop)
    supply, _ = tone_amplitude(time[inside], table["supply"][inside], frequency)
    if abs(supply - ripple) > RIPPLE_TOLERANCE * ripple:
        raise FigureError(f"supply ripple is {1e3 * supply:.4g} mV, not {1e3 * ripple:.4g} mV peak")

    instants = end_of_ph1(table)
    chosen = instants[(instants >= start) & (instants < stop)]
    if abs(len(chosen) - window / period) > 1:
        raise FigureError(f"window holds {len(chosen)} end-of-ph1 samples, not {window / period:.0f}")
    figures = {"tone_khz": tone / 1e3, "ripple_mv": 1e3 * supply}
    for name, values in (("diff", sample(table, "outp", chosen) - sample(table, "outn", chosen)),
                         ("cm", 0.5 * (sample(table, "outp", chosen) + sample(table, "outn", chosen))),
                         ("cm1", 0.5 * (sample(table, "v1p", chosen) + sample(table, "v1n", chosen)))):
        amplitude, residual = tone_amplitude(chosen, values, tone)
        figures[f"{name}_ripple_uv"] = 1e6 * amplitude
        figures[f"{name}_residual_uv"] = 1e6 * residual
        figures[f"psrr_{name}_db"] = 20 * math.log10(ripple / amplitude) if amplitude > 0 else math.inf
    return figures


# STOPPED CLOCK
def clock_stop(folder):
    table = read_table(folder / "clock_stop.txt", COLUMNS["clock_stop"])
    stimulus = read_parameters(folder / "clock_stop.par", ("period", "plus", "stop", "start", "hold"))
    positive(stimulus, ("period", "plus", "stop", "start"), "clock_stop.par")
    period, plus, stop, start, hold = (stimulus[key] for key in ("period", "plus", "stop", "start", "hold"))
    if hold not in (0, 1):
        raise FigureError(f"clock_stop.par: hold is {hold:.4g}, not 0 or 1")
    if not plus < stop - REFERENCE_PERIODS * period < stop + STOP_SETTLE < start:
        raise FigureError("clock_stop.par: the step, stop and restart are out of order")
    time = table["time"]
    instants = end_of_ph1(table)
    if len(between(instants, stop + period, start - period)):
        raise FigureError("ph1 keeps falling while the clock is stopped")
    stopped = (time > stop + period) & (time < start - period)
    level = np.mean(table["ph1"][stopped]) / np.max(table["ph1"])
    if (level > 0.5) != (hold == 1):
        raise FigureError(f"ph1 sits at {level:.2f} of its high level while stopped, hold is {hold:.0f}")

    vod = table["outp"] - table["outn"]
    series = {"ocm1": common(table, "v1p", "v1n"), "ocm2": common(table, "outp", "outn"),
              "xcm1": common(table, "x1p", "x1n") - table["xref1"], "xcm2": common(table, "x2p", "x2n") - table["xref2"],
              "pctl1": table["pctl1"], "pctl2": table["pctl2"], "nctl1": table["nctl1"], "nctl2": table["nctl2"],
              "vg1": common(table, "vg1p", "vg1n"), "vg2": common(table, "vg2p", "vg2n"), "vod": vod}

    # REFERENCE before the stop
    before = instants[instants < stop][-REFERENCE_PERIODS:]
    if len(before) < REFERENCE_PERIODS or before[0] < plus:
        raise FigureError(f"fewer than {REFERENCE_PERIODS} end-of-ph1 samples between the step and the stop")
    reference = float(np.mean(sample(table, "outp", before) - sample(table, "outn", before)))
    if abs(reference) < 0.5 * LEVEL:
        raise FigureError(f"differential output before the stop is {1e3 * reference:.3g} mV")

    # DRIFT WHILE STOPPED
    # drifts run from STOP_SETTLE after the stop, when the last phase has settled, to a tenth of a period
    # before the restart
    settled, restart = stop + STOP_SETTLE, start - 0.1 * period
    figures = {"hold": hold, "vod_ref_mv": 1e3 * reference,
               "hold_drift_mv": 1e3 * (np.interp(restart, time, vod) - np.interp(settled, time, vod))}
    fit = (time > settled) & (time < restart)
    # a slope in V/s reads the same in mV/ms
    for name, values in series.items():
        figures[f"{name}_slope_mv_ms"] = slope(time[fit], values[fit])
    for name in ("ocm1", "ocm2", "xcm1", "xcm2"):
        figures[f"{name}_drift_mv"] = 1e3 * (np.interp(restart, time, series[name]) - np.interp(settled, time, series[name]))
    during = (time >= stop) & (time <= start)
    worst_time = time[during]
    errors = {name: series[name][during] - CM_TARGET for name in ("ocm1", "ocm2")}
    for name, error in errors.items():
        figures[f"{name}_worst_mv"] = 1e3 * worst_deviation(error, 0.0)

    # LONGEST STOP, measured where the output common mode leaves its band while stopped, else extrapolated
    exits = []
    for name, error in errors.items():
        outside = np.nonzero(np.abs(error) > OUT_CM_LIMIT)[0]
        if len(outside):
            exits.append(worst_time[outside[0]] - stop)
        else:
            rate = slope(time[fit], series[name][fit])
            margin = OUT_CM_LIMIT - abs(error[-1])
            away = rate * np.sign(error[-1]) if error[-1] else abs(rate)
            exits.append(start - stop + (margin / away if away > 0 else math.inf))
    figures["longest_stop_us"] = 1e6 * min(exits)
    figures["longest_stop_measured"] = float(min(exits) <= start - stop)

    # RECOVERY after the restart
    after = instants[instants > start]
    if not len(after):
        raise FigureError("no end-of-ph1 sample after the restart")
    differential = sample(table, "outp", after) - sample(table, "outn", after)
    good = ((np.abs(sample(table, "v1p", after) + sample(table, "v1n", after) - 2 * CM_TARGET) <= 2 * OUT_CM_LIMIT)
            & (np.abs(sample(table, "outp", after) + sample(table, "outn", after) - 2 * CM_TARGET) <= 2 * OUT_CM_LIMIT)
            & (np.abs(differential - reference) <= RECOVERY_BAND * abs(reference)))
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if len(bad) else 0
    if len(after) - first < RECOVERY_HOLD_SAMPLES:
        raise FigureError(f"not back within 20 mV and 0.1% for {RECOVERY_HOLD_SAMPLES} samples by the end of the record"
                          f" (last error {1e3 * (differential[-1] - reference):.3g} mV)")
    figures["recovery_us"] = 1e6 * (after[first] - start)
    figures["recovery_periods"] = first + 1
    return figures


# INTEGRATOR SETTLING
def settle(folder):
    normal = read_table(folder / "settle_normal.txt", COLUMNS["settle_normal"])
    long = read_table(folder / "settle_long.txt", COLUMNS["settle_long"])
    period = read_parameters(folder / "settle.par", ("period",))["period"]
    if period <= 0:
        raise FigureError(f"settle.par: period is {period:.4g}")

    long_pulses = pulses(long)
    rise, fall = long_pulses[np.argmax(long_pulses[:, 1] - long_pulses[:, 0])]
    if fall - rise < LONG_PHASE_PERIODS * period:
        raise FigureError(f"stretched phase lasts only {1e9 * (fall - rise):.0f} ns")
    normal_pulses = pulses(normal)
    match = normal_pulses[np.argmin(np.abs(normal_pulses[:, 0] - rise))]
    if abs(match[0] - rise) > EDGE_MATCH:
        raise FigureError("the normal run has no phase starting with the stretched one")
    if match[1] - match[0] >= period:
        raise FigureError("the normal run's measured phase is stretched too")
    early = crossings(normal["time"], normal["early"], rising=False)
    early = early[(early > match[0]) & (early < match[1] + EDGE_MATCH)]
    if not len(early):
        raise FigureError("the early phase does not fall within the measured phase")

    exit_time, step, _ = settling_exit(normal, long, rise, fall, match[1])

    instant = PREROLL_PERIODS * period
    state = np.interp(instant, normal["time"], common(normal, "xp", "xn") - normal["xref"])
    return {"clock_mhz": 1e-6 / period, "settle_ns": 1e9 * (exit_time - rise),
            "window_ns": 1e9 * (early[0] - rise), "margin_ns": 1e9 * (early[0] - exit_time),
            "step_mv": 1e3 * step, "preroll_xcm_mv": 1e3 * state}


# SUMMARIES over the run folders of one make target
RUN_NAME = re.compile(r"^(?P<corner>.+?)_(?P<name>period|hold|incm|ripple_freq|stop_length)_(?P<value>[^_]+)"
                      r"(?:_shunt_[^_]+)?$")


def runs(folders):
    found = []
    for folder in folders:
        for path in sorted(Path(folder).glob("**/spec/*/*")):
            match = RUN_NAME.match(path.name)
            if path.is_dir() and match:
                found.append((path.parent.name, match["corner"], match["name"], match["value"], path))
    if not found:
        raise FigureError(f"no run folders under {', '.join(map(str, folders))}")
    return found


def passes(point):
    # True or False for each check, None where its bench was not run at this point
    def within(name, target, limit):
        return None if name not in point else bool(abs(point[name] - target) <= limit)

    checks = {"out_cm": within("vocm_v", CM_TARGET, OUT_CM_LIMIT), "dc_gain": within("gain_db", 0.0, DC_GAIN_LIMIT),
              "gain_fs20": within("gain_fs20_db", SINE_GAIN_TARGET, SINE_GAIN_LIMIT)}
    for stage in (1, 2):
        margin = point.get(f"margin{stage}_ns")
        checks[f"settle{stage}"] = None if margin is None else bool(margin >= 0)
    return checks


# lowest and highest clock around the nominal one at which every check holds at every corner; a clock
# that misses a corner counts as failed
def clock_edges(points, nominal=2.0):
    corners = {point["corner"] for point in points}
    by_clock = {}
    for point in points:
        checks = passes(point)
        by_clock.setdefault(round(point["clock_mhz"], 6), {})[point["corner"]] = all(
            value is True for value in checks.values())
    clocks = sorted(by_clock)
    good = {clock: set(by_clock[clock]) == corners and all(by_clock[clock].values()) for clock in clocks}
    if nominal not in good or not good[nominal]:
        raise FigureError(f"the nominal {nominal} MHz clock does not pass at every corner, or was not run")
    index = clocks.index(nominal)
    low = high = index
    while low > 0 and good[clocks[low - 1]]:
        low -= 1
    while high < len(clocks) - 1 and good[clocks[high + 1]]:
        high += 1
    below = clocks[low - 1] if low > 0 else None
    above = clocks[high + 1] if high < len(clocks) - 1 else None
    return clocks[low], clocks[high], below, above


def summary_clock_range(folders):
    points = {}
    for bench, corner, _, value, path in runs(folders):
        try:
            if bench == "clock_range":
                figures = clock_range(path)
                key = (corner, round(figures["clock_mhz"], 6))
                points.setdefault(key, {"corner": corner}).update(figures)
            elif bench in ("clock_settle1", "clock_settle2"):
                figures = settle(path)
                key = (corner, round(figures["clock_mhz"], 6))
                stage = bench[-1]
                points.setdefault(key, {"corner": corner}).update(
                    {"clock_mhz": figures["clock_mhz"], f"settle{stage}_ns": figures["settle_ns"],
                     f"margin{stage}_ns": figures["margin_ns"]})
        except FigureError as error:
            print(f"{path}: {error}")

    def shown(point, name, form):
        return format(point[name], form) if name in point else "not run"

    rows = []
    for key in sorted(points):
        point = points[key]
        checks = passes(point)
        failed = [name for name, value in checks.items() if value is False]
        missing = [name for name, value in checks.items() if value is None]
        verdict = "fail " + ",".join(failed) if failed else "pass" if not missing else "open " + ",".join(missing)
        print(f"{point['corner']:8s} {point['clock_mhz']:7.3f} MHz  out_cm {shown(point, 'vocm_v', '.4f')}  "
              f"dc_gain {shown(point, 'gain_db', '+.3f')}  fs/20 {shown(point, 'gain_fs20_db', '+.3f')}  "
              f"settle1 {shown(point, 'settle1_ns', '.1f')} margin {shown(point, 'margin1_ns', '+.1f')}  "
              f"settle2 {shown(point, 'settle2_ns', '.1f')} margin {shown(point, 'margin2_ns', '+.1f')}  {verdict}")
        rows.append(point)
    if not rows:
        raise FigureError("no clock point could be read")
    for corner in sorted({point["corner"] for point in rows}) + [None]:
        chosen = [point for point in rows if corner is None or point["corner"] == corner]
        label = corner or "every corner"
        try:
            low, high, below, above = clock_edges(chosen)
        except FigureError as error:
            print(f"clock range, {label}: {error}")
            continue
        print(f"clock range, {label}: {low:g} to {high:g} MHz; next points "
              f"{'none' if below is None else f'{below:g} MHz'} below and "
              f"{'none' if above is None else f'{above:g} MHz'} above")
    return rows


def summary(kind, folders):
    if kind == "clock_range":
        summary_clock_range(folders)
        return
    reader = {"clock_stop": clock_stop, "psrr": psrr, "input_cm": clock_range}[kind]
    results = []
    for bench, corner, name, value, path in runs(folders):
        try:
            figures = reader(path)
        except FigureError as error:
            print(f"{corner} {name}={value}: {error}")
            continue
        results.append((corner, name, value, figures))
        shown = " ".join(f"{key} {number:.5g}" for key, number in figures.items())
        print(f"{corner} {name}={value} ({path}): {shown}")
    if kind == "input_cm":
        nominal = [figures for corner, _, _, figures in results if math.isclose(figures["incm_v"], CM_TARGET)]
        if len(nominal) != 1:
            print("input_cm: no single run at 1.5 V to compare against")
            return
        for corner, _, _, figures in results:
            print(f"input common mode {figures['incm_v']:.2f} V: gain {figures['gain_db'] - nominal[0]['gain_db']:+.4f} dB,"
                  f" offset {figures['offset_mv'] - nominal[0]['offset_mv']:+.3f} mV,"
                  f" fs/20 {figures['gain_fs20_db'] - nominal[0]['gain_fs20_db']:+.4f} dB against 1.5 V")


# COMMAND LINE
BENCHES = {"clock_range": clock_range, "psrr": psrr, "clock_stop": clock_stop, "settle": settle}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of the operating-range benches")
    parser.add_argument("bench", choices=sorted(BENCHES) + ["summary"])
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--kind", choices=("clock_range", "clock_stop", "psrr", "input_cm"))
    parser.add_argument("folders", nargs="*", help="output folders of signoff sim, for summary")
    options = parser.parse_intermixed_args(arguments)
    if options.bench == "summary":
        if not options.kind or not options.folders:
            print("range_figures.py summary: give --kind and the output folders", file=sys.stderr)
            return 2
        try:
            summary(options.kind, options.folders)
        except FigureError as error:
            print(f"range_figures.py summary: {error}", file=sys.stderr)
            return 1
        return 0
    return print_figures("range_figures.py", options.bench, BENCHES[options.bench], options.dir)


if __name__ == "__main__":
    sys.exit(main())
