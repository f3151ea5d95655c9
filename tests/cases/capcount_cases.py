import sys
from pathlib import Path

HEADER = "* written by tests/cases/capcount_cases.py"
PORTS = {
    "fossa_sc1": "inp inn fbp fbn trimp trimn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss vgp vgn o1p o1n",
    "fossa_sc2": "v1p v1n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss vgp vgn o2p o2n",
}
NOMINAL = {"fossa_sc1": {"int": 20, "first": 6, "second": 6, "trim": 1},
           "fossa_sc2": {"int": 20, "first": 8, "second": 11}}
SMALL = {"fossa_sc1": {"int": 4, "first": 1, "second": 1, "trim": 1}, "fossa_sc2": {"int": 4, "first": 2, "second": 2}}


def trim_units(counts, index, host=None, phases=None, own_top=()):
    """Trim units of fossa_sc1, each side on the top plate of the first group of the side that host names."""
    lines = []
    for number, side in enumerate("np"):
        left = f"n{8 + number}"
        sample, reset = (phases or {}).get(side, ("ph1", "ph2"))
        top = "n1" if (host or {}).get(side, side) == "n" else "n3"
        lines += [f"xt{2 * number} trim{side} {sample} {sample}b vdd vss {left} fossa_tg",
                  f"xt{2 * number + 1} vcm {reset} {reset}b vdd vss {left} fossa_tg",
                  f"xwt{number} {left} vss cparasitic C=12f"]
        if side in own_top:
            top = f"n{10 + number}"
            lines += [f"xt{2 * number + 4} {top} ph1e ph1eb vdd vss vcm fossa_tg",
                      f"xt{2 * number + 5} {top} ph2e ph2eb vdd vss vg{side} fossa_tg"]
        for _ in range(counts.get(("trim", side), 0)):
            index += 1
            lines.append(f"xc{index} {top} {left} cap_cmim w=9.95u l=9.95u m=1")
    return lines, index


def network(cell, counts, unit="9.95u", right_vg=None, trim=None):
    """counts maps (group, side) to units; plate nodes are numbered so that only the wiring tells the branches apart.

    trim holds the keywords of trim_units for fossa_sc1."""
    out = "o1" if cell == "fossa_sc1" else "o2"
    sources = {"fossa_sc1": {("first", "n"): "inn", ("first", "p"): "inp", ("second", "n"): "fbp",
                             ("second", "p"): "fbn"},
               "fossa_sc2": {("first", "n"): "v1p", ("first", "p"): "v1n", ("second", "n"): "o2p",
                             ("second", "p"): "o2n"}}[cell]
    transfer = "ph2e" if cell == "fossa_sc1" else "ph1e"
    hold = "ph1e" if transfer == "ph2e" else "ph2e"
    lines = [HEADER, f"* synthetic {cell}", f".subckt {cell} {PORTS[cell]}"]
    index = 0
    for number, key in enumerate(sorted(sources)):
        group, side = key
        left, right = f"n{2 * number}", f"n{2 * number + 1}"
        vg = (right_vg or {}).get(key, "vgn" if side == "n" else "vgp")
        lines += [f"xs{4 * number} {sources[key]} ph1 ph1b vdd vss {left} fossa_tg",
                  f"xs{4 * number + 1} vcm ph2 ph2b vdd vss {left} fossa_tg",
                  f"xs{4 * number + 2} {right} {hold} {hold}b vdd vss vcm fossa_tg",
                  f"xs{4 * number + 3} {right} {transfer} {transfer}b vdd vss {vg} fossa_tg",
                  f"xw{number} {left} vss cparasitic C=20f"]
        for _ in range(counts[key]):
            index += 1
            lines.append(f"xc{index} {right} {left} cap_cmim w={unit} l={unit} m=1")
    if cell == "fossa_sc1":
        found, index = trim_units(counts, index, **(trim or {}))
        lines += found
    for side, vg, output in (("n", "vgn", out + "p"), ("p", "vgp", out + "n")):
        for _ in range(counts[("int", side)]):
            index += 1
            lines.append(f"xc{index} {vg} {output} cap_cmim w={unit} l={unit} m=1")
    lines.append(".ends")
    return lines


def counts_of(table, changes=None):
    counts = {(group, side): units for group, units in table.items() for side in "np"}
    counts.update(changes or {})
    return counts


def main(output):
    def write(name, lines):
        (output / f"capcount_{name}.spice").write_text("\n".join(lines) + "\n")

    for cell, short in (("fossa_sc1", "sc1"), ("fossa_sc2", "sc2")):
        write(f"nominal_{short}", network(cell, counts_of(NOMINAL[cell])))
        write(f"small_{short}", network(cell, counts_of(SMALL[cell])))

    write("k5plus_sc2", network("fossa_sc2", counts_of(NOMINAL["fossa_sc2"], {("first", "n"): 9, ("first", "p"): 9})))

    wrong = network("fossa_sc2", counts_of(NOMINAL["fossa_sc2"]))
    first_k4 = next(i for i, line in enumerate(wrong) if line.startswith("xc") and " n5 n4 " in line)
    wrong[first_k4] = wrong[first_k4].replace("w=9.95u l=9.95u", "w=7u l=7u")
    write("wrongunit_sc2", wrong)

    write("sidesn_sc1", network("fossa_sc1", counts_of(NOMINAL["fossa_sc1"], {("second", "n"): 7})))
    write("sidesp_sc1", network("fossa_sc1", counts_of(NOMINAL["fossa_sc1"], {("second", "p"): 7})))

    garbled = network("fossa_sc1", counts_of(NOMINAL["fossa_sc1"]))
    first_cap = next(i for i, line in enumerate(garbled) if line.startswith("xc"))
    garbled[first_cap] = garbled[first_cap].replace(" n1 n0 ", " n1 ")
    write("garbled_sc1", garbled)

    write("swapped_sc1", network("fossa_sc1", counts_of(NOMINAL["fossa_sc1"]), right_vg={("second", "n"): "vgp"}))

    write("notrim_sc1", network("fossa_sc1", counts_of(NOMINAL["fossa_sc1"], {("trim", "n"): 0, ("trim", "p"): 0})))
    write("trimoneside_sc1", network("fossa_sc1", counts_of(NOMINAL["fossa_sc1"], {("trim", "p"): 0})))
    write("trimphases_sc1", network("fossa_sc1", counts_of(NOMINAL["fossa_sc1"]),
                                    trim={"phases": {"p": ("ph2", "ph1")}}))
    write("trimcrossed_sc1", network("fossa_sc1", counts_of(NOMINAL["fossa_sc1"]), trim={"host": {"n": "p"}}))
    write("trimowntop_sc1", network("fossa_sc1", counts_of(NOMINAL["fossa_sc1"]), trim={"own_top": ("n",)}))


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent)
