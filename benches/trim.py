import argparse
import math
import os
import re
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
import capcount  # noqa: E402
import figures  # noqa: E402
import loop  # noqa: E402

# CODE
MAGNITUDE_BITS = 6
FULL_SCALE = 2 ** MAGNITUDE_BITS - 1
PINS = tuple(f"trim{bit}" for bit in range(MAGNITUDE_BITS, -1, -1))  # port order of fossa, sign first
SIGN_PIN = PINS[0]

# BENCH CIRCUIT
FIXTURE = ROOT / "benches/filter_fixture.spice"
START_STATE = ROOT / "benches/filter_ic.spice"
TOP = ROOT / "spice/fossa.spice"
DECK_OPTIONS = ".option rshunt=1e11"
INPUT_LEVEL = 1.5
MOVED_NODES = ("outp", "outn", "xdut.v1p", "xdut.v1n")  # the differential state that a code sets

# CLOCK
PERIOD = figures.PERIOD
STOP_LEAD = 100e-9  # the run ends after the last end of ph1

# WINDOWS: periods skipped, then periods read
START_WINDOW = (2, 8)  # from the fixture's start state
CARRIED_WINDOW = (2, 4)  # from the state of an earlier run, moved to the expected output
HOLD_WINDOW = (3, 9)  # one code from a kicked start
# A run that reads one code near zero starts this far from it, so that its own ringing sets the poles.
KICK = 20e-3

# FIT
POLE_LIMIT = 0.95
TRIM_POLE_LIMIT = 0.8  # a slower decay of the held trim voltage is not extrapolated
FIT_LIMIT = 2e-6  # V rms of the recurrence's misfit
MIN_SAMPLES = 4

# CODES RUNS, make trim_codes
SEGMENT_CODES = 16
DESIGN_STEP = 0.4e-3  # V of output a code, for start states only

# RECORDS
RECORD = "trim.txt"
DRIFT_LIMIT = 1.0e-3  # V, recorded outside CI only
CONFIG = ROOT / "signoff/fossa.toml"
LIMITS = ROOT / "signoff/fossa.limits.toml"


class TrimError(Exception):
    pass


# SIGN AND MAGNITUDE
def checked_code(code):
    if isinstance(code, float) and code.is_integer():
        code = int(code)
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or abs(code) > FULL_SCALE:
        raise TrimError(f"code {code!r} is not a whole number within -{FULL_SCALE}..{FULL_SCALE}")
    return int(code)


def code_levels(code):
    """Level of every trim pin (1 for vdd) for a signed code; zero has the sign bit low."""
    code = checked_code(code)
    magnitude = abs(code)
    levels = {SIGN_PIN: int(code < 0)}
    for bit in range(MAGNITUDE_BITS):
        levels[f"trim{bit}"] = (magnitude >> bit) & 1
    return levels


