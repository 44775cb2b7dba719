#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rules.py   LU.b and wide-metal spacing measured on a GDS
# ---------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT = "ihp-sg13g2"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.lyp"

LAYERS = {
    "activ":       "Activ.drawing",
    "psd":         "pSD.drawing",
    "nsd_block":   "nSD.block",
    "nwell":       "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub":     "DigiSub.drawing",
    "metal1":      "Metal1.drawing",
    "metal2":      "Metal2.drawing",
    "metal3":      "Metal3.drawing",
    "metal4":      "Metal4.drawing",
    "metal5":      "Metal5.drawing",
    "topmetal2":   "TopMetal2.drawing",
}

LATCHUP_DISTANCE = 20.0
COARSE_POINTS    = 16
FINE_POINTS      = 256

# name                     layer        space  width    run
WIDE_RULES = [
    ("metal1_wide",          "metal1",     0.22,  0.30,   1.0),
    ("metal2_wide",          "metal2",     0.24,  0.39,   1.0),
    ("metal3_wide",          "metal3",     0.24,  0.39,   1.0),
    ("metal4_wide",          "metal4",     0.24,  0.39,   1.0),
    ("metal5_wide",          "metal5",     0.24,  0.39,   1.0),
    ("metal1_very_wide",     "metal1",     0.60, 10.00,  10.0),
    ("metal2_very_wide",     "metal2",     0.60, 10.00,  10.0),
    ("metal3_very_wide",     "metal3",     0.60, 10.00,  10.0),
    ("metal4_very_wide",     "metal4",     0.60, 10.00,  10.0),
    ("metal5_very_wide",     "metal5",     0.60, 10.00,  10.0),
    ("topmetal2_wide",       "topmetal2",  5.00,  5.00,  50.0),
]


