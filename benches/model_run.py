import argparse
import math
import numbers
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
SOURCES = ("fossa.sv", "fossa_record.sv")

# PARAMETERS
UNITS = ("CA_UNITS", "CB_UNITS", "K1_UNITS", "K4_UNITS", "K5_UNITS", "K6_UNITS", "KT_UNITS")
POSITIVE = ("A0", "SPAN1", "SPAN2", "TAU1", "TAU2", "SR1", "SR2", "T_PHASE", "T_GAP", "T_LEAD", "TRIM_R_TAP",
            "TRIM_R_ZERO", "TRIM_HOLD", "TRIM_SHARE")
NAMES = UNITS + ("A0", "VOS1", "VOS2", "CUBIC1", "QUINTIC1", "SPAN1", "CUBIC2", "QUINTIC2", "SPAN2", "VOCM",
                 "TAU1", "TAU2", "SR1", "SR2", "T_PHASE", "T_GAP", "T_LEAD", "TRIM_V0", "TRIM_VPOS", "TRIM_VNEG",
                 "TRIM_R_TAP", "TRIM_R_ZERO", "TRIM_HOLD", "TRIM_SHARE")
LAWS = ((1, "CUBIC1", "QUINTIC1", "SPAN1"), (2, "CUBIC2", "QUINTIC2", "SPAN2"))

# GAIN RUN, the stimulus of filter_sine
SINE_AMPLITUDE = 0.25  # V differential peak, 0.5 Vpp
SINE_START = 10e-6
SINE_STOP = 60.2e-6

# THD RUN
THD_FREQUENCY = 10e3
THD_AMPLITUDE = 0.2  # V differential peak, 400 mVpp
THD_START = 10e-6
THD_SKIP_PERIODS = 1
THD_PERIODS = 5
THD_STOP = THD_START + (THD_SKIP_PERIODS + THD_PERIODS) / THD_FREQUENCY + figures.PERIOD
# TRIM RUNS, both full codes with the input at rest
TRIM_FULL = 63
TRIM_STOP = 50e-6
TRIM_SETTLED = 40e-6  # 80 samples, over which the filter's poles (0.8 a sample) fall below 1e-7
TRIM_SPREAD = 1e-6  # V, the most that the settled samples may move

SPACING_TOLERANCE = 1e-3  # of the clock period; the transistor records place their samples by interpolation
WHOLE_TOLERANCE = 1e-6  # of one period

# RECORDS AND TOOLS
COLUMNS = ("time", "vin", "vo")
THD_COLUMNS = ("time", "ph1", "inp", "inn", "outp", "outn", "v1p", "v1n")


class ModelError(Exception):
    pass


# PARAMETERS
def slope_floor(cubic, quintic, span):
    """Least incremental slope of v (1 + cubic v^2 + quintic v^4) over |v| <= span, relative to its value at 0."""
    squares = [0.0, span * span]
    if quintic != 0 and 0 < -3 * cubic / (10 * quintic) < span * span:
        squares.append(-3 * cubic / (10 * quintic))
    return min(1 + 3 * cubic * square + 5 * quintic * square * square for square in squares)


def validate(parameters):
    """Return the parameters as ints and floats, or raise ValueError."""
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ValueError(f"missing parameters: {', '.join(missing)}")
    unknown = sorted(set(parameters) - set(NAMES))
    if unknown:
        raise ValueError(f"unknown parameters: {', '.join(unknown)}")
    values = {}
    for name in NAMES:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} is not a finite number")
        if name in UNITS:
            if value != int(value) or value <= 0:
                raise ValueError(f"{name} = {value!r} is not a positive whole number of units")
            values[name] = int(value)
        else:
            if name in POSITIVE and value <= 0:
                raise ValueError(f"{name} = {value!r} must be positive")
            values[name] = float(value)
    for ota, cubic, quintic, span in LAWS:
        if slope_floor(values[cubic], values[quintic], values[span]) <= 0:
            raise ValueError(f"the output law of OTA {ota} folds back within {values[span]:.3g} V")
    return values


