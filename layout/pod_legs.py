"""pod_legs -- layout of the POD driver's leg array (ospod): seven pull-up and seven pull-down 240 ohm legs
on one DQ strap, drawn with the kit's own PCells (rppd, nmos, pmos, ptap1, ntap1, via_stack).

Run from the project's root: $PYTHON_EXE layout/pod_legs.py [OUT.gds] (default build/gds/pod_legs.gds, top cell
pod_legs); $PYTHON_EXE is a Python with the klayout module, and the kit is found under $PDK_ROOT (default /opt/pdk).
Schematic: circuits/pod_legs.sp (the legs are circuits/pod_leg_pu.sp and pod_leg_pd.sp, drawn here).

Floor plan (y up): the DQ strap (TopMetal1) runs along x through the middle; the pull-down legs hang below it
and the pull-up legs, mirrored, above it. Each leg is a column: its resistor's DQ head under the strap, the
resistor, its X head, then the five FETs side by side (the main FET in the middle), their gates' stubs
leading away from the strap to the labels at the block's outer edges. VSS (TopMetal1) runs over the
pull-down FETs and VDDQ over the pull-up FETs. The FETs of a side sit in a ring of ties: ptap1 tied to VSS
round the NMOS, ntap1 tied to VDDQ inside the NWell round the PMOS (the sides of the two rings that face
each other are the isolators that the latch-up guideline for output buffers asks for; SG13G2 Layout
Rules, section 7.2.1). The resistors lie over the p-substrate, which the ptap1 ring ties to VSS.

Currents (SG13G2 Process Specification, section 2.15, 11 years at 105 degC; section 2.8 for rppd):
  The largest leg current is about 8 mA: the fast corner, the whole VDDQ across the leg and every
  calibration FET on (7.1 mA pull-down, 7.8 mA pull-up; circuits/pod_leg_pd.sp and pod_leg_pu.sp). The
  resistor's width, 9.2 um, is already sized for it: rppd 1.2 mA/um (IMRPPD) gives 11 mA, the PCell's
  contact bar about 27 contacts' worth at 0.3 mA (JMAXCNT) 8.1 mA, its 9.16 um Metal1 head at 1 mA/um
  (JMAXM1) 9.2 mA.
  Every via level on a leg's path carries 8 mA or more: the DQ head's stack has 2 x 19 vias on each of
  Via1..Via4 (0.4 mA each: 15 mA) and 10 TopVia1 (1.4 mA each: 14 mA); the X head's stack 2 x 19 on Via1
  and Via2 (15 mA); the supply stack 3 x 20 Via4 (24 mA) and 2 x 10 TopVia1 (28 mA). The X sheet (Metal2
  and Metal3, as wide as the FET row, 14 to 15 um: 28 mA or more each) joins the X head to the drains. In
  the FETs each drain column has a finger of Metal2 and Metal3, 0.34 um each (2 mA/um: 1.36 mA in all),
  and each source column a Via1..Via3 stack to the Metal4 plane; a column carries at most 1.3 mA (the
  NMOS main FET's two fingers, 7.1 mA x 5.8 / 16.0 um / 2), 0.32 mA on each of its four vias. The
  PCells' own contacts carry up to 0.32 mA each there (four to a 1.45 um column of the NMOS main FET),
  slightly above the 0.3 mA of a contact, at that largest current only.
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
extraction agrees (signoff run signoff/pod_legs.toml --only pex, 2026-12-19, the netlist's resistors
summed by hand): 1.873 ohm from the DQ label to leg 0's resistor head, 1.928 / 1.989 / 2.051 ohm one, two
and three pitches out (the common 1.87 ohm is the leg's own stack and head), 0.178 ohm apart.

Ports: DQ on TopMetal2 at the pad end; VDDQ and VSS on TopMetal1; the 70 gates on Metal2 at the ends of
their stubs (PU<k>G, PU<k>C0..3, PD<k>G, PD<k>C0..3), each text on the metal's label purpose (25) over a
pin shape (purpose 2), in the top cell.
"""

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pod_legs.gds"

