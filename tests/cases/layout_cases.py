"""Small GDS cases for the own rule script: each shape drawn against the rule and to it."""

import klayout.db as db

ACTIV, PSD, NWELL, METAL1, METAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def n_area(x, y, width=2, height=2):
    return [(ACTIV, (x, y, x + width, y + height))]


CASES = {
    # N+ area whose nearest part is 25 um from the tie
    "lu_far": tie(0, 0) + n_area(26, 0),
    "lu_near": tie(0, 0) + n_area(16, 0),
    # a 30 um long N+ strip that starts 1 um from the tie: its far end is out of reach
    "lu_long": tie(0, 0) + n_area(2, 0, width=30, height=1),
    # two far areas, 25 and 30 um out, in both orders of drawing
    "lu_two": tie(0, 0) + n_area(26, 0) + n_area(-33, 0),
    "lu_two_swapped": tie(0, 0) + n_area(-33, 0) + n_area(26, 0),
    # N+ inside an n-well is a well tie, not a latch-up hazard
    "lu_in_well": tie(0, 0) + n_area(40, 0) + [(NWELL, (38, -2, 44, 4))],
    # a 2 um wide Metal2 line with a 0.3 um line 0.21 um beside it over 5 um
    "metal2_close": [(METAL2, (0, 0, 2, 5)), (METAL2, (2.21, 0, 2.51, 5))],
    "metal2_apart": [(METAL2, (0, 0, 2, 5)), (METAL2, (2.24, 0, 2.54, 5))],
    # two narrow lines at 0.21 um: the wide-line rule does not apply
    "metal2_narrow": [(METAL2, (0, 0, 0.3, 5)), (METAL2, (0.51, 0, 0.81, 5))],
    # the same space over a run of 0.8 um only
    "metal2_short_run": [(METAL2, (0, 0, 2, 5)), (METAL2, (2.21, 0, 2.51, 0.8))],
    # two spaces, 0.21 and 0.15 um, in both orders of drawing
    "metal2_two": [(METAL2, (0, 0, 2, 5)), (METAL2, (2.21, 0, 2.51, 5)), (METAL2, (-0.45, 0, -0.15, 5))],
    "metal2_two_swapped": [(METAL2, (0, 0, 2, 5)), (METAL2, (-0.45, 0, -0.15, 5)), (METAL2, (2.21, 0, 2.51, 5))],
    # 11 um wide Metal1 blocks 0.5 um apart over 12 um need 0.6 um
    "metal1_very_wide": [(METAL1, (0, 0, 11, 12)), (METAL1, (11.5, 0, 22.5, 12))],
    "metal1_very_wide_apart": [(METAL1, (0, 0, 11, 12)), (METAL1, (11.6, 0, 22.6, 12))],
}


def write_all(folder):
    return {name: write(folder / f"{name}.gds", shapes) for name, shapes in CASES.items()}
