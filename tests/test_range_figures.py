import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import range_figures  # noqa: E402

EDGE = 2e-9
HELD = 0.8  # what the synthetic outputs show in ph2, so a sampler on the wrong edge reads it

# capacitor ratios of the filter, each over its integrating capacitor
K1, K4, K5, K6 = 6 / 20, 11 / 20, 8 / 20, 6 / 20


# SYNTHETIC RECORDS
def time_grid(stop, step):
    generator = np.random.default_rng(11)
    time = np.arange(0, stop, step)
    time[1:-1] += generator.uniform(-0.3, 0.3, len(time) - 2) * step
    return time


def clock(time, period, vdd=3.3):
    phase = np.mod(time, period)
    up = np.clip((phase - 0.2 * period) / EDGE, 0, 1)
    down = np.clip((phase - 0.7 * period) / EDGE, 0, 1)
    return vdd * (up - down)


def ph1_index(time, period, step):
    # the period whose ph1 is on, or has just ended, at each point; -1 in the rest of ph2
    shifted = time - 0.2 * period
    index = np.floor(shifted / period).astype(int)
    inside = np.mod(shifted, period) < 0.5 * period + EDGE + 3 * step
    return np.where(inside & (shifted >= 0), index, -1)


def write(folder, name, columns):
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    np.savetxt(folder / name, data, fmt="% .10e", header=" ".join(names), comments=" ")


def write_parameters(folder, name, values):
    (folder / name).write_text("".join(f"{key} = {value:.9e}\n" for key, value in values.items()))


def ideal_filter(samples, gain=1.0):
    # y[n] (1 + K4) = y[n-1] (K4 + 2 - K5 K6) - y[n-2] + K1 K5 x[n-1], read at the end of ph1
    output = np.zeros(len(samples))
    for n in range(len(samples)):
        previous = output[n - 1] if n >= 1 else 0.0
        earlier = output[n - 2] if n >= 2 else 0.0
        drive = samples[n - 1] if n >= 1 else 0.0
        output[n] = (previous * (K4 + 2 - K5 * K6) - earlier + K1 * K5 * drive) / (1 + K4)
    return gain * output


def ideal_response(frequency, period):
    z = np.exp(2j * math.pi * frequency * period)
    return abs(K1 * K5 * z / ((1 + K4) * z ** 2 + (K5 * K6 - K4 - 2) * z + 1))


def range_record(folder, period, gain=1.0, cm_plus=1.51, cm_minus=1.485, swap=False, nodes=True):
    plus, minus, sine = 20.1 * period, 70.1 * period, 120.1 * period
    step = period / 200
    time = time_grid(sine + 100.2 * period, step)
    frequency = 1 / (20 * period)

    def differential(instants):
        level = np.where(instants < plus, 0.0, np.where(instants < minus, 0.1, np.where(instants < sine, -0.1, 0.0)))
        return level + np.where(instants > sine, 0.25 * np.sin(2 * math.pi * frequency * (instants - sine)), 0.0)

    # the input is sampled at the fall of ph1 and shows at the output one period later
    periods = np.arange(int(time[-1] / period) + 2)
    vod = ideal_filter(differential((periods + 0.7) * period), gain)
    index = ph1_index(time, period, step)
    valid = index >= 0
    output = np.where(valid, vod[np.maximum(index, 0)], 0.0)
    common = np.where(time < minus, cm_plus, cm_minus)
    outp = np.where(valid, common + output / 2, HELD)
    outn = np.where(valid, common - output / 2, HELD)
    if swap:
        outp, outn = outn, outp
    vid = differential(time)
    flat = 0 * time
    idd = 600e-6 + 50e-6 * np.sin(2 * math.pi * time / period)
    write(folder, "clock_range.txt", {
        "time": time, "ph1": clock(time, period), "inp": 1.5 + vid / 2, "inn": 1.5 - vid / 2, "outp": outp,
        "outn": outn, "idd": idd, "v1p": 1.507 + flat, "v1n": 1.507 + flat, "x1p": 2.49 + flat, "x1n": 2.49 + flat,
        "x2p": 2.47 + flat, "x2n": 2.47 + flat, "xref1": 2.48 + flat, "xref2": 2.48 + flat})
    if nodes:
        # nctl1 droops 4 mV between refreshes, the others hold
        droop = 0.004 * np.mod(time - 0.2 * period, period) / period
        write(folder, "clock_range_nodes.txt", {
            "time": time, "ph1": clock(time, period), "pctl1": 2.4 + flat, "pctl2": 2.4 + flat, "nctl1": 0.79 - droop,
            "nctl2": 0.8 + flat, "vg1p": 1.5 + flat, "vg1n": 1.5 + flat, "vg2p": 1.49 + flat, "vg2n": 1.49 + flat})
    write_parameters(folder, "clock_range.par", {"period": period, "plus": plus, "minus": minus, "sine": sine,
                                                 "incm": 1.5})
    return ideal_response(frequency, period)


