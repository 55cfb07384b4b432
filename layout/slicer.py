"""slicer -- layout of the read slicer (ospod): the StrongARM comparator, its two low-threshold inverters, the SR latch
and the output inverters of circuits/slicer.sp, from the kit's own PCells (nmos, pmos, ptap1, ntap1, via_stack) at
hand-placed coordinates.

Run from the project's root: $PYTHON_EXE layout/slicer.py [OUT.gds] (default build/gds/slicer.gds, top cell slicer;
make layout). The drawing helpers (via stacks with their smallest-area pads, gate contacts, tie strips) are
layout/zq_replica.py's, which draws the ZQ comparator the same way.

Why it is drawn this way: the slicer's systematic offset is set by how equal its two sides are. On the schematic
(benches/slicer_offset.sp, tt) 1 fF more on DA alone moves the offset by +13 mV, on OA alone by +15 mV, while 1 fF on
IA, LQB, Q or T moves it by less than 0.1 mV: DA / DB and OA / OB must match to a few hundredths of a fF for the
specification's 3 mV. So:
  - Every device of one side is drawn once, in a half cell left of the axis (x <= 0), and placed twice, the second
    mirrored (x to -x): MN3, MP1, MP3, MP5, the IA inverter, MN7, the latch inverter MP10 / MN8 and the output
    inverter MN9 / MP11 on the left (the OA side, Q), their twins MN4, MP2, MP4, MP6, MN12 / MP14, MN5, MP8 / MN6
    and MN10 / MP12 on the right (the OB side, QB), with all their local wiring.
  - The input pair is interdigitated and common-centroid on the axis, one row of eight 2 um fingers (l = 0.4 um) in
    the order A A B B B B A A (A = MN1, INP, drain DA; B = MN2, INN, drain DB), the tail T on the shared source
    columns; every drain column lies between two fingers of its own device, so DA and DB have the same junctions.
    DA and DB leave on two Metal2 lines of the same length (the pair's width), one over the other; each rises to
    its latch NMOS at the same distance from the axis.
  - OA and OB cross to the other side's gates (MN4 / MP2 take OA, MN3 / MP1 take OB) on a twisted pair: each runs
    on the lower Metal2 level (Y_X1) on its own side and on the upper one (Y_X2) on the other, so that each sees
    both levels for the same length; they change level at the axis, OA on Metal3 over OB's Metal2.
  - CLK rises on two Metal4 lines at -/+ X_CLK, mirror images, from the tail's gate to the precharge gates; the DA /
    DB and OA / OB lines lie between them and cross neither.
  - The SR latch and the output stage (where equal loads do not matter) are the same cells, mirrored; LQ and LQB
    cross on a Metal3 and a Metal4 track 1.2 um apart (the latch's two nodes couple 1.12 fF on the extraction).

Floor plan (y up, um; x = 0 the axis): the VSS ptap1 strip at the bottom; the tail MN0 on the axis (its gate on the
CLK line Y_CLK, Metal2); the T bar (Metal1); the input pair (INN's gate bar under it, INP's two bars over it, their
contacts at -/+ X_IN, INP joined across on Metal3); the DA and DB lines; the latch NMOS MN3 / MN4; the OA / OB
crossing; the PMOS MP1 / MP2 with the precharges beside them, in the NWell; the VDD ntap1 strip; the digital row
(PMOS under, NMOS over a gap that holds the gate contacts), and the VSS ptap1 strip at the top, tied to the bottom one
by a Metal2 line at each edge. 20.9 x 23.9 um.

Measured (signoff run signoff/slicer.toml, 2026-12-21, this drawing): DRC no violation in the kit's decks; LVS a
match; 498.4 um^2; 31.8 fF of wiring (capacitance only); offset with no mismatch +0.32 / +0.27 / +0.32 mV at tt /
slow / fast, over 32 fixed-seed mismatch samples at tt -17.9 / +18.1 mV (mean -/+ 3 sigma). The design note "slicer:
the layout, the latch pair's length and the offset" has the schematic-against-extracted figures.

Ports: each a text on its metal's label purpose (25) over a pin shape (purpose 2) in the top cell: INP, INN, CLK, Q
and QB on Metal2, VDD on the ntap1 strip and VSS on the bottom ptap1 strip (Metal1).
Currents: the slicer draws about 90 uA on average at 600 MHz (circuits/slicer.sp); the 0.6 um Metal1 of the tie
strips and the 0.16 um columns carry it many times over (SG13G2 Process Specification, section 2.15: 1 mA/um).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402
import pod_legs as pl  # noqa: E402  (write_gds)
import zq_replica as zr  # noqa: E402  (the Replica drawing: via stacks with pads, MOS, gate contacts, tie strips)

# Device sizes, as in circuits/slicer.sp: (total width, fingers, length), um.
FETS = {
    "MN0": (3.0, 2, 0.13),    # tail, on the axis
    "PAIR": (16.0, 8, 0.4),   # MN1 and MN2 in one row: w = 8 um, ng = 4 each, interdigitated
    "MN3": (4.0, 2, 0.25),    # latch NMOS (MN4 mirrored)
    "MP1": (3.0, 2, 0.13),    # latch PMOS (MP2)
    "MP3": (1.0, 1, 0.13),    # OA precharge (MP4)
    "MP5": (1.0, 1, 0.13),    # DA precharge (MP6)
}
# The digital row's cells (PMOS width, NMOS width; one finger each; None: no such device) and their Activ's left
# edge in the half cell; the input's Metal2 line stands beside the cell ("L" or "R" of its Activ).
CELLS = {
    "ia": ((0.5, 1.0), -2.04, "L"),      # IA = not OA: MP13 / MN11
    "set": ((None, 2.0), -4.6, "R"),     # MN7: LQB pulled low by IA
    "latch": ((1.0, 0.5), -6.8, "L"),    # LQB = not LQ: MP10 / MN8
    "out": ((2.0, 1.0), -9.4, "R"),      # Q = not LQB: MP11 / MN9
}

# Levels (y, um).
Y_VSS0 = 0.0             # bottom ptap1 strip (Activ bottom)
Y_CLK = 1.45             # the tail's gate contact and the CLK line (Metal2)
Y_MN0 = 1.9              # tail Activ bottom
Y_T = 3.85               # T bar (Metal1) centre
Y_PAIR = 5.4             # pair Activ bottom
Y_INP = Y_PAIR - 0.32    # INP's two gate bars (poly) just under the pair, and its Metal3 line
Y_INN = Y_PAIR - 0.95    # INN's gate bar (poly) under them
Y_L1, Y_LM, Y_L2 = 7.95, 8.43, 8.9    # the DA / DB lines: lower level, change of level, upper level (Metal2)
Y_DABAR = 9.375          # DA bar under MN3 (Metal1): its sources and the riser to MP5
Y_MN3 = 9.75             # latch NMOS Activ bottom
Y_GN = 12.0              # MN3's gate contact (OB)
Y_X1, Y_XM, Y_X2 = 12.45, 12.95, 13.45   # the OA / OB crossing: lower level, change of level, upper level
Y_GP = 13.55             # the PMOS gate contacts (MP1: OB; MP3, MP5: CLK)
Y_MP = 13.85             # StrongARM PMOS Activ bottom
Y_NW0 = 13.54            # NWell bottom
Y_VDD = 15.95            # VDD ntap1 strip (Activ bottom)
Y_DTOP_P = 19.35         # digital row: PMOS Activ top
Y_DC = 19.9              # digital row: gate contacts
Y_DBOT_N = 20.45         # digital row: NMOS Activ bottom
Y_T_IA = 21.05           # Metal3 track IA (IB) in each half
Y_T_LQB = 21.65          # Metal3 track LQB (LQ) in each half
Y_X_LQB = 22.45          # Metal3 track: LQB to the right half's latch inverter
Y_X_LQ = 23.65           # Metal4 track (over the top strip): LQ to the left half's latch inverter
Y_VSS1 = 22.95           # top ptap1 strip (Activ bottom)
TAP = 0.78

X_IN = 3.9               # the input gates' contacts
X_CLK = 4.7              # the CLK risers (Metal4)
X_RISE = 3.12            # DA's (DB's) riser to MN3 (MN4): MN3's outer source column
X_G = 1.2                # the latch gates' node (Metal1) MN3 / MP1 (OB), and MN4 / MP2 (OA) at +X_G
X_OA = 2.49              # OA's column (MN3's and MP1's drain)
X_MP5 = -5.95            # MP5's Activ left edge
X_TW = 0.5               # the OA / OB crossing changes level at -/+ X_TW
X_TD = 0.3               # the DA / DB crossing at -/+ X_TD
X_EDGE = 10.2            # the strips' outer ends
X_VSS = 9.95             # the VSS lines joining the two strips (Metal2)


def mos(dr, name, kind, x, y):
    w, ng, l = FETS[name]
    return dr.mos(kind, w, ng, x, y, l=l)


def pbar(dr, x0, x1, yc, h=0.3):
    """A poly bar centred at yc from x0 to x1."""
    dr.box("GatPoly", x0, yc - h / 2, x1, yc + h / 2)


def contact(dr, x, y, top="Metal1"):
    """A gate contact at (x, y), and a stack up to `top` on it."""
    dr.polycon(x, y)
    if top != "Metal1":
        dr.via(x, y, "Metal1", top)


def digital_cell(dr, kind):
    """One cell of the digital row in the half cell: PMOS under, NMOS over the contact gap, one finger. Returns the
    output column's x, the input line's x and the finger's x."""
    (wp, wn), x0, side = CELLS[kind]
    xf, c0, c1 = x0 + 0.405, x0 + 0.15, x0 + 0.66
    y_pmid = Y_DTOP_P - (wp or 0) / 2
    if wp:
        dr.mos("pmos", wp, 1, x0, Y_DTOP_P - wp)
        dr.box("Metal1", c0 - 0.08, Y_VDD + TAP - 0.1, c0 + 0.08, Y_DTOP_P - wp + 0.01)    # source down to VDD
        dr.via(c1, y_pmid, "Metal1", "Metal2")
    dr.mos("nmos", wn, 1, x0, Y_DBOT_N)
    dr.box("Metal1", c0 - 0.08, Y_DBOT_N + wn - 0.01, c0 + 0.08, Y_VSS1 + 0.1)           # source up to VSS
    y_nmid = Y_DBOT_N + wn / 2
    dr.via(c1, y_nmid, "Metal1", "Metal2")
    if wp:
        dr.vline("Metal2", c1, y_pmid, y_nmid, 0.2)                                    # the output
    y_low = (Y_DTOP_P + 0.17) if wp else (Y_DC - 0.2)
    dr.box("GatPoly", xf - 0.065, y_low, xf + 0.065, Y_DBOT_N - 0.17)                # the finger across the gap
    contact(dr, xf, Y_DC)
    x_in = x0 - 0.45 if side == "L" else x0 + 0.81 + 0.45
    dr.hline("Metal1", x_in, xf, Y_DC, 0.26)
    dr.via(x_in, Y_DC, "Metal1", "Metal2")
    return c1, x_in, y_nmid


