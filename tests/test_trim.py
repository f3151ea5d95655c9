import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
# headers that signoff wrote for this kit at tt, nominal and sample 1
FIXTURES = ROOT / "tests" / "fixtures"
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

STEP = 0.4e-3
MV = 1e-3


def line(offset, step=STEP, codes=range(-63, 64)):
    return {code: offset + code * step for code in codes}


# SIGN AND MAGNITUDE
def test_levels_sign_and_magnitude():
    assert trim.code_levels(5) == {"trim6": 0, "trim5": 0, "trim4": 0, "trim3": 0, "trim2": 1, "trim1": 0, "trim0": 1}
    assert trim.code_levels(-5) == {**trim.code_levels(5), "trim6": 1}
    assert trim.code_levels(-63) == {pin: 1 for pin in trim.PINS}
    assert trim.code_levels(32) == {**{pin: 0 for pin in trim.PINS}, "trim5": 1}


def test_zero_has_its_sign_bit_low():
    assert trim.code_levels(0) == {pin: 0 for pin in trim.PINS}
    assert trim.code_levels(-0.0) == {pin: 0 for pin in trim.PINS}


@pytest.mark.parametrize("code", [64, -64, 2.5, "7", True, None])
def test_bad_codes_fail(code):
    with pytest.raises(trim.TrimError):
        trim.code_levels(code)


@pytest.mark.parametrize("text", ["", "x", "3.5", "nan", "99"])
def test_garbled_code_text_fails(text):
    with pytest.raises(trim.TrimError):
        trim.parse_code(text)


# CODE FROM THE MEASURED STEP
@pytest.mark.parametrize("offset, code", [(2.0 * MV, -5), (-2.0 * MV, 5), (2.1 * MV, -5), (-2.3 * MV, 6)])
def test_code_cancels_offset_of_either_sign(offset, code):
    step, found = trim.trim_code(offset, 25.2 * MV, -25.2 * MV)
    assert step == pytest.approx(STEP, rel=1e-12)
    assert found == code


def test_step_is_over_the_whole_span():
    step, code = trim.trim_code(4.0 * MV, 25.2 * MV + 1 * MV, -25.2 * MV + 1 * MV)
    assert step == pytest.approx(STEP, rel=1e-12)
    assert code == -10


@pytest.mark.parametrize("offset, code", [(30 * MV, -63), (-30 * MV, 63), (25.0 * MV, -63), (-24.9 * MV, 62)])
def test_code_clamps_at_full_scale(offset, code):
    assert trim.trim_code(offset, 25.2 * MV, -25.2 * MV)[1] == code


@pytest.mark.parametrize("offset", [0.1 * MV, -0.1 * MV, 0.0, -0.0])
def test_small_offsets_give_plus_zero(offset):
    _, code = trim.trim_code(offset, 25.2 * MV, -25.2 * MV)
    assert code == 0 and str(code) == "0"
    assert trim.code_levels(code)["trim6"] == 0


def test_halves_round_away_from_zero():
    assert trim.trim_code(-0.2 * MV, 25.2 * MV, -25.2 * MV)[1] == 1
    assert trim.trim_code(0.2 * MV, 25.2 * MV, -25.2 * MV)[1] == -1


def test_no_step_programs_zero():
    assert trim.trim_code(3 * MV, -1 * MV, 1 * MV) == pytest.approx((-2 * MV / 126, 0))
    assert trim.trim_code(3 * MV, 1 * MV, 1 * MV)[1] == 0


@pytest.mark.parametrize("values", [(None, 1.0, -1.0), (0.0, math.nan, -1.0), (0.0, 1.0, "x")])
def test_missing_readings_fail(values):
    with pytest.raises(trim.TrimError):
        trim.trim_code(*values)


# BEST OF THE CODE AND ITS NEIGHBOURS
@pytest.mark.parametrize("readings, kept", [((0.1, -0.05, 0.3), 5), ((-0.05, 0.1, 0.3), 4), ((0.3, 0.1, -0.05), 6),
                                            ((0.3, -0.1, 0.05), 6)])
def test_best_of_three(readings, kept):
    values = {code: reading * MV for code, reading in zip((4, 5, 6), readings)}
    assert trim.kept_code(values, 5) == kept


