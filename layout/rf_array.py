#!/usr/bin/env python3
"""Draws rf_bitcell as the ultra-thin notchless 8T cell and the 16 x 16 rf_array, and writes build/layout/rf_array.gds."""
import argparse
import math
import pathlib

import klayout.db as db

ROWS = 16
COLUMNS = 16
TAP_AFTER_ROW = 7
ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "li_label": (67, 5), "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5),
    "via": (68, 44), "met2": (69, 20), "met2_label": (69, 5), "hvtp": (78, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}

# Cell rows, bottom axis B to top axis A. Inverter 1 (PDQ, PUQ) has its gate
# on row GATE1 and its contacts on A and Q_ROW; inverter 2 is shifted by one
# contact pitch, so its gate lies on Q_ROW, in line with inverter 1's output
# contacts, and its contacts on B and GATE1. PITCH is set by the read stack,
# whose RWL contact must clear both the mirrored row's and the Q strap.
PITCH = 0.59
Q_ROW = PITCH
GATE1 = 2 * PITCH
HEIGHT = 3 * PITCH
RA_GATE = 0.24
WWL_TRACK = 1.5 * PITCH
RWL_TRACK = RA_GATE

# Strip left edges; every strip is 0.42 um wide, the devices' width.
STRIP = 0.42
PG_Q = 0.275        # poly contact at the cell edge, 0.19 from the strip
PD_Q = 1.165        # two poly end caps and the poly space from PG_Q
READ = 1.855        # diffusion space
PU_Q = 2.87         # RWL contact between, 0.19 from N and 0.235 from P diffusion
PU_QB = 3.93        # Q and QB contacts between, 0.235 from each P strip
PD_QB = 4.87        # N-well edge between, 0.18 and 0.34 from the strips
PG_QB = 5.76        # as PG_Q to PD_Q
WIDTH = 6.455
MIDDLE = 3.61       # centre of the Q and QB gate contacts and of VDD
RWL_X = 2.55
NWELL = (2.65, 4.53)
PU_LENGTH = 0.35
N_LENGTH = 0.15

# licon.9: no poly contact inside psdm or within this distance of it. Neither
# sign-off deck checks it, so main() does.
LICON9_SPACE = 0.11

# Tap row: a tap of each kind 0.27 from the diffusion that the rows push 0.145 into it
TAP_HEIGHT = 1.24


def centre(left):
    return left + STRIP / 2