# Device sizes, as in circuits/pod_leg_pd.sp and pod_leg_pu.sp: (name, total width um, fingers).
RPPD = dict(w="9.2u", l="4.11u", b="0")
FETS = {
    "pd": [("C3", 5.44, 8), ("C1", 1.36, 2), ("G", 5.8, 4), ("C0", 0.68, 1), ("C2", 2.72, 4)],
    "pu": [("C3", 14.08, 8), ("C1", 3.52, 2), ("G", 12.0, 6), ("C0", 1.76, 1), ("C2", 7.04, 4)],
}
ORDER = [0, 1, -1, 2, -2, 3, -3]  # comb slot of legs 0..6: the nearest the middle first

# Geometry (um). y = 0 is the strap's centre line; a pull-down leg is drawn towards -y.
PITCH = 17.0       # leg pitch along the strap
STRAP_W = 5.0      # DQ strap, TopMetal1
BUS_W = 5.0        # VDDQ / VSS, TopMetal1
Y_DQ = -1.4        # centre of a leg's DQ stack (inside the strap)
GAP_DEV = 0.8      # Activ gap between the FETs of a leg
FINGER = 0.34      # drain finger width, Metal2 and Metal3
TAP = 0.78         # tie strip width
GATE_STUB = 0.3    # gate stub width, Metal2
HMAX = 2.0         # the tallest finger (the pull-up main FET's)
# Derived levels, in pull-down orientation (see leg_cell): the X head's stack, the inner tie strip, the FETs' tops,
# the outer tie strip (past the gate bars of the tallest fingers), the gate labels, the supply bus's centre.
Y_X = Y_DQ - 0.5 - 4.39 - 0.28 - 0.5
Y_TAP_IN = Y_X - 0.31 - 0.35 - TAP
Y_FET = Y_TAP_IN - 0.75
Y_TAP_OUT = Y_FET - HMAX - 0.70 - 0.30 - TAP
Y_LABEL = Y_TAP_OUT - 0.6
Y_BUS = (Y_TAP_IN + TAP + Y_TAP_OUT) / 2

LAYERS = dict(Activ=(1, 0), GatPoly=(5, 0), Metal1=(8, 0), Metal2=(10, 0), Metal3=(30, 0), Metal4=(50, 0),
              Metal5=(67, 0), TopMetal1=(126, 0), TopMetal2=(134, 0), NWell=(31, 0))

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("pod_legs")
_pcells = {}


def pcell(name, **params):
    """One variant of a kit PCell (cached)."""
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return _pcells[key]


