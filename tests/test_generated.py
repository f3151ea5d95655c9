import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"


def regenerate(*arguments):
    subprocess.run([sys.executable, *arguments], check=True, cwd=ROOT)


def test_symbols(tmp_path):
    regenerate("xschem/symbols.py", str(tmp_path))
    written = sorted(tmp_path.glob("*.sym"))
    assert len(written) == 8
    for symbol in written:
        assert symbol.read_text() == (XSCHEM / symbol.name).read_text(), symbol.name


def test_sc_networks(tmp_path):
    regenerate("xschem/sc_networks.py", str(tmp_path))
    for name in ("fossa_sc1.sch", "fossa_sc2.sch"):
        assert (tmp_path / name).read_text() == (XSCHEM / name).read_text(), name


def test_clkgen(tmp_path):
    output = tmp_path / "fossa_clkgen.sch"
    regenerate("xschem/clkgen_sheet.py", "xschem/clkgen_sizes.json", str(output))
    assert output.read_text() == (XSCHEM / "fossa_clkgen.sch").read_text()


def test_trim(tmp_path):
    output = tmp_path / "fossa_trim.sch"
    regenerate("xschem/trim_sheet.py", str(output))
    assert output.read_text() == (XSCHEM / "fossa_trim.sch").read_text()
