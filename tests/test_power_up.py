import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402

PERIOD = 500e-9
EDGE = 2e-9
PH1_RISE = 5e-9
PH1_FALL = 245e-9
RAMP = 10e-6
VDD = 3.0

# The last whole period before 30 us runs between these ends of ph1 (50% of the falling edge)
WINDOW = (29.0e-6 + PH1_FALL + EDGE / 2, 29.5e-6 + PH1_FALL + EDGE / 2)
MIDDLE = 0.5 * (WINDOW[0] + WINDOW[1])
COLUMNS = ("ph1", "v1p", "v1n", "outp", "outn", "x1p", "x1n", "x2p", "x2n")


# SYNTHETIC RECORDS
def time_grid(stop, step=1e-9):
    generator = np.random.default_rng(11)
    time = np.arange(0, stop, step)
    time[1:-1] += generator.uniform(-0.3, 0.3, len(time) - 2) * step
    return time


def clock(time):
    phase = np.mod(time, PERIOD)
    up = np.clip((phase - PH1_RISE) / EDGE, 0, 1)
    down = np.clip((phase - PH1_FALL) / EDGE, 0, 1)
    return VDD * np.minimum(time / RAMP, 1) * (up - down)


def common(time, final):
    """Zero at the start, a slope through the final value at the middle of the window, far off after 30 us."""
    ripple = 0.01 * np.sin(2 * math.pi * time / PERIOD)
    value = final + 0.02 * (time - MIDDLE) / PERIOD + ripple
    value = np.where(time < RAMP, final * time / RAMP, value)
    return np.where(time > 30e-6, 0.2, value)


def write(folder, columns, name="power_up.txt"):
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    lines = [" " + " ".join(f"{key:<15}" for key in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    (folder / name).write_text("\n".join(lines) + "\n")


def record(folder, ocm1, ocm2, xcm1=2.45, xcm2=2.52, stop=30.3e-6, drop=()):
    time = time_grid(stop)
    columns = {"time": time, "ph1": clock(time)}
    for positive, negative, level, split in (("v1p", "v1n", ocm1, 0.3), ("outp", "outn", ocm2, -0.2),
                                             ("x1p", "x1n", xcm1, 0.05), ("x2p", "x2n", xcm2, -0.04)):
        columns[positive] = common(time, level) + split / 2
        columns[negative] = common(time, level) - split / 2
    for name in drop:
        del columns[name]
    write(folder, columns)


def run(folder, capsys):
    code = figures.main(["power_up", "--dir", str(folder)])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return code, values, captured.err


def expect_failure(folder, capsys):
    code, values, message = run(folder, capsys)
    assert code != 0
    assert values == {}
    assert message
    return message


# KNOWN ANSWERS
@pytest.mark.parametrize("ocm1, ocm2", [(1.53, 1.49), (1.49, 1.53)])
def test_the_further_ota_counts(tmp_path, capsys, ocm1, ocm2):
    record(tmp_path, ocm1, ocm2)
    code, values, _ = run(tmp_path, capsys)
    assert code == 0
    assert values["ocm1_v"] == pytest.approx(ocm1, abs=1e-4)
    assert values["ocm2_v"] == pytest.approx(ocm2, abs=1e-4)
    assert values["xcm1_v"] == pytest.approx(2.45, abs=1e-4)
    assert values["xcm2_v"] == pytest.approx(2.52, abs=1e-4)
    assert values["vocm_v"] == pytest.approx(1.53, abs=1e-4)


def test_stuck_common_mode_is_reported(tmp_path, capsys):
    record(tmp_path, 1.51, 0.04, xcm2=2.98)
    code, values, _ = run(tmp_path, capsys)
    assert code == 0
    assert values["vocm_v"] == pytest.approx(0.04, abs=1e-4)
    assert values["xcm2_v"] == pytest.approx(2.98, abs=1e-4)


def test_below_and_above_in_both_orders(tmp_path, capsys):
    record(tmp_path, 1.46, 1.52)
    assert run(tmp_path, capsys)[1]["vocm_v"] == pytest.approx(1.46, abs=1e-4)
    record(tmp_path, 1.52, 1.46)
    assert run(tmp_path, capsys)[1]["vocm_v"] == pytest.approx(1.46, abs=1e-4)


# BAD RECORDS
def test_missing_record_fails(tmp_path, capsys):
    assert "missing" in expect_failure(tmp_path, capsys)


def test_record_ending_before_30_us_fails(tmp_path, capsys):
    record(tmp_path, 1.5, 1.5, stop=29.0e-6)
    expect_failure(tmp_path, capsys)


def test_missing_column_fails(tmp_path, capsys):
    record(tmp_path, 1.5, 1.5, drop=("x2n",))
    assert "x2n" in expect_failure(tmp_path, capsys)


def test_garbled_value_fails(tmp_path, capsys):
    record(tmp_path, 1.5, 1.5)
    path = tmp_path / "power_up.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "numeric" in expect_failure(tmp_path, capsys)


def test_stopped_clock_fails(tmp_path, capsys):
    time = time_grid(30.3e-6)
    columns = {"time": time, "ph1": np.where(time < 20e-6, clock(time), 0.0)}
    for name in COLUMNS[1:]:
        columns[name] = 1.5 + 0 * time
    write(tmp_path, columns)
    assert "period" in expect_failure(tmp_path, capsys)
