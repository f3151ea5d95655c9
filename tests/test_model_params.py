import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests/cases"
VCM = 1.5


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


# DC TRANSFER
SPANS = (0.71, 0.5)


def law_sweep(a0, vos, cubic, quintic, vocm=0.0, swapped=False, span=1.5, step=2e-3, even=0.0):
    """A servo sweep of A0 (vid - VOS) = vod (1 + cubic vod^2 + quintic vod^4) + even vod^2."""
    vod = np.arange(-span, span + step / 2, step)
    vid = vos + (vod * (1 + cubic * vod ** 2 + quintic * vod ** 4) + even * vod ** 2) / a0
    common = VCM + vocm + 0.02 * vod ** 2
    outp, outn = common + vod / 2, common - vod / 2
    if swapped:
        outp, outn = outn, outp
    return {"target": vod + vid, "vid_mv": 1e3 * vid, "outp": outp, "outn": outn, "vcm": VCM + 0 * vod}


def test_odd_law_known_answer():
    figures = model.ota_transfer(law_sweep(11500, 250e-6, 0.0128, 0.0013, vocm=0.012), SPANS)
    assert figures["A0"] == pytest.approx(11500, rel=1e-4)
    assert figures["VOS_DC"] == pytest.approx(250e-6, abs=0.01e-6)
    assert figures["VOCM"] == pytest.approx(0.012, abs=1e-6)
    for ota in (1, 2):
        assert figures[f"CUBIC{ota}"] == pytest.approx(0.0128, rel=1e-3)
        assert figures[f"QUINTIC{ota}"] == pytest.approx(0.0013, rel=1e-2)
    assert (figures["SPAN1"], figures["SPAN2"]) == SPANS


def test_strong_law_known_answer():
    figures = model.ota_transfer(law_sweep(2000, -400e-6, 0.5, -0.05), SPANS)
    # A0 is read within 0.1 V, where this much curvature already shows by 2e-5
    assert figures["CUBIC1"] == pytest.approx(0.5, rel=1e-4)
    assert figures["QUINTIC2"] == pytest.approx(-0.05, rel=3e-3)
    assert figures["VOS_DC"] == pytest.approx(-400e-6, abs=0.5e-6)


def test_each_ota_is_fitted_over_its_own_span():
    # a seventh-order term that only the wider span sees
    sweep = law_sweep(5000, 0, 0.1, 0.0)
    vod = sweep["outp"] - sweep["outn"]
    sweep["vid_mv"] = sweep["vid_mv"] + 1e3 * 2.0 * vod ** 7 / 5000
    sweep["target"] = vod + sweep["vid_mv"] / 1e3
    wide, narrow = model.ota_transfer(sweep, (0.9, 0.3)), model.ota_transfer(sweep, (0.3, 0.9))
    assert wide["CUBIC1"] == pytest.approx(narrow["CUBIC2"], rel=1e-9)
    assert wide["CUBIC2"] == pytest.approx(narrow["CUBIC1"], rel=1e-9)
    assert wide["QUINTIC1"] > 5 * abs(wide["QUINTIC2"])


def test_gain_drop_of_the_law():
    assert model.gain_drop(0.0128, 0.0013, 0.0) == 0
    assert model.gain_drop(0.1, 0.0, 1.0) == pytest.approx(0.3 / 1.3)
    assert model.gain_drop(0.0, 0.02, -1.0) == pytest.approx(0.1 / 1.1)


def test_swapped_outputs_fail():
    with pytest.raises(model.ModelError, match="against the input"):
        model.ota_transfer(law_sweep(5000, 0, 0.01, 0.0, swapped=True), SPANS)


def test_sweep_short_of_the_span_fails():
    with pytest.raises(model.ModelError, match="does not reach 0.71 V"):
        model.ota_transfer(law_sweep(5000, 0, 0.01, 0.0, span=0.6), SPANS)


