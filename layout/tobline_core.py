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
XBL, XBLB, XLR = NC - 0.175, NC + 0.175, RC   # met2 bitlines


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
        b(M1, GX - 0.16, s * 1.27 - 0.145, GX + 0.16, s * 1.27 + 0.145)     # WWL pads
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


def main():
    os.makedirs("build/gds", exist_ok=True)
    bitcell()
    ly.write("build/gds/tobline_bitcell.gds")


if __name__ == "__main__":
    main()