def run(bench, folder, capsys):
    code = range_figures.main([bench, "--dir", str(folder)])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return code, values, captured.err


def expect_failure(bench, folder, capsys):
    code, values, message = run(bench, folder, capsys)
    assert code != 0
    assert values == {}
    assert message
    return message


# CLOCK RANGE
@pytest.mark.parametrize("period", [500e-9, 2e-6, 250e-9])
def test_ideal_filter_reads_its_dc_gain(tmp_path, capsys, period):
    response = range_record(tmp_path, period)
    code, values, _ = run("clock_range", tmp_path, capsys)
    assert code == 0
    assert values["clock_mhz"] == pytest.approx(1e-6 / period)
    assert values["gain_db"] == pytest.approx(0.0, abs=0.001)
    assert values["gain_fs20_db"] == pytest.approx(20 * math.log10(response), abs=0.01)
    assert values["gain_fs20_db"] == pytest.approx(-3.0, abs=0.1)
    assert values["offset_mv"] == pytest.approx(0.0, abs=0.01)
    assert values["vocm_v"] == pytest.approx(1.485, abs=1e-6)
    assert values["idd_ua"] == pytest.approx(600, abs=0.5)
    assert values["preroll_xcm1_mv"] == pytest.approx(10, abs=1e-6)
    assert values["preroll_xcm2_mv"] == pytest.approx(-10, abs=1e-6)
    assert values["preroll_ocm1_mv"] == pytest.approx(7, abs=1e-6)
    assert values["nctl1_swing_mv"] == pytest.approx(4, abs=0.1)
    assert values["nctl2_swing_mv"] == pytest.approx(0, abs=1e-6)
    assert values["vg2_v"] == pytest.approx(1.49)


def test_half_gain_and_other_worst_common_mode(tmp_path, capsys):
    range_record(tmp_path, 500e-9, gain=0.5, cm_plus=1.478, cm_minus=1.51)
    code, values, _ = run("clock_range", tmp_path, capsys)
    assert code == 0
    assert values["gain_db"] == pytest.approx(-6.021, abs=0.001)
    assert values["vocm_v"] == pytest.approx(1.478, abs=1e-6)


def test_swapped_outputs_fail(tmp_path, capsys):
    range_record(tmp_path, 500e-9, swap=True)
    assert "against" in expect_failure("clock_range", tmp_path, capsys)


def test_wrong_period_fails(tmp_path, capsys):
    range_record(tmp_path, 500e-9)
    text = (tmp_path / "clock_range.par").read_text().replace("period = 5.000000000e-07", "period = 2.5e-07")
    (tmp_path / "clock_range.par").write_text(text)
    assert "ph1 does not fall" in expect_failure("clock_range", tmp_path, capsys)


def test_missing_node_record_fails(tmp_path, capsys):
    range_record(tmp_path, 500e-9, nodes=False)
    assert "clock_range_nodes.txt" in expect_failure("clock_range", tmp_path, capsys)


def test_garbled_record_fails(tmp_path, capsys):
    range_record(tmp_path, 500e-9)
    path = tmp_path / "clock_range.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "not numeric" in expect_failure("clock_range", tmp_path, capsys)


# SUPPLY RIPPLE
def psrr_record(folder, ripple_frequency, differential=200e-6, common=2e-3, drift=0.0, supply=0.05, window=100e-6):
    period, start = 500e-9, 10e-6
    step = 1e-9
    time = time_grid(start + 100.5e-6, step)
    phase = 2 * math.pi * ripple_frequency * time
    index = ph1_index(time, period, step)
    valid = index >= 0
    # the output carries the tone continuously, so end-of-ph1 samples fold it
    vod = differential * np.sin(phase + 0.3)
    vcm = 1.5 + common * np.cos(phase) + drift * time
    write(folder, "psrr.txt", {
        "time": time, "ph1": clock(time, period), "supply": 3.3 + 0.05 * np.sin(phase),
        "outp": np.where(valid, vcm + vod / 2, HELD), "outn": np.where(valid, vcm - vod / 2, HELD),
        "v1p": vcm, "v1n": vcm})
    write_parameters(folder, "psrr.par", {"period": period, "start": start, "window": window, "ripple": supply,
                                          "ripple_frequency": ripple_frequency})


