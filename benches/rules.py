"""Latch-up and wide-metal spacing on one GDS."""

import sys
import time
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from column_tally import bench  # noqa: E402

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD block": (7, 21),
    "NWell": (31, 0),
    "PWell block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "Metal1")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
TIE_REACH = 20.0
DISC_POINTS = 128

# rule, layer, least space, wider than, run above (um)
WIDE_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for level in range(2, 6):
    WIDE_RULES += [(f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0), (f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0)]
WIDE_RULES += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]


def load(path):
    """(top cell name, database unit in um, {layer name: flat region}) of a GDS with one top cell."""
    if not Path(path).is_file():
        raise ValueError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, one is needed")

    # Copy the flattened shapes, since a region made on a shape iterator reads the layout lazily and
    # comes back empty once the layout is gone.
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region()
        if index is not None:
            regions[name].insert(tops[0].begin_shapes_rec(index))
    return tops[0].name, layout.dbu, regions


def latchup(regions, dbu):
    """N+ areas in the substrate with some part beyond TIE_REACH of every substrate tie (LU.b)."""
    # Derive N+ and ties as the kit's deck does. Active under nSD block is not N+, PWell block is not
    # substrate, and gates count as N+. Flag an N+ area when any part of it is out of reach, as LU.b is worded,
    # because the deck flags only areas that no tie reaches at all. Grow the ties by a disc, not by the
    # deck's octagons, which reach up to 8% farther off the axes.
    not_substrate = regions["NWell"] + regions["PWell block"]
    n_plus = (regions["Activ"] - regions["pSD"] - regions["nSD block"] - not_substrate).merged()
    ties = (regions["Activ"] & regions["pSD"]) - not_substrate
    radius = round(TIE_REACH / dbu)
    reach = ties.minkowski_sum(db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), DISC_POINTS))
    return n_plus, ties, n_plus.interacting(n_plus - reach)


def wide_spacing(metal, space, width, run, dbu):
    """Distinct edge pairs closer than space beside a line wider than width over a run above run."""
    # Check without shielding, because with it the wide copy of a line shields the line's own edge and two
    # wide lines face each other unchecked. A gap between two wide lines then comes from either side, so keep one.
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(
        wide, round(space / dbu), False, db.Metrics.Euclidian, None, round(run / dbu) + 1, None, False
    )
    return {frozenset((pair.first, pair.second)) for pair in pairs.each()}


def measure(path):
    """Print a report on the GDS at path and return its (LU.b, wide-line spacing) violation counts."""

    # Read and count shapes
    top, dbu, regions = load(path)
    print(f"file {path}, top cell {top}")
    for name in REQUIRED:
        if regions[name].is_empty():
            raise ValueError(f"{path} has no {name} shapes, nothing to judge")
    for name, region in regions.items():
        if region.is_empty():
            print(f"{name}: no shapes" + (", nothing to check" if name in METALS else ""))
        else:
            print(f"{name}: {region.count()} shapes")

    # Measure LU.b
    n_plus, ties, far = latchup(regions, dbu)
    print(f"LU.b: {far.count()} of {n_plus.count()} N+ areas reach beyond {TIE_REACH:g} um of {ties.count()} ties")
    for polygon in far.each():
        box = polygon.bbox().to_dtype(dbu)
        print(f"  N+ area out of reach at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")

    # Measure wide-line spacing
    # A gap that breaks both the 0.22 or 0.24 um rule and the 0.6 um rule of a layer counts under each.
    wide_total = 0
    for rule, layer, space, width, run in WIDE_RULES:
        if regions[layer].is_empty():
            continue
        pairs = wide_spacing(regions[layer], space, width, run, dbu)
        print(f"{rule}, {layer} under {space:g} um beside lines wider than {width:g} um over {run:g} um: {len(pairs)}")
        wide_total += len(pairs)
    return far.count(), wide_total


def main():
    if len(sys.argv) != 2:
        raise ValueError("usage: python3 benches/rules.py PATH.gds")
    latchup_count, wide_count = measure(sys.argv[1])
    print(f"cpu time: {time.process_time():.2f} s")
    print(f"latchup_violations = {latchup_count}")
    print(f"wide_metal_violations = {wide_count}")


if __name__ == "__main__":
    bench.run_main(main)
