import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
from test_figures import EDGE, PERIOD, PH1_FALL, PH1_RISE, clock, run, time_grid, write  # noqa: E402

FIRST = 6.2e-6
SECOND = 16.7e-6
STOP = 27e-6
HALF = PERIOD / 2
SITE_COLUMNS = {1: (("x1p", "x1n"), ("outp", "outn")), 2: (("v1p", "v1n"), ("x2p", "x2n"))}
LEVELS = {"x1p": 2.49, "x1n": 2.49, "x2p": 2.48, "x2n": 2.48, "v1p": 1.5, "v1n": 1.5, "outp": 1.5, "outn": 1.5}


# SYNTHETIC RECORDS
def decay(time, start, initial, ratio):
    """Common-mode error that falls by ratio each phase; a negative ratio rings."""
    phases = np.clip((time - start) / HALF, 0, None)
    ring = np.cos(np.pi * phases) if ratio < 0 else 1.0
    return np.where(time > start + figures.STEP_WIDTH, initial * abs(ratio) ** phases * ring, 0.0)


def phase_ends_after(start):
    ends = []
    for index in range(200):
        for fall in (PH1_FALL, PH1_FALL + HALF):
            instant = index * PERIOD + fall + EDGE / 2 - figures.SAMPLE_LEAD
            if instant > start + figures.STEP_WIDTH:
                ends.append(instant)
    return sorted(ends)[:figures.STEP_PHASES]


def expected(start, initial, ratio):
    ends = np.array(phase_ends_after(start))
    error = decay(ends, start, initial, ratio)
    overshoot = max(0.0, float(np.max(-error * np.sign(error[0])))) / abs(error[0])
    return 1e3 * error[0], 100 * abs(error[-1]) / abs(error[0]), 100 * overshoot


def step_record(folder, site, steps, stop=STOP, par=True):
    time = time_grid(stop, 2e-9)
    columns = {"time": time, "ph1": clock(time), "ph2": clock(time, PH1_RISE + HALF, PH1_FALL + HALF)}
    # a level that differs between the phases, which each phase end must compare with its own kind
    ripple = np.where(np.mod(time, PERIOD) > HALF, 3e-3, -2e-3)
    for name, level in LEVELS.items():
        columns[name] = level + ripple
    for (start, initial, ratio), pair in zip(steps, SITE_COLUMNS[site]):
        for name in pair:
            columns[name] = columns[name] + decay(time, start, initial, ratio)
    write(folder, "cm_step.txt", columns)
    if par:
        (folder / "cm_step.par").write_text(f"first = {FIRST}\nsecond = {SECOND}\n")


# KNOWN ANSWERS
@pytest.mark.parametrize("site", [1, 2])
def test_step_known_answer(tmp_path, capsys, monkeypatch, site):
    monkeypatch.setenv("SIGNOFF_SITE", f"{site:.1f}")
    steps = ((FIRST, -0.05, 0.8), (SECOND, 0.04, 0.9))
    step_record(tmp_path, site, steps)
    code, values, _ = run("cm_step", tmp_path, capsys)
    assert code == 0
    first, second = ("pctl", "nctl") if site == 1 else ("nctl", "pctl")
    for node, (start, initial, ratio) in zip((first, second), steps):
        initial_mv, rest, overshoot = expected(start, initial, ratio)
        assert values[f"{node}_initial_mv"] == pytest.approx(initial_mv, rel=1e-3)
        assert values[f"{node}_rest_pct"] == pytest.approx(rest, rel=1e-2)
        assert values[f"{node}_overshoot_pct"] == pytest.approx(overshoot, abs=1e-6)
    # 0.8 per phase leaves 0.8^39 of the first error, 0.9 per phase leaves 0.9^39
    assert values[f"{first}_rest_pct"] == pytest.approx(100 * 0.8 ** 39, rel=1e-2)
    assert values[f"{second}_rest_pct"] == pytest.approx(100 * 0.9 ** 39, rel=1e-2)


def test_step_ringing_overshoot(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SITE", "1")
    step_record(tmp_path, 1, ((FIRST, 0.05, -0.7), (SECOND, -0.05, -0.5)))
    code, values, _ = run("cm_step", tmp_path, capsys)
    assert code == 0
    assert values["pctl_overshoot_pct"] == pytest.approx(expected(FIRST, 0.05, -0.7)[2], rel=1e-2)
    assert values["nctl_overshoot_pct"] == pytest.approx(expected(SECOND, -0.05, -0.5)[2], rel=1e-2)
    assert values["pctl_overshoot_pct"] > values["nctl_overshoot_pct"] > 10


# MISSING AND GARBLED INPUT
def test_step_without_site_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SITE", raising=False)
    step_record(tmp_path, 1, ((FIRST, 0.05, 0.8), (SECOND, 0.05, 0.8)))
    code, values, message = run("cm_step", tmp_path, capsys)
    assert code != 0 and values == {} and "site" in message


def test_step_wrong_site_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SITE", "3")
    step_record(tmp_path, 1, ((FIRST, 0.05, 0.8), (SECOND, 0.05, 0.8)))
    code, values, _ = run("cm_step", tmp_path, capsys)
    assert code != 0 and values == {}


def test_step_without_times_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SITE", "1")
    step_record(tmp_path, 1, ((FIRST, 0.05, 0.8), (SECOND, 0.05, 0.8)), par=False)
    code, values, _ = run("cm_step", tmp_path, capsys)
    assert code != 0 and values == {}


def test_step_short_record_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SITE", "1")
    step_record(tmp_path, 1, ((FIRST, 0.05, 0.8), (SECOND, 0.05, 0.8)), stop=22e-6)
    code, values, message = run("cm_step", tmp_path, capsys)
    assert code != 0 and values == {} and "phase ends" in message


def test_step_that_moves_nothing_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SITE", "2")
    step_record(tmp_path, 2, ((FIRST, 0.05, 0.8), (SECOND, 0.001, 0.8)))
    code, values, message = run("cm_step", tmp_path, capsys)
    assert code != 0 and values == {} and "only" in message


def test_step_garbled_times_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SITE", "1")
    step_record(tmp_path, 1, ((FIRST, 0.05, 0.8), (SECOND, 0.05, 0.8)))
    (tmp_path / "cm_step.par").write_text("first = 6.2e-6\nsecond = soon\n")
    code, values, _ = run("cm_step", tmp_path, capsys)
    assert code != 0 and values == {}
