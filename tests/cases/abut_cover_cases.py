#!/usr/bin/env python3
# ============================================================================
# abut_cover_cases.py : small libraries for the tests of cover.py
# ============================================================================
# usage: abut_cover_cases.py OUTDIR
#
# Writes the GDS, layer properties, site LEF and configurations that
# tests/abut_cover.sh reads. Nothing here is committed output.

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
BOUNDARY = (189, 4)
HEIGHT = 3780

LAYERS = [
    ("Activ.drawing", ACTIV),
    ("GatPoly.drawing", GATPOLY),
    ("Cont.drawing", CONT),
    ("Metal1.drawing", METAL1),
    ("prBoundary.boundary", BOUNDARY),
]


def library():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def add(layout, cell, spec, shape):
    index = layout.layer(*spec)
    if isinstance(shape, db.Box):
        cell.shapes(index).insert(shape)
    else:
        cell.shapes(index).insert(db.Polygon([db.Point(x, y) for x, y in shape]))


def cell(layout, name, width, shapes, origin=(0, 0)):
    """A row cell with the given shapes, drawn at an origin."""
    made = layout.create_cell(name)
    dx, dy = origin
    add(layout, made, BOUNDARY, db.Box(dx, dy, dx + width, dy + HEIGHT))
    for spec, shape in shapes:
        if isinstance(shape, db.Box):
            shape = shape.moved(dx, dy)
        else:
            shape = [(x + dx, y + dy) for x, y in shape]
        add(layout, made, spec, shape)
    return made


def filler(layout, name="nokit_fill", dummies=False):
    """Rails, ties and tie contacts of a one-site row cell. Its dummies are an
    Activ that touches the tie, as the kit's filler has, and a Metal1 on the
    left side that is no rail."""
    shapes = [
        (METAL1, db.Box(0, -220, 480, 220)),
        (METAL1, db.Box(0, 3560, 480, 4000)),
        (ACTIV, db.Box(0, -150, 480, 150)),
        (ACTIV, db.Box(0, 3630, 480, 3930)),
        (CONT, db.Box(160, -80, 320, 80)),
        (CONT, db.Box(160, 3700, 320, 3860)),
    ]
    if dummies:
        shapes += [(ACTIV, db.Box(160, 150, 320, 1030)), (METAL1, db.Box(0, 600, 200, 1000))]
    return cell(layout, name, 480, shapes)


# ----------------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------------

def greedy_library(path):
    """The greedy order is cell_c, cell_b, tie_y, cell_a; tie_z ties with
    tie_y and is never needed."""
    layout = library()
    filler(layout)
    cell(layout, "cell_a", 960, [(METAL1, db.Box(100, 1000, 380, 1300))])
    cell(layout, "cell_b", 960, [(METAL1, db.Box(100, 1000, 860, 1200))], origin=(5000, 0))
    cell(layout, "cell_c", 960, [(METAL1, db.Box(500, 1200, 860, 1500))], origin=(-3000, 7000))
    cell(layout, "tie_z", 960, [(GATPOLY, db.Box(50, 2000, 910, 2100))])
    cell(layout, "tie_y", 960, [(GATPOLY, db.Box(50, 2000, 910, 2100))])
    layout.write(path)


def sides_library(path, left_name, right_name):
    """One cell nearer the left side, one nearer the right, an L, a stub
    joined to the rail and a filler with dummies."""
    layout = library()
    filler(layout)
    filler(layout, "nokit_fill_dummy", dummies=True)
    shapes = {
        left_name: [(METAL1, db.Box(60, 1000, 500, 1100))],
        right_name: [(METAL1, db.Box(460, 1000, 900, 1100))],
    }
    for name in sorted(shapes, reverse=True):
        cell(layout, name, 960, shapes[name])
    foot = [(80, 2000), (700, 2000), (700, 2400), (400, 2400), (400, 2100), (80, 2100)]
    cell(layout, "l_shape", 960, [(METAL1, foot)])
    stub = [(0, -220), (960, -220), (960, 220), (300, 220), (300, 600), (30, 600), (30, 220), (0, 220)]
    cell(layout, "stub", 960, [(METAL1, stub)])
    layout.write(path)


def two_boundaries(path):
    layout = library()
    filler(layout)
    doubled = cell(layout, "doubled", 960, [(METAL1, db.Box(100, 1000, 380, 1300))])
    add(layout, doubled, BOUNDARY, db.Box(2000, 0, 2960, HEIGHT))
    layout.write(path)


# ----------------------------------------------------------------------------
# Text inputs
# ----------------------------------------------------------------------------

def layer_properties(path, left_out=()):
    entries = []
    for name, (layer, datatype) in LAYERS:
        if name in left_out:
            continue
        entries.append(f" <properties>\n  <name>{name}</name>\n  <source>{layer}/{datatype}</source>\n </properties>")
    text = "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<layer-properties>\n" + "\n".join(entries) + "\n</layer-properties>\n"
    write(path, text)


def site_lef(path, site="CoreSite"):
    write(path, f"VERSION 5.8 ;\nSITE  {site}\n    CLASS       CORE ;\n    SIZE        0.48 BY 3.78 ;\nEND  {site}\n\nEND LIBRARY\n")


def write(path, text):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)


def main():
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)

    greedy_library(os.path.join(out, "greedy.gds"))
    sides_library(os.path.join(out, "sides_left_first.gds"), "a_near_left", "b_near_right")
    sides_library(os.path.join(out, "sides_right_first.gds"), "b_near_left", "a_near_right")
    two_boundaries(os.path.join(out, "two_boundaries.gds"))

    with open(os.path.join(out, "greedy.gds"), "rb") as handle:
        whole = handle.read()
    with open(os.path.join(out, "cut_short.gds"), "wb") as handle:
        handle.write(whole[: len(whole) // 2])
    with open(os.path.join(out, "garbled.gds"), "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58 this is no stream of records\n" * 4)

    layer_properties(os.path.join(out, "layers.lyp"))
    layer_properties(os.path.join(out, "no_gatpoly.lyp"), left_out=("GatPoly.drawing",))
    write(os.path.join(out, "garbled.lyp"), "<layer-properties>\n <properties>\n  <name>Activ.drawing\n")
    site_lef(os.path.join(out, "site.lef"))
    site_lef(os.path.join(out, "other_site.lef"), site="nokitSite")

    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tech", "sg13g2_rules.toml")) as handle:
        rules = handle.read()
    write(os.path.join(out, "no_m1_b.toml"), rules.replace("[M1_b]", "[M1_b_gone]"))

    write(os.path.join(out, "config_right.toml"), '[library]\nabuts = ["cell_c", "cell_b"]\n')
    write(os.path.join(out, "config_swapped.toml"), '[library]\nabuts = ["cell_b", "cell_c"]\n')
    write(os.path.join(out, "config_none.toml"), '[library]\ncells = ["be_xor3_1"]\n')


if __name__ == "__main__":
    main()
