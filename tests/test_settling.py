import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import settling  # noqa: E402

PERIOD = 0.5e-6


def butterworth_poles(fc=100e3, damping=1 / math.sqrt(2)):
    s = 2 * math.pi * fc * complex(-damping, math.sqrt(1 - damping ** 2))
    z = cmath.exp(s * PERIOD)
    return z, z.conjugate()


def response(final, start, count, poles, skew=0.3):
    """Samples of final + a r1^n + b r2^n from start at n = 0, with a slope set by skew."""
    r1, r2 = poles
    # y[0] = start and y[1] - y[0] = skew (start - final) (1 - r1) fix a and b
    a_plus_b = start - final
    first_difference = skew * (start - final) * (1 - r1)
    b = (first_difference - a_plus_b * (r1 - 1)) / ((r2 - 1) - (r1 - 1))
    a = a_plus_b - b
    return np.array([(final + a * r1 ** n + b * r2 ** n).real for n in range(count)])


def test_reads_the_final_value_of_a_butterworth_step():
    samples = response(0.1, 0.0, 16, butterworth_poles())
    value, poles, _ = settling.settled_value(samples)
    assert value == pytest.approx(0.1, abs=1e-9)
    assert np.sort_complex(poles) == pytest.approx(np.sort_complex(np.array(butterworth_poles())), abs=1e-9)
    # the raw last sample is still far off, so the fit did the work
    assert abs(samples[-1] - 0.1) > 1e-4


@pytest.mark.parametrize("final, start", [(0.2, 0.0), (-0.1, 0.1), (-0.1, -0.3), (0.025, -0.025)])
def test_scale_and_sign(final, start):
    samples = response(final, start, 16, butterworth_poles())
    assert settling.settled_value(samples)[0] == pytest.approx(final, abs=1e-9)


def test_real_poles():
    samples = response(1.5, 1.2, 20, (0.6, 0.85))
    assert settling.settled_value(samples)[0] == pytest.approx(1.5, abs=1e-9)


def test_settled_record_reads_its_mean():
    samples = np.full(10, 0.0123) + np.array([0, 1, -1, 0, 1, 0, -1, 0, 0, 1]) * 1e-8
    assert settling.settled_value(samples)[0] == pytest.approx(0.0123, abs=2e-9)


def test_growing_record_fails():
    samples = response(0.1, 0.0, 16, (1.3 * butterworth_poles()[0], 1.3 * butterworth_poles()[1]))
    with pytest.raises(settling.SettlingError, match="does not decay"):
        settling.settled_value(samples)


def test_third_mode_fails():
    samples = response(0.1, 0.0, 20, butterworth_poles()) + 0.05 * (-0.9) ** np.arange(20)
    with pytest.raises(settling.SettlingError):
        settling.settled_value(samples)


def test_slow_record_fails():
    samples = response(0.1, 0.0, 8, (0.999, 0.998))
    with pytest.raises(settling.SettlingError):
        settling.settled_value(samples)


@pytest.mark.parametrize("samples", [[0.1] * 5, [0.1, 0.2, float("nan"), 0.1, 0.1, 0.1, 0.1], [[0.1] * 6] * 2, []])
def test_garbled_or_short_record_fails(samples):
    with pytest.raises(settling.SettlingError):
        settling.settled_value(samples)


def filter_record():
    values = {}
    for line in (Path(__file__).resolve().parent / "cases" / "settling_filter_dc_tt.txt").read_text().splitlines():
        if line.startswith("*"):
            continue
        name, _, text = line.partition(" = ")
        values[name] = np.array([float(field) for field in text.split()])
    return values


@pytest.mark.parametrize("level", ["plus", "minus"])
def test_filter_level_read_from_its_first_ten_microseconds(level):
    record = filter_record()
    samples, settled = record[level], record[f"{level}_settled"][0]
    # the first two samples after the edge are skipped, as filter_dc does
    value = settling.settled_value(samples[2:])[0]
    assert value == pytest.approx(settled, abs=2e-6)
    assert abs(samples[-1] - settled) > 100e-6