def half(dr):
    """The left half (x <= 0): everything of the OA side, drawn once and placed twice (the right half mirrored)."""
    cell = dr.subcell("slicer_half")
    # MN3: DA, OA, DA (columns at -X_RISE, -X_OA, -1.86); its sources joined under it by the DA bar.
    cols, fingers = mos(dr, "MN3", "nmos", -X_RISE - 0.15, Y_MN3)
    assert abs(cols[1] + X_OA) < 1e-6, "MN3's drain column is not OA's"
    for xc in (cols[0], cols[2]):
        dr.box("Metal1", xc - 0.08, Y_DABAR - 0.125, xc + 0.08, Y_MN3 + 0.01)
    dr.box("Metal1", -X_RISE - 0.08, Y_L2, -X_RISE + 0.08, Y_MN3 + 0.01)              # the riser from the upper level
    dr.via(-X_RISE, Y_L2, "Metal1", "Metal2")
    x_mp5 = X_MP5 + 0.66                                                               # MP5's drain column (DA)
    dr.box("Metal1", x_mp5 - 0.08, Y_DABAR - 0.125, cols[2] + 0.08, Y_DABAR + 0.125)  # the DA bar
    dr.box("Metal1", x_mp5 - 0.08, Y_DABAR - 0.125, x_mp5 + 0.08, Y_MP + 0.01)         # up to MP5
    # MN3's gate bar (OB) over it, its contact at -X_G.
    pbar(dr, fingers[0] - 0.125, -X_G + 0.15, Y_GN)
    contact(dr, -X_G, Y_GN)
    # MP1: VDD, OA, VDD; its gate bar (OB) under it, its contact at -X_G on the same Metal1 node.
    pcols, pf = mos(dr, "MP1", "pmos", -X_OA - 0.66, Y_MP)
    pbar(dr, pf[0] - 0.065, -X_G + 0.15, Y_GP)
    contact(dr, -X_G, Y_GP)
    dr.box("Metal1", -X_G - 0.13, Y_GN, -X_G + 0.13, Y_GP)                            # the OB node
    dr.box("Metal1", -X_OA - 0.08, Y_MN3 + 1.99, -X_OA + 0.08, Y_MP + 0.01)             # OA: MN3 to MP1
    dr.via(-X_OA, Y_X1, "Metal1", "Metal2")                                            # OA to the crossing
    # MP3 (OA, VDD) and MP5 (VDD, DA) beside MP1; one CLK bar under both, its contact on the CLK riser.
    c3, f3 = mos(dr, "MP3", "pmos", -4.45, Y_MP)
    c5, f5 = mos(dr, "MP5", "pmos", X_MP5, Y_MP)
    dr.box("pSD", X_MP5 - 0.18, Y_MP - 0.3, pcols[2] + 0.33, Y_MP + 1.8)            # one implant over the three (pSD.b)
    pbar(dr, f5[0] - 0.065, f3[0] + 0.065, Y_GP)
    contact(dr, -X_CLK, Y_GP, "Metal4")
    dr.vline("Metal4", -X_CLK, Y_CLK, Y_GP, 0.3)                                      # the CLK riser
    dr.via(-X_CLK, Y_CLK, "Metal2", "Metal4")
    dr.hline("Metal2", -X_CLK, 0, Y_CLK, 0.3)                                         # from the tail's gate
    y_oa = Y_MP + 0.5
    dr.via(-X_OA, y_oa, "Metal1", "Metal2")
    dr.via(c3[1], y_oa, "Metal1", "Metal2")
    dr.hline("Metal2", c3[1], -X_OA, y_oa, 0.2)                                       # OA to MP3
    for xc, top in ((pcols[0], Y_MP + 1.5), (pcols[2], Y_MP + 1.5), (c3[0], Y_MP + 1.0), (c5[0], Y_MP + 1.0)):
        dr.box("Metal1", xc - 0.08, top - 0.01, xc + 0.08, Y_VDD + 0.1)               # sources up to VDD
    # The digital row: IA = not OA, MN7, the latch inverter, the output inverter.
    ia_out, ia_in, _ = digital_cell(dr, "ia")
    assert abs(ia_in + X_OA) < 1e-6, "the IA inverter's input line is not over OA's column"
    dr.vline("Metal2", -X_OA, y_oa, Y_DC, 0.2)                                        # OA up to it
    set_out, set_in, set_mid = digital_cell(dr, "set")
    latch_out, latch_in, _ = digital_cell(dr, "latch")
    out_q, out_in, _ = digital_cell(dr, "out")
    dr.vline("Metal2", ia_out, Y_DTOP_P, Y_T_IA, 0.2)                                  # IA to MN7's gate
    dr.via(ia_out, Y_T_IA, "Metal2", "Metal3")
    dr.hline("Metal3", ia_out, set_in, Y_T_IA, 0.3)
    dr.via(set_in, Y_T_IA, "Metal2", "Metal3")
    dr.vline("Metal2", set_in, Y_DC, Y_T_IA, 0.2)
    # LQB's lines to its track in the half, and up to the crossing's levels (their vias there in the top cell).
    for x, y0 in ((set_out, set_mid), (latch_out, Y_DTOP_P), (out_in, Y_DC)):
        dr.vline("Metal2", x, y0, Y_T_LQB, 0.2)
        dr.via(x, Y_T_LQB, "Metal2", "Metal3")
    dr.hline("Metal3", out_in, set_out, Y_T_LQB, 0.3)
    dr.vline("Metal2", set_out, Y_T_LQB, Y_X_LQ, 0.2)
    dr.vline("Metal2", latch_in, Y_DC, Y_X_LQ, 0.2)                                   # LQ in, from the other half
    # The input gates' contacts at -X_IN: INN's under the pair (its bar in the top cell), INP's over it (the bar
    # over MN1's left fingers), each with a stack (INP's to Metal3, for the line across).
    contact(dr, -X_IN, Y_INN, "Metal2")
    dr.box("Metal2", -X_IN - 0.19, Y_INN - 0.19, -X_IN + 0.19, Y_INN + 0.19)          # M2.d
    contact(dr, -X_IN, Y_INP, "Metal3")
    dr.cell = dr.top
    return cell, {"q": out_q, "set_out": set_out, "lq_in": latch_in}