class Painter:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, name, x1, y1, x2, y2):
        layer = self.layout.layer(*LAYERS[name])
        self.cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, half):
        self.box(name, x - half, y - half, x + half, y + half)

    def label(self, name, text, x, y):
        layer = self.layout.layer(*LAYERS[name])
        self.cell.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def diff_contact(self, x, y):
        self.square("licon", x, y, 0.085)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def poly_contact(self, x, y):
        self.square("licon", x, y, 0.085)
        self.box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        self.box("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.085)

    def via(self, x, y):
        self.square("via", x, y, 0.075)
        self.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def met1_line(self, x, y1, y2, half=0.115):
        self.box("met1", x - half, y1, x + half, y2)


def draw_bitcell(paint):
    """One cell, B axis at y = 0 and A axis at y = HEIGHT; shapes on the axes are whole, and the mirrored neighbour repeats them."""
    # Straight strips
    for left in (PG_Q, PD_Q, PU_Q):
        paint.box("diff", left, Q_ROW - 0.145, left + STRIP, HEIGHT + 0.145)
    paint.box("diff", READ, -0.145, READ + STRIP, HEIGHT + 0.145)
    for left in (PU_QB, PD_QB, PG_QB):
        paint.box("diff", left, -0.145, left + STRIP, GATE1 + 0.145)

    # Wells and implants
    paint.box("nwell", NWELL[0], -0.27, NWELL[1], HEIGHT + 0.27)
    # psdm is drawn as one box per pull-up strip, 0.125 around it, so that the
    # Q and QB gate contacts in the 0.39 gap between keep 0.11 from it (licon.9).
    paint.box("psdm", PU_Q - 0.125, -0.27, PU_Q + STRIP + 0.125, HEIGHT + 0.27)
    paint.box("psdm", PU_QB - 0.125, -0.27, PU_QB + STRIP + 0.125, HEIGHT)
    paint.box("hvtp", NWELL[0], 0, NWELL[1], HEIGHT)
    paint.box("nsdm", -0.3, -0.27, NWELL[0], HEIGHT + 0.27)
    paint.box("nsdm", NWELL[1], -0.27, WIDTH + 0.3, HEIGHT + 0.27)

    # Gate row 1: WWL on PG_Q, QB across PD_Q, the read stack's RD and PU_Q
    paint.box("poly", 0.165, GATE1 - 0.075, PG_Q + STRIP + 0.13, GATE1 + 0.075)
    paint.box("poly", PD_Q - 0.13, GATE1 - 0.075, PU_Q - 0.13, GATE1 + 0.075)
    paint.box("poly", PU_Q - 0.13, GATE1 - PU_LENGTH / 2, MIDDLE, GATE1 + PU_LENGTH / 2)
    paint.poly_contact(0, GATE1)
    paint.poly_contact(MIDDLE, GATE1)

    # Gate row 2, shifted onto the Q contacts: Q across PU_QB and PD_QB, WWL on PG_QB
    paint.box("poly", MIDDLE, Q_ROW - PU_LENGTH / 2, PU_QB + STRIP + 0.13, Q_ROW + PU_LENGTH / 2)
    paint.box("poly", PU_QB + STRIP + 0.13, Q_ROW - 0.075, PD_QB + STRIP + 0.13, Q_ROW + 0.075)
    paint.box("poly", PG_QB - 0.13, Q_ROW - 0.075, WIDTH - 0.165, Q_ROW + 0.075)
    paint.poly_contact(MIDDLE, Q_ROW)
    paint.poly_contact(WIDTH, Q_ROW)

    # Read access gate, RWL
    paint.box("poly", READ - 0.13, RA_GATE - 0.075, RWL_X, RA_GATE + 0.075)
    paint.poly_contact(RWL_X, RA_GATE)

    # Nitride cut over the gate contacts, merged with the mirrored neighbours'
    paint.box("npc", -0.185, GATE1 - 0.185, 0.185, GATE1 + 0.185)
    paint.box("npc", WIDTH - 0.185, Q_ROW - 0.185, WIDTH + 0.185, Q_ROW + 0.185)
    paint.box("npc", MIDDLE - 0.185, Q_ROW - 0.185, MIDDLE + 0.185, GATE1 + 0.185)
    paint.box("npc", RWL_X - 0.185, 0, RWL_X + 0.185, RA_GATE + 0.185)

    # Storage straps in local interconnect, parallel to the gates
    for left in (PG_Q, PD_Q, PU_Q):
        paint.square("licon", centre(left), Q_ROW, 0.085)
    paint.box("li", centre(PG_Q) - 0.165, Q_ROW - 0.085, MIDDLE + 0.165, Q_ROW + 0.085)
    for left in (PU_QB, PD_QB, PG_QB):
        paint.square("licon", centre(left), GATE1, 0.085)
    paint.box("li", MIDDLE - 0.165, GATE1 - 0.085, centre(PG_QB) + 0.165, GATE1 + 0.085)

    # A axis: WBL, VSS of PD_Q and of the read stack, VDD of PU_Q
    paint.diff_contact(centre(PG_Q), HEIGHT)
    paint.mcon(centre(PG_Q), HEIGHT)
    for left in (PD_Q, READ, PU_Q):
        paint.square("licon", centre(left), HEIGHT, 0.085)
    paint.box("li", centre(PD_Q) - 0.165, HEIGHT - 0.085, centre(READ) + 0.165, HEIGHT + 0.085)
    paint.mcon(centre(PD_Q), HEIGHT)
    paint.box("li", centre(PU_Q) - 0.165, HEIGHT - 0.085, MIDDLE + 0.165, HEIGHT + 0.085)
    paint.mcon(MIDDLE, HEIGHT)

    # B axis: RBL, VDD of PU_QB, VSS of PD_QB, WBLB
    paint.diff_contact(centre(READ), 0)
    paint.mcon(centre(READ), 0)
    paint.square("licon", centre(PU_QB), 0, 0.085)
    paint.box("li", MIDDLE - 0.165, -0.085, centre(PU_QB) + 0.165, 0.085)
    paint.mcon(MIDDLE, 0)
    for left in (PD_QB, PG_QB):
        paint.diff_contact(centre(left), 0)
        paint.mcon(centre(left), 0)

    # Vertical metal 1: WBL, VSS, RBL shielded by VSS and VDD, VDD, VSS, WBLB
    for x in (centre(PG_Q), centre(PD_Q), centre(READ), MIDDLE, centre(PD_QB), centre(PG_QB)):
        paint.met1_line(x, -0.115, HEIGHT + 0.115)

    # Wordlines in metal 2
    paint.mcon(0, GATE1)
    paint.via(0, WWL_TRACK)
    paint.box("met1", -0.16, WWL_TRACK, 0.16, GATE1 + 0.115)
    paint.mcon(WIDTH, Q_ROW)
    paint.via(WIDTH, WWL_TRACK)
    paint.box("met1", WIDTH - 0.16, Q_ROW - 0.115, WIDTH + 0.16, WWL_TRACK)
    paint.mcon(RWL_X, RWL_TRACK)
    paint.via(RWL_X, RWL_TRACK)
    paint.box("met2", 0, WWL_TRACK - 0.13, WIDTH, WWL_TRACK + 0.13)
    paint.box("met2", 0, RWL_TRACK - 0.13, WIDTH, RWL_TRACK + 0.13)


def draw_tap(paint):
    """Tap row segment of one column: an N-tap in its N-well stripe, a P-tap under each VSS line, and the supply rails."""
    middle = TAP_HEIGHT / 2
    vss_rail = middle - 0.3
    vdd_rail = middle + 0.3
    paint.box("nwell", NWELL[0], 0, NWELL[1], TAP_HEIGHT)

    paint.square("tap", MIDDLE, middle, 0.205)
    paint.square("nsdm", MIDDLE, middle, 0.33)
    for x in (centre(PD_Q), centre(PD_QB)):
        paint.square("tap", x, middle, 0.205)
        paint.square("psdm", x, middle, 0.33)
    for x in (MIDDLE, centre(PD_Q), centre(PD_QB)):
        paint.diff_contact(x, middle)
        paint.mcon(x, middle)

    for x in (centre(PG_Q), centre(PD_Q), centre(READ), MIDDLE, centre(PD_QB), centre(PG_QB)):
        paint.met1_line(x, 0, TAP_HEIGHT)
    for x in (centre(PD_Q), centre(PD_QB)):
        paint.via(x, vss_rail)
    paint.via(MIDDLE, vdd_rail)
    paint.box("met2", 0, vss_rail - 0.13, WIDTH, vss_rail + 0.13)
    paint.box("met2", 0, vdd_rail - 0.13, WIDTH, vdd_rail + 0.13)
    return vss_rail, vdd_rail


def row_origin(row):
    """Bottom of row ROW's pitch; row 0 is at the top and the tap rows sit below 15, between 7 and 8, and above 0."""
    if row > TAP_AFTER_ROW:
        return TAP_HEIGHT + (ROWS - 1 - row) * HEIGHT
    return 2 * TAP_HEIGHT + (ROWS - 1 - TAP_AFTER_ROW) * HEIGHT + (TAP_AFTER_ROW - row) * HEIGHT


def tap_origins():
    return [0.0, TAP_HEIGHT + (ROWS - 1 - TAP_AFTER_ROW) * HEIGHT, 2 * TAP_HEIGHT + ROWS * HEIGHT]


def column_transform(column, y, mirror_y=False):
    """Odd columns are mirrored, so that neighbours share their edge contacts and lines."""
    if column % 2 == 0:
        rotation = db.DTrans.M0 if mirror_y else db.DTrans.R0
        return db.DTrans(rotation, db.DVector(column * WIDTH, y + (HEIGHT if mirror_y else 0)))
    rotation = db.DTrans.R180 if mirror_y else db.DTrans.M90
    return db.DTrans(rotation, db.DVector((column + 1) * WIDTH, y + (HEIGHT if mirror_y else 0)))


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rf_array")
    bitcell = layout.create_cell("rf_bitcell")
    tap = layout.create_cell("rf_array_tap")
    draw_bitcell(Painter(layout, bitcell))
    vss_rail, vdd_rail = draw_tap(Painter(layout, tap))

    # Rows alternate so that each pair shares an axis; every tap row faces an A axis.
    for row in range(ROWS):
        for column in range(COLUMNS):
            top.insert(db.DCellInstArray(bitcell.cell_index(), column_transform(column, row_origin(row), row % 2 == 1)))
    for y in tap_origins():
        for column in range(COLUMNS):
            top.insert(db.DCellInstArray(tap.cell_index(), column_transform(column, y)))

    paint = Painter(layout, top)
    for row in range(ROWS):
        y0 = row_origin(row)
        flip = row % 2 == 1
        level = (lambda y: y0 + HEIGHT - y) if flip else (lambda y: y0 + y)
        paint.label("met2_label", f"WWL{row}", 0.3, level(WWL_TRACK))
        paint.label("met2_label", f"RWL{row}", 0.3, level(RWL_TRACK))
        for column in range(COLUMNS):
            x0 = column * WIDTH
            at = (lambda x: x0 + WIDTH - x) if column % 2 else (lambda x: x0 + x)
            paint.label("li_label", f"q_{row}_{column}", at(centre(PD_Q)), level(Q_ROW))
            paint.label("li_label", f"qb_{row}_{column}", at(centre(PD_QB)), level(GATE1))
    for column in range(COLUMNS):
        x0 = column * WIDTH
        at = (lambda x: x0 + WIDTH - x) if column % 2 else (lambda x: x0 + x)
        y = TAP_HEIGHT / 2
        paint.label("met1_label", f"WBL{column}", at(centre(PG_Q)), y)
        paint.label("met1_label", f"WBLB{column}", at(centre(PG_QB)), y)
        paint.label("met1_label", f"RBL{column}", at(centre(READ)), y)
    paint.label("met2_label", "VDD", 0.3, vdd_rail)
    paint.label("met2_label", "VSS", 0.3, vss_rail)
    return layout, top


def largest_tap_distance(layout, top):
    """Largest distance from a gate to the nearest tap of its own N-well stripe or substrate strip."""
    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    nwell, diff, poly, tap = region("nwell"), region("diff"), region("poly"), region("tap")
    gates = poly & diff
    frame = db.Region(top.dbbox().enlarged(1, 1).to_itype(layout.dbu))
    worst = 0.0
    for wells, kind in ((nwell, "n"), (frame - nwell, "p")):
        for well in wells.each():
            inside = db.Region(well)
            taps = [shape.bbox().center() for shape in (tap & inside).each()]
            for gate in (gates & inside).each():
                point = gate.bbox().center()
                if not taps:
                    return math.inf
                nearest = min(point.distance(t) for t in taps)
                worst = max(worst, nearest * layout.dbu)
    return worst


def merged_region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def poly_contacts(layout, cell):
    """Contacts on poly outside diffusion and taps, merged, so that contacts shared by mirrored neighbours count once."""
    contacts = merged_region(layout, cell, "licon") & merged_region(layout, cell, "poly")
    return (contacts - merged_region(layout, cell, "diff") - merged_region(layout, cell, "tap")).merged()


def licon9_violations(layout, cell):
    """Poly contacts inside psdm or nearer to it than LICON9_SPACE (licon.9), as a region of the offending contacts."""
    contacts = poly_contacts(layout, cell)
    psdm = merged_region(layout, cell, "psdm")
    inside = contacts.interacting(psdm)
    near = contacts.not_interacting(psdm).separation_check(psdm, round(LICON9_SPACE / layout.dbu), metrics=db.Metrics.Euclidian)
    return (inside + contacts.interacting(near.first_edges())).merged()


def write_checked(layout, top, out):
    """Prints the tap and licon.9 checks, then writes the GDS only when no poly
    contact breaks licon.9 and every device has its tap."""
    distance = largest_tap_distance(layout, top)
    licon9 = licon9_violations(layout, top).count()
    print(f"largest_tap_distance_um = {distance:.2f}")
    print(f"poly_contacts = {poly_contacts(layout, top).count()}")
    print(f"licon9_violations = {licon9}")
    if licon9:
        raise SystemExit(f"{licon9} poly contacts inside psdm or within {LICON9_SPACE} um of it (licon.9), no GDS written")
    if not math.isfinite(distance):
        raise SystemExit("a well or substrate strip with devices has no tap, no GDS written")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "layout" / "rf_array.gds")
    args = parser.parse_args()
    layout, top = build()
    args.out.unlink(missing_ok=True)

    box = top.dbbox()
    print(f"cell_width_um = {WIDTH:.3f}")
    print(f"cell_height_um = {HEIGHT:.3f}")
    print(f"cell_area_um2 = {WIDTH * HEIGHT:.3f}")
    print(f"array_width_um = {COLUMNS * WIDTH:.3f}")
    print(f"array_height_um = {ROWS * HEIGHT + 3 * TAP_HEIGHT:.3f}")
    print(f"array_area_mm2 = {COLUMNS * WIDTH * (ROWS * HEIGHT + 3 * TAP_HEIGHT) * 1e-6:.5f}")
    print(f"drawn_extent_um = {box.width():.3f} x {box.height():.3f}")
    write_checked(layout, top, args.out)


if __name__ == "__main__":
    main()
