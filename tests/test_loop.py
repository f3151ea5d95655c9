"""Tests of the loop bench: Tian's double injection on toy loops with known margins, and the OTA cut."""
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


# TOY LOOPS
def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def toy_gain(frequency, differential):
    s = 2j * np.pi * frequency
    capacitor = lambda c: 1 / (s * c)  # noqa: E731
    first = parallel(100e3, capacitor(10e-12))
    feedback = parallel(200e3, capacitor(1e-12))
    ground = parallel(200e3, capacitor(1e-12))
    network = parallel(capacitor(1e-12), feedback + ground)
    output = parallel(2e3, capacitor(0.2e-12 + (2e-12 if differential else 0)), network)
    return 1e-3 * first * 2e-3 * output * ground / (feedback + ground)


def toy_margin(differential):
    frequency = np.logspace(3, 10, 200001)
    gain = toy_gain(frequency, differential)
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
    margin, crossing = loop.phase_margin(*loop.loop_gain(toy, name, differential))
    expected, expected_crossing = toy_margin(differential)
    assert 30 < expected < 80
    assert margin == pytest.approx(expected, abs=1.0)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)


def test_toy_margins_differ(toy):
    assert abs(toy_margin(True)[0] - toy_margin(False)[0]) > 3


def test_toy_gain_matches_return_ratio(toy):
    frequency, gain = loop.loop_gain(toy, "se", False)
    assert np.allclose(gain, toy_gain(frequency, False), rtol=1e-3)


def test_swapped_current_injection_is_caught(tmp_path):
    run_toy(tmp_path)
    deck = (tmp_path / "toy.spice").read_text().replace("iinj_se 0 x dc 0 ac 0", "iinj_se x 0 dc 0 ac 0")
    (tmp_path / "toy.spice").write_text(deck)
    subprocess.run(["ngspice", "-b", "toy.spice"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    frequency, gain = loop.loop_gain(tmp_path, "se", False)
    assert not np.allclose(gain, toy_gain(frequency, False), rtol=0.05)


def test_positive_loop_fails(tmp_path):
    run_toy(tmp_path, (CASES / "loop_toy.spice").read_text().replace("g2 x 0 n1 0 2m", "g2 0 x n1 0 2m"))
    with pytest.raises(loop.LoopError, match="not positive"):
        loop.phase_margin(*loop.loop_gain(tmp_path, "se", False))


# MARGIN ARITHMETIC
def two_pole(frequency, low=1e4, first=1e3, second=2e6):
    return low / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_two_pole_margin():
    frequency = np.logspace(1, 9, 321)
    margin, crossing = loop.phase_margin(frequency, two_pole(frequency))
    dense = np.logspace(6, 8, 200001)
    k = np.nonzero(np.abs(two_pole(dense)) < 1)[0][0]
    assert crossing == pytest.approx(dense[k], rel=0.01)
    assert margin == pytest.approx(180 + np.degrees(np.angle(two_pole(dense[k]))), abs=0.3)
    assert 180 + np.degrees(np.angle(two_pole(2 * dense[k]))) < margin - 10


def shaped(frequency, corners, decibels, degrees):
    position = np.log10(frequency)
    magnitude = 10 ** (np.interp(position, corners, decibels) / 20)
    return magnitude * np.exp(1j * np.radians(np.interp(position, corners, degrees)))


@pytest.mark.parametrize("first,second,expected", [(80, 30, 42.5), (30, 80, 50.0)])
def test_worst_of_two_crossings(first, second, expected):
    frequency = np.logspace(1, 9, 801)
    corners = [1, 5, 6, 6.5, 7, 9]
    gain = shaped(frequency, corners, [60, 20, -10, 10, -10, -40],
                  [0, -90, -180 + first, -180 + 0.5 * (first + second), -180 + second, -200])
    margin, crossing = loop.phase_margin(frequency, gain)
    assert margin == pytest.approx(expected, abs=0.5)
    assert (crossing > 3e6) == (second < first)


def test_no_crossing_fails():
    frequency = np.logspace(1, 9, 321)
    with pytest.raises(loop.LoopError, match="never crosses"):
        loop.phase_margin(frequency, two_pole(frequency, second=1e12) * 0 + 50)


def test_low_gain_fails():
    frequency = np.logspace(1, 9, 321)
    with pytest.raises(loop.LoopError, match="not positive"):
        loop.phase_margin(frequency, two_pole(frequency, low=3))


# MISSING AND GARBLED DATA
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
