"""pod_legs -- layout of the POD driver's leg array (ospod): seven pull-up and seven pull-down 240 ohm legs
on one DQ strap, drawn with the kit's own PCells (rppd, nmos, pmos, ptap1, ntap1, via_stack).

Run from the project's root: $PYTHON_EXE layout/pod_legs.py [OUT.gds] (default build/gds/pod_legs.gds, top cell
pod_legs); $PYTHON_EXE is a Python with the klayout module, and the kit is found under $PDK_ROOT (default /opt/pdk).
Schematic: circuits/pod_legs.sp (the legs are circuits/pod_leg_pu.sp and pod_leg_pd.sp, drawn here).

Floor plan (y up): the DQ strap (TopMetal1) runs along x through the middle; the pull-down legs hang below it
and the pull-up legs, mirrored, above it. Each leg is a column: its resistor's DQ head under the strap, the
resistor, its X head, then the five FETs side by side (the main FET in the middle), their gates' stubs
leading away from the strap to the labels at the block's outer edges. VSS (TopMetal1) runs over the
pull-down FETs and VDDQ over the pull-up FETs. Each side's FETs sit in two rings (SG13G2 Layout Rules, section
7.2.1, items 3 to 5: a guard ring round each output buffer, and double rings, an N-well isolator and a P+
isolator, between the NMOS and the PMOS buffers and between the buffers and the internal circuits, here the
pre-driver beyond the gate labels): the NMOS in a guard ring of ptap1 tied to VSS, and round it an N-well
isolator (ntap1 in its own NWell, tied to VDDQ); the PMOS in a guard ring of ntap1 tied to VDDQ inside their
NWell, and round it a P+ isolator (ptap1 tied to VSS). Between the two sides lie, from the NMOS: its P+ guard
ring, the N-well isolator, the resistors and the strap, the P+ isolator, the PMOS's N+ guard ring (the order
of the rule's figure 7.3); towards the pre-driver each side has its own two rings. An isolator strip lies
ISO_GAP (0.74 um) from its guard ring (the ntap1's nBuLay 0.50 um from the P+ Activ, NBL.f). Each isolator is
fed at both ends of the array by a Metal5 riser across the array to the other side's bus (the N-well isolator's
at |x| = 61.41 um up to VDDQ, the P+ isolator's at 62.61 um down to VSS). The resistors lie over the
p-substrate between the rings; at both ends of each resistor row, one pitch past the last leg, a dummy rppd of
the legs' size (every terminal on VSS, through the P+ isolator's riser), so that the end legs' resistors see
the same neighbours as the inner ones.

FETs: the PMOS are the kit's multi-finger PCells (two fingers share each inner column). The NMOS fingers are
drawn apart (SPLIT): one single-finger PCell a finger at a 1.02 um pitch, each finger with its own source and
drain column, so that no column carries two fingers' current; their calibration FETs use a 1.5 um finger
(4 contacts) instead of the former 0.8 um unit (2 contacts; see Currents), C1 one finger, C2 two, C3 four,
C0 one 0.8 um finger; the main FET four 1.30 um fingers. The pull-down leg's FET row is as wide as before
(14.39 um), its fingers 12 instead of 19.

Currents (SG13G2 Process Specification, section 2.15, 11 years at 105 degC; section 2.8 for rppd), at the
rule's condition: the fast corner with the whole VDDQ (1.26 V) across the leg, each FET at the code where its
own current is largest (the main FETs at code 0, a calibration FET when it is on with the fewest others);
schematic leg (circuits/pod_leg_pd.sp and pod_leg_pu.sp, a scratch DC sweep of codes 0..15, 2026-12-21; the
drawn leg's are a few per cent lower):
  NMOS (fingers apart: a column carries one finger): main FET 2.87 mA at code 0, 0.72 mA a 1.30 um finger: 0.24
  mA on each of its column's three contacts (0.3 mA), 0.24 mA on each of three vias (0.4 mA), 0.72 mA in the
  drain finger's Metal2 and Metal3 (0.34 um each, 2 mA/um: 1.36 mA). C0 0.42 mA (code 1) on one 0.8 um finger:
  0.21 mA a contact (two), 0.21 mA a via (two). C1 0.82 mA (code 2), C2 0.80 mA a finger (code 4), C3 0.76 mA a
  finger (code 8), on 1.5 um fingers: at most 0.21 mA a contact (four), 0.21 mA a via (four). (With shared
  columns, as drawn before, 4 x 1.32 um and 8 x 0.8 um: 0.29 mA a contact in the main FET at code 15 and 0.36
  at code 0, 0.49 mA a via at code 0 and 1.46 mA in a drain finger; 0.34 mA a contact in C1..C3 at code 15 and
  up to 0.42 at their own worst codes.) The main FET's fingers are 1.30 um (three contacts, which the split
  columns allow) instead of 1.32 um (four): the split fingers' extra contacts took 1 to 3 ohm out of the drawn
  leg, and the 1.5 % narrower main FET puts the drawn leg's code range back where it was (design note
  "pod_legs: the leg array's layout repairs").
  PMOS (shared columns: an inner column carries two fingers): main FET 2.79 mA at code 0, 0.93 mA an inner
  1.6 um column: 0.23 mA a contact (four), 0.23 mA a via (four), 0.93 mA in a drain finger (1.36 mA). C1 1.19
  mA (code 2) in its one drain column of two 2.14 um fingers: 0.20 mA a contact (six), 0.24 mA a via (five),
  1.19 mA in the drain finger (1.36 mA, the least margin: 13 %); C2 and C3 at most 1.13 mA a column; C0 0.61 mA.
  The resistor: at most 7.95 mA (the pull-up leg at code 15; the pull-down's 7.32 mA): rppd 9.2 um wide at 1.2
  mA/um (IMRPPD) 11 mA; each head's contact bar, 27 contacts at 0.3 mA (JMAXCNT), 8.1 mA: 0.294 mA a contact,
  2 % under the rating; its 9.16 um Metal1 head at 1 mA/um (JMAXM1) 9.2 mA.
  Every via level on a leg's path carries 8 mA or more: the DQ head's stack has 2 x 19 vias on each of
  Via1..Via4 (0.4 mA each: 15 mA) and 10 TopVia1 (1.4 mA each: 14 mA); the X head's stack 2 x 19 on Via1
  and Via2 (15 mA); the supply stack 3 x 20 Via4 (24 mA) and 2 x 10 TopVia1 (28 mA). The X sheet (Metal2
  and Metal3, as wide as the FET row, 14 to 15 um: 28 mA or more each) joins the X head to the drains; each
  source column has a Via1..Via3 stack to the Metal4 plane. The rings carry no DC.
  The DQ strap: at most the seven legs of one side drive DQ at once, 7 x 8 = 56 mA at the pad end. The pad
  end is the strap's middle; the legs join it three to either side of the middle leg, so a half of the
  strap carries at most 24 mA. TopMetal1 5.0 um wide (JMAXM6 15 mA/um): 75 mA everywhere, the whole 56 mA
  with room in either half. The pad end is a TopMetal2 landing (labelled DQ) on 2 x 4 TopVia2 (10 mA
  each: 80 mA). VDDQ and VSS: each carries at most the seven legs of its side, 56 mA, also on TopMetal1
  5.0 um wide (75 mA), labelled at their middle; fed from the middle or from one end, 56 mA stays in the
  rating. Inside a side the sources meet on a Metal4 plane (2 mA/um, several um wide at every leg).

Placement: the legs of a side sit on a comb of pitch PITCH symmetric about the pad end. Leg 0 lies at the
middle, legs 1 and 2 one pitch to either side, 3 and 4 two, 5 and 6 three: the legs that the logic enables
first (six for writes, four for ODT at reset: legs 0..5 and 0..3) lie as near the middle as their count
allows. Each leg's strap resistance to the pad end is the TopMetal1 between its stack and the middle,
RSTM1 x d / 5.0 um (section 2.13: 18 mohm/sq, at most 21): 0 for leg 0, about 0.06 ohm at one pitch,
0.12 at two and 0.18 at three (0.21 at the highest sheet resistance). That difference, under 0.1 % of a
240 ohm leg, is what is left; a pull-up leg and the pull-down leg of the same number see the same. The
extraction of the drawing before the repairs agreed (signoff run signoff/pod_legs.toml --only pex, 2026-12-19,
the netlist's resistors summed by hand): 1.873 ohm from the DQ label to leg 0's resistor head, 1.928 / 1.989 /
2.051 ohm one, two and three pitches out; the strap and the resistor heads did not move in the repairs.

Ports: DQ on TopMetal2 at the pad end; VDDQ and VSS on TopMetal1; the 70 gates on Metal2 at the ends of
their stubs (PU<k>G, PU<k>C0..3, PD<k>G, PD<k>C0..3), each text on the metal's label purpose (25) over a
pin shape (purpose 2), in the top cell: the labels at y = -/+16.75 um (pull-down / pull-up), the gate of a
leg's FET at x = (the leg's slot) x 17 um plus C3 -5.26, C1 -2.12, G +1.01, C0 +4.16, C2 +6.28 um (pull-down)
and C3 -5.51, C1 -1.86, G +1.28, C0 +4.16, C2 +6.54 um (pull-up).
"""

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

