"""Tests of the model's block-run readings on synthetic records with known answers."""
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
def tanh_sweep(a0, vos, positive, negative, vocm=0.0, swapped=False):
    """A servo sweep of vod = VCLIP tanh(A0 (vid - VOS) / VCLIP), with its own VCLIP on each side."""
    fraction = np.concatenate((np.linspace(-0.9999, 0, 2000, endpoint=False), np.linspace(0, 0.9999, 2000)))
    clip = np.where(fraction < 0, negative, positive)
    vod = clip * fraction
    vid = vos + clip / a0 * np.arctanh(fraction)
    common = VCM + vocm + 0.02 * vod ** 2
    outp, outn = common + vod / 2, common - vod / 2
    if swapped:
        outp, outn = outn, outp
    return {"target": vod + vid, "vid_mv": 1e3 * vid, "outp": outp, "outn": outn, "vcm": VCM + 0 * vod}


def test_tanh_known_answer():
    figures = model.ota_transfer(tanh_sweep(5000, 250e-6, 2.0, 2.0, vocm=0.012))
    assert figures["A0"] == pytest.approx(5000, rel=2e-3)
    assert figures["VOS"] == pytest.approx(250e-6, abs=0.2e-6)
    assert figures["VCLIP"] == pytest.approx(2.0, rel=5e-3)
    assert figures["VOCM"] == pytest.approx(0.012, abs=1e-5)


@pytest.mark.parametrize("positive,negative", [(2.4, 1.6), (1.6, 2.4)])
def test_vclip_takes_the_worse_side(positive, negative):
    figures = model.ota_transfer(tanh_sweep(8000, -400e-6, positive, negative))
    assert figures["VCLIP"] == pytest.approx(1.6, rel=5e-3)
    assert figures["A0"] == pytest.approx(8000, rel=5e-3)
    assert figures["VOS"] == pytest.approx(-400e-6, abs=0.5e-6)


def test_swapped_outputs_fail():
    with pytest.raises(model.ModelError, match="against the input"):
        model.ota_transfer(tanh_sweep(5000, 0, 2.0, 2.0, swapped=True))


def test_uncompressed_sweep_fails():
    vod = np.linspace(-1, 1, 1001)
    vid = vod / 1000
    table = {"target": vod + vid, "vid_mv": 1e3 * vid, "outp": VCM + vod / 2, "outn": VCM - vod / 2,
             "vcm": VCM + 0 * vod}
    with pytest.raises(model.ModelError, match="never falls to A0/2"):
        model.ota_transfer(table)