def test_best_ignores_codes_beyond_the_neighbours():
    values = {0: 0.0, 4: 0.2 * MV, 5: 0.3 * MV, 6: 0.25 * MV}
    assert trim.kept_code(values, 5) == 4


def test_neighbours_stay_within_full_scale():
    assert trim.neighbours(63) == [63, 62]
    assert trim.neighbours(-63) == [-63, -62]
    assert trim.neighbours(0) == [0, 1, -1]


def test_best_needs_the_computed_code():
    with pytest.raises(trim.TrimError):
        trim.kept_code({4: 0.1, 6: 0.2}, 5)


# RANGE, DNL AND INL
def test_range_is_the_smaller_side():
    assert trim.full_scale_range(1 * MV, 25 * MV, -23 * MV) == pytest.approx(24 * MV)
    assert trim.full_scale_range(-1 * MV, 25 * MV, -23 * MV) == pytest.approx(22 * MV)


def test_straight_line_has_no_error():
    inl, dnl = trim.linearity(line(1 * MV, codes=(-63, 0, 63, 4, 5, 6)), STEP)
    assert inl == pytest.approx(0, abs=1e-9) and dnl == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_inl_and_dnl_keep_their_sign(sign):
    values = line(1 * MV, codes=(-63, 0, 63, 4, 5, 6))
    values[5] += sign * 0.1 * STEP
    values[6] += sign * 0.05 * STEP
    inl, dnl = trim.linearity(values, STEP)
    assert inl == pytest.approx(sign * 0.1, abs=1e-9)
    assert dnl == pytest.approx(sign * 0.1, abs=1e-9)


def test_dnl_largest_magnitude_in_both_orders():
    values = line(0.0, codes=(-63, 0, 63, 9, 10, 11))
    values[10] += 0.15 * STEP
    values[11] += 0.15 * STEP - 0.45 * STEP
    assert trim.linearity(values, STEP)[1] == pytest.approx(-0.45)
    values = line(0.0, codes=(-63, 0, 63, 9, 10, 11))
    values[10] += 0.45 * STEP
    values[11] += 0.45 * STEP - 0.15 * STEP
    assert trim.linearity(values, STEP)[1] == pytest.approx(0.45)


def test_dnl_across_zero():
    values = line(0.0, codes=(-63, 63, -1, 0, 1))
    values[1] += 0.3 * STEP
    assert trim.linearity(values, STEP) == pytest.approx((0.3, 0.3))


def test_full_scale_ends_shifted_alike_show_as_inl():
    values = line(0.0, codes=(-63, 0, 63, 4, 5, 6))
    values[63] += 0.08 * MV
    values[-63] += 0.08 * MV
    step, _ = trim.trim_code(values[0], values[63], values[-63])
    assert step == pytest.approx(STEP, rel=1e-12)
    assert trim.linearity(values, step) == pytest.approx((0.2, 0.0), abs=1e-9)


def test_linearity_needs_a_step_and_code_zero():
    with pytest.raises(trim.TrimError):
        trim.linearity(line(0.0, codes=(-63, 0, 63, 4, 5)), 0.0)
    with pytest.raises(trim.TrimError):
        trim.linearity(line(0.0, codes=(-63, 63, 4, 5)), STEP)
    with pytest.raises(trim.TrimError):
        trim.linearity(line(0.0, codes=(-63, 0, 63, 5)), STEP)


# THE PROCEDURE'S FIGURES
def test_figures_of_a_positive_offset():
    values = line(2.1 * MV, codes=(-63, 0, 63, -6, -5, -4))
    values[-5] += 0.02 * MV
    values[-4] += 0.03 * MV
    step, computed = trim.trim_code(values[0], values[63], values[-63])
    kept = trim.kept_code(values, computed)
    results = trim.procedure_figures(values, computed, kept, step)
    assert (computed, kept) == (-5, -5)
    assert results["offset0_mv"] == pytest.approx(2.1)
    assert results["step_mv"] == pytest.approx(0.4)
    assert results["range_mv"] == pytest.approx(25.2)
    assert results["residual_mv"] == pytest.approx(0.12)
    assert results["dnl"] == pytest.approx(0.05) and results["inl"] == pytest.approx(0.075)


