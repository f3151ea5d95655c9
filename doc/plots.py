import argparse
import shutil
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import capcount  # noqa: E402
import figures  # noqa: E402
import model_run  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100
SETTLE_WINDOW = 250e-9
MODEL_FREQUENCIES = np.geomspace(10e3, 900e3, 25)
NOISE_BAND = 100e3
RECOVERY_SHOWN_US = 8


class PlotError(Exception):
    pass


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def folder(spec, bench, run):
    path = Path(spec) / bench / run
    if not path.is_dir():
        raise PlotError(f"{path}: no such run")
    return path


# INTEGRATOR SETTLING
def settling(spec, out, corner):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, ota in zip(axes, (1, 2)):
        run = folder(spec, f"int{ota}_settle", corner)
        table = figures.read_table(run / "settle_long.txt", figures.FILES["settle"]["settle_long.txt"])
        rise, fall = max(figures.pulses(table), key=lambda pulse: pulse[1] - pulse[0])
        time, output = table["time"], table["outp"] - table["outn"]
        final = np.interp(fall - figures.SAMPLE_LEAD, time, output)
        inside = (time >= rise) & (time <= rise + SETTLE_WINDOW)
        error = 1e3 * np.abs(output[inside] - final)
        axis.semilogy(1e9 * (time[inside] - rise), error, lw=1)
        axis.axhline(1e3 * figures.SETTLE_BAND, color="k", lw=0.6, ls="--", label="0.1% of 400 mV")
        axis.set_ylim(1e-3, 1e3)
        axis.set_title(f"OTA {ota}, {corner}", fontsize=9)
        axis.set_xlabel("time from phase start (ns)")
        axis.grid(alpha=0.3, which="both")
    axes[0].legend(fontsize=7)
    axes[0].set_ylabel("|output - final value| (mV)")
    save(figure, out / "datasheet_settling.png")


# COMMON-MODE RECOVERY
def recovery(spec, out, corner):
    figure, axis = plt.subplots(figsize=SIZE)
    for rail, style in ((0, "-"), (1, "--")):
        run = folder(spec, "filter_startup", f"{corner}_rail_{rail}")
        table = figures.read_table(run / "filter_startup.txt", figures.FILES["filter_startup"]["filter_startup.txt"])
        time = 1e6 * table["time"]
        axis.plot(time, (table["v1p"] + table["v1n"]) / 2, style, lw=1, label=f"OTA 1, from {'vdd' if rail else 'ground'}")
        axis.plot(time, (table["outp"] + table["outn"]) / 2, style, lw=1, label=f"OTA 2, from {'vdd' if rail else 'ground'}")
    axis.axhspan(1.48, 1.52, color="0.85", label="1.5 V +- 20 mV")
    axis.set_xlim(0, RECOVERY_SHOWN_US)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output common mode (V)")
    axis.set_title(f"Common-mode recovery from both rails, {corner}", fontsize=9)
    axis.legend(fontsize=7, loc="center right")
    axis.grid(alpha=0.3)
    save(figure, out / "datasheet_cm_recovery.png")


# MAGNITUDE RESPONSE
def model_response(params, frequencies):
    """Gain of the model at each frequency, with filter_sine's stimulus and reading."""
    gains = []
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(scratch)
        shutil.copy(params, work / "params.svh")
        executable = model_run.compile_record(work)
        for frequency in frequencies:
            stop = model_run.SINE_START + 5 / frequency + 0.2e-6
            path = model_run.record_sine(executable, work, "sine", frequency, model_run.SINE_AMPLITUDE,
                                         model_run.SINE_START, stop)
            gains.append(model_run.gain_db(model_run.read_record(path), model_run.SINE_START, frequency))
    return np.array(gains)


def transistor_points(spec, responses):
    """(frequency, gain) of filter_dc and filter_sine at tt, and of every response run given."""
    run = folder(spec, "filter_dc", "tt")
    points = [(0.0, figures.filter_dc(run)["gain_db"])]
    for path in [folder(spec, "filter_sine", "tt")] + [Path(response) for response in responses]:
        sine = figures.filter_sine(path)
        points.append((1e3 * sine["frequency_khz"], sine["gain_db"]))
    return sorted(points)


def response(spec, out, corner, responses=()):
    run = folder(spec, "model", corner)
    units = capcount.unit_counts(run / "cells.spice", run / "cells.spice")
    model = model_response(run / "params.svh", MODEL_FREQUENCIES)
    ideal = [capcount.response_db(capcount.coefficients(units), frequency) for frequency in MODEL_FREQUENCIES]
    points = transistor_points(spec, responses)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(1e-3 * MODEL_FREQUENCIES, model, "-", lw=1.2, label="model (Icarus), parameters from block runs")
    axis.semilogx(1e-3 * MODEL_FREQUENCIES, ideal, ":", color="0.4", lw=1, label="ideal z-domain response")
    sine = [(frequency, gain) for frequency, gain in points if frequency > 0]
    axis.semilogx([1e-3 * frequency for frequency, _ in sine], [gain for _, gain in sine], "o", ms=5,
                  label="transistors, extracted OTA (filter_sine)")
    dc = [gain for frequency, gain in points if frequency == 0]
    axis.axhline(dc[0], color="C3", lw=0.6, ls="--", label=f"transistors at DC (filter_dc), {dc[0]:.2f} dB")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(f"Magnitude response, {corner}, five periods read at the end of ph1", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(alpha=0.3, which="both")
    save(figure, out / "datasheet_response.png")
    sine_frequencies = np.array([frequency for frequency, _ in sine])
    for (frequency, gain), modelled in zip(sine, model_response(run / "params.svh", sine_frequencies)):
        print(f"{1e-3 * frequency:g} kHz: transistors {gain:.3f} dB, model {modelled:.3f} dB")


# OUTPUT NOISE
def noise(spec, out, corner):
    path = folder(spec, "filter_noise", corner) / "output_noise.txt"
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    names = lines[0].split()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: garbled table")
    columns = dict(zip(names, data.T))
    shown = columns["frequency_hz"] > 0
    figure, axis = plt.subplots(figsize=SIZE)
    for name, label in (("total", "total"), ("ota1", "OTA 1"), ("ota2", "OTA 2"), ("switch", "switches, integrating"),
                        ("ktc", "kT/C, sampling")):
        axis.loglog(columns["frequency_hz"][shown], 1e9 * np.sqrt(columns[name][shown]), lw=1.4 if name == "total" else 0.9,
                    label=label)
    axis.axvline(NOISE_BAND, color="k", lw=0.6, ls="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title(f"Output noise density, an estimate from .noise and kT/C, {corner}, 27 C", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    save(figure, out / "datasheet_noise.png")


PLOTS = {"settling": (settling, "ss_hot"), "recovery": (recovery, "tt"), "response": (response, "tt"),
         "noise": (noise, "tt")}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the records of a signoff run")
    parser.add_argument("spec", help="spec folder of a signoff run, e.g. build/signoff/fossa/spec")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("plots", nargs="*", default=sorted(PLOTS), help=", ".join(sorted(PLOTS)))
    parser.add_argument("--response", nargs="*", default=[], help="filter_sine run folders at other frequencies")
    options = parser.parse_args(arguments)
    out = Path(options.out)
    unknown = sorted(set(options.plots) - set(PLOTS))
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    for name in options.plots:
        function, corner = PLOTS[name]
        try:
            if name == "response":
                function(options.spec, out, corner, options.response)
            else:
                function(options.spec, out, corner)
        except (PlotError, figures.FigureError, model_run.ModelError, ValueError, OSError) as error:
            print(f"plots.py: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
