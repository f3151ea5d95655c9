"""Datasheet plots of FOSSA, drawn from the records that a signoff run leaves in its folders."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100
SETTLE_WINDOW = 250e-9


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
        error = 1e3 * (output[inside] - final)
        axis.plot(1e9 * (time[inside] - rise), error, lw=1)
        band = 1e3 * figures.SETTLE_BAND
        axis.axhline(band, color="k", lw=0.6, ls="--")
        axis.axhline(-band, color="k", lw=0.6, ls="--")
        axis.set_yscale("symlog", linthresh=band)
        axis.set_title(f"OTA {ota}, {corner}", fontsize=9)
        axis.set_xlabel("time from phase start (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("output minus final value (mV)")
    save(figure, out / "settling.png")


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
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output common mode (V)")
    axis.set_title(f"Common-mode recovery from both rails, {corner}", fontsize=9)
    axis.legend(fontsize=7, loc="center right")
    axis.grid(alpha=0.3)
    save(figure, out / "cm_recovery.png")


PLOTS = {"settling": (settling, "ss_hot"), "recovery": (recovery, "tt")}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a signoff run, e.g. build/signoff/fossa/spec")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("plots", nargs="*", default=sorted(PLOTS))
    options = parser.parse_args(arguments)
    out = Path(options.out)
    for name in options.plots:
        function, corner = PLOTS[name]
        try:
            function(options.spec, out, corner)
        except (PlotError, figures.FigureError, OSError) as error:
            print(f"plots.py: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