@pytest.mark.parametrize("ripple_frequency", [10e3, 1.99e6])
def test_tone_amplitude_at_10k(tmp_path, capsys, ripple_frequency):
    psrr_record(tmp_path, ripple_frequency, drift=20.0)
    code, values, _ = run("psrr", tmp_path, capsys)
    assert code == 0
    assert values["tone_khz"] == pytest.approx(10)
    assert values["diff_ripple_uv"] == pytest.approx(200, rel=0.01)
    assert values["cm_ripple_uv"] == pytest.approx(2000, rel=0.01)
    assert values["psrr_diff_db"] == pytest.approx(47.96, abs=0.1)
    assert values["psrr_cm_db"] == pytest.approx(27.96, abs=0.1)


def test_supply_ripple_other_than_stated_fails(tmp_path, capsys):
    psrr_record(tmp_path, 10e3, supply=0.025)
    assert "supply ripple" in expect_failure("psrr", tmp_path, capsys)


def test_window_of_part_periods_fails(tmp_path, capsys):
    psrr_record(tmp_path, 10e3, window=75e-6)
    assert "whole number" in expect_failure("psrr", tmp_path, capsys)


def test_missing_ripple_parameters_fail(tmp_path, capsys):
    psrr_record(tmp_path, 10e3)
    (tmp_path / "psrr.par").unlink()
    assert "psrr.par" in expect_failure("psrr", tmp_path, capsys)


# STOPPED CLOCK
def stop_record(folder, cm_slope, tau=2e-6, hold=1, clock_runs=False, recover=True):
    period = 500e-9
    plus, stop = 20.1 * period, (60.95 - 0.5 * hold) * period
    start = stop + 100e-6
    step = 2e-9
    time = time_grid(start + 60 * period, step)
    level = clock(time, period)
    stopped = (time > stop) & (time < start)
    if not clock_runs:
        level = np.where(stopped, 3.3 * hold, level)
    # +100 mV held, the output common mode ramps while stopped and steps back after the restart
    vod = np.where(time < plus, 0.0, 0.1)
    ramp = cm_slope * np.clip(time - stop, 0, start - stop)
    # the first edge after the restart comes a quarter period later, as in the deck
    restart = start + 0.25 * period
    after = time > restart
    decay = np.exp(-np.clip(time - restart, 0, None) / tau)
    vcm = 1.5 + np.where(after, ramp * decay, ramp)
    if recover:
        vod = vod + np.where(after, 0.01 * decay, 0.0)
    else:
        vod = vod + np.where(after, 0.01, 0.0)
    index = ph1_index(time, period, step)
    valid = (index >= 0) | stopped
    flat = 0 * time
    write(folder, "clock_stop.txt", {
        "time": time, "ph1": level, "outp": np.where(valid, vcm + vod / 2, HELD),
        "outn": np.where(valid, vcm - vod / 2, HELD), "v1p": 1.5 + flat, "v1n": 1.5 + flat, "x1p": 2.49 + flat,
        "x1n": 2.49 + flat, "x2p": 2.48 + flat, "x2n": 2.48 + flat, "xref1": 2.48 + flat, "xref2": 2.48 + flat,
        "pctl1": 2.4 + flat, "pctl2": 2.4 + flat, "nctl1": 0.79 - 0.5 * ramp, "nctl2": 0.8 + flat,
        "vg1p": 1.5 + flat, "vg1n": 1.5 + flat, "vg2p": 1.5 + flat, "vg2n": 1.5 + flat})
    write_parameters(folder, "clock_stop.par", {"period": period, "plus": plus, "stop": stop, "start": start,
                                                "hold": hold})
    return stop, start


@pytest.mark.parametrize("hold", [1, 0])
def test_known_drift_and_recovery(tmp_path, capsys, hold):
    stop_record(tmp_path, cm_slope=100.0, hold=hold)
    code, values, _ = run("clock_stop", tmp_path, capsys)
    assert code == 0
    assert values["ocm2_slope_mv_ms"] == pytest.approx(100, rel=0.01)
    assert values["nctl1_slope_mv_ms"] == pytest.approx(-50, rel=0.01)
    assert values["ocm2_drift_mv"] == pytest.approx(9.8, rel=0.01)
    assert values["ocm2_worst_mv"] == pytest.approx(10, rel=0.01)
    assert values["hold_drift_mv"] == pytest.approx(0, abs=1e-6)
    # 10 mV of error left at 2 us a time constant within 0.1 mV after 2 us ln(100)
    assert values["longest_stop_us"] == pytest.approx(200, rel=0.01)
    assert values["longest_stop_measured"] == 0
    assert 2 * math.log(100) + 0.125 <= values["recovery_us"] <= 2 * math.log(100) + 0.675


