# Usage: python3 layout/rules.py LAYOUT.gds [TOPCELL]
# Prints "rule = count" for LU.b and the wide-line spacing rules (M1.e, Mn.e,
# M1.f/Mn.f, TM2.bR) of SG13G2 and describes each violation on stderr. Only
# drawing layers are read, as in the kit's rule deck.
import math
import os
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Cont": (6, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
LOWER_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def fail(message):
    print(f"rules.py: {message}", file=sys.stderr)
    sys.exit(2)


class Design:
    def __init__(self, path, top_name):
        if not os.path.isfile(path):
            fail(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            fail(f"{path}: unreadable ({error})")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            fail(f"{path}: {len(tops)} top cells, one expected")
        if top_name and tops[0].name != top_name:
            fail(f"{path}: top cell is {tops[0].name}, not {top_name}")
        self.top = tops[0]
        self.regions = {}

    def dbu(self, microns):
        value = microns / self.layout.dbu
        if abs(value - round(value)) > 1e-6:
            fail(f"{microns} um is off the {self.layout.dbu} um database grid")
        return round(value)

    def __getitem__(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            if region.is_empty():
                print(f"note: {name} {LAYERS[name][0]}/{LAYERS[name][1]} is empty", file=sys.stderr)
            self.regions[name] = region.merged()
        return self.regions[name]

    def where(self, polygon):
        box = polygon.bbox()
        scale = self.layout.dbu
        return (f"x {box.left * scale:.3f}..{box.right * scale:.3f} "
                f"y {box.bottom * scale:.3f}..{box.top * scale:.3f} um")


# LU.B
def latchup(design, reach):
    substrate_free = design["NWell"] + design["PWell.block"]
    n_active = design["Activ"] - design["pSD"] - design["nSD.block"] - substrate_free
    contacted = design["Cont"] & design["Metal1"]
    ties = ((design["Activ"] & design["pSD"]) - substrate_free).interacting(contacted)

    # Every part of the N+ area is measured, not the whole polygon as in the kit's deck.
    # The circle has 128 vertices on its radius, so the reach is short by up to 6 nm.
    radius = design.dbu(reach)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 128)),
                                  round(radius * math.sin(2 * math.pi * k / 128))) for k in range(128)])
    far = n_active - ties.minkowski_sum(circle)
    found = []
    for polygon in far.merged().each():
        found.append(f"N+ active farther than {reach} um from a substrate tie, {design.where(polygon)}")
    return found


# WIDE-LINE SPACING
def wide_space(design, layers, width, run, space, exclude=None):
    found = []
    for name in layers:
        metal = design[name]
        candidates = metal if exclude is None else metal - design[exclude]
        half = design.dbu(width / 2)
        wide = candidates.sized(-half).sized(half)

        # Shielding must stay off. A wide line's own edge lies on its wide region and
        # would shield every pair of two wide lines.
        pairs = metal.separation_check(wide, design.dbu(space), metrics=db.Metrics.Projection,
                                       min_projection=design.dbu(run) + 1, shielded=False)

        # Both lines of a wide pair report the same gap, so count merged gaps.
        for polygon in pairs.polygons().merged().each():
            found.append(f"{name} space under {space} um beside a line wider than {width} um "
                         f"over more than {run} um, {design.where(polygon)}")
    return found


RULES = [
    ("lu_b", lambda design: latchup(design, 20.0)),
    ("metal1_wide_space", lambda design: wide_space(design, ["Metal1"], 0.3, 1.0, 0.22)),
    ("metal2_5_wide_space", lambda design: wide_space(design, LOWER_METALS[1:], 0.39, 1.0, 0.24)),
    ("metal_10um_space", lambda design: wide_space(design, LOWER_METALS, 10.0, 10.0, 0.6)),
    ("topmetal2_wide_space", lambda design: wide_space(design, ["TopMetal2"], 5.0, 50.0, 5.0, exclude="IND")),
]


# PORTS AGAINST THE SIMULATED NETLIST
def netlist_ports(path, cell):
    if not os.path.isfile(path):
        fail(f"{path}: no such netlist")
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if len(tokens) > 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            return [token for token in tokens[2:] if "=" not in token]
    fail(f"{path}: no .subckt {cell}")


def check_ports(design, path):
    """The measured GDS must be the cell that the sign-off simulates: every port labelled in its top cell."""
    labels = set()
    for index in design.layout.layer_indexes():
        for shape in design.top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    missing = [port for port in netlist_ports(path, design.top.name) if port not in labels]
    if missing:
        fail(f"{design.top.name} has no label for the ports {' '.join(missing)} of {path}")


def main(arguments):
    if len(arguments) not in (1, 2):
        fail("usage: rules.py LAYOUT.gds [TOPCELL]")
    design = Design(arguments[0], arguments[1] if len(arguments) == 2 else None)
    if os.environ.get("SIGNOFF_NETLIST"):
        check_ports(design, os.environ["SIGNOFF_NETLIST"])
    for name, rule in RULES:
        try:
            found = rule(design)
        except RuntimeError as error:
            fail(f"{name} not evaluated ({error})")
        for text in found:
            print(f"{name}: {text}", file=sys.stderr)
        print(f"{name} = {len(found)}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
