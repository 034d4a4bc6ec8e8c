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
    "via2": (69, 44), "met3": (70, 20),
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
VDDH_RAIL_Y = -1.29                            # lines up with a VDDH row of the rail switch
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
DRV_P = (-9.97, -1.97)                         # two 8.0 um fingers, 16.0 um
DRV_N = (-1.45, -0.95)                         # two 0.5 um fingers, 1.0 um
NTAP = (DRV_P[0] - 1.01, DRV_P[0] - 0.6)
NTAP_X = sum(NTAP) / 2
DRV_N_X = sum(DRV_N) / 2
DRV_GATES = ((0.67, 0.82), (1.10, 1.25))
DRV_MID = CELL_H / 2
ROW_OFF_X = DRV_N[1] + 0.335
ROW_B_X = DRV_P[0] - 0.32                      # 0.19 to the tap and 0.11 to the PMOS implant
P_CONTACTS = [DRV_P[0] + 0.2 + 0.4 * k for k in range(20)]
DRV_NWELL = (NTAP[0] - 0.18, DRV_P[1] + 0.18)

# The sources stay in li, with a via to a VWL line at the middle of each half of the strip,
# because met1 along them would sit beside the drain's met1 and load the wordline.
VWL_LINES = (DRV_P[0] + 2.0, DRV_P[1] - 2.0)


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

    # Each device has its own gate, so the pull-down can turn on before the pull-up lets go.
    # The PMOS fingers are joined left of the strip (ROW_B), the NMOS ones beyond it (ROW_OFF).
    for y0, y1 in DRV_GATES:
        pen.box("poly", ROW_B_X - 0.135, y0, DRV_P[1] + 0.13, y1)
        pen.box("poly", DRV_N[0] - 0.13, y0, DRV_N[1] + 0.47, y1)
    pen.box("poly", ROW_B_X - 0.135, DRV_GATES[0][0], ROW_B_X + 0.135, DRV_GATES[1][1])
    pen.box("poly", DRV_N[1] + 0.2, DRV_GATES[0][0], DRV_N[1] + 0.47, DRV_GATES[1][1])
    for x in (ROW_B_X, ROW_OFF_X):
        pen.poly_contact(x, DRV_MID)
        pen.mcon(x, DRV_MID)
        pen.box("met1", x - 0.135, DRV_MID - 0.18, x + 0.135, DRV_MID + 0.18)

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
        for x in VWL_LINES:
            pen.li_to_met2(x, y)

        pen.licon(DRV_N_X, y)
        pen.box("li", DRV_N_X - 0.1, y - 0.165, DRV_N_X + 0.1, y + 0.165)
        pen.mcon(DRV_N_X, y)
        pen.box("met1", DRV_N_X - 0.16, y - 0.16, 0.16, y + 0.16)
        pen.via(0, y)
    for x in VWL_LINES:
        pen.box("met2", x - 0.13, -0.16, x + 0.13, CELL_H + 0.16)

    # n-well tap to VDDW
    pen.licon(NTAP_X, DRV_MID)
    pen.box("li", NTAP_X - 0.1, DRV_MID - 0.165, NTAP_X + 0.1, DRV_MID + 0.165)
    pen.li_to_met2(NTAP_X, DRV_MID)
    pen.box("met2", NTAP_X - 0.13, 0, NTAP_X + 0.13, CELL_H)
    return cell


