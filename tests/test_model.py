import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import capcount  # noqa: E402
import figures  # noqa: E402
import model_run  # noqa: E402
from model_run import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model"
PERIOD = figures.PERIOD
SAMPLE_OFFSET = 2.5e-9  # where the model's samples sit in each period


def case_text(name):
    """A parameter case, with the trim parameters that every case shares."""
    return (CASES / f"model_params_{name}.svh").read_text() + (CASES / "model_params_trim.svh").read_text()


def case_parameters(name):
    found = re.findall(r"^localparam (int|real) (\w+) = ([^;]+);$", case_text(name), flags=re.MULTILINE)
    return {key: int(value) if kind == "int" else float(value) for kind, key, value in found}


NOMINAL = case_parameters("nominal")


# SYNTHETIC RECORDS
def sample_times(stop):
    return np.arange(0, stop, PERIOD) + SAMPLE_OFFSET


def write_record(path, columns, header=None):
    names = header or list(columns)
    data = np.column_stack([columns[key] for key in columns])
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def sine_record(gain=0.5, phase=-0.7, offset=0.02, frequency=figures.SINE_FREQUENCY):
    time = sample_times(max(model_run.SINE_STOP, model_run.SINE_START + 5.02 / frequency))
    angle = 2 * math.pi * frequency * (time - model_run.SINE_START)
    vin = np.where(time >= model_run.SINE_START, model_run.SINE_AMPLITUDE * np.sin(angle), 0.0)
    vo = np.where(time >= model_run.SINE_START, gain * model_run.SINE_AMPLITUDE * np.sin(angle + phase), 0.0)
    # a start transient inside the discarded periods, which the fit must not see
    early = (time >= model_run.SINE_START) & (time < model_run.SINE_START + 1.5 / frequency)
    vo = vo + offset + np.where(early, 0.3, 0.0)
    return {"time": time, "vin": vin, "vo": vo}


def harmonic_record(harmonics, frequency=model_run.THD_FREQUENCY, start=model_run.THD_START, column="vo"):
    time = sample_times(model_run.THD_STOP)
    angle = 2 * math.pi * frequency * (time - start)
    clean = 0.2 * np.sin(angle)
    distorted = clean + sum(0.2 * size * np.sin(order * angle + 0.3 * order) for order, size in harmonics.items())
    record = {"time": time, "vin": clean, "vo": clean}
    record[column] = distorted
    return record


def analysis_start():
    return model_run.THD_START + model_run.THD_SKIP_PERIODS / model_run.THD_FREQUENCY


def thd(record):
    return model_run.model_thd(record)


def window(record, periods=2, frequency=model_run.THD_FREQUENCY):
    count = round(periods / (frequency * PERIOD))
    chosen = record["time"] >= analysis_start()
    return record["time"][chosen][:count], record["vo"][chosen][:count]


# THD MEASUREMENT
def test_pure_sine_is_below_minus_one_hundred_db():
    assert thd(harmonic_record({})) < -100
    assert model_run.thd_db(*window(harmonic_record({})), model_run.THD_FREQUENCY) < -100


def test_one_percent_third_harmonic_is_minus_forty_db():
    assert thd(harmonic_record({3: 0.01})) == pytest.approx(-40.0, abs=0.1)
    assert thd(harmonic_record({3: -0.01})) == pytest.approx(-40.0, abs=0.1)
    assert model_run.thd_db(*window(harmonic_record({3: 0.01})), model_run.THD_FREQUENCY) == pytest.approx(-40, abs=0.1)


def test_two_percent_third_harmonic_is_six_db_more():
    assert thd(harmonic_record({3: 0.02})) == pytest.approx(-33.98, abs=0.1)


def test_harmonic_powers_add():
    assert thd(harmonic_record({2: 0.01, 3: 0.01})) == pytest.approx(-36.99, abs=0.1)


def test_harmonic_next_to_half_the_clock_counts():
    assert thd(harmonic_record({99: 0.01})) == pytest.approx(-40.0, abs=0.1)


