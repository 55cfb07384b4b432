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
  calibration FET on (7.37 mA pull-down, 7.95 mA pull-up, schematic; circuits/pod_leg_pd.sp and
  pod_leg_pu.sp). The resistor's width, 9.2 um, is sized for it: rppd 1.2 mA/um (IMRPPD) gives 11 mA, the
  PCell's contact bar about 27 contacts' worth at 0.3 mA (JMAXCNT) 8.1 mA (this binds: 7.95 mA), its
  9.16 um Metal1 head at 1 mA/um (JMAXM1) 9.2 mA.
  Every via level on a leg's path carries 8 mA or more: the DQ head's stack has 2 x 19 vias on each of
  Via1..Via4 (0.4 mA each: 15 mA) and 10 TopVia1 (1.4 mA each: 14 mA); the X head's stack 2 x 19 on Via1
  and Via2 (15 mA); the supply stack 3 x 20 Via4 (24 mA) and 2 x 10 TopVia1 (28 mA). The X sheet (Metal2
  and Metal3, as wide as the FET row, 14 to 15 um: 28 mA or more each) joins the X head to the drains. In
  the FETs each drain column has a finger of Metal2 and Metal3, 0.34 um each (2 mA/um: 1.36 mA in all),
  and each source column a Via1..Via3 stack to the Metal4 plane. At that largest current (each FET's own
  current from the schematic leg, fast corner) a column inside a FET carries two fingers' current: at most
  1.16 mA (the NMOS main FET, 2.32 mA over four 1.32 um fingers), 0.39 mA on each of its three vias (0.4 mA);
  0.67 mA in the NMOS calibration FETs (0.34 mA a 0.80 um finger) on two vias, 0.34 mA each; 0.81 mA in
  the PMOS calibration FETs (0.41 mA a 2.14 um finger) on five, 0.16 mA each. The PCells' own contacts
  carry 0.29 mA each in the NMOS main FET (four to a 1.32 um column), 0.14 to 0.15 mA in the PMOS (four
  to a 1.60 um column, six to a 2.14 um one), and 0.34 mA each in the inner columns of the NMOS
  calibration FETs C1..C3 (two contacts to a 0.80 um column): 12 % over the 0.3 mA of a contact. That is
  the rule's condition (code 15); with the whole VDDQ across a leg at a low code the main FET carries a
  larger share and its columns more (1.46 mA at code 0, fast): design note "driver: the legs' code range
  over supply, temperature and process", which gives those figures, the former sizes' too.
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

# Device sizes, as in circuits/pod_leg_pd.sp and pod_leg_pu.sp: (name, total width um, fingers).
RPPD = dict(w="9.2u", l="4.11u", b="0")
FETS = {
    "pd": [("C3", 6.4, 8), ("C1", 1.6, 2), ("G", 5.28, 4), ("C0", 0.8, 1), ("C2", 3.2, 4)],
    "pu": [("C3", 17.12, 8), ("C1", 4.28, 2), ("G", 9.6, 6), ("C0", 2.14, 1), ("C2", 8.56, 4)],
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
HMAX = 2.14        # the tallest finger (the pull-up calibration unit's)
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


def fet(dr, leg, side, width, fingers, x0, y_top):
    """One FET of a leg, its Activ from x0 and its top (drain side) at y_top. Returns its gate contact (x, y)."""
    wf = round(width / fingers, 3)
    dr.place(dr.pcell("nmos" if side == "pd" else "pmos", w=f"{width:g}u", l="0.13u", ng=str(fingers)), leg, x0, y_top - wf)
    n = rows_in(wf)
    for k in range(fingers + 1):       # columns at 0.15 + 0.51 k: the even ones are sources, the odd ones drains
        xc = x0 + 0.15 + 0.51 * k
        if k % 2:
            dr.vias(leg, xc, y_top - wf / 2, "Metal1", "Metal3", 1, n)
            for metal in ("Metal2", "Metal3"):
                dr.rect(leg, metal, xc - FINGER / 2, y_top - wf / 2, xc + FINGER / 2, y_top + 0.5)
        else:
            dr.vias(leg, xc, y_top - wf / 2, "Metal1", "Metal4", 1, n)
            for metal in ("Metal2", "Metal3"):   # at least the metal's smallest area (Mn.d)
                dr.rect(leg, metal, xc - 0.1, y_top - wf / 2 - 0.38, xc + 0.1, y_top - wf / 2 + 0.38)
    yb, xm = y_top - wf, x0 + (0.51 * fingers + 0.30) / 2
    dr.rect(leg, "GatPoly", x0 + 0.34, yb - 0.70, x0 + 0.51 * fingers - 0.04, yb - 0.14)  # the bar that joins the fingers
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
    widths = [0.51 * ng + 0.30 for _, _, ng in fets]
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


def tie_ring(dr, into, side, x0, x1, inner_xs):
    """The tie ring of a row of legs from x0 to x1 (the ring's outer edges): ptap1 tied to VSS round the NMOS, ntap1
    tied to VDDQ in NWell round the PMOS; the inner strip joined to the source plane at inner_xs (between the legs);
    the Metal4 source plane and the TopMetal1 supply bus over the row. Pull-down coordinates, mirrored for "pu"."""
    f = 1 if side == "pd" else -1

    def box(layer, xa, ya, xb, yb):
        dr.rect(into, layer, xa, f * ya, xb, f * yb)

    def tie(xa, ya, w, h):                   # a tie strip of the kit's ptap1 / ntap1, lower left (xa, ya)
        cell = dr.pcell("ptap1" if side == "pd" else "ntap1", w=f"{w:.3f}u", l=f"{h:.3f}u")
        dr.place(cell, into, xa, ya if f == 1 else -ya - h)
        box("Metal1", xa + 0.14, ya + 0.09, xa + w - 0.14, ya + h - 0.09)

    for x in inner_xs:                       # the inner strip to the plane, between the legs
        dr.vias(into, x, f * (Y_TAP_IN + TAP / 2), "Metal1", "Metal4", 2, 1)
        for metal in ("Metal2", "Metal3"):
            box(metal, x - 0.35, Y_TAP_IN + TAP / 2 - 0.2, x + 0.35, Y_TAP_IN + TAP / 2 + 0.2)
    # The ring: inner and outer strips along the row, joined at both ends.
    tie(x0, Y_TAP_IN, x1 - x0, TAP)
    tie(x0, Y_TAP_OUT, x1 - x0, TAP)
    for xa in (x0, x1 - TAP):
        tie(xa, Y_TAP_OUT + TAP, TAP, Y_TAP_IN - Y_TAP_OUT - TAP)
        box("Metal1", xa + 0.14, Y_TAP_OUT + 0.3, xa + TAP - 0.14, Y_TAP_IN + TAP - 0.3)
    box("Metal4", x0, Y_TAP_OUT, x1, Y_TAP_IN + TAP)
    box("TopMetal1", x0, Y_BUS - BUS_W / 2, x1, Y_BUS + BUS_W / 2)
    if side == "pu":
        box("NWell", x0 - 0.24, Y_TAP_OUT - 0.24, x1 + 0.24, Y_TAP_IN + TAP + 0.24)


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


def build(dr):
    legs = {side: leg_cell(dr, side) for side in ("pd", "pu")}
    span = max(s for _, _, s in legs.values())
    assert span + 1.4 <= PITCH, "the FETs of a leg do not fit the pitch"
    ring_x = 3 * PITCH + PITCH / 2
    for side, (leg, gates, _) in legs.items():
        side_of_array(dr, side, leg, gates, ring_x)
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
