import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

CASES = ROOT / "tests/cases"
BREAKS = {"se": ("x", "y"), "dm": (("xp", "xn"), ("yp", "yn"))}
SWEEP = np.logspace(-3, 10, 521)


# TOY LOOPS
def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def toy_gain(frequency, differential, load=0.2e-12):
    s = 2j * np.pi * frequency
    capacitor = lambda c: 1 / (s * c)  # noqa: E731
    first = parallel(100e3, capacitor(10e-12))
    feedback = parallel(200e3, capacitor(1e-12))
    ground = parallel(200e3, capacitor(1e-12))
    network = parallel(capacitor(1e-12), feedback + ground)
    output = parallel(2e3, capacitor(load + (2e-12 if differential else 0)), network)
    return 1e-3 * first * 2e-3 * output * ground / (feedback + ground)


def toy_margin(differential, load=0.2e-12):
    frequency = np.logspace(3, 10, 200001)
    gain = toy_gain(frequency, differential, load)
    k = np.nonzero(np.abs(gain) < 1)[0][0]
    return 180 + np.degrees(np.angle(gain[k])), frequency[k]


def run_toy(folder, circuit=None):
    circuit = circuit or (CASES / "loop_toy.spice").read_text()
    lines = [circuit]
    for name, (x, y) in BREAKS.items():
        lines += loop.injection(name, x, y)
    lines += loop.control(BREAKS, {"probe": "v(x)"}) + [".end"]
    (folder / "toy.spice").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "toy.spice"], cwd=folder, check=True, capture_output=True, timeout=120)


@pytest.fixture(scope="module")
def toy(tmp_path_factory):
    folder = tmp_path_factory.mktemp("toy")
    run_toy(folder)
    return folder


@pytest.mark.parametrize("name,differential", [("se", False), ("dm", True)])
def test_toy_margin(toy, name, differential):
    figures, failure = loop.read_loop(*loop.loop_gain(toy, name, differential))
    expected, expected_crossing = toy_margin(differential)
    assert failure is None
    assert 30 < expected < 80
    assert figures["rhp_poles"] == 0 and figures["encirclements"] == 0
    assert figures["pm_deg"] == pytest.approx(expected, abs=1.0)
    assert figures["ugf_mhz"] * 1e6 == pytest.approx(expected_crossing, rel=0.02)


def test_output_load_moves_the_margin(tmp_path):
    # c2 at 0.2 pF and at 4 pF gives 60.1 deg and 37.7 deg
    toy_deck = (CASES / "loop_toy.spice").read_text()
    assert "c2 x 0 0.2p" in toy_deck
    margins = {}
    for load in (0.2e-12, 4e-12):
        folder = tmp_path / f"c2_{load:.1e}"
        folder.mkdir()
        run_toy(folder, toy_deck.replace("c2 x 0 0.2p", f"c2 x 0 {load:.1e}"))
        figures, failure = loop.read_loop(*loop.loop_gain(folder, "se", False))
        expected, expected_crossing = toy_margin(False, load)
        assert failure is None
        assert figures["pm_deg"] == pytest.approx(expected, abs=1.0)
        assert figures["ugf_mhz"] * 1e6 == pytest.approx(expected_crossing, rel=0.02)
        margins[load] = figures["pm_deg"]
    assert margins[0.2e-12] - margins[4e-12] == pytest.approx(22.5, abs=1.5)


def test_toy_gain_matches_return_ratio(toy):
    frequency, gain = loop.loop_gain(toy, "se", False)
    assert frequency[0] == pytest.approx(1e-3)
    assert np.allclose(gain, toy_gain(frequency, False), rtol=1e-3)