def test_thd_with_fundamental_and_harmonic_swapped_is_plus_forty_db():
    record = harmonic_record({3: 0.01})
    angle = 2 * math.pi * model_run.THD_FREQUENCY * (record["time"] - model_run.THD_START)
    record["vo"] = 0.002 * np.sin(angle) + 0.2 * np.sin(3 * angle)
    assert thd(record) == pytest.approx(40.0, abs=0.1)


def test_thd_reads_the_output_only():
    assert thd(harmonic_record({3: 0.01}, column="vin")) < -100


def test_thd_ignores_what_comes_before_its_start():
    record = harmonic_record({3: 0.01})
    record["vo"] = np.where(record["time"] < analysis_start(), 0.5, record["vo"])
    assert thd(record) == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("extra", [1, -1, 100])
def test_thd_of_a_record_that_is_not_whole_periods_fails(extra):
    record = harmonic_record({3: 0.01})
    chosen = record["time"] >= analysis_start()
    count = 400 + extra
    with pytest.raises(ModelError, match="not a whole number"):
        model_run.thd_db(record["time"][chosen][:count], record["vo"][chosen][:count], model_run.THD_FREQUENCY)


def test_thd_window_needs_enough_samples():
    record = harmonic_record({3: 0.01})
    short = {key: values[record["time"] < analysis_start() + 4.5 / model_run.THD_FREQUENCY]
             for key, values in record.items()}
    with pytest.raises(ModelError, match="needed for 5 periods"):
        thd(short)


def test_thd_needs_evenly_spaced_samples():
    record = harmonic_record({3: 0.01})
    record["time"] = record["time"].copy()
    record["time"][400] += 1e-9
    with pytest.raises(ModelError, match="one clock period apart"):
        thd(record)


def test_thd_needs_a_frequency_that_divides_the_clock():
    record = harmonic_record({})
    time, values = window(record, periods=3, frequency=30e3)
    with pytest.raises(ModelError, match="whole fraction"):
        model_run.thd_db(time, values, 30e3)


# TRANSISTOR THD RECORD
def transistor_record(path, third=0.01, stop=240.4e-6, start=10e-6, periods=2, tstart=40e-6):
    """filter_thd's columns at 20 points a clock period, ph1 falling 10 ns after clk falls."""
    time = np.arange(0, stop, PERIOD / 20)
    clock = np.where(((time - 100e-9) % PERIOD) < 0.48 * PERIOD, 3.3, 0.0)
    ph1 = np.where(((time - 110e-9) % PERIOD) < 0.46 * PERIOD, 3.3, 0.0)
    angle = 2 * math.pi * 10e3 * (time - start)
    drive = np.where(time >= start, 0.1 * np.sin(angle), 0.0)
    output = np.where(time >= start, 0.2 * np.sin(angle - 0.1) + 0.2 * third * np.sin(3 * angle), 0.0)
    write_record(path / "filter_thd.txt", {"time": time, "ph1": ph1, "inp": 1.5 + drive, "inn": 1.5 - drive,
                                           "outp": 1.5 + output / 2, "outn": 1.5 - output / 2,
                                           "v1p": 1.5 - 0.6875 * output, "v1n": 1.5 + 0.6875 * output,
                                           "clk": clock})
    (path / "filter_thd.par").write_text(f"tstart = {tstart!r}\nfrequency = 10e3\nperiods = {periods}\n")
    return path


def test_filter_thd_known_answer(tmp_path):
    found = model_run.filter_thd(transistor_record(tmp_path))
    assert found["thd_db"] == pytest.approx(-40.0, abs=0.1)
    assert found["source_thd_db"] < -100
    assert found["output_peak_mv"] == pytest.approx(200, rel=0.01)
    assert found["ota1_peak_mv"] == pytest.approx(275, rel=0.02)


def test_filter_thd_pure_sine(tmp_path):
    assert model_run.filter_thd(transistor_record(tmp_path, third=0.0))["thd_db"] < -100


def test_filter_thd_record_too_short_fails(tmp_path):
    with pytest.raises(ModelError, match="needed for 2 periods"):
        model_run.filter_thd(transistor_record(tmp_path, stop=200e-6))