def core(dr):
    """What lies on the axis: the tail, the T bar, the input pair and its gate bars, the DA and DB lines."""
    cols, fingers = mos(dr, "MN0", "nmos", -0.66, Y_MN0)                                # VSS, T, VSS
    for xc in (cols[0], cols[2]):
        dr.box("Metal1", xc - 0.08, Y_VSS0 + 0.5, xc + 0.08, Y_MN0 + 0.01)
    dr.box("Metal1", -0.08, Y_MN0 + 1.49, 0.08, Y_T)
    dr.box("GatPoly", fingers[0] - 0.065, Y_CLK - 0.15, fingers[1] + 0.065, Y_MN0 - 0.15)   # the fingers' bar, down to CLK
    contact(dr, 0, Y_CLK, "Metal2")
    w, ng, l = FETS["PAIR"]
    wf = round(w / ng, 3)                                                              # a finger's width
    assert wf <= Y_L1 - Y_PAIR - 0.3, "the pair's fingers reach the DA / DB lines"
    x0 = -(0.15 + 4 * (l + 0.38))
    pcols, pf = dr.mos("nmos", w, ng, x0, Y_PAIR, l=l)
    dr.box("Metal1", pcols[0] - 0.08, Y_T - 0.15, pcols[-1] + 0.08, Y_T + 0.15)        # the T bar
    for k in (0, 2, 4, 6, 8):
        dr.box("Metal1", pcols[k] - 0.08, Y_T, pcols[k] + 0.08, Y_PAIR + 0.01)
    # Every gate bar lies under the pair, where only T's columns pass: INP's two (fingers 0, 1 and 6, 7) just under
    # it, out to their contacts; INN's (fingers 2..5, extended down past them) under those, out to its two contacts.
    pbar(dr, -X_IN - 0.15, pf[1] + l / 2, Y_INP)
    pbar(dr, pf[6] - l / 2, X_IN + 0.15, Y_INP)
    for xf in pf[2:6]:
        dr.box("GatPoly", xf - l / 2, Y_INN, xf + l / 2, Y_PAIR - 0.17)
    pbar(dr, -X_IN - 0.15, X_IN + 0.15, Y_INN)
    dr.hline("Metal3", -X_IN, X_IN, Y_INP, 0.3)                                        # INP across
    # DA (columns 1, 7) and DB (3, 5) on a twisted pair: DA on the upper level left of the axis and the lower one
    # right of it, DB the other way round, each out to its riser at -/+ X_RISE on the upper level; each has one
    # column on each level. DB changes level on Metal3 (the twist's net A), where OA does in the OA / OB crossing,
    # so that neither side carries both bridges.
    twist(dr, X_RISE, X_RISE, Y_L1, Y_LM, Y_L2, X_TD, 0.3)
    for k, y in ((1, Y_L2), (7, Y_L1), (5, Y_L2), (3, Y_L1)):
        dr.box("Metal1", pcols[k] - 0.08, Y_PAIR + wf - 0.01, pcols[k] + 0.08, y)
        dr.via(pcols[k], y, "Metal1", "Metal2")
    return pcols


