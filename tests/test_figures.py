import math
import subprocess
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
HELD = 0.8  # what the synthetic outputs show in ph2, so a sampler on the wrong edge reads it


# SYNTHETIC RECORDS
def time_grid(stop, step=1e-9):
    generator = np.random.default_rng(7)
    time = np.arange(0, stop, step)
    time[1:-1] += generator.uniform(-0.3, 0.3, len(time) - 2) * step
    return time


def clock(time, rise=PH1_RISE, fall=PH1_FALL, vdd=3.3):
    phase = np.mod(time, PERIOD)
    up = np.clip((phase - rise) / EDGE, 0, 1)
    down = np.clip((phase - fall) / EDGE, 0, 1)
    return vdd * (up - down)


def in_ph1(time):
    phase = np.mod(time, PERIOD)
    return (phase > PH1_RISE) & (phase < PH1_FALL + EDGE)


# Pre-roll state columns with known answers: x_cm of OTA 1 and 2 at +10 and -10 mV
# from their own xref, OTA 1 output common mode at +7 mV; OTA 2's comes from the record itself.
STATE = {"x1p": 2.492, "x1n": 2.488, "x2p": 2.470, "x2n": 2.480, "xref1": 2.480, "xref2": 2.485,
         "xref": 2.480, "v1p": 1.517, "v1n": 1.497, "xp": 2.500, "xn": 2.484}
STATE_FILES = {"filter_dc.txt": ("x1p", "x1n", "x2p", "x2n", "xref1", "xref2", "v1p", "v1n"),
               "filter_sine.txt": ("x1p", "x1n", "x2p", "x2n", "xref1", "xref2", "v1p", "v1n"),
               "ota_offset.txt": ("xp", "xn", "xref"), "settle_normal.txt": ("xp", "xn", "xref")}