# Rail switch. The 20 um and 8 um PMOS continue the right half of the driver's PMOS strip below
# row 0 as seven 4 um fingers, two on GATE_W and five on GATE_H, so they share its VDDW n-well
# and its VWL line. Contact rows run down from y = 0 at a 0.43 um pitch. The first finger sits
# 0.06 um lower, because its poly end must keep 0.075 um from the wide strip's lower edge.
SWITCH_P = (DRV_P[1] - 4.0, DRV_P[1])
SWITCH_CONTACTS = [SWITCH_P[0] + 0.2 + 0.4 * k for k in range(10)]
SWITCH_PITCH, SWITCH_DROP = 0.43, 0.49
SWITCH_ROWS = ["VWL", "VDDW", "VWL", "VDDH", "VWL", "VDDH", "VWL", "VDDH"]
WELL_TAP_ROWS = (1,)                            # n-well taps on the VDDW row
GATE_W_FINGERS, GATE_H_FINGERS = (0, 1), (2, 3, 4, 5, 6)
VWL_X = VWL_LINES[1]
VDDH_X = VWL_X - 0.63
VDDH_RAIL_ROW = 3                               # its met1 runs on into the tap row's VDDH rail
GATE_BAR = (DRV_P[1] + 0.075, DRV_P[1] + 0.225)
SWITCH_CONTACT_X = DRV_P[1] + 0.36
GATE_W_Y, GATE_H_Y = -0.56, -1.81

# VWL capacitor, above the gate row, with its gate on the driver source row between rows 1 and 2
CAP_LENGTH, CAP_WIDTH = 3.0, 4.0
CAP_GATE_Y = 2 * CELL_H
CAP_X, CAP_Y = DRV_NWELL[0] - 0.54 - CAP_LENGTH - 0.36, CAP_GATE_Y + 0.36


def switch_row_y(row):
    return 0 if row == 0 else -SWITCH_DROP - SWITCH_PITCH * (row - 1)


def finger_y(finger):
    if finger == 0:
        return -0.275
    return (switch_row_y(finger) + switch_row_y(finger + 1)) / 2


