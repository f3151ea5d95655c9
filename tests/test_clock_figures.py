import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import clock_figures  # noqa: E402

VDD = 3.3
PERIOD = 500.0


def ramp(t, centre, duration, rising):
    """One edge of full swing duration, crossing 50% at centre."""
    start = centre - duration / 2
    fraction = min(max((t - start) / duration, 0.0), 1.0)
    return fraction if rising else 1.0 - fraction


def level(t, rises, falls, rise_time, fall_time, start_high):
    events = sorted([(time, True) for time in rises] + [(time, False) for time in falls])
    value = 1.0 if start_high else 0.0
    for time, rising in events:
        duration = rise_time if rising else fall_time
        if t >= time - duration / 2:
            value = ramp(t, time, duration, rising)
    return value * VDD


def clock_waves(gap12=6.0, gap21=6.0, lead1=3.0, lead2=3.0, rise_time=2.0, fall_time=2.0,
                skew=0.0, current=lambda t: 40e-6, periods=3):
    """ph1 falls at 250 ns of every period and ph2 at 0 ns, times in ns."""
    edges = {name: ([], []) for name in clock_figures.PHASES}
    for k in range(periods):
        base = k * PERIOD + 20.0
        ph2_fall, ph1_fall = base, base + 250.0
        edges["ph2"][1].append(ph2_fall)
        edges["ph2e"][1].append(ph2_fall - lead2)
        edges["ph1e"][0].append(ph2_fall + gap21)
        edges["ph1"][0].append(ph2_fall + gap21 + 1.0)
        edges["ph1"][1].append(ph1_fall)
        edges["ph1e"][1].append(ph1_fall - lead1)
        edges["ph2e"][0].append(ph1_fall + gap12)
        edges["ph2"][0].append(ph1_fall + gap12 + 1.0)
    for name in ("ph1", "ph1e", "ph2", "ph2e"):
        rises, falls = edges[name]
        edges[name + "b"] = ([time + skew for time in falls], [time + skew for time in rises])

    breaks = {0.0, periods * PERIOD}
    for rises, falls in edges.values():
        for time in rises + falls:
            for offset in (-rise_time / 2, -fall_time / 2, 0.0, rise_time / 2, fall_time / 2):
                breaks.add(time + offset)
    grid = sorted(breaks | {0.5 * k for k in range(int(periods * PERIOD / 0.5) + 1)})
    grid = [t for t in grid if 0.0 <= t <= periods * PERIOD]

    columns = {"time": [t * 1e-9 for t in grid], "v(vdd)": [VDD] * len(grid), "i(vdd)": [-current(t) for t in grid]}
    for name in clock_figures.PHASES:
        rises, falls = edges[name]
        start_high = name in ("ph2", "ph2e", "ph1b", "ph1eb")
        columns[f"v({name})"] = [level(t, rises, falls, rise_time, fall_time, start_high) for t in grid]
    return columns


def write(path, columns):
    names = list(clock_figures.COLUMNS)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def measure(tmp_path, **options):
    return clock_figures.figures(clock_figures.read_waves(write(tmp_path / "waves.txt", clock_waves(**options))))


# KNOWN ANSWERS
def test_ideal_clock(tmp_path):
    result = measure(tmp_path)
    assert result["gap_min_ns"] == pytest.approx(6.0, abs=1e-3)
    assert result["gap_max_ns"] == pytest.approx(6.0, abs=1e-3)
    assert result["lead_min_ns"] == pytest.approx(3.0, abs=1e-3)
    assert result["rise_lead_min_ns"] == pytest.approx(1.0, abs=1e-3)
    assert result["edge_max_ns"] == pytest.approx(1.6, abs=1e-3)
    assert result["skew_max_ns"] == pytest.approx(0.0, abs=1e-3)
    assert result["idd_clk_ua"] == pytest.approx(40.0, rel=1e-6)
    assert result["overlap_ok"] == 1


@pytest.mark.parametrize("first, second", [(4.0, 9.0), (9.0, 4.0)])
def test_gap_extremes_in_both_orders(tmp_path, first, second):
    result = measure(tmp_path, gap12=first, gap21=second)
    assert result["gap_min_ns"] == pytest.approx(4.0, abs=1e-3)
    assert result["gap_max_ns"] == pytest.approx(9.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(2.0, 4.5), (4.5, 2.0)])