def parse_code(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TrimError(f"code {text!r} is not a number") from None
    if not value.is_integer():
        raise TrimError(f"code {text!r} is not a whole number")
    return checked_code(int(value))


# SETTLED VALUES
def settled_values(windows, poles=None):
    """Final value of each window of end-of-ph1 samples y, driven by the sampled trim voltage u.

    Every window follows y[n] = c + a1 y[n-1] + a2 y[n-2] + b1 u'[n-1] + b2 u'[n-2], with the poles (a1, a2)
    and b1, b2 shared and c its own, where u' is u less its own final value. The value is c / (1 - a1 - a2).
    Given poles are held; otherwise they are fitted and must decay."""
    if not windows:
        raise TrimError("no window to fit")
    prepared = []
    for index, (output, trim) in enumerate(windows):
        output, trim = np.asarray(output, dtype=float) * 1e3, np.asarray(trim, dtype=float) * 1e3
        if output.ndim != 1 or output.shape != trim.shape or len(output) < MIN_SAMPLES:
            raise TrimError(f"window {index}: needs equal output and trim records of {MIN_SAMPLES} samples or more")
        if not (np.all(np.isfinite(output)) and np.all(np.isfinite(trim))):
            raise TrimError(f"window {index}: NaN or infinite samples")
        prepared.append((output, trim - trim_final(trim)))

    free = poles is None
    rows, targets = [], []
    for index, (output, trim) in enumerate(prepared):
        for n in range(2, len(output)):
            constant = np.zeros(len(prepared))
            constant[index] = 1.0
            drive = [trim[n - 1], trim[n - 2]]
            if free:
                rows.append(np.concatenate(([output[n - 1], output[n - 2]], drive, constant)))
                targets.append(output[n])
            else:
                rows.append(np.concatenate((drive, constant)))
                targets.append(output[n] - poles[0] * output[n - 1] - poles[1] * output[n - 2])
    matrix, targets = np.array(rows), np.array(targets)
    if free and len(targets) < matrix.shape[1] + 2:
        raise TrimError(f"{len(targets)} equations for {matrix.shape[1]} unknowns")
    solution = np.linalg.lstsq(matrix, targets, rcond=None)[0]
    first, second = (solution[0], solution[1]) if free else poles
    constants = solution[4:] if free else solution[2:]

    roots = np.roots([1.0, -first, -second])
    if np.max(np.abs(roots)) >= POLE_LIMIT:
        raise TrimError(f"the record does not decay as a second-order response (poles {np.round(roots, 4)})")
    misfit = 1e-3 * math.sqrt(np.mean((targets - matrix @ solution) ** 2))
    if misfit > FIT_LIMIT:
        raise TrimError(f"the recurrence misses the record by {1e6 * misfit:.3g} uV rms, over {1e6 * FIT_LIMIT:g}")
    values = 1e-3 * constants / (1.0 - first - second)
    return [float(value) for value in values], (float(first), float(second)), misfit


def trim_final(trim, samples=4):
    """Final value of a held trim voltage, which settles geometrically (its hold capacitor against the sampling
    unit); without a clear decay over its last samples, the last sample."""
    steps = np.diff(np.asarray(trim, dtype=float)[-samples:])
    scale = float(np.dot(steps[:-1], steps[:-1]))
    if scale == 0:
        return float(trim[-1])
    ratio = float(np.dot(steps[1:], steps[:-1])) / scale
    if not 0 < ratio < TRIM_POLE_LIMIT:
        return float(trim[-1])
    return float(trim[-1] + steps[-1] * ratio / (1 - ratio))


# PROCEDURE ARITHMETIC
def nearest_whole(value):
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def trim_code(offset, plus, minus):
    """Mean step over the full span, and the code that cancels the offset with it, clamped to full scale."""
    for name, value in (("offset", offset), ("full-scale positive", plus), ("full-scale negative", minus)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"the {name} reading is {value!r}")
    step = (plus - minus) / (2 * FULL_SCALE)
    if step <= 0:
        return step, 0
    return step, max(-FULL_SCALE, min(FULL_SCALE, nearest_whole(-offset / step))) + 0


def neighbours(code):
    code = checked_code(code)
    return [candidate for candidate in (code, code + 1, code - 1) if abs(candidate) <= FULL_SCALE]


def kept_code(values, code):
    """The code of the smallest |offset| among the computed code and its neighbours."""
    candidates = [candidate for candidate in neighbours(code) if candidate in values]
    if code not in values:
        raise TrimError(f"no reading at the computed code {code}")
    return min(candidates, key=lambda candidate: (abs(values[candidate]), abs(candidate - code), candidate))


def largest(values):
    return max(values, key=abs)


def linearity(values, step):
    """INL and DNL in steps, each the value of largest magnitude over the codes read."""
    if not step > 0:
        raise TrimError(f"the step is {step!r}, so INL and DNL have no scale")
    if 0 not in values:
        raise TrimError("no reading at code 0")
    inl = largest([(value - values[0] - code * step) / step for code, value in values.items()])
    pairs = [(values[code + 1] - values[code]) / step - 1 for code in sorted(values) if code + 1 in values]
    if not pairs:
        raise TrimError("no two adjacent codes were read")
    return inl, largest(pairs)


def full_scale_range(offset, plus, minus):
    return min(plus - offset, offset - minus)


def procedure_figures(values, computed, kept, step):
    """Figures in mV and steps from the readings (V) of every code run."""
    for code in (0, FULL_SCALE, -FULL_SCALE):
        if code not in values:
            raise TrimError(f"no reading at code {code}")
    offset, plus, minus = values[0], values[FULL_SCALE], values[-FULL_SCALE]
    results = {"offset0_mv": 1e3 * offset, "plus_mv": 1e3 * plus, "minus_mv": 1e3 * minus,
               "step_mv": 1e3 * step, "range_mv": 1e3 * full_scale_range(offset, plus, minus),
               "computed_code": computed, "code": kept, "residual_mv": 1e3 * values[kept]}
    if step > 0:
        results["inl"], results["dnl"] = linearity(values, step)
    return results


# DECK TEXT
def trim_nets(code):
    """vdd or vss for every trim pin, from the code."""
    return {pin: "vdd" if level else "vss" for pin, level in code_levels(code).items()}


def fossa_ports():
    try:
        ports = loop.subckt(TOP.read_text(), "fossa")[0]
    except loop.LoopError as error:
        raise TrimError(str(error)) from None
    if tuple(ports[-len(PINS):]) != PINS:
        raise TrimError(f"fossa's last ports are {' '.join(ports[-len(PINS):])}, not {' '.join(PINS)}")
    return ports


def fixture_lines(text, nets):
    """The fixture with fossa's trim pins on the given nets."""
    ports = fossa_ports()
    lines, found = [], 0
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == "xdut":
            if len(tokens) != len(ports) + 2 or tokens[-1].lower() != "fossa":
                raise TrimError(f"the fixture's xdut line is not fossa with its {len(ports)} ports: {line}")
            tokens[-1 - len(PINS):-1] = [nets[pin] for pin in PINS]
            line = " ".join(tokens)
            found += 1
        lines.append(line)
    if found != 1:
        raise TrimError(f"the fixture holds {found} xdut lines, not one")
    return lines


IC_PAIR = re.compile(r"v\(([^)\s]+)\)\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)


def state_nodes(text):
    nodes = []
    for line in text.splitlines():
        if line.lower().startswith(".ic"):
            nodes += [node.lower() for node, _ in IC_PAIR.findall(line)]
    return nodes


def start_lines(text, values):
    """The start state with the given node values in place of the nominal ones."""
    nodes = state_nodes(text)
    missing = sorted(set(values) - set(nodes))
    if missing:
        raise TrimError(f"the start state sets no {', '.join(missing)}")
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".ic"):
            line = IC_PAIR.sub(lambda match: f"v({match.group(1)})="
                               + (f"{values[match.group(1).lower()]:.9g}" if match.group(1).lower() in values
                                  else match.group(2)), line)
        lines.append(line)
    return lines


def stop_time(window):
    skip, count = window
    return (skip + count) * PERIOD - STOP_LEAD


def column(node):
    return node.replace(".", "_")


def deck_text(name, includes, code, window, start):
    """Whole filter at a static code from the start state, inputs at the common mode."""
    checked_code(code)
    skip, count = window
    if skip < 0 or count < MIN_SAMPLES:
        raise TrimError(f"a window reads {count} samples after {skip}, fewer than {MIN_SAMPLES}")
    state_text = START_STATE.read_text()
    probes = ["xdut.ph1", "xdut.trimp", "xdut.trimn"] + state_nodes(state_text)
    lines = [f"* FOSSA offset trim, run {name}"] + [f".include {path}" for path in includes] + [f".include {TOP}"]
    lines += fixture_lines(FIXTURE.read_text(), trim_nets(code))
    lines += [f"* trim code {code}"]
    lines += start_lines(state_text, start)
    lines += [DECK_OPTIONS, "", "* INPUTS AT THE COMMON MODE",
              f"vinp inp_source 0 {INPUT_LEVEL}", f"vinn inn_source 0 {INPUT_LEVEL}"]
    lines += ["", ".control", "save " + " ".join(f"v({node})" for node in probes),
              f"tran 1n {stop_time(window):.9g} 0 2n"]
    lines += [f"let {column(node)} = v({node})" for node in probes if column(node) != node]
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt {' '.join(column(node) for node in probes)}",
              f"rusage everything > {name}_cpu.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# HEADER OF A SEEDED DIE
def seeded_header(text, seed, has_section):
    """signoff's header of one mismatch sample, made from its nominal header."""
    seed = int(seed)
    if seed < 1:
        raise TrimError(f"seed {seed} is not positive")
    lines, swapped, seeded = [], 0, 0
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) == 3 and tokens[0].lower() == ".lib":
            if tokens[2].lower().endswith("_mismatch"):
                raise TrimError(f"the header already draws mismatch: {line}")
            if has_section(tokens[1], f"{tokens[2]}_mismatch"):
                line = f"{tokens[0]} {tokens[1]} {tokens[2]}_mismatch"
                swapped += 1
        elif tokens and tokens[0].lower() == ".option":
            changed = [f"seed={seed}" if token.lower().startswith("seed=") else token for token in tokens]
            seeded += sum(token.lower().startswith("seed=") for token in tokens)
            line = " ".join(changed)
        elif tokens[:1] == ["*"] and not lines:
            line = f"{line} sample {seed}"
        lines.append(line)
    if not swapped:
        raise TrimError("the header has no model library with a mismatch section")
    if seeded != 1:
        raise TrimError(f"the header sets the seed option {seeded} times, not once")
    return "\n".join(lines) + "\n"


