#!/usr/bin/env python3
"""Draws one rf_sense column, the read bitline precharge, the rf_latch comparator and the output latch, and writes build/layout/rf_sense.gds."""
import argparse
import math
import pathlib

import klayout.db as db

from rf_array import LAYERS, PG_Q, PG_QB, READ, WIDTH, Painter, centre, largest_tap_distance, licon9_violations, poly_contacts, write_checked

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYERS = LAYERS | {"lvtn": (125, 44), "via2": (69, 44), "met3": (70, 20)}

# The column is drawn from its top edge, y = 0, downwards, and moved up by
# its height at the end. Its top edge abuts the array's bottom tap row, and
# its RBL pin lies under the array's RBL line.
MIRROR = WIDTH
RBL_PIN = centre(READ)
RBL_X = 2.73
VREF_X = MIRROR - RBL_X
LANE = 0.14

# The write bitlines leave the array's lines at the top edge, step onto
# metal 3 above the tracks and run down the column edges to the load. They
# swing rail to rail on every write, so they keep to the edges, outside the
# static lanes and away from RBL, VREF and the first stage.
WBL_PIN = centre(PG_Q)
WBLB_PIN = centre(PG_QB)
WBL_X = 0.415
WBLB_X = 6.04
WRITE_VIA_Y = -1.0

# RBL floats on about 15 fF while the latch decides, and VREF sits on its
# decoupling, so any wire that moves during a read and couples onto RBL
# shifts the decision. RBL is therefore met1 only above the precharge device,
# li under a VDD met1 shield across the tracks, and gate poly below its
# contact: the input gate runs on down as the compensation gate.
RBL_MCON_Y = -1.01

# Input pair: dn | INR | tail | INV | dp, symmetric about WIDTH / 2, with a
# dummy gate at each end one pair spacing away
PAIR_WIDTH = 1.5
INR = (2.31, 2.91)
DUMMY = (1.075, 1.675)
PAIR_DIFF = (2.01, MIRROR - 2.01)

# Device row tops and rails, top to bottom
VDD_TOP = -0.40
P1_TOP = -0.85
SHIELD_Y = -1.59        # VDD line
PRE_N_Y = -2.20
VREF_Y = -2.62
PAIR_CONTACT_Y = -3.0
N1_TOP = -3.275
PAIR_BOTTOM = N1_TOP - PAIR_WIDTH
VSS_B = -8.25

# Compensation pair under the input pair, on the input gates narrowed to
# 0.225, its sae_f contacts at the bottom end and joined below the gates'
# ends, so that no sae_f wire passes RBL's poly
CE_TOP = PAIR_BOTTOM - 0.27
CE_BOTTOM = CE_TOP - 1.0
CE_GATE = (INR[0], INR[0] + 0.225)
CE_CONTACTS = (2.045, 2.675)
CE_BAR = -6.55
TAIL_CONTACT_Y = -5.90
# tail stack: the tail column narrowed between the compensation devices,
# widened for TAIL, then TAILP and VSS
TAIL_COLUMN = (3.09, 3.365)
TAIL_WIDE = CE_BOTTOM - 0.27
TAIL_Y = -6.70
TAILP_WIDE = TAIL_Y - 0.275
TAILP_Y = TAILP_WIDE - 0.325
STACK_BOTTOM = TAILP_Y - 0.36
TAIL_PC_X = 2.72     # its contact 0.19 from the stack
# Contacts on the centre line sit 2.5 nm right of it, on the 5 nm grid.
CENTRE = 3.23

# Clock band under the first stage: the NMOS hang from VSS_B down to
# CLOCK_N, the SAE track and the sae_f row, the sae_b row, then the PMOS
# standing on CLOCK_PB above VDD_K
CLOCK_N = VSS_B - 1.10
CLOCK_F = CLOCK_N - 0.30
CLOCK_B = CLOCK_F - 0.55
CLOCK_PB = CLOCK_N - 2.50
VDD_K = CLOCK_PB - 0.45
VSS_K = VDD_K - 0.70
SAE_Y = CLOCK_F
# VDD steps in from the edge lane above VSS_B, on metal 2 across dp's lane.
VDD_JOG = -7.75
CLOCK_SHIELD = 1.65

N2_TOP = VSS_K - 0.75
CROSS_B = N2_TOP - 1.115
CROSS_A = N2_TOP - 1.57
P2_TOP = N2_TOP - 1.89
TOP_CONTACT_Y = P2_TOP + 0.62
VDD_C = P2_TOP - 1.95
VSS_D = VDD_C - 0.70
OUT_Y = P2_TOP - 1.15

# Output latch and load, their contact rows in the channels
N4_BOTTOM = VSS_D - 1.29
LATCH_1 = N4_BOTTOM - 0.33
LATCH_2 = LATCH_1 - 0.45
LATCH_J = LATCH_2 - 0.45
LATCH_B = LATCH_J - 0.40
P4_TOP = LATCH_B - 0.37
VDD_E = P4_TOP - 1.29
LOAD_P_TOP = VDD_E - 0.45
LOAD_H = LOAD_P_TOP - 1.70
LOAD_DB = LOAD_H - 0.42
LOAD_L = LOAD_DB - 0.42
LOAD_D = LOAD_L - 0.42
LOAD_N_TOP = LOAD_D - 0.305
VSS_F = LOAD_N_TOP - 1.29
BOTTOM = VSS_F - 0.30

# Lanes and devices placed by x
PRE_LEFT = RBL_X - 0.15
RAIL_END = 0.18

# Output latch and load halves, drawn with their inner edge at x = 2.56 and mirrored
HALVES = (lambda x: 2.74 - x, lambda x: mirrored(2.74 - x))
OUT_LANE = 1.45
WRITE_X = 1.0
Q_X = 2.98
Q_GATE_X = 2.55

