#!/usr/bin/env python3
import sys
from pathlib import Path

# pin order is the port order of each subcircuit
CELLS = {
    "fossa_tg": (["a:inout", "en:in", "enb:in", "vdd:inout", "vss:inout"], ["b:inout"]),
    "fossa_cmfb": (["sp:in", "sn:in", "ref:in", "bias:in", "ph1:in", "ph1b:in", "ph2:in", "ph2b:in",
                    "vdd:inout", "vss:inout"], ["ctl:out"]),
    "fossa_ota": (["inp:in", "inn:in", "vcm:in", "nbias:in", "ph1:in", "ph1b:in",
                   "ph2:in", "ph2b:in", "vdd:inout", "vss:inout"], ["outp:out", "outn:out"]),
    "fossa_bias": (["iref:in", "vcm:inout", "vdd:inout", "vss:inout"], ["nbias:out"]),
    "fossa_clkgen": (["clk:in", "vdd:inout", "vss:inout"],
                     ["ph1:out", "ph1b:out", "ph1e:out", "ph1eb:out", "ph2:out", "ph2b:out", "ph2e:out",
                      "ph2eb:out"]),
    "fossa_sc1": (["inp:in", "inn:in", "fbp:in", "fbn:in", "trimp:in", "trimn:in", "vcm:in", "ph1:in", "ph1b:in", "ph1e:in",
                   "ph1eb:in", "ph2:in", "ph2b:in", "ph2e:in", "ph2eb:in", "vdd:inout", "vss:inout"],
                  ["vgp:inout", "vgn:inout", "o1p:inout", "o1n:inout"]),
    "fossa_sc2": (["v1p:in", "v1n:in", "vcm:in", "ph1:in", "ph1b:in", "ph1e:in", "ph1eb:in", "ph2:in",
                   "ph2b:in", "ph2e:in", "ph2eb:in", "vdd:inout", "vss:inout"],
                  ["vgp:inout", "vgn:inout", "o2p:inout", "o2n:inout"]),
    "fossa_trim": (["trim6:in", "trim5:in", "trim4:in", "trim3:in", "trim2:in", "trim1:in", "trim0:in", "vcm:inout",
                    "vdd:inout", "vss:inout"], ["trimp:out", "trimn:out"]),
}


def symbol(left, right):
    rows = max(len(left), len(right))
    top = -10 * (rows + 1)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n'
             'generator="xschem/symbols.py"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -60 {top} 60 {top} {{}}", f"L 4 -60 {-top} 60 {-top} {{}}",
             f"L 4 -60 {top} -60 {-top} {{}}", f"L 4 60 {top} 60 {-top} {{}}"]
    pins, art = [], []
    for side, names in ((-1, left), (1, right)):
        for index, pin in enumerate(names):
            name, direction = pin.split(":")
            y = top + 20 * (index + 1)
            x = 80 * side
            pins.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
            art.append(f"L 7 {60 * side} {y} {x} {y} {{}}")
            art.append(f"T {{{name}}} {55 * side} {y - 6} 0 {1 if side > 0 else 0} 0.2 0.2 {{}}")
    lines += pins + art
    lines.append(f"T {{@symname}} 0 {top - 20} 0 0 0.25 0.25 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {-top + 5} 0 0 0.2 0.2 {{hcenter=true}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    here = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    for cell, (left, right) in CELLS.items():
        (here / f"{cell}.sym").write_text(symbol(left, right))