def test_filter_thd_periods_not_whole_fails(tmp_path):
    with pytest.raises(ModelError, match="not a whole number of periods"):
        model_run.filter_thd(transistor_record(tmp_path, periods=1.5))


def test_filter_thd_missing_record_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model_run.filter_thd(tmp_path)


def test_filter_thd_command(tmp_path, capsys):
    assert model_run.main(["filter_thd", "--dir", str(transistor_record(tmp_path))]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["thd_db"]) == pytest.approx(-40.0, abs=0.1)
    assert model_run.main(["filter_thd", "--dir", str(tmp_path / "none")]) == 1


# RECORDS
def test_missing_record_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model_run.read_record(tmp_path / "model_sine.txt")


def test_empty_record_fails(tmp_path):
    (tmp_path / "model_sine.txt").write_text("")
    with pytest.raises(ModelError, match="no data"):
        model_run.read_record(tmp_path / "model_sine.txt")


def test_header_only_record_fails(tmp_path):
    (tmp_path / "model_sine.txt").write_text("time vin vo\n")
    with pytest.raises(ModelError, match="no data"):
        model_run.read_record(tmp_path / "model_sine.txt")


@pytest.mark.parametrize("line, message", [("5.0e-07 0.1 x", "not numeric"), ("5.0e-07 0.1", "not numeric"),
                                           ("5.0e-07 0.1 nan", "NaN or infinite")])
def test_garbled_record_fails(tmp_path, line, message):
    path = write_record(tmp_path / "model_sine.txt", sine_record())
    lines = path.read_text().splitlines()
    lines[30] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match=message):
        model_run.read_record(path)


def test_record_without_an_output_column_fails(tmp_path):
    record = sine_record()
    path = write_record(tmp_path / "model_sine.txt", {"time": record["time"], "vin": record["vin"]})
    with pytest.raises(ModelError, match="no column vo"):
        model_run.read_record(path)


# PARAMETERS
@pytest.mark.parametrize("name", model_run.NAMES)
def test_each_missing_parameter_is_refused(name):
    parameters = {key: value for key, value in NOMINAL.items() if key != name}
    with pytest.raises(ValueError, match=f"missing parameters: {name}"):
        model_run.validate(parameters)


@pytest.mark.parametrize("name", model_run.NAMES)
def test_each_nan_parameter_is_refused(name):
    with pytest.raises(ValueError, match=f"{name} = nan is not a finite number"):
        model_run.validate({**NOMINAL, name: math.nan})


@pytest.mark.parametrize("name", ["TAU1", "TAU2"])
def test_negative_tau_is_refused(name):
    with pytest.raises(ValueError, match=f"{name} = -1.4e-08 must be positive"):
        model_run.validate({**NOMINAL, name: -14e-9})


@pytest.mark.parametrize("value", [6.5, 0, -6])
def test_unit_count_must_be_a_positive_whole_number(value):
    with pytest.raises(ValueError, match="K1_UNITS"):
        model_run.validate({**NOMINAL, "K1_UNITS": value})


@pytest.mark.parametrize("value", ["1e4", None, True, math.inf])
def test_a0_must_be_a_finite_number(value):
    with pytest.raises(ValueError, match="A0"):
        model_run.validate({**NOMINAL, "A0": value})


def test_unknown_parameter_is_refused():
    with pytest.raises(ValueError, match="unknown parameters: K2_UNITS"):
        model_run.validate({**NOMINAL, "K2_UNITS": 3})


def test_negative_offset_law_and_common_mode_are_kept():
    values = model_run.validate({**NOMINAL, "VOS2": -2e-3, "VOCM": -5e-3, "QUINTIC1": -0.01})
    assert values["VOS2"] == -2e-3 and values["VOCM"] == -5e-3 and values["QUINTIC1"] == -0.01
    assert isinstance(values["K1_UNITS"], int)


@pytest.mark.parametrize("ota", [1, 2])
def test_folding_law_is_refused(ota):
    # 1 + 3 c v^2 + 5 q v^4 crosses zero inside the span
    with pytest.raises(ValueError, match=f"law of OTA {ota} folds back"):
        model_run.validate({**NOMINAL, f"CUBIC{ota}": 0.1, f"QUINTIC{ota}": -10.0})