def test_fast_drift_leaves_band_while_stopped(tmp_path, capsys):
    stop_record(tmp_path, cm_slope=-500.0)
    code, values, _ = run("clock_stop", tmp_path, capsys)
    assert code == 0
    assert values["ocm2_worst_mv"] == pytest.approx(-50, rel=0.01)
    assert values["longest_stop_us"] == pytest.approx(40, abs=0.1)
    assert values["longest_stop_measured"] == 1


def test_slower_recovery_reads_longer(tmp_path, capsys):
    stop_record(tmp_path, cm_slope=100.0, tau=4e-6)
    code, values, _ = run("clock_stop", tmp_path, capsys)
    assert code == 0
    assert 4 * math.log(100) + 0.125 <= values["recovery_us"] <= 4 * math.log(100) + 0.675


def test_no_recovery_fails(tmp_path, capsys):
    stop_record(tmp_path, cm_slope=100.0, recover=False)
    assert "not back" in expect_failure("clock_stop", tmp_path, capsys)


def test_running_clock_fails(tmp_path, capsys):
    stop_record(tmp_path, cm_slope=100.0, clock_runs=True)
    assert "keeps falling" in expect_failure("clock_stop", tmp_path, capsys)


def test_clock_held_at_the_other_level_fails(tmp_path, capsys):
    stop_record(tmp_path, cm_slope=100.0, hold=1)
    text = (tmp_path / "clock_stop.par").read_text().replace("hold = 1.000000000e+00", "hold = 0")
    (tmp_path / "clock_stop.par").write_text(text)
    assert "hold is 0" in expect_failure("clock_stop", tmp_path, capsys)


# SETTLING
def settle_records(folder, period, tau, step=0.4, stretched=True):
    grid = 0.25e-9
    rise = 20.7 * period
    time = np.arange(0, 24 * period, grid)
    normal_fall = rise + 0.48 * period
    long_fall = rise + (2.48 * period if stretched else 0.48 * period)
    early_fall = normal_fall - 4e-9

    def pulse(fall):
        return 3.3 * (np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1))

    start = rise + EDGE / 2
    output = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    flat = 0 * time
    write(folder, "settle_normal.txt", {"time": time, "phase": pulse(normal_fall), "early": pulse(early_fall),
                                        "outp": 1.5 + output / 2, "outn": 1.5 - output / 2, "xp": 2.49 + flat,
                                        "xn": 2.47 + flat, "xref": 2.475 + flat})
    write(folder, "settle_long.txt", {"time": time, "phase": pulse(long_fall), "outp": 1.5 + output / 2,
                                      "outn": 1.5 - output / 2})
    write_parameters(folder, "settle.par", {"period": period})
    return early_fall - rise


@pytest.mark.parametrize("period, tau", [(500e-9, 15e-9), (250e-9, 20e-9)])
def test_settling_of_known_time_constant(tmp_path, capsys, period, tau):
    window = settle_records(tmp_path, period, tau)
    code, values, _ = run("settle", tmp_path, capsys)
    assert code == 0
    assert values["settle_ns"] == pytest.approx(1e9 * tau * math.log(1000), abs=0.2)
    assert values["window_ns"] == pytest.approx(1e9 * window, abs=0.3)
    assert values["margin_ns"] == pytest.approx(values["window_ns"] - values["settle_ns"], abs=0.01)
    assert values["preroll_xcm_mv"] == pytest.approx(5, abs=1e-6)


def test_slow_settling_has_negative_margin(tmp_path, capsys):
    settle_records(tmp_path, 250e-9, 20e-9)
    code, values, _ = run("settle", tmp_path, capsys)
    assert code == 0
    assert values["margin_ns"] < 0


def test_short_step_fails(tmp_path, capsys):
    settle_records(tmp_path, 500e-9, 15e-9, step=0.2)
    assert "step is" in expect_failure("settle", tmp_path, capsys)


def test_unstretched_long_run_fails(tmp_path, capsys):
    settle_records(tmp_path, 500e-9, 15e-9, stretched=False)
    assert "stretched phase" in expect_failure("settle", tmp_path, capsys)