def draw_switch(cell):
    pen = Pen(cell)
    bottom = switch_row_y(len(SWITCH_ROWS) - 1)
    pen.box("diff", SWITCH_P[0], bottom - 0.125, SWITCH_P[1], 0)
    pen.box("psdm", SWITCH_P[0] - 0.125, bottom - 0.25, SWITCH_P[1] + 0.125, 0)
    pen.box("tap", NTAP[0], bottom - 0.125, NTAP[1], 0)
    pen.box("nsdm", NTAP[0] - 0.125, bottom - 0.25, NTAP[1] + 0.125, 0)
    pen.box("nwell", DRV_NWELL[0], bottom - 0.31, DRV_NWELL[1], 0)

    # contact rows (row 0 is the driver's source row)
    for row, net in enumerate(SWITCH_ROWS[1:], 1):
        y = switch_row_y(row)
        for x in SWITCH_CONTACTS:
            pen.licon(x, y)
            pen.mcon(x, y)
        pen.box("li", SWITCH_CONTACTS[0] - 0.165, y - 0.085, SWITCH_CONTACTS[-1] + 0.165, y + 0.085)
        left, right = SWITCH_CONTACTS[0] - 0.145, SWITCH_CONTACTS[-1] + 0.145
        if net == "VWL":
            pen.via(VWL_X, y)
        elif net == "VDDH":
            pen.via(VDDH_X, y)
            if row == VDDH_RAIL_ROW:
                right = 0
        if row in WELL_TAP_ROWS:
            left = NTAP_X - 0.16
            pen.licon(NTAP_X, y)
            pen.box("li", NTAP_X - 0.1, y - 0.165, NTAP_X + 0.1, y + 0.165)
            pen.mcon(NTAP_X, y)
            if net == "VDDW":
                pen.via(NTAP_X, y)
        pen.box("met1", left, y - 0.13, right, y + 0.13)
    vddh_rows = [switch_row_y(row) for row, net in enumerate(SWITCH_ROWS) if net == "VDDH"]
    pen.box("met2", VWL_X - 0.13, bottom - 0.16, VWL_X + 0.13, 0)
    pen.box("met2", VDDH_X - 0.13, min(vddh_rows) - 0.16, VDDH_X + 0.13, max(vddh_rows) + 0.16)
    pen.box("met2", NTAP_X - 0.13, switch_row_y(SWITCH_ROWS.index("VDDW")) - 0.16, NTAP_X + 0.13, 0)

    # gate fingers, each set joined by a bar at the right with its contact beside it
    for finger in range(len(SWITCH_ROWS) - 1):
        y = finger_y(finger)
        pen.box("poly", SWITCH_P[0] - 0.13, y - 0.075, GATE_BAR[1], y + 0.075)
    for fingers, y in ((GATE_W_FINGERS, GATE_W_Y), (GATE_H_FINGERS, GATE_H_Y)):
        top = finger_y(fingers[0]) + 0.075
        low = finger_y(fingers[-1]) - 0.075
        pen.box("poly", GATE_BAR[0], low, GATE_BAR[1], top)
        pen.box("poly", GATE_BAR[1] - 0.05, y - 0.165, SWITCH_CONTACT_X + 0.135, y + 0.165)
        pen.licon(SWITCH_CONTACT_X, y)
        pen.square("npc", SWITCH_CONTACT_X, y, 0.185)
        pen.box("li", SWITCH_CONTACT_X - 0.085, y - 0.165, SWITCH_CONTACT_X + 0.085, y + 0.165)
        pen.mcon(SWITCH_CONTACT_X, y)
        pen.via(SWITCH_CONTACT_X, y)
        pen.square("met1", SWITCH_CONTACT_X, y, 0.16)

    # Both gates go over the drivers' supply lines to the gate row in met3. GATE_H lands
    # left of GATE_W, so it runs on the lower track and the two never cross.
    track_y = LOGIC_Y + TRACKS["T3"]
    for y, landing_x in ((GATE_W_Y, LOGIC_X + 8.5), (GATE_H_Y, LOGIC_X + 3.6)):
        for x, y_via in ((SWITCH_CONTACT_X, y), (landing_x, track_y)):
            pen.square("met2", x, y_via, 0.185)
            pen.square("via2", x, y_via, 0.1)
            pen.square("met3", x, y_via, 0.185)
        pen.box("met3", landing_x - 0.15, y - 0.15, SWITCH_CONTACT_X, y + 0.15)
        pen.box("met3", landing_x - 0.15, y - 0.15, landing_x + 0.15, track_y)

    # Gate row supplies. The switch reaches below the gate row, so VSS steps down at the row's
    # right end and runs under the switch to the array's boundary line. VDDW goes onto the
    # drivers' well tap, and the gate row's n-well is joined to the drivers'.
    rail_end = LOGIC_X + ROW_SPAN[1]
    vss_y = LOGIC_Y + VSS_RAIL_Y
    low_y = min(vss_y, bottom - 0.44)
    pen.box("met1", rail_end - 0.1, low_y - 0.17, rail_end + 0.24, vss_y + 0.17)
    pen.box("met1", rail_end - 0.1, low_y - 0.17, 0.16, low_y + 0.17)
    pen.via(0, low_y)
    pen.box("met2", -0.13, low_y - 0.16, 0.13, TAP_Y)
    vddw_y = LOGIC_Y + VDDW_RAIL_Y
    pen.box("met1", rail_end - 0.1, vddw_y - 0.17, NTAP_X + 0.16, vddw_y + 0.17)
    pen.box("nwell", rail_end - 0.1, LOGIC_Y + P_BOTTOM - 0.18, DRV_NWELL[0] + 0.1, vddw_y + 0.45)

    draw_vwl_capacitor(pen)