def test_slope_floor_known_answer():
    assert model_run.slope_floor(0.1, 0.0, 1.0) == pytest.approx(1.0)
    assert model_run.slope_floor(-0.1, 0.0, 1.0) == pytest.approx(0.7)
    # least at v^2 = 0.3 for cubic -1, quintic 1
    assert model_run.slope_floor(-1.0, 1.0, 1.0) == pytest.approx(1 - 0.9 + 0.45)


# TESTBENCH IN ICARUS AND VERILATOR
def copy_case(tmp_path, case, model=MODEL, changes=None):
    text = case_text(case)
    for name, value in (changes or {}).items():
        text, count = re.subn(rf"^localparam real {name} = [^;]+;$", f"localparam real {name} = {value!r};", text,
                              flags=re.MULTILINE)
        assert count == 1, name
    (tmp_path / "params.svh").write_text(text)
    return [str(model / "fossa.sv"), str(model / "fossa_tb.sv")]


def icarus_testbench(tmp_path, case, model=MODEL, changes=None):
    sources = copy_case(tmp_path, case, model, changes)
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-I", str(model), "-o", str(tmp_path / "tb.vvp"),
                    *sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_testbench_passes_the_nominal_case(tmp_path):
    code, text = icarus_testbench(tmp_path, "nominal")
    assert code == 0, text
    assert [line for line in text.splitlines() if line.startswith("PASS")] == [text.splitlines()[0]]
    assert text.splitlines()[1].startswith("fossa_tb: trim codes 45 and -21 move the output by")
    assert "FATAL" not in text


def patched_model(tmp_path, name):
    shutil.copytree(MODEL, tmp_path / "model")
    patch = (CASES / name).read_text()
    subprocess.run(["patch", "-p1", "-d", str(tmp_path)], input=patch, check=True, capture_output=True, text=True)
    return tmp_path / "model"


@pytest.mark.parametrize("name, message", [("model_trim_sign.patch", "trim sign: code 45"),
                                           ("model_trim_double.patch", "trim shift: code 45"),
                                           ("model_trim_unloaded.patch", "trim shift: code 45")])
def test_testbench_stops_on_a_wrong_trim(tmp_path, name, message):
    code, text = icarus_testbench(tmp_path, "nominal", patched_model(tmp_path, name))
    assert code != 0
    assert "FATAL" in text and message in text
    assert "PASS" not in text


def test_testbench_stops_on_a0_far_too_low(tmp_path):
    code, text = icarus_testbench(tmp_path, "lowgain")
    assert code != 0
    assert "FATAL" in text and "DC gain" in text
    assert "PASS" not in text


def test_testbench_stops_on_a_crossed_output(tmp_path):
    code, text = icarus_testbench(tmp_path, "nominal", patched_model(tmp_path, "model_swapped_sign.patch"))
    assert code != 0
    assert "FATAL" in text and "output sign" in text
    assert "PASS" not in text


def test_testbench_stops_on_a_folding_law(tmp_path):
    code, text = icarus_testbench(tmp_path, "nominal", changes={"CUBIC2": 0.1, "QUINTIC2": -10.0})
    assert code != 0
    assert "folds back" in text and "PASS" not in text


@pytest.mark.parametrize("name, value", [("TAU1", 100e-9), ("TAU2", 100e-9), ("SR1", 1e5), ("SR2", 1e5)])
def test_testbench_refuses_settling_that_swamps_the_gain_error(tmp_path, name, value):
    code, text = icarus_testbench(tmp_path, "nominal", changes={name: value})
    assert code != 0
    assert "settling leaves" in text
    assert "PASS" not in text


