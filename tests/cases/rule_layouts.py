import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell.block": (46, 21),
    "Cont": (6, 0), "IND": (27, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}


class Sketch:
    def __init__(self, name, dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.name = name
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.cell).shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, x, y, contacted=True):
        self.box("Activ", x, y, x + 1, y + 1)
        self.box("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)
        if contacted:
            self.box("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)
            self.box("Metal1", x + 0.35, y + 0.35, x + 0.65, y + 0.65)

    def n_active(self, x, y, width=1.0, height=1.0):
        self.box("Activ", x, y, x + width, y + height)

    def pair(self, layer, x, y, width, space, run, other_width=None, vertical=False, cell=None):
        # two lines along x, or along y when vertical, beside each other over the run
        other_width = width if other_width is None else other_width
        lines = [(x, y, x + run, y + width), (x, y + width + space, x + run, y + width + space + other_width)]
        for left, bottom, right, top in lines:
            if vertical:
                left, bottom, right, top = x + (bottom - y), y + (left - x), x + (top - y), y + (right - x)
            self.box(layer, left, bottom, right, top, cell)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


# LU.B CASES
def lu_b_distance(name, reach):
    sketch = Sketch(name)
    sketch.tie(0, 0)
    sketch.n_active(reach, 0)  # far edge `reach` from the tie edge
    return sketch


def lu_b_diagonal(sketch):
    sketch.tie(0, 0)
    sketch.n_active(13.79, 13.79)  # far corner 19.50 um from the tie corner
    sketch.n_active(-14.5, -14.5)  # far corner 20.51 um away, 14.5 um on each axis
    return sketch


def lu_b_long(sketch):
    sketch.tie(0, 0)
    sketch.n_active(6.0, 0, width=15.5)  # starts 5 um away, ends 20.5 um away
    return sketch


def lu_b_unconnected(sketch):
    sketch.tie(0, 0, contacted=False)
    sketch.box("NWell", 10, -2, 16, 4)
    sketch.tie(12, 0)  # P+ inside the NWell is no substrate tie
    sketch.n_active(6.0, 0)  # 5 um from either, with no tie anywhere
    return sketch


def lu_b_wells(sketch):
    sketch.box("NWell", 0, 0, 10, 10)
    sketch.n_active(4, 4)
    sketch.box("PWell.block", 50, 0, 60, 10)
    sketch.n_active(54, 4)
    sketch.box("Activ", 100, 0, 101, 1)  # P+ without tie needs nothing
    sketch.box("pSD", 99.8, -0.2, 101.2, 1.2)
    sketch.box("Activ", 150, 0, 151, 1)  # nSD.block turns the area off
    sketch.box("nSD.block", 149.8, -0.2, 151.2, 1.2)
    return sketch


# METAL1 CASES
def m1_space(name, space):
    sketch = Sketch(name)
    sketch.pair("Metal1", 0, 0, 0.4, space, 2.0)
    return sketch


def m1_run(sketch):
    for row, run in enumerate([0.9, 1.0, 1.05]):
        sketch.box("Metal1", 0, row * 5, 5, row * 5 + 0.4)
        sketch.box("Metal1", 2, row * 5 + 0.61, 2 + run, row * 5 + 1.01)
    return sketch


def m1_width(sketch):
    sketch.pair("Metal1", 0, 0, 0.3, 0.21, 5.0)  # exactly 0.3 um is not wider
    sketch.pair("Metal1", 0, 5, 0.2, 0.21, 5.0, other_width=0.31)
    sketch.pair("Metal1", 0, 10, 0.31, 0.21, 5.0, other_width=0.2)
    sketch.pair("Metal1", 10, 0, 0.31, 0.21, 5.0, other_width=0.2, vertical=True)
    sketch.pair("Metal1", 15, 0, 0.2, 0.21, 5.0, other_width=0.31, vertical=True)
    return sketch


def hierarchy(sketch):
    child = sketch.layout.create_cell("hierarchy_pair")
    sketch.pair("Metal1", 0, 0, 0.4, 0.21, 2.0, cell=child)
    transform = db.DCplxTrans(1.0, 0, False, 0, 0)
    step = db.DVector(0, 10)
    sketch.cell.insert(db.DCellInstArray(child.cell_index(), transform, step, db.DVector(), 2, 1))
    return sketch


# METAL2 TO METAL5 CASES
def mn_space(name, space):
    sketch = Sketch(name)
    for row, layer in enumerate(["Metal2", "Metal3", "Metal4", "Metal5"]):
        sketch.pair(layer, 0, row * 5, 0.5, space, 2.0)
    sketch.pair("Metal2", 10, 0, 0.39, 0.23, 2.0)  # not wider than 0.39 um
    sketch.pair("Metal1", 10, 5, 0.5, space, 2.0)  # legal on Metal1
    return sketch


# 10 UM CASES
def m10_space(name, space):
    sketch = Sketch(name)
    sketch.pair("Metal1", 0, 0, 11.0, space, 12.0)
    sketch.pair("Metal4", 0, 30, 11.0, space, 12.0)
    sketch.pair("Metal2", 30, 0, 10.0, 0.59, 12.0)  # exactly 10 um is not wider
    sketch.pair("Metal3", 30, 30, 11.0, 0.59, 9.5)  # run under 10 um
    return sketch


# TOPMETAL2 CASES
def tm2_space(name, space):
    sketch = Sketch(name)
    sketch.pair("TopMetal2", 0, 0, 6.0, space, 60.0)
    sketch.pair("TopMetal2", 0, 30, 6.0, 4.9, 45.0)  # run under 50 um
    sketch.pair("TopMetal2", 0, 60, 6.0, 4.9, 60.0)
    sketch.box("IND", -5, 55, 65, 85)
    return sketch


def clean(sketch):
    sketch.tie(0, 0)
    sketch.n_active(19.0, 0)
    sketch.box("NWell", 30, -2, 40, 4)
    sketch.n_active(34, 0)
    sketch.pair("Metal1", 0, 10, 0.4, 0.22, 2.0)
    for row, layer in enumerate(["Metal2", "Metal3", "Metal4", "Metal5"]):
        sketch.pair(layer, 0, 15 + row * 5, 0.5, 0.24, 2.0)
    sketch.pair("Metal1", 10, 10, 11.0, 0.6, 12.0)
    sketch.pair("TopMetal2", 0, 50, 6.0, 5.0, 60.0)
    return sketch


# FAILING INPUTS
def two_tops(sketch):
    sketch.layout.create_cell("second_top")
    sketch.tie(0, 0)
    return sketch


def no_cells(sketch):
    sketch.layout.delete_cell(sketch.cell.cell_index())
    return sketch


def coarse_grid(sketch):
    sketch.pair("Metal2", 0, 0, 0.5, 0.24, 2.0)  # 0.195 um is off a 2 nm grid
    return sketch


CASES = {
    "clean": lambda: clean(Sketch("clean")),
    "lu_b_inside": lambda: lu_b_distance("lu_b_inside", 19.5),
    "lu_b_outside": lambda: lu_b_distance("lu_b_outside", 20.5),
    "lu_b_diagonal": lambda: lu_b_diagonal(Sketch("lu_b_diagonal")),
    "lu_b_long": lambda: lu_b_long(Sketch("lu_b_long")),
    "lu_b_unconnected": lambda: lu_b_unconnected(Sketch("lu_b_unconnected")),
    "lu_b_wells": lambda: lu_b_wells(Sketch("lu_b_wells")),
    "m1_inside": lambda: m1_space("m1_inside", 0.23),
    "m1_outside": lambda: m1_space("m1_outside", 0.21),
    "m1_run": lambda: m1_run(Sketch("m1_run")),
    "m1_width": lambda: m1_width(Sketch("m1_width")),
    "hierarchy": lambda: hierarchy(Sketch("hierarchy")),
    "mn_inside": lambda: mn_space("mn_inside", 0.25),
    "mn_outside": lambda: mn_space("mn_outside", 0.23),
    "m10_inside": lambda: m10_space("m10_inside", 0.61),
    "m10_outside": lambda: m10_space("m10_outside", 0.59),
    "tm2_inside": lambda: tm2_space("tm2_inside", 5.1),
    "tm2_outside": lambda: tm2_space("tm2_outside", 4.9),
    "two_tops": lambda: two_tops(Sketch("two_tops")),
    "no_cells": lambda: no_cells(Sketch("no_cells")),
    "coarse_grid": lambda: coarse_grid(Sketch("coarse_grid", dbu=0.002)),
}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_layouts.py FOLDER")
    os.makedirs(sys.argv[1], exist_ok=True)
    for build in CASES.values():
        build().write(sys.argv[1])