# Device sizes, as in circuits/pod_leg_pd.sp and pod_leg_pu.sp: (name, total width um, fingers). The NMOS fingers
# are drawn apart (each its own source and drain, SPLIT), the PMOS fingers share their columns (see the header).
RPPD = dict(w="9.2u", l="4.11u", b="0")
FETS = {
    "pd": [("C3", 6.0, 4), ("C1", 1.5, 1), ("G", 5.2, 4), ("C0", 0.8, 1), ("C2", 3.0, 2)],
    "pu": [("C3", 17.12, 8), ("C1", 4.28, 2), ("G", 9.6, 6), ("C0", 2.14, 1), ("C2", 8.56, 4)],
}
SPLIT = {"pd": True, "pu": False}
ORDER = [0, 1, -1, 2, -2, 3, -3]  # comb slot of legs 0..6: the nearest the middle first
DUMMY_SLOTS = (-4, 4)             # the dummy resistors at both ends of each resistor row, one pitch past the last leg

# Geometry (um). y = 0 is the strap's centre line; a pull-down leg is drawn towards -y.
PITCH = 17.0       # leg pitch along the strap
STRAP_W = 5.0      # DQ strap, TopMetal1
BUS_W = 5.0        # VDDQ / VSS, TopMetal1
Y_DQ = -1.4        # centre of a leg's DQ stack (inside the strap)
GAP_DEV = 0.8      # Activ gap between the FETs of a leg
FINGER = 0.34      # drain finger width, Metal2 and Metal3
TAP = 0.78         # tie strip width
GATE_STUB = 0.3    # gate stub width, Metal2
HMAX = 2.14        # the tallest finger (the pull-up calibration unit's)
SPLIT_PITCH = 1.02 # finger pitch of a FET whose fingers are drawn apart: 0.81 um of Activ a finger and Act.b's 0.21
ISO_GAP = 0.74     # an isolator strip's Activ from the guard ring's: the ntap1's nBuLay (0.24 past its Activ) 0.50
                   # from the P+ Activ (NBL.f), and so the NWell 0.50 from it (NW.f: 0.24)