def test_swapped_current_injection_is_caught(tmp_path):
    run_toy(tmp_path)
    deck = (tmp_path / "toy.spice").read_text().replace("iinj_se 0 x dc 0 ac 0", "iinj_se x 0 dc 0 ac 0")
    (tmp_path / "toy.spice").write_text(deck)
    subprocess.run(["ngspice", "-b", "toy.spice"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    frequency, gain = loop.loop_gain(tmp_path, "se", False)
    assert not np.allclose(gain, toy_gain(frequency, False), rtol=0.05)


def test_positive_loop_gets_no_margin(tmp_path):
    run_toy(tmp_path, (CASES / "loop_toy.spice").read_text().replace("g2 x 0 n1 0 2m", "g2 0 x n1 0 2m"))
    figures, failure = loop.read_loop(*loop.loop_gain(tmp_path, "se", False))
    assert figures == {"rhp_poles": 1, "encirclements": -1}
    assert "unstable" in failure


# KNOWN LOOPS
def two_pole(frequency, low=1e4, first=1e3, second=2e6):
    return low / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def right_half_plane(frequency, low=50.0, pole=1e3, second=1e5):
    """T(0) = -low with one right-half-plane pole, the shape of a CMFB loop cut inside a positive inner path."""
    s = 1j * frequency
    return low / ((s / pole - 1) * (1 + s / second))


def dense_crossing(function, start, stop):
    frequency = np.logspace(math.log10(start), math.log10(stop), 400001)
    gain = function(frequency)
    k = np.nonzero(np.abs(gain) < 1)[0][0]
    return frequency[k], gain[k]


def test_plain_stable_loop():
    figures, failure = loop.read_loop(SWEEP, two_pole(SWEEP))
    crossing, gain = dense_crossing(two_pole, 1e6, 1e8)
    assert failure is None
    assert figures["rhp_poles"] == 0 and figures["encirclements"] == 0
    assert figures["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(gain)), abs=0.3)
    assert figures["ugf_mhz"] * 1e6 == pytest.approx(crossing, rel=0.01)
    assert 20 < figures["pm_deg"] < 40
    assert "gm_low_db" not in figures


def test_right_half_plane_pole_and_stable():
    figures, failure = loop.read_loop(SWEEP, right_half_plane(SWEEP))
    crossing, gain = dense_crossing(right_half_plane, 1e4, 1e6)
    assert failure is None
    assert figures["rhp_poles"] == 1 and figures["encirclements"] == 1
    assert figures["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(gain)), abs=0.3)
    assert figures["ugf_mhz"] * 1e6 == pytest.approx(crossing, rel=0.01)
    assert 55 < figures["pm_deg"] < 75
    assert figures["gm_low_db"] == pytest.approx(20 * math.log10(50), abs=0.05)


def test_low_gain_margin_follows_the_low_end():
    figures, _ = loop.read_loop(SWEEP, right_half_plane(SWEEP, low=200))
    assert figures["gm_low_db"] == pytest.approx(20 * math.log10(200), abs=0.05)


def test_right_half_plane_pole_below_unity_is_unstable():
    figures, failure = loop.read_loop(SWEEP, right_half_plane(SWEEP, low=0.5))
    assert figures == {"rhp_poles": 1, "encirclements": 0}
    assert "unstable" in failure


def test_unstable_plain_loop():
    # three coincident poles at a gain of 1e3 wrap past -1 before unity
    def three_pole(frequency):
        return 1e3 / (1 + 1j * frequency / 1e4) ** 3
    figures, failure = loop.read_loop(SWEEP, three_pole(SWEEP))
    assert figures == {"rhp_poles": 0, "encirclements": -2}
    assert "unstable" in failure


def shaped(frequency, corners, decibels, degrees):
    position = np.log10(frequency)
    magnitude = 10 ** (np.interp(position, corners, decibels) / 20)
    return magnitude * np.exp(1j * np.radians(np.interp(position, corners, degrees)))


@pytest.mark.parametrize("rising,falling,expected,low", [(150, -120, 30, True), (120, -150, 30, False),
                                                         (100, -135, 45, False)])
def test_smaller_of_two_crossings(rising, falling, expected, low):
    # flat at 0.3, up through unity near 10 Hz, down through it near 10 MHz
    corners = [-3, -1, 1, 4, 7, 9]
    gain = shaped(SWEEP, corners, [-10.5, -10.5, 0, 60, 0, -60], [0, 0, rising, 0, falling, falling - 60])
    figures, failure = loop.read_loop(SWEEP, gain)
    assert failure is None
    assert figures["rhp_poles"] == 0 and figures["encirclements"] == 0
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert (figures["ugf_mhz"] < 1) == low


@pytest.mark.parametrize("first,second,expected", [(80, 30, 42.5), (30, 80, 42.5)])
def test_every_crossing_counts(first, second, expected):
    # down, up and down again; the rising crossing in between counts as much as the others
    frequency = np.logspace(1, 9, 801)
    corners = [1, 5, 6, 6.5, 7, 9]
    gain = shaped(frequency, corners, [60, 20, -10, 10, -10, -40],
                  [0, -90, -180 + first, -180 + 0.5 * (first + second), -180 + second, -200])
    margin, crossing = loop.phase_margin(frequency, gain)
    assert margin == pytest.approx(expected, abs=0.5)
    assert (crossing > 3e6) == (second < first)


def test_no_crossing_fails():
    figures, failure = loop.read_loop(SWEEP, np.full(len(SWEEP), 0.5 + 0j))
    assert figures == {"rhp_poles": 0, "encirclements": 0}
    assert "never crosses" in failure


def test_sweep_ending_above_unity_fails():
    figures, failure = loop.read_loop(SWEEP, two_pole(SWEEP, low=1e10, second=1e12))
    assert "pm_deg" not in figures and "top of the sweep" in failure


# LOW END
@pytest.mark.parametrize("pole,flat", [(1.0, True), (0.2, False), (5e-3, False)])
def test_lowest_decade_phase(pole, flat):
    # a pole at 1 Hz moves the lowest decade by 0.6 deg, one at 0.2 Hz by 2.9 deg
    gain = two_pole(SWEEP, first=pole)
    figures, failure = loop.read_loop(SWEEP, gain)
    assert ("pm_deg" in figures) == flat
    if not flat:
        assert figures == {} and "not flat" in failure


@pytest.mark.parametrize("slope,flat", [(0.01, True), (0.04, False)])
def test_lowest_decade_magnitude(slope, flat):
    gain = two_pole(SWEEP) * (1 + slope * np.clip(1 - np.log10(SWEEP / 1e-3), 0, 1))
    figures, failure = loop.read_loop(SWEEP, gain)
    assert ("pm_deg" in figures) == flat
    assert flat or "not flat" in failure


def test_falling_low_end_with_lagging_phase_gets_no_margin():
    # the shape that a right-half-plane zero near the bottom of the sweep gives
    s = 1j * SWEEP
    gain = two_pole(SWEEP, low=50) * (1 - s / 2e-3) / (1 + s / 1e-3) / (1 + s / 4e-3) * 2
    figures, failure = loop.read_loop(SWEEP, gain)
    assert figures == {} and "not flat" in failure


def test_low_end_off_the_real_axis_fails():
    gain = two_pole(SWEEP) * np.exp(1j * np.radians(20)) * (SWEEP < 1e4) + two_pole(SWEEP) * (SWEEP >= 1e4)
    figures, failure = loop.read_loop(SWEEP, gain)
    assert figures == {} and "real axis" in failure


def test_short_sweep_fails():
    frequency = np.logspace(0, 0.9, 40)
    figures, failure = loop.read_loop(frequency, two_pole(frequency))
    assert "less than a decade" in failure


# MISSING AND GARBLED DATA
def test_nan_gain_fails():
    gain = two_pole(SWEEP)
    gain[100] = np.nan
    with pytest.raises(loop.LoopError, match="NaN"):
        loop.read_loop(SWEEP, gain)


@pytest.mark.parametrize("frequency,gain", [(SWEEP[:-1], two_pole(SWEEP)), (SWEEP[:10], two_pole(SWEEP[:10])),
                                            (SWEEP[::-1], two_pole(SWEEP))])
def test_misshapen_sweep_fails(frequency, gain):
    with pytest.raises(loop.LoopError):
        loop.read_loop(frequency, gain)


def test_missing_run_fails(toy, tmp_path):
    (tmp_path / "se_v.txt").write_text((toy / "se_v.txt").read_text())
    with pytest.raises(loop.LoopError, match="missing"):
        loop.loop_gain(tmp_path, "se", False)


def test_garbled_run_fails(toy, tmp_path):
    for kind in ("v", "i"):
        (tmp_path / f"se_{kind}.txt").write_text((toy / f"se_{kind}.txt").read_text())
    lines = (tmp_path / "se_i.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    (tmp_path / "se_i.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(loop.LoopError, match="not numeric"):
        loop.loop_gain(tmp_path, "se", False)


def test_nan_run_fails(toy, tmp_path):
    for kind in ("v", "i"):
        (tmp_path / f"se_{kind}.txt").write_text((toy / f"se_{kind}.txt").read_text())
    lines = (tmp_path / "se_v.txt").read_text().splitlines()
    fields = lines[30].split()
    fields[2] = "nan"
    lines[30] = " ".join(fields)
    (tmp_path / "se_v.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(loop.LoopError, match="NaN"):
        loop.loop_gain(tmp_path, "se", False)


def test_wrong_vectors_fail(toy):
    with pytest.raises(loop.LoopError, match="complex vectors"):
        loop.loop_gain(toy, "se", True)


def test_operating_point_missing_value_fails(tmp_path):
    (tmp_path / "op.txt").write_text("xcm = 1.2\nxref_v = 1.25\n")
    with pytest.raises(loop.LoopError, match="outcm"):
        loop.read_operating_point(tmp_path / "op.txt", ("xcm", "xref_v", "outcm"))


@pytest.mark.parametrize("text", ["1.5", "3", "phase1", ""])
def test_bad_phase_fails(text):
    with pytest.raises(loop.LoopError):
        loop.clock_phase(text)


def test_phase_as_signoff_writes_it():
    assert loop.clock_phase("2.0") == 2 and loop.clock_phase("1") == 1


# COMMON MODE AND PRINTED FIGURES
@pytest.mark.parametrize("xcm,outcm,void", [(2.21, 1.52, False), (2.27, 1.5, True), (2.2, 1.44, True),
                                            (2.2, 1.549, False), (2.149, 1.5, True)])
def test_common_mode_errors_always_print(xcm, outcm, void):
    lines, voided = loop.common_mode({"xcm": xcm, "xref_v": 2.2, "outcm": outcm})
    assert voided == void
    assert lines[0] == f"xcm_err_mv = {1e3 * (xcm - 2.2):.4g}"
    assert lines[1] == f"outcm_err_mv = {1e3 * (outcm - 1.5):.4g}"


def test_margin_lines():
    lines, messages = loop.margins({"cmfb": (SWEEP, right_half_plane(SWEEP)),
                                    "cmout": (SWEEP, right_half_plane(SWEEP, low=0.5))})
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["rhp_poles_cmfb", "encirclements_cmfb", "pm_cmfb_deg", "ugf_cmfb_mhz", "gm_low_cmfb_db",
                     "rhp_poles_cmout", "encirclements_cmout"]
    assert lines[0] == "rhp_poles_cmfb = 1"
    assert len(messages) == 1 and messages[0].startswith("no margin for the cmout loop")


# FIXTURE
def test_refresh_resistance():
    capacitance = 1.5e-3 * 1e-10 + 40e-12 * 4e-5
    assert loop.refresh_resistance((CASES / "loop_sc.spice").read_text()) == pytest.approx(1 / (2 * capacitance * 2e6))


def test_refresh_banks_must_match():
    text = (CASES / "loop_sc.spice").read_text().replace("bn_r bn_l cap_cmim w=10e-6", "bn_r bn_l cap_cmim w=12e-6")
    with pytest.raises(loop.LoopError, match="four equal"):
        loop.refresh_resistance(text)


def test_switched_branches():
    unit = 1.5e-3 * 1e-10 + 40e-12 * 4e-5
    _, branches = loop.switched_branches((CASES / "loop_sc.spice").read_text(), "fossa_sc_test", {"vgn"})
    found = {target: capacitance for ground, target, capacitance in branches if ground == "vgn"}
    assert len(branches) == 2
    assert found["vcm"] == pytest.approx(2 * unit)
    assert found["outp"] == pytest.approx(3 * unit)


def test_branch_on_both_phases_raises():
    text = (CASES / "loop_sc.spice").read_text().replace("xin_right_cm in_r ph1e", "xin_right_cm in_r ph2e")
    text = text.replace("vdd vss vcm fossa_tg\nxin_right_vg", "vdd vss vgn fossa_tg\nxin_right_vg")
    with pytest.raises(loop.LoopError, match="both phases"):
        loop.switched_branches(text, "fossa_sc_test", {"vgn"})


def test_unclocked_switch_raises():
    text = (CASES / "loop_sc.spice").read_text().replace("xin_left_in inn ph1 ", "xin_left_in inn vdd ")
    with pytest.raises(loop.LoopError, match="not clocked"):
        loop.switched_branches(text, "fossa_sc_test", {"vgn"})


def filter_netlist():
    folder = ROOT / "build/netlist"
    return "\n".join((folder / f"{cell}.spice").read_text()
                     for cell in ("fossa_ota", "fossa_sc1", "fossa_sc2", "fossa_trim"))


LEVELS = {name: {net: 1.0 for net in ("vcm", "nbias", "pbias", "xref")} for name in loop.OTA_INSTANCES.values()}


def test_filter_fixture():
    top, netlist = (ROOT / "spice/fossa.spice").read_text(), filter_netlist()
    _, lines = loop.bench(top, netlist, 2, 1, LEVELS)
    fixture = [line.split() for line in lines if line.startswith(("rfix", "rfeedback", "lfix"))]
    unit = 1.5e-3 * 9.95e-6 ** 2 + 40e-12 * 4 * 9.95e-6
    branches = {}
    for words in fixture:
        if words[1].startswith("vg"):
            branches[(words[1], words[2])] = branches.get((words[1], words[2]), 0.0) + 1 / float(words[3])
    # K1, K6 and the trim unit all return OTA 1's virtual grounds to vcm
    assert branches[("vg1n", "vcm")] == pytest.approx(13 * unit * 2e6, rel=1e-4)
    assert branches[("vg1p", "vcm")] == pytest.approx(13 * unit * 2e6, rel=1e-4)
    assert branches[("vg2n", "v1p")] == pytest.approx(8 * unit * 2e6, rel=1e-4)
    assert branches[("vg2p", "outn")] == pytest.approx(11 * unit * 2e6, rel=1e-4)
    assert len([words for words in fixture if words[1].startswith("vg")]) == 10
    assert len([words for words in fixture if words[0].startswith("rfix") and words[1].startswith("fix")]) == 8
    assert sorted(words[0] for words in fixture if words[0].startswith(("rfeedback", "lfix"))) == [
        "rfeedback_xota1n", "rfeedback_xota1p"]


# TRIM AT CODE 0
def test_trim_code_is_tied_to_vss():
    top, netlist = (ROOT / "spice/fossa.spice").read_text(), filter_netlist()
    for phase in (1, 2):
        lines, guesses, _, _ = loop.frozen_filter(top, netlist, phase, LEVELS)
        trims = [line.split() for line in lines if line.split()[-1] == "fossa_trim"]
        assert trims == [["xtrim"] + ["vss"] * 7 + ["vcm", "vdd", "vss", "trimp", "trimn", "fossa_trim"]]
        assert not [line for line in lines if "trim6" in line or "trim0" in line.split()]
        assert guesses["trimp"] == guesses["trimn"] == 1.5
        assert any(line.split()[1:6] == ["inp", "inn", "outp", "outn", "trimp"] for line in lines
                   if line.startswith("xsc1 "))


def trim_damage(top, old, new):
    assert old in top
    return top.replace(old, new)


@pytest.mark.parametrize("old,new,message", [
    ("xtrim trim6", "* xtrim trim6", "0 fossa_trim instances"),
    ("trim1 trim0 vcm vdd vss trimp trimn fossa_trim", "trim1 trim0 vcm vdd vss trimp fossa_trim", "has 11 nodes"),
    ("vss trimp trimn fossa_trim", "vss trimn trimp fossa_trim", "trimp does not reach"),
    ("xtrim trim6 trim5", "xtrim trim6 trim5x", "trim5 are not driven"),
    (".ends fossa", "xtrim2 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vdd vss t2p t2n fossa_trim\n.ends fossa",
     "2 fossa_trim instances"),
])
def test_missing_or_garbled_trim_fails(old, new, message):
    top = trim_damage((ROOT / "spice/fossa.spice").read_text(), old, new)
    with pytest.raises(loop.LoopError, match=message):
        loop.frozen_filter(top, filter_netlist(), 1, LEVELS)


def test_netlist_without_the_trim_cell_fails():
    netlist = "\n".join((ROOT / f"build/netlist/{cell}.spice").read_text()
                        for cell in ("fossa_ota", "fossa_sc1", "fossa_sc2"))
    with pytest.raises(loop.LoopError, match="no subckt fossa_trim"):
        loop.frozen_filter((ROOT / "spice/fossa.spice").read_text(), netlist, 2, LEVELS)


# OTA CUT
def test_cut_moves_only_gates():
    text, ports = loop.cut_ota((CASES / "loop_ota.spice").read_text())
    assert ports[-4:] == ["pctl", "pctl_g", "nctl", "nctl_g"]
    lines = {line.split()[0]: line.split() for line in text.splitlines()}
    assert lines[".subckt"][1] == "fossa_ota_cut"
    assert lines["XM3"][1:5] == ["xn", "pctl_g", "vdd", "vdd"]
    assert "as=1.36p" in lines["XM3"]
    assert lines["XM4"][2] == "pctl_g"
    assert lines["XM7"][2] == "nctl_g" and lines["XM8"][2] == "nctl_g"
    assert lines["XM9"][1:3] == ["pctl", "pctl_g"]
    assert lines["XMt"][2] == "nbias"
    assert lines["XCd"][1] == "nctl"
    assert lines["xcmx"][11] == "pctl" and lines["xcmo"][11] == "nctl"
    assert "pctl_g" not in " ".join(lines["xcmx"])


def test_cmfb_connections():
    connections = dict(loop.cmfb_connections((CASES / "loop_ota.spice").read_text()))
    assert connections["xcmx"]["sp"] == "xp" and connections["xcmx"]["bias"] == "pbias"
    assert connections["xcmo"]["ref"] == "vcm" and connections["xcmo"]["ctl"] == "nctl"


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(".ends\n\n.subckt fossa_ota", "\n.subckt fossa_ota").rsplit(".ends", 1)[0],
    lambda text: text.replace("fossa_ota inp", "fossa_amp inp"),
    lambda text: text.replace("XM3 xn pctl", "XM3 xn pbias").replace("XM4 xp pctl", "XM4 xp pbias")
                     .replace("XM9 pctl pctl", "XM9 pctl pbias"),
    lambda text: text.replace("nctl vss vss", "nbias vss vss"),
    lambda text: "+ w=1u\n" + text,
])
def test_garbled_ota_raises(damage):
    with pytest.raises(loop.LoopError):
        loop.cut_ota(damage((CASES / "loop_ota.spice").read_text()))


def test_missing_cmfb_raises():
    text = (CASES / "loop_ota.spice").read_text().replace("nctl fossa_cmfb", "nctl fossa_other")
    with pytest.raises(loop.LoopError, match="drive"):
        loop.cmfb_connections(text)


# COLD START RETRY
def fake_simulator(fail_with_nodeset, fail_cold, error=loop.FallbackError):
    calls = []

    def simulate(folder, name, deck, outputs, transient_op=False):
        calls.append((name, deck))
        has_nodeset = any(line.startswith(".nodeset") for line in deck.splitlines())
        if (has_nodeset and fail_with_nodeset) or (not has_nodeset and fail_cold):
            raise error(f"{name} failed")
    return calls, simulate


DECK = "* deck\nr1 a 0 1k\n.nodeset v(a)=1\n.end\n"


def test_guesses_that_converge_run_once(monkeypatch, tmp_path):
    calls, simulate = fake_simulator(False, True)
    monkeypatch.setattr(loop, "simulate", simulate)
    loop.simulate_loop(tmp_path, DECK, [])
    assert [name for name, _ in calls] == ["loop"]


def test_fallback_retries_from_a_cold_start(monkeypatch, tmp_path):
    calls, simulate = fake_simulator(True, False)
    monkeypatch.setattr(loop, "simulate", simulate)
    loop.simulate_loop(tmp_path, DECK, [])
    assert [name for name, _ in calls] == ["loop", "loop_cold"]
    assert ".nodeset" not in calls[1][1] and "r1 a 0 1k" in calls[1][1]


def test_fallback_in_both_fails(monkeypatch, tmp_path):
    calls, simulate = fake_simulator(True, True)
    monkeypatch.setattr(loop, "simulate", simulate)
    with pytest.raises(loop.FallbackError):
        loop.simulate_loop(tmp_path, DECK, [])
    assert len(calls) == 2


def test_other_failure_is_not_retried(monkeypatch, tmp_path):
    calls, simulate = fake_simulator(True, False, error=loop.LoopError)
    monkeypatch.setattr(loop, "simulate", simulate)
    with pytest.raises(loop.LoopError):
        loop.simulate_loop(tmp_path, DECK, [])
    assert len(calls) == 1
