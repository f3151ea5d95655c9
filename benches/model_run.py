"""Run the FOSSA real-number model in Icarus on one set of block parameters and read its figures."""
import math
import numbers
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
UNITS = ("CA_UNITS", "CB_UNITS", "K1_UNITS", "K4_UNITS", "K5_UNITS", "K6_UNITS")
POSITIVE = ("A0", "VCLIP", "TAU1", "TAU2", "SR1", "SR2", "T_PHASE", "T_GAP", "T_LEAD")
NAMES = UNITS + ("A0", "VOS", "VCLIP", "VOCM", "TAU1", "TAU2", "SR1", "SR2", "T_PHASE", "T_GAP", "T_LEAD")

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

# RECORDS AND TOOLS
COLUMNS = ("time", "vin", "vo")
SPACING_TOLERANCE = 1e-12  # s


class ModelError(Exception):
    pass


# PARAMETERS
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


def record_sine(executable, folder, name, frequency, amplitude, start, stop):
    path = folder / f"{name}.txt"
    path.unlink(missing_ok=True)
    text = tool(["vvp", "-n", str(executable), f"+frequency={float(frequency)!r}", f"+amplitude={float(amplitude)!r}",
                 f"+start={float(start)!r}", f"+stop={float(stop)!r}", f"+record={path}"], folder, f"{name}.log")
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


def thd_db(record, frequency, start, periods):
    """Power of every harmonic up to fs/2 over the fundamental's, from whole periods of vo after start."""
    per_period = 1 / (frequency * figures.PERIOD)
    if abs(per_period - round(per_period)) > 1e-9 or per_period < 3:
        raise ModelError(f"{frequency:g} Hz is not a whole fraction of the clock")
    count = round(per_period) * periods
    time = record["time"][record["time"] >= start][:count]
    output = record["vo"][record["time"] >= start][:count]
    if len(time) < count:
        raise ModelError(f"only {len(time)} samples after {start:.4g} s, {count} needed for {periods} periods")
    if np.max(np.abs(np.diff(time) - figures.PERIOD)) > SPACING_TOLERANCE:
        raise ModelError("samples are not one clock period apart")
    power = np.abs(np.fft.rfft(output - np.mean(output))) ** 2
    power[1:(count + 1) // 2] *= 2
    harmonics = np.arange(2 * periods, count // 2 + 1, periods)
    if power[periods] <= 0:
        raise ModelError("no fundamental in the output")
    return 10 * math.log10(np.sum(power[harmonics]) / power[periods])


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
    results = {
        "gain_100k_db": gain_db(read_record(sine), SINE_START),
        "thd_db": thd_db(read_record(distortion), THD_FREQUENCY,
                         THD_START + THD_SKIP_PERIODS / THD_FREQUENCY, THD_PERIODS),
    }
    for name, value in results.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite ({value})")
    return results
