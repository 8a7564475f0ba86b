#!/usr/bin/env python3
"""Tobline core layout: the 8T bitcell, the LSBD slice and the 16 x 16 core split about the
LSBD row, drawn with klayout.db on the sky130 logic rules (no SRAM-core rules). Writes
build/gds/tobline_bitcell.gds, build/gds/tobline_lsbd.gds and build/gds/tobline_core.gds.

Run from the project's root: $PYTHON_EXE layout/tobline_core.py
Coordinates are in um on the 5 nm grid; each device's size is in the comment beside it.
"""
import os
import klayout.db as db

# sky130 GDS layer numbers (layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, NPC, NSDM, PSDM = (66, 44), (95, 20), (93, 44), (94, 20)
LI, MCON, M1, VIA, M2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
M1LBL, M2LBL = (68, 5), (69, 5)

ly = db.Layout()
ly.dbu = 0.001


def um(v):
    return int(round(v * 1000))


class Cell:
    """One cell: shapes gathered per layer and merged when written."""

    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.reg = {}

    def box(self, layer, x0, y0, x1, y1):
        self.reg.setdefault(layer, db.Region()).insert(
            db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def cut(self, layer, x0, y0, x1, y1):
        r = db.Region(db.Box(um(x0), um(y0), um(x1), um(y1)))
        self.reg[layer] = self.reg.get(layer, db.Region()) - r

    def label(self, layer, text, x, y):
        self.cell.shapes(ly.layer(*layer)).insert(db.Text(text, db.Trans(um(x), um(y))))

    # a 0.17 um square cut centred at (x, y)
    def sq(self, layer, x, y, h=0.085):
        self.box(layer, x - h, y - h, x + h, y + h)

    def flush(self):
        for layer, r in self.reg.items():
            self.cell.shapes(ly.layer(*layer)).insert(r.merged())
        self.reg = {}


# ------------------------------------------------------------------------------------------
# tobline_bitcell: one tall, narrow 8T cell, 2.99 um (row direction) x 3.12 um.
# Three diffusion columns: P (both latch pull-ups, in an nwell column shared with the mirrored
# neighbour), N (WBL-AC1-Q-PD1-VSS-PD2-QB-AC2-WBLB, one strip) and R (read stack). WWL runs as
# two poly lines (the access gates' own poly, no wordline metal) joined by a met2 strap in the
# cell; RWL, VDDA and VSS run on met1; WBL, WBLB and LRBL on met2. The cell is mirrored about
# y = 0 (Q side above, QB side below): symmetric latch and symmetric WBL/WBLB junctions.
# Rows mirror about their top and bottom edges (the bitline contacts are shared); columns
# mirror about both side edges (ntap and VDDA contact shared on the P side, RWL contact on the
# R side).
# ------------------------------------------------------------------------------------------
BW, BH = 3.135, 3.12        # pitch: x (row direction), y (column direction)
HY = BH / 2                  # cell from -HY to HY; x from 0 (P side) to BW (R side)
PX0, PX1 = 0.395, 0.815      # P column (W 0.42); 0.27 from the shared ntap (diff/tap.3)
NX0, NX1, NXA = 1.52, 2.17, 1.94      # N column: PD part 0.65 wide, AC part 0.42 wide
RX0, RX1 = 2.44, 2.86        # R column (W 0.42), 0.27 from N
PC = PX0 + 0.125             # x of the P column's contacts (0.04 from its left edge)
NC = NXA - 0.125             # x of the N column's contacts (AC part, 0.04 from its edge)
NVC = NX1 - 0.125            # x of N's VSS contact
RC = (RX0 + RX1) / 2         # x of the R column's contacts
GX = 1.135                   # x of the WWL strap and its poly contacts (P-N gap)
QPX, QBPX = 1.135, 1.20      # x of the Q and QB gate contacts: 0.235 from P (licon.9)
QV0, QV1 = 0.775, 0.945      # li riser of Q (from its gate contact up to the Q bar)
QBV0, QBV1 = 1.39, 1.56      # li riser of QB (from the QB bar up to its gate contact)
WL0, WL1 = 1.12, 1.42        # WWL poly lines (access gates, L 0.30)
# met2 bitlines: WBL and WBLB 0.44 um apart (their coupling counts twice when they part), each
# about 0.33 um from its other neighbour (the WWL strap, LRBL), so that both see the same
XBL, XBLB, XLR = 1.60, 2.18, RC


def bitcell():
    c = Cell("tobline_bitcell")
    b = c.box
    # --- wells, taps and implants ---
    b(NWELL, -0.305, -HY, PX1 + 0.18, HY)            # nwell column, runs through the array
    b(TAP, -0.125, -0.205, 0.125, 0.205)             # ntap on the P-side edge (shared)
    b(NSDM, -0.25, -0.33, 0.25, 0.33)
    b(PSDM, PX0 - 0.125, -1.17, PX1 + 0.125, 1.17)
    b(TAP, RX0, 0.165, RX1, 0.585)                   # ptap butted to R's VSS source
    b(PSDM, RX0 - 0.125, 0.165, BW, 0.71)
    b(NSDM, NX0 - 0.125, -HY - 0.27, BW, HY + 0.27)
    c.cut(NSDM, RX0 - 0.125, 0.165, BW, 0.71)
    # --- diffusion ---
    b(DIFF, PX0, -1.045, PX1, 1.045)                 # P: QB | PU2 | VDDA | PU1 | Q
    b(DIFF, NX0, -0.54, NX1, 0.54)                   # N: PD part (W 0.65)
    b(DIFF, NX0, -HY - 0.145, NXA, HY + 0.145)       # N: AC part (W 0.42), shared end contacts
    b(DIFF, RX0, -0.935, RX1, 0.165)                 # R: LRBL | XRA | RN | XRD | VSS
    # --- poly ---
    for s in (1, -1):
        b(POLY, 0.0, s * WL0, BW, s * WL1)           # WWL: AC1 (top) / AC2 (bottom), 0.42/0.30
    # QB: PU1 0.42/0.50 over P, PD1 0.65/0.15 over N, contact pad in the P-N gap
    b(POLY, PX0 - 0.13, 0.26, QBPX - 0.10, 0.76)
    b(POLY, QBPX - 0.165, 0.14, QBPX + 0.165, 0.50)
    b(POLY, QBPX, 0.14, NX1 + 0.13, 0.29)
    # Q: PU2 0.42/0.50, PD2 0.65/0.15, XRD 0.42/0.15 (the read stack's storage gate)
    b(POLY, PX0 - 0.13, -0.76, QPX - 0.135, -0.26)
    b(POLY, QPX - 0.165, -0.50, QPX + 0.165, -0.14)
    b(POLY, QPX, -0.29, RX1 + 0.13, -0.14)
    # RWL: XRA 0.42/0.15, to a contact on the R-side edge (shared with the mirrored column)
    b(POLY, RX0 - 0.13, -0.65, BW + 0.165, -0.50)
    b(POLY, BW - 0.165, -0.77, BW + 0.165, -0.50)
    # --- poly contacts (npc around each) ---
    pcs = [(GX, 1.27), (GX, -1.27), (QPX, -0.365), (QBPX, 0.365), (BW, -0.635)]
    for (x, y) in pcs:
        c.sq(LICON, x, y)
        b(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    for s in (1, -1):                                # WWL contacts' npc meets the next row's
        b(NPC, GX - 0.185, s * 1.085, GX + 0.185, s * HY)
    # --- diffusion and tap contacts ---
    dcs = [(0.0, 0.0), (PC, 0.0), (PC, 0.90), (PC, -0.90),           # ntap; P: VDDA, Q, QB
           (NVC, 0.0), (NC, 0.90), (NC, -0.90), (NC, HY), (NC, -HY),  # N: VSS, Q, QB, WBL, WBLB
           (RC, 0.0), (RC, 0.38), (RC, -0.79)]                        # R: VSS, ptap, LRBL
    for (x, y) in dcs:
        c.sq(LICON, x, y)
    # --- local interconnect ---
    b(LI, -0.165, -0.085, PC + 0.085, 0.085)         # VDDA: ntap + P source
    b(LI, PC - 0.085, -0.165, PC + 0.085, 0.165)
    b(LI, PC - 0.165, 0.815, NC + 0.165, 0.985)      # Q bar: P drain, N drain
    b(LI, QV0, -0.53, QV1, 0.985)                    # Q riser to its gate contact
    b(LI, QV0, -0.53, QPX + 0.085, -0.20)
    b(LI, PC - 0.165, -0.985, NC + 0.165, -0.815)    # QB bar
    b(LI, QBV0, -0.985, QBV1, 0.53)                  # QB riser to its gate contact
    b(LI, QBPX - 0.085, 0.20, QBV1, 0.53)
    b(LI, NVC - 0.165, -0.085, RC + 0.165, 0.085)    # VSS: N source, R source, ptap
    b(LI, RC - 0.085, -0.085, RC + 0.085, 0.545)
    b(LI, RC - 0.085, -1.145, RC + 0.085, -0.625)    # LRBL down to its via
    for s in (1, -1):
        b(LI, GX - 0.165, s * 1.27 - 0.085, GX + 0.165, s * 1.27 + 0.085)   # WWL contacts
        b(LI, NC - 0.165, s * HY - 0.085, NC + 0.165, s * HY + 0.085)       # bitline contacts
    b(LI, BW - 0.165, -0.72, BW + 0.165, -0.55)      # RWL contact
    # --- mcon, met1 ---
    mcs = [(0.0, 0.0), (RC, 0.46), (RC, -1.06), (BW, -0.635), (GX, 1.27), (GX, -1.27),
           (NC, HY), (NC, -HY)]
    for (x, y) in mcs:
        c.sq(MCON, x, y)
    b(M1, -0.15, -0.115, BW + 0.15, 0.115)           # VDDA rail
    b(M1, -0.15, 0.345, BW + 0.15, 0.575)            # VSS rail
    b(M1, -0.15, -0.75, BW + 0.15, -0.52)            # RWL line
    b(M1, RC - 0.16, -1.205, RC + 0.16, -0.915)      # LRBL pad
    for s in (1, -1):
        b(M1, GX - 0.16, s * 1.27 - 0.13, GX + 0.16, s * 1.27 + 0.13)       # WWL pads
    b(M1, XBL - 0.16, HY - 0.145, NC + 0.115, HY + 0.145)                    # WBL pad
    b(M1, NC - 0.115, -HY - 0.145, XBLB + 0.16, -HY + 0.145)                # WBLB pad
    # --- via, met2 ---
    vias = [(XBL, HY), (XBLB, -HY), (XLR, -1.06), (GX, 1.27), (GX, -1.27)]
    for (x, y) in vias:
        c.sq(VIA, x, y, 0.075)
        b(M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    b(M2, XBL - 0.07, -HY, XBL + 0.07, HY)
    b(M2, XBLB - 0.07, -HY, XBLB + 0.07, HY)
    b(M2, XLR - 0.07, -HY, XLR + 0.07, HY)
    b(M2, GX - 0.07, -1.27, GX + 0.07, 1.27)         # WWL strap joining the two poly lines
    c.flush()
    for (t, lay, x, y) in [("WBL", M2LBL, XBL, 0.0), ("WBLB", M2LBL, XBLB, 0.0),
                           ("LRBL", M2LBL, XLR, 0.0), ("WWL", M2LBL, GX, 0.0),
                           ("RWL", M1LBL, BW / 2, -0.635), ("VDDA", M1LBL, BW / 2, 0.0),
                           ("VSS", M1LBL, BW / 2, 0.46)]:
        c.label(lay, t, x, y)
    return c.cell

# ------------------------------------------------------------------------------------------
# tobline_lsbd: the slice on the cell's pitch (3.135 um) and 13.56 um tall, drawn as strips
# across the slice (gates run along the column, the way the cells' bitlines run), so that a
# strip holds up to six devices side by side and every write-switching net stays inside a
# few um. From the top (row 7's WBL contacts) down:
#   A   nMOS  ND0 (WBL, G0) and NU1 (WBL, G1), the WBL contact under the WBL line
#   B   nMOS  ND1 (WBLB, G1) and NU0 (WBLB, G0), the WBLB contact under the WBLB line
#   C   nMOS  the equalizer between the two bitline contacts
#   P0  pMOS  the two 0.84 um pull-ups, again under the bitlines
#   P1  pMOS / N1 nMOS: the two NANDs (P1B, P0B), their outputs right below the pull-ups
#   N2  nMOS / P2 pMOS: the two NORs (G1, G0) and X's inverter
#   P3  pMOS / N3 nMOS: the AOI22 (XB) and SEL's inverter (SELB stays on li)
# Each bitline contact is a stack (licon to met2) right under its line, so the write bitlines
# carry no wire of their own in the slice but the line across it. The slice's VSS runs on a
# met2 line on its left edge and VDD on one on its right edge, both shared with the mirrored
# neighbour; sources on those edges are shared with the neighbour too. Rails across (met1):
# CLEI, VDD (twice), VSS (on a ptap strip), DRNB, VSS (N3). Local nets: li and met1; G1, G0,
# SEL and XB run down met2 tracks at x 0.40, 2.75 (clear of WBLB), 0.80 and 0.40 (below G1).
# The drawing is in depth d from the top edge; y = LS_H - d.
# ------------------------------------------------------------------------------------------
LS_H = 13.56
XBL_S, XBLB_S = XBL, XBLB            # the bitlines pass straight through (cell's x)
TK_G1, TK_SEL, TK_G0 = 0.40, 0.80, 2.75   # met2 tracks (XB reuses TK_G1 low)
# rails (depth of their centre line), used by the core for its labels and straps
D_CLEI, D_VDD1, D_VSS, D_DRNB, D_VDD2 = 3.505, 4.985, 7.57, 10.345, 11.305
D_SEL_PIN, D_DIN_PIN, D_LD_PIN = 8.0, 13.10, 10.885
X_DIN_PIN, X_LD_PIN = 0.33, 1.765


def lsbd():
    c = Cell("tobline_lsbd")
    H = LS_H

    def R(layer, x0, d0, x1, d1):     # a rectangle in (x, depth)
        c.box(layer, x0, H - max(d0, d1), x1, H - min(d0, d1))

    def cut(layer, x0, d0, x1, d1):
        c.cut(layer, x0, H - max(d0, d1), x1, H - min(d0, d1))

    def sq(layer, x, d, h=0.085):
        R(layer, x - h, d - h, x + h, d + h)

    def diff(x0, x1, d0, d1):
        R(DIFF, x0, d0, x1, d1)

    def gate(x, d0, d1):              # a vertical poly line, 0.15 (the gate length)
        R(POLY, x - 0.075, d0, x + 0.075, d1)

    def lipad(x, d, o):               # li around a licon: 'h' long in x, 'v' long in d
        if o == "h":
            R(LI, x - 0.165, d - 0.085, x + 0.165, d + 0.085)
        else:
            R(LI, x - 0.085, d - 0.165, x + 0.085, d + 0.165)

    def dcon(x, d, o="v"):            # diffusion or tap contact with its li
        sq(LICON, x, d)
        lipad(x, d, o)

    def pcon(x, d, o="v"):            # poly contact: pad, licon, li (npc drawn per row)
        R(POLY, x - 0.135, d - 0.165, x + 0.135, d + 0.165)
        sq(LICON, x, d)
        lipad(x, d, o)

    def mcon(x, d, o="h"):            # mcon with its met1 (0.06 on the long sides' ends)
        sq(MCON, x, d)
        if o == "h":
            R(M1, x - 0.145, d - 0.115, x + 0.145, d + 0.115)
        else:
            R(M1, x - 0.115, d - 0.145, x + 0.115, d + 0.145)

    def via(x, d):                    # via1 with its met1 and met2 pads (long in d)
        sq(VIA, x, d, 0.075)
        R(M1, x - 0.13, d - 0.16, x + 0.13, d + 0.16)
        R(M2, x - 0.13, d - 0.16, x + 0.13, d + 0.16)

    def stack(x, d):                  # a contact straight up to met2
        dcon(x, d, "v")
        mcon(x, d, "v")
        via(x, d)

    def rail(layer, d, w=0.23):       # a line across the slice, met by the neighbours'
        R(layer, -0.15, d - w / 2, BW + 0.15, d + w / 2)

    E0, E1 = -0.125, BW + 0.125       # diffusion shared with a neighbour across an edge

    # ---------------- A: ND0 (VSS-G0-WBL), NU1 (WBL-G1-VDD); W 0.42 -----------------------
    dA = 0.66
    diff(E0, E1, 0.45, 0.87)
    stack(0.0, dA)                   # VSS, on the left edge
    stack(XBL_S, dA)                 # WBL
    stack(BW, dA)                    # VDD, on the right edge
    gate(1.385, 0.32, 1.73)          # G0, down to its contact in row x
    gate(1.815, 0.32, 1.22)          # G1, down to the G1 bar
    # ---------------- gate contacts between A and B ---------------------------------------
    dy, dx = 1.145, 1.565
    R(POLY, 1.74, dy - 0.075, 2.04, dy + 0.075)      # G1 bar: A's and B's G1 gates
    pcon(1.89, dy, "v")
    mcon(1.89, dy, "h")
    R(M1, TK_G1, dy - 0.115, 1.89, dy + 0.115)
    via(TK_G1, dy)                                   # G1 down its track
    pcon(1.385, dx, "h")                             # A's G0
    pcon(2.395, dx, "h")                             # B's G0
    R(LI, 1.22, dx - 0.085, TK_G0 + 0.085, dx + 0.085)
    mcon(TK_G0, dx, "v")
    via(TK_G0, dx)                                   # G0 down its track
    R(NPC, 1.20, dy - 0.185, 2.58, dx + 0.185)
    # ---------------- B: ND1 (VSS-G1-WBLB), NU0 (WBLB-G0-VDD); W 0.42 ---------------------
    dB = 2.05
    diff(E0, E1, 1.84, 2.26)
    stack(0.0, dB)
    stack(XBLB_S, dB)
    stack(BW, dB)
    gate(1.965, dy, 2.39)            # G1, up to the bar
    gate(2.395, dx, 2.39)            # G0, up to its contact
    # ---------------- C: EQ (WBL-CLEI-WBLB); W 0.42 --------------------------------------
    dC = 3.02
    diff(1.475, 2.305, 2.81, 3.23)
    stack(XBL_S, dC)
    stack(XBLB_S, dC)
    gate(1.89, 2.68, 3.67)           # CLEI
    # ---------------- CLEI's contact and line --------------------------------------------
    pcon(1.89, D_CLEI, "v")
    mcon(1.89, D_CLEI, "h")
    rail(M1, D_CLEI)
    R(NPC, 1.705, D_CLEI - 0.185, 2.075, D_CLEI + 0.185)
    # ---------------- P0: PU1 and PU0 (W 0.84) -------------------------------------------
    dP0 = 4.245
    diff(1.045, 1.725, 3.825, 4.665)  # PU1: VDD - P1B - WBL
    diff(2.055, E1, 3.825, 4.665)     # PU0: WBLB - P0B - VDD (right edge)
    dcon(1.17, dP0, "v")             # PU1's VDD, met1 down to the VDD line
    mcon(1.17, dP0, "v")
    R(M1, 1.055, dP0, 1.285, D_VDD1)
    stack(XBL_S, dP0)
    stack(XBLB_S, dP0)
    stack(BW, dP0)
    gate(1.385, 3.695, D_VDD1 + 0.165)   # P1B, down to its contact
    gate(2.395, 3.695, D_VDD1)           # P0B, down to its contact (offset right)
    # ---------------- between P0 and P1: P1B, P0B contacts, ntap, VDD line -----------------
    pcon(1.385, D_VDD1, "v")
    R(POLY, 2.32, D_VDD1 - 0.075, 2.50, D_VDD1 + 0.075)
    pcon(2.50, D_VDD1, "v")
    R(NPC, 1.20, D_VDD1 - 0.185, 2.685, D_VDD1 + 0.185)
    R(TAP, -0.125, 4.515, 0.125, 4.925)  # ntap on the left edge (shared)
    sq(LICON, 0.0, 4.72)
    R(LI, -0.085, 4.55, 0.085, D_VDD1 + 0.085)      # the ntap to the VDD line
    mcon(0.0, D_VDD1, "h")
    rail(M1, D_VDD1)
    via(BW, D_VDD1)
    # ---------------- P1 / N1: the NANDs --------------------------------------------------
    # P1: P1B -G1- VDD -SEL- P1B | P0B -SEL- VDD -G0- P0B          (W 0.42)
    # N1: P1B -G1- P1M -SEL- VSS -SEL- P0M -G0- P0B                  (W 0.42)
    dP1, dN1, dp = 5.70, 6.64, 7.125
    diff(0.175, 1.285, 5.49, 5.91)
    diff(1.555, 2.665, 5.49, 5.91)
    diff(0.175, 2.665, 6.43, 6.85)
    for x in (0.515, 0.945, 1.895, 2.325):
        gate(x, 5.36, dp)
    for x in (0.30, 1.16, 1.68, 2.54):               # P1B, P1B, P0B, P0B
        dcon(x, dP1, "v")
        mcon(x, dP1, "h")
    R(M1, 0.30, dP1 - 0.115, 1.16, dP1 + 0.115)      # P1B
    R(M1, 1.68, dP1 - 0.115, 2.54, dP1 + 0.115)      # P0B
    for x in (0.73, 2.11):                           # VDD, li up to the VDD line
        dcon(x, dP1, "v")
        R(LI, x - 0.085, D_VDD1 - 0.085, x + 0.085, dP1)
        mcon(x, D_VDD1, "h")
    # P1B: the R01 contact to P1 (left), P1 to N1; P0B likewise
    R(LI, 1.30, D_VDD1, 1.47, 5.35)
    R(LI, 1.075, 5.18, 1.47, 5.35)
    R(LI, 1.075, 5.18, 1.245, dP1)
    R(LI, 2.415, D_VDD1, 2.625, dP1)
    for x in (0.30, 1.42, 2.54):                     # N1: P1B, VSS, P0B
        dcon(x, dN1, "h")
    R(LI, 0.215, dP1, 0.385, dN1)
    R(LI, 2.455, dP1, 2.625, dN1)
    R(LI, 1.335, dN1, 1.505, D_VSS)                  # VSS down to the ptap strip
    # N1's gate contacts: G1, the SEL bar, G0
    pcon(0.515, dp, "v")
    R(LI, 0.315, dp - 0.085, 0.60, dp + 0.085)
    mcon(TK_G1, dp, "v")
    via(TK_G1, dp)
    R(POLY, 0.87, dp - 0.075, 1.97, dp + 0.075)
    pcon(1.0, dp, "v")
    mcon(1.0, dp, "v")
    R(M1, TK_SEL, dp - 0.115, 1.0, dp + 0.115)
    via(TK_SEL, dp)
    pcon(2.325, dp, "v")
    R(LI, 2.24, dp - 0.085, TK_G0 + 0.085, dp + 0.085)
    mcon(TK_G0, dp, "v")
    via(TK_G0, dp)
    R(NPC, 0.33, dp - 0.185, 2.51, dp + 0.185)
    # ---------------- ptap strip and VSS line ---------------------------------------------
    R(TAP, E0, D_VSS - 0.125, E1, D_VSS + 0.125)
    R(LI, -0.15, D_VSS - 0.085, BW + 0.15, D_VSS + 0.085)
    for x in (0.60, 1.42, 2.40):
        sq(LICON, x, D_VSS)
    for x in (0.60, 2.40):
        mcon(x, D_VSS, "h")
    rail(M1, D_VSS)
    via(0.0, D_VSS)
    # ---------------- N2 / P2: the NORs and X's inverter ----------------------------------
    # N2: VSS -DRNB- G1 -XB- VSS -XB- X | VSS -DRNB- G0 -X- VSS        (W 0.42)
    # P2: G1 -DRNB- G1M -XB- VDD -XB- X | G0 -DRNB- G0M -X- VDD        (W 0.63; XIP 0.42)
    dN2, dP2 = 8.175, 9.22
    diff(E0, 1.72, 7.965, 8.385)
    diff(1.99, E1, 7.965, 8.385)
    diff(0.135, 1.23, 8.905, 9.535)
    diff(1.23, 1.72, 8.905, 9.325)   # XIP's 0.42, 0.25 clear of G1P1's gate
    diff(1.99, E1, 8.905, 9.535)
    stack(0.0, dN2)                                  # VSS
    dcon(0.69, dN2, "v")                             # G1
    mcon(0.69, dN2, "h")
    R(M1, TK_G1, dN2 - 0.115, 0.69, dN2 + 0.115)
    via(TK_G1, dN2)
    for x in (1.12, 2.115, BW):                      # VSS, li up to the strip
        dcon(x, dN2, "v")
        R(LI, x - 0.085, D_VSS, x + 0.085, dN2)
    dcon(1.595, dN2, "v")                            # X
    dcon(2.545, dN2, "v")                            # G0
    mcon(2.545, dN2, "h")
    R(M1, 2.545, dN2 - 0.115, TK_G0, dN2 + 0.115)
    via(TK_G0, dN2)
    dj = 8.645                                       # li jogs between N2 and P2
    R(LI, 0.605, dN2, 0.775, dj + 0.085)             # G1: N2 0.69 to P2 0.26
    R(LI, 0.175, dj - 0.085, 0.775, dj + 0.085)
    R(LI, 0.175, dj - 0.085, 0.345, dP2)
    R(LI, 1.51, dN2, 1.68, 9.115)                    # X
    R(LI, 2.46, dN2, 2.63, dj + 0.085)               # G0: N2 2.545 to P2 2.115
    R(LI, 2.03, dj - 0.085, 2.63, dj + 0.085)
    R(LI, 2.03, dj - 0.085, 2.20, dP2)
    dcon(0.26, dP2, "v")                             # G1
    dcon(1.12, 9.17, "v")                            # VDD, li down to the VDD line
    R(LI, 1.035, 9.17, 1.205, D_VDD2 + 0.085)
    dcon(1.595, 9.115, "v")                          # X (on XIP's 0.42)
    mcon(1.595, 9.115, "h")
    R(M1, 1.595, 9.115 - 0.115, 2.83, 9.115 + 0.115)
    R(M1, 2.60, 9.115 - 0.115, 2.83, 9.855)
    dcon(2.115, dP2, "v")                            # G0
    stack(BW, dP2)                                   # VDD
    r1 = 9.855
    for (x, d1) in ((0.475, D_DRNB), (0.905, r1), (1.38, r1), (2.33, D_DRNB), (2.76, r1)):
        gate(x, 7.835, d1)                           # DRNB, XB, XB, DRNB, X
    # ---------------- between P2 and P3: XB, X, DRNB, SEL, LD contacts, ntap, VDD line ----
    R(POLY, 0.83, r1 - 0.075, 1.595, r1 + 0.075)     # XB bar (both XB gates)
    pcon(1.46, r1, "v")
    mcon(1.46, r1, "v")
    R(M1, TK_G1, r1 - 0.115, 1.46, r1 + 0.115)
    via(TK_G1, r1)                                   # XB down the low part of the track
    pcon(2.76, r1, "h")                              # X
    mcon(2.715, r1, "v")
    for x in (0.475, 2.33):                          # DRNB
        pcon(x, D_DRNB, "h")
        mcon(x, D_DRNB, "h")
    rail(M1, D_DRNB)
    r3 = D_LD_PIN                                    # the AOI's SEL and LD, from below
    pcon(0.76, r3, "v")                              # SEL
    mcon(0.76, r3, "v")
    via(TK_SEL, r3)
    pcon(1.765, r3, "v")                             # LD (pin, met1)
    sq(MCON, X_LD_PIN, r3)
    R(M1, X_LD_PIN - 0.145, r3 - 0.145, X_LD_PIN + 0.145, r3 + 0.145)
    R(NPC, 0.29, r1 - 0.185, 2.945, r3 + 0.185)
    R(TAP, -0.125, D_DRNB - 0.205, 0.125, D_DRNB + 0.205)   # ntap on the left edge
    sq(LICON, 0.0, D_DRNB)
    R(LI, -0.085, D_DRNB - 0.205, 0.085, D_VDD2 + 0.085)
    mcon(0.0, D_VDD2, "h")
    mcon(1.12, D_VDD2, "h")                          # P2's VDD
    rail(M1, D_VDD2)
    via(BW, D_VDD2)
    # ---------------- P3 / N3: the AOI22 and SEL's inverter ------------------------------
    # P3: AX -DIN- VDD -SEL- AX -SELB- XB -LD- AX | SELB -SEL- VDD      (W 0.42)
    # N3: VSS -DIN- AY1 -SEL- XB -SELB- AY2 -LD- VSS | SELB -SEL- VSS  (W 0.42)
    dP3, dg, dN3, db = 11.675, 12.145, 12.615, D_DIN_PIN
    diff(0.135, 2.105, 11.465, 11.885)
    diff(2.375, E1, 11.465, 11.885)
    diff(E0, 2.105, 12.405, 12.825)
    diff(2.375, E1, 12.405, 12.825)
    gate(0.905, r3, 12.955)                          # SEL (AN1, AP1), from its contact
    gate(1.765, r3, 12.955)                          # LD
    for x in (0.475, 1.335, 2.715):                  # DIN, SELB, SEL (SIN, SIP)
        gate(x, 11.335, db)
    for x in (0.26, 1.12, 1.98):                     # AX
        dcon(x, dP3, "h")
        mcon(x, dP3, "h")
    R(M1, 0.26, dP3 - 0.115, 1.98, dP3 + 0.115)
    dcon(0.69, dP3, "v")                             # VDD, li up to the line
    R(LI, 0.605, D_VDD2 - 0.085, 0.775, dP3)
    mcon(0.69, D_VDD2, "h")
    dcon(1.55, dP3, "v")                             # XB
    dcon(2.50, dP3, "v")                             # SELB
    stack(BW, dP3)                                   # VDD, joined to the line
    R(M1, BW - 0.13, D_VDD2, BW + 0.13, dP3)
    R(M2, BW - 0.13, D_VDD2, BW + 0.13, dP3)
    R(LI, 0.315, dg - 0.085, 1.635, dg + 0.085)      # XB: P3 1.55, N3 1.12 and the track
    R(LI, 1.465, dP3, 1.635, dg)
    R(LI, 1.035, dg, 1.205, dN3)
    mcon(TK_G1, dg, "v")
    via(TK_G1, dg)
    stack(0.0, dN3)                                  # VSS
    dcon(1.12, dN3, "h")                             # XB
    for x in (1.98, BW):                             # VSS
        dcon(x, dN3, "h")
        mcon(x, dN3, "h")
    dcon(2.50, dN3, "h")                             # SELB
    rail(M1, dN3)
    R(LI, 2.415, dP3, 2.585, db + 0.085)             # SELB: P3, N3, down to its gate
    R(LI, 1.25, db - 0.085, 2.585, db + 0.085)
    # gate contacts below N3: DIN (pin, met1), SELB, SEL (SIN, SIP)
    pcon(0.40, db, "v")
    sq(MCON, X_DIN_PIN, db)
    R(LI, 0.245, db - 0.085, 0.485, db + 0.085)
    R(M1, X_DIN_PIN - 0.115, db - 0.18, X_DIN_PIN + 0.115, db + 0.22)
    pcon(1.335, db, "h")
    pcon(2.84, db, "v")
    mcon(2.84, db, "v")
    R(M1, TK_SEL, db - 0.115, 2.84, db + 0.115)
    via(TK_SEL, db)
    R(NPC, 0.0, db - 0.185, BW, db + 0.185)          # meets the neighbours'
    # ---------------- met2: bitlines, supplies, tracks ------------------------------------
    for x in (XBL_S, XBLB_S, 0.0, BW):
        R(M2, x - 0.07, 0.0, x + 0.07, H)
    R(M2, TK_G1 - 0.07, dy, TK_G1 + 0.07, dN2)       # G1
    R(M2, TK_G1 - 0.07, r1, TK_G1 + 0.07, dg)        # XB
    R(M2, TK_G0 - 0.07, dx, TK_G0 + 0.07, dN2)       # G0
    R(M2, TK_SEL - 0.07, dp, TK_SEL + 0.07, db)      # SEL
    # ---------------- wells and implants --------------------------------------------------
    R(NWELL, -0.305, 3.645, BW + 0.305, 6.09)
    R(NWELL, -0.305, 8.725, BW + 0.305, 12.065)
    R(NSDM, -0.25, 0.0, BW + 0.25, 3.355)            # A, B, C (meets the cells' nsdm)
    R(PSDM, -0.25, 3.70, BW + 0.25, 4.79)            # P0
    cut(PSDM, -0.25, 4.39, 0.25, 5.05)
    R(NSDM, -0.25, 4.39, 0.25, 5.05)                 # the ntap
    R(PSDM, -0.25, 5.365, BW + 0.25, 6.035)          # P1
    R(NSDM, -0.25, 6.305, BW + 0.25, 6.975)          # N1
    R(PSDM, -0.25, 7.32, BW + 0.25, 7.82)            # ptap strip
    R(NSDM, -0.25, 7.84, BW + 0.25, 8.51)            # N2
    R(PSDM, -0.25, 8.78, BW + 0.25, 9.66)            # P2
    R(NSDM, -0.25, D_DRNB - 0.33, 0.25, D_DRNB + 0.33)   # the ntap
    R(PSDM, -0.25, 11.34, BW + 0.25, 12.01)          # P3
    R(NSDM, -0.25, 12.28, BW + 0.25, H)              # N3 (meets the cells' nsdm)
    c.flush()
    y = lambda d: H - d
    for (t, lay, x, d) in [("WBL", M2LBL, XBL_S, H / 2), ("WBLB", M2LBL, XBLB_S, H / 2),
                           ("SEL", M2LBL, TK_SEL, D_SEL_PIN), ("DIN", M1LBL, X_DIN_PIN, db),
                           ("LD", M1LBL, X_LD_PIN, D_LD_PIN), ("CLEI", M1LBL, BW / 2, D_CLEI),
                           ("DRNB", M1LBL, BW / 2, D_DRNB), ("VDD", M1LBL, BW / 2, D_VDD1),
                           ("VSS", M1LBL, BW / 2, D_VSS)]:
        c.label(lay, t, x, y(d))
    return c.cell


def ry_d(d):                          # a depth in the slice as the core's y
    return LS_H - d


# ------------------------------------------------------------------------------------------
# tobline_core: rows 0-7 above the LSBD row, rows 8-15 below it, 16 columns. Columns mirror
# about both side edges (even columns turned over), rows about their shared edges (row 7 and
# row 8 face the slices with their WBL contacts). Met2 straps left of column 0 join the rows'
# VDDA and VSS rails (and the slices' VSS rail). Pins: bitlines and local read bitlines on
# met2, WWL on each row's strap in column 0, RWL on its met1 line, each slice's SEL, DIN and
# LD as LSEL<c>, LDIN<c>, LD<c>, and CLEI, DRNB, VDD, VDDA, VSS.
# ------------------------------------------------------------------------------------------
ROWS, COLS = 16, 16
XS_VDDA, XS_VSS = -0.60, -1.10      # met2 straps


def row_y(r):
    return LS_H + HY + (7 - r) * BH if r < 8 else -HY - (r - 8) * BH


def core():
    top = ly.create_cell("tobline_core")
    bc, sl = ly.cell("tobline_bitcell"), ly.cell("tobline_lsbd")
    c = Cell.__new__(Cell)
    c.cell, c.reg = top, {}
    b = c.box

    def place(cell, col, y, flip_y):
        mx = col % 2 == 0                       # even columns turned over (P side right)
        rot = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
               (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mx, flip_y)]
        x = (col + 1) * BW if mx else col * BW
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, um(x), um(y))))

    def xl(col, x):                             # a cell-frame x in column col
        return (col + 1) * BW - x if col % 2 == 0 else col * BW + x

    for r in range(ROWS):
        flip = (r - 7) % 2 == 0 if r < 8 else (r - 8) % 2 == 1
        for col in range(COLS):
            place(bc, col, row_y(r), flip)
    for col in range(COLS):
        place(sl, col, 0.0, False)
    # straps: the rows' VDDA and VSS rails (and the slices' VSS rail) reach left to them
    y_lo, y_hi = row_y(15) - HY, row_y(0) + HY
    for x in (XS_VDDA, XS_VSS):
        b(M2, x - 0.07, y_lo, x + 0.07, y_hi)

    def strap(y, x):
        b(M1, x - 0.16, y - 0.115, -0.15, y + 0.115)
        c.sq(VIA, x, y, 0.075)
        b(M1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        b(M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    for r in range(ROWS):
        flip = (r - 7) % 2 == 0 if r < 8 else (r - 8) % 2 == 1
        y = row_y(r)
        strap(y, XS_VDDA)
        strap(y + (-0.46 if flip else 0.46), XS_VSS)
    strap(ry_d(D_VSS), XS_VSS)
    c.flush()
    lab = c.label
    lab(M2LBL, "VDDA", XS_VDDA, row_y(0))
    lab(M2LBL, "VSS", XS_VSS, row_y(0))
    lab(M1LBL, "VDD", 8 * BW, ry_d(D_VDD1))
    lab(M1LBL, "CLEI", 8 * BW, ry_d(D_CLEI))
    lab(M1LBL, "DRNB", 8 * BW, ry_d(D_DRNB))
    for col in range(COLS):
        lab(M2LBL, "WBL%d" % col, xl(col, XBL), row_y(0))
        lab(M2LBL, "WBLB%d" % col, xl(col, XBLB), row_y(0))
        lab(M2LBL, "LRBLT%d" % col, xl(col, XLR), row_y(7))
        lab(M2LBL, "LRBLB%d" % col, xl(col, XLR), row_y(8))
        lab(M2LBL, "LSEL%d" % col, xl(col, TK_SEL), ry_d(D_SEL_PIN))
        lab(M1LBL, "LDIN%d" % col, xl(col, X_DIN_PIN), ry_d(D_DIN_PIN))
        lab(M1LBL, "LD%d" % col, xl(col, X_LD_PIN), ry_d(D_LD_PIN))
    for r in range(ROWS):
        lab(M2LBL, "WWL%d" % r, xl(0, GX), row_y(r))
        flip = (r - 7) % 2 == 0 if r < 8 else (r - 8) % 2 == 1
        lab(M1LBL, "RWL%d" % r, xl(0, BW / 2), row_y(r) + (0.635 if flip else -0.635))
    return top



def main():
    os.makedirs("build/gds", exist_ok=True)
    bitcell()
    lsbd()
    for name in ("tobline_bitcell", "tobline_lsbd"):
        ly.cell(name).write("build/gds/%s.gds" % name)
    core()
    # the core's GDS: its children without their own pin labels (the core labels its pins)
    out = db.Layout()
    out.assign(ly)
    for name in ("tobline_bitcell", "tobline_lsbd"):
        cl = out.cell(name)
        for lay in (M1LBL, M2LBL):
            cl.shapes(out.layer(*lay)).clear()
    out.cell("tobline_core").write("build/gds/tobline_core.gds")


if __name__ == "__main__":
    main()
