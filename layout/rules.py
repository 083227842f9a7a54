#!/usr/bin/env python3
"""LU.b and wide-metal spacing on a drawn GDS, measured apart from the PDK's own DRC."""

import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_DISTANCE = 20.0

# name, layer, wide above, run above, space (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.{rule}", f"Metal{n}", width, run, space)
      for n in range(2, 6)
      for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))],
    # The PDK runs TM2.bR as a recommended rule that skips inductor areas. Here it is a plain
    # rule over the whole layout, as the specification gives it.
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

DISK_VERTICES = 128


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: needs exactly one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def read_layers(layout, top):
    def flat(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    layers = {layer: flat(layer) for layer in (ACTIV, CONT, NSD_BLOCK, PSD, NWELL)}
    layers.update({name: flat(layer) for name, layer in METALS.items()})

    # a layout drawn on other layer numbers would otherwise report all zeros
    if all(region.is_empty() for region in layers.values()):
        raise RuleError(f"cell {top.name}: nothing drawn on Activ, Cont, pSD, NWell or the metals")
    return layers


def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                       round(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
              for k in range(DISK_VERTICES)]
    return db.Polygon(points)


def latchup_count(layers, dbu):
    activ = layers[ACTIV]
    n_plus = (activ - layers[PSD] - layers[NSD_BLOCK]) - layers[NWELL]

    # The PDK's deck takes any pSD Activ outside NWell as a tie. A tie here also needs a Cont,
    # because an uncontacted P+ island holds the substrate at nothing.
    ties = ((activ & layers[PSD]) - layers[NWELL]).interacting(layers[CONT])

    # The PDK's deck passes a whole N+ shape once any part of it is in reach, and it leaves out
    # areas under PWell block. The specification asks for every part of every N+ area outside
    # NWell. Between its vertices the inscribed disk reaches up to 6 nm short of the limit,
    # which errs toward a violation.
    reach = ties.minkowski_sum(disk(round(LATCHUP_DISTANCE / dbu))).merged()
    return (n_plus - reach).merged().count()


def wide_spacing_count(metal, dbu, width, run, space):
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # Shielding is off because a shielded check of a layer against its own wide part misses
    # the gap between two wide lines. A gap seen through a third line then counts too, which
    # lines at the minimum width and space can only produce under M1.f (0.18 + 0.16 + 0.18 um).
    pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Region.Projection,
                                   min_projection=round(run / dbu) + 1, shielded=False)

    # both lines of a pair report the same gap when both are wide
    return pairs.polygons().merged().count()


def measure(path):
    layout, top = load(path)
    dbu = layout.dbu
    layers = read_layers(layout, top)

    counts = {"LU.b": latchup_count(layers, dbu)}
    for name, metal, width, run, space in WIDE_SPACING:
        counts[name] = wide_spacing_count(layers[metal], dbu, width, run, space)
    return counts


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        counts = measure(argv[1])
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for name, count in counts.items():
        print(f"{name} = {count}")
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