# Derived levels, in pull-down orientation (see leg_cell): the X head's stack, the inner isolator strip (between the X
# head's Metal1 and the guard ring, M1.e's 0.22 from the head), the inner tie strip, the FETs' tops, the outer tie
# strip (past the gate bars of the tallest fingers), the outer isolator strip, the gate labels, the supply bus's centre.
Y_X = Y_DQ - 0.5 - 4.39 - 0.28 - 0.5
Y_ISO_IN = Y_X - 0.31 - 0.22 + 0.09 - TAP
Y_TAP_IN = Y_ISO_IN - ISO_GAP - TAP
Y_FET = Y_TAP_IN - 0.75
Y_TAP_OUT = Y_FET - HMAX - 0.70 - 0.30 - TAP
Y_ISO_OUT = Y_TAP_OUT - ISO_GAP - TAP
Y_LABEL = Y_ISO_OUT - 0.6
Y_BUS = (Y_TAP_IN + TAP + Y_TAP_OUT) / 2

LAYERS = dict(Activ=(1, 0), GatPoly=(5, 0), Metal1=(8, 0), Metal2=(10, 0), Metal3=(30, 0), Metal4=(50, 0),
              Metal5=(67, 0), TopMetal1=(126, 0), TopMetal2=(134, 0), NWell=(31, 0))