def test_figures_of_a_dead_trim():
    values = {code: 3 * MV + 1e-9 * code for code in (-63, 0, 63, -62)}
    values[-62] += 2e-6
    step, computed = trim.trim_code(values[0], values[63], values[-63])
    results = trim.procedure_figures(values, computed, trim.kept_code(values, computed), step)
    assert results["range_mv"] == pytest.approx(0, abs=1e-4)
    assert results["residual_mv"] == pytest.approx(3, abs=1e-4)
    assert results["step_mv"] == pytest.approx(1e-6)
    assert results["computed_code"] == -63 and results["code"] == -63
    assert abs(results["dnl"]) > 1e3


def test_figures_without_a_step_leave_out_inl_and_dnl():
    values = {code: 3 * MV for code in (-63, 0, 63, 1, -1)}
    results = trim.procedure_figures(values, 0, 0, 0.0)
    assert "inl" not in results and "dnl" not in results
    assert results["step_mv"] == 0 and results["range_mv"] == 0


def test_figures_need_the_full_scale_readings():
    with pytest.raises(trim.TrimError):
        trim.procedure_figures({0: 0.0, 63: 1.0}, 0, 0, STEP)


# SETTLED VALUES
POLE = 0.8032 * np.exp(0.2199j)
A1, A2 = 2 * POLE.real, -abs(POLE) ** 2


def response(final, start, trim_final, trim_start, count, b1=0.0129, b2=0.0, trim_pole=0.4):
    """A second-order record driven by a trim voltage that settles with its own pole, and its final value."""
    trim_samples = trim_final + (trim_start - trim_final) * trim_pole ** np.arange(count)
    constant = final * (1 - A1 - A2) - (b1 + b2) * trim_final
    output = np.zeros(count)
    output[:2] = start
    for n in range(2, count):
        output[n] = constant + A1 * output[n - 1] + A2 * output[n - 2] + b1 * trim_samples[n - 1] \
            + b2 * trim_samples[n - 2]
    return output, trim_samples


@pytest.mark.parametrize("final", [3.1 * MV, -24.3 * MV])
def test_final_value_of_a_synthetic_record(final):
    output, trim_samples = response(final, 0.0, 0.0, 0.0, 10)
    values, poles, misfit = trim.settled_values([(output, trim_samples)])
    assert values[0] == pytest.approx(final, abs=1e-9)
    assert poles == pytest.approx((A1, A2), abs=1e-6)
    assert abs(output[-1] - final) > 0.05 * abs(final)


def test_shared_poles_over_windows_with_trim_transients():
    windows = [response(-0.03 * MV, 0.0, 0.0, -0.3 * MV, 8), response(24.3 * MV, 0.0, 145 * MV, 164 * MV, 8),
               response(-24.2 * MV, 0.0, -146 * MV, -164 * MV, 8)]
    values, _, _ = trim.settled_values(windows)
    assert values == pytest.approx([-0.03 * MV, 24.3 * MV, -24.2 * MV], abs=1e-9)


def test_held_poles_read_a_small_step():
    output, trim_samples = response(2.5 * MV, 2.1 * MV, 10 * MV, 8 * MV, 6)
    values, poles, _ = trim.settled_values([(output, trim_samples)], poles=(A1, A2))
    assert values[0] == pytest.approx(2.5 * MV, abs=1e-9)
    assert poles == (A1, A2)


def test_a_growing_record_fails():
    output = 1e-3 * 1.2 ** np.arange(10) * np.cos(0.3 * np.arange(10))
    with pytest.raises(trim.TrimError, match="decay"):
        trim.settled_values([(output, np.zeros(10))])


def test_a_record_off_the_recurrence_fails():
    output, trim_samples = response(3 * MV, 0.0, 0.0, 0.0, 12)
    output[7] += 50e-6
    with pytest.raises(trim.TrimError, match="misses"):
        trim.settled_values([(output, trim_samples)])


@pytest.mark.parametrize("window", [(np.zeros(3), np.zeros(3)), (np.zeros(6), np.zeros(5)),
                                    (np.array([0, 1, np.nan, 1, 1, 1.0]), np.zeros(6))])
def test_short_or_garbled_windows_fail(window):
    with pytest.raises(trim.TrimError):
        trim.settled_values([window])