def kit_has_section(path, name):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: missing")
    pattern = re.compile(rf"^\s*\.lib\s+{re.escape(name)}\s*$", re.IGNORECASE | re.MULTILINE)
    return bool(pattern.search(path.read_text(errors="replace")))


# RUNS
class Run:
    """The window of one run, and its state at the last period start for a run that starts from it."""

    def __init__(self, output, trim, first, state, reference, first_reference):
        self.output, self.trim, self.first = output, trim, first
        self.state, self.reference, self.first_reference = state, reference, first_reference

    @property
    def record(self):
        return self.output, self.trim


class Die:
    def __init__(self, folder, includes, ratio):
        self.folder, self.includes, self.ratio = folder, includes, ratio

    def simulate(self, name, code, window, start=None):
        text = deck_text(name, self.includes, code, window, start or {})
        try:
            loop.simulate(self.folder, name, text, [f"{name}.txt"])
        except loop.LoopError as error:
            raise TrimError(str(error)) from None
        return read_run(self.folder / f"{name}.txt", window, state_nodes(START_STATE.read_text()))


def read_run(path, window, nodes):
    columns = ["time", "xdut_ph1", "xdut_trimp", "xdut_trimn"] + [column(node) for node in nodes]
    try:
        table = figures.read_table(path, columns)
        table["ph1"] = table["xdut_ph1"]
        instants = figures.end_of_ph1(table)
    except figures.FigureError as error:
        raise TrimError(str(error)) from None
    missing = [node for node in MOVED_NODES if node not in nodes]
    if missing:
        raise TrimError(f"the start state sets no {', '.join(missing)}")
    skip, count = window
    if len(instants) < skip + count:
        raise TrimError(f"{path}: {len(instants)} end-of-ph1 samples, {skip + count} needed")
    chosen = instants[skip:skip + count]
    table["output"] = table["outp"] - table["outn"]
    table["first"] = table["xdut_v1p"] - table["xdut_v1n"]
    table["trim"] = table["xdut_trimp"] - table["xdut_trimn"]
    output, trim, first = (figures.sample(table, name, chosen) for name in ("output", "trim", "first"))

    # STATE TO CARRY, at the last period start, which is in ph2 as time zero is
    carry = (skip + count - 1) * PERIOD
    if table["time"][-1] < carry:
        raise TrimError(f"{path}: the record ends before its last period starts")
    state = {node: float(np.interp(carry, table["time"], table[column(node)])) for node in nodes}
    before = instants[instants < carry][-1:]
    reference, first_reference = (float(figures.sample(table, name, before)[0]) for name in ("output", "first"))
    return Run(output, trim, first, state, reference, first_reference)


