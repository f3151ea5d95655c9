import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
from test_figures import EDGE, PERIOD, PH1_FALL, PH1_RISE, clock, run, time_grid, write  # noqa: E402

TIMES = {"pctl1": 6.2e-6, "nctl2": 16.7e-6, "nctl1": 27.2e-6, "pctl2": 37.7e-6}
# the first-stage outputs of each OTA carry its pctl steps, its outputs its nctl steps
SENSED = {"pctl1": ("x1p", "x1n"), "nctl2": ("outp", "outn"), "nctl1": ("v1p", "v1n"), "pctl2": ("x2p", "x2n")}
STOP = 48e-6
HALF = PERIOD / 2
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


def step_record(folder, steps, times=TIMES, stop=STOP, par=True):
    """steps: (first error, ratio) of each step, at its time."""
    time = time_grid(stop, 2e-9)
    columns = {"time": time, "ph1": clock(time), "ph2": clock(time, PH1_RISE + HALF, PH1_FALL + HALF)}
    # a level that differs between the phases, which each phase end must compare with its own kind
    ripple = np.where(np.mod(time, PERIOD) > HALF, 3e-3, -2e-3)
    for name, level in LEVELS.items():
        columns[name] = level + ripple
    for step, (initial, ratio) in steps.items():
        for name in SENSED[step]:
            columns[name] = columns[name] + decay(time, times[step], initial, ratio)
    write(folder, "cm_step.txt", columns)
    if par:
        (folder / "cm_step.par").write_text("".join(f"{step} = {times[step]}\n" for step in SENSED))


# KNOWN ANSWERS
STEPS = {"pctl1": (-0.05, 0.8), "nctl2": (0.04, 0.9), "nctl1": (0.045, 0.87), "pctl2": (-0.03, 0.85)}


def test_step_known_answer(tmp_path, capsys):
    step_record(tmp_path, STEPS)
    code, values, _ = run("cm_step", tmp_path, capsys)
    assert code == 0
    for step, (initial, ratio) in STEPS.items():
        initial_mv, rest, overshoot = expected(TIMES[step], initial, ratio)
        assert values[f"{step}_initial_mv"] == pytest.approx(initial_mv, rel=1e-3)
        assert values[f"{step}_rest_pct"] == pytest.approx(rest, rel=1e-2)
        assert values[f"{step}_overshoot_pct"] == pytest.approx(overshoot, abs=1e-6)
    # a ratio r per phase leaves r^39 of the first error
    for step, (_, ratio) in STEPS.items():
        assert values[f"{step}_rest_pct"] == pytest.approx(100 * ratio ** 39, rel=1e-2)
    assert values["pctl_rest_pct"] == pytest.approx(100 * 0.85 ** 39, rel=1e-2)
    assert values["nctl_rest_pct"] == pytest.approx(100 * 0.9 ** 39, rel=1e-2)


@pytest.mark.parametrize("worse", [1, 2])
def test_worst_of_both_otas(tmp_path, capsys, worse):
    slow, fast = (0.9, -0.6), (0.7, -0.3)
    steps = {f"pctl{ota}": (0.05, (slow if ota == worse else fast)[0]) for ota in (1, 2)}
    steps.update({f"nctl{ota}": (-0.05, (slow if ota == worse else fast)[1]) for ota in (1, 2)})
    step_record(tmp_path, steps)
    code, values, _ = run("cm_step", tmp_path, capsys)
    assert code == 0
    assert values["pctl_rest_pct"] == values[f"pctl{worse}_rest_pct"]
    assert values["pctl_rest_pct"] == pytest.approx(100 * 0.9 ** 39, rel=1e-2)
    assert values["nctl_overshoot_pct"] == values[f"nctl{worse}_overshoot_pct"]
    assert values["nctl_overshoot_pct"] == pytest.approx(expected(TIMES[f"nctl{worse}"], -0.05, -0.6)[2], rel=1e-2)
    assert values["nctl_overshoot_pct"] > values[f"nctl{3 - worse}_overshoot_pct"] > 10


# MISSING AND GARBLED INPUT
def test_step_without_times_fails(tmp_path, capsys):
    step_record(tmp_path, STEPS, par=False)
    code, values, message = run("cm_step", tmp_path, capsys)
    assert code != 0 and values == {} and "missing" in message


def test_step_with_a_time_missing_fails(tmp_path, capsys):
    step_record(tmp_path, STEPS)
    (tmp_path / "cm_step.par").write_text("".join(f"{step} = {TIMES[step]}\n" for step in list(TIMES)[:3]))
    code, values, message = run("cm_step", tmp_path, capsys)
    assert code != 0 and values == {} and "pctl2" in message


def test_step_garbled_times_fail(tmp_path, capsys):
    step_record(tmp_path, STEPS)
    (tmp_path / "cm_step.par").write_text("pctl1 = 6.2e-6\nnctl2 = soon\nnctl1 = 27.2e-6\npctl2 = 37.7e-6\n")
    code, values, _ = run("cm_step", tmp_path, capsys)
    assert code != 0 and values == {}


def test_step_short_record_fails(tmp_path, capsys):
    step_record(tmp_path, STEPS, stop=42e-6)
    code, values, message = run("cm_step", tmp_path, capsys)
    assert code != 0 and values == {} and "phase ends" in message


def test_steps_too_close_fail(tmp_path, capsys):
    times = {**TIMES, "nctl1": TIMES["nctl2"] + 5e-6}
    step_record(tmp_path, STEPS, times=times)
    code, values, message = run("cm_step", tmp_path, capsys)
    assert code != 0 and values == {} and "within" in message


def test_step_that_moves_nothing_fails(tmp_path, capsys):
    step_record(tmp_path, {**STEPS, "pctl2": (0.001, 0.8)})
    code, values, message = run("cm_step", tmp_path, capsys)
    assert code != 0 and values == {} and "only" in message
