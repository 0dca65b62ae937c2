#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cuts_draw.py   small drawn cells with known cut counts
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "psd": (14, 0), "nwell": (31, 0),
    "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0),
}
CUT_WIDTH = {"cont": 0.16, "via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19,
             "topvia1": 0.42, "topvia2": 0.90}


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, layer, x, y):
        half = CUT_WIDTH[layer] / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, text, layer, x, y):
        number = LAYERS[layer][0]
        index = self.layout.layer(number, 25)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(str(path))


def steps(first, last, pitch):
    count = round((last - first) / pitch) + 1
    return [first + index * pitch for index in range(count)]


# ------------------------------------------------------------------------------
# pad_devices
# ------------------------------------------------------------------------------

# Two devices face a TopMetal2 pad, MP_PAD above it in an n-well and MN_PAD
# below it. Distances u grow away from the pad centre, and y = sign * u.
# Strips are 1 um wide and gates 0.5 um long, so a unit of source, drain and
# source is 3 um. Every strip carries 19 contacts, and each drain 15 Via1,
# 14 Via2, 13 Via3, 12 Via4 and 4 TopVia1. A gate row on the rail inside
# the ring holds 4 Via1 that no path counts.
def draw_device(cell, units, sign, rail, p_type, extra_cut):
    def box(layer, x1, u1, x2, u2):
        cell.box(layer, x1, sign * u1, x2, sign * u2)

    def cut(layer, x, u):
        cell.cut(layer, x, sign * u)

    width = 3 * units + 1
    left = -width / 2
    strips = [left + 1.5 * index for index in range(2 * units + 1)]

    # device, gates, implant and well
    box("activ", left, 30, -left, 40)
    for strip in strips[:-1]:
        box("gatpoly", strip + 1.0, 29.5, strip + 1.5, 40.5)
    if p_type:
        box("psd", left, 30, -left, 40)
        box("nwell", left - 6, 25, -left + 6, 47)

    # guard ring and a collector ring outside it
    for edge, inner, outer_u in ((3, 28, 44), (5, 26, 46)):
        for x1, u1, x2, u2 in ((left - edge, inner, -left + edge, inner + 0.5),
                               (left - edge, outer_u - 0.5, -left + edge, outer_u),
                               (left - edge, inner, left - edge + 0.5, outer_u),
                               (-left + edge - 0.5, inner, -left + edge, outer_u)):
            box("activ", x1, u1, x2, u2)
            if edge == 3:
                box("metal1", x1, u1, x2, u2)
                if not p_type:
                    box("psd", x1, u1, x2, u2)
            elif p_type:
                box("psd", x1, u1, x2, u2)
    ring_x = left - 2.75
    for x in steps(left - 2.75, -left + 2.75, 0.5):
        cut("cont", x, 28.25)
        cut("cont", x, 43.75)
    for u in steps(29.0, 43.0, 0.5):
        cut("cont", ring_x, u)
        cut("cont", -ring_x, u)

    # ring Via1, pad row and side columns, and the bands above them
    box("metal2", left - 3, 27.3, -left + 3, 28.6)
    for x in steps(left - 2.5, -left + 2.5, 0.5):
        cut("via1", x, 28.25)
    for side in (1, -1):
        box("metal2", side * (left - 5), 29.5, side * (left - 2.5), 45.0)
        box("metal3", side * (left - 5), 29.5, side * (left - 2.5), 45.0)
        for u in steps(31.0, 39.0, 1.0):
            cut("via1", side * ring_x, u)
        for u in steps(31.5, 39.5, 1.0):
            cut("via2", side * (left - 4), u)

    # gate row, on the rail through the ring Metal1
    box("metal1", left - 2.6, 29.0, -left + 2.6, 29.3)
    for x in (-1.5, -0.5, 0.5, 1.5):
        cut("via1", x, 29.15)

    # source strips up into the bar, drain strips up to the plate
    for index, strip in enumerate(strips):
        x = strip + 0.5
        for u in steps(30.5, 39.5, 0.5):
            cut("cont", x, u)
        if index % 2 == 0:
            box("metal1", x - 0.3, 30.2, x + 0.3, 41.0)
            continue
        box("metal1", x - 0.3, 30.2, x + 0.3, 39.8)
        for layer in ("metal2", "metal3", "metal4"):
            box(layer, x - 0.2, 30.2, x + 0.2, 39.8)
        box("metal5", x - 0.35, 30.2, x + 0.35, 39.8)
        for layer, count in (("via1", 15), ("via2", 14), ("via3", 13), ("via4", 12)):
            for u in steps(30.6, 30.6 + 0.6 * (count - 1), 0.6):
                cut(layer, x, u)
        for u in (31.0, 33.0, 35.0, 37.0):
            cut("topvia1", x, u)
    if extra_cut:
        cut("cont", strips[1] + 0.5, 30.25)

    # TopMetal1 plate to the TopVia2 band under the pad
    first, last = strips[1] + 0.5, strips[-2] + 0.5
    box("topmetal1", first - 1, 15, last + 1, 40)
    for x in steps(first, first + 2.0 * int((last - first) / 2.0), 2.0):
        for u in (16.0, 17.5):
            cut("topvia2", x, u)

    # bar, its Metal2 and the Metal3 bus
    box("metal1", left - 3, 40.5, -left + 3, 45.0)
    for x in steps(left - 2.5, -left + 2.5, 1.0):
        for u in (41.0, 42.0, 43.0, 44.0):
            cut("via1", x, u)
    box("metal2", left - 5, 40.5, -left + 5, 45.5)
    box("metal3", left - 5, 40.5, -left + 5, 48.0)
    for x in steps(left - 4.5, -left + 4.5, 1.0):
        for u in (41.5, 42.5, 43.5, 44.5):
            cut("via2", x, u)
    return rail, 0.0, sign * 46.0