# Lanes beside the first stage, mirrored about the centre line: dn and dp,
# a static line outside each (VSS on the left, VDD on the right), then
# PRE_N at the left edge. The static lines shield dn from PRE_N and load
# dn and dp equally. Above the drain lanes VDD lanes take their place.
DRAIN_LANE = 1.20
DRAIN_TOP = -4.385
STATIC_LANE = 0.755
PRE_N_LANE = 0.30


def mirrored(x):
    return MIRROR - x


class Draw(Painter):
    """Painter with contacts for the sense column, and implants and wells gathered for merging."""

    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.gathered = {name: db.Region() for name in ("nsdm", "psdm", "nwell", "hvtp", "lvtn", "npc")}

    def gather(self, name, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.gathered[name].insert(box.to_itype(self.layout.dbu))

    def box(self, name, x1, y1, x2, y2):
        layer = self.layout.layer(*LAYERS[name])
        self.cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def both(self, name, x1, y1, x2, y2):
        self.box(name, x1, y1, x2, y2)
        self.box(name, mirrored(x1), y1, mirrored(x2), y2)

    def contacts(self, x, bottom, top, strap=True):
        """A column of diffusion contacts centred at x over the diffusion from bottom to top, and its li strap."""
        count = max(1, int((top - bottom - 0.12 + 0.17) / 0.34 + 1e-6))
        first = (bottom + top) / 2 - (count - 1) * 0.17
        for n in range(count):
            self.square("licon", x, first + n * 0.34, 0.085)
        low, high = first - 0.165, first + (count - 1) * 0.34 + 0.165
        if strap:
            self.box("li", x - 0.085, low, x + 0.085, high)
        return low, high

    def pc(self, x, y, horizontal=False):
        """Poly contact with its pad, its li and nitride cut."""
        self.square("licon", x, y, 0.085)
        self.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        if horizontal:
            self.box("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
        else:
            self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.gather("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    def mcon_pad(self, x, y, vertical=True):
        self.mcon(x, y)
        if vertical:
            self.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)
        else:
            self.box("met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def stack(self, x, y):
        """li to metal 2: mcon, via and their pads."""
        self.mcon(x, y)
        self.via(x, y)

    def rail(self, y, kind):
        """Tap strip across the column with its li, contacts and metal 2 rail."""
        self.box("tap", RAIL_END, y - 0.145, WIDTH - RAIL_END, y + 0.145)
        self.gather("nsdm" if kind == "n" else "psdm", 0, y - 0.27, WIDTH, y + 0.27)
        self.box("li", 0, y - 0.085, WIDTH, y + 0.085)
        for n in range(8):
            self.square("licon", 3.40 + 0.34 * n, y, 0.085)
            self.square("licon", 3.055 - 0.34 * n, y, 0.085)
        self.box("met2", 0, y - 0.13, WIDTH, y + 0.13)

    def via_up(self, x, y):
        """Via with pads 0.26 wide and 0.32 tall, for lanes near the column edge."""
        self.square("via", x, y, 0.075)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via_track(self, x, y):
        """Via from a lane onto a track, its met1 pad 0.26 wide and the track as its met2 pad."""
        self.square("via", x, y, 0.075)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def write_stack(self, x, y):
        """met1 to metal 3: via and via2 stacked, with their pads."""
        self.square("via", x, y, 0.075)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.square("via2", x, y, 0.10)
        self.square("met3", x, y, 0.165)

    def connector(self, gate_x, x, y):
        """Poly from a gate edge at gate_x to a contact pad centred at x."""
        self.box("poly", gate_x, y - 0.165, x, y + 0.165)

    def lane(self, x, y1, y2):
        self.box("met1", x - LANE / 2, y1, x + LANE / 2, y2)


def implant(draw, name, x1, y1, x2, y2, enclosure=0.125):
    draw.gather(name, x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)


def top_block(draw):
    """VDD rail, the precharge PMOS, the input tracks, and RBL and VREF down to the input gates."""
    draw.rail(VDD_TOP, "n")
    for x in (DRAIN_LANE, 3.61, mirrored(DRAIN_LANE)):
        draw.stack(x, VDD_TOP)
    # The array's VDD line continues onto the rail's pad.
    draw.box("met1", 3.495, VDD_TOP, 3.725, 0)

    # PRE under the RBL line: RBL | PRE_N | VDD
    bottom = P1_TOP - 1.0
    draw.box("diff", PRE_LEFT, bottom, PRE_LEFT + 0.75, P1_TOP)
    implant(draw, "psdm", PRE_LEFT, bottom, PRE_LEFT + 0.75, P1_TOP)
    draw.box("poly", PRE_LEFT + 0.30, PRE_N_Y - 0.165, PRE_LEFT + 0.45, P1_TOP + 0.13)
    draw.contacts(RBL_X, bottom, P1_TOP)
    draw.mcon_pad(RBL_X, RBL_MCON_Y)
    vdd_low, _ = draw.contacts(PRE_LEFT + 0.60, bottom, P1_TOP)
    draw.box("li", PRE_LEFT + 0.515, vdd_low, PRE_LEFT + 0.685, VDD_TOP)
    draw.connector(PRE_LEFT + 0.30, PRE_LEFT + 0.60, PRE_N_Y)
    draw.pc(PRE_LEFT + 0.60, PRE_N_Y)
    draw.stack(PRE_LEFT + 0.60, PRE_N_Y)
    draw.via_track(PRE_N_LANE, PRE_N_Y)

    # VDD li under the shield's contacts beside RBL, mirrored
    for x in (2.16, mirrored(2.16)):
        draw.box("li", x - 0.085, -0.87, x + 0.085, VDD_TOP)
    # VDD lanes above the drain lanes, between RBL and the lines at the edges
    for x in (DRAIN_LANE, mirrored(DRAIN_LANE)):
        draw.lane(x, DRAIN_TOP + 0.14, VDD_TOP)
        draw.via_up(x, SHIELD_Y)
    # VDD metal 2 across the column above PRE_N. It ends the fringe of PRE_N and of the
    # write bitlines' stacks short of RBL's contact.
    draw.box("met2", 0, SHIELD_Y - 0.13, WIDTH, SHIELD_Y + 0.13)
    draw.box("nwell", 0, PRE_N_Y + 0.17, WIDTH, 0)

    # Global tracks: PRE_N, VREF
    for y in (PRE_N_Y, VREF_Y):
        draw.box("met2", 0, y - 0.13, WIDTH, y + 0.13)

    # RBL from the array's line onto the precharge drain, then li down to its gate contact
    draw.box("met1", RBL_PIN - 0.115, -0.23, RBL_X + 0.115, 0)
    draw.box("met1", RBL_X - 0.115, RBL_MCON_Y - 0.145, RBL_X + 0.115, 0)
    draw.box("li", RBL_X - 0.085, PAIR_CONTACT_Y, RBL_X + 0.085, P1_TOP - 1.0)
    # VREF from its track, li down to its gate contact
    draw.stack(VREF_X, VREF_Y)
    draw.box("li", VREF_X - 0.085, PAIR_CONTACT_Y, VREF_X + 0.085, VREF_Y + 0.085)

    shield(draw)


def shield(draw):
    """VDD met1 over RBL's li and VREF's, between them and the drain lanes, and beside RBL's met1, mirrored."""
    top, middle, bottom = RBL_MCON_Y - 0.29, -1.92, -3.20
    beside = RBL_X - 0.115 - 0.14      # one met1 space from RBL's met1
    plate = 1.60                       # 0.33 from the drain lanes, as on the mirrored side
    short_of_pre_n = 2.87              # one met1 space from PRE_N's via pad
    # beside RBL's met1, on the reset devices' VDD li
    for x in (2.16, mirrored(2.16)):
        draw.mcon_pad(x, -0.70)
    draw.box("met1", 2.045, top, beside, -0.555)
    draw.box("met1", mirrored(beside), top, mirrored(2.045), -0.555)
    # across the VDD line, on the precharge device's VDD li
    draw.box("met1", 2.10, middle, mirrored(2.10), top)
    draw.mcon(PRE_LEFT + 0.60, -1.50)
    # across PRE_N and VREF, clear of their pads, down to the gate contacts
    draw.box("met1", plate, bottom, short_of_pre_n, -1.86)
    draw.box("met1", plate, bottom, mirrored(plate), VREF_Y - 0.27)
    draw.box("met1", mirrored(short_of_pre_n), VREF_Y + 0.27, mirrored(plate), -1.86)
    draw.box("met1", VREF_X + 0.30, bottom, mirrored(plate), -1.86)


def pair_block(draw):
    """Input pair with its dummies, the compensation pair and the tail stack under it, and the VSS rail."""
    bottom = PAIR_BOTTOM
    draw.box("diff", PAIR_DIFF[0], bottom, PAIR_DIFF[1], N1_TOP)

    # INR and INV with their contacts on RBL and VREF
    for x1, x2 in (INR, (mirrored(INR[1]), mirrored(INR[0]))):
        draw.box("poly", x1, bottom - 0.13, x2, PAIR_CONTACT_Y + 0.165)
    for x in (RBL_X, VREF_X):
        draw.square("licon", x, PAIR_CONTACT_Y, 0.085)
        draw.box("li", x - 0.165, PAIR_CONTACT_Y - 0.085, x + 0.165, PAIR_CONTACT_Y + 0.085)
        draw.gather("npc", x - 0.185, PAIR_CONTACT_Y - 0.185, x + 0.185, PAIR_CONTACT_Y + 0.185)

    # dn and dp: contacts, and met1 out to their lanes
    # The drain and tail contacts cover only the lower half of the pair, so
    # that less of their li runs beside the input gates.
    contacted = bottom + 0.75
    for x in (2.16, mirrored(2.16)):
        draw.contacts(x, bottom, contacted)
        draw.mcon_pad(x, -4.50)
    draw.box("met1", 1.085, -4.615, 2.275, -4.385)
    draw.box("met1", mirrored(2.275), -4.615, mirrored(1.085), -4.385)
    # tail: contacts on the centre line, li down to the tail column
    low, _ = draw.contacts(CENTRE, bottom, contacted)
    draw.square("licon", CENTRE, TAIL_CONTACT_Y, 0.085)
    draw.box("li", CENTRE - 0.085, TAIL_CONTACT_Y - 0.165, CENTRE + 0.085, low)

    # Dummies, tied to VSS
    for x1, x2 in (DUMMY, (mirrored(DUMMY[1]), mirrored(DUMMY[0]))):
        draw.box("poly", x1, bottom - 0.13, x2, N1_TOP + 0.13)
        x = (x1 + x2) / 2
        draw.pc(x, bottom + 0.06)
        draw.box("li", x - 0.085, VSS_B, x + 0.085, bottom + 0.06)

    # CER and CEV: sae_f | RBL | sae_f and sae_f | VREF | sae_f, on the input gates
    for x1, x2 in (CE_GATE, (mirrored(CE_GATE[1]), mirrored(CE_GATE[0]))):
        draw.box("poly", x1, CE_BOTTOM - 0.13, x2, bottom - 0.13)
    draw.both("diff", CE_CONTACTS[0] - 0.145, CE_BOTTOM, CE_CONTACTS[1] + 0.145, CE_TOP)
    # Their li steps away from the gate below each contact.
    contact_y = CE_BOTTOM + 0.145
    sides = ((CE_CONTACTS[0], -1), (CE_CONTACTS[1], 1), (mirrored(CE_CONTACTS[0]), 1), (mirrored(CE_CONTACTS[1]), -1))
    for x, away in sides:
        draw.square("licon", x, contact_y, 0.085)
        draw.box("li", x - 0.085, contact_y - 0.165, x + 0.085, contact_y + 0.165)
        draw.box("li", x - 0.085 + away * 0.08, CE_BAR, x + 0.085 + away * 0.08, contact_y)
    left = CE_CONTACTS[0] - 0.165
    draw.box("li", left, CE_BAR - 0.085, mirrored(left), CE_BAR + 0.085)

    # Tail stack: tail | TAIL | tailp | TAILP | VSS, on the centre line
    draw.box("diff", TAIL_COLUMN[0], TAIL_WIDE, TAIL_COLUMN[1], bottom)
    draw.box("diff", 3.015, TAILP_WIDE, 3.435, TAIL_WIDE)
    draw.box("diff", 2.805, STACK_BOTTOM, 3.645, TAILP_WIDE)
    # TAIL on sae_f, contacted on both sides up to the sae_f bar
    draw.box("poly", TAIL_PC_X - 0.135, TAIL_Y - 0.125, mirrored(TAIL_PC_X) + 0.135, TAIL_Y + 0.125)
    for x in (TAIL_PC_X, mirrored(TAIL_PC_X)):
        draw.pc(x, TAIL_Y)
        draw.box("li", x - 0.085, TAIL_Y, x + 0.085, CE_BAR)
    # TAILP on PRE_N, its contact on the left and a matching pad on the right
    draw.box("poly", PRE_N_LANE - 0.135, TAILP_Y - 0.075, mirrored(PRE_N_LANE) + 0.135, TAILP_Y + 0.075)
    draw.pc(PRE_N_LANE, TAILP_Y)
    # Its nitride cut runs out to the edge and merges with the mirrored neighbour's.
    draw.gather("npc", 0, TAILP_Y - 0.185, PRE_N_LANE, TAILP_Y + 0.185)
    draw.mcon_pad(PRE_N_LANE, TAILP_Y)
    draw.lane(PRE_N_LANE, TAILP_Y, PRE_N_Y)
    draw.box("poly", mirrored(PRE_N_LANE) - 0.135, TAILP_Y - 0.165, mirrored(PRE_N_LANE) + 0.135, TAILP_Y + 0.165)
    # VSS of the stack, li down to the rail
    vss_y = TAILP_Y - 0.075 - 0.14
    for x in (3.055, 3.40):
        draw.square("licon", x, vss_y, 0.085)
    draw.box("li", 2.89, VSS_B, 3.565, vss_y + 0.085)

    draw.gather("nsdm", 0, STACK_BOTTOM - 0.125, WIDTH, N1_TOP + 0.125)

    draw.rail(VSS_B, "p")
    for x in (STATIC_LANE, 2.45, 4.0):
        draw.stack(x, VSS_B)
    # VSS lane, the mirror of the VDD lane, beside dn
    draw.lane(STATIC_LANE, VSS_B, WRITE_VIA_Y - 0.30)


def second_stage(draw):
    """The second stage's NMOS, its cross-coupled PMOS beside the tail PMOS, and the VDD rail under them."""
    n_bottom = N2_TOP - 0.84
    # VSS | SWP | OUTP | LNP | VSS, mirrored
    draw.both("diff", 0.71, n_bottom, 2.27, N2_TOP)
    draw.gather("nsdm", 0, n_bottom - 0.125, WIDTH, N2_TOP + 0.125)
    for x in (0.86, 2.12):
        for side in (x, mirrored(x)):
            low, high = draw.contacts(side, n_bottom, N2_TOP)
            draw.box("li", side - 0.085, low, side + 0.085, VSS_K)
    # SWP and SWN, on dn and dp from above
    draw.both("poly", 1.01, n_bottom - 0.13, 1.31, N2_TOP + 0.13)
    swp_y = N2_TOP + 0.19 + 0.085
    for x in (DRAIN_LANE, mirrored(DRAIN_LANE)):
        draw.pc(x, swp_y)
        draw.mcon_pad(x, swp_y)
        draw.lane(x, swp_y, DRAIN_TOP)

    # P2: OUTP | LPP | top | TOP | VDD | TOP | top | LPN | OUTN
    p_short = P2_TOP - 0.84
    p_tall = P2_TOP - 1.5
    draw.box("diff", 1.37, p_short, mirrored(1.37), P2_TOP)
    draw.box("diff", 2.39, p_tall, mirrored(2.39), P2_TOP)
    draw.gather("psdm", 1.245, p_tall - 0.125, mirrored(1.245), P2_TOP + 0.125)
    draw.gather("lvtn", 1.245, p_short - 0.18, 2.30, P2_TOP + 0.18)
    draw.gather("lvtn", mirrored(2.30), p_short - 0.18, mirrored(1.245), P2_TOP + 0.18)
    draw.gather("hvtp", 2.58, p_tall - 0.18, mirrored(2.58), P2_TOP + 0.18)
    draw.box("nwell", 0, VDD_C - 0.33, WIDTH, P2_TOP + 0.18)

    # Cross-coupled gates: LNP over LPP on OUTN, LNN over LPN on OUTP
    joint = CROSS_A - 0.165
    for x1, x2 in ((1.67, 1.97), (mirrored(1.97), mirrored(1.67))):
        draw.box("poly", x1, joint, x2, N2_TOP + 0.13)
    for x1, x2 in ((1.67, 2.02), (mirrored(2.02), mirrored(1.67))):
        draw.box("poly", x1, p_short - 0.13, x2, joint)
    # OUTP and OUTN: N and P straps joined, down to the output latch
    for x_n, x_p in ((1.49, 1.52), (mirrored(1.49), mirrored(1.52))):
        low_n, _ = draw.contacts(x_n, n_bottom, N2_TOP)
        _, high_p = draw.contacts(x_p, p_short, P2_TOP)
        draw.box("li", min(x_n, x_p) - 0.085, high_p, max(x_n, x_p) + 0.085, low_n)
        draw.box("li", x_p - 0.085, p_short - 0.46, x_p + 0.085, high_p)
        draw.mcon_pad(x_p, p_short - 0.31)
    draw.pc(2.00, CROSS_B)
    draw.stack(2.00, CROSS_B)
    draw.stack(mirrored(1.49), CROSS_B)
    draw.box("met2", 1.84, CROSS_B - 0.13, mirrored(1.49) + 0.16, CROSS_B + 0.13)
    draw.pc(mirrored(1.885), CROSS_A)
    draw.stack(mirrored(1.885), CROSS_A)
    draw.stack(1.49, CROSS_A)
    draw.box("met2", 1.33, CROSS_A - 0.13, mirrored(1.885) + 0.16, CROSS_A + 0.13)

    # top: the two sides joined over the TOP fingers
    for x in (2.295, mirrored(2.295)):
        _, high = draw.contacts(x, p_short, P2_TOP)
        draw.box("li", x - 0.085, high, x + 0.085, P2_TOP + 0.27)
    draw.box("li", 2.21, P2_TOP + 0.10, mirrored(2.21), P2_TOP + 0.27)
    # TOP on sae_t: two fingers sharing VDD, joined above them, where sae_t comes down
    draw.both("poly", 2.76, p_tall - 0.13, 2.91, TOP_CONTACT_Y - 0.015)
    draw.box("poly", 2.415, TOP_CONTACT_Y - 0.165, mirrored(2.76), TOP_CONTACT_Y - 0.015)
    draw.pc(2.55, TOP_CONTACT_Y)
    draw.mcon_pad(2.55, TOP_CONTACT_Y)
    for x in (3.055, 3.40):
        low, _ = draw.contacts(x, p_tall, P2_TOP)
        draw.box("li", x - 0.085, VDD_C, x + 0.085, low)

    draw.rail(VDD_C, "n")
    for x in (0.70, 2.0):
        draw.stack(x, VDD_C)
    draw.rail(VSS_D, "p")
    for x in (0.75, 3.45, 5.6):
        draw.stack(x, VSS_D)

    # VDD down the right edge to VDD_K and on to VDD_C, VSS down the left edge
    draw.lane(mirrored(STATIC_LANE), VDD_JOG, VDD_TOP)
    draw.via_up(mirrored(STATIC_LANE), VDD_TOP)
    for x in (mirrored(STATIC_LANE), mirrored(CLOCK_SHIELD)):
        draw.via_up(x, VDD_JOG)
    draw.box("met2", mirrored(CLOCK_SHIELD) - 0.13, VDD_JOG - 0.13, mirrored(STATIC_LANE) + 0.13, VDD_JOG + 0.13)
    draw.lane(6.255, VDD_C, VDD_K)
    draw.via_up(6.255, VDD_K)
    draw.via_up(6.255, VDD_C)
    draw.lane(0.20, VSS_D, VSS_B)
    for y in (VSS_D, VSS_K, VSS_B):
        draw.via_up(0.20, y)


def clock_block(draw):
    """The three SAE inverters and the first-stage reset PMOS under the first stage, and the VDD and VSS rails under them."""
    # src | gate | out; (left edge, P width, N width, threshold of the PMOS)
    inverters = {"saet": (1.53, 0.84, 0.65, ""), "saef": (2.63, 1.30, 0.65, "hvtp"), "saeb": (3.73, 1.00, 0.50, "")}
    for left, p_width, n_width, threshold in inverters.values():
        p_top, n_top = CLOCK_PB + p_width, CLOCK_N + n_width
        draw.box("diff", left, CLOCK_PB, left + 0.75, p_top)
        draw.box("diff", left, CLOCK_N, left + 0.75, n_top)
        draw.gather("psdm", left - 0.125, CLOCK_PB - 0.125, left + 0.875, p_top + 0.125)
        if threshold:
            draw.gather("hvtp", left - 0.18, CLOCK_PB - 0.18, left + 0.93, p_top + 0.18)
        draw.box("poly", left + 0.30, CLOCK_PB - 0.13, left + 0.45, n_top + 0.13)
        source, out = left + 0.15, left + 0.60
        low, _ = draw.contacts(out, CLOCK_N, n_top)
        _, high = draw.contacts(out, CLOCK_PB, p_top)
        draw.box("li", out - 0.085, high, out + 0.085, low)
        _, high = draw.contacts(source, CLOCK_N, n_top)
        draw.box("li", source - 0.085, high, source + 0.085, VSS_B)
        low, _ = draw.contacts(source, CLOCK_PB, p_top)
        draw.box("li", source - 0.085, VDD_K, source + 0.085, low)
    draw.gather("nsdm", 0, CLOCK_N - 0.125, WIDTH, CLOCK_N + 0.775)

    # RSTN and RSTP: VDD | SAE | dn, mirrored, their drains on the drain lanes
    rst_top = CLOCK_PB + 0.42
    draw.both("diff", 0.285, CLOCK_PB, 1.26, rst_top)
    # psdm runs out to the edge and merges with the mirrored neighbour's, which sits 0.32 away otherwise.
    for x1, x2 in ((0, 1.385), (mirrored(1.385), WIDTH)):
        draw.gather("psdm", x1, CLOCK_PB - 0.125, x2, rst_top + 0.125)
    draw.both("poly", 0.57, CLOCK_PB - 0.13, 0.72, CLOCK_F)
    for side in (lambda x: x, mirrored):
        low, _ = draw.contacts(side(0.43), CLOCK_PB, rst_top)
        draw.box("li", side(0.43) - 0.085, VDD_K, side(0.43) + 0.085, low)
        draw.contacts(side(1.115), CLOCK_PB, rst_top)
        draw.mcon_pad(side(1.115), CLOCK_PB + 0.21)
        draw.pc(side(0.645), CLOCK_F)
        draw.mcon(side(0.645), CLOCK_F)
        draw.via_up(side(0.645), CLOCK_F)

    # SAE track with its stubs, SAE onto SAEB from the left
    draw.box("met2", 0, CLOCK_F - 0.13, WIDTH, CLOCK_F + 0.13)
    draw.connector(4.03, 3.66, CLOCK_F)
    draw.pc(3.66, CLOCK_F)
    draw.mcon(3.66, CLOCK_F)
    draw.via_up(3.66, CLOCK_F)
    # sae_b onto SAEF, sae_f onto SAET, both under the next inverter's output
    draw.connector(3.08, 3.57, CLOCK_B)
    draw.pc(3.57, CLOCK_B)
    draw.box("li", 3.485, CLOCK_B - 0.085, 4.415, CLOCK_B + 0.085)
    draw.connector(1.98, 2.47, CLOCK_F)
    draw.pc(2.47, CLOCK_F)
    draw.box("li", 2.385, CLOCK_F - 0.085, 3.315, CLOCK_F + 0.085)
    # sae_f up the centre line to the tail, so that it passes dn and dp alike
    sae_f_y = CLOCK_N + 0.325
    draw.mcon_pad(CENTRE, sae_f_y)
    draw.lane(CENTRE, sae_f_y, CE_BAR)
    draw.mcon_pad(CENTRE, CE_BAR)
    # sae_t down to TOP
    sae_t_y = CLOCK_PB + 0.30
    draw.mcon_pad(2.13, sae_t_y)
    draw.box("met1", 2.13, sae_t_y - 0.115, 2.62, sae_t_y + 0.115)
    draw.lane(2.55, TOP_CONTACT_Y, sae_t_y)

    # Supply lanes beside the drain lanes through the band, VSS inside dn and VDD inside dp
    draw.lane(CLOCK_SHIELD, VSS_K, VSS_B)
    for y in (VSS_B, VSS_K):
        draw.via_up(CLOCK_SHIELD, y)
    draw.lane(mirrored(CLOCK_SHIELD), VDD_K, VDD_JOG)
    draw.via_up(mirrored(CLOCK_SHIELD), VDD_K)

    draw.box("nwell", 0, VDD_K - 0.33, WIDTH, CLOCK_PB + 1.48)
    draw.rail(VDD_K, "n")
    draw.stack(4.0, VDD_K)
    draw.rail(VSS_K, "p")
    draw.stack(4.0, VSS_K)


def output_latch(draw):
    """The SR latch on outp and outn, as two mirrored halves, and the VDD rail under it."""
    n_bottom = N4_BOTTOM
    # Each half is drawn with its cross-coupled gate and its output inside,
    # so that hold and hold_b cross the centre line only.
    # N: sran | outp | hold_b | hold | VSS, and VSS | BYPASS_N | sran
    # P: VDD | outp | sra | hold | hold_b, and sra | BYPASS_N | VDD
    p_top = P4_TOP
    for side in HALVES:
        draw.box("diff", side(0.18), n_bottom, side(1.54), n_bottom + 0.42)
        draw.box("diff", side(1.81), n_bottom, side(2.56), n_bottom + 0.84)
        draw.box("diff", side(0.18), p_top - 0.84, side(1.54), p_top)
        draw.box("diff", side(1.81), p_top - 0.42, side(2.56), p_top)
        for x1, x2 in ((0.48, 0.63), (1.09, 1.24), (2.11, 2.26)):
            draw.box("poly", side(x1), p_top - 0.97, side(x2), n_bottom + 0.97 if x1 > 2 else n_bottom + 0.55)
    draw.gather("nsdm", 0, n_bottom - 0.125, WIDTH, n_bottom + 0.965)
    draw.gather("psdm", 0, p_top - 0.965, WIDTH, p_top + 0.125)
    for side in HALVES:
        # VSS up, VDD down
        for x, top in ((0.33, n_bottom + 0.42), (2.41, n_bottom + 0.84)):
            _, high = draw.contacts(side(x), n_bottom, top)
            draw.box("li", side(x) - 0.085, high, side(x) + 0.085, VSS_D)
        for x, bottom in ((1.39, p_top - 0.84), (1.96, p_top - 0.42)):
            low, _ = draw.contacts(side(x), bottom, p_top)
            draw.box("li", side(x) - 0.085, VDD_E, side(x) + 0.085, low)
        # sran joined over the N diffusion, sra under metal 1
        for x, top in ((1.39, n_bottom + 0.42), (1.96, n_bottom + 0.84)):
            _, high = draw.contacts(side(x), n_bottom, top)
            draw.box("li", side(x) - 0.085, high, side(x) + 0.085, VSS_D - 0.255)
        draw.box("li", side(1.305), VSS_D - 0.425, side(2.045), VSS_D - 0.255)
        draw.contacts(side(0.86), p_top - 0.84, p_top)
        draw.contacts(side(2.41), p_top - 0.42, p_top)
        sra_y = p_top - 0.21
        draw.mcon_pad(side(0.86), sra_y, vertical=False)
        draw.mcon_pad(side(2.41), sra_y, vertical=False)
        draw.box("met1", side(0.86), sra_y - 0.115, side(2.41), sra_y + 0.115)
        # hold_b: N and P joined, and down to the load
        draw.contacts(side(0.92), n_bottom, n_bottom + 0.42)
        draw.mcon_pad(side(0.92), n_bottom + 0.21)
        draw.box("met1", side(0.92) - 0.115, LATCH_J - 0.115, side(0.92) + 0.115, n_bottom + 0.21)
        joint = sorted((side(0.33), side(0.92)))
        draw.box("met1", joint[0] - 0.115, LATCH_J - 0.115, joint[1] + 0.115, LATCH_J + 0.115)
        draw.contacts(side(0.33), p_top - 0.84, p_top)
        draw.mcon_pad(side(0.33), p_top - 0.42)
        draw.lane(side(0.33), LOAD_N_TOP - 0.42, LATCH_J)
        # outp in from above, BYPASS_N from its track
        draw.connector(side(1.24), side(1.39), LATCH_1)
        draw.pc(side(1.39), LATCH_1)
        draw.mcon_pad(side(1.39), LATCH_1)
        draw.connector(side(2.26), side(2.41), LATCH_B)
        draw.pc(side(2.41), LATCH_B)
        draw.stack(side(2.41), LATCH_B)
    # Cross-coupling: hold onto the left gate, hold_b onto the right one
    left, right = HALVES
    draw.pc(left(0.52), LATCH_1)
    draw.mcon(left(0.52), LATCH_1)
    draw.via_up(left(0.52), LATCH_1)
    draw.via_up(right(0.92), LATCH_1)
    draw.box("met2", left(0.52) - 0.13, LATCH_1 - 0.13, right(0.92) + 0.13, LATCH_1 + 0.13)
    draw.pc(right(0.52), LATCH_2)
    draw.mcon(right(0.52), LATCH_2)
    draw.via_up(right(0.52), LATCH_2)
    draw.via_up(left(0.92), LATCH_2)
    draw.box("met2", left(0.92) - 0.13, LATCH_2 - 0.13, right(0.52) + 0.13, LATCH_2 + 0.13)
    for x in (OUT_LANE, mirrored(OUT_LANE)):
        draw.lane(x, LATCH_1, OUT_Y)
    draw.box("met2", 0, LATCH_B - 0.13, WIDTH, LATCH_B + 0.13)
    draw.box("nwell", 0, LOAD_P_TOP - 1.48, WIDTH, p_top + 0.18)
    draw.gather("hvtp", 0, LOAD_P_TOP - 1.48, WIDTH, p_top + 0.18)

    draw.rail(VDD_E, "n")
    for x in (0.75, 5.7):
        draw.stack(x, VDD_E)
    draw.lane(3.0, VDD_E, VDD_C)
    draw.via_up(3.0, VDD_E)
    draw.via_up(3.0, VDD_C)


def write_bitlines(draw):
    """WBL and WBLB from the array's lines at the top edge down the column edges to the load."""
    # VDD met1 between each write bitline and the input lines, from the rail's pads to the edge
    draw.box("met1", 0.80, VDD_TOP - 0.13, 1.10, 0)
    draw.box("met1", mirrored(1.10), VDD_TOP - 0.13, mirrored(0.80), 0)
    # The VDD lane's pad beside WBLB keeps its lane to the outer half of the array's line.
    draw.box("met1", WBL_X - 0.07, WRITE_VIA_Y, WBL_PIN + 0.07, 0)
    draw.box("met1", WBLB_PIN, WRITE_VIA_Y, WBLB_X + 0.07, 0)
    for x in (WBL_X, WBLB_X):
        draw.write_stack(x, WRITE_VIA_Y)
    # WBL onto LSD, WBLB onto LRD
    draw.box("met3", WBL_X - 0.15, LOAD_D, WBL_X + 0.15, WRITE_VIA_Y)
    draw.box("met3", WBLB_X - 0.15, LOAD_D, WBLB_X + 0.15, WRITE_VIA_Y)
    draw.box("met3", WBL_X - 0.15, LOAD_D - 0.165, WRITE_X, LOAD_D + 0.165)
    draw.box("met3", mirrored(WRITE_X), LOAD_D - 0.165, WBLB_X + 0.15, LOAD_D + 0.165)
    for x in (WRITE_X, mirrored(WRITE_X)):
        draw.write_stack(x, LOAD_D)


def load_block(draw):
    """Write-through load under hold_b and hold, the Q driver between them, and the bottom VSS rail."""
    n_top, p_top = LOAD_N_TOP, LOAD_P_TOP
    # N: VSS | LOAD | lset | WBL | hold_b, mirrored with hold and WBLB
    for side in HALVES:
        draw.box("diff", side(0.18), n_top - 0.84, side(1.35), n_top)
        draw.box("poly", side(0.48), n_top - 0.97, side(0.63), LOAD_D + 0.165)
        draw.box("poly", side(0.90), n_top - 0.97, side(1.05), n_top + 0.13)
        draw.contacts(side(0.33), n_top - 0.84, n_top)
        draw.mcon_pad(side(0.33), n_top - 0.42)
        _, high = draw.contacts(side(1.20), n_top - 0.84, n_top)
        draw.box("li", side(1.20) - 0.085, high, side(1.20) + 0.085, VSS_F)
        draw.connector(side(1.05), side(1.10), LOAD_L)
        draw.pc(side(1.10), LOAD_L)
        draw.stack(side(1.10), LOAD_L)
        draw.box("poly", side(0.90), LOAD_L, side(1.05), n_top)
        # WBL and WBLB gates from their stacks
        stack_x = WRITE_X if side is HALVES[0] else mirrored(WRITE_X)
        draw.pc(side(0.555), LOAD_D)
        draw.box("li", side(0.555), LOAD_D - 0.085, stack_x + math.copysign(0.085, stack_x - side(0.555)), LOAD_D + 0.085)
        draw.mcon(stack_x, LOAD_D)
    draw.box("met2", 0, LOAD_L - 0.13, WIDTH, LOAD_L + 0.13)
    # Q driver: out | gate | supply
    left, p_width, n_width = Q_X - 0.15, 1.30, 0.65
    supply = left + 0.60
    draw.box("diff", left, p_top - p_width, left + 0.75, p_top)
    draw.box("diff", left, n_top - n_width, left + 0.75, n_top)
    draw.box("poly", left + 0.30, n_top - n_width - 0.13, left + 0.45, p_top + 0.13)
    _, high = draw.contacts(Q_X, n_top - n_width, n_top)
    low, _ = draw.contacts(Q_X, p_top - p_width, p_top)
    draw.box("li", Q_X - 0.085, high, Q_X + 0.085, low)
    low, _ = draw.contacts(supply, p_top - p_width, p_top)
    draw.box("li", supply - 0.085, VDD_E, supply + 0.085, low)
    _, high = draw.contacts(supply, n_top - n_width, n_top)
    draw.box("li", supply - 0.085, high, supply + 0.085, VSS_F)
    draw.gather("psdm", left - 0.125, p_top - 1.425, left + 0.875, p_top + 0.125)
    draw.gather("nsdm", 0, n_top - 0.965, WIDTH, n_top + 0.125)
    # hold_b from its lane onto the Q driver's gate
    draw.connector(left + 0.30, Q_GATE_X, LOAD_H)
    draw.pc(Q_GATE_X, LOAD_H)
    draw.mcon_pad(Q_GATE_X, LOAD_H)
    draw.box("met1", HALVES[0](0.33) - 0.07, LOAD_H - 0.115, Q_GATE_X, LOAD_H + 0.115)
    # Q down to the bottom edge
    draw.mcon_pad(Q_X, n_top - 0.325)
    draw.lane(Q_X, BOTTOM, n_top - 0.325)

    draw.rail(VSS_F, "p")
    for x in (0.8, 2.0, 5.0):
        draw.stack(x, VSS_F)
    draw.lane(3.45, VSS_F, VSS_D)
    draw.via_up(3.45, VSS_F)
    draw.via_up(3.45, VSS_D)


def labels(draw):
    """Ports on their metal, and the inner nets that benches probe on their li."""
    for name, y in (("VDD", VDD_TOP), ("VSS", VSS_B), ("SAE", SAE_Y), ("PRE_N", PRE_N_Y), ("VREF", VREF_Y),
                    ("BYPASS_N", LATCH_B), ("LOAD", LOAD_L)):
        draw.label("met2_label", name, WIDTH / 2, y)
    draw.label("met1_label", "RBL", RBL_PIN, -0.1)
    draw.label("met1_label", "WBL", WBL_PIN, -0.1)
    draw.label("met1_label", "WBLB", (WBLB_PIN + 0.115 + WBLB_PIN) / 2, -0.1)
    draw.label("met1_label", "Q", Q_X, BOTTOM + 0.1)
    contacted = PAIR_BOTTOM + 0.375
    inner = {"dn": (2.16, contacted), "dp": (mirrored(2.16), contacted), "tail": (CENTRE, contacted),
             "outp": (1.49, N2_TOP - 0.42), "outn": (mirrored(1.49), N2_TOP - 0.42), "top": (2.295, P2_TOP - 0.42),
             "sae_b": (4.0, CLOCK_B), "sae_f": (2.9, CLOCK_F), "sae_t": (2.13, (CLOCK_B + CLOCK_F) / 2),
             "hold_b": (HALVES[0](0.92), N4_BOTTOM + 0.21), "hold": (HALVES[1](0.92), N4_BOTTOM + 0.21)}
    for name, (x, y) in inner.items():
        draw.label("li_label", name, x, y)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rf_sense")
    draw = Draw(layout, top)
    top_block(draw)
    pair_block(draw)
    second_stage(draw)
    clock_block(draw)
    output_latch(draw)
    load_block(draw)
    write_bitlines(draw)
    labels(draw)
    finish(draw)
    return layout, top


def finish(draw):
    """Implants, wells and cuts merged, the cell moved up onto y = 0."""
    close = round(0.19 / draw.layout.dbu)
    for name, region in draw.gathered.items():
        merged = region.merged().sized(close).sized(-close).merged() if name != "npc" else clustered(region, 135)
        draw.cell.shapes(draw.layout.layer(*LAYERS[name])).insert(merged)
    height = -BOTTOM
    draw.cell.transform(db.DTrans(0, height))


def clustered(region, reach):
    """Boxes closer than twice reach replaced by the box around them, so that no nitride cut gap is below its spacing."""
    boxes = [polygon.bbox() for polygon in region.each()]
    merged = True
    while merged:
        merged = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                if boxes[i].enlarged(reach, reach).overlaps(boxes[j].enlarged(reach, reach)):
                    boxes[i] = boxes[i] + boxes[j]
                    del boxes[j]
                    merged = True
                    break
            if merged:
                break
    return db.Region(boxes).merged()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "layout" / "rf_sense.gds")
    args = parser.parse_args()
    layout, top = build()
    args.out.unlink(missing_ok=True)
    box = top.dbbox()
    print(f"column_width_um = {WIDTH:.3f}")
    print(f"column_height_um = {-BOTTOM:.3f}")
    print(f"drawn_extent_um = {box.width():.3f} x {box.height():.3f}")
    write_checked(layout, top, args.out)


if __name__ == "__main__":
    main()