def header_text(values):
    lines = ["// Written by benches/model_run.py from the block parameters of this run."]
    for name, value in values.items():
        kind = "int" if name in UNITS else "real"
        lines.append(f"localparam {kind} {name} = {value!r};")
    return "\n".join(lines) + "\n"


# ICARUS
def tool(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    flagged = [line for line in text.splitlines()
               if line.startswith(("FATAL", "ERROR")) or ": error:" in line or "sorry:" in line]
    if result.returncode != 0 or flagged:
        raise ModelError(f"{command[0]} failed (exit {result.returncode}), see {folder / log}:\n{text.strip()}")
    return text


def compile_record(folder, model=MODEL):
    executable = folder / "fossa_record.vvp"
    tool(["iverilog", "-g2012", "-I", str(folder), "-I", str(model), "-o", str(executable)]
         + [str(model / name) for name in SOURCES], folder, "iverilog.log")
    return executable


def record_sine(executable, folder, name, frequency, amplitude, start, stop, trim=0):
    path = folder / f"{name}.txt"
    path.unlink(missing_ok=True)
    text = tool(["vvp", "-n", str(executable), f"+frequency={float(frequency)!r}", f"+amplitude={float(amplitude)!r}",
                 f"+start={float(start)!r}", f"+stop={float(stop)!r}", f"+record={path}", f"+trim={int(trim)}"],
                folder, f"{name}.log")
    if "fossa_record:" not in text:
        raise ModelError(f"{name}: the record testbench did not finish")
    return path


# MEASUREMENTS
def read_record(path):
    try:
        return figures.read_table(path, COLUMNS)
    except figures.FigureError as error:
        raise ModelError(str(error)) from None


def gain_db(record, start, frequency=figures.SINE_FREQUENCY):
    """Gain at the sine frequency, read from the end-of-ph1 samples as filter_sine reads it."""
    time = record["time"]
    first = start + figures.SINE_SKIP_PERIODS / frequency
    last = first + figures.SINE_FIT_PERIODS / frequency
    if time[-1] < last - figures.PERIOD:
        raise ModelError(f"record ends at {time[-1]:.4g} s, before the fit window ends at {last:.4g} s")
    chosen = (time >= first) & (time <= last)
    if np.count_nonzero(chosen) < 0.9 * figures.SINE_FIT_PERIODS / (frequency * figures.PERIOD):
        raise ModelError(f"fit window holds only {np.count_nonzero(chosen)} samples")
    output = figures.sine_amplitude(time[chosen], record["vo"][chosen], frequency)
    source = figures.sine_amplitude(time[chosen], record["vin"][chosen], frequency)
    if source < 1e-3 or output <= 0:
        raise ModelError(f"no sine found (input {source:.3g} V, output {output:.3g} V)")
    return 20 * math.log10(output / source)


def coherent_window(time, values, start, periods, frequency):
    """The first whole periods of samples at or after start."""
    count = round(periods / (frequency * figures.PERIOD))
    chosen = time >= start
    if np.count_nonzero(chosen) < count:
        raise ModelError(f"only {np.count_nonzero(chosen)} samples after {start:.4g} s, "
                         f"{count} needed for {periods} periods")
    return time[chosen][:count], values[chosen][:count]


def thd_db(time, values, frequency):
    """Power of every harmonic up to fs/2 over the fundamental's, from a record of whole periods."""
    count = len(values)
    periods = count * figures.PERIOD * frequency
    if count < 8 or round(periods) < 1 or abs(periods - round(periods)) > WHOLE_TOLERANCE:
        raise ModelError(f"{count} samples hold {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    periods = round(periods)
    if count % periods or count // periods < 3:
        raise ModelError(f"{frequency:g} Hz is not a whole fraction of the clock")
    if len(time) != count or np.max(np.abs(np.diff(time) - figures.PERIOD)) > SPACING_TOLERANCE * figures.PERIOD:
        raise ModelError("samples are not one clock period apart")
    power = np.abs(np.fft.rfft(values - np.mean(values))) ** 2
    power[1:(count + 1) // 2] *= 2
    harmonics = np.arange(2 * periods, count // 2 + 1, periods)
    if not power[periods] > 0:
        raise ModelError("no fundamental in the output")
    return 10 * math.log10(np.sum(power[harmonics]) / power[periods])


def model_thd(record):
    start = THD_START + THD_SKIP_PERIODS / THD_FREQUENCY
    return thd_db(*coherent_window(record["time"], record["vo"], start, THD_PERIODS, THD_FREQUENCY), THD_FREQUENCY)


def settled_output(record, settled=TRIM_SETTLED):
    """Mean output after settled, which must hold still."""
    chosen = record["time"] >= settled
    if np.count_nonzero(chosen) < 4:
        raise ModelError(f"only {np.count_nonzero(chosen)} samples after {settled:.4g} s")
    output = record["vo"][chosen]
    if np.ptp(output) > TRIM_SPREAD:
        raise ModelError(f"the output still moves by {1e6 * np.ptp(output):.3g} uV after {settled:.4g} s")
    return float(np.mean(output))


def trim_step_mv(levels):
    """Output step per code from the settled outputs at both full codes."""
    return 1e3 * (levels[TRIM_FULL] - levels[-TRIM_FULL]) / (2 * TRIM_FULL)


# TRANSISTOR THD
def filter_thd(folder):
    """THD of the whole filter from the end-of-ph1 samples of filter_thd, with the model's own reading."""
    try:
        table = figures.read_table(folder / "filter_thd.txt", THD_COLUMNS)
        stimulus = figures.read_parameters(folder / "filter_thd.par", ("tstart", "frequency", "periods"))
        instants = figures.end_of_ph1(table)
        samples = {name: figures.sample(table, name, instants) for name in THD_COLUMNS[2:]}
    except figures.FigureError as error:
        raise ModelError(str(error)) from None
    periods = stimulus["periods"]
    if periods != round(periods) or periods < 1:
        raise ModelError(f"{periods:g} is not a whole number of periods")
    output = samples["outp"] - samples["outn"]
    time, chosen = coherent_window(instants, output, stimulus["tstart"], round(periods), stimulus["frequency"])
    first = np.searchsorted(instants, time[0])
    inside = slice(first, first + len(time))
    source = samples["inp"][inside] - samples["inn"][inside]
    return {"thd_db": thd_db(time, chosen, stimulus["frequency"]),
            "source_thd_db": thd_db(time, source, stimulus["frequency"]),
            "output_peak_mv": 1e3 * figures.sine_amplitude(time, chosen, stimulus["frequency"]),
            "ota1_peak_mv": 1e3 * np.max(np.abs(samples["v1p"][inside] - samples["v1n"][inside])),
            "ota2_peak_mv": 1e3 * np.max(np.abs(chosen))}


# RUN
def run(folder, parameters, model=MODEL):
    """Write params.svh, run the gain and THD records in Icarus and return their figures."""
    values = validate(parameters)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.svh").write_text(header_text(values))
    executable = compile_record(folder, Path(model))

    sine = record_sine(executable, folder, "model_sine", figures.SINE_FREQUENCY, SINE_AMPLITUDE,
                       SINE_START, SINE_STOP)
    distortion = record_sine(executable, folder, "model_thd", THD_FREQUENCY, THD_AMPLITUDE, THD_START, THD_STOP)
    levels = {}
    for code in (TRIM_FULL, -TRIM_FULL):
        trimmed = record_sine(executable, folder, f"model_trim{code:+d}", figures.SINE_FREQUENCY, 0.0, 0.0, TRIM_STOP,
                              trim=code)
        levels[code] = settled_output(read_record(trimmed))
    results = {
        "gain_100k_db": gain_db(read_record(sine), SINE_START),
        "thd_db": model_thd(read_record(distortion)),
        "trim_step_mv": trim_step_mv(levels),
    }
    for name, value in results.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite ({value})")
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["filter_thd"])
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model_run.py: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 2
    try:
        results = filter_thd(Path(folder))
    except (ModelError, OSError, ValueError) as error:
        print(f"model_run.py {options.bench}: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in results.values()):
        print(f"model_run.py {options.bench}: a figure is not finite", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
