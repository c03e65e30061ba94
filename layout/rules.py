"""Own measurement of two SG13G2 layout rules on finished GDS: LU.b and the wide-metal spacing.

The kit's LU.b flags an N+ area only when no part of it is within reach of a tie, so a long
area that is partly near a tie passes the deck. Here every part of every N+ area is measured.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)
TIE_REACH_UM = 20.0

# name, layer, width above which a line is wide, space it needs, least parallel run (um)
WIDE_SPACING = [
    ("Metal1", (8, 0), 0.30, 0.22, 1.0),
    ("Metal2", (10, 0), 0.39, 0.24, 1.0),
    ("Metal3", (30, 0), 0.39, 0.24, 1.0),
    ("Metal4", (50, 0), 0.39, 0.24, 1.0),
    ("Metal5", (67, 0), 0.39, 0.24, 1.0),
    ("Metal1", (8, 0), 10.0, 0.60, 10.0),
    ("Metal2", (10, 0), 10.0, 0.60, 10.0),
    ("Metal3", (30, 0), 10.0, 0.60, 10.0),
    ("Metal4", (50, 0), 10.0, 0.60, 10.0),
    ("Metal5", (67, 0), 10.0, 0.60, 10.0),
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]


@dataclass
class Violation:
    rule: str
    where: db.DBox
    figure_um: float

    def __str__(self):
        return f"{self.rule}: {self.figure_um:.3f} um at {self.where}"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lu_b(layout, top):
    """Parts of N+ active outside an n-well farther than 20 um from every substrate tie."""
    active = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    n_active = active - psd - region(layout, top, NSD_BLOCK) - nwell
    ties = (active & psd) - nwell

    # grown in 0.5 um steps that cut every corner, which stays inside the true 20 um circle
    step = int(round(0.5 / layout.dbu))
    reach = ties
    for _ in range(int(TIE_REACH_UM / 0.5)):
        reach = reach.sized(step, step, 2)
    far = n_active - reach

    found = []
    for polygon in far.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        distance = nearest_um(polygon.bbox().center(), ties, layout.dbu)
        found.append(Violation("LU.b", box, distance))
    return found


def nearest_um(point, ties, dbu):
    """Distance from a point to the nearest tie, for the report."""
    best = None
    for tie in ties.each():
        box = tie.bbox()
        dx = max(box.left - point.x, 0, point.x - box.right)
        dy = max(box.bottom - point.y, 0, point.y - box.top)
        distance = (dx * dx + dy * dy) ** 0.5 * dbu
        if best is None or distance < best:
            best = distance
    return float("inf") if best is None else best


def wide_spacing(layout, top):
    """Spaces beside wide lines below the rule, over a parallel run above the rule's."""
    found = []
    for name, layer, wide_above, space, run in WIDE_SPACING:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        half = int(round(wide_above / 2 / layout.dbu)) + 1
        wide_edges = metal.sized(-half).sized(half).edges()
        pairs = metal.space_check(
            int(round(space / layout.dbu)), False, db.Metrics.Projection,
            None, int(round(run / layout.dbu)), None)
        for pair in pairs.each():
            beside_wide = any(
                not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second))
            if beside_wide:
                distance = pair.distance() * layout.dbu
                where = pair.bbox().to_dtype(layout.dbu)
                rule = f"{name} space beside a line wider than {wide_above:g} um"
                found.append(Violation(rule, where, distance))
    return found


def check(path):
    layout, top = read(path)
    return lu_b(layout, top) + wide_spacing(layout, top)


def worst(violations):
    """The worst figure of each rule: the farthest N+ part, or the nearest space."""
    figures = {}
    for violation in violations:
        figures.setdefault(violation.rule, []).append(violation.figure_um)
    return {rule: (max(values) if rule == "LU.b" else min(values)) for rule, values in figures.items()}


def main(paths):
    if not paths:
        print("rules: no layout given")
        return 1
    failed = False
    for path in paths:
        try:
            violations = check(path)
        except (FileNotFoundError, ValueError) as error:
            print(f"rules: {error}")
            failed = True
            continue
        for violation in violations:
            print(f"rules: {path}: {violation}")
        for rule, figure in worst(violations).items():
            print(f"rules: {path}: worst of {rule}: {figure:.3f} um")
        status = "FAIL" if violations else "pass"
        print(f"rules: {path}: LU.b and wide-metal spacing, {len(violations)} violations, {status}")
        failed = failed or bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