def draw_vwl_capacitor(pen):
    """NMOS capacitor on VWL with its source, drain and body on VSS."""
    x0, y0 = CAP_X, CAP_Y
    x1, y1 = x0 + CAP_LENGTH, y0 + CAP_WIDTH
    middle = x0 + CAP_LENGTH / 2
    pen.box("diff", x0 - 0.36, y0, x1 + 0.36, y1)
    pen.box("nsdm", x0 - 0.485, y0 - 0.125, x1 + 0.485, y1 + 0.125)
    pen.box("poly", x0, y0 - 0.13, x1, y1 + 0.13)

    # gate to the VWL source row of the drivers
    pen.box("poly", middle - 0.135, CAP_GATE_Y, middle + 0.135, y0)
    pen.poly_contact(middle, CAP_GATE_Y)
    pen.mcon(middle, CAP_GATE_Y)
    pen.box("met1", middle - 0.145, CAP_GATE_Y - 0.16, VWL_LINES[0], CAP_GATE_Y + 0.16)

    # source, drain and body tap to the gate row's VSS line
    bar_y = y1 + 0.475
    contacts = int((CAP_WIDTH - 0.23) / 0.4) + 1
    for x in (x0 - 0.215, x1 + 0.215):
        for k in range(contacts):
            pen.licon(x, y0 + 0.2 + 0.4 * k)
        pen.box("li", x - 0.085, y0 + 0.035, x + 0.085, bar_y)
    pen.square("tap", middle, bar_y, 0.205)
    pen.square("psdm", middle, bar_y, 0.33)
    pen.licon(middle, bar_y)
    pen.box("li", x0 - 0.3, bar_y - 0.085, x1 + 0.3, bar_y + 0.085)
    for x in (x0 - 0.215, middle, x1 + 0.215):
        pen.mcon(x, bar_y)
    vss_x = LOGIC_X + LOGIC_VSS_X
    pen.box("met1", x0 - 0.36, bar_y - 0.16, max(vss_x, x1 + 0.215) + 0.16, bar_y + 0.16)
    pen.via(vss_x, bar_y)
    pen.box("met2", vss_x - 0.13, LOGIC_Y + VSS_RAIL_Y - 0.16, vss_x + 0.13, bar_y + 0.16)


# Gate row of the rail switch, a strip of hand-placed static gates on VDDW with the NMOS
# below and the PMOS above. Inputs are poly contacts in the channel between them, and nets
# run on three met2 tracks with met1 drops.
N_BOTTOM, P_BOTTOM, CONTACT_Y = 0.35, 3.15, 2.15
VSS_RAIL_Y, VDDW_RAIL_Y = -0.15, 5.35
TRACKS = {"T1": 1.45, "T2": 1.9, "T3": 2.7}
ROW_SPAN = (-1.1, 10.26)

# The gate row sits left of the drivers, clear of their n-well, with its VDDW rail on the well
# tap of driver row 1.
LOGIC_X = DRV_NWELL[0] - 0.4 - ROW_SPAN[1]
LOGIC_Y = 1.5 * CELL_H - VDDW_RAIL_Y
LOGIC_VSS_X = 10.0                              # VSS line up past the gate row's right end


def contact_rows(y0, y1):
    count = int((y1 - y0 - 0.29) / 0.34 + 1e-6) + 1
    middle = (y0 + y1) / 2
    return [middle + 0.34 * (k - (count - 1) / 2) for k in range(count)]


def source_to_rail(pen, x, rows, rail_y):
    for y in rows:
        pen.licon(x, y)
    low, high = min(rows + [rail_y]), max(rows + [rail_y])
    pen.box("li", x - 0.085, low - 0.165, x + 0.085, high + 0.165)
    pen.mcon(x, rail_y)


def gate_input(pen, x_gate, x_contact):
    pen.box("poly", min(x_contact, x_gate), CONTACT_Y - 0.165, max(x_contact, x_gate), CONTACT_Y + 0.165)
    pen.poly_contact(x_contact, CONTACT_Y)
    pen.mcon(x_contact, CONTACT_Y)
    pen.box("met1", x_contact - 0.13, CONTACT_Y - 0.145, x_contact + 0.13, CONTACT_Y + 0.145)