def test_no_window_fails():
    with pytest.raises(trim.TrimError):
        trim.settled_values([])


# THE PROCEDURE ON A MODEL DIE
class ModelDie:
    """A linear trim with a term on the sign bit; every run rings with the filter's poles from its start."""
    ratio = 11 / 8

    def __init__(self, offset, step, sign_term=0.0):
        self.offset, self.step, self.sign_term = offset, step, sign_term
        self.codes = []

    def value(self, code):
        return self.offset + code * self.step + self.sign_term * (code < 0)

    def simulate(self, name, code, window, start=None):
        self.codes.append(code)
        skip, count = window
        begin = start["outp"] - start["outn"] if start else 0.0
        trim_level = 6 * (self.value(code) - self.offset)
        output, samples = response(self.value(code), begin, trim_level, 1.1 * trim_level, skip + count)
        output, samples = output[skip:], samples[skip:]
        state = {"outp": 1.5 + output[-1] / 2, "outn": 1.5 - output[-1] / 2,
                 "xdut.v1p": 1.5 - self.ratio * output[-1] / 2, "xdut.v1n": 1.5 + self.ratio * output[-1] / 2}
        return trim.Run(output, samples, -self.ratio * output, state, output[-2], -self.ratio * output[-2])


@pytest.mark.parametrize("offset, sign_term", [(2.1 * MV, 0.0), (2.1 * MV, 0.08 * MV), (-3.0 * MV, 0.0),
                                               (-3.0 * MV, 0.08 * MV), (30 * MV, 0.0), (-0.05 * MV, 0.0)])
def test_procedure_on_a_model_die(offset, sign_term):
    die = ModelDie(offset, 0.385 * MV, sign_term)
    values, computed, kept, step, _ = trim.run_procedure(die, workers=1)
    expected_step = (die.value(63) - die.value(-63)) / 126
    expected_code = max(-63, min(63, trim.nearest_whole(-offset / expected_step)))
    candidates = [code for code in (expected_code - 1, expected_code, expected_code + 1) if abs(code) <= 63]
    assert step == pytest.approx(expected_step, abs=1e-12)
    assert computed == expected_code
    assert sorted(die.codes[:3]) == [-63, 0, 63]
    assert sorted(die.codes[3:]) == sorted(set(candidates) - {-63, 0, 63})
    assert kept == min(candidates, key=lambda code: abs(die.value(code)))
    for code, value in values.items():
        assert value == pytest.approx(die.value(code), abs=1e-9)


def test_sign_term_shows_as_dnl_at_zero():
    die = ModelDie(-0.03 * MV, 0.385 * MV, 0.08 * MV)
    values, computed, kept, step, _ = trim.run_procedure(die, workers=1)
    results = trim.procedure_figures(values, computed, kept, step)
    assert (computed, kept) == (0, 0)
    step = 0.385 - 0.08 / 126
    assert results["step_mv"] == pytest.approx(step, abs=1e-9)
    assert results["dnl"] == pytest.approx((0.385 - 0.08) / step - 1, abs=1e-6)
    assert results["inl"] == pytest.approx((0.08 - 0.385 + step) / step, abs=1e-6)


# RECORDS OF THE REAL FILTER, with the final value of a longer run where one was made
def filter_record(name):
    path = CASES / f"trim_record_{name}.txt"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    final = None
    if lines[0].startswith("final_mv"):
        final = float(lines.pop(0).partition("=")[2]) * MV
    data = np.loadtxt(lines[1:])
    return data[:, 1], data[:, 2], final


def start_windows(die):
    records = [filter_record(f"{die}_{code}") for code in ("zero", "plus", "minus")]
    skip, count = trim.START_WINDOW
    values, poles, _ = trim.settled_values([(output[skip:skip + count], samples[skip:skip + count])
                                            for output, samples, _ in records])
    return records, values, poles