def write(folder, name, columns, state=True):
    if state and name in STATE_FILES:
        time = columns["time"]
        columns = {**columns, **{key: STATE[key] + 0 * time for key in STATE_FILES[name] if key not in columns}}
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    lines = [" " + " ".join(f"{key:<15}" for key in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    (folder / name).write_text("\n".join(lines) + "\n")


def run(bench, folder, capsys):
    code = figures.main([bench, "--dir", str(folder)])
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


# FILTER DC
def dc_record(folder, gain=1.0, cm_plus=1.51, cm_minus=1.485, swap=False):
    time = time_grid(40e-6)
    vid = np.where(time < 16e-6, 0.0, np.where(time < 28e-6, 0.1, -0.1))
    common = np.where(time < 28e-6, cm_plus, cm_minus)
    vod = gain * vid
    valid = in_ph1(time)
    outp = np.where(valid, common + vod / 2, HELD)
    outn = np.where(valid, common - vod / 2, HELD)
    if swap:
        outp, outn = outn, outp
    idd = 500e-6 + 100e-6 * np.sin(2 * math.pi * time / PERIOD + 0.4) + 80e-6 * (np.mod(time, PERIOD) < 30e-9)
    write(folder, "filter_dc.txt", {"time": time, "ph1": clock(time), "inp": 1.5 + vid / 2, "inn": 1.5 - vid / 2,
                                     "outp": outp, "outn": outn, "idd": idd})
    return 500e-6 + 80e-6 * 30e-9 / PERIOD


def test_dc_unity(tmp_path, capsys):
    idd = dc_record(tmp_path)
    code, values, _ = run("filter_dc", tmp_path, capsys)
    assert code == 0
    assert values["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert values["vocm_v"] == pytest.approx(1.485, abs=1e-4)
    assert values["idd_ua"] == pytest.approx(idd * 1e6, abs=0.5)


def test_dc_half_gain_and_other_worst(tmp_path, capsys):
    dc_record(tmp_path, gain=0.5, cm_plus=1.478, cm_minus=1.51)
    code, values, _ = run("filter_dc", tmp_path, capsys)
    assert code == 0
    assert values["gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert values["vocm_v"] == pytest.approx(1.478, abs=1e-4)


# The ideal z-domain response of the filter's capacitor counts (Cint 20, K1 6, K5 8,
# K4 11 units), fed with filter_dc's own stimulus, so the windows of the deck are tested.
def deck_stimulus():
    deck = (ROOT / "benches" / "filter_dc.spice").read_text().lower()
    points = {}
    for name in ("vinp", "vinn"):
        line = next(line for line in deck.splitlines() if line.startswith(name + " "))
        fields = line[line.index("pwl(") + 4:line.index(")")].split()
        values = [float(field.replace("u", "e-6")) for field in fields]
        points[name] = (np.array(values[0::2]), np.array(values[1::2]))
    stop = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2].replace("u", "e-6"))
    return points, stop


def ideal_dc_record(folder, k6_units=6.0):
    k1, k5, k4, k6 = 6 / 20, 8 / 20, 11 / 20, k6_units / 20
    points, stop = deck_stimulus()
    time = time_grid(stop)
    vid = np.interp(time, *points["vinp"]) - np.interp(time, *points["vinn"])
    instants = np.arange(PH1_FALL, stop, PERIOD)
    drive = np.interp(instants, time, vid)
    response = np.zeros(len(instants))
    for n in range(1, len(instants)):
        earlier = response[n - 2] if n > 1 else 0.0
        response[n] = (k1 * k5 * drive[n - 1] - (k5 * k6 - k4 - 2) * response[n - 1] - earlier) / (1 + k4)
    # each sample holds through the ph1 that ends at its instant
    held = response[np.clip(np.floor((time - PH1_FALL - EDGE) / PERIOD).astype(int) + 1, 0, len(instants) - 1)]
    valid = in_ph1(time)
    write(folder, "filter_dc.txt", {"time": time, "ph1": clock(time), "inp": 1.5 + vid / 2, "inn": 1.5 - vid / 2,
                                     "outp": np.where(valid, 1.5 + held / 2, HELD),
                                     "outn": np.where(valid, 1.5 - held / 2, HELD), "idd": 5e-4 + 0 * time})
    return 20 * math.log10(k1 / k6)


@pytest.mark.parametrize("k6_units", [6.0, 6.2])
def test_dc_reads_ideal_filter(tmp_path, capsys, k6_units):
    expected = ideal_dc_record(tmp_path, k6_units)
    code, values, _ = run("filter_dc", tmp_path, capsys)
    assert code == 0
    assert values["gain_db"] == pytest.approx(expected, abs=0.005)


def test_dc_short_levels_need_the_fit(tmp_path, capsys, monkeypatch):
    ideal_dc_record(tmp_path)
    monkeypatch.setattr(figures, "settled_value", lambda values: (np.mean(values[-len(values) // 4:]), None, None))
    code, values, _ = run("filter_dc", tmp_path, capsys)
    assert code == 0
    assert abs(values["gain_db"]) > 0.005


def test_dc_ringing_level_is_read_by_the_fit(tmp_path, capsys):
    ideal_dc_record(tmp_path)
    path = tmp_path / "filter_dc.txt"
    rows = path.read_text().splitlines()
    names = rows[0].split()
    data = np.array([[float(field) for field in row.split()] for row in rows[1:]])
    # a third mode on the output makes the levels no second-order decay
    time = data[:, names.index("time")]
    extra = 0.01 * np.exp(-time / 20e-6) * np.sign(np.sin(2 * np.pi * time / 3.3e-6))
    data[:, names.index("outp")] += extra
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" " + " ".join(f"{v: .8e}" for v in row) for row in data) + "\n")
    assert "no second-order decay" in expect_failure("filter_dc", tmp_path, capsys)


def test_dc_inverted_output_fails(tmp_path, capsys):
    dc_record(tmp_path, swap=True)
    assert "against" in expect_failure("filter_dc", tmp_path, capsys)


def test_dc_negative_current_fails(tmp_path, capsys):
    dc_record(tmp_path)
    path = tmp_path / "filter_dc.txt"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[6] = f"{-float(row[6]):.8e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    assert "supply current" in expect_failure("filter_dc", tmp_path, capsys)


def test_dc_missing_step_fails(tmp_path, capsys):
    time = time_grid(20e-6)
    write(tmp_path, "filter_dc.txt", {"time": time, "ph1": clock(time), "inp": 1.5 + 0 * time,
                                       "inn": 1.5 + 0 * time, "outp": 1.5 + 0 * time, "outn": 1.5 + 0 * time,
                                       "idd": 5e-4 + 0 * time})
    expect_failure("filter_dc", tmp_path, capsys)


# FILTER SINE
def sine_record(folder, gain_db, start=10e-6, delay=1.2e-6, write_start=True, frequency=100e3):
    time = time_grid(start + 5 / frequency)
    omega = 2 * math.pi * frequency
    vid = np.where(time > start, 0.2 * np.sin(omega * (time - start)), 0.0)
    amplitude = 0.2 * 10 ** (gain_db / 20)
    early = time < start + 2 / frequency
    vod = np.where(time > start, amplitude * np.sin(omega * (time - start - delay)), 0.0)
    vod = np.where(early, 1.7 * vod + 0.05, vod)
    valid = in_ph1(time)
    write(folder, "filter_sine.txt", {"time": time, "ph1": clock(time), "inp": 1.5 + vid / 2, "inn": 1.5 - vid / 2,
                                       "outp": np.where(valid, 1.5 + vod / 2, HELD),
                                       "outn": np.where(valid, 1.5 - vod / 2, HELD)})
    if write_start:
        (folder / "filter_sine.par").write_text(f"tstart = {start:.6e}\nfrequency = {frequency:.6e}\n")


@pytest.mark.parametrize("gain_db", [0.0, -3.0])
def test_sine_gain(tmp_path, capsys, gain_db):
    sine_record(tmp_path, gain_db)
    code, values, _ = run("filter_sine", tmp_path, capsys)
    assert code == 0
    assert values["gain_100k_db"] == pytest.approx(gain_db, abs=0.02)
    assert values["gain_db"] == pytest.approx(gain_db, abs=0.02)
    assert values["frequency_khz"] == pytest.approx(100)


def test_sine_near_100k_is_not_the_row(tmp_path, capsys):
    sine_record(tmp_path, -3.0, frequency=100.5e3)
    code, values, _ = run("filter_sine", tmp_path, capsys)
    assert code == 0
    assert values["gain_db"] == pytest.approx(-3.0, abs=0.05)
    assert "gain_100k_db" not in values


def test_sine_gain_at_another_frequency(tmp_path, capsys):
    sine_record(tmp_path, -12.2, frequency=200e3, delay=0.6e-6)
    code, values, _ = run("filter_sine", tmp_path, capsys)
    assert code == 0
    assert values["gain_db"] == pytest.approx(-12.2, abs=0.02)
    assert values["frequency_khz"] == pytest.approx(200)
    assert "gain_100k_db" not in values


def test_sine_without_frequency_fails(tmp_path, capsys):
    sine_record(tmp_path, -3.0)
    (tmp_path / "filter_sine.par").write_text("tstart = 10e-6\n")
    assert "frequency" in expect_failure("filter_sine", tmp_path, capsys)


def test_sine_without_start_fails(tmp_path, capsys):
    sine_record(tmp_path, -3.0, write_start=False)
    assert "filter_sine.par" in expect_failure("filter_sine", tmp_path, capsys)


def test_sine_short_record_fails(tmp_path, capsys):
    sine_record(tmp_path, -3.0, start=30e-6)
    (tmp_path / "filter_sine.par").write_text("tstart = 40e-6\nfrequency = 1e5\n")
    expect_failure("filter_sine", tmp_path, capsys)


def test_sine_garbled_start_fails(tmp_path, capsys):
    sine_record(tmp_path, -3.0)
    (tmp_path / "filter_sine.par").write_text("tstart = soon\nfrequency = 1e5\n")
    expect_failure("filter_sine", tmp_path, capsys)


# FILTER START-UP
def startup_record(folder, cm1, cm2, stop=figures.STARTUP_TIME + 2e-6):
    time = time_grid(stop)
    settle = np.exp(-time / 0.5e-6)
    late = time > figures.STARTUP_TIME
    common1 = np.where(late, 2.5, cm1 + (3.0 - cm1) * settle)
    common2 = np.where(late, 0.3, cm2 + (0.0 - cm2) * settle)
    ripple = 0.004 * np.sin(2 * math.pi * time / PERIOD)
    write(folder, "filter_startup.txt", {"time": time, "ph1": clock(time),
                                          "v1p": common1 + 0.1 + ripple, "v1n": common1 - 0.1 + ripple,
                                          "outp": common2 - 0.2, "outn": common2 + 0.2})


def test_startup_first_ota_worse(tmp_path, capsys):
    startup_record(tmp_path, 1.53, 1.49)
    code, values, _ = run("filter_startup", tmp_path, capsys)
    assert code == 0
    assert values["vocm1_v"] == pytest.approx(1.53, abs=1e-4)
    assert values["vocm2_v"] == pytest.approx(1.49, abs=1e-4)
    assert values["vocm_v"] == pytest.approx(1.53, abs=1e-4)


def test_startup_second_ota_worse(tmp_path, capsys):
    startup_record(tmp_path, 1.51, 1.47)
    code, values, _ = run("filter_startup", tmp_path, capsys)
    assert code == 0
    assert values["vocm_v"] == pytest.approx(1.47, abs=1e-4)


def test_startup_record_ending_before_the_reading_fails(tmp_path, capsys):
    startup_record(tmp_path, 1.5, 1.5, stop=figures.STARTUP_TIME - 0.2e-6)
    assert "before" in expect_failure("filter_startup", tmp_path, capsys)


# OTA OFFSET
@pytest.mark.parametrize("offset", [1.7e-3, -2.3e-3])
def test_offset_sign(tmp_path, capsys, offset):
    time = time_grid(14e-6)
    drift = np.where(time < 6e-6, 0.02, 0.0)
    difference = np.where(in_ph1(time), offset + drift, -5e-3)
    write(tmp_path, "ota_offset.txt", {"time": time, "clk": clock(time),
                                        "outp": 1.5 + difference / 2, "outn": 1.5 - difference / 2})
    code, values, _ = run("ota_offset", tmp_path, capsys)
    assert code == 0
    assert values["vos_mv"] == pytest.approx(offset * 1e3, abs=0.01)


def test_offset_from_ngspice(tmp_path, capsys):
    deck = (ROOT / "tests/cases/figures_offset.spice").read_text()
    (tmp_path / "deck.spice").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    code, values, _ = run("ota_offset", tmp_path, capsys)
    assert code == 0
    assert values["vos_mv"] == pytest.approx(1.0, abs=0.01)


# INTEGRATOR SETTLING
TAU = 20e-9
TAIL = 1.5e-3
TAIL_TAU = 2e-6
START = 5e-6 + PH1_RISE + EDGE / 2
LONG = 1.2e-6
STATE_DRIFT = 2e3  # V/s on xp and xn, so a reading 1 us off the pre-roll's end is 2 mV off


def settle_waveform(time, step=0.4, start=START):
    since = np.clip(time - start, 0, None)
    return -0.2 + step * (1 - np.exp(-since / TAU)) + TAIL * (1 - np.exp(-since / TAIL_TAU))


def settle_phase(time, long, start=START):
    phase = clock(time)
    if long:
        stretched = 3.3 * (np.clip((time - start + EDGE / 2) / EDGE, 0, 1)
                           - np.clip((time - start - LONG + EDGE / 2) / EDGE, 0, 1))
        phase = np.where(time > start - 100e-9, stretched, phase)
    return phase


def settle_record(folder, step=0.4, drift=0.0, long=True, start=START):
    time = np.arange(0, start + 1.5e-6, 0.5e-9)
    for name, stretched in (("settle_normal.txt", False), ("settle_long.txt", long)):
        output = settle_waveform(time, step, start)
        if not stretched:
            output = output + drift * (time > start + 100e-9)
            output[time > start + 240e-9] = 0.3
        columns = {"time": time, "phase": settle_phase(time, stretched, start),
                   "outp": 1.5 + output / 2, "outn": 1.5 - output / 2}
        if not stretched:
            moving = STATE_DRIFT * (time - figures.SETTLE_PREROLL_TIME)
            columns.update(xp=STATE["xp"] + moving, xn=STATE["xn"] + moving)
        write(folder, name, columns)


def settle_answer(step=0.4):
    final = settle_waveform(np.array([START + LONG - 1e-9]), step)[0]
    low, high = START, START + LONG
    for _ in range(80):
        middle = 0.5 * (low + high)
        if abs(settle_waveform(np.array([middle]), step)[0] - final) > figures.SETTLE_BAND:
            low = middle
        else:
            high = middle
    return 1e9 * (low - START), final


def test_settle_known_answer(tmp_path, capsys):
    settle_record(tmp_path)
    expected, final = settle_answer()
    code, values, _ = run("settle", tmp_path, capsys)
    assert code == 0
    assert values["settle_ns"] == pytest.approx(expected, abs=0.3)
    assert values["final_mv"] == pytest.approx(final * 1e3, abs=0.01)
    assert values["step_mv"] == pytest.approx(400 + TAIL * 1e3 * (1 - math.exp(-LONG / TAIL_TAU)), abs=0.1)
    end_of_phase = settle_waveform(np.array([START + 239e-9]))[0]
    assert abs(end_of_phase - final) > figures.SETTLE_BAND
    assert expected > 200


def test_settle_downward_step(tmp_path, capsys):
    settle_record(tmp_path, step=-0.4)
    expected, _ = settle_answer(step=-0.4)
    code, values, _ = run("settle", tmp_path, capsys)
    assert code == 0
    assert values["settle_ns"] == pytest.approx(expected, abs=0.3)
    assert values["step_mv"] < -390


def test_settle_reads_the_state_at_its_own_preroll_end(tmp_path, capsys):
    settle_record(tmp_path)
    code, values, _ = run("settle", tmp_path, capsys)
    assert code == 0
    assert values["preroll_xcm_mv"] == pytest.approx(12.0, abs=1e-3)
    assert values["preroll_ocm_mv"] == pytest.approx(0.0, abs=1e-6)


def test_settle_wrong_step_fails(tmp_path, capsys):
    settle_record(tmp_path, step=0.2)
    assert "step" in expect_failure("settle", tmp_path, capsys)


def test_settle_runs_apart_fails(tmp_path, capsys):
    settle_record(tmp_path, drift=5e-3)
    assert "leaves" in expect_failure("settle", tmp_path, capsys)


def test_settle_without_stretch_fails(tmp_path, capsys):
    settle_record(tmp_path, long=False)
    assert "stretched" in expect_failure("settle", tmp_path, capsys)


def test_settle_step_inside_the_preroll_fails(tmp_path, capsys):
    settle_record(tmp_path, start=START - 1e-6)
    assert "pre-roll" in expect_failure("settle", tmp_path, capsys)


# MISSING AND GARBLED INPUT
def test_missing_file_fails(tmp_path, capsys):
    for bench in figures.BENCHES:
        assert "missing" in expect_failure(bench, tmp_path, capsys)


def test_missing_column_fails(tmp_path, capsys):
    time = time_grid(14e-6)
    write(tmp_path, "ota_offset.txt", {"time": time, "ph1": clock(time), "outp": 1.5 + 0 * time})
    assert "outn" in expect_failure("ota_offset", tmp_path, capsys)


def test_nan_fails(tmp_path, capsys):
    time = time_grid(14e-6)
    outn = 1.5 + 0 * time
    outn[5000] = np.nan
    write(tmp_path, "ota_offset.txt", {"time": time, "ph1": clock(time), "outp": 1.5 + 0 * time, "outn": outn})
    assert "NaN" in expect_failure("ota_offset", tmp_path, capsys)


def flat_offset_record(folder, stop):
    time = time_grid(stop)
    write(folder, "ota_offset.txt", {"time": time, "ph1": clock(time), "outp": 1.5 + 0 * time,
                                      "outn": 1.5 + 0 * time})


def test_too_few_samples_fails(tmp_path, capsys):
    flat_offset_record(tmp_path, 2e-6)
    expect_failure("ota_offset", tmp_path, capsys)


def test_garbled_text_fails(tmp_path, capsys):
    (tmp_path / "ota_offset.txt").write_text(" time ph1 outp outn\n 0 0 1.5 1.5\n 1e-9 garbage 1.5\n")
    expect_failure("ota_offset", tmp_path, capsys)


def test_stuck_clock_fails(tmp_path, capsys):
    time = time_grid(14e-6)
    write(tmp_path, "ota_offset.txt", {"time": time, "ph1": 3.3 + 0 * time, "outp": 1.5 + 0 * time,
                                        "outn": 1.5 + 0 * time})
    assert "toggle" in expect_failure("ota_offset", tmp_path, capsys)


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["ota_offset"]) != 0


# PRE-ROLL STATE
def test_preroll_known_answer(tmp_path, capsys):
    dc_record(tmp_path)
    code, values, _ = run("filter_dc", tmp_path, capsys)
    assert code == 0
    assert values["preroll_xcm1_mv"] == pytest.approx(10.0, abs=1e-6)
    assert values["preroll_xcm2_mv"] == pytest.approx(-10.0, abs=1e-6)
    assert values["preroll_ocm1_mv"] == pytest.approx(7.0, abs=1e-6)
    assert values["preroll_ocm2_mv"] == pytest.approx(1e3 * (HELD - 1.5), abs=1e-6)


def test_preroll_reads_its_own_ota(tmp_path, capsys):
    time = time_grid(14e-6)
    difference = np.where(in_ph1(time), 1e-3, -5e-3)
    write(tmp_path, "ota_offset.txt", {"time": time, "ph1": clock(time), "outp": 1.512 + difference / 2,
                                        "outn": 1.512 - difference / 2})
    code, values, _ = run("ota_offset", tmp_path, capsys)
    assert code == 0
    assert values["preroll_xcm_mv"] == pytest.approx(12.0, abs=1e-6)
    assert values["preroll_ocm_mv"] == pytest.approx(12.0, abs=1e-6)
    assert values["ocm_mv"] == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("level", [1.48, 1.523])
def test_offset_common_mode(tmp_path, capsys, level):
    time = time_grid(14e-6)
    common = np.where(in_ph1(time), level, 1.2)
    write(tmp_path, "ota_offset.txt", {"time": time, "ph1": clock(time), "outp": common + 1e-3, "outn": common})
    code, values, _ = run("ota_offset", tmp_path, capsys)
    assert code == 0
    assert values["ocm_mv"] == pytest.approx(1e3 * (level + 0.5e-3 - 1.5), abs=1e-6)
    assert values["vos_mv"] == pytest.approx(1.0, abs=1e-6)


def test_preroll_missing_column_fails(tmp_path, capsys):
    dc_record(tmp_path)
    table = (tmp_path / "filter_dc.txt").read_text().splitlines()
    names = table[0].split()
    keep = [index for index, name in enumerate(names) if name != "x2n"]
    rows = [" ".join(line.split()[index] for index in keep) for line in table]
    (tmp_path / "filter_dc.txt").write_text("\n".join(rows) + "\n")
    assert "x2n" in expect_failure("filter_dc", tmp_path, capsys)


def test_preroll_record_too_short_fails(tmp_path, capsys):
    flat_offset_record(tmp_path, 5.5e-6)
    assert "pre-roll" in expect_failure("ota_offset", tmp_path, capsys)


# SWITCH ON-RESISTANCE
def ron_record(folder, resistance, start=0.9, stop=2.1):
    level = np.linspace(start, stop, 121)
    drop = 1e-3 + 0 * level
    write(folder, "tg_ron.txt", {"v-sweep": level, "drop": drop, "current": -drop / resistance(level)})


@pytest.mark.parametrize("rising", [True, False])
def test_ron_known_answer_both_orders(tmp_path, capsys, rising):
    if rising:
        ron_record(tmp_path, lambda v: 400 + 500 * (v - 0.9))
    else:
        ron_record(tmp_path, lambda v: 1000 - 500 * (v - 0.9))
    code, values, _ = run("tg_ron", tmp_path, capsys)
    assert code == 0
    assert values["ron_max_ohm"] == pytest.approx(1000, rel=1e-6)
    assert values["ron_min_ohm"] == pytest.approx(400, rel=1e-6)


def test_ron_peak_in_the_middle(tmp_path, capsys):
    ron_record(tmp_path, lambda v: 700 + 200 * np.exp(-((v - 1.6) / 0.1) ** 2))
    code, values, _ = run("tg_ron", tmp_path, capsys)
    assert code == 0
    assert values["ron_max_ohm"] == pytest.approx(900, rel=1e-3)
    assert values["ron_min_ohm"] == pytest.approx(700, rel=1e-3)


def test_ron_short_sweep_fails(tmp_path, capsys):
    ron_record(tmp_path, lambda v: 500 + 0 * v, stop=1.8)
    expect_failure("tg_ron", tmp_path, capsys)


def test_ron_garbled_fails(tmp_path, capsys):
    (tmp_path / "tg_ron.txt").write_text(" v-sweep drop current\n 0.9 1e-3 oops\n")
    expect_failure("tg_ron", tmp_path, capsys)
