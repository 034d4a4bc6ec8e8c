#!/usr/bin/env python3
"""Draw the hot subarray (cells, wordline drivers and rail switch) under the kit's logic rules."""

from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "hot_subarray.gds"

ROWS = 4
COLUMNS = 16

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met1_label": (68, 5), "met2_label": (69, 5),
}

layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


class Pen:
    """Draws into a cell, mirrored about x = axis when flip is set."""

    def __init__(self, cell, axis=0.0, flip=False):
        self.cell, self.axis, self.flip = cell, axis, flip

    def box(self, layer, x0, y0, x1, y1):
        if self.flip:
            x0, x1 = 2 * self.axis - x1, 2 * self.axis - x0
        self.cell.shapes(LAYER[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def licon(self, x, y):
        self.square("licon", x, y, 0.085)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.085)

    def via(self, x, y):
        self.square("via", x, y, 0.075)

    def li_to_met2(self, x, y):
        """mcon, met1 pad and via at one point of li"""
        self.mcon(x, y)
        self.square("met1", x, y, 0.16)
        self.via(x, y)

    def poly_contact(self, x, y, wide_y=True):
        """licon on poly with its poly pad, npc and li pad; the 0.08 enclosures go along y or x"""
        self.licon(x, y)
        ex, ey = (0.05, 0.08) if wide_y else (0.08, 0.05)
        self.box("poly", x - 0.085 - ex, y - 0.085 - ey, x + 0.085 + ex, y + 0.085 + ey)
        self.square("npc", x, y, 0.185)
        lx, ly = (0.0, 0.08) if wide_y else (0.08, 0.0)
        self.box("li", x - 0.085 - lx, y - 0.085 - ly, x + 0.085 + lx, y + 0.085 + ly)


def place(top, cell, x, y, width, height, flip_x=False, flip_y=False):
    """Place a cell whose box is (x, y) to (x + width, y + height), mirrored inside that box."""
    if flip_x and flip_y:
        trans = db.DCplxTrans(1, 180, False, x + width, y + height)
    elif flip_x:
        trans = db.DCplxTrans(1, 180, True, x + width, y)
    elif flip_y:
        trans = db.DCplxTrans(1, 0, True, x, y + height)
    else:
        trans = db.DCplxTrans(1, 0, False, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def label(top, layer, text, x, y):
    top.shapes(LAYER[layer + "_label"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# Bitcell. Rows are mirrored so that neighbours share the bitline contacts (top edge) and the
# VSS and VDDH contacts (bottom edge). The left half is drawn and mirrored for the right half.
DRIVER_LEFT, DRIVER_RIGHT = 0.24, 1.50        # pull-down strip, 1.26 um
ACCESS_LEFT = DRIVER_RIGHT - 0.42              # access neck, inner edge aligned
ACCESS_X = (ACCESS_LEFT + DRIVER_RIGHT) / 2
PULLUP_LEFT = DRIVER_RIGHT + 0.52              # 0.34 to the n-well and 0.18 inside it
PULLUP_RIGHT = PULLUP_LEFT + 0.42
PULLUP_X = (PULLUP_LEFT + PULLUP_RIGHT) / 2
CELL_W = 2 * (PULLUP_RIGHT + 0.235)            # pull-up gate ends 0.21 apart at the centre
CELL_H = 1.92
CENTRE = CELL_W / 2
Q_Y = 0.58
GATE_CONTACT = (DRIVER_RIGHT + 0.37, 1.045)
WL_Y = (1.42, 1.57)
WL_CONTACT_Y = 1.495
WL_STRAP = (1.38, 1.61)


def draw_bitcell():
    cell = layout.create_cell("bitcell_hot")
    for flip in (False, True):
        pen = Pen(cell, CENTRE, flip)

        # diffusion: pull-down, then the access neck up to the shared bitline contact
        pen.box("diff", DRIVER_LEFT, -0.125, DRIVER_RIGHT, Q_Y)
        pen.box("diff", ACCESS_LEFT, Q_Y, DRIVER_RIGHT, CELL_H + 0.125)
        pen.box("diff", PULLUP_LEFT, -0.125, PULLUP_RIGHT, Q_Y + 0.125)

        # cross-coupled gate: 0.15 over the pull-down, 0.30 over the pull-up, and a branch
        # up beside the pull-up to its contact
        gx = PULLUP_LEFT - 0.15
        pen.box("poly", DRIVER_LEFT - 0.13, 0.14, PULLUP_LEFT, 0.29)
        pen.box("poly", PULLUP_LEFT - 0.13, 0.14, PULLUP_RIGHT + 0.13, 0.44)
        pen.box("poly", gx - 0.075, 0.14, gx + 0.075, GATE_CONTACT[1])
        pen.poly_contact(*GATE_CONTACT)

        # wordline poly, contact and strap
        pen.box("poly", 0, WL_Y[0], CENTRE, WL_Y[1])
        pen.box("met1", 0, WL_STRAP[0], CENTRE, WL_STRAP[1])

        # storage node Q: pull-down, access and pull-up drains
        pen.licon(ACCESS_X, Q_Y)
        pen.licon(PULLUP_X, Q_Y)
        pen.box("li", ACCESS_X - 0.165, Q_Y - 0.085, PULLUP_X + 0.165, Q_Y + 0.085)

        # shared bitline contact
        pen.licon(ACCESS_X, CELL_H)
        pen.box("li", ACCESS_X - 0.125, CELL_H - 0.165, ACCESS_X + 0.125, CELL_H + 0.165)
        pen.li_to_met2(ACCESS_X, CELL_H)
        pen.box("met2", ACCESS_X - 0.13, 0, ACCESS_X + 0.13, CELL_H)

        # shared VSS contact, fed from a met2 line on the column boundary
        for x in (0.405, 0.87, 1.335):
            pen.licon(x, 0)
        pen.box("li", -0.165, -0.085, DRIVER_RIGHT, 0.085)
        pen.li_to_met2(0, 0)
        pen.box("met2", -0.13, 0, 0.13, CELL_H)

        # shared VDDH contact
        pen.licon(PULLUP_X, 0)
        pen.box("li", PULLUP_X - 0.165, -0.085, CENTRE, 0.085)

        # implants, wells and the low-threshold marker
        pen.box("nsdm", 0, -0.25, DRIVER_RIGHT + 0.125, CELL_H + 0.25)
        pen.box("psdm", PULLUP_LEFT - 0.125, -0.25, CENTRE, Q_Y + 0.25)
        pen.box("nwell", DRIVER_RIGHT + 0.34, -0.5, CENTRE, CELL_H + 0.5)
        pen.box("lvtn", -0.2, -0.2, DRIVER_RIGHT + 0.34, CELL_H + 0.2)

    pen = Pen(cell)
    pen.poly_contact(CENTRE, WL_CONTACT_Y, wide_y=False)
    pen.mcon(CENTRE, WL_CONTACT_Y)
    pen.li_to_met2(CENTRE, 0)
    pen.box("met2", CENTRE - 0.13, 0, CENTRE + 0.13, CELL_H)

    # The two cross-couples would cross at the centre line, so QB goes over in li and Q in met1.
    qb_x = CELL_W - PULLUP_X
    contact_x, contact_y = GATE_CONTACT
    pen.box("li", qb_x - 0.085, Q_Y - 0.085, qb_x + 0.085, contact_y + 0.085)
    pen.box("li", contact_x - 0.085, contact_y - 0.085, qb_x + 0.085, contact_y + 0.085)
    far_x = CELL_W - contact_x
    pen.mcon(PULLUP_X, Q_Y)
    pen.mcon(far_x, contact_y)
    pen.box("met1", PULLUP_X - 0.145, Q_Y - 0.115, far_x + 0.115, Q_Y + 0.115)
    pen.box("met1", far_x - 0.115, Q_Y - 0.115, far_x + 0.115, contact_y + 0.145)
    return cell


# Tap row at each end of the array: substrate taps on the VSS lines, n-well taps on VDDH, and
# the two rails that join the columns. Drawn below y = 0 and mirrored for the top end.
TAP_Y = -0.6
VDDH_RAIL_Y = -1.2
TAP_ROW_H = 1.5


def draw_tap_row():
    cell = layout.create_cell("hot_taps")
    pen = Pen(cell)
    for x in (0, CELL_W):
        pen.square("tap", x, TAP_Y, 0.205)
        pen.square("psdm", x, TAP_Y, 0.33)
        pen.licon(x, TAP_Y)
        pen.box("li", x - 0.085, TAP_Y - 0.165, x + 0.085, TAP_Y + 0.165)
        pen.mcon(x, TAP_Y)
        pen.via(x, TAP_Y)
        pen.box("met2", x - 0.13, TAP_Y - 0.16, x + 0.13, 0)

    pen.square("tap", CENTRE, TAP_Y, 0.205)
    pen.square("nsdm", CENTRE, TAP_Y, 0.33)
    pen.licon(CENTRE, TAP_Y)
    pen.box("li", CENTRE - 0.085, VDDH_RAIL_Y - 0.085, CENTRE + 0.085, TAP_Y + 0.165)
    pen.mcon(CENTRE, VDDH_RAIL_Y)
    pen.via(CENTRE, VDDH_RAIL_Y)
    pen.box("met2", CENTRE - 0.13, VDDH_RAIL_Y - 0.16, CENTRE + 0.13, 0)
    pen.box("nwell", DRIVER_RIGHT + 0.34, TAP_Y - 0.385, CELL_W - DRIVER_RIGHT - 0.34, 0)

    pen.box("met1", -0.16, TAP_Y - 0.16, CELL_W + 0.16, TAP_Y + 0.16)
    pen.box("met1", -0.16, VDDH_RAIL_Y - 0.16, CELL_W + 0.16, VDDH_RAIL_Y + 0.16)
    for x in (ACCESS_X, CELL_W - ACCESS_X):
        pen.box("met2", x - 0.13, -TAP_ROW_H, x + 0.13, 0)
    return cell


# Wordline driver, one a row, left of the array and mirrored with its row. Both devices are
# folded in two along vertical strips that run through all four rows, so the sources sit on
# the row edges and are shared with the next row, and the drains meet in the middle.
NTAP = (-4.68, -4.27)
NTAP_X = sum(NTAP) / 2
DRV_P = (-3.97, -1.97)                         # two 2.0 um fingers, 4.0 um
DRV_N = (-1.45, -0.95)                         # two 0.5 um fingers, 1.0 um
DRV_N_X = sum(DRV_N) / 2
VWL_X = sum(DRV_P) / 2
DRV_GATES = ((0.67, 0.82), (1.10, 1.25))
DRV_MID = CELL_H / 2
ROW_B_X = DRV_N[1] + 0.335
P_CONTACTS = [DRV_P[0] + 0.2 + 0.4 * k for k in range(5)]
DRV_NWELL = (NTAP[0] - 0.18, DRV_P[1] + 0.18)


def draw_driver():
    cell = layout.create_cell("wl_driver_dual")
    pen = Pen(cell)

    # strips, implants and the VDDW n-well
    pen.box("tap", NTAP[0], 0, NTAP[1], CELL_H)
    pen.box("nsdm", NTAP[0] - 0.125, -0.125, NTAP[1] + 0.125, CELL_H + 0.125)
    pen.box("diff", DRV_P[0], -0.125, DRV_P[1], CELL_H + 0.125)
    pen.box("psdm", DRV_P[0] - 0.125, -0.25, DRV_P[1] + 0.125, CELL_H + 0.25)
    pen.box("diff", DRV_N[0], -0.125, DRV_N[1], CELL_H + 0.125)
    pen.box("nsdm", DRV_N[0] - 0.125, -0.25, DRV_N[1] + 0.125, CELL_H + 0.25)
    pen.box("nwell", DRV_NWELL[0], -0.4, DRV_NWELL[1], CELL_H + 0.4)

    # two gate fingers joined by a bar beyond the NMOS, with the ROW_B contact on the bar
    for y0, y1 in DRV_GATES:
        pen.box("poly", DRV_P[0] - 0.13, y0, DRV_N[1] + 0.47, y1)
    pen.box("poly", DRV_N[1] + 0.2, DRV_GATES[0][0], DRV_N[1] + 0.47, DRV_GATES[1][1])
    pen.poly_contact(ROW_B_X, DRV_MID)
    pen.mcon(ROW_B_X, DRV_MID)
    pen.box("met1", ROW_B_X - 0.135, DRV_MID - 0.18, ROW_B_X + 0.135, DRV_MID + 0.18)

    # drains to the wordline strap
    for x in P_CONTACTS + [DRV_N_X]:
        pen.licon(x, DRV_MID)
    pen.box("li", P_CONTACTS[0] - 0.165, DRV_MID - 0.085, DRV_N_X + 0.165, DRV_MID + 0.085)
    for x in P_CONTACTS[::2] + [DRV_N_X]:
        pen.mcon(x, DRV_MID)
    pen.box("met1", P_CONTACTS[0] - 0.145, DRV_MID - 0.115, DRV_N_X + 0.145, DRV_MID + 0.115)
    pen.box("met1", DRV_N_X - 0.115, DRV_MID - 0.115, DRV_N_X + 0.115, WL_STRAP[1])
    pen.box("met1", DRV_N_X - 0.115, WL_STRAP[0], 0, WL_STRAP[1])

    # sources on both row edges: VWL on the PMOS, VSS on the NMOS
    for y in (0, CELL_H):
        for x in P_CONTACTS:
            pen.licon(x, y)
        pen.box("li", P_CONTACTS[0] - 0.165, y - 0.085, P_CONTACTS[-1] + 0.165, y + 0.085)
        for x in P_CONTACTS:
            pen.mcon(x, y)
        pen.box("met1", P_CONTACTS[0] - 0.145, y - 0.16, P_CONTACTS[-1] + 0.145, y + 0.16)
        pen.via(VWL_X, y)

        pen.licon(DRV_N_X, y)
        pen.box("li", DRV_N_X - 0.1, y - 0.165, DRV_N_X + 0.1, y + 0.165)
        pen.mcon(DRV_N_X, y)
        pen.box("met1", DRV_N_X - 0.16, y - 0.16, 0.16, y + 0.16)
        pen.via(0, y)
    pen.box("met2", VWL_X - 0.13, -0.16, VWL_X + 0.13, CELL_H + 0.16)

    # n-well tap to VDDW
    pen.licon(NTAP_X, DRV_MID)
    pen.box("li", NTAP_X - 0.1, DRV_MID - 0.165, NTAP_X + 0.1, DRV_MID + 0.165)
    pen.li_to_met2(NTAP_X, DRV_MID)
    pen.box("met2", NTAP_X - 0.13, 0, NTAP_X + 0.13, CELL_H)
    return cell


def draw_top():
    bitcell = draw_bitcell()
    taps = draw_tap_row()
    driver = draw_driver()
    top = layout.create_cell("hot_subarray")

    for row in range(ROWS):
        flip_y = row % 2 == 1
        y = row * CELL_H
        place(top, driver, 0, y, 0, CELL_H, flip_y=flip_y)
        label(top, "met1", f"ROW_B{row}", ROW_B_X, y + (CELL_H - DRV_MID if flip_y else DRV_MID))
        for column in range(COLUMNS):
            place(top, bitcell, column * CELL_W, y, CELL_W, CELL_H, column % 2 == 1, flip_y)

    array_h = ROWS * CELL_H
    for column in range(COLUMNS):
        flip_x = column % 2 == 1
        x = column * CELL_W
        top.insert(db.DCellInstArray(taps.cell_index(), place_tap(x, 0, flip_x, False)))
        top.insert(db.DCellInstArray(taps.cell_index(), place_tap(x, array_h, flip_x, True)))
        bl_x, blb_x = (CELL_W - ACCESS_X, ACCESS_X) if flip_x else (ACCESS_X, CELL_W - ACCESS_X)
        label(top, "met2", f"BL{column}", x + bl_x, -TAP_ROW_H + 0.1)
        label(top, "met2", f"BLB{column}", x + blb_x, -TAP_ROW_H + 0.1)

    label(top, "met1", "VSS", CELL_W / 2, TAP_Y)
    label(top, "met1", "VDDH", CELL_W / 2, VDDH_RAIL_Y)
    label(top, "met2", "VDDW", NTAP_X, DRV_MID)
    return top


def place_tap(x, y, flip_x, flip_y):
    """Tap rows have their origin on the array edge; the top one is mirrored up."""
    if flip_x and flip_y:
        return db.DCplxTrans(1, 180, False, x + CELL_W, y)
    if flip_x:
        return db.DCplxTrans(1, 180, True, x + CELL_W, y)
    if flip_y:
        return db.DCplxTrans(1, 0, True, x, y)
    return db.DCplxTrans(1, 0, False, x, y)


def main():
    draw_top()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))


if __name__ == "__main__":
    main()