def draw_pad_devices(case):
    cell = Cell("pad_devices")
    cell.box("topmetal2", -20, -20, 20, 20)
    cell.label("PAD", "topmetal2", 0, 0)
    labels = [draw_device(cell, 3, 1, "VDD", True, False),
              draw_device(cell, 4, -1, "VSS", False, case == "pad_devices_extra_cut")]
    for rail, x, y in labels:
        if not (case == "pad_devices_no_label" and rail == "VSS"):
            cell.label(rail, "metal3", x, y)
    return cell


# ------------------------------------------------------------------------------
# clamp_n
# ------------------------------------------------------------------------------

# Four units of four fingers at (+-6, +-8), with three drain and two source
# strips each, a p+ tap row below each unit row and above the top one, a
# Metal3 strap over each half of a row and a bus on either side. Each drain
# strip has 10 contacts, 8 Via1 and 4 Via2, each source strip 10 contacts,
# 7 Via1 and 3 Via2. The gate bars of the far row hold 5 Via1, those of the
# near row 6.
def draw_clamp_n(case):
    cell = Cell("clamp_n")
    rows = (-8.0, 8.0)
    columns = (-6.0, 6.0)

    for y in rows:
        for x in columns:
            left = x - 2.05
            cell.box("activ", left, y - 3, x + 2.05, y + 3)
            for index in range(5):
                strip = left + 0.9 * index
                centre = strip + 0.25
                if index < 4:
                    cell.box("gatpoly", strip + 0.5, y - 3.5, strip + 0.9, y + 3.5)
                for layer in ("metal1", "metal2"):
                    cell.box(layer, centre - 0.2, y - 3, centre + 0.2, y + 3)
                for v in steps(-2.5, 2.0, 0.5):
                    cell.cut("cont", centre, y + v)
                drain = index % 2 == 0
                for v in steps(-2.4, -2.4 + 0.6 * ((8 if drain else 7) - 1), 0.6):
                    cell.cut("via1", centre, y + v)
                if drain:
                    for v in steps(0.5, 2.0, 0.5):
                        cell.cut("via2", centre, y + v)
                else:
                    for v in steps(-2.5, -1.5, 0.5):
                        cell.cut("via2", centre, y + v)

            # gate bar
            cell.box("metal1", x - 2, y + 3.3, x + 2, y + 3.7)
            count = 5 if y == rows[-1] else 6
            for v in steps(x - 1.5, x - 1.5 + 0.5 * (count - 1), 0.5):
                cell.cut("via1", v, y + 3.5)
        cell.box("metal2", -8.5, y + 3.3, 8.5, y + 3.7)
    cell.box("metal2", -0.4, rows[0] + 3.3, 0.4, rows[-1] + 3.7)
    cell.label("GATE", "metal2", 0, rows[0] + 3.5)

    # tap rows
    for y in [row - 4.5 for row in rows] + [rows[-1] + 4.5]:
        cell.box("activ", -10, y - 0.35, 10, y + 0.35)
        cell.box("psd", -10, y - 0.35, 10, y + 0.35)
        cell.box("metal1", -10, y - 0.4, 10, y + 0.4)
        cell.box("metal2", -10, y - 0.35, 10, y + 0.35)
        for x in steps(-9.5, 9.5, 1.0):
            cell.cut("cont", x, y)
        for x in steps(-9.0, 9.0, 2.0):
            cell.cut("via1", x, y)
            cell.cut("via2", x, y)
    cell.box("metal3", -12, rows[-1] + 3.9, 10, rows[-1] + 5.1)

    # straps and buses, Metal3 to TopMetal1
    def stack(x1, y1, x2, y2):
        for layer in ("metal3", "metal4", "metal5", "topmetal1"):
            cell.box(layer, x1, y1, x2, y2)

    for y in rows:
        stack(-10, y + 0.3, 12, y + 2.8)
        for v in (0.5, 1.5, 2.5):
            for x in steps(-9.5, 11.5, 1.0):
                cell.cut("via3", x, y + v)
            for x in steps(-9.5, 10.5, 2.0):
                cell.cut("via4", x, y + v)
        for x in steps(-9.0, 11.0, 2.0):
            cell.cut("topvia1", x, y + 1.55)

        stack(-12, y - 5.0, 10, y - 0.3)
        for v in (-4.5, -3.5, -2.5, -1.5, -0.5):
            for x in steps(-11.5, 9.5, 1.0):
                cell.cut("via3", x, y + v)
            for x in steps(-11.5, 8.5, 2.0):
                cell.cut("via4", x, y + v)
        for v in (-4.0, -2.0):
            for x in steps(-11.0, 9.0, 2.0):
                cell.cut("topvia1", x, y + v)

    for side, rail in ((1, "VDD"), (-1, "VSS")):
        stack(side * 12, -14, side * 16, 14)
        for y in steps(-13.5, 13.5, 1.0):
            for x in (12.5, 13.5, 14.5, 15.5):
                cell.cut("via3", side * x, y)
            for x in (12.5, 14.5):
                cell.cut("via4", side * x, y)
        for y in steps(-13.0, 13.0, 2.0):
            for x in (13.0, 15.0):
                cell.cut("topvia1", side * x, y)
        cell.label(rail, "metal4", side * 14, 0)
    return cell


CASES = {
    "pad_devices":           draw_pad_devices,
    "pad_devices_extra_cut": draw_pad_devices,
    "pad_devices_no_label":  draw_pad_devices,
    "clamp_n":               draw_clamp_n,
}


def main():
    parser = argparse.ArgumentParser(description="write a small drawn cell of known cut counts")
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("gds", type=pathlib.Path)
    options = parser.parse_args()
    CASES[options.case](options.case).write(options.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