def place(cell, into, x, y):
    into.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def rect(into, layer, x0, y0, x1, y1):
    into.shapes(ly.layer(*LAYERS[layer])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def snap(v, grid=0.01):
    return round(round(v / grid) * grid, 3)


def vias(into, x, y, bottom, top_, cols=1, rows=1, tcols=1, trows=1):
    """The kit's via_stack, centred at (x, y) on a 10 nm grid (so that its 5 nm edges stay on the 5 nm grid)."""
    x, y = snap(x), snap(y)
    place(pcell("via_stack", b_layer=bottom, t_layer=top_, vn_columns=cols, vn_rows=rows,
                vt1_columns=tcols, vt1_rows=trows, vt2_columns=tcols, vt2_rows=trows), into, x, y)


def rows_in(height):
    """Vias of a column (0.19 um at a 0.41 um pitch, 0.05 um endcaps) along a finger, 0.05 um past each end."""
    return max(1, int((height + 0.22) / 0.41 + 1e-9))


def fet(leg, side, width, fingers, x0, y_top):
    """One FET of a leg, its Activ from x0 and its top (drain side) at y_top. Returns its gate contact (x, y)."""
    wf = round(width / fingers, 3)
    place(pcell("nmos" if side == "pd" else "pmos", w=f"{width:g}u", l="0.13u", ng=str(fingers)), leg, x0, y_top - wf)
    n = rows_in(wf)
    for k in range(fingers + 1):       # columns at 0.15 + 0.51 k: the even ones are sources, the odd ones drains
        xc = x0 + 0.15 + 0.51 * k
        if k % 2:
            vias(leg, xc, y_top - wf / 2, "Metal1", "Metal3", 1, n)
            for metal in ("Metal2", "Metal3"):
                rect(leg, metal, xc - FINGER / 2, y_top - wf / 2, xc + FINGER / 2, y_top + 0.5)
        else:
            vias(leg, xc, y_top - wf / 2, "Metal1", "Metal4", 1, n)
            for metal in ("Metal2", "Metal3"):   # at least the metal's smallest area (Mn.d)
                rect(leg, metal, xc - 0.1, y_top - wf / 2 - 0.38, xc + 0.1, y_top - wf / 2 + 0.38)
    yb, xm = y_top - wf, x0 + (0.51 * fingers + 0.30) / 2
    rect(leg, "GatPoly", x0 + 0.34, yb - 0.70, x0 + 0.51 * fingers - 0.04, yb - 0.14)  # the bar that joins the fingers
    xm = snap(xm)
    vias(leg, xm, yb - 0.48, "GatPoly", "Metal2")
    rect(leg, "Metal1", xm - 0.15, yb - 0.66, xm + 0.15, yb - 0.30)          # M1.d
    return xm, yb - 0.48


def leg_cell(side):
    """One leg in pull-down orientation (the strap towards +y): the cell, its gate contacts and its FET span."""
    leg = ly.create_cell(f"leg_{side}")
    head = Y_DQ - 0.5                        # the DQ head's Metal1 (the PCell's upper head)
    yr = head - 4.39
    place(pcell("rppd", **RPPD), leg, -4.6, yr)
    rect(leg, "Metal1", -4.58, head - 0.15, 4.58, Y_DQ + 0.31)
    vias(leg, 0, Y_DQ, "Metal1", "TopMetal1", 19, 2, 10, 1)
    x_head = yr - 0.28                       # the X head's Metal1
    rect(leg, "Metal1", -4.58, Y_X - 0.31, 4.58, x_head + 0.15)
    vias(leg, 0, Y_X, "Metal1", "Metal3", 19, 2)
    fets = FETS[side]
    widths = [0.51 * ng + 0.30 for _, _, ng in fets]
    span = sum(widths) + GAP_DEV * (len(fets) - 1)
    x, gates = snap(-span / 2), {}
    for (name, width, ng), w in zip(fets, widths):
        gates[name] = fet(leg, side, width, ng, x, Y_FET)
        x += w + GAP_DEV
    for metal in ("Metal2", "Metal3"):        # the X sheet, over the inner tie strip
        rect(leg, metal, -span / 2, Y_FET + 0.5, span / 2, Y_X + 0.31)
    return leg, gates, span


def label(into, layer, text, x, y, size):
    """A port: text on the metal's label purpose (25) over a pin shape (purpose 2)."""
    number = LAYERS[layer][0]
    into.shapes(ly.layer(number, 2)).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    into.shapes(ly.layer(number, 25)).insert(db.DText(text, db.DTrans(x, y)))


def side_of_array(side, leg, gates, ring_x):
    """The seven legs of a side on the comb, their gate stubs and labels, the tie ring, the source plane and
    the supply bus. Drawn in pull-down coordinates; the pull-up side is the mirror image (y to -y)."""
    f = 1 if side == "pd" else -1
    net = "VSS" if side == "pd" else "VDDQ"

    def box(layer, x0, y0, x1, y1):
        rect(top, layer, x0, f * y0, x1, f * y1)

    def tie(x0, y0, w, h):                   # a tie strip of the kit's ptap1 / ntap1, lower left (x0, y0)
        cell = pcell("ptap1" if side == "pd" else "ntap1", w=f"{w:.3f}u", l=f"{h:.3f}u")
        place(cell, top, x0, y0 if f == 1 else -y0 - h)
        box("Metal1", x0 + 0.14, y0 + 0.09, x0 + w - 0.14, y0 + h - 0.09)

    for k, slot in enumerate(ORDER):
        xk = slot * PITCH
        top.insert(db.DCellInstArray(leg.cell_index(), db.DTrans(xk, 0) if f == 1 else db.DTrans(db.DTrans.M0, xk, 0)))
        for name, (xg, yg) in gates.items():
            box("Metal2", xk + xg - GATE_STUB / 2, yg, xk + xg + GATE_STUB / 2, Y_LABEL - 0.3)
            label(top, "Metal2", f"{side.upper()}{k}{name}", xk + xg, f * (Y_LABEL - 0.15), GATE_STUB)
        xs = sorted(xk + xg for xg, _ in gates.values())
        for x in [snap((a + b) / 2) for a, b in zip(xs, xs[1:])]:   # the outer strip to the plane, between stubs
            vias(top, x, f * (Y_TAP_OUT + TAP / 2), "Metal1", "Metal4")
            for metal in ("Metal2", "Metal3"):
                box(metal, x - 0.2, Y_TAP_OUT + TAP / 2 - 0.2, x + 0.2, Y_TAP_OUT + TAP / 2 + 0.2)
        vias(top, xk, f * Y_BUS, "Metal4", "TopMetal1", 20, 3, 10, 2)  # the plane to the bus
    for slot in range(-3, 4 + 1):            # the inner strip to the plane, between the legs
        x = (slot - 0.5) * PITCH
        vias(top, x, f * (Y_TAP_IN + TAP / 2), "Metal1", "Metal4", 2, 1)
        for metal in ("Metal2", "Metal3"):
            box(metal, x - 0.35, Y_TAP_IN + TAP / 2 - 0.2, x + 0.35, Y_TAP_IN + TAP / 2 + 0.2)
    # The ring: inner and outer strips along the row, joined at both ends.
    tie(-ring_x - TAP, Y_TAP_IN, 2 * (ring_x + TAP), TAP)
    tie(-ring_x - TAP, Y_TAP_OUT, 2 * (ring_x + TAP), TAP)
    for x0 in (-ring_x - TAP, ring_x):
        tie(x0, Y_TAP_OUT + TAP, TAP, Y_TAP_IN - Y_TAP_OUT - TAP)
        box("Metal1", x0 + 0.14, Y_TAP_OUT + 0.3, x0 + TAP - 0.14, Y_TAP_IN + TAP - 0.3)
    box("Metal4", -ring_x - TAP, Y_TAP_OUT, ring_x + TAP, Y_TAP_IN + TAP)
    box("TopMetal1", -ring_x - TAP, Y_BUS - BUS_W / 2, ring_x + TAP, Y_BUS + BUS_W / 2)
    label(top, "TopMetal1", net, 0, f * Y_BUS, 2.0)
    if side == "pu":
        box("NWell", -ring_x - TAP - 0.24, Y_TAP_OUT - 0.24, ring_x + TAP + 0.24, Y_TAP_IN + TAP + 0.24)


def build():
    legs = {side: leg_cell(side) for side in ("pd", "pu")}
    span = max(s for _, _, s in legs.values())
    assert span + 1.4 <= PITCH, "the FETs of a leg do not fit the pitch"
    ring_x = 3 * PITCH + PITCH / 2
    for side, (leg, gates, _) in legs.items():
        side_of_array(side, leg, gates, ring_x)
    rect(top, "TopMetal1", -ring_x - TAP, -STRAP_W / 2, ring_x + TAP, STRAP_W / 2)
    vias(top, 0, 0, "TopMetal1", "TopMetal2", 1, 1, 4, 2)      # the pad end: 2 x 4 TopVia2
    label(top, "TopMetal2", "DQ", 0, 0, 2.0)


build()
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"wrote {OUT}")