class RuleError(Exception):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def kit_layer_map(kit=KIT, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit layer map cannot be found")
    return pathlib.Path(root) / kit / LAYER_MAP


def read_layer_map(path):
    path = pathlib.Path(path)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read layer map {path}: {error}") from None

    numbers = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip().split("@")[0]
        layer, _, datatype = source.partition("/")
        if name and layer.isdigit() and datatype.isdigit():
            numbers.setdefault(name, (int(layer), int(datatype)))

    missing = [kit_name for kit_name in LAYERS.values() if kit_name not in numbers]
    if missing:
        raise RuleError(f"layer map {path} gives no number for {', '.join(missing)}")
    return {key: numbers[kit_name] for key, kit_name in LAYERS.items()}


def read_layout(gds, cell_name=None):
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise RuleError(f"no such GDS file: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"cannot read {gds}: {error}") from None

    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{gds} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise RuleError(f"{gds} has no cells")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise RuleError(f"{gds} has several top cells ({names}), so --cell must name one")
        top = tops[0]

    if top.bbox().empty():
        raise RuleError(f"cell {top.name} in {gds} is empty")
    return layout, top


def flat_regions(layout, top, numbers):
    regions = {}
    for key, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[key] = db.Region()
        else:
            regions[key] = db.Region(top.begin_shapes_rec(index))
    return regions


def to_dbu(layout, microns, what):
    value = microns / layout.dbu
    if abs(value - round(value)) > 1e-6:
        raise RuleError(f"{what} of {microns} um is not a whole number of database units")
    return int(round(value))


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def regular_polygon(radius, points, outside=False):
    # Inscribed by default, so a dilation with it never reaches too far.
    # The outside polygon circumscribes the same circle.
    if outside:
        radius = radius / math.cos(math.pi / points)
        snap = math.ceil
    else:
        snap = math.trunc
    corners = []
    for k in range(points):
        angle = 2 * math.pi * k / points
        corners.append(db.Point(int(snap(round(radius * math.cos(angle), 6))),
                                int(snap(round(radius * math.sin(angle), 6)))))
    return db.Polygon(corners)


def reach(ties, radius, points, outside=False):
    # Hulls are dilated first because minkowski_sum is slow on polygons with
    # holes. A hole wider than the reach (a large guard ring) then gets back
    # its own far part, and any tie inside it is dilated again.
    disc = regular_polygon(radius, points, outside)
    area = ties.hulls().minkowski_sum(disc).merged()

    holes = ties.holes()
    open_holes = holes.interacting(holes.sized(-radius))
    if open_holes.is_empty():
        return area

    rim = open_holes.edges().extended(0, 0, radius, radius, False)
    for hole in open_holes.each():
        for corner in hole.each_point_hull():
            rim.insert(disc.moved(corner.x, corner.y))
    area -= open_holes - rim

    inside = ties.inside(open_holes)
    if not inside.is_empty():
        area += reach(inside, radius, points, outside)
    return area.merged()


def far_nplus(layout, regions):
    digisub = regions["digisub"]
    digisub_gap = digisub - digisub.sized(-1)
    substrate_outside = regions["nwell"] + regions["pwell_block"] + digisub_gap

    # Activ without pSD or nSD.block is N+, with either gate oxide, as in
    # the derivation of the kit's own deck.
    activ = regions["activ"]
    nplus = (activ - (regions["psd"] + regions["nsd_block"])) - substrate_outside
    ties = (activ & regions["psd"]) - substrate_outside
    if ties.is_empty():
        return nplus.merged()

    # A fine circle on every tie is slow once the dilated ties overlap, so
    # coarse polygons inside and outside the circle settle most of the N+
    # and the fine one is used only in the band between them.
    radius = to_dbu(layout, LATCHUP_DISTANCE, "latch-up distance")
    inner = reach(ties, radius, COARSE_POINTS)
    outer = reach(ties, radius, COARSE_POINTS, outside=True)
    far = nplus - outer
    band = (nplus & outer) - inner

    if not band.is_empty():
        near = ties.interacting(band.sized(radius + 1))
        far += band - reach(near, radius, FINE_POINTS)
    return far.merged()


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

def wide_space_pairs(layout, metal, space, width, run):
    half = to_dbu(layout, width / 2, "half line width")
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.EdgePairs()

    # Each gap is taken once from the space check of the whole layer, then
    # kept when one of its edges lies on a wide line. A two-layer check of
    # the layer against its wide lines would report a gap between two wide
    # lines twice.
    candidates = metal.space_check(to_dbu(layout, space, "space"), False, db.Metrics.Euclidian,
                                   None, to_dbu(layout, run, "parallel run") + 1, None)
    wide_edges = wide.edges()
    pairs = db.EdgePairs()
    for pair in candidates.each():
        for edge in (pair.first, pair.second):
            if (db.Edges([edge]) & wide_edges).length() > 0:
                pairs.insert(pair)
                break
    return pairs


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def measure(gds, cell_name=None, layer_map=None):
    numbers = read_layer_map(layer_map or kit_layer_map())
    layout, top = read_layout(gds, cell_name)
    regions = flat_regions(layout, top, numbers)

    counts = {"lu_b": far_nplus(layout, regions).count()}
    for name, layer, space, width, run in WIDE_RULES:
        pairs = wide_space_pairs(layout, regions[layer], space, width, run)
        counts[f"{name}_space"] = pairs.count()
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (the only top cell by default)")
    parser.add_argument("--kit", default=KIT, help="kit folder under PDK_ROOT")
    parser.add_argument("--layers", help="KLayout layer properties file to use instead of the kit's")
    args = parser.parse_args(argv)

    try:
        layer_map = args.layers or kit_layer_map(args.kit)
        counts = measure(args.gds, args.cell, layer_map)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for name, count in counts.items():
        print(f"rules.{name}_violations = {count}")
    total = sum(counts.values())
    print(f"rules.total_violations = {total}")

    if total:
        failed = ", ".join(f"{name} {count}" for name, count in counts.items() if count)
        print(f"rules: {total} violations in {args.gds} ({failed})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