class Drawing:
    """A layout on a 1 nm database unit with its top cell, and the kit PCell variants placed in it (each made once).
    Every drawing function below takes one, so that another script (layout/zq_replica.py) can draw the same leg
    into its own layout."""

    def __init__(self, top_name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(top_name)
        self._pcells = {}

    def pcell(self, name, **params):
        """One variant of a kit PCell (cached)."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            self._pcells[key] = self.ly.create_cell(name, "SG13_dev", params)
        return self._pcells[key]

    def place(self, cell, into, x, y):
        into.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def rect(self, into, layer, x0, y0, x1, y1):
        into.shapes(self.ly.layer(*LAYERS[layer])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def vias(self, into, x, y, bottom, top_, cols=1, rows=1, tcols=1, trows=1):
        """The kit's via_stack, centred at (x, y) on a 10 nm grid (so that its 5 nm edges stay on the 5 nm grid)."""
        x, y = snap(x), snap(y)
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top_, vn_columns=cols, vn_rows=rows,
                              vt1_columns=tcols, vt1_rows=trows, vt2_columns=tcols, vt2_rows=trows), into, x, y)

    def label(self, into, layer, text, x, y, size):
        """A port: text on the metal's label purpose (25) over a pin shape (purpose 2)."""
        number = LAYERS[layer][0]
        into.shapes(self.ly.layer(number, 2)).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        into.shapes(self.ly.layer(number, 25)).insert(db.DText(text, db.DTrans(x, y)))


def snap(v, grid=0.01):
    return round(round(v / grid) * grid, 3)


def rows_in(height):
    """Vias of a column (0.19 um at a 0.41 um pitch, 0.05 um endcaps) along a finger, 0.05 um past each end."""
    return max(1, int((height + 0.22) / 0.41 + 1e-9))


def fet_width(side, fingers):
    """The Activ width of a FET of the side: fingers drawn apart (SPLIT) or sharing their columns."""
    return SPLIT_PITCH * fingers - 0.21 if SPLIT[side] else 0.51 * fingers + 0.30


def fet(dr, leg, side, width, fingers, x0, y_top):
    """One FET of a leg, its Activ from x0 and its top (drain side) at y_top. Returns its gate contact (x, y).
    Shared columns (SPLIT false): the kit's multi-finger PCell, columns at 0.15 + 0.51 k, the even ones sources.
    Fingers apart (SPLIT true): one single-finger PCell a finger at SPLIT_PITCH, each with its own source column
    (0.15 um into it) and drain column (0.66 um), so that a column carries one finger's current."""
    wf = round(width / fingers, 3)
    kind = "nmos" if side == "pd" else "pmos"
    if SPLIT[side]:
        cell = dr.pcell(kind, w=f"{wf:g}u", l="0.13u", ng="1")
        for j in range(fingers):
            dr.place(cell, leg, x0 + SPLIT_PITCH * j, y_top - wf)
        columns = [(x0 + SPLIT_PITCH * j + dx, drain) for j in range(fingers) for dx, drain in ((0.15, False), (0.66, True))]
        last_gate = x0 + SPLIT_PITCH * (fingers - 1) + 0.47
    else:
        dr.place(dr.pcell(kind, w=f"{width:g}u", l="0.13u", ng=str(fingers)), leg, x0, y_top - wf)
        columns = [(x0 + 0.15 + 0.51 * k, bool(k % 2)) for k in range(fingers + 1)]
        last_gate = x0 + 0.51 * fingers - 0.04
    n = rows_in(wf)
    for xc, drain in columns:
        if drain:
            dr.vias(leg, xc, y_top - wf / 2, "Metal1", "Metal3", 1, n)
            for metal in ("Metal2", "Metal3"):
                dr.rect(leg, metal, xc - FINGER / 2, y_top - wf / 2, xc + FINGER / 2, y_top + 0.5)
        else:
            dr.vias(leg, xc, y_top - wf / 2, "Metal1", "Metal4", 1, n)
            for metal in ("Metal2", "Metal3"):   # at least the metal's smallest area (Mn.d)
                dr.rect(leg, metal, xc - 0.1, y_top - wf / 2 - 0.38, xc + 0.1, y_top - wf / 2 + 0.38)
    yb, xm = y_top - wf, x0 + fet_width(side, fingers) / 2
    dr.rect(leg, "GatPoly", x0 + 0.34, yb - 0.70, last_gate, yb - 0.14)  # the bar that joins the fingers
    xm = snap(xm)
    dr.vias(leg, xm, yb - 0.48, "GatPoly", "Metal2")
    dr.rect(leg, "Metal1", xm - 0.15, yb - 0.66, xm + 0.15, yb - 0.30)          # M1.d
    return xm, yb - 0.48