@pytest.mark.parametrize("die", ["nominal", "seed1"])
def test_start_windows_of_the_real_filter(die):
    """Code 0 and both full-scale codes from the fixture's start state at tt, read as the bench reads them."""
    records, values, poles = start_windows(die)
    finals = [(value, output, final) for value, (output, _, final) in zip(values, records) if final is not None]
    assert len(finals) >= 2
    for value, _, final in finals:
        assert value == pytest.approx(final, abs=5e-6)
    assert max(abs(output[sum(trim.START_WINDOW) - 1] - final) for _, output, final in finals) > 0.5e-3
    assert np.abs(np.roots([1, -poles[0], -poles[1]])) == pytest.approx([0.803, 0.803], abs=0.002)


def test_step_and_full_scale_inl_of_the_real_filter():
    """Within 0.1 uV and 0.01 step of the values that the longer runs give."""
    records, values, _ = start_windows("nominal")
    zero, plus, minus = (final for _, _, final in records)
    step, code = trim.trim_code(*values)
    assert step == pytest.approx((plus - minus) / 126, abs=0.1e-6)
    assert code == trim.trim_code(zero, plus, minus)[1] == 0
    inl = trim.linearity(dict(zip((0, 63, -63), values)) | {1: values[0] + step}, step)[0]
    assert inl == pytest.approx(((plus + minus) / 2 - zero) / step, abs=0.01)


def test_held_poles_read_a_small_transient():
    """Seed 1 at code 0 alone, with the poles of the nominal die."""
    _, _, poles = start_windows("nominal")
    output, samples, final = filter_record("seed1_zero")
    skip, count = trim.START_WINDOW
    values, _, _ = trim.settled_values([(output[skip:skip + count], samples[skip:skip + count])], poles=poles)
    assert values[0] == pytest.approx(final, abs=5e-6)


# DECK TEXT
FIXTURE_TEXT = """* SUPPLIES
vdd vdd 0 {vdd}
xdut inp inn outp outn clk iref vcm vdd vss vss vss vss vss vss vss vss fossa
xclp outp vss cap_cmim w=25.8u l=25.8u
"""


def test_trim_pins_sit_on_the_rails():
    nets = trim.trim_nets(5)
    assert nets == {"trim6": "vss", "trim5": "vss", "trim4": "vss", "trim3": "vss", "trim2": "vdd",
                    "trim1": "vss", "trim0": "vdd"}
    fixture = trim.fixture_lines(FIXTURE_TEXT, nets)
    assert fixture[2] == "xdut inp inn outp outn clk iref vcm vdd vss vss vss vss vss vdd vss vdd fossa"
    assert fixture[3] == FIXTURE_TEXT.splitlines()[3]


def test_negative_code_raises_the_sign_pin():
    fixture = trim.fixture_lines(FIXTURE_TEXT, trim.trim_nets(-1))
    assert fixture[2].split()[10:17] == ["vdd", "vss", "vss", "vss", "vss", "vss", "vdd"]


@pytest.mark.parametrize("text", [FIXTURE_TEXT.replace("xdut", "xfilter"), FIXTURE_TEXT + FIXTURE_TEXT.splitlines()[2],
                                  FIXTURE_TEXT.replace(" vss fossa", " fossa")])
def test_fixture_without_one_whole_fossa_fails(text):
    with pytest.raises(trim.TrimError):
        trim.fixture_lines(text, trim.trim_nets(0))


def test_run_stops_after_its_last_sample():
    assert trim.stop_time((2, 8)) == pytest.approx(4.9e-6)


def test_deck_of_a_code(tmp_path):
    text = trim.deck_text("code_m5", ["/h.spice", "/n.spice"], -5, (2, 8), {"outp": 1.52})
    lines = text.splitlines()
    assert lines[0].startswith("* FOSSA") and lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "xdut inp inn outp outn clk iref vcm vdd vss vdd vss vss vss vdd vss vdd fossa" in lines
    assert any("v(outp)=1.52" in line for line in lines)
    assert "tran 1n 4.9e-06 0 2n" in lines
    assert "rusage everything > code_m5_cpu.txt" in lines
    with pytest.raises(trim.TrimError):
        trim.deck_text("x", [], 0, (2, 3), {})


STATE_TEXT = """* STATE
.ic v(xdut.v1p)=1.5 v(xdut.v1n)=1.5 v(outp)=1.5 v(outn)=1.5
.ic v(xdut.xota1.pctl)={vdd-0.91} v(xdut.xota1.nctl)=0.79
"""


