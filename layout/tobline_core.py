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
# tobline_lsbd: the slice on the cell's pitch (3.135 um), drawn as a column of rows 0.385 um
# apart (a gate row, then a contact row): P devices on the left (x 0.30), N on the right
# (x 1.55), every gate contacted in the lane between them (x 1.25). The slice's nwell keeps
# 1.27 um from both edges (the bitcells' VDDA nwell ends there), so its top holds only nMOS:
# the pull-ups to VDD-Vtn, the equalizer and the pull-downs, in one strip. The two NORs that
# make G1 and G0 sit right below them and the NAND pair right below the NORs, so that G1 and
# G0 (which swing in every slice on every write) stay short; then the pMOS pull-ups, the
# data select and SEL's inverter. VDD runs on a li spine at the P-side edge (shared with the
# mirrored slice), VSS on a li spine right of N; met1 rails VDD, VSS and the lines CLEI, DRNB
# cross the slice; met2 tracks carry WBL, WBLB (through), G1, SEL and the local nets; G0 runs
# on met3.
# ------------------------------------------------------------------------------------------
PITCH = 0.385
NROWS = 63                           # rows 0-62
LS_M, LS_B = 0.58, 1.595             # top edge to row 0; row 62 to the bottom edge (nwell)
LS_H = LS_M + (NROWS - 1) * PITCH + LS_B
LPX0 = 0.30                          # P column left edge (W 0.42, 0.63 in the NORs)
LNX0, LNX1 = 1.55, 1.97              # N column (W 0.42)
PLX, NLX, MID = 0.425, 1.76, 1.25    # P and N contact x, gate-contact lane x
# met2 tracks; G1 (which swings as WBLB falls) on the outer one, SEL (static in a write) between
T_P1, T_P2, T_C, T_R1, T_R2 = 0.40, 0.80, 1.25, 2.92, 2.57
VSX0, VSX1 = 2.30, 2.47              # VSS li spine
JX0, JX1 = 2.05, 2.28                # met1 jogs right of N (a net's N contact to its P contact)


def ry(i):
    return LS_H - LS_M - i * PITCH