def leg_cell(dr, side):
    """One leg in pull-down orientation (the strap towards +y): the cell, its gate contacts and its FET span."""
    leg = dr.ly.create_cell(f"leg_{side}")
    head = Y_DQ - 0.5                        # the DQ head's Metal1 (the PCell's upper head)
    yr = head - 4.39
    dr.place(dr.pcell("rppd", **RPPD), leg, -4.6, yr)
    dr.rect(leg, "Metal1", -4.58, head - 0.15, 4.58, Y_DQ + 0.31)
    dr.vias(leg, 0, Y_DQ, "Metal1", "TopMetal1", 19, 2, 10, 1)
    x_head = yr - 0.28                       # the X head's Metal1
    dr.rect(leg, "Metal1", -4.58, Y_X - 0.31, 4.58, x_head + 0.15)
    dr.vias(leg, 0, Y_X, "Metal1", "Metal3", 19, 2)
    fets = FETS[side]
    widths = [fet_width(side, ng) for _, _, ng in fets]
    span = sum(widths) + GAP_DEV * (len(fets) - 1)
    x, gates = snap(-span / 2), {}
    for (name, width, ng), w in zip(fets, widths):
        gates[name] = fet(dr, leg, side, width, ng, x, Y_FET)
        x += w + GAP_DEV
    for metal in ("Metal2", "Metal3"):        # the X sheet, over the inner tie strip
        dr.rect(leg, metal, -span / 2, Y_FET + 0.5, span / 2, Y_X + 0.31)
    return leg, gates, span


def place_leg(dr, into, side, leg, xk):
    """A leg cell at xk on the strap's centre line: as drawn for a pull-down leg, mirrored (y to -y) for a pull-up."""
    into.insert(db.DCellInstArray(leg.cell_index(), db.DTrans(xk, 0) if side == "pd" else db.DTrans(db.DTrans.M0, xk, 0)))


def leg_supply(dr, into, side, xk, gates):
    """A leg's source plane joined to its side's ring and bus: the outer tie strip to the plane between the gate
    stubs, and the plane to the TopMetal1 supply bus (in pull-down coordinates; mirrored for the pull-up side)."""
    f = 1 if side == "pd" else -1
    xs = sorted(xk + xg for xg, _ in gates.values())
    for x in [snap((a + b) / 2) for a, b in zip(xs, xs[1:])]:   # the outer strip to the plane, between stubs
        dr.vias(into, x, f * (Y_TAP_OUT + TAP / 2), "Metal1", "Metal4")
        for metal in ("Metal2", "Metal3"):
            dr.rect(into, metal, x - 0.2, f * (Y_TAP_OUT + TAP / 2 - 0.2), x + 0.2, f * (Y_TAP_OUT + TAP / 2 + 0.2))
    dr.vias(into, xk, f * Y_BUS, "Metal4", "TopMetal1", 20, 3, 10, 2)  # the plane to the bus


def tie_frame(dr, into, kind, f, x0, x1, y_in, y_out):
    """A ring of the kit's tie strips (kind ptap1 or ntap1) from x0 to x1 (its outer edges): strips along the row with
    their lower edges at y_in and y_out, joined at both ends by columns, Metal1 over every contact (pull-down
    coordinates, mirrored y to -y when f is -1)."""

    def box(layer, xa, ya, xb, yb):
        dr.rect(into, layer, xa, f * ya, xb, f * yb)

    def tie(xa, ya, w, h):                   # a tie strip, lower left (xa, ya)
        cell = dr.pcell(kind, w=f"{w:.3f}u", l=f"{h:.3f}u")
        dr.place(cell, into, xa, ya if f == 1 else -ya - h)
        box("Metal1", xa + 0.14, ya + 0.09, xa + w - 0.14, ya + h - 0.09)

    tie(x0, y_in, x1 - x0, TAP)
    tie(x0, y_out, x1 - x0, TAP)
    for xa in (x0, x1 - TAP):
        tie(xa, y_out + TAP, TAP, y_in - y_out - TAP)
        box("Metal1", xa + 0.14, y_out + 0.3, xa + TAP - 0.14, y_in + TAP - 0.3)


