import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_TABLE = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
LAYERS = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD.block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell.block": "PWell.block",
    **{f"Metal{n}": f"Metal{n}.drawing" for n in range(1, 6)},
    "TopMetal2": "TopMetal2.drawing",
}

LUB_UM = 20.0
# Reach is a 256-gon inscribed in the circle, so distances come out long by at
# most 0.008 % (2 nm at 25 um).
DISK_POINTS = 256

# (rule, layer, wider than, run above, space) in um
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


# INPUTS

def kit_layers():
    if not os.environ.get("PDK_ROOT"):
        raise RuleError("PDK_ROOT is not set")
    table = Path(os.environ["PDK_ROOT"]) / LAYER_TABLE
    try:
        entries = ElementTree.parse(table).getroot().iter("properties")
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer table: {error}")
    sources = {entry.findtext("name"): entry.findtext("source") for entry in entries}
    layers = {}
    for key, name in LAYERS.items():
        if not sources.get(name):
            raise RuleError(f"{table} has no layer {name}")
        layer, datatype = sources[name].split("@")[0].split("/")
        layers[key] = (int(layer), int(datatype))
    return layers


def read_top(path, cell_name):
    if not Path(path).is_file():
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, so name one with --cell")
    return layout, tops[0]


def flat_region(layout, top, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def place(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


# LATCH-UP TIE DISTANCE

def disk(radius):
    step = 2 * math.pi / DISK_POINTS
    return db.Polygon([
        db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
        for k in range(DISK_POINTS)
    ])


def within(area, ties, reach):
    return (area - ties.minkowski_sum(disk(reach))).is_empty()


def farthest(area, ties):
    """Distance in dbu from the farthest part of area to its nearest tie, by bisection."""
    bounds = area.bbox() + ties.bbox()
    low, high = 0, 2 * math.ceil(math.hypot(bounds.width(), bounds.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if within(area, ties, middle):
            high = middle
        else:
            low = middle
    return high


def latchup(regions, dbu):
    # Definitions of the kit's deck (common derivations): PWell is everywhere
    # outside NWell and PWell.block; an N+ area is Activ under neither pSD nor
    # nSD.block, in PWell; a substrate tie is Activ under pSD, in PWell.
    pwell_excluded = regions["NWell"] + regions["PWell.block"]
    nplus = regions["Activ"] - regions["pSD"] - regions["nSD.block"] - pwell_excluded
    ties = (regions["Activ"] & regions["pSD"]) - pwell_excluded
    # KLayout's Minkowski sum is slow on a polygon with holes, such as a tie
    # ring, so the ties are cut into convex pieces first.
    ties = ties.decompose_convex_to_region()
    ties.merged_semantics = False
    areas = nplus.merged()

    print(f"lub_nplus_areas = {areas.count()}")
    if areas.is_empty():
        print("LU.b: no N+ area outside a well, so nothing to measure")
        print("lub_violations = 0")
        print("lub_farthest_um = 0")
        return 0

    beyond = nplus - ties.minkowski_sum(disk(round(LUB_UM / dbu)))
    distances = []
    for polygon in areas.overlapping(beyond).each():
        area = db.Region(polygon)
        distance = math.inf if ties.is_empty() else farthest(area, ties) * dbu
        distances.append(distance)
        print(f"violation: LU.b on Activ at {place((area & beyond).bbox(), dbu)},"
              f" {distance:.3f} um from the nearest substrate tie")

    # Every violation lies beyond LU.b, so the worst of them is the worst of all.
    worst = max(distances) if distances else farthest(nplus, ties) * dbu
    print(f"lub_violations = {len(distances)}")
    print(f"lub_farthest_um = {worst:.3f}")
    return len(distances)


# WIDE-METAL SPACING

def wide_spacing(metal, dbu, width, run, space):
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)  # parts wider than width
    # Shielding is off because each wide edge lies on a metal edge, which KLayout
    # takes as a shield, so that a gap between two wide lines goes unreported.
    pairs = metal.separation_check(
        wide, round(space / dbu), metrics=db.Metrics.Projection,
        min_projection=round(run / dbu) + 1, shielded=False,
    )
    # A gap between two wide lines is found from either side.
    unique = {}
    for pair in pairs.each():
        unique.setdefault(pair.bbox(), pair)
    return list(unique.values())


def spacing(regions, dbu):
    count = 0
    for rule, layer, width, run, space in WIDE_SPACING:
        for pair in wide_spacing(regions[layer], dbu, width, run, space):
            overlap = min(pair.first.length(), pair.second.length())
            print(f"violation: {rule} on {layer} at {place(pair.bbox(), dbu)},"
                  f" space {pair.distance() * dbu:.3f} um over a run of {overlap * dbu:.3f} um")
            count += 1
    print(f"wide_space_violations = {count}")
    return count


def main():
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2.",
        epilog="Exit status: 0 clean, 1 with violations, 2 when an input cannot be read.",
    )
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    args = parser.parse_args()

    try:
        layers = kit_layers()
        layout, top = read_top(args.gds, args.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    regions = {name: flat_region(layout, top, source) for name, source in layers.items()}
    print(f"measured: cell {top.name} of {args.gds}")
    violations = latchup(regions, layout.dbu) + spacing(regions, layout.dbu)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
