#!/usr/bin/env python3
# ============================================================================
# rule_check.py  Latch-up reach and wide-metal spacing on a GDS
# ============================================================================

import argparse
import math
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# SG13G2 layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

ACTIV      = (1, 0)
CONT       = (6, 0)
NSD_BLOCK  = (7, 21)
PSD        = (14, 0)
NWELL      = (31, 0)
PWELL_BLOCK = (46, 21)

METAL1     = (8, 0)
METAL2     = (10, 0)
METAL3     = (30, 0)
METAL4     = (50, 0)
METAL5     = (67, 0)
TOPMETAL2  = (134, 0)

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

TIE_REACH_UM = 20.0

# (rule, layer, width above, parallel run above, least space), all in um
WIDE_SPACING = [
    ("M1.e",  METAL1,    0.30,  1.0, 0.22),
    ("M1.f",  METAL1,   10.0,  10.0, 0.60),
    ("M2.e",  METAL2,    0.39,  1.0, 0.24),
    ("M2.f",  METAL2,   10.0,  10.0, 0.60),
    ("M3.e",  METAL3,    0.39,  1.0, 0.24),
    ("M3.f",  METAL3,   10.0,  10.0, 0.60),
    ("M4.e",  METAL4,    0.39,  1.0, 0.24),
    ("M4.f",  METAL4,   10.0,  10.0, 0.60),
    ("M5.e",  METAL5,    0.39,  1.0, 0.24),
    ("M5.f",  METAL5,   10.0,  10.0, 0.60),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.00),
]

CIRCLE_POINTS = 256


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as problem:
        raise InputError(f"cannot read {path}: {problem}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"{path} has no cell {top_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise InputError(f"{path} has {len(tops)} top cells, name one with --top")
        top = tops[0]

    if top.bbox().empty():
        raise InputError(f"cell {top.name} in {path} is empty")
    return layout, top


def check_netlist(path, layout, top):
    """The netlist must hold the cell as a subcircuit whose every port is labelled in the cell."""
    try:
        with open(path) as source:
            text = source.read()
    except OSError as problem:
        raise InputError(f"cannot read {path}: {problem}")

    text = text.replace("\n+", " ")
    ports = None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == top.name:
            ports = [word for word in words[2:] if "=" not in word]
    if ports is None:
        raise InputError(f"{path} has no subcircuit {top.name}")

    labels = {shape.text_string for index in layout.layer_indexes()
              for shape in top.shapes(index).each() if shape.is_text()}
    missing = [port for port in ports if port not in labels]
    if missing:
        raise InputError(f"ports of {top.name} with no label in the layout: {' '.join(missing)}")


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# ----------------------------------------------------------------------------
# LU.b, N+ area outside n-well within reach of a substrate tie
# ----------------------------------------------------------------------------

def disc(radius_dbu):
    # The polygon is drawn outside the circle by at most one database unit,
    # so a tie exactly at the reach still covers its target.
    outer = radius_dbu / math.cos(math.pi / CIRCLE_POINTS)
    points = [db.Point(round(outer * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(outer * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_reach(layout, top):
    activ = shapes(layout, top, ACTIV)
    outside_well = activ - shapes(layout, top, NWELL) - shapes(layout, top, PWELL_BLOCK)
    p_plus = shapes(layout, top, PSD)
    n_plus = outside_well - p_plus - shapes(layout, top, NSD_BLOCK)
    ties = (outside_well & p_plus).interacting(shapes(layout, top, CONT))

    if n_plus.is_empty():
        return db.Region(), 0
    reach = round(TIE_REACH_UM / layout.dbu)
    covered = db.Region()
    for tie in ties.each():
        covered.insert(tie.minkowski_sum(disc(reach), False))
    covered.merge()
    return n_plus - covered, ties.count()


# ----------------------------------------------------------------------------
# Space beside a wide line
# ----------------------------------------------------------------------------

def wide_spacing(layout, top, layer, width_um, run_um, space_um):
    metal = shapes(layout, top, layer)
    half = round(width_um / layout.dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.EdgePairs()
    return metal.separation_check(
        wide, round(space_um / layout.dbu),
        min_projection=round(run_um / layout.dbu) + 1)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="netlist whose subcircuit of the same name the layout must label")
    options = parser.parse_args(argv)

    try:
        layout, top = load(options.gds, options.top)
        if options.netlist:
            check_netlist(options.netlist, layout, top)
    except InputError as problem:
        print(f"rule_check: {problem}", file=sys.stderr)
        return 2

    dbu = layout.dbu
    failed = False
    print(f"rule_check: {options.gds} cell {top.name}")

    spacing = 0
    left, ties = tie_reach(layout, top)
    print(f"LU.b   {left.count():4d} violations  (N+ beyond {TIE_REACH_UM:g} um of {ties} substrate ties)")
    for polygon in left.each():
        print(f"    {where(polygon.bbox(), dbu)}")
    failed |= not left.is_empty()

    for rule, layer, width, run, space in WIDE_SPACING:
        found = wide_spacing(layout, top, layer, width, run, space)
        print(f"{rule:6s} {found.count():4d} violations  (space {space:g} um beside width > {width:g} um, run > {run:g} um)")
        for pair in found.each():
            print(f"    {where(pair.bbox(), dbu)}  space {pair.distance() * dbu:.3f} um")
        spacing += found.count()

    failed |= spacing > 0
    print(f"latchup_violations = {left.count()}")
    print(f"spacing_violations = {spacing}")
    print("rule_check: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