def twist(dr, x_own, x_other, y1, ym, y2, xt, w=0.2):
    """Two nets crossing the axis as a twisted pair: net A (the left half's) on Metal2 at the lower level y1 from
    -x_own to -xt and at the upper level y2 from +xt to +x_other; net B (the right half's) its mirror image. At the
    axis A changes level on Metal3 (up at -xt, across at ym, up at +xt), B on Metal2."""
    for sign in (-1, 1):
        dr.hline("Metal2", sign * x_own, sign * xt, y1, w)
        dr.hline("Metal2", -sign * xt, -sign * x_other, y2, w)
    dr.via(-xt, y1, "Metal2", "Metal3")
    dr.vline("Metal3", -xt, y1, ym, 0.2)
    dr.hline("Metal3", -xt, xt, ym, 0.2)
    dr.vline("Metal3", xt, ym, y2, 0.2)
    dr.via(xt, y2, "Metal2", "Metal3")
    dr.vline("Metal2", xt, y1, ym, 0.2)
    dr.hline("Metal2", xt, -xt, ym, 0.2)
    dr.vline("Metal2", -xt, ym, y2, 0.2)


def crossing(dr):
    """OA and OB to the other side's gates, a twisted pair (see the header): OA from its column at -X_OA to the
    right half's gate node at +X_G, OB the other way."""
    twist(dr, X_OA, X_G, Y_X1, Y_XM, Y_X2, X_TW)
    for sign in (-1, 1):
        dr.via(sign * X_G, Y_X2, "Metal1", "Metal2")