def moved_state(state, output_shift, first_shift):
    """The state with the differential output and first-integrator output moved."""
    missing = [node for node in MOVED_NODES if node not in state]
    if missing:
        raise TrimError(f"the state has no {', '.join(missing)}")
    moved = dict(state)
    moved["outp"] += output_shift / 2
    moved["outn"] -= output_shift / 2
    moved["xdut.v1p"] += first_shift / 2
    moved["xdut.v1n"] -= first_shift / 2
    return moved


def carried_state(run, value, first_value, target, ratio):
    """A source run's state, its ringing taken out and moved to a target output. A charge added at the first
    integrator moves that integrator's output by -ratio (K4/K5) times the output at DC."""
    return moved_state(run.state, target - run.reference,
                       first_value - run.first_reference - ratio * (target - value))


def nominal_state(text):
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".ic"):
            for node, value in IC_PAIR.findall(line):
                if node.lower() in MOVED_NODES:
                    try:
                        values[node.lower()] = float(value)
                    except ValueError:
                        raise TrimError(f"the start state gives {node} as {value}, not a number") from None
    return values


def kicked_state(ratio, kick=KICK):
    """The fixture's start state with the outputs kick apart and the first integrator where DC puts it."""
    return moved_state(nominal_state(START_STATE.read_text()), kick, -ratio * kick)


def expected(values, code):
    """Offset at a code by straight lines from code 0 to each full-scale code."""
    side = FULL_SCALE if code >= 0 else -FULL_SCALE
    return values[0] + (values[side] - values[0]) * code / side


def run_name(code):
    return f"code_m{-code}" if code < 0 else f"code_{code}"


