import math
import os
import sys

WAVE_FILE = "clkgen_waves.txt"
PHASES = ("ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb")
COLUMNS = ("time", "v(vdd)") + tuple(f"v({name})" for name in PHASES) + ("i(vdd)",)


class WaveError(Exception):
    pass


def read_waves(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if not lines:
        raise WaveError(f"{path} is empty")

    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise WaveError(f"{path} lacks columns {', '.join(missing)}")

    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise WaveError(f"{path} line {number} has {len(row)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise WaveError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)

    time = columns["time"]
    if len(time) < 10:
        raise WaveError(f"{path} holds only {len(time)} samples")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path} time does not increase")
    return {name: columns[name] for name in COLUMNS}


def crossings(time, values, level, rising):
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            fraction = before / (before - after)
            found.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return found


def nearest(events, target):
    if not events:
        raise WaveError("an expected clock edge is missing")
    return min(events, key=lambda event: abs(event - target))


def transition_times(time, values, low, high, rising):
    """10 to 90% durations, each ending at a crossing of the far level."""
    start_level, end_level = (low, high) if rising else (high, low)
    starts = crossings(time, values, start_level, rising)
    durations = []
    for end in crossings(time, values, end_level, rising):
        earlier = [start for start in starts if start <= end]
        if earlier:
            durations.append(end - earlier[-1])
    return durations


def figures(waves):
    time = waves["time"]
    supply = sorted(waves["v(vdd)"])[len(time) // 2]
    if supply <= 0:
        raise WaveError(f"supply reads {supply} V")
    half, low, high = 0.5 * supply, 0.1 * supply, 0.9 * supply
    wave = {name: waves[f"v({name})"] for name in PHASES}

    def edges(name, rising):
        return crossings(time, wave[name], half, rising)

    for name in PHASES:
        if len(edges(name, True)) < 2 or len(edges(name, False)) < 2:
            raise WaveError(f"{name} does not toggle twice in the record")

    # gap: late phase falls, the other side's early phase rises
    gaps = []
    for late, early in (("ph1", "ph2e"), ("ph2", "ph1e")):
        rises = edges(early, True)
        gaps += [nearest(rises, fall) - fall for fall in edges(late, False)]

    # lead of each early phase, at its fall and at its rise
    leads, rise_leads = [], []
    for side in ("ph1", "ph2"):
        early_falls, early_rises = edges(side + "e", False), edges(side + "e", True)
        leads += [fall - nearest(early_falls, fall) for fall in edges(side, False)]
        rise_leads += [rise - nearest(early_rises, rise) for rise in edges(side, True)]

    # complement skew at 50%
    skews = []
    for name in ("ph1", "ph1e", "ph2", "ph2e"):
        for rising in (True, False):
            partner = edges(name + "b", not rising)
            skews += [abs(nearest(partner, edge) - edge) for edge in edges(name, rising)]

    transitions = []
    for name in PHASES:
        for rising in (True, False):
            transitions += transition_times(time, wave[name], low, high, rising)

    # supply current over whole periods
    marks = edges("ph1", True)
    first, last = marks[0], marks[-1]
    current = [-value for value in waves["i(vdd)"]]
    charge = 0.0
    for k in range(1, len(time)):
        left, right = max(time[k - 1], first), min(time[k], last)
        if right > left:
            slope = (current[k] - current[k - 1]) / (time[k] - time[k - 1])
            middle = 0.5 * (left + right)
            charge += (current[k - 1] + slope * (middle - time[k - 1])) * (right - left)
    idd = charge / (last - first)

    # overlap of any two opposite phases
    overlap = False
    for k in range(len(time)):
        side1 = (wave["ph1"][k] > half or wave["ph1e"][k] > half
                 or wave["ph1b"][k] < half or wave["ph1eb"][k] < half)
        side2 = (wave["ph2"][k] > half or wave["ph2e"][k] > half
                 or wave["ph2b"][k] < half or wave["ph2eb"][k] < half)
        if side1 and side2:
            overlap = True
            break

    return {
        "gap_min_ns": min(gaps) * 1e9,
        "gap_max_ns": max(gaps) * 1e9,
        "lead_min_ns": min(leads) * 1e9,
        "lead_max_ns": max(leads) * 1e9,
        "rise_lead_min_ns": min(rise_leads) * 1e9,
        "skew_max_ns": max(skews) * 1e9,
        "edge_max_ns": max(transitions) * 1e9,
        "idd_clk_ua": idd * 1e6,
        "overlap_ok": 0 if overlap else 1,
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise WaveError("SIGNOFF_DIR is not set")
        path = os.path.join(folder, WAVE_FILE)
    for name, value in figures(read_waves(path)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except WaveError as error:
        sys.exit(f"clock_figures: {error}")