def inverter(pen, x, p_width, p_length, n_width):
    p_offset = p_length / 2 + 0.14
    n_rows = contact_rows(N_BOTTOM, N_BOTTOM + n_width)
    p_rows = contact_rows(P_BOTTOM, P_BOTTOM + p_width)
    pen.box("diff", x - 0.36, N_BOTTOM, x + 0.36, N_BOTTOM + n_width)
    pen.box("diff", x - p_offset - 0.145, P_BOTTOM, x + p_offset + 0.145, P_BOTTOM + p_width)
    pen.box("poly", x - 0.075, N_BOTTOM - 0.13, x + 0.075, P_BOTTOM - 0.13)
    pen.box("poly", x - p_length / 2, P_BOTTOM - 0.13, x + p_length / 2, P_BOTTOM + p_width + 0.13)
    gate_input(pen, x, x - 0.3)
    source_to_rail(pen, x - 0.215, n_rows, VSS_RAIL_Y)
    source_to_rail(pen, x - p_offset, p_rows, VDDW_RAIL_Y)

    # output: NMOS drain up to the PMOS drain, stepping out under a long PMOS gate
    for y in n_rows:
        pen.licon(x + 0.215, y)
    for y in p_rows:
        pen.licon(x + p_offset, y)
    step_y = P_BOTTOM - 0.195
    top = p_rows[-1] + 0.165
    if p_offset > 0.215:
        pen.box("li", x + 0.13, n_rows[0] - 0.165, x + 0.3, step_y + 0.085)
        pen.box("li", x + 0.13, step_y - 0.085, x + p_offset + 0.085, step_y + 0.085)
        pen.box("li", x + p_offset - 0.085, step_y - 0.085, x + p_offset + 0.085, top)
    else:
        pen.box("li", x + 0.13, n_rows[0] - 0.165, x + 0.3, top)
    return {"A": x - 0.3, "Y": x + 0.215}


def nor2(pen, x):
    x_b = x + 0.75
    n_rows = contact_rows(N_BOTTOM, N_BOTTOM + 0.42)
    p_rows = contact_rows(P_BOTTOM, P_BOTTOM + 1.68)
    pen.box("diff", x - 0.36, N_BOTTOM, x_b + 0.36, N_BOTTOM + 0.42)
    pen.box("diff", x - 0.36, P_BOTTOM, x_b + 0.36, P_BOTTOM + 1.68)
    for gate in (x, x_b):
        pen.box("poly", gate - 0.075, N_BOTTOM - 0.13, gate + 0.075, P_BOTTOM + 1.68 + 0.13)
        gate_input(pen, gate, gate - 0.3)
    source_to_rail(pen, x - 0.215, n_rows, VSS_RAIL_Y)
    source_to_rail(pen, x_b + 0.215, n_rows, VSS_RAIL_Y)
    source_to_rail(pen, x - 0.215, p_rows, VDDW_RAIL_Y)

    # output: the shared NMOS drain steps right under gate B to the PMOS drain
    middle = x + 0.375
    step_y = 1.1
    for y in n_rows:
        pen.licon(middle, y)
    for y in p_rows:
        pen.licon(x_b + 0.215, y)
    pen.box("li", middle - 0.085, n_rows[0] - 0.165, middle + 0.085, step_y + 0.085)
    pen.box("li", middle - 0.085, step_y - 0.085, x_b + 0.3, step_y + 0.085)
    pen.box("li", x_b + 0.13, step_y - 0.085, x_b + 0.3, p_rows[-1] + 0.165)
    return {"A": x - 0.3, "B": x_b - 0.3, "Y": x_b + 0.215}


def well_taps(pen, x):
    pen.square("tap", x, VSS_RAIL_Y, 0.205)
    pen.square("psdm", x, VSS_RAIL_Y, 0.33)
    pen.square("tap", x, VDDW_RAIL_Y, 0.205)
    pen.square("nsdm", x, VDDW_RAIL_Y, 0.33)
    for y in (VSS_RAIL_Y, VDDW_RAIL_Y):
        pen.licon(x, y)
        pen.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        pen.mcon(x, y)


def drop(pen, x, y_from, track, output=False):
    """met1 from a pin down or up to a met2 track, with the via"""
    y = TRACKS[track]
    if output:
        pen.mcon(x, y)
        pen.square("met1", x, y, 0.16)
    else:
        low, high = min(y - 0.16, y_from - 0.145), max(y + 0.16, y_from + 0.145)
        pen.box("met1", x - 0.13, low, x + 0.13, high)
    pen.via(x, y)
    return x