def lsbd():
    c = Cell("tobline_lsbd")
    b = c.box

    def via(x, y, tall=False):        # via1 with its met1 and met2 pads
        c.sq(VIA, x, y, 0.075)
        if tall:                      # met1 long in y, where the next rows leave room
            b(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        else:
            b(M1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        b(M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via3(x, y):                   # via1 + via2 stack onto the met3 G0 line
        via(x, y)
        b(M2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        c.sq((69, 44), x, y, 0.1)
        b((70, 20), x - 0.165, y - 0.165, max(x + 0.165, MID + 0.15), y + 0.165)

    def m1bar(y, mc=(), vias=(), x0=None, x1=None, tall=False):
        e = 0.13 if tall else 0.16
        xs = [x - 0.145 for x in mc] + [x - e for x in vias]
        xe = [x + 0.145 for x in mc] + [x + e for x in vias]
        lo, hi = min(xs + ([x0] if x0 is not None else [])), max(xe + ([x1] if x1 is not None else []))
        b(M1, lo, y - 0.115, hi, y + 0.115)
        for x in mc:
            c.sq(MCON, x, y)
        for x in vias:
            via(x, y, tall)

    def jog(i0, i1):                  # met1 from row i0's bar down to row i1's, right of N
        b(M1, JX0, ry(i1) - 0.115, JX1, ry(i0) + 0.115)

    # --- diffusion: (first row, last row, width) ---
    psegs = [(12, 16, 0.63), (18, 24, 0.42), (26, 34, 0.42), (36, 40, 0.42), (44, 48, 0.42),
             (50, 58, 0.42), (60, 62, 0.42)]
    nsegs = [(0, 10), (12, 24), (26, 34), (50, 58), (60, 62)]
    for (i0, i1, w) in psegs:
        b(DIFF, LPX0, ry(i1) - 0.145, LPX0 + w, ry(i0) + 0.145)
    b(DIFF, LPX0, ry(22) + 0.06, LPX0 + 0.63, ry(18) + 0.145)     # G0 NOR's pMOS, W 0.63
    for (i0, i1) in nsegs:
        b(DIFF, LNX0, ry(i1) - 0.145, LNX1, ry(i0) + 0.145)
    # --- wells, taps, implants ---
    b(NWELL, -0.305, ry(62) - 0.325, LPX0 + 0.63 + 0.18, ry(12) + 0.325)
    b(TAP, -0.125, ry(42) - 0.205, 0.125, ry(42) + 0.205)          # ntap under the VDD spine
    b(NSDM, -0.25, ry(42) - 0.33, 0.25, ry(42) + 0.33)
    c.sq(LICON, 0.0, ry(42))
    for i in (11, 43):                # ptaps under the VSS spine
        b(TAP, VSX0 - 0.04, ry(i) - 0.205, VSX1 + 0.04, ry(i) + 0.205)
        b(PSDM, VSX0 - 0.165, ry(i) - 0.33, VSX1 + 0.165, ry(i) + 0.33)
        c.sq(LICON, (VSX0 + VSX1) / 2, ry(i))
    b(PSDM, 0.0, ry(62) - 0.27, LPX0 + 0.63 + 0.125, ry(12) + 0.27)
    c.cut(PSDM, -0.25, ry(42) - 0.33, 0.25, ry(42) + 0.33)
    b(NSDM, LNX0 - 0.125, 0.0, LNX1 + 0.125, LS_H)        # meets the cells' nsdm
    # --- gates: (row, columns, net); every gate 0.15 long ---
    gates = [(1, "N", "G0"), (3, "N", "G1"), (5, "N", "CLEI"), (7, "N", "G1"), (9, "N", "G0"),
             (13, "PN", "XB"), (15, "PN", "DRNB"), (19, "PN", "DRNB"), (21, "PN", "X"),
             (23, "PN", "XB"),
             (27, "PN", "G0"), (29, "PN", "SEL"), (31, "PN", "SEL"), (33, "PN", "G1"),
             (37, "P", "P0B"), (39, "P", "P0B"), (45, "P", "P1B"), (47, "P", "P1B"),
             (51, "PN", "DIN"), (53, "PN", "SEL"), (55, "PN", "SELB"), (57, "PN", "LD"),
             (61, "PN", "SEL")]
    for (i, cols, net) in gates:
        x0 = LPX0 - 0.13 if "P" in cols else MID - 0.165
        x1 = LNX1 + 0.13 if "N" in cols else MID + 0.165
        b(POLY, x0, ry(i) - 0.075, x1, ry(i) + 0.075)
    for (i0, i1) in [(37, 39), (45, 47), (29, 31)]:      # gate pairs joined by their contact
        b(POLY, MID - 0.165, ry(i1) - 0.075, MID + 0.165, ry(i0) + 0.075)
    b(POLY, MID - 0.075, ry(19), MID + 0.075, ry(15))    # the two DRNB gates
    # --- gate contacts in the lane, and where each goes ---
    pads = [(1, "G0"), (3, "G1"), (5, "CLEI"), (7, "G1"), (9, "G0"), (13, "XB"), (17, "DRNB"),
            (21, "X"), (23, "XB"), (27, "G0"), (30, "SEL"), (33, "G1"), (38, "P0B"), (46, "P1B"),
            (51, "DIN"), (53, "SEL"), (55, "SELB"), (57, "LD"), (61, "SEL")]
    for (i, net) in pads:
        y = ry(i)
        b(POLY, MID - 0.165, y - 0.135, MID + 0.165, y + 0.135)
        c.sq(LICON, MID, y)
        b(NPC, MID - 0.185, y - 0.185, MID + 0.185, y + 0.185)
        b(LI, MID - 0.165, y - 0.085, MID + 0.165, y + 0.085)
        c.sq(MCON, MID, y)
        b(M1, MID - 0.145, y - 0.115, MID + 0.145, y + 0.115)
        if net == "G0":               # clear of a WBL via on the next row
            via3(MID - (0.10 if i == 9 else 0.0), y)
        elif net == "G1":             # the slices' G1 vias face each other across the edge
            m1bar(y, vias=(T_R1,), x0=MID - 0.145, tall=True)
        elif net == "SEL":
            m1bar(y, vias=(T_R2,), x0=MID - 0.145)
        elif net == "XB":
            m1bar(y, vias=(T_P1,), x1=MID + 0.145)
        elif net in ("X", "P0B"):
            m1bar(y, vias=(T_P2,), x1=MID + 0.145)
        elif net in ("DIN", "SELB", "P1B"):
            via(T_C, y)
        elif net in ("CLEI", "DRNB"):
            b(M1, -0.15, y - 0.115, BW + 0.15, y + 0.115)
        else:                         # LD: a met1 pin
            b(M1, MID - 0.25, y - 0.115, MID + 0.25, y + 0.115)
    # --- diffusion contacts: (row, column, net) ---
    cons = [(0, "N", "WBLB"), (2, "N", "VDD"), (4, "N", "WBL"), (6, "N", "WBLB"), (8, "N", "VSS"),
            (10, "N", "WBL"),
            (12, "P", "VDD"), (12, "N", "VSS"), (14, "N", "G1"), (16, "P", "G1"), (16, "N", "VSS"),
            (18, "P", "G0"), (18, "N", "VSS"), (20, "N", "G0"), (22, "P", "VDD"), (22, "N", "VSS"),
            (24, "P", "X"), (24, "N", "X"),
            (26, "P", "VDD"), (26, "N", "P0B"), (28, "P", "P0B"), (30, "P", "VDD"), (30, "N", "VSS"),
            (32, "P", "P1B"), (34, "P", "VDD"), (34, "N", "P1B"),
            (36, "P", "WBLB"), (38, "P", "VDD"), (40, "P", "WBLB"),
            (44, "P", "WBL"), (46, "P", "VDD"), (48, "P", "WBL"),
            (50, "P", "AX"), (50, "N", "VSS"), (52, "P", "VDD"), (54, "P", "AX"), (54, "N", "XB"),
            (56, "P", "XB"), (58, "P", "AX"), (58, "N", "VSS"),
            (60, "P", "VDD"), (60, "N", "VSS"), (62, "P", "SELB"), (62, "N", "SELB")]
    for (i, col, net) in cons:
        y = ry(i)
        x = PLX if col == "P" else NLX
        c.sq(LICON, x, y)
        if net == "VDD":
            b(LI, -0.085, y - 0.085, x + 0.165, y + 0.085)
        elif net == "VSS":
            b(LI, x - 0.165, y - 0.085, VSX1, y + 0.085)
        else:
            b(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    # met1 and vias of the contacts
    for i in (0, 6):
        m1bar(ry(i), mc=(NLX,), vias=(XBLB,))
    for i in (4, 10):
        m1bar(ry(i), mc=(NLX,), vias=(XBL,))
    m1bar(ry(14), mc=(NLX,), vias=(T_R1,), tall=True)      # G1: N contact, via, jog to P
    jog(14, 16)
    m1bar(ry(16), mc=(PLX,), x1=JX1)
    m1bar(ry(18), mc=(PLX,), x1=JX1)                      # G0: P contact, via, jog to N
    via3(T_C, ry(18))
    jog(18, 20)
    m1bar(ry(20), mc=(NLX,), x1=JX1)
    m1bar(ry(24), mc=(PLX, NLX), vias=(T_P2,))            # X
    m1bar(ry(26), mc=(NLX,), x1=JX1)                      # P0B: N contact, jog to P, via
    jog(26, 28)
    m1bar(ry(28), mc=(PLX,), vias=(T_P2,), x1=JX1)
    m1bar(ry(32), mc=(PLX,), vias=(T_C,))                 # P1B
    m1bar(ry(34), mc=(NLX,), vias=(T_C,))
    for i in (36, 40):
        m1bar(ry(i), mc=(PLX,), vias=(XBLB,))
    for i in (44, 48):
        m1bar(ry(i), mc=(PLX,), vias=(XBL,))
    for i in (50, 54, 58):                                # AX
        m1bar(ry(i), mc=(PLX,), vias=(T_P2,))
    m1bar(ry(54), mc=(NLX,), x1=JX1)                      # XB: N contact, jog to P, via
    jog(54, 56)
    m1bar(ry(56), mc=(PLX,), vias=(T_P1,), x1=JX1)
    m1bar(ry(62), mc=(PLX, NLX), vias=(T_C,))             # SELB
    # --- supplies: li spines, met1 rails ---
    b(LI, -0.085, ry(60) - 0.085, 0.085, ry(2) + 0.085)       # VDD
    b(LI, VSX0, ry(60) - 0.085, VSX1, ry(8) + 0.085)          # VSS
    b(M1, -0.15, ry(35) - 0.115, BW + 0.15, ry(35) + 0.115)   # VDD rail
    c.sq(MCON, 0.0, ry(35))
    b(M1, -0.15, ry(49) - 0.115, BW + 0.15, ry(49) + 0.115)   # VSS rail
    c.sq(MCON, (VSX0 + VSX1) / 2, ry(49))
    # --- met2: bitlines through, tracks; met3: G0 ---
    for x in (XBL, XBLB):
        b(M2, x - 0.07, 0.0, x + 0.07, LS_H)
    for (x, i0, i1) in [(T_R1, 3, 33), (T_R2, 30, 61), (T_P1, 13, 56), (T_P2, 21, 24),
                        (T_P2, 28, 38), (T_P2, 50, 58), (T_C, 32, 46), (T_C, 55, 62)]:
        b(M2, x - 0.07, ry(i1), x + 0.07, ry(i0))
    b((70, 20), MID - 0.15, ry(27), MID + 0.15, ry(1))       # G0, 0.30 wide
    c.flush()
    for (t, lay, x, y) in [("WBL", M2LBL, XBL, LS_H / 2), ("WBLB", M2LBL, XBLB, LS_H / 2),
                           ("SEL", M2LBL, T_R2, ry(45)), ("DIN", M2LBL, T_C, ry(51)),
                           ("LD", M1LBL, MID, ry(57)), ("CLEI", M1LBL, BW / 2, ry(5)),
                           ("DRNB", M1LBL, BW / 2, ry(17)), ("VDD", M1LBL, BW / 2, ry(35)),
                           ("VSS", M1LBL, BW / 2, ry(49))]:
        c.label(lay, t, x, y)
    return c.cell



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
    strap(ry(49), XS_VSS)
    c.flush()
    lab = c.label
    lab(M2LBL, "VDDA", XS_VDDA, row_y(0))
    lab(M2LBL, "VSS", XS_VSS, row_y(0))
    lab(M1LBL, "VDD", 8 * BW, ry(35))
    lab(M1LBL, "CLEI", 8 * BW, ry(5))
    lab(M1LBL, "DRNB", 8 * BW, ry(17))
    for col in range(COLS):
        lab(M2LBL, "WBL%d" % col, xl(col, XBL), row_y(0))
        lab(M2LBL, "WBLB%d" % col, xl(col, XBLB), row_y(0))
        lab(M2LBL, "LRBLT%d" % col, xl(col, XLR), row_y(7))
        lab(M2LBL, "LRBLB%d" % col, xl(col, XLR), row_y(8))
        lab(M2LBL, "LSEL%d" % col, xl(col, T_R2), ry(45))
        lab(M2LBL, "LDIN%d" % col, xl(col, T_C), ry(51))
        lab(M1LBL, "LD%d" % col, xl(col, MID), ry(57))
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
