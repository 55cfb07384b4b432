"""pad_esd -- layout of the DQ (and ZQ) bond pad with its ESD protection (ospod): the kit's bondpad PCell, the kit's
2 kV ESD diodes (esd PCell, diodevdd_2kv and diodevss_2kv), the strap to the core side where the driver's strap
lands, and the secondary protection of the receivers' branch (an rppd in series and a small dantenna / dpantenna
pair), drawn with the kit's own PCells (bondpad, esd, rppd, dantenna, dpantenna, ptap1, ntap1, via_stack).

Run from the project's root: $PYTHON_EXE layout/pad_esd.py [OUT.gds] (default build/gds/pad_esd.gds, top cell
pad_esd). Schematic: circuits/pad_esd.sp. Extraction (sign-off's Magic path does not take the kit's ESD devices):
layout/pad_esd_extract.py, run by `make layout` after this script.

Floor plan (y up, um):
  y 40 .. 120   the bond pad: an 80 um octagon on TopMetal2 alone (stack nil), its passivation opening 2.1 um
                inside. No lower metal and no TopVia2 under it (SG13G2 Layout Rules, section 6.9, Pad.kR) and no
                device under it (Pad.jR); the nearest Activ (the ESD diodes') lies 12.4 um from it (Pad.d1R, 11.2).
  x -6 .. 6     the strap: TopMetal2, 12 um wide (Pad.eR and Pad.fR: exit at least 7 um wide and long), from the pad
                straight down over both ESD diodes' PAD terminals to the core landing.
  y -9 .. 28    the two ESD diodes side by side, their PAD combs facing each other under the strap: diodevdd_2kv
                (as drawn) on the right, diodevss_2kv turned 180 degrees on the left. A Metal2 bridge joins the two
                PAD pins, and one via stack (Metal2 to TopMetal2) joins the bridge to the strap.
  y -16 .. -11  VSS bus, TopMetal1: diodevdd's outer p+ ring (its VSS) by a Metal1 tongue and diodevss's VSS comb
                by a Metal2 tongue, each on a via stack.
  y -24 .. -19  VDDQ bus, TopMetal1: diodevdd's VDD comb (Metal2) and diodevss's outer n+ ring (its VDD, Metal1).
  y -36 .. -26  the core landing (TopMetal2, labelled CORE), where the driver's strap (pod_legs' DQ, TopMetal2)
                lands: the driver and its ODT legs take CORE.
  y -53 .. -39  the secondary protection: from the landing a via stack down to Metal1 and the rppd's upper head;
                its lower head is RX, the receivers' branch (Metal2, labelled RX: slicers and dqs_rx), which the two
                small diodes clamp: dantenna (n+ in the p-substrate, RX to VSS) and dpantenna (p+ in an NWell tied to
                VDDQ, RX to VDDQ), with a ptap1 tie (VSS) and an ntap1 tie (VDDQ) beside them, fed by TopMetal1 straps
                down the block's two sides from the buses.

Sizes and their reasons are in circuits/pad_esd.sp's header (HBM and CDM, the RC on the read input). The ESD
current paths (about 1.3 A peak for 2 kV HBM, some 100 ns): pad, TopMetal2 strap (12 um), the via stack on the PAD
bridge (40 TopVia2, 200 TopVia1, 1,000 and more of each Via1..Via4 level shared by both diodes), the diodes' own
combs, then each bus (TopMetal1, 5 um) by a stack of 60 and more vias a level. Those pulse currents lie far above
the 11-year DC ratings (SG13G2 Process Specification, section 2.15), which do not describe ESD pulses; what is
drawn is as wide as the diodes' own terminals allow. The secondary branch carries at most some 50 mA (the
header): the rppd is 4 um wide, the diodes' contacts are a row along each 5 um strip.

Ports: PAD (TopMetal2, the pad's centre), CORE (TopMetal2, the landing), RX (Metal2), VDDQ and VSS (TopMetal1, on
their buses), each text on the metal's label purpose (25) over a pin shape (purpose 2), in the top cell.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
import pod_legs as pl  # noqa: E402  (the drawing helpers and the kit's PCell library; it builds nothing on import)

# ---- Device sizes, as in circuits/pad_esd.sp ----
PAD = dict(diameter="80u", stack="nil", shape="octagon")
RSEC = dict(w="4u", l="2.8u", b="0")         # rppd, about 199 ohm
DSEC = dict(w="5u", l="0.78u")                # dantenna and dpantenna: 5 x 0.78 um strips

# ---- Placement (um) ----
PAD_Y = 80.0                                   # the pad's centre; its TopMetal2 spans y 40 .. 120
STRAP_X = 6.0                                  # the strap's half width
X_VDD, X_VSS, Y_TOP = 3.0, -2.96, 28.0         # diodevdd's origin x, diodevss's (turned) origin x, both tops
ESD_H = 37.05                                  # the esd PCell's height (both models)
Y_BOT = Y_TOP - ESD_H                          # the diodes' bottom edge (their outer rings' Metal1 pins)
BUS_VSS = (-16.0, -11.0)
BUS_VDDQ = (-24.0, -19.0)
CORE = (-36.0, -26.0)
Y_RES = -42.8                                  # the rppd body's lower edge (RX head below it)
Y_DIO = -47.0                                  # the secondary diodes' lower edge
Y_TIE = -49.5                                  # the tie strips' lower edge


def stack(dr, into, x, y, bottom, top_, cols, rows, t1=(1, 1), t2=(1, 1)):
    """The kit's via_stack centred at (x, y) on a 10 nm grid: cols x rows of Via1..Via4, t1 and t2 (columns, rows) of
    TopVia1 and TopVia2 (pod_legs.Drawing.vias gives both top levels one count)."""
    dr.place(dr.pcell("via_stack", b_layer=bottom, t_layer=top_, vn_columns=cols, vn_rows=rows, vt1_columns=t1[0],
                      vt1_rows=t1[1], vt2_columns=t2[0], vt2_rows=t2[1]), into, pl.snap(x), pl.snap(y))


def build(dr):
    top, rect, lbl = dr.top, dr.rect, dr.label

    def vias(into, x, y, bottom, top_, cols, rows, c1=1, r1=1, c2=1, r2=1):
        stack(dr, into, x, y, bottom, top_, cols, rows, (c1, r1), (c2, r2))
    # The bond pad and its strap.
    dr.place(dr.pcell("bondpad", **PAD), top, 0, PAD_Y)
    rect(top, "TopMetal2", -STRAP_X, CORE[0], STRAP_X, PAD_Y - 30.0)
    lbl(top, "TopMetal2", "PAD", 0, PAD_Y, 4.0)
    # The primary diodes: diodevdd as drawn, diodevss turned 180 degrees, PAD combs towards x = 0.
    top.insert(db.DCellInstArray(dr.pcell("esd", model="diodevdd_2kv").cell_index(), db.DTrans(0, False, X_VDD, Y_BOT)))
    top.insert(db.DCellInstArray(dr.pcell("esd", model="diodevss_2kv").cell_index(), db.DTrans(2, False, X_VSS, Y_TOP)))
    # PAD: the two Metal2 PAD pins (x 0.88 .. 4.48 and -4.48 .. -0.88) bridged, one stack up to the strap.
    y0, y1 = Y_BOT + 7.76, Y_TOP - 7.75
    rect(top, "Metal2", -4.48, y0, 4.48, y1)
    vias(top, 0, (y0 + y1) / 2, "Metal2", "TopMetal2", 19, 50, 9, 24, 4, 10)
    # VSS: diodevdd's outer ring (Metal1, its bottom bar) by a tongue down to the VSS bus; diodevss's VSS comb
    # (Metal2, x -13.94 .. -10.34) by a tongue down to the same bus.
    rect(top, "Metal1", X_VDD + 0.2, BUS_VSS[0], X_VDD + 6.8, Y_BOT + 0.5)
    vias(top, X_VDD + 3.5, sum(BUS_VSS) / 2, "Metal1", "TopMetal1", 14, 10, 6, 5)
    rect(top, "Metal2", X_VSS - 10.98, BUS_VSS[0], X_VSS - 7.38, Y_BOT + 4.0)
    vias(top, X_VSS - 9.18, sum(BUS_VSS) / 2, "Metal2", "TopMetal1", 8, 10, 3, 5)
    # VDDQ: diodevdd's VDD comb (Metal2, x 10.34 .. 13.94) and diodevss's outer ring (Metal1, its turned top bar).
    rect(top, "Metal2", X_VDD + 7.34, BUS_VDDQ[0], X_VDD + 10.94, Y_BOT + 4.0)
    vias(top, X_VDD + 9.14, sum(BUS_VDDQ) / 2, "Metal2", "TopMetal1", 8, 10, 3, 5)
    rect(top, "Metal1", X_VSS - 6.8, BUS_VDDQ[0], X_VSS - 0.2, Y_BOT + 0.5)
    vias(top, X_VSS - 3.5, sum(BUS_VDDQ) / 2, "Metal1", "TopMetal1", 14, 10, 6, 5)
    # The buses (each short of the other's side strap) and the side straps down to the secondary's ties.
    rect(top, "TopMetal1", -22.0, BUS_VSS[0], 14.5, BUS_VSS[1])
    rect(top, "TopMetal1", -14.5, BUS_VDDQ[0], 22.0, BUS_VDDQ[1])
    rect(top, "TopMetal1", -22.0, Y_TIE - 3.5, -17.0, BUS_VSS[1])
    rect(top, "TopMetal1", 17.0, Y_TIE - 3.5, 22.0, BUS_VDDQ[1])
    lbl(top, "TopMetal1", "VSS", -8.0, sum(BUS_VSS) / 2, 2.0)
    lbl(top, "TopMetal1", "VDDQ", 8.0, sum(BUS_VDDQ) / 2, 2.0)
    # The core landing.
    lbl(top, "TopMetal2", "CORE", 0, sum(CORE) / 2, 4.0)
    # The secondary: the landing down to Metal1 and the rppd's upper head; RX at its lower head.
    vias(top, 0, CORE[0] + 3.0, "Metal1", "TopMetal2", 8, 6, 4, 3, 2, 2)
    dr.place(dr.pcell("rppd", **RSEC), top, -2.0, Y_RES)
    rect(top, "Metal1", -1.9, Y_RES + 2.9, 1.9, CORE[0] + 4.5)
    # RX: the lower head to Metal2, a Metal2 bar over both small diodes, each diode's Metal1 up to it.
    vias(top, 0, Y_RES - 0.22, "Metal1", "Metal2", 8, 1)
    rect(top, "Metal2", -0.6, Y_DIO + 0.2, 0.6, Y_RES - 0.1)
    rect(top, "Metal2", -5.9, Y_DIO + 0.11, 5.9, Y_DIO + 0.67)
    for name, x in (("dantenna", -6.0), ("dpantenna", 1.0)):
        dr.place(dr.pcell(name, **DSEC), top, x, Y_DIO)
        rect(top, "Metal1", x + 0.16, Y_DIO + 0.09, x + 4.84, Y_DIO + 0.69)   # 0.05 um more Metal1 round (M1.c1)
        vias(top, x + 2.5, Y_DIO + 0.39, "Metal1", "Metal2", 10, 1)
    lbl(top, "Metal2", "RX", 0, Y_DIO + 0.39, 0.5)
    dr.rect(top, "NWell", 0.4, Y_TIE - 0.6, 6.6, Y_DIO + 1.4)
    # The ties: ptap1 (VSS) under the dantenna, ntap1 (VDDQ, inside the dpantenna's NWell) under the dpantenna; each
    # Metal1 down to a stack onto a TopMetal1 bar that reaches its side strap.
    for cell, x, bar in (("ptap1", -6.0, (-22.0, -1.0)), ("ntap1", 1.0, (1.0, 22.0))):
        dr.place(dr.pcell(cell, w="5u", l="1u"), top, x, Y_TIE)
        rect(top, "Metal1", x + 0.14, Y_TIE - 3.0, x + 4.86, Y_TIE + 0.86)
        vias(top, x + 2.5, Y_TIE - 1.6, "Metal1", "TopMetal1", 10, 5, 4, 2)
        rect(top, "TopMetal1", bar[0], Y_TIE - 3.5, bar[1], Y_TIE + 0.2)


if __name__ == "__main__":
    pl.write_gds(pl.Drawing("pad_esd"), build, sys.argv)