# PICKS
def point(corner, clock, vocm=1.503, gain=0.0, sine=-3.0, margin=20.0):
    # numpy figures, as the readers return them
    return {"corner": corner, "clock_mhz": clock, "vocm_v": np.float64(vocm), "gain_db": np.float64(gain),
            "gain_fs20_db": np.float64(sine), "margin1_ns": np.float64(margin), "margin2_ns": np.float64(margin)}


def test_worst_deviation_in_both_orders():
    assert range_figures.worst_deviation([1.51, 1.485], 1.5) == 1.485
    assert range_figures.worst_deviation([1.485, 1.51], 1.5) == 1.485
    assert range_figures.worst_deviation([1.49, 1.512], 1.5) == 1.512
    with pytest.raises(range_figures.FigureError):
        range_figures.worst_deviation([], 1.5)


def test_clock_edges_take_the_worst_corner_in_both_orders():
    points = [point("tt", 0.25), point("tt", 2.0), point("tt", 3.0), point("tt", 4.0),
              point("ss_hot", 0.25, vocm=1.53), point("ss_hot", 0.5), point("tt", 0.5), point("ss_hot", 2.0),
              point("ss_hot", 3.0), point("ss_hot", 4.0, margin=-5.0)]
    for order in (points, points[::-1]):
        assert range_figures.clock_edges(order) == (0.5, 3.0, 0.25, 4.0)


def test_clock_edges_need_every_corner():
    points = [point("tt", 2.0), point("ss_hot", 2.0), point("tt", 3.0), point("ss_hot", 2.8), point("ss_hot", 3.0),
              point("ss_hot", 0.04), point("tt", 0.25), point("ss_hot", 0.25)]
    for order in (points, points[::-1]):
        assert range_figures.clock_edges(order) == (0.25, 2.0, 0.04, 2.8)


def test_clock_edges_need_every_check_run():
    points = [point("tt", 2.0), point("tt", 3.0), point("tt", 4.0)]
    points[2].pop("margin2_ns")
    assert range_figures.clock_edges(points) == (2.0, 3.0, None, 4.0)
    assert range_figures.clock_edges(points[::-1]) == (2.0, 3.0, None, 4.0)


def test_checks_of_a_point():
    assert range_figures.passes(point("tt", 3.0, margin=-3.9)) == {
        "out_cm": True, "dc_gain": True, "gain_fs20": True, "settle1": False, "settle2": False}
    assert range_figures.passes(point("tt", 3.0, vocm=1.479, sine=-3.6))["out_cm"] is False
    assert range_figures.passes(point("tt", 3.0, vocm=1.521))["out_cm"] is False
    assert range_figures.passes(point("tt", 3.0, sine=-3.6))["gain_fs20"] is False
    assert range_figures.passes(point("tt", 3.0, sine=-2.4))["gain_fs20"] is False
    assert range_figures.passes(point("tt", 3.0, gain=-0.31))["dc_gain"] is False
    assert range_figures.passes({"corner": "tt", "clock_mhz": 3.0, "margin1_ns": np.float64(2.0)}) == {
        "out_cm": None, "dc_gain": None, "gain_fs20": None, "settle1": True, "settle2": None}


def test_clock_edges_fail_without_a_passing_nominal_clock():
    with pytest.raises(range_figures.FigureError):
        range_figures.clock_edges([point("tt", 2.0, gain=0.4), point("tt", 1.0)])


def test_folded_tone():
    assert range_figures.folded(1.99e6, 500e-9) == pytest.approx(10e3)
    assert range_figures.folded(10e3, 500e-9) == pytest.approx(10e3)
    assert range_figures.folded(2.01e6, 500e-9) == pytest.approx(10e3)


def test_run_folders_are_named_by_corner_and_parameter(tmp_path):
    for name in ("ss_hot_period_357.143n", "tt_period_500n_shunt_100000000000.0", "tt_ripple_freq_1.99meg",
                 "ss_hot_stop_length_2m", "notes"):
        (tmp_path / "point" / "spec" / "bench" / name).mkdir(parents=True)
    found = {(corner, name, value) for _, corner, name, value, _ in range_figures.runs([tmp_path])}
    assert found == {("ss_hot", "period", "357.143n"), ("tt", "period", "500n"), ("tt", "ripple_freq", "1.99meg"),
                     ("ss_hot", "stop_length", "2m")}


def test_no_run_folders_fail(tmp_path):
    with pytest.raises(range_figures.FigureError):
        range_figures.runs([tmp_path])