def carried_runs(die, codes, sources, line, poles, workers):
    """Each code in a run of its own, from the settled state of the source run nearest it, moved to where the
    line puts that code. sources maps a code to its run and reading; the readings are fitted with the poles held."""
    starts = {}
    for code in codes:
        source = min(sources, key=lambda other: (abs(other - code), other))
        run, value = sources[source]
        first_value = settled_values([(run.first, run.trim)], poles)[0][0]
        starts[code] = carried_state(run, value, first_value, line(code), die.ratio)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {code: pool.submit(die.simulate, run_name(code), code, CARRIED_WINDOW, starts[code])
                for code in codes}
        runs = {code: job.result() for code, job in jobs.items()}
    found, _, misfit = settled_values([runs[code].record for code in codes], poles)
    extrapolated = max(abs(value - runs[code].output[-1]) for code, value in zip(codes, found))
    return dict(zip(codes, found)), misfit, extrapolated


def run_procedure(die, workers):
    # STEP 1: code 0 and both full-scale codes, each from the fixture's start state
    first = (0, FULL_SCALE, -FULL_SCALE)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {code: pool.submit(die.simulate, run_name(code), code, START_WINDOW) for code in first}
        runs = {code: job.result() for code, job in jobs.items()}
    values, poles, misfit = settled_values([runs[code].record for code in first])
    values = dict(zip(first, values))
    extrapolated = max(abs(values[code] - runs[code].output[-1]) for code in first)

    # STEP 2: the code from the measured step
    step, computed = trim_code(values[0], values[FULL_SCALE], values[-FULL_SCALE])

    # STEP 3: that code and its neighbours
    # A code changed within a run kicks the hold capacitors where several bits switch (8 to 7 moved the
    # sampled trim voltage 2.2 mV past its new value), and they take longer to recover than a run from a
    # carried state takes to settle, so each code gets a run of its own.
    pending = [code for code in neighbours(computed) if code not in values]
    if pending:
        sources = {code: (runs[code], values[code]) for code in first}
        found, second_misfit, second_extrapolated = carried_runs(
            die, pending, sources, lambda code: expected(values, code), poles, workers)
        values.update(found)
        misfit, extrapolated = max(misfit, second_misfit), max(extrapolated, second_extrapolated)
    kept = kept_code(values, computed)
    return values, computed, kept, step, {"poles": poles, "misfit": misfit, "extrapolated": extrapolated}