def build(dr):
    cell, nets = half(dr)
    dr.put(cell, db.DTrans(0, 0))
    dr.put(cell, db.DTrans(db.DTrans.M90, 0, 0))
    core(dr)
    crossing(dr)
    # LQB (left, from MN7's drain) over to the right half's latch inverter, LQ (right) to the left one's.
    set_out, latch_in = nets["set_out"], nets["lq_in"]
    # The two are 1.2 um apart and on two metals, so that LQ and LQB, which swing against each other, couple little.
    for x in (set_out, -latch_in):
        dr.via(x, Y_X_LQB, "Metal2", "Metal3")
    for x in (-set_out, latch_in):
        dr.via(x, Y_X_LQ, "Metal2", "Metal4")
    dr.hline("Metal3", set_out, -latch_in, Y_X_LQB, 0.3)
    dr.hline("Metal4", latch_in, -set_out, Y_X_LQ, 0.3)
    # Supplies: the strips, the NWell, the VSS lines at the edges.
    zr.tie_strip(dr, "ptap1", -X_EDGE, X_EDGE, Y_VSS0)
    zr.tie_strip(dr, "ptap1", -X_EDGE, X_EDGE, Y_VSS1)
    zr.tie_strip(dr, "ntap1", -X_EDGE, X_EDGE, Y_VDD)
    dr.box("NWell", -X_EDGE - 0.24, Y_NW0, X_EDGE + 0.24, Y_DTOP_P + 0.31)
    for sign in (-1, 1):
        for y in (Y_VSS0 + TAP / 2, Y_VSS1 + TAP / 2):
            dr.via(sign * X_VSS, y, "Metal1", "Metal2")
        dr.vline("Metal2", sign * X_VSS, Y_VSS0 + TAP / 2, Y_VSS1 + TAP / 2, 0.3)
    # Ports.
    dr.pin("Metal2", "INP", -X_IN, Y_INP)
    dr.pin("Metal2", "INN", X_IN, Y_INN)
    dr.pin("Metal2", "CLK", 0, Y_CLK)
    dr.pin("Metal2", "Q", nets["q"], Y_DTOP_P - 0.3)
    dr.pin("Metal2", "QB", -nets["q"], Y_DTOP_P - 0.3)
    dr.pin("Metal1", "VDD", 0, Y_VDD + TAP / 2, 0.4)
    dr.pin("Metal1", "VSS", 0, Y_VSS0 + TAP / 2, 0.4)


if __name__ == "__main__":
    pl.write_gds(zr.Replica("slicer"), build, sys.argv)
