import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
GENERATOR = ROOT / "tests" / "cases" / "rule_layouts.py"
RULES = ["lu_b", "metal1_wide_space", "metal2_5_wide_space", "metal_10um_space", "topmetal2_wide_space"]

# violations per rule, in the order of RULES
EXPECTED = {
    "clean": (0, 0, 0, 0, 0),
    "lu_b_inside": (0, 0, 0, 0, 0),
    "lu_b_outside": (1, 0, 0, 0, 0),
    "lu_b_diagonal": (1, 0, 0, 0, 0),
    "lu_b_long": (1, 0, 0, 0, 0),
    "lu_b_unconnected": (1, 0, 0, 0, 0),
    "lu_b_wells": (0, 0, 0, 0, 0),
    "m1_inside": (0, 0, 0, 0, 0),
    "m1_outside": (0, 1, 0, 0, 0),
    "m1_run": (0, 1, 0, 0, 0),
    "m1_width": (0, 4, 0, 0, 0),
    "hierarchy": (0, 2, 0, 0, 0),
    "mn_inside": (0, 0, 0, 0, 0),
    "mn_outside": (0, 0, 4, 0, 0),
    "m10_inside": (0, 0, 0, 0, 0),
    "m10_outside": (0, 0, 0, 2, 0),
    "tm2_inside": (0, 0, 0, 0, 0),
    "tm2_outside": (0, 0, 0, 0, 1),
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_layouts")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True)
    return folder


def run(path, top=None, netlist=None):
    command = [sys.executable, str(SCRIPT), str(path)] + ([top] if top else [])
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment)


def counts(result):
    found = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return {name: int(value) for name, value in found.items()}


# KNOWN ANSWERS

@pytest.mark.parametrize("name", EXPECTED)
def test_counts(cases, name):
    result = run(cases / f"{name}.gds", name)
    assert result.returncode == 0, result.stderr
    assert counts(result) == dict(zip(RULES, EXPECTED[name]))
    assert len(result.stdout.splitlines()) == len(RULES)
    described = [line for line in result.stderr.splitlines() if not line.startswith("note:")]
    assert len(described) == sum(EXPECTED[name])


def test_violation_locations(cases):
    assert "x 21.000..21.500 y 0.000..1.000" in run(cases / "lu_b_outside.gds").stderr
    assert "x 0.000..2.000 y 0.400..0.610" in run(cases / "m1_outside.gds").stderr
    metals = re.findall(r"^metal2_5_wide_space: (Metal\d)", run(cases / "mn_outside.gds").stderr, re.MULTILINE)
    assert metals == ["Metal2", "Metal3", "Metal4", "Metal5"]


def test_empty_layer_is_noted(cases):
    result = run(cases / "m1_inside.gds")
    assert result.returncode == 0
    assert "note: TopMetal2 134/0 is empty" in result.stderr
    assert "note: Activ 1/0 is empty" in result.stderr


# INPUTS THAT MUST FAIL

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("content", [b"", b"not a layout\n", bytes(range(256)) * 8])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_truncated_file(cases, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes((cases / "clean.gds").read_bytes()[:200])
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["two_tops", "no_cells"])
def test_top_cell_count(cases, name):
    result = run(cases / f"{name}.gds")
    assert result.returncode != 0
    assert result.stdout == ""


def test_wrong_top_cell(cases):
    result = run(cases / "clean.gds", "fossa_ota")
    assert result.returncode != 0
    assert result.stdout == ""


def test_rule_off_the_grid_is_not_printed(cases):
    result = run(cases / "coarse_grid.gds")
    assert result.returncode != 0
    assert set(counts(result)) == {"lu_b", "metal1_wide_space"}


# PORTS AGAINST THE SIMULATED NETLIST
def labelled_layout(folder):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ports")
    metal = layout.layer(8, 0)
    cell.shapes(metal).insert(db.DBox(0, 0, 2, 2))
    for name, x in (("a", 0.5), ("b", 1.5)):
        cell.shapes(layout.layer(8, 25)).insert(db.DText(name, x, 1.0))
    path = folder / "ports.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("ports, passes", [("a b", True), ("b a", True), ("a b c", False), ("c", False)])
def test_ports_against_netlist(tmp_path, ports, passes):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.subckt other x\n.ends\n.subckt ports {ports}\n.ends ports\n")
    result = run(labelled_layout(tmp_path), "ports", netlist)
    if passes:
        assert result.returncode == 0, result.stderr
        assert counts(result) == dict(zip(RULES, (0, 0, 0, 0, 0)))
    else:
        assert result.returncode != 0 and counts(result) == {}
        assert "c" in result.stderr.split("ports")[-1]


def test_ports_without_subckt_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other a b\n.ends\n")
    result = run(labelled_layout(tmp_path), "ports", netlist)
    assert result.returncode != 0 and counts(result) == {} and "no .subckt ports" in result.stderr


def test_ports_missing_netlist_fails(tmp_path):
    result = run(labelled_layout(tmp_path), "ports", tmp_path / "absent.spice")
    assert result.returncode != 0 and counts(result) == {}

