#!/usr/bin/env python3
"""Measure LU.b and the wide-line spacing rules of SG13G2 on a GDS file."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

TIE_DISTANCE_UM = 20.0
TIE_RESOLUTION_UM = 0.01
CIRCLE_POINTS = 64
SEARCH_FACTOR = 4    # spaces up to this many limits are shown as the figure

# name, layer, width above, run above, least space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

TIE_LAYERS = ["Activ", "pSD", "NWell", "Cont"]


class InputError(Exception):
    pass


# INPUT

def layer_map(path):
    """Layer name to (layer, datatype) for the drawing purpose, from KLayout's layer properties."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no layer map")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise InputError(f"{path}: unreadable layer map: {error}") from None
    layers = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name") or ""
        source = properties.findtext("source") or ""
        if name.endswith(".drawing") and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            layers[name[: -len(".drawing")]] = (int(number), int(datatype))
    wanted = TIE_LAYERS + sorted({rule[1] for rule in SPACING_RULES})
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise InputError(f"{path}: no drawing layer for {', '.join(missing)}")
    return layers


def default_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set, so the kit's layer map can't be found")
    return Path(root) / LAYER_MAP


def read_top(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable: {error}") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise InputError(f"{path}: no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, name one with --top")
    return layout, layout.cell(tops[0])


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# LU.B

def circle(radius):
    # Vertices lie on both axes, so distances along x and y are exact and
    # diagonal ones are judged at most 0.12% short.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])


def tie_distance(layout, top, layers):
    """Farthest distance (um) of any N+ point outside the n-well from a substrate tie, and the N+ areas past the limit.

    The distance is None where there is no N+ area, and infinite where there is no tie.
    """
    activ = flat(layout, top, layers["Activ"])
    psd = flat(layout, top, layers["pSD"])
    nwell = flat(layout, top, layers["NWell"])
    contact = flat(layout, top, layers["Cont"])
    n_plus = (activ - psd) - nwell
    ties = (((activ & psd) - nwell).interacting(contact)).merged()
    if n_plus.is_empty():
        return None, []
    if ties.is_empty():
        return math.inf, list(n_plus.each())

    def beyond(distance_um):
        radius = int(round(distance_um / layout.dbu))
        return n_plus - ties.minkowski_sum(circle(radius)).merged() if radius else n_plus - ties

    far = beyond(TIE_DISTANCE_UM)
    violations = list(n_plus.interacting(far).each())

    # Bisection for the figure
    low, high = 0.0, TIE_DISTANCE_UM
    while not beyond(high).is_empty():
        low, high = high, 2 * high
    while high - low > TIE_RESOLUTION_UM:
        middle = (low + high) / 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    return high, violations


# WIDE-LINE SPACING

def wide_spacing(layout, top, layer, width_um, run_um, space_um):
    """Least space (um) beside a line wider than width_um over a parallel run above run_um, and the pairs under space_um.

    The space is None where no such pair lies within a few limits.
    """
    region = flat(layout, top, layer)
    if region.is_empty():
        return None, []
    half = int(round(width_um / layout.dbu)) // 2
    wide = region.sized(-half).sized(half) & region    # strictly wider than width_um
    if wide.is_empty():
        return None, []
    wide_edges = region.edges() & wide
    run = int(round(run_um / layout.dbu)) + 1

    def pairs(distance_um):
        found = wide_edges.separation_check(
            region.edges(), int(round(distance_um / layout.dbu)), False, db.Edges.Projection, None, run, None)
        unique = {}
        for pair in found.each():
            unique[tuple(sorted((str(pair.first), str(pair.second))))] = pair
        return list(unique.values())

    near = pairs(SEARCH_FACTOR * space_um)
    least = min((pair.distance() for pair in near), default=None)
    return (None if least is None else least * layout.dbu), pairs(space_um)


# REPORT

def measure(layout, top, layers):
    """Rows of (rule, figure text, violations)."""
    rows = []
    distance, violations = tie_distance(layout, top, layers)
    figure = "no N+ area" if distance is None else f"farthest N+ from a tie {distance:.2f} um (max {TIE_DISTANCE_UM:g})"
    rows.append(("LU.b", figure, violations))
    for name, layer, width, run, space in SPACING_RULES:
        least, violations = wide_spacing(layout, top, layers[layer], width, run, space)
        reach = SEARCH_FACTOR * space
        figure = (f"no space under {reach:g} um" if least is None else f"least space {least:.3f} um") + f" (min {space:g})"
        rows.append((name, figure, violations))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, where the file has more than one")
    parser.add_argument("--layers", help="KLayout layer properties (default: the kit's)")
    args = parser.parse_args(argv)

    try:
        layers = layer_map(args.layers or default_map())
        layout, top = read_top(args.gds, args.top)
    except InputError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    failed = 0
    for name, figure, violations in measure(layout, top, layers):
        where = ""
        if violations:
            box = violations[0].bbox()
            where = f", first at ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f})"
            failed += 1
        print(f"{name:7s} {figure}, {len(violations)} violations{where}")
    print(f"{top.name}: {failed} of {1 + len(SPACING_RULES)} rules violated")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
