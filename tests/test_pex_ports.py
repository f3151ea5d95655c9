import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import pex_ports  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run(tmp_path, drawn, schematic, cell="cell"):
    output = tmp_path / "out.spice"
    code = pex_ports.main([str(drawn), str(schematic), cell, str(output)])
    return code, output.read_text() if output.exists() else None


def test_schematic_port_order(tmp_path):
    code, text = run(tmp_path, CASES / "pex_drawn.spice", CASES / "pex_schematic.spice")
    assert code == 0
    assert ".subckt cell in out bias vdd vss\n" in text
    assert "mid vss 1.25f" in text


def test_slash_names_become_plain(tmp_path):
    code, text = run(tmp_path, CASES / "pex_drawn.spice", CASES / "pex_schematic.spice")
    assert code == 0
    assert "/" not in text
    assert "X2 xa_Mp8_D vdd cap_cmim l=7.05u w=7.05u" in text
    assert "M=2" in text


def test_unlabelled_port_fails(tmp_path, capsys):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt cell in out bias vdd vss enable\n.ends\n")
    code, text = run(tmp_path, CASES / "pex_drawn.spice", schematic)
    assert code == 1 and text is None
    assert "enable" in capsys.readouterr().err


def test_other_cell_fails(tmp_path, capsys):
    code, text = run(tmp_path, CASES / "pex_drawn.spice", CASES / "pex_schematic.spice", cell="other")
    assert code == 1 and text is None
    assert "no .subckt other" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    code, text = run(tmp_path, tmp_path / "absent.spice", CASES / "pex_schematic.spice")
    assert code == 1 and text is None


def test_wrong_arguments(tmp_path):
    assert pex_ports.main(["only-one"]) == 2