def test_lead_extremes_in_both_orders(tmp_path, first, second):
    result = measure(tmp_path, lead1=first, lead2=second)
    assert result["lead_min_ns"] == pytest.approx(2.0, abs=1e-3)
    assert result["lead_max_ns"] == pytest.approx(4.5, abs=1e-3)


@pytest.mark.parametrize("rise, fall", [(1.5, 3.0), (3.0, 1.5)])
def test_slower_edge_wins_either_way(tmp_path, rise, fall):
    result = measure(tmp_path, rise_time=rise, fall_time=fall)
    assert result["edge_max_ns"] == pytest.approx(0.8 * 3.0, abs=1e-3)


def test_gap_is_not_taken_from_rising_late_edge(tmp_path):
    result = measure(tmp_path, gap12=5.0, gap21=5.0, lead1=2.0, lead2=2.0)
    assert result["gap_min_ns"] == pytest.approx(5.0, abs=1e-3)
    assert result["lead_max_ns"] == pytest.approx(2.0, abs=1e-3)


def test_late_early_fall_gives_negative_lead(tmp_path):
    result = measure(tmp_path, lead1=-1.5)
    assert result["lead_min_ns"] == pytest.approx(-1.5, abs=1e-3)


def test_complement_skew(tmp_path):
    assert measure(tmp_path, skew=0.4)["skew_max_ns"] == pytest.approx(0.4, abs=1e-3)


def test_supply_current_average(tmp_path):
    pulsed = lambda t: 60e-6 if (t % PERIOD) < PERIOD / 2 else 0.0
    assert measure(tmp_path, current=pulsed)["idd_clk_ua"] == pytest.approx(30.0, rel=1e-3)


# OVERLAP
def test_overlapping_phases(tmp_path):
    result = measure(tmp_path, gap21=-1.5)
    assert result["overlap_ok"] == 0
    assert result["gap_min_ns"] == pytest.approx(-1.5, abs=1e-3)


def test_swapped_early_phases_overlap(tmp_path):
    columns = clock_waves()
    columns["v(ph1e)"], columns["v(ph2e)"] = columns["v(ph2e)"], columns["v(ph1e)"]
    result = clock_figures.figures(clock_figures.read_waves(write(tmp_path / "waves.txt", columns)))
    assert result["overlap_ok"] == 0


def test_complement_overlap(tmp_path):
    columns = clock_waves()
    columns["v(ph1b)"] = [VDD - value for value in columns["v(ph2b)"]]
    result = clock_figures.figures(clock_figures.read_waves(write(tmp_path / "waves.txt", columns)))
    assert result["overlap_ok"] == 0


# BAD INPUT
def test_missing_file(tmp_path):
    with pytest.raises(clock_figures.WaveError):
        clock_figures.read_waves(tmp_path / "absent.txt")


def test_garbled_value(tmp_path):
    path = write(tmp_path / "waves.txt", clock_waves(periods=2))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(clock_figures.WaveError):
        clock_figures.read_waves(path)


def test_short_row(tmp_path):
    path = write(tmp_path / "waves.txt", clock_waves(periods=2))
    path.write_text(path.read_text().rstrip("\n").rsplit(" ", 1)[0] + "\n")
    with pytest.raises(clock_figures.WaveError):
        clock_figures.read_waves(path)


def test_missing_column(tmp_path):
    path = write(tmp_path / "waves.txt", clock_waves(periods=2))
    text = path.read_text().replace("v(ph2eb)", "v(other)", 1)
    path.write_text(text)
    with pytest.raises(clock_figures.WaveError):
        clock_figures.read_waves(path)


def test_empty_file(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("")
    with pytest.raises(clock_figures.WaveError):
        clock_figures.read_waves(path)


def test_stuck_phase(tmp_path):
    columns = clock_waves()
    columns["v(ph2e)"] = [0.0] * len(columns["time"])
    with pytest.raises(clock_figures.WaveError):
        clock_figures.figures(clock_figures.read_waves(write(tmp_path / "waves.txt", columns)))


def test_script_fails_without_file(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(BENCHES / "clock_figures.py")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "clkgen_waves.txt" in run.stderr


def test_script_prints_figures(tmp_path):
    write(tmp_path / "clkgen_waves.txt", clock_waves(gap12=5.0, gap21=7.0))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(BENCHES / "clock_figures.py")], env=environment,
                         capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["gap_min_ns"]) == pytest.approx(5.0, abs=1e-3)
    assert float(printed["gap_max_ns"]) == pytest.approx(7.0, abs=1e-3)
    assert printed["overlap_ok"] == "1"