def test_start_state_takes_new_values():
    lines = trim.start_lines(STATE_TEXT, {"outp": 1.52, "xdut.xota1.pctl": 2.4})
    assert lines[1] == ".ic v(xdut.v1p)=1.5 v(xdut.v1n)=1.5 v(outp)=1.52 v(outn)=1.5"
    assert lines[2] == ".ic v(xdut.xota1.pctl)=2.4 v(xdut.xota1.nctl)=0.79"
    with pytest.raises(trim.TrimError):
        trim.start_lines(STATE_TEXT, {"xdut.vg9p": 1.5})


def test_carried_state_takes_out_the_ringing_and_follows_the_dc_ratio():
    state = {"outp": 1.511, "outn": 1.49, "xdut.v1p": 1.48, "xdut.v1n": 1.52, "xdut.xota1.nctl": 0.79}
    run = trim.Run(None, None, None, state, reference=0.021, first_reference=-0.04)
    moved = trim.carried_state(run, value=0.02, first_value=-0.03, target=0.025, ratio=11 / 8)
    assert moved["outp"] - moved["outn"] == pytest.approx(0.021 + 0.004)
    assert moved["outp"] + moved["outn"] == pytest.approx(3.001)
    assert moved["xdut.v1p"] - moved["xdut.v1n"] == pytest.approx(-0.04 + 0.01 - 11 / 8 * 0.005)
    assert moved["xdut.xota1.nctl"] == 0.79
    with pytest.raises(trim.TrimError):
        trim.moved_state({"outp": 1.5}, 0.01, 0.0)


def test_kicked_state_starts_apart_at_dc_balance():
    kicked = trim.kicked_state(11 / 8)
    assert kicked["outp"] - kicked["outn"] == pytest.approx(trim.KICK)
    assert kicked["xdut.v1p"] - kicked["xdut.v1n"] == pytest.approx(-11 / 8 * trim.KICK)


# RECORD OF A RUN
def synthetic_run(folder, per_period, held=0.7):
    """End-of-ph1 outputs that take one value a period, a wrong value in ph2."""
    time = np.arange(0, len(per_period) * trim.PERIOD - trim.STOP_LEAD, 1e-9)
    phase = np.mod(time, trim.PERIOD)
    ph1 = 3.3 * np.clip((phase - 100e-9) / 2e-9, 0, 1) * np.clip((352e-9 - phase) / 2e-9, 0, 1)
    output = per_period[np.floor(time / trim.PERIOD).astype(int)]
    valid = ph1 > 0.1
    columns = {"time": time, "xdut_ph1": ph1, "outp": np.where(valid, 1.5 + output / 2, held),
               "outn": np.where(valid, 1.5 - output / 2, 1.5), "xdut_trimp": 1.5 + 0 * time,
               "xdut_trimn": 1.5 - output * 6, "xdut_v1p": 1.5 + 0 * time, "xdut_v1n": 1.5 + 0 * time}
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    (folder / "run.txt").write_text("\n".join(lines) + "\n")
    return folder / "run.txt"


def test_window_takes_its_own_samples(tmp_path):
    path = synthetic_run(tmp_path, np.array([9, 8, 1, 2, 3, 4, 5]) * MV)
    run = trim.read_run(path, (2, 5), ["outp", "outn", "xdut.v1p", "xdut.v1n"])
    assert run.output == pytest.approx(np.array([1, 2, 3, 4, 5]) * MV, abs=1e-9)
    assert run.trim == pytest.approx(np.array([1, 2, 3, 4, 5]) * 6 * MV, abs=1e-9)
    assert run.first == pytest.approx(np.zeros(5), abs=1e-12)
    assert run.reference == pytest.approx(4 * MV, abs=1e-9)
    assert run.state["outp"] == pytest.approx(0.7)


def test_short_run_fails(tmp_path):
    path = synthetic_run(tmp_path, np.zeros(5))
    with pytest.raises(trim.TrimError):
        trim.read_run(path, (1, 6), ["outp", "outn", "xdut.v1p", "xdut.v1n"])
    with pytest.raises(trim.TrimError):
        trim.read_run(path, (1, 3), ["outp", "outn"])


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.read_run(tmp_path / "none.txt", (1, 4), ["outp"])
    (tmp_path / "bad.txt").write_text("time xdut_ph1 outp\n0 0 x\n")
    with pytest.raises(trim.TrimError):
        trim.read_run(tmp_path / "bad.txt", (1, 4), ["outp"])