def draw_switch_gates(cell):
    pen = Pen(cell)
    x0, x1 = ROW_SPAN
    pen.box("met1", x0, VSS_RAIL_Y - 0.17, x1, VSS_RAIL_Y + 0.17)
    pen.box("met1", x0, VDDW_RAIL_Y - 0.17, x1, VDDW_RAIL_Y + 0.17)
    pen.box("nwell", x0, P_BOTTOM - 0.18, x1, VDDW_RAIL_Y + 0.45)
    pen.box("nsdm", x0, N_BOTTOM - 0.125, x1, N_BOTTOM + 1.625)
    pen.box("psdm", x0, P_BOTTOM - 0.125, x1, P_BOTTOM + 1.805)
    for x in (-0.7, 5.25, 9.8):
        well_taps(pen, x)

    inv0 = inverter(pen, 0.0, 0.84, 0.15, 0.42)
    nor_h = nor2(pen, 1.0)
    drive_h = inverter(pen, 3.0, 0.42, 0.6, 1.5)
    feed_h = inverter(pen, 4.25, 0.84, 0.15, 0.42)
    nor_w = nor2(pen, 5.9)
    drive_w = inverter(pen, 7.9, 0.42, 0.6, 1.5)
    feed_w = inverter(pen, 9.15, 0.84, 0.15, 0.42)

    # nets: (track, pins) with each pin an input (x) or an output (x, True)
    nets = {
        "RAIL_W": ("T1", [inv0["A"], nor_h["A"]]),
        "RAIL_W_B": ("T2", [(inv0["Y"], True), nor_w["A"]]),
        "ON_H": ("T3", [(nor_h["Y"], True), drive_h["A"]]),
        "GATE_H": ("T3", [(drive_h["Y"], True), feed_h["A"]]),
        "H_ON": ("T3", [(feed_h["Y"], True), nor_w["B"]]),
        "ON_W": ("T3", [(nor_w["Y"], True), drive_w["A"]]),
        "GATE_W": ("T3", [(drive_w["Y"], True), feed_w["A"]]),
        "W_ON": ("T1", [(feed_w["Y"], True), nor_h["B"]]),
    }
    for track, pins in nets.values():
        xs = []
        for pin in pins:
            if isinstance(pin, tuple):
                xs.append(drop(pen, pin[0], None, track, output=True))
            else:
                xs.append(drop(pen, pin, CONTACT_Y, track))
        y = TRACKS[track]
        pen.box("met2", min(xs) - 0.16, y - 0.13, max(xs) + 0.16, y + 0.13)

    # VSS line to the capacitor
    pen.via(LOGIC_VSS_X, VSS_RAIL_Y)
    return inv0["A"] + 0.5


def draw_top():
    bitcell = draw_bitcell()
    taps = draw_tap_row()
    driver = draw_driver()
    switch = layout.create_cell("hot_rail_switch")
    draw_switch(switch)
    gates = layout.create_cell("hot_rail_switch_gates")
    rail_w_x = draw_switch_gates(gates)
    switch.insert(db.DCellInstArray(gates.cell_index(), db.DTrans(db.DVector(LOGIC_X, LOGIC_Y))))
    top = layout.create_cell("hot_subarray")
    top.insert(db.DCellInstArray(switch.cell_index(), db.DTrans()))
    label(top, "met2", "RAIL_W", LOGIC_X + rail_w_x, LOGIC_Y + TRACKS["T1"])

    for row in range(ROWS):
        flip_y = row % 2 == 1
        y = row * CELL_H
        place(top, driver, 0, y, 0, CELL_H, flip_y=flip_y)
        middle = y + (CELL_H - DRV_MID if flip_y else DRV_MID)
        label(top, "met1", f"ROW_B{row}", ROW_B_X, middle)
        label(top, "met1", f"ROW_OFF{row}", ROW_OFF_X, middle)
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