def test_one_sided_sweep_fails():
    table = tanh_sweep(5000, 0, 2.0, 2.0)
    half = {name: values[values.size // 2:] for name, values in table.items()}
    with pytest.raises(model.ModelError, match="too few points"):
        model.ota_transfer(half)


def test_sweep_file_round_trip(tmp_path):
    table = tanh_sweep(5000, 250e-6, 2.0, 1.5)
    write(tmp_path / "ota_dc.txt", {"v-sweep": table["target"], **table})
    figures = model.ota_transfer(model.read_record(tmp_path / "ota_dc.txt", model.DC_COLUMNS, scale="target"))
    assert figures["VCLIP"] == pytest.approx(1.5, rel=5e-3)


@pytest.fixture(scope="module")
def toy_dc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("toy_dc")
    header = folder / "header.spice"
    header.write_text(".param vdd=3.3\n")
    return folder, header


def test_servo_on_a_toy_ota(toy_dc, monkeypatch):
    folder, header = toy_dc
    monkeypatch.chdir(ROOT)
    figures = model.ota_dc_run(folder, header, CASES / "model_toy_ota.spice")
    assert figures["A0"] == pytest.approx(2000, rel=2e-3)
    assert figures["VOS"] == pytest.approx(300e-6, abs=1e-6)
    assert figures["VCLIP"] == pytest.approx(1.8, rel=5e-3)
    assert figures["VOCM"] == pytest.approx(0.015, abs=1e-5)
    deck = (folder / "ota_dc.spice").read_text()
    assert deck.count("efix") == 4 and "xdut.pctl" in deck and "xdut.nctl" in deck


def test_servo_fails_on_a_broken_deck(toy_dc, monkeypatch, tmp_path):
    _, header = toy_dc
    monkeypatch.chdir(ROOT)
    broken = tmp_path / "broken.spice"
    broken.write_text((CASES / "model_toy_ota.spice").read_text().replace("bod od 0 v =", "bod od 0 v = 1 +* "))
    with pytest.raises(loop.LoopError, match="ngspice failed"):
        model.ota_dc_run(tmp_path, header, broken)


# STEP RESPONSE
PHASE_RISE = 10.36e-6
PHASE_FALL = 10.60e-6
EDGE = 1e-9


def step_record(settle, step_at=PHASE_RISE):
    """The measured phase as three pulses, the one after the pre-roll carrying the output step."""
    time = np.arange(9.5e-6, 11.2e-6, 0.25e-9)
    phase = np.zeros_like(time)
    for start in (PHASE_RISE - 5e-7, PHASE_RISE, PHASE_RISE + 5e-7):
        stop = start + PHASE_FALL - PHASE_RISE
        phase += np.clip((time - start) / EDGE + 0.5, 0, 1) - np.clip((time - stop) / EDGE + 0.5, 0, 1)
    # the output holds after the phase that it moves in
    elapsed = np.minimum(time, PHASE_FALL if step_at < PHASE_FALL else time[-1]) - step_at
    vod = np.where(elapsed > 0, settle(np.maximum(elapsed, 0)), 0.0)
    return {"time": time, "phase": 3.3 * phase, "outp": VCM + vod / 2, "outn": VCM - vod / 2}


def exponential(step, tau, start=0.0):
    return lambda elapsed: step - (step - start) * np.exp(-elapsed / tau)


def slewed(step, tau, rate):
    """Slew at rate until the error is rate * tau, then exponential, as the model settles."""
    corner = (abs(step) - rate * tau) / rate

    def settle(elapsed):
        ramp = math.copysign(1.0, step) * rate * elapsed
        tail = step - math.copysign(rate * tau, step) * np.exp(-(elapsed - corner) / tau)
        return np.where(elapsed < corner, ramp, tail)
    return settle


def window_rate(step, tau, start=0.0):
    return abs(step - start) * (1 - math.exp(-model.SLEW_WINDOW / tau)) / model.SLEW_WINDOW


def test_exponential_step():
    figures = model.step_response(step_record(exponential(0.4, 15e-9)))
    assert figures["TAU"] == pytest.approx(15e-9, rel=0.01)
    assert figures["STEP"] == pytest.approx(0.4, rel=1e-3)
    assert figures["SR"] == pytest.approx(window_rate(0.4, 15e-9), rel=0.01)


def test_slew_limited_step():
    figures = model.step_response(step_record(slewed(0.4, 12e-9, 20e6)))
    assert figures["SR"] == pytest.approx(20e6, rel=0.01)
    assert figures["TAU"] == pytest.approx(12e-9, rel=0.01)


def test_negative_step():
    figures = model.step_response(step_record(slewed(-0.4, 12e-9, 20e6)))
    assert figures["SR"] == pytest.approx(20e6, rel=0.01)
    assert figures["STEP"] == pytest.approx(-0.4, rel=1e-3)


def test_feedthrough_is_skipped():
    """The output first falls 0.2 V against the step in 1 ns, then settles from there."""
    settle = exponential(0.4, 15e-9, start=-0.2)
    kicked = lambda elapsed: np.where(elapsed < 1e-9, -0.2e9 * elapsed, settle(elapsed - 1e-9))  # noqa: E731
    figures = model.step_response(step_record(kicked))
    assert figures["SR"] == pytest.approx(window_rate(0.4, 15e-9, start=-0.2), rel=0.01)
    assert figures["TAU"] == pytest.approx(15e-9, rel=0.01)


# A ring as slow as the decay leaves few peaks in the fit band, which reads up to 15% slow.
@pytest.mark.parametrize("period,tolerance", [(20e-9, 0.01), (40e-9, 0.2)])
def test_ringing_tail_follows_its_envelope(period, tolerance):
    tau = 15e-9
    ringing = lambda elapsed: 0.4 - 0.4 * np.exp(-elapsed / tau) * np.cos(2 * np.pi * elapsed / period)  # noqa: E731
    assert model.step_response(step_record(ringing))["TAU"] == pytest.approx(tau, rel=tolerance)


def test_step_outside_the_measured_phase_fails():
    # the output moves in the other phase, as it would with the phases swapped
    record = step_record(exponential(0.4, 15e-9), step_at=PHASE_FALL + 20e-9)
    with pytest.raises(model.ModelError, match="largest step"):
        model.step_response(record)


def test_half_step_fails():
    with pytest.raises(model.ModelError, match="largest step"):
        model.step_response(step_record(exponential(0.2, 15e-9)))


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
    time = np.arange(0, 11.2e-6, 0.2e-9)
    clk_rises = np.arange(100e-9, 11.6e-6, PERIOD)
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
    transient = {"time": np.linspace(0, model.RECORD_END, 1001)}
    assert model.complete(transient, "time", 0.0, model.RECORD_END) is transient


@pytest.mark.parametrize("scale,first,last", [("target", -model.TARGET_SPAN, 2.9), ("time", 0.0, 10.7e-6)])
def test_stopped_run_fails(scale, first, last):
    values = np.linspace(first, last, 1001)
    end = model.TARGET_SPAN if scale == "target" else model.RECORD_END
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
           "A0": 1e4, "VOS": -2e-4, "VCLIP": 2.5, "VOCM": 3e-3, "TAU1": 14e-9, "TAU2": 19e-9, "SR1": 50e6,
           "SR2": 25e6, "T_PHASE": 10e-9, "T_GAP": 9e-9, "T_LEAD": 3e-9}


def test_nominal_parameters_print():
    lines = dict(line.split(" = ") for line in model.figure_lines(model.checked(dict(NOMINAL))))
    assert float(lines["a0_db"]) == pytest.approx(80)
    assert float(lines["vos_uv"]) == pytest.approx(-200)
    assert float(lines["tau2_ns"]) == pytest.approx(19)
    assert float(lines["sr1_v_us"]) == pytest.approx(50)
    assert float(lines["t_lead_ns"]) == pytest.approx(3)
    assert lines["k4_units"] == "11"


@pytest.mark.parametrize("name", sorted(NOMINAL))
def test_missing_parameter_fails(name):
    parameters = dict(NOMINAL)
    del parameters[name]
    with pytest.raises(model.ModelError, match=name):
        model.checked(parameters)


@pytest.mark.parametrize("name,value", [("A0", math.nan), ("VOS", math.inf), ("TAU1", -14e-9), ("SR2", 0.0),
                                        ("T_GAP", -1e-9), ("K5_UNITS", 8.0), ("CA_UNITS", 0), ("VOCM", None)])
def test_bad_parameter_fails(name, value):
    with pytest.raises(model.ModelError, match=name):
        model.checked({**NOMINAL, name: value})


def test_step_deck_reads_the_shared_step_circuit(tmp_path):
    deck = model.step_deck(2, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert f".include {ROOT / 'benches/int2_step.spice'}" in deck
    assert "tran 0.5n 11.2u 0 1n" in deck
    assert "wrdata step2.txt clk ph1 ph2 ph1e ph2e outp outn" in deck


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