# HEADER OF A SEEDED DIE
def kit_sections(path, name):
    return name.split()[0] in {"mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"}


def test_seeded_header_is_signoffs_sample():
    nominal = (FIXTURES / "trim_header_nominal.spice").read_text()
    assert trim.seeded_header(nominal, 1, kit_sections) == (FIXTURES / "trim_header_seed1.spice").read_text()
    assert "seed=7 " in trim.seeded_header(nominal, 7, kit_sections)


def test_seeded_header_refuses_a_sample_or_no_seed():
    sample = (FIXTURES / "trim_header_seed1.spice").read_text()
    with pytest.raises(trim.TrimError):
        trim.seeded_header(sample, 2, kit_sections)
    nominal = (FIXTURES / "trim_header_nominal.spice").read_text().replace("seed=1 ", "")
    with pytest.raises(trim.TrimError):
        trim.seeded_header(nominal, 2, kit_sections)
    with pytest.raises(trim.TrimError):
        trim.seeded_header((FIXTURES / "trim_header_nominal.spice").read_text(), 0, kit_sections)


# RECORDS AND SUMMARIES
def test_record_round_trip_and_garbled_lines(tmp_path):
    trim.write_record(tmp_path / "trim.txt", {"code": -5, "residual_mv": 0.12}, {-5: 0.12 * MV, 0: 2 * MV}, {})
    results, values = trim.read_record(tmp_path / "trim.txt")
    assert results == {"code": -5, "residual_mv": 0.12}
    assert values == pytest.approx({-5: 0.12 * MV, 0: 2 * MV})
    (tmp_path / "bad.txt").write_text("code = -5\nresidual_mv 0.12\n")
    with pytest.raises(trim.TrimError):
        trim.read_record(tmp_path / "bad.txt")
    with pytest.raises(trim.TrimError):
        trim.read_record(tmp_path / "none.txt")


def test_segments_cover_every_code_once_from_the_far_end():
    segments = [trim.segment_codes(segment) for segment in range(1, 9)]
    assert sorted(code for codes in segments for code in codes) == list(range(-63, 64))
    assert segments[0][0] == -63 and segments[4][0] == 16 and segments[7][0] == 63
    with pytest.raises(trim.TrimError):
        trim.segment_codes(9)


def test_seeds_summary_lists_failures(tmp_path):
    values = line(2.1 * MV, codes=(-63, 0, 63, -6, -5, -4))
    results = trim.procedure_figures(values, -5, -5, STEP)
    (tmp_path / "1").mkdir()
    trim.write_record(tmp_path / "1" / "trim.txt", results, values, {})
    (tmp_path / "2").mkdir()
    lines = trim.seeds_summary(tmp_path)
    assert any(row.split()[:4] == ["1", "2.1000", "-5", "-5"] for row in lines)
    assert any(row.startswith("   2  failed") for row in lines)
    assert "seeds failed: 2" in lines


def test_codes_summary_reads_every_code(tmp_path):
    values = line(0.1 * MV)
    values[10] += 0.1 * STEP
    (tmp_path / "1").mkdir()
    trim.write_record(tmp_path / "1" / "trim.txt", {"segment": 1}, values, {})
    lines = trim.codes_summary(tmp_path)
    assert "INL 0.1000 steps at code 10" in lines
    assert "DNL -0.1000 steps from code 10 to 11" in lines or "DNL 0.1000 steps from code 9 to 10" in lines
    del values[3]
    trim.write_record(tmp_path / "1" / "trim.txt", {"segment": 1}, values, {})
    assert trim.codes_summary(tmp_path)[-1].startswith("codes not read: 1")


def test_ci_deck_takes_the_trim_fixture():
    text = trim.ci_deck_text("filter_dc", "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert lines[0].startswith("FOSSA filter_dc")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert ".include trim_fixture.spice" in lines
    assert not any(line.endswith("filter_fixture.spice") for line in lines)
    assert f".include {ROOT}/spice/fossa.spice" in lines


def test_bench_without_its_folder_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
