import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from capcount import coefficients, response_db, unit_counts  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "netlist"
CASES = ROOT / "tests" / "cases"
NOMINAL = {"CA": 20, "CB": 20, "K1": 6, "K4": 11, "K5": 8, "K6": 6, "KT": 1}
TARGET_100K_DB = -3.03
SCRIPT = "tests/cases/capcount_cases.py"


def case(name):
    return CASES / f"capcount_{name}.spice"


def response(sc1, sc2, frequency):
    return response_db(coefficients(unit_counts(sc1, sc2)), frequency)


# BUILT NETWORKS

def test_built_networks_hit_the_target():
    sc1, sc2 = BUILT / "fossa_sc1.spice", BUILT / "fossa_sc2.spice"
    assert unit_counts(sc1, sc2) == NOMINAL
    assert response(sc1, sc2, 100e3) == pytest.approx(TARGET_100K_DB, abs=0.05)
    assert abs(response(sc1, sc2, 0.0)) < 1e-9


# READER ON SYNTHETIC NETWORKS

def test_nominal_case_known_answer():
    sc1, sc2 = case("nominal_sc1"), case("nominal_sc2")
    assert unit_counts(sc1, sc2) == NOMINAL
    # At fs/4, z = j and |H| = 0.12 / |-0.55 - 2.43j|.
    assert response(sc1, sc2, 500e3) == pytest.approx(20 * math.log10(0.12 / math.hypot(0.55, 2.43)), abs=1e-6)
    assert response(sc1, sc2, 100e3) == pytest.approx(TARGET_100K_DB, abs=0.01)


def test_small_case_known_answer():
    sc1, sc2 = case("small_sc1"), case("small_sc2")
    assert unit_counts(sc1, sc2) == {"CA": 4, "CB": 4, "K1": 1, "K4": 2, "K5": 2, "K6": 1, "KT": 1}
    # K1 = K6 = 0.25 and K5 = K4 = 0.5 give |H(j)| = 0.125 / |-0.5 - 2.375j|.
    assert response(sc1, sc2, 500e3) == pytest.approx(-25.763, abs=0.001)
    assert abs(response(sc1, sc2, 0.0)) < 1e-9


def test_one_unit_more_in_k5_moves_the_gain():
    nominal = response(case("nominal_sc1"), case("nominal_sc2"), 100e3)
    larger = response(case("nominal_sc1"), case("k5plus_sc2"), 100e3)
    assert 0.8 < larger - nominal < 1.3
    assert unit_counts(case("nominal_sc1"), case("k5plus_sc2"))["K5"] == 9


def test_unit_of_the_wrong_size_is_refused():
    with pytest.raises(ValueError, match="not a unit capacitor"):
        unit_counts(case("nominal_sc1"), case("wrongunit_sc2"))


@pytest.mark.parametrize("name, message", [("sidesn_sc1", "n side 7, p side 6"),
                                           ("sidesp_sc1", "n side 6, p side 7")])
def test_unequal_sides_are_refused(name, message):
    with pytest.raises(ValueError, match=message):
        unit_counts(case(name), case("nominal_sc2"))


def test_branch_into_the_wrong_virtual_ground_is_refused():
    with pytest.raises(ValueError, match="from fbp into vgp"):
        unit_counts(case("swapped_sc1"), case("nominal_sc2"))


# TRIM UNIT

def test_trim_unit_leaves_the_response_alone():
    # the trim unit samples a static voltage, so the signal coefficients and the response stay those of the filter
    sc1, sc2 = case("nominal_sc1"), case("nominal_sc2")
    assert coefficients(unit_counts(sc1, sc2)) == coefficients(NOMINAL)
    assert response(sc1, sc2, 0.0) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("notrim_sc1", "KT is missing \\(n side 0, p side 0 units\\)"),
    ("trimoneside_sc1", "KT is missing \\(n side 1, p side 0 units\\)"),
    ("trimphases_sc1", "branch trimp into vgp has phases ph2/ph1"),
    ("trimcrossed_sc1", "from trimn into vgp is no branch"),
    ("trimowntop_sc1", "KT n side on n10 does not share the top plate of K1"),
])
def test_faulty_trim_unit_is_refused(name, message):
    with pytest.raises(ValueError, match=message):
        unit_counts(case(name), case("nominal_sc2"))


def test_garbled_line_is_refused():
    with pytest.raises(ValueError, match="needs 2 nodes"):
        unit_counts(case("garbled_sc1"), case("nominal_sc2"))


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        unit_counts(tmp_path / "fossa_sc1.spice", case("nominal_sc2"))


def test_netlist_without_the_cell_is_refused():
    with pytest.raises(ValueError, match="no complete .subckt fossa_sc1"):
        unit_counts(case("nominal_sc2"), case("nominal_sc2"))


# CASE FILES

def test_cases_equal_a_fresh_run_of_their_script(tmp_path):
    subprocess.run([sys.executable, SCRIPT, str(tmp_path)], check=True, cwd=ROOT, timeout=60)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.glob("capcount_*.spice"))
    assert written == committed
    assert len(written) == 15
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


def test_cases_name_their_script():
    committed = sorted(CASES.glob("capcount_*.spice"))
    assert len(committed) == 15
    for path in committed:
        first = next(line for line in path.read_text().splitlines() if line.startswith("*"))
        assert first == f"* written by {SCRIPT}", path.name