def tie_ring(dr, into, side, x0, x1, inner_xs):
    """The guard ring of a row of legs from x0 to x1 (the ring's outer edges): ptap1 tied to VSS round the NMOS, ntap1
    tied to VDDQ in NWell round the PMOS; the inner strip joined to the source plane at inner_xs (between the legs);
    the Metal4 source plane and the TopMetal1 supply bus over the row. Pull-down coordinates, mirrored for "pu"."""
    f = 1 if side == "pd" else -1

    def box(layer, xa, ya, xb, yb):
        dr.rect(into, layer, xa, f * ya, xb, f * yb)

    for x in inner_xs:                       # the inner strip to the plane, between the legs
        dr.vias(into, x, f * (Y_TAP_IN + TAP / 2), "Metal1", "Metal4", 2, 1)
        for metal in ("Metal2", "Metal3"):
            box(metal, x - 0.35, Y_TAP_IN + TAP / 2 - 0.2, x + 0.35, Y_TAP_IN + TAP / 2 + 0.2)
    tie_frame(dr, into, "ptap1" if side == "pd" else "ntap1", f, x0, x1, Y_TAP_IN, Y_TAP_OUT)
    box("Metal4", x0, Y_TAP_OUT, x1, Y_TAP_IN + TAP)
    box("TopMetal1", x0, Y_BUS - BUS_W / 2, x1, Y_BUS + BUS_W / 2)
    if side == "pu":
        box("NWell", x0 - 0.24, Y_TAP_OUT - 0.24, x1 + 0.24, Y_TAP_IN + TAP + 0.24)


def iso_ring(dr, into, side, x0, x1):
    """The isolator ring round a side's guard ring, from x0 to x1 (its outer edges), ISO_GAP from it: an N-well
    isolator (ntap1 in NWell, tied to VDDQ) round the NMOS side, a P+ isolator (ptap1, tied to VSS) round the PMOS
    side, so that each output buffer has a double ring (SG13G2 Layout Rules, section 7.2.1, items 4 and 5). Each end
    column carries a Metal1-Metal5 stack at its three levels, under that end's riser (risers). Pull-down coordinates."""
    f = 1 if side == "pd" else -1
    tie_frame(dr, into, "ntap1" if side == "pd" else "ptap1", f, x0, x1, Y_ISO_IN, Y_ISO_OUT)
    for xc in (x0 + TAP / 2, x1 - TAP / 2):
        for y in (Y_ISO_IN + TAP / 2, (Y_ISO_IN + Y_ISO_OUT + TAP) / 2, Y_ISO_OUT + TAP / 2):
            dr.vias(into, xc, f * y, "Metal1", "Metal5", 1, 3)


def side_of_array(dr, side, leg, gates, ring_x):
    """The seven legs of a side on the comb, their gate stubs and labels, the tie ring, the source plane and
    the supply bus. Drawn in pull-down coordinates; the pull-up side is the mirror image (y to -y)."""
    f = 1 if side == "pd" else -1
    top = dr.top
    for k, slot in enumerate(ORDER):
        xk = slot * PITCH
        place_leg(dr, top, side, leg, xk)
        for name, (xg, yg) in gates.items():
            dr.rect(top, "Metal2", xk + xg - GATE_STUB / 2, f * yg, xk + xg + GATE_STUB / 2, f * (Y_LABEL - 0.3))
            dr.label(top, "Metal2", f"{side.upper()}{k}{name}", xk + xg, f * (Y_LABEL - 0.15), GATE_STUB)
        leg_supply(dr, top, side, xk, gates)
    tie_ring(dr, top, side, -ring_x - TAP, ring_x + TAP, [(slot - 0.5) * PITCH for slot in range(-3, 4 + 1)])
    dr.label(top, "TopMetal1", "VSS" if side == "pd" else "VDDQ", 0, f * Y_BUS, 2.0)


RISER_W = 0.8      # a riser's Metal5 width