def test_one_sided_sweep_fails():
    table = law_sweep(5000, 0, 0.01, 0.0)
    half = {name: values[values.size // 2 + 1:] for name, values in table.items()}
    with pytest.raises(model.ModelError, match="too few points"):
        model.ota_transfer(half, SPANS)


def test_coarse_sweep_fails():
    with pytest.raises(model.ModelError, match="fewer than 50 sweep points"):
        model.ota_transfer(law_sweep(5000, 0, 0.01, 0.0, step=0.02), SPANS)


def test_even_order_curve_fails():
    with pytest.raises(model.ModelError, match="odd law misses"):
        model.ota_transfer(law_sweep(5000, 0, 0.01, 0.0, even=0.01), SPANS)


def test_noisy_sweep_fails():
    table = law_sweep(11500, 0, 0.0128, 0.0013)
    table["vid_mv"] = table["vid_mv"] + 1e3 * np.random.default_rng(3).normal(0, 2e-6, table["vid_mv"].size)
    table["target"] = table["outp"] - table["outn"] + table["vid_mv"] / 1e3
    with pytest.raises(model.ModelError, match="odd law misses"):
        model.ota_transfer(table, SPANS)


def test_folded_output_fails():
    table = law_sweep(5000, 0, 0.01, 0.0)
    for name in ("outp", "outn"):
        table[name] = table[name].copy()
        table[name][1000:1010] = table[name][1000:1010][::-1]
    with pytest.raises(model.ModelError, match="does not rise"):
        model.ota_transfer(table, SPANS)


def test_sweep_file_round_trip(tmp_path):
    table = law_sweep(5000, 250e-6, 0.05, 0.002)
    write(tmp_path / "ota_dc.txt", {"v-sweep": table["target"], **table})
    figures = model.ota_transfer(model.read_record(tmp_path / "ota_dc.txt", model.DC_COLUMNS, scale="target"), SPANS)
    assert figures["CUBIC2"] == pytest.approx(0.05, rel=1e-4)


# SWING OF EACH OTA
NOMINAL_UNITS = {"CA": 20, "CB": 20, "K1": 6, "K4": 11, "K5": 8, "K6": 6}


def test_swings_at_low_frequency_follow_the_dc_ratios():
    first, second = model.swings(NOMINAL_UNITS, 0.2, 1.0)
    assert first == pytest.approx(0.2 * 11 / 8, rel=1e-6)
    assert second == pytest.approx(0.2, rel=1e-6)


def test_full_scale_swings():
    first, second = model.swings(NOMINAL_UNITS)
    assert first == pytest.approx(0.709, abs=0.002)
    assert second == pytest.approx(0.500, abs=0.001)
    swapped = model.swings({**NOMINAL_UNITS, "K4": 8, "K5": 11})
    assert abs(swapped[0] - first) > 0.05


@pytest.fixture(scope="module")
def toy_dc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("toy_dc")
    header = folder / "header.spice"
    header.write_text(".param vdd=3.3\n")
    return folder, header


def test_servo_on_a_toy_ota(toy_dc, monkeypatch):
    folder, header = toy_dc
    monkeypatch.chdir(ROOT)
    figures = model.ota_dc_run(folder, header, CASES / "model_toy_ota.spice", SPANS)
    assert figures["A0"] == pytest.approx(2000, rel=2e-3)
    assert figures["VOS_DC"] == pytest.approx(300e-6, abs=1e-6)
    # tanh(x / 1.8) inverted: x (1 + x^2 / (3 1.8^2) + x^4 / (5 1.8^4) + ...)
    assert figures["CUBIC1"] == pytest.approx(1 / (3 * 1.8 ** 2), rel=0.03)
    assert figures["CUBIC2"] == pytest.approx(1 / (3 * 1.8 ** 2), rel=0.03)
    assert figures["VOCM"] == pytest.approx(0.015, abs=1e-5)
    deck = (folder / "ota_dc.spice").read_text()
    assert deck.count("efix") == 4 and "xdut.pctl" in deck and "xdut.nctl" in deck


def test_servo_fails_on_a_broken_deck(toy_dc, monkeypatch, tmp_path):
    _, header = toy_dc
    monkeypatch.chdir(ROOT)
    broken = tmp_path / "broken.spice"
    broken.write_text((CASES / "model_toy_ota.spice").read_text().replace("bod od 0 v =", "bod od 0 v = 1 +* "))
    with pytest.raises(loop.LoopError, match="ngspice failed"):
        model.ota_dc_run(tmp_path, header, broken, SPANS)


# STEP RESPONSE
PHASE_RISE = 5.36e-6
PHASE_LENGTH = 0.24e-6
SECOND_RISE = PHASE_RISE + 0.5e-6
EDGE = 1e-9


def step_record(first, second, first_at=PHASE_RISE, second_at=SECOND_RISE):
    """The measured phase as four pulses, the two after the pre-roll carrying the output's steps."""
    time = np.arange(4.6e-6, 6.2e-6, 0.25e-9)
    phase = np.zeros_like(time)
    for start in (PHASE_RISE - 5e-7, PHASE_RISE, SECOND_RISE, SECOND_RISE + 5e-7):
        stop = start + PHASE_LENGTH
        phase += np.clip((time - start) / EDGE + 0.5, 0, 1) - np.clip((time - stop) / EDGE + 0.5, 0, 1)

    # each step moves only in its phase and holds after it
    def held(settle, start):
        elapsed = np.clip(time, None, start + PHASE_LENGTH) - start
        return np.where(elapsed > 0, settle(np.maximum(elapsed, 0)), 0.0)

    moved = held(first, first_at)
    vod = moved + held(second, second_at)
    return {"time": time, "phase": 3.3 * phase, "outp": VCM + vod / 2, "outn": VCM - vod / 2}


def exponential(step, tau, start=0.0):
    return lambda elapsed: step - (step - start) * np.exp(-elapsed / tau)


def slewed(step, tau, rate, kick=0.0, kick_time=2e-9):
    """A throw of kick against the step, then slew at rate until the error is rate * tau, then exponential."""
    direction = math.copysign(1.0, step)
    corner = kick_time + (abs(step) + abs(kick) - rate * tau) / rate

    def settle(elapsed):
        throw = -direction * abs(kick) * elapsed / kick_time
        ramp = -direction * abs(kick) + direction * rate * (elapsed - kick_time)
        tail = step - direction * rate * tau * np.exp(-(elapsed - corner) / tau)
        return np.where(elapsed < kick_time, throw, np.where(elapsed < corner, ramp, tail))
    return settle


FIRST = exponential(0.4, 15e-9)


def test_exponential_step_and_slewed_step():
    figures = model.step_response(step_record(FIRST, slewed(-1.0, 14e-9, 13e6)))
    assert figures["TAU"] == pytest.approx(15e-9, rel=0.01)
    assert figures["STEP"] == pytest.approx(0.4, rel=1e-3)
    assert figures["SR"] == pytest.approx(13e6, rel=0.01)
    assert figures["SLEW_STEP"] == pytest.approx(-1.0, rel=1e-3)


@pytest.mark.parametrize("rate", [13e6, 26e6, 6.5e6])
def test_known_ramp(rate):
    # the slower ramp still slews through the band within the phase
    time = np.linspace(0, 240e-9, 2401)
    vod = slewed(1.2, 10e-9, rate, kick=0.3)(time) + 0.4
    assert model.slew_rate(time, vod) == pytest.approx(rate, rel=0.005)


def test_negative_ramp_reads_its_magnitude():
    time = np.linspace(0, 240e-9, 2401)
    assert model.slew_rate(time, slewed(-1.0, 14e-9, 13e6, kick=0.4)(time)) == pytest.approx(13e6, rel=0.005)


def test_feedthrough_before_the_band_is_skipped():
    record = step_record(FIRST, slewed(-1.0, 14e-9, 13e6, kick=0.6))
    assert model.step_response(record)["SR"] == pytest.approx(13e6, rel=0.01)


def test_step_that_does_not_slew_fails():
    with pytest.raises(model.ModelError, match="does not slew"):
        model.step_response(step_record(FIRST, exponential(-1.0, 20e-9)))


# A ring as slow as the decay leaves few peaks in the fit band, which reads up to 15% slow.
@pytest.mark.parametrize("period,tolerance", [(20e-9, 0.01), (40e-9, 0.2)])
def test_ringing_tail_follows_its_envelope(period, tolerance):
    tau = 15e-9
    ringing = lambda elapsed: 0.4 - 0.4 * np.exp(-elapsed / tau) * np.cos(2 * np.pi * elapsed / period)  # noqa: E731
    figures = model.step_response(step_record(ringing, slewed(-1.0, 14e-9, 13e6)))
    assert figures["TAU"] == pytest.approx(tau, rel=tolerance)


def test_steps_in_the_wrong_order_fail():
    with pytest.raises(model.ModelError, match="first step is -1000"):
        model.step_response(step_record(slewed(-1.0, 14e-9, 13e6), FIRST))


def test_step_outside_the_measured_phase_fails():
    # the output moves in the other phase, as it would with the phases swapped
    record = step_record(FIRST, slewed(-1.0, 14e-9, 13e6), first_at=PHASE_RISE + PHASE_LENGTH + 20e-9)
    with pytest.raises(model.ModelError, match="first step"):
        model.step_response(record)


def test_small_second_step_fails():
    with pytest.raises(model.ModelError, match="second step is -400"):
        model.step_response(step_record(FIRST, exponential(-0.4, 15e-9)))


def test_one_phase_after_the_preroll_fails():
    record = step_record(FIRST, slewed(-1.0, 14e-9, 13e6))
    record = {name: values[record["time"] < SECOND_RISE - 0.1e-6] for name, values in record.items()}
    with pytest.raises(model.ModelError, match="fewer than two"):
        model.step_response(record)


# SLEW AGAINST THE TAIL CURRENT
EXPECTED = {"tail_ua": 20.0, "cc_pf": 1.5, "rate": 20e-6 / 1.5e-12}


def test_rates_within_the_band_pass():
    lines, bad = model.slew_check({1: 13e6, 2: 14.5e6}, EXPECTED)
    assert not bad
    values = dict(line.split(" = ") for line in lines)
    assert float(values["sr1_ratio"]) == pytest.approx(0.975)
    assert float(values["sr2_ratio"]) == pytest.approx(1.0875)
    assert float(values["sr_tail_v_us"]) == pytest.approx(13.3333, rel=1e-5)


@pytest.mark.parametrize("rates,culprit", [({1: 26.7e6, 2: 13.3e6}, "SR1"), ({1: 13.3e6, 2: 26.7e6}, "SR2"),
                                           ({1: 13.3e6, 2: 6.0e6}, "SR2"), ({1: 6.0e6, 2: 13.3e6}, "SR1")])
def test_rate_outside_the_band_fails(rates, culprit):
    _, bad = model.slew_check(rates, EXPECTED)
    assert len(bad) == 1 and bad[0].startswith(culprit)


DEVICES = CASES / "model_ota_devices.spice"


def test_devices_found_by_connection():
    devices = model.ota_devices(DEVICES.read_text())
    assert devices["tail"] == [("x72", "sg13_hv_nmos")]
    assert devices["miller"] == {"outp": ["x30", "x31"], "outn": ["x4", "x5"]}
    tails, miller = model.operating_vectors(devices)
    assert tails == ["@n.xdut.x72.nsg13_hv_nmos[ids]"]
    assert miller["outn"] == ["@c.xdut.x4.c1[capacitance]", "@c.xdut.x5.c1[capacitance]"]


@pytest.mark.parametrize("line,message", [("X31 zp outp cap_cmim", "no Miller capacitor from outp"),
                                          ("X72 vss nbias tail vss", "no device feeds the tail"),
                                          ("X14 tail inn xp vss", "no input pair")])
def test_missing_device_fails(line, message):
    text = "\n".join(row for row in DEVICES.read_text().splitlines() if not row.startswith(line)
                     and not (line.startswith("X31") and row.startswith("X30")))
    with pytest.raises(model.ModelError, match=message):
        model.ota_devices(text)


def test_first_stage_slew_known_answer():
    values = {"tail": 20e-6, "c1": 0.75e-12, "c2": 0.75e-12, "c3": 0.75e-12, "c4": 0.75e-12}
    found = model.first_stage_slew(values, ["tail"], {"outp": ["c1", "c2"], "outn": ["c3", "c4"]})
    assert found["rate"] == pytest.approx(20e-6 / 1.5e-12)
    assert found["cc_pf"] == pytest.approx(1.5)


@pytest.mark.parametrize("values,message", [({"tail": 0.0, "c1": 1e-12, "c2": 1e-12}, "tail current"),
                                            ({"tail": 2e-5, "c1": 1e-12, "c2": 2e-12}, "differ"),
                                            ({"tail": 2e-5, "c1": 2e-12, "c2": 1e-12}, "differ")])
def test_first_stage_slew_bad_point_fails(values, message):
    with pytest.raises(model.ModelError, match=message):
        model.first_stage_slew(values, ["tail"], {"outp": ["c1"], "outn": ["c2"]})


# OFFSETS
def offset_record(first, second, drift=0.0):
    record = clock_record()
    time = record["time"]
    record = {"time": time[time <= model.OFFSET_END], "ph1": record["ph1"][time <= model.OFFSET_END]}
    time = record["time"]
    for ota, vod in ((1, first), (2, second)):
        moving = vod + drift * time / model.OFFSET_END
        record[f"out{ota}p"], record[f"out{ota}n"] = VCM + moving / 2, VCM - moving / 2
    return record


@pytest.mark.parametrize("first,second", [(2e-3, -0.5e-3), (-0.5e-3, 2e-3)])
def test_offsets_known_answer(first, second):
    found = model.offsets(offset_record(first, second), 1e4)
    assert found["VOS1"] == pytest.approx(-first, rel=1e-3)
    assert found["VOS2"] == pytest.approx(-second, rel=1e-3)


def test_drifting_offset_fails():
    with pytest.raises(model.ModelError, match="OTA 1 offset still moves"):
        model.offsets(offset_record(1e-3, 1e-3, drift=1e-3), 1e4)


def test_offset_run_too_short_fails():
    record = offset_record(1e-3, 1e-3)
    record = {name: values[record["time"] < 1.2e-6] for name, values in record.items()}
    with pytest.raises(model.ModelError, match="end-of-ph1 samples"):
        model.offsets(record, 1e4)


def test_offset_circuit_makes_buffers():
    lines = model.offset_circuit((ROOT / loop.TOP).read_text(), (CASES / "model_toy_ota.spice").read_text())
    assert "xota1 out1n out1p vcm nbias ph1 ph1b ph2 ph2b vdd vss out1p out1n fossa_ota" in lines
    assert "xota2 out2n out2p vcm nbias ph1 ph1b ph2 ph2b vdd vss out2p out2n fossa_ota" in lines
    assert sum(line.startswith("xclk ") or line.startswith("xbias ") for line in lines) == 2
    assert "wrdata offset.txt ph1 out1p out1n out2p out2n" in lines


# CLOCK TIMING
PERIOD = 500e-9
DELAY = 8e-9
GAPS = {"ph1": 5e-9, "ph2": 7e-9}  # from the fall of this phase to the rise of the other
LEADS = {"ph1": 3e-9, "ph2": 2e-9}


def pulse_train(time, rises, falls):
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        wave += np.clip((time - rise) / EDGE + 0.5, 0, 1) - np.clip((time - fall) / EDGE + 0.5, 0, 1)
    return 3.3 * wave


def clock_record():
    time = np.arange(0, 13.2e-6, 0.2e-9)
    clk_rises = np.arange(100e-9, 13.6e-6, PERIOD)
    clk_falls = clk_rises + 0.48 * PERIOD
    ph1_falls, ph2_falls = clk_falls + DELAY, clk_rises + DELAY
    ph1_rises, ph2_rises = ph2_falls + GAPS["ph2"], ph1_falls[:-1] + GAPS["ph1"]
    ph2_rises = np.concatenate(([ph2_falls[0] - 0.3 * PERIOD], ph2_rises))
    record = {"time": time, "clk": pulse_train(time, clk_rises, clk_falls),
              "ph1": pulse_train(time, ph1_rises, ph1_falls[:len(ph1_rises)]),
              "ph2": pulse_train(time, ph2_rises, ph2_falls[:len(ph2_rises)])}
    record["ph1e"] = pulse_train(time, ph1_rises, ph1_falls[:len(ph1_rises)] - LEADS["ph1"])
    record["ph2e"] = pulse_train(time, ph2_rises, ph2_falls[:len(ph2_rises)] - LEADS["ph2"])
    return record


def test_clock_known_delays():
    timing = model.clock_timing(clock_record())
    assert timing["T_PHASE"] == pytest.approx(DELAY, abs=0.02e-9)
    assert timing["T_GAP"] == pytest.approx(np.mean(list(GAPS.values())), abs=0.02e-9)
    assert timing["T_LEAD"] == pytest.approx(np.mean(list(LEADS.values())), abs=0.02e-9)


@pytest.mark.parametrize("first,second", [("ph1", "ph2"), ("ph1e", "ph2e"), ("ph1", "ph1e")])
def test_swapped_phases_fail(first, second):
    record = clock_record()
    record[first], record[second] = record[second], record[first]
    with pytest.raises(model.ModelError):
        model.clock_timing(record)


def test_inverted_clock_fails():
    record = clock_record()
    record["clk"] = 3.3 - record["clk"]
    with pytest.raises(model.ModelError):
        model.clock_timing(record)


def test_missing_early_phase_fails():
    record = clock_record()
    record["ph2e"] = 0 * record["ph2e"]
    with pytest.raises(model.ModelError, match="toggle"):
        model.clock_timing(record)


def test_clock_stopped_after_preroll_fails():
    record = clock_record()
    record["ph2"] = np.where(record["time"] > model.PREROLL, 0.0, record["ph2"])
    with pytest.raises(model.ModelError):
        model.clock_timing(record)


# RECORD FILES
COLUMNS = ("clk", "ph1", "ph2", "ph1e", "ph2e", "v1p", "v1n")


def good_columns():
    record = clock_record()
    return {**record, "v1p": VCM + 0 * record["time"], "v1n": VCM + 0 * record["time"]}


def test_record_reads_back(tmp_path):
    write(tmp_path / "step1.txt", good_columns())
    record = model.read_record(tmp_path / "step1.txt", COLUMNS)
    assert model.clock_timing(record)["T_PHASE"] == pytest.approx(DELAY, abs=0.02e-9)


def test_whole_runs_pass():
    sweep = {"target": np.linspace(-model.TARGET_SPAN, model.TARGET_SPAN, 3601)}
    assert model.complete(sweep, "target", -model.TARGET_SPAN, model.TARGET_SPAN) is sweep
    transient = {"time": np.linspace(0, model.RECORD_END[1], 1001)}
    assert model.complete(transient, "time", 0.0, model.RECORD_END[1]) is transient


@pytest.mark.parametrize("scale,first,last", [("target", -model.TARGET_SPAN, 1.2), ("time", 0.0, 4.7e-6)])
def test_stopped_run_fails(scale, first, last):
    values = np.linspace(first, last, 1001)
    end = model.TARGET_SPAN if scale == "target" else model.RECORD_END[1]
    with pytest.raises(model.ModelError, match="the run covers"):
        model.complete({scale: values}, scale, first, end)


def test_missing_record_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_record(tmp_path / "step1.txt", COLUMNS)


def test_empty_record_fails(tmp_path):
    (tmp_path / "step1.txt").write_text("")
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "step1.txt", COLUMNS)


def test_garbled_record_fails(tmp_path):
    write(tmp_path / "step1.txt", good_columns())
    lines = (tmp_path / "step1.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "step1.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="not numeric"):
        model.read_record(tmp_path / "step1.txt", COLUMNS)


def test_nan_record_fails(tmp_path):
    columns = good_columns()
    columns["v1p"][500] = math.nan
    write(tmp_path / "step1.txt", columns)
    with pytest.raises(model.ModelError, match="NaN"):
        model.read_record(tmp_path / "step1.txt", COLUMNS)


def test_record_without_a_column_fails(tmp_path):
    columns = good_columns()
    del columns["ph2e"]
    write(tmp_path / "step1.txt", columns)
    with pytest.raises(model.ModelError, match="no column ph2e"):
        model.read_record(tmp_path / "step1.txt", COLUMNS)


# PARAMETERS
NOMINAL = {"CA_UNITS": 20, "CB_UNITS": 20, "K1_UNITS": 6, "K4_UNITS": 11, "K5_UNITS": 8, "K6_UNITS": 6,
           "KT_UNITS": 1, "A0": 1e4, "VOS1": -2e-4, "VOS2": 3e-4, "CUBIC1": 0.0128, "QUINTIC1": 0.0013,
           "SPAN1": 0.71, "CUBIC2": 0.02, "QUINTIC2": -0.001, "SPAN2": 0.5, "VOCM": 3e-3, "TAU1": 14e-9,
           "TAU2": 19e-9, "SR1": 13e6, "SR2": 14e6, "T_PHASE": 10e-9, "T_GAP": 9e-9, "T_LEAD": 3e-9,
           "TRIM_V0": -1e-6, "TRIM_VPOS": 0.164, "TRIM_VNEG": -0.162, "TRIM_R_TAP": 301e3, "TRIM_R_ZERO": 302e3,
           "TRIM_HOLD": 1.02e-12, "TRIM_SHARE": 0.162e-12}


def test_nominal_parameters_print():
    lines = dict(line.split(" = ") for line in model.figure_lines(model.checked(dict(NOMINAL))))
    assert float(lines["a0_db"]) == pytest.approx(80)
    assert float(lines["vos1_uv"]) == pytest.approx(-200)
    assert float(lines["vos2_uv"]) == pytest.approx(300)
    assert float(lines["quintic2_per_v4"]) == pytest.approx(-0.001)
    assert float(lines["tau2_ns"]) == pytest.approx(19)
    assert float(lines["sr1_v_us"]) == pytest.approx(13)
    assert float(lines["t_lead_ns"]) == pytest.approx(3)
    assert lines["k4_units"] == "11" and lines["kt_units"] == "1"
    assert float(lines["trim_v0_mv"]) == pytest.approx(-1e-3)
    assert float(lines["trim_vpos_mv"]) == pytest.approx(164)
    assert float(lines["trim_vneg_mv"]) == pytest.approx(-162)
    assert float(lines["trim_r_tap_kohm"]) == pytest.approx(301)
    assert float(lines["trim_r_zero_kohm"]) == pytest.approx(302)
    assert float(lines["trim_hold_pf"]) == pytest.approx(1.02)
    assert float(lines["trim_share_ff"]) == pytest.approx(162)


def test_law_lines_known_answer():
    lines = dict(line.split(" = ") for line in model.law_lines(NOMINAL))
    assert float(lines["swing1_400mvpp_v"]) == pytest.approx(0.2757, abs=2e-4)
    assert float(lines["swing2_400mvpp_v"]) == pytest.approx(0.2000, abs=2e-4)
    assert float(lines["drop1_full_scale_pct"]) == pytest.approx(100 * model.gain_drop(0.0128, 0.0013, 0.71))
    assert float(lines["drop2_full_scale_pct"]) == pytest.approx(100 * model.gain_drop(0.02, -0.001, 0.5))


@pytest.mark.parametrize("name", sorted(NOMINAL))
def test_missing_parameter_fails(name):
    parameters = dict(NOMINAL)
    del parameters[name]
    with pytest.raises(model.ModelError, match=name):
        model.checked(parameters)


@pytest.mark.parametrize("name,value", [("A0", math.nan), ("VOS2", math.inf), ("TAU1", -14e-9), ("SR2", 0.0),
                                        ("T_GAP", -1e-9), ("K5_UNITS", 8.0), ("CA_UNITS", 0), ("VOCM", None),
                                        ("SPAN1", 0.0), ("CUBIC2", True), ("KT_UNITS", 0),
                                        ("TRIM_R_TAP", -3e5), ("TRIM_HOLD", 0.0), ("TRIM_VPOS", math.nan),
                                        ("TRIM_SHARE", None)])
def test_bad_parameter_fails(name, value):
    with pytest.raises(model.ModelError, match=name):
        model.checked({**NOMINAL, name: value})


# TRIM DAC
TOY_TRIM = CASES / "model_trim_toy.spice"


@pytest.mark.parametrize("code,levels", [(0, "0000000"), (43, "0101011"), (-43, "1101011"), (63, "0111111"),
                                         (-1, "1000001")])
def test_trim_levels(code, levels):
    rails = model.trim_levels(code)
    assert "".join("1" if rails[port] == "vdd" else "0" for port in loop.TRIM_CODE) == levels


@pytest.mark.parametrize("code", [64, -64])
def test_trim_code_out_of_range_fails(code):
    with pytest.raises(model.ModelError, match="outside"):
        model.trim_levels(code)


def test_trim_circuit_wires_each_copy():
    lines = model.trim_circuit(TOY_TRIM.read_text())
    assert "xzero vss vss vss vss vss vss vss vcm vdd vss zerop zeron fossa_trim" in lines
    assert "xplus vss vdd vdd vdd vdd vdd vdd vcm vdd vss plusp plusn fossa_trim" in lines
    assert "xminus vdd vdd vdd vdd vdd vdd vdd vcm vdd vss minusp minusn fossa_trim" in lines
    assert "iloadn loadedn 0 1e-08" in lines


def test_trim_circuit_follows_the_port_order():
    text = TOY_TRIM.read_text().replace("fossa_trim trim6 trim5", "fossa_trim trim5 trim6")
    assert "xminus vdd vdd vdd vdd vdd vdd vdd vcm vdd vss minusp minusn fossa_trim" in model.trim_circuit(text)
    assert "xplus vdd vss vdd vdd vdd vdd vdd vcm vdd vss plusp plusn fossa_trim" in model.trim_circuit(text)


@pytest.mark.parametrize("old,new", [("vss trimp trimn", "vss trimp"), ("trimp trimn", "trimp trimx")])
def test_trim_cell_with_other_ports_fails(old, new):
    with pytest.raises(model.ModelError, match="has ports"):
        model.trim_circuit(TOY_TRIM.read_text().replace(old, new, 1))


def test_trim_dac_known_answer(toy_dc, tmp_path):
    _, header = toy_dc
    found = model.trim_run(tmp_path, header, TOY_TRIM)
    assert found["TRIM_VPOS"] == pytest.approx(0.1575, rel=1e-6)
    assert found["TRIM_VNEG"] == pytest.approx(-0.1575, rel=1e-6)
    assert abs(found["TRIM_V0"]) < 1e-9
    # 1 Ohm of each toy switch in series
    assert found["TRIM_R_TAP"] == pytest.approx(200001, rel=1e-5)
    assert found["TRIM_R_ZERO"] == pytest.approx(100001, rel=1e-5)


def test_trim_dac_with_swapped_sides(toy_dc, tmp_path):
    # the sign inverted in the toy puts the tap on trimp at positive codes
    _, header = toy_dc
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(TOY_TRIM.read_text().replace("v = v(vdd) - v(trim6)", "v = v(trim6)")
                       .replace("stap_p tap trimp trim6 0", "stap_p tap trimp trim6x 0")
                       .replace("szero_n zero trimn trim6 0", "szero_n zero trimn trim6x 0")
                       .replace("bsign trim6b", "bsignx trim6x 0 v = v(vdd) - v(trim6)\nbsign trim6b"))
    found = model.trim_run(tmp_path, header, swapped)
    assert found["TRIM_VPOS"] == pytest.approx(-0.1575, rel=1e-6)
    assert found["TRIM_R_TAP"] == pytest.approx(100001, rel=1e-5)


def test_trim_dac_reading_fails_on_a_garbled_point():
    point = {"trim_v0": 0.0, "trim_vpos": 0.16, "trim_vneg": -0.16, "trim_r_tap": 3e5, "trim_r_zero": -1.0}
    with pytest.raises(model.ModelError, match="TRIM_R_ZERO"):
        model.trim_dac(point)
    with pytest.raises(model.ModelError, match="TRIM_R_TAP"):
        model.trim_dac({**point, "trim_r_tap": 0.0, "trim_r_zero": 3e5})


def test_trim_run_on_a_broken_deck_fails(toy_dc, tmp_path):
    _, header = toy_dc
    broken = tmp_path / "broken.spice"
    broken.write_text(TOY_TRIM.read_text().replace("btap tap_source 0 v =", "btap tap_source 0 v = 1 +* "))
    with pytest.raises(loop.LoopError, match="ngspice failed"):
        model.trim_run(tmp_path, header, broken)


def built_cells():
    return "\n".join((ROOT / f"build/netlist/{cell}.spice").read_text() for cell in ("fossa_sc1", "fossa_trim"))


def test_trim_capacitances_from_the_netlist():
    found = model.trim_capacitances(built_cells())
    hold = 1.5e-3 * 25.8e-6 ** 2 + 40e-12 * 4 * 25.8e-6 + 20e-15
    unit = 1.5e-3 * 9.95e-6 ** 2 + 40e-12 * 4 * 9.95e-6
    assert found["TRIM_HOLD"] == pytest.approx(hold, rel=1e-9)
    assert found["TRIM_SHARE"] == pytest.approx(unit + 12e-15, rel=1e-9)


@pytest.mark.parametrize("old,new,message", [
    ("XCw_trimn trimn vss cparasitic C=20f", "XCw_trimn trimn vss cparasitic C=120f", "hold capacitances"),
    ("XCw_ktp_l ktp_l vss cparasitic C=12f", "XCw_ktp_l ktp_l vss cparasitic C=42f", "trim unit capacitances"),
    ("xktn_left_in trimn ph1", "xktn_left_in trimx ph1", "trimn should reach one bottom plate"),
    ("XCw_trimp trimp vss cparasitic C=20f", "XCw_trimp trimp vss cparasitic", "has no C"),
])
def test_trim_capacitances_that_differ_or_miss_fail(old, new, message):
    text = built_cells()
    assert old in text
    with pytest.raises(model.ModelError, match=message):
        model.trim_capacitances(text.replace(old, new))


# STEP DECKS
def test_step_deck_replaces_the_stimulus(tmp_path):
    deck = model.step_deck(1, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "vinp sinp 0 pwl(0 1.5 5.2e-06 1.5 5.21e-06 1.1667 5.7e-06 1.1667 5.71e-06 2.3333)" in deck
    assert "vfbn sfbn 0 pwl(0 1.5 5.2e-06 1.5 5.21e-06 1.1667 5.7e-06 1.1667 5.71e-06 2.3333)" in deck
    assert "5.2u" not in deck.split("vstretch")[0] and "rfbn sfbn fbn 1k" in deck
    assert "tran 0.5n 6.2u 0 1n" in deck
    assert "wrdata step1.txt clk ph1 ph2 ph1e ph2e v1p v1n" in deck


def test_step_deck_keeps_the_rest_of_the_bench(tmp_path):
    deck = model.step_deck(2, tmp_path / "header.spice", tmp_path / "cells.spice")
    bench = loop.logical_lines((ROOT / model.STEP_DECKS[2]).read_text())
    kept = [line for line in bench if line.split()[0].lower() not in model.STIMULUS[2]]
    assert all(line in deck.splitlines() for line in kept)
    assert "vs1n s1n 0 pwl(0 1.5 4.9e-06 1.5 4.91e-06 2.275 5.4e-06 2.275 5.41e-06 0.25)" in deck
    assert "tran 0.5n 5.95u 0 1n" in deck


def test_step_deck_without_a_stimulus_source_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(model.STIMULUS, 2, {**model.STIMULUS[2], "vs2p": ((5e-6, 1.0),)})
    with pytest.raises(model.ModelError, match="has no source vs2p"):
        model.step_deck(2, tmp_path / "header.spice", tmp_path / "cells.spice")


# COMMAND
@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_environment_fails(name, tmp_path, monkeypatch, capsys):
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(variable, str(tmp_path))
    monkeypatch.delenv(name)
    assert model.main() == 1
    assert f"{name} is not set" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert model.main() == 1
    assert "cells.spice is missing" in capsys.readouterr().err