def test_verilator_builds_and_runs_the_testbench(tmp_path):
    sources = copy_case(tmp_path, "nominal")
    build = subprocess.run(["verilator", "--binary", "-Wall", "-j", "2", "-I" + str(tmp_path), "-I" + str(MODEL), "--Mdir",
                            str(tmp_path / "obj"), "--top-module", "fossa_tb", *sources],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    assert "%Warning" not in build.stdout + build.stderr
    result = subprocess.run([str(tmp_path / "obj" / "Vfossa_tb")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("PASS fossa_tb")


# RUNNER
def test_runner_matches_the_ideal_response(tmp_path):
    results = model_run.run(tmp_path, NOMINAL)
    units = {name: NOMINAL[f"{name}_UNITS"] for name in ("CA", "CB", "K1", "K4", "K5", "K6")}
    ideal = capcount.response_db(capcount.coefficients(units), figures.SINE_FREQUENCY)
    assert results["gain_100k_db"] == pytest.approx(ideal, abs=0.02)
    assert -200 < results["thd_db"] < -60
    # the full codes lie 2.5% apart, so a step read from one of them alone would show
    step = (NOMINAL["TRIM_VPOS"] - NOMINAL["TRIM_VNEG"]) / 126 * NOMINAL["KT_UNITS"] / NOMINAL["K6_UNITS"]
    assert results["trim_step_mv"] == pytest.approx(1e3 * step * (1 - steady_loss(NOMINAL)), rel=2e-3)
    assert (tmp_path / "params.svh").read_text().startswith("// Written by benches/model_run.py")


def dc_output(tmp_path, changes, trim=0):
    folder = tmp_path / "_".join([f"{name}{value:g}" for name, value in changes.items()] + [f"trim{trim}"])
    folder.mkdir()
    (folder / "params.svh").write_text(model_run.header_text(model_run.validate({**NOMINAL, **changes})))
    path = model_run.record_sine(model_run.compile_record(folder), folder, "dc", 10e3, 0.0, 10e-6, 40e-6, trim=trim)
    record = model_run.read_record(path)
    return float(np.mean(record["vo"][record["time"] > 30e-6]))


@pytest.mark.parametrize("vos", [1e-3, -0.5e-3])
def test_output_offset_follows_the_first_ota_offset(tmp_path, vos):
    # (K1 + K6 + KT) / K6 VOS1, while OTA 2's offset is absorbed by the first integrator
    gain = (NOMINAL["K1_UNITS"] + NOMINAL["K6_UNITS"] + NOMINAL["KT_UNITS"]) / NOMINAL["K6_UNITS"]
    assert gain == pytest.approx(13 / 6)
    assert dc_output(tmp_path, {"VOS1": vos, "VOS2": 0.0, "TRIM_V0": 0.0}) == pytest.approx(gain * vos, rel=1e-3)
    assert abs(dc_output(tmp_path, {"VOS1": 0.0, "VOS2": vos, "TRIM_V0": 0.0})) < 1e-3 * abs(vos)


# TRIM
def steady_loss(parameters, period=PERIOD):
    """Fraction of the tap side's voltage that the trim unit misses, from the charge balance of one period.

    Written out again here, apart from the model: x is the hold capacitor's error before each ph1 rise."""
    hold, share, resistance = parameters["TRIM_HOLD"], parameters["TRIM_SHARE"], parameters["TRIM_R_TAP"]
    attached = period / 2 - parameters["T_GAP"]
    sampled, detached = attached - parameters["T_LEAD"], period - attached
    kept = hold / (hold + share)
    attached_tau, detached_tau = resistance * (hold + share), resistance * hold
    # x = (kept (1 + x) - 1) exp(-attached / attached_tau) exp(-detached / detached_tau), for a source of 1
    cycle = math.exp(-attached / attached_tau - detached / detached_tau)
    x = (kept - 1) * cycle / (1 - kept * cycle)
    return -(kept * (1 + x) - 1) * math.exp(-sampled / attached_tau)


def trim_voltage(parameters, code):
    full = parameters["TRIM_VNEG"] if code < 0 else parameters["TRIM_VPOS"]
    return parameters["TRIM_V0"] + (full - parameters["TRIM_V0"]) * abs(code) / 63


def test_steady_loss_known_answers():
    # a source that recovers at once loses nothing, one that never recovers is drained to nothing
    assert steady_loss({**NOMINAL, "TRIM_R_TAP": 1e3}) < 1e-12
    assert steady_loss({**NOMINAL, "TRIM_R_TAP": 1e15}) == pytest.approx(1.0, abs=1e-6)
    # by hand for the nominal case: kept 0.862944, cycle 0.21985, error before the rise -0.037187, sample error
    # -0.169147 decaying by 0.51002 until the ph1e fall
    assert steady_loss(NOMINAL) == pytest.approx(0.08627, abs=1e-5)


@pytest.mark.parametrize("code", [37, -52, 63, -63])
def test_trimmed_output_follows_the_sampled_trim_voltage(tmp_path, code):
    shift = dc_output(tmp_path, {}, trim=code) - dc_output(tmp_path, {}, trim=0)
    base = trim_voltage(NOMINAL, 0) * (1 - steady_loss(NOMINAL)) * NOMINAL["KT_UNITS"] / NOMINAL["K6_UNITS"]
    expected = trim_voltage(NOMINAL, code) * (1 - steady_loss(NOMINAL)) * NOMINAL["KT_UNITS"] / NOMINAL["K6_UNITS"]
    assert shift == pytest.approx(expected - base, rel=2e-3)
    assert (shift > 0) == (code > 0)


def test_trim_unit_without_a_share_samples_the_whole_voltage(tmp_path):
    changes = {"TRIM_SHARE": 1e-18}
    shift = dc_output(tmp_path, changes, trim=63) - dc_output(tmp_path, changes, trim=-63)
    ideal = (NOMINAL["TRIM_VPOS"] - NOMINAL["TRIM_VNEG"]) * NOMINAL["KT_UNITS"] / NOMINAL["K6_UNITS"]
    assert shift == pytest.approx(ideal, rel=1e-3)


@pytest.mark.parametrize("code", [64, -64])
def test_record_refuses_a_code_out_of_range(tmp_path, code):
    (tmp_path / "params.svh").write_text(model_run.header_text(model_run.validate(NOMINAL)))
    with pytest.raises(ModelError, match="outside -63..63"):
        model_run.record_sine(model_run.compile_record(tmp_path), tmp_path, "dc", 10e3, 0.0, 0.0, 2e-6, trim=code)


def test_settled_output_and_step():
    time = sample_times(50e-6)
    record = {"time": time, "vo": 0.02 + 0 * time}
    assert model_run.settled_output(record) == pytest.approx(0.02)
    assert model_run.trim_step_mv({63: 0.025, -63: -0.0254}) == pytest.approx(1e3 * 0.0504 / 126)
    record["vo"] = 0.02 + 1e-4 * (time > 45e-6)
    with pytest.raises(ModelError, match="still moves"):
        model_run.settled_output(record)
    with pytest.raises(ModelError, match="only 0 samples"):
        model_run.settled_output({"time": time[time < 30e-6], "vo": record["vo"][time < 30e-6]})


def test_third_harmonic_follows_the_cubic_term(tmp_path):
    # far above the nominal law, so that the third harmonic is the cubic term's alone
    readings = []
    for cubic in (20.0, 40.0):
        changes = {"CUBIC1": cubic, "QUINTIC1": 0.0, "CUBIC2": cubic, "QUINTIC2": 0.0, "A0": 1e3}
        readings.append(model_run.run(tmp_path / f"cubic{cubic:g}", {**NOMINAL, **changes})["thd_db"])
    assert readings[1] - readings[0] == pytest.approx(6.02, abs=0.2)
    assert readings[0] > -100


def test_runner_stops_on_a_model_fatal(tmp_path):
    with pytest.raises(ModelError, match="T_LEAD"):
        model_run.run(tmp_path, {**NOMINAL, "T_LEAD": 5e-9, "T_PHASE": 4e-9})


def test_runner_stops_when_the_model_does_not_compile(tmp_path):
    broken = tmp_path / "model"
    shutil.copytree(MODEL, broken)
    text = (broken / "fossa.sv").read_text()
    (broken / "fossa.sv").write_text(text.replace("endmodule", "", 1))
    with pytest.raises(ModelError, match="iverilog failed"):
        model_run.run(tmp_path / "run", NOMINAL, model=broken)
