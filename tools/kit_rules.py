#!/usr/bin/env python3
# Latch-up reach and wide-metal spacing

import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

# LU.b: every part of an N+ area outside an NWell within this reach of a substrate tie
TIE_REACH_UM = 20.0

# (layer, datatype, name): [(wider than um, run above um, space um), ...]
WIDE_METAL = {
    (8, 0, "Metal1"): [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)],
    (10, 0, "Metal2"): [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    (30, 0, "Metal3"): [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    (50, 0, "Metal4"): [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    (67, 0, "Metal5"): [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    (134, 0, "TopMetal2"): [(5.0, 50.0, 5.0)],
}


def read(path):
    """The layout and its one top cell, or an error that names the file."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"kit_rules: cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"kit_rules: {path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius_dbu, points=128):
    """A polygon inside a circle of the radius, so that reach is never overstated."""
    box = db.Box(-radius_dbu, -radius_dbu, radius_dbu, radius_dbu)
    return db.Polygon.ellipse(box, points)


def latchup_violations(layout, top):
    """N+ areas outside NWell with any part beyond the reach of every substrate tie."""
    activ = region(layout, top, *ACTIV)
    psd = region(layout, top, *PSD)
    nwell = region(layout, top, *NWELL)
    gate = region(layout, top, *GATPOLY)

    # split the Activ outside NWell into ties and N+ diffusion
    outside = activ - nwell
    ties = outside & psd
    nplus = (outside - psd - gate).merged()

    reach = int(round(TIE_REACH_UM / layout.dbu))
    covered = ties.minkowski_sum(circle(reach)).merged() if not ties.is_empty() else db.Region()
    beyond = nplus - covered
    return sum(1 for area in nplus.each() if not (db.Region(area) & beyond).is_empty())


def wide_metal_violations(layout, top):
    """Spacings below the wide-line rule, counted as facing edge pairs."""
    count = 0
    for (number, datatype, _), rules in WIDE_METAL.items():
        metal = region(layout, top, number, datatype)
        if metal.is_empty():
            continue
        for wider_um, run_um, space_um in rules:
            half = int(round(wider_um / 2 / layout.dbu))

            # keep only the parts of lines wider than the rule's width
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            # Shielding stays off, because a wide line's own edge would otherwise hide a wide
            # neighbour from it. A gap between two wide lines is then found from both sides,
            # so each pair of facing edges is counted once.
            pairs = metal.separation_check(
                wide, int(round(space_um / layout.dbu)), False, db.Metrics.Projection, None,
                int(round(run_um / layout.dbu)) + 1, None, False,
            )
            count += len({frozenset((str(pair.first), str(pair.second))) for pair in pairs.each()})
    return count


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on drawn GDS files.")
    parser.add_argument("gds", nargs="+")
    options = parser.parse_args()

    latchup = wide = 0
    for path in options.gds:
        layout, top = read(path)
        found_latchup = latchup_violations(layout, top)
        found_wide = wide_metal_violations(layout, top)
        print(f"kit_rules: {top.name} in {path}: {found_latchup} latch-up, {found_wide} wide-metal", flush=True)
        latchup += found_latchup
        wide += found_wide

    print(f"lub_violations = {latchup}")
    print(f"wide_metal_violations = {wide}")


if __name__ == "__main__":
    sys.exit(main())