# RECORD FILES
def write_record(path, results, values, notes):
    lines = [f"{name} = {value:.9g}" for name, value in results.items()]
    lines += [f"{name} = {value:.9g}" for name, value in notes.items()]
    lines += [f"measured {code} {1e3 * value:.9f}" for code, value in sorted(values.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: missing")
    results, values = {}, {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        tokens = line.split()
        try:
            if tokens[0] == "measured" and len(tokens) == 3:
                values[parse_code(tokens[1])] = float(tokens[2]) * 1e-3
                continue
            name, equals, value = line.partition("=")
            if not equals:
                raise ValueError
            results[name.strip()] = float(value)
        except (ValueError, TrimError):
            raise TrimError(f"{path}: bad line '{line}'") from None
    for name, value in results.items():
        if not math.isfinite(value):
            raise TrimError(f"{path}: {name} is not finite")
    return results, values


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


# ENVIRONMENT
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def die_number():
    text = os.environ.get("SIGNOFF_DIE", "0")
    try:
        number = float(text)
    except ValueError:
        raise TrimError(f"SIGNOFF_DIE is {text}, not a number") from None
    if not number.is_integer() or number < 0:
        raise TrimError(f"SIGNOFF_DIE is {text}, not 0 or a seed")
    return int(number)


def setup():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    for path in (folder, header, netlist):
        if not path.exists():
            raise TrimError(f"{path} is missing")
    units = capcount.unit_counts(netlist, netlist)
    ratio = units["K4"] / units["K5"]
    number = die_number()
    if number:
        if os.environ.get("SIGNOFF_SEED"):
            raise TrimError(f"die {number} asked for while signoff already draws sample {os.environ['SIGNOFF_SEED']}")
        seeded = folder / f"header_seed{number}.spice"
        seeded.write_text(seeded_header(header.read_text(), number, kit_has_section))
        header = seeded
    return Die(folder, [header, netlist], ratio), number


def workers():
    text = os.environ.get("TRIM_WORKERS", "3")
    if not text.isdigit() or not 1 <= int(text) <= 3:
        raise TrimError(f"TRIM_WORKERS is {text}, not 1 to 3")
    return int(text)


def signoff_code():
    return parse_code(environment("SIGNOFF_CODE"))


# COMMANDS
def procedure_command(_):
    die, number = setup()
    values, computed, kept, step, notes = run_procedure(die, workers())
    results = procedure_figures(values, computed, kept, step)
    notes = {"die": number, "extrapolation_mv": 1e3 * notes["extrapolated"], "misfit_uv": 1e6 * notes["misfit"],
             "pole_radius": math.sqrt(-notes["poles"][1])}
    write_record(die.folder / RECORD, results, values, notes)
    print_figures(results)
    print_figures({"extrapolation_mv": notes["extrapolation_mv"]})
    if "inl" not in results:
        print(f"trim.py: the step is {1e3 * step:.4g} mV, so INL and DNL are not given", file=sys.stderr)
    return 0


def hold_command(_):
    die, number = setup()
    code = signoff_code()
    run = die.simulate("hold", code, HOLD_WINDOW, kicked_state(die.ratio))
    values, _, misfit = settled_values([run.record])
    results = {"offset_mv": 1e3 * values[0]}
    write_record(die.folder / RECORD, {"code": code, **results},
                 {code: values[0]}, {"die": number, "misfit_uv": 1e6 * misfit})
    print_figures(results)
    return 0


def segment_codes(segment):
    codes = list(range(-FULL_SCALE, FULL_SCALE + 1))
    count = math.ceil(len(codes) / SEGMENT_CODES)
    if not 1 <= segment <= count:
        raise TrimError(f"segment {segment} is not within 1..{count}")
    chosen = codes[(segment - 1) * SEGMENT_CODES:segment * SEGMENT_CODES]
    # the anchor is the code farthest from zero
    return chosen if abs(chosen[0]) >= abs(chosen[-1]) else chosen[::-1]


def codes_command(_):
    die, number = setup()
    text = environment("SIGNOFF_SEGMENT")
    try:
        segment = int(float(text))
    except ValueError:
        raise TrimError(f"SIGNOFF_SEGMENT is {text}, not a number") from None
    codes = segment_codes(segment)
    anchor = codes[0]
    run = die.simulate(run_name(anchor), anchor, START_WINDOW, kicked_state(die.ratio))
    found, poles, misfit = settled_values([run.record])
    values = {anchor: found[0]}
    rest, second_misfit, _ = carried_runs(die, codes[1:], {anchor: (run, found[0])},
                                          lambda code: values[anchor] + (code - anchor) * DESIGN_STEP, poles,
                                          workers())
    values.update(rest)
    write_record(die.folder / RECORD, {"segment": segment}, values,
                 {"die": number, "misfit_uv": 1e6 * max(misfit, second_misfit)})
    print_figures({"codes_read": len(values)})
    return 0


def ci_deck_text(name, header, netlist):
    """A CI deck with its fixture taken from trim_fixture.spice in the run folder."""
    fixture = str(FIXTURE.relative_to(ROOT))
    lines = (BENCHES / f"{name}.spice").read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:2] == [".include", fixture]]
    if len(found) != 1:
        raise TrimError(f"{name}.spice includes {fixture} {len(found)} times, not once")
    lines[found[0]] = ".include trim_fixture.spice"
    lines[1:1] = [f".include {header}", f".include {netlist}"]
    return "\n".join(line.replace(".include spice/", f".include {ROOT}/spice/")
                     .replace(".include benches/", f".include {ROOT}/benches/") for line in lines) + "\n"


def deck_command(options):
    """A CI deck of the filter with its trim pins at a code, and that deck's figures."""
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    code = signoff_code()
    name = options.bench
    (folder / "trim_fixture.spice").write_text("\n".join(fixture_lines(FIXTURE.read_text(), trim_nets(code))) + "\n")
    try:
        loop.simulate(folder, name, ci_deck_text(name, header, netlist), [f"{name}.txt"])
        results = figures.BENCHES[name](folder)
    except loop.LoopError as error:
        raise TrimError(str(error)) from None
    except figures.FigureError as error:
        raise TrimError(f"{name} at code {code}: {error}") from None
    write_record(folder / RECORD, {"code": code, **results}, {}, {})
    print_figures({**results, "code": code})
    return 0


def code_command(options):
    results, _ = read_record(only_record(Path(options.folder)))
    if "code" not in results:
        raise TrimError(f"{options.folder}: no code in the record")
    print(int(results["code"]))
    return 0


# SUMMARIES OF THE MAKE TARGETS
def only_record(folder):
    found = sorted(folder.glob(f"**/{RECORD}"))
    if len(found) != 1:
        raise TrimError(f"{folder}: {len(found)} records, not one")
    return found[0]


def point_records(folder):
    """Record of each point folder, or the reason there is none."""
    points = {}
    for point in sorted(path for path in Path(folder).iterdir() if path.is_dir()):
        try:
            points[point.name] = read_record(only_record(point))
        except TrimError as error:
            points[point.name] = str(error)
    if not points:
        raise TrimError(f"{folder}: no point folders")
    return points


def spec_rows(prefixes):
    """The specification's and the project's rows on figures of the given benches."""
    rows = []
    for path in (LIMITS, CONFIG):
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TrimError(f"{path}: {error}") from None
        rows += [row for row in table.get("spec", []) if row.get("figure", "").split(".")[0] in prefixes]
    return rows


def judged(row, value, corner=None):
    if row.get("corners") and corner is not None and corner not in row["corners"]:
        return None
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    return low <= value <= high


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"{low:g} or more" if low is not None else f"{high:g} or less"


def sort_key(name):
    return [int(part) if part.lstrip("-").isdigit() else part for part in re.split(r"@", name)]


def seeds_summary(folder):
    points = point_records(folder)
    rows = spec_rows({"filter_trim"})
    lines = ["seed  offset0_mv  computed  code  residual_mv  step_mv  range_mv     dnl     inl"]
    offsets, failed, misses = [], [], []
    for seed in sorted(points, key=sort_key):
        record = points[seed]
        if isinstance(record, str):
            failed.append(seed)
            lines.append(f"{seed:>4}  failed: {record}")
            continue
        results, _ = record
        offsets.append(results["offset0_mv"])
        lines.append(f"{seed:>4}  {results['offset0_mv']:10.4f}  {int(results['computed_code']):8d}  "
                     f"{int(results['code']):4d}  {results['residual_mv']:11.4f}  {results['step_mv']:7.4f}  "
                     f"{results['range_mv']:8.3f}  {results.get('dnl', math.nan):6.3f}  "
                     f"{results.get('inl', math.nan):6.3f}")
        for row in rows:
            name = row["figure"].split(".", 1)[1]
            if name not in results or not judged(row, results[name]):
                misses.append(f"seed {seed}: {row['name']} {results.get(name, 'not given')} (limit {limit_text(row)})")
    lines.append("")
    if len(offsets) >= 2:
        spread = statistics.stdev(offsets)
        lines.append(f"untrimmed offset over {len(offsets)} seeds: mean {statistics.mean(offsets):.4f} mV, "
                     f"sigma {spread:.4f} mV, 5 sigma {5 * spread:.3f} mV")
    lines.append(f"seeds failed: {', '.join(failed) if failed else 'none'}")
    if rows:
        lines.append(f"rows judged: {', '.join(row['name'] for row in rows)}")
        lines += [f"missed: {miss}" for miss in misses] or ["missed: none"]
    else:
        lines.append("rows judged: none, signoff/fossa.toml has no row on filter_trim")
    return lines


DRIFT_POINTS = {"cold": "-40 C", "hot": "125 C", "low": "3.0 V", "high": "3.6 V"}


def drift_summary(folder, seeds_folder):
    points = point_records(folder)
    seeds = point_records(seeds_folder)
    lines = ["seed  point  code  offset_mv  residual_27C_mv  drift_mv"]
    misses, failed = [], []
    for name in sorted(points, key=sort_key):
        seed, _, point = name.partition("@")
        record = points[name]
        if point not in DRIFT_POINTS:
            raise TrimError(f"{folder}/{name}: not seed@point with a point of {', '.join(DRIFT_POINTS)}")
        if isinstance(record, str) or isinstance(seeds.get(seed), (str, type(None))):
            failed.append(name)
            lines.append(f"{seed:>4}  {point:5}  failed: {record if isinstance(record, str) else 'no 27 C record'}")
            continue
        results, _ = record
        residual = seeds[seed][0]["residual_mv"]
        kept = int(seeds[seed][0]["code"])
        if int(results["code"]) != kept:
            raise TrimError(f"{folder}/{name}: code {int(results['code'])}, make trim kept {kept}")
        offset = results["offset_mv"]
        lines.append(f"{seed:>4}  {point:5}  {int(results['code']):4d}  {offset:9.4f}  {residual:15.4f}  "
                     f"{offset - residual:8.4f}")
        if abs(offset) > 1e3 * DRIFT_LIMIT:
            misses.append(f"seed {seed} at {DRIFT_POINTS[point]}: {offset:.4f} mV")
    lines += ["", f"budget: trimmed output offset within +-{1e3 * DRIFT_LIMIT:g} mV, recorded only",
              f"points failed: {', '.join(failed) if failed else 'none'}"]
    lines += [f"outside the budget: {miss}" for miss in misses] or ["outside the budget: none"]
    return lines


def fullscale_summary(folder):
    points = point_records(folder)
    rows = spec_rows({"filter_dc", "filter_sine"})
    lines = ["bench        corner   code  figure        value       row          limit         met"]
    failed, misses = [], []
    for name in sorted(points, key=sort_key):
        bench, corner, code = name.split("@")
        record = points[name]
        if isinstance(record, str):
            failed.append(name)
            lines.append(f"{bench:12} {corner:8} {code:>5}  failed: {record}")
            continue
        results, _ = record
        for row in rows:
            figure_bench, figure = row["figure"].split(".", 1)
            if figure_bench != bench:
                continue
            verdict = judged(row, results[figure], corner) if figure in results else False
            if verdict is None:
                continue
            shown = f"{results[figure]:.6g}" if figure in results else "missing"
            lines.append(f"{bench:12} {corner:8} {code:>5}  {figure:12} {shown:>10}  {row['name']:12} "
                         f"{limit_text(row):13} {'yes' if verdict else 'no'}")
            if not verdict:
                misses.append(f"{row['name']} at {corner}, code {code}: {shown}")
    lines += ["", f"runs failed: {', '.join(failed) if failed else 'none'}"]
    lines += [f"missed: {miss}" for miss in misses] or ["missed: none"]
    return lines


def codes_summary(folder):
    points = point_records(folder)
    values, failed = {}, []
    for name, record in points.items():
        if isinstance(record, str):
            failed.append(name)
            continue
        values.update(record[1])
    missing = [code for code in range(-FULL_SCALE, FULL_SCALE + 1) if code not in values]
    lines = [f"segments failed: {', '.join(failed) if failed else 'none'}"]
    if missing:
        return lines + [f"codes not read: {len(missing)}, so no step, DNL or INL"]
    step, _ = trim_code(values[0], values[FULL_SCALE], values[-FULL_SCALE])
    if not step > 0:
        return lines + [f"step {1e3 * step:.4g} mV, not positive"]
    inl = {code: (value - values[0] - code * step) / step for code, value in values.items()}
    dnl = {code: (values[code + 1] - values[code]) / step - 1 for code in range(-FULL_SCALE, FULL_SCALE)}
    worst_inl, worst_dnl = max(inl, key=lambda code: abs(inl[code])), max(dnl, key=lambda code: abs(dnl[code]))
    lines += [f"step {1e3 * step:.5f} mV", f"INL {inl[worst_inl]:.4f} steps at code {worst_inl}",
              f"DNL {dnl[worst_dnl]:.4f} steps from code {worst_dnl} to {worst_dnl + 1}",
              f"monotonic: {'yes' if min(dnl.values()) > -1 else 'no'}", "", "code  offset_mv  inl  dnl_to_next"]
    lines += [f"{code:4d}  {1e3 * values[code]:9.4f}  {inl[code]:7.4f}  "
              + (f"{dnl[code]:7.4f}" if code in dnl else "") for code in sorted(values)]
    return lines


def summary_command(options):
    folder = Path(options.folder)
    if options.kind == "seeds":
        lines = seeds_summary(folder)
    elif options.kind == "drift":
        lines = drift_summary(folder, Path(options.seeds))
    elif options.kind == "fullscale":
        lines = fullscale_summary(folder)
    else:
        lines = codes_summary(folder)
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description="offset trim procedure of FOSSA on the whole filter")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("hold", help="output offset at SIGNOFF_CODE")
    commands.add_parser("codes", help="every code of segment SIGNOFF_SEGMENT")
    deck = commands.add_parser("deck", help="a CI deck with the trim pins at SIGNOFF_CODE")
    deck.add_argument("bench", choices=("filter_dc", "filter_sine"))
    code = commands.add_parser("code", help="the kept code in a record of the procedure")
    code.add_argument("folder")
    summary = commands.add_parser("summary", help="summary of a make target's runs")
    summary.add_argument("kind", choices=("seeds", "drift", "fullscale", "codes"))
    summary.add_argument("folder")
    summary.add_argument("--seeds", help="make trim's folder, for the drift")
    options = parser.parse_args(arguments)
    if options.command == "summary" and options.kind == "drift" and not options.seeds:
        parser.error("the drift summary needs --seeds")
    handlers = {None: procedure_command, "hold": hold_command, "codes": codes_command, "deck": deck_command,
                "code": code_command, "summary": summary_command}
    try:
        return handlers[options.command](options)
    except (TrimError, ValueError, OSError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