def risers(dr, into, x_nw, x_p):
    """Each isolator ring's supply: at both ends of the array a Metal5 riser from the ring's end column across the
    array to the other side's TopMetal1 bus (the N-well isolator's at |x| = x_nw up to the VDDQ bus, the P+
    isolator's at |x| = x_p down to the VSS bus), on one TopVia1 column; the buses reach out to them."""
    for s in (-1, 1):
        for x, y_from, y_to in ((s * x_nw, Y_ISO_OUT + TAP / 2, -Y_BUS), (s * x_p, -(Y_ISO_OUT + TAP / 2), Y_BUS)):
            dr.rect(into, "Metal5", x - RISER_W / 2, y_from, x + RISER_W / 2, y_to)
            dr.vias(into, x, y_to, "Metal5", "TopMetal1", 1, 1, 1, 3)


def dummies(dr, into, side, x_p):
    """The dummy resistors at both ends of the side's resistor row (DUMMY_SLOTS): the legs' rppd at the legs' level
    and pitch, both heads tied to VSS (a Metal1-Metal5 stack on each head, a Metal5 jog to the P+ isolator's riser at
    |x| = x_p), the body on the substrate like the legs'. Pull-down coordinates, mirrored for "pu"."""
    f = 1 if side == "pd" else -1
    head = Y_DQ - 0.5
    yr = head - 4.39
    for slot in DUMMY_SLOTS:
        xd, s = slot * PITCH, 1 if slot > 0 else -1
        # (the PCell's shapes are symmetric in y about the body's middle, so the pull-up side's needs no mirror)
        dr.place(dr.pcell("rppd", **RPPD), into, xd - 4.6, yr if f == 1 else -yr - 4.11)
        xs = xd - s * 3.7                    # the stacks on the heads' inner ends
        for y in (yr - 0.28, yr + 4.11 + 0.28):
            dr.vias(into, xs, f * y, "Metal1", "Metal5", 2, 1)
            for metal in ("Metal2", "Metal3", "Metal4"):   # at least the metal's smallest area (Mn.d)
                dr.rect(into, metal, xs - 0.35, f * y - 0.15, xs + 0.35, f * y + 0.15)
            dr.rect(into, "Metal5", min(xs, s * x_p), f * y - 0.3, max(xs, s * x_p), f * y + 0.3)


def build(dr):
    legs = {side: leg_cell(dr, side) for side in ("pd", "pu")}
    span = max(s for _, _, s in legs.values())
    assert span + 1.4 <= PITCH, "the FETs of a leg do not fit the pitch"
    ring_x = 3 * PITCH + PITCH / 2
    for side, (leg, gates, _) in legs.items():
        side_of_array(dr, side, leg, gates, ring_x)
    # The isolators: the N-well ring ISO_GAP outside the NMOS guard ring, the P+ ring 1.2 um further out (so that
    # the two rings' end columns, and their risers, lie apart in x: Metal5 0.4 um apart).
    x_ring = ring_x + TAP
    x_nw0, x_p0 = x_ring + ISO_GAP, x_ring + ISO_GAP + 1.2
    iso_ring(dr, dr.top, "pd", -x_nw0 - TAP, x_nw0 + TAP)
    iso_ring(dr, dr.top, "pu", -x_p0 - TAP, x_p0 + TAP)
    x_nw, x_p = x_nw0 + TAP / 2, x_p0 + TAP / 2
    risers(dr, dr.top, x_nw, x_p)
    for side, f in (("pd", 1), ("pu", -1)):
        dummies(dr, dr.top, side, x_p)
        reach = (x_p if side == "pd" else x_nw) + 0.7   # the side's bus out to the other side's riser
        dr.rect(dr.top, "TopMetal1", -reach, f * (Y_BUS - BUS_W / 2), reach, f * (Y_BUS + BUS_W / 2))
    dr.rect(dr.top, "TopMetal1", -ring_x - TAP, -STRAP_W / 2, ring_x + TAP, STRAP_W / 2)
    dr.vias(dr.top, 0, 0, "TopMetal1", "TopMetal2", 1, 1, 4, 2)      # the pad end: 2 x 4 TopVia2
    dr.label(dr.top, "TopMetal2", "DQ", 0, 0, 2.0)


def write_gds(drawing, build_fn, argv):
    """Draw with build_fn into drawing and write its GDS to argv[1] (default build/gds/TOP.gds)."""
    out = argv[1] if len(argv) > 1 else f"build/gds/{drawing.top.name}.gds"
    build_fn(drawing)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    drawing.ly.write(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    write_gds(Drawing("pod_legs"), build, sys.argv)
