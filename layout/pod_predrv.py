"""pod_predrv -- layout of the POD driver's pre-driver (ospod): seven pull-up and seven pull-down leg gate drivers,
the data tree and the code inversions, drawn with the kit's own PCells (nmos, pmos, ptap1, ntap1, via_stack).

Run from the project's root: $PYTHON_EXE layout/pod_predrv.py [OUT.gds] (default build/gds/pod_predrv.gds, top cell
pod_predrv); $PYTHON_EXE is a Python with the klayout module, and the kit is found under $PDK_ROOT (default /opt/pdk).
Schematic: circuits/pod_predrv.sp. The devices' sizes and nets are read from it (one place for them); what this
script adds is the placement and the wiring, which LVS then checks against the same file.

Floor plan (y up, the same origin as layout/pod_legs.py, so that the two drawings laid one on the other join):
the leg array spans |y| < 14 um and |x| < 60.3 um. The pull-up gate drivers form a strip above it and the pull-down
gate drivers a strip below it (mirrored), one column of devices a leg at the leg's own x (pitch 17 um, leg 0 in the
middle, as the array has it). Each column's five outputs leave towards the array on Metal3 tracks placed at the
x of the array's gate pins and end in Metal2 stubs on those pins' places (y = +-13.63), so the outputs meet the
array's gate inputs. The data tree and the four code inversions CB<i> form a column left of the array.

Inside a column the devices are stacked, one a row (the PCell's fingers vertical): the sources' contact columns
join on a Metal1 strap above the device, the drains' on one below it, the fingers on a poly bar above the source
strap; each strap runs sideways to the vertical Metal3 track of its net (a via stack Metal1 to Metal3 where they
cross). A row's straps lie in its own height band, so no two nets meet except at a via; the tracks are vertical
and apart, so they never meet either. The column's shared nets (DU or DD, the codes, the supplies) run along the
strip on Metal4 (a via3 where a track crosses its line); the enables' tracks end in pins at the strip's outer edge.

Ties and rings (SG13G2 Layout Rules, section 7.2.1 items 3 to 5, and LU.a / LU.b: no active device more than 20 um
from a tie): a tie row (ptap1 to VSS among the NMOS, ntap1 to the well's supply among the PMOS) after at most four
device rows; the PMOS rows of a column in one NWell. Between each strip and the array: a P+ guard ring strip (ptap1,
VSS) and an N-well isolator strip (ntap1 in NWell, on the strip's well supply) along the whole strip, the double
guard ring that item 5 asks for between output buffers and internal circuits; the array has its own rings.

Ports: D, PUEN0..6, PDEN0..6, PUCAL0..3, PDCAL0..3, VDD, VDDQ, VSS and the 70 outputs, each a text on the metal's
label purpose (25) over a pin shape (purpose 2), in the top cell.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pod_legs as pl  # noqa: E402  (the kit's paths, the Drawing and the array's leg geometry)

import klayout.db as db  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "pod_predrv.sp")
LAYERS = dict(pl.LAYERS, Via3=(49, 0))

TRACK = 0.6          # track pitch (Metal3 0.2 wide: 0.4 apart)
ROW_GAP = 0.35       # between one row's poly bar and the next row's drain strap
TIE_H = 0.5          # a substrate tie row's height
TIE_HN = 0.6         # an NWell tie row's height (its PCell's nBuLay is then 1.08 um, over NBL.a's 1.0)
Y_ARRAY = 13.63      # the array's gate pins' centre line (|y|)
Y_RING = 14.6        # the strip's P+ guard ring starts here (|y|); the N-well isolator above it
Y_CELL = 19.0        # the first device row's lowest edge (|y|)


def grid(v):
    """v on the 5 nm drawing grid."""
    return round(round(v / 0.005) * 0.005, 3)


def devices(subckt):
    """[(name, kind, d, g, s, w, ng)] of a subcircuit of circuits/pod_predrv.sp, in its order."""
    text = open(SCHEMATIC).read()
    body = re.search(rf"(?ms)^\.subckt {subckt}\b.*?$(.*?)^\.ends", text)[1]
    out = []
    for line in body.splitlines():
        m = re.match(r"(XM\w+) (\S+) (\S+) (\S+) (\S+) sg13_lv_([np])mos w=([\d.]+)u l=0.13u ng=(\d+)", line)
        if m:
            out.append((m[1], m[6], m[2], m[3], m[4], float(m[7]), int(m[8])))
    return out


class Column:
    """Devices stacked in one column at x0 (their Activ's left edge), from local height y (|y| grows away from the
    array), in a strip mirrored (f = -1, the pull-down strip) or not (f = 1). nets maps a net to its track's x."""

    def __init__(self, dr, into, x0, y, f, nets):
        self.dr, self.into, self.x0, self.y, self.f, self.nets = dr, into, x0, y, f, nets
        self.spans = {}          # net -> [lowest, highest] local height its track must reach

    def box(self, layer, x0, y0, x1, y1):
        self.dr.rect(self.into, layer, *(grid(v) for v in (x0, self.f * y0, x1, self.f * y1)))

    def via(self, x, y, bottom, top):
        self.dr.vias(self.into, x, self.f * y, bottom, top)

    def reach(self, net, y):
        lo, hi = self.spans.get(net, (y, y))
        self.spans[net] = [min(lo, y), max(hi, y)]

    def strap(self, net, xa, xb, y, h):
        """A Metal1 strap at local height y (centre) from xa..xb to net's track, a via stack to Metal3 there."""
        xt = self.nets[net]
        lo, hi = min(xa, xt - 0.15), max(xb, xt + 0.15)
        if hi - lo < 0.6:                      # Metal1's smallest area (M1.d)
            lo, hi = (lo + hi) / 2 - 0.3, (lo + hi) / 2 + 0.3
        self.box("Metal1", lo, y - h / 2, hi, y + h / 2)
        self.via(xt, y, "Metal1", "Metal3")
        self.box("Metal2", xt - 0.26, y - 0.15, xt + 0.26, y + 0.15)     # Metal2's smallest area (M2.d)
        self.reach(net, y)

    def mos(self, kind, d, g, s, w, ng):
        """One device a row: Activ from the column's x0 and the row's height, its straps and bar (see the module)."""
        wf = round(w / ng, 3)
        y0 = self.y + 0.5                      # the drain strap lies below the Activ
        cell = self.dr.pcell("nmos" if kind == "n" else "pmos", w=f"{w:g}u", l="0.13u", ng=str(ng))
        if self.f == 1:
            self.into.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(self.x0, y0)))
        else:
            self.into.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, self.x0, -y0)))
        cols = [self.x0 + 0.15 + 0.51 * k for k in range(ng + 1)]
        for k, xc in enumerate(cols):          # even columns up to the source strap, odd ones down to the drain's
            if k % 2 == 0:
                self.box("Metal1", xc - 0.08, y0 + wf - 0.05, xc + 0.08, y0 + wf + 0.5)
            else:
                self.box("Metal1", xc - 0.08, y0 - 0.5, xc + 0.08, y0 + 0.05)
        self.strap(s, cols[0] - 0.08, cols[-1 if ng % 2 == 0 else -2] + 0.08, y0 + wf + 0.4, 0.3)
        self.strap(d, cols[1] - 0.08, cols[-1 if ng % 2 == 1 else -2] + 0.08, y0 - 0.4, 0.3)
        fingers = [self.x0 + 0.34 + 0.51 * j for j in range(ng)]
        for xf in fingers:                      # the fingers carried up past the source strap to the bar
            self.box("GatPoly", xf, y0 + wf + 0.1, xf + 0.13, y0 + wf + 0.9)
        self.box("GatPoly", fingers[0], y0 + wf + 0.85, fingers[-1] + 0.13, y0 + wf + 1.15)
        xg = fingers[0] + 0.065
        self.via(xg, y0 + wf + 1.0, "GatPoly", "Metal1")
        self.strap(g, xg - 0.13, xg + 0.13, y0 + wf + 1.0, 0.3)
        self.y = y0 + wf + 1.15 + ROW_GAP
        return 0.51 * ng + 0.30

    def tie(self, kind, xa, xb, net):
        """A tie row from xa to xb (ptap1 among NMOS, ntap1 in the well among PMOS), joined to net's track."""
        y0 = self.y + 0.1
        h = TIE_H if kind == "p" else TIE_HN
        cell = self.dr.pcell("ptap1" if kind == "p" else "ntap1", w=f"{xb - xa:.3f}u", l=f"{h:.3f}u")
        self.into.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(xa, y0 if self.f == 1 else -y0 - h)))
        xt = self.nets[net]
        self.box("Metal1", min(xa + 0.14, xt - 0.15), y0 + 0.07, max(xb - 0.14, xt + 0.15), y0 + h - 0.07)
        self.via(xt, y0 + h / 2, "Metal1", "Metal3")
        self.box("Metal2", xt - 0.26, y0 + h / 2 - 0.15, xt + 0.26, y0 + h / 2 + 0.15)
        self.reach(net, y0 + h / 2)
        self.y = y0 + h + 0.3

    def tracks(self, extend=None):
        """Each net's Metal3 track over its span (extend: {net: local height it must also reach})."""
        for net, y in (extend or {}).items():
            self.reach(net, y)
        for net, (lo, hi) in self.spans.items():
            x = self.nets[net]
            self.box("Metal3", x - 0.1, lo - 0.1, x + 0.1, hi + 0.1)


def rows_in_order(devs):
    """A column's devices, those whose gate is the data line D first (they sit nearest its bus at the strip's inner
    edge, so its tracks stay short), the rest in the schematic's order."""
    return [d for d in devs if d[3] == "D"] + [d for d in devs if d[3] != "D"]


def fill(col, devs, kind, x_ties, tie_net):
    """Stack devs in col from its height, a tie row (ptap1 for NMOS, ntap1 for PMOS) first and after every four
    device rows; returns the widest device's width."""
    width = 0.0
    col.tie("p" if kind == "n" else "n", *x_ties, tie_net)
    for i, (_, _, dn, gn, sn, w, ng) in enumerate(devs):
        width = max(width, col.mos(kind, dn, gn, sn, w, ng))
        if i % 4 == 3 or i == len(devs) - 1:
            col.tie("p" if kind == "n" else "n", *x_ties, tie_net)
    return width


def place_tracks(x_lo, x_hi, fixed, want):
    """Track x for each net of want in [x_lo, x_hi]: a fixed net at its place, the others on free places 0.5 um
    apart and 0.5 um or more from a fixed one (a sweep from x_lo)."""
    nets = {net: x for net, x in fixed.items() if net in want}
    slots, x = [], x_lo
    while x <= x_hi + 1e-9:
        near = [v for v in fixed.values() if abs(v - x) < 0.5 - 1e-9]
        if near:
            x = max(near) + 0.5
            continue
        slots.append(round(x, 3))
        x += 0.5
    rest = [net for net in want if net not in nets]
    if len(rest) > len(slots):
        raise RuntimeError(f"{len(rest)} tracks do not fit in {x_lo:.2f}..{x_hi:.2f} um")
    nets.update(zip(rest, slots))
    return nets


def block(dr, devs, xc, y0, f, fixed, well, half=8.3):
    """A gate-driver block of two columns side by side about xc, from local height y0: the NMOS at the left in
    [xc - half, xc - 0.5] on the substrate (ptap1 rows to VSS), the PMOS at the right in [xc + 0.3, xc + half - 0.4] in
    one NWell (ntap1 rows to well), 0.49 um from the next block's substrate ties. fixed: nets whose track must lie at a given x. Returns the two columns."""
    nmos, pmos = rows_in_order([d for d in devs if d[1] == "n"]), rows_in_order([d for d in devs if d[1] == "p"])
    terms = lambda ds: {n for d in ds for n in d[2:5]}
    left = place_tracks(xc - half + 0.2, xc - 0.7, {n: x for n, x in fixed.items() if x < xc}, sorted(terms(nmos) | {"VSS"}))
    right = place_tracks(xc + 0.5, xc + half - 0.2, {n: x for n, x in fixed.items() if x > xc}, sorted(terms(pmos) | {well}))
    cl, cr = Column(dr, dr.top, xc - half + 0.3, y0, f, left), Column(dr, dr.top, xc + 0.5, y0, f, right)
    fill(cl, nmos, "n", (xc - half, xc - 0.5), "VSS")
    fill(cr, pmos, "p", (xc + 0.3, xc + half - 0.4), well)
    cr.box("NWell", xc + 0.3 - 0.31, y0 - 0.21, xc + half - 0.09, cr.y)
    return cl, cr


def jumpers(dr, cl, cr, nets, y0, f, step=0.55):
    """Metal4 jumpers (0.3 um wide) joining a net's track in the left column to its track in the right one, at y0,
    y0 + step, ... (local heights where no strap lies)."""
    for j, net in enumerate(nets):
        y = y0 + step * j
        xa, xb = cl.nets[net], cr.nets[net]
        dr.rect(dr.top, "Metal4", grid(xa - 0.15), grid(f * (y - 0.15)), grid(xb + 0.15), grid(f * (y + 0.15)))
        for col in (cl, cr):
            col.via(col.nets[net], y, "Metal3", "Metal4")
            col.reach(net, y)


OUTPUTS = ("G", "C0", "C1", "C2", "C3")
Y_DBUS = Y_RING + 0.3          # the data line's bus along the strip (Metal4), over the guard ring
Y_JUMP = Y_DBUS + 0.65         # the first jumper (seven at most, below the blocks' first rows at Y_CELL)


def strip(dr, side, gates):
    """The seven gate-driver blocks of a side, its buses, pins and rings; returns the buses' heights (local)."""
    f = 1 if side == "pu" else -1
    well = "VDDQ" if side == "pu" else "VDD"
    en = "EN" if side == "pu" else "PDEN"
    code = "CAL" if side == "pu" else "CB"
    leg = devices("pod_predrv_pu_leg" if side == "pu" else "pod_predrv_pd_leg")
    x_lo, x_hi = -3.5 * pl.PITCH, 3.5 * pl.PITCH
    blocks = []
    for k in range(7):
        xk = pl.ORDER[k] * pl.PITCH
        devs = list(leg)
        if side == "pd":                       # the leg's own enable inversion ENB = NOT PDEN (top cell's XMEB<k>)
            devs += [d for d in devices("pod_predrv") if d[0] in (f"XMEB{k}N", f"XMEB{k}P")]
            devs = [(n, kd, *("PDEN" if t == f"PDEN{k}" else "ENB" if t == f"ENB{k}" else t for t in (dn, gn, sn)), w, ng)
                    for n, kd, dn, gn, sn, w, ng in devs]
        cl, cr = block(dr, devs, xk, Y_CELL, f, {out: xk + gates[out][0] for out in OUTPUTS}, well)
        buses = {"D", "VSS", well} | {f"{code}{i}" for i in range(4)}
        jumpers(dr, cl, cr, sorted((set(cl.nets) & set(cr.nets)) - buses), Y_JUMP, f)
        blocks.append((k, xk, cl, cr))
    outer = max(max(cl.y, cr.y) for _, _, cl, cr in blocks)
    shared = ["VSS", well] + [f"{code}{i}" for i in range(4)]
    y_bus = {"D": Y_DBUS, **{net: outer + 1.0 + 0.8 * i for i, net in enumerate(shared)}}
    y_pin = outer + 1.0 + 0.8 * len(shared) + 0.6
    for net, y in y_bus.items():               # the data line on Metal5, away from the ring's Metal1 (from the tree's
        if net == "D":                         # vertical for it, the last but one or the last), the rest on Metal4
            dr.rect(dr.top, "Metal5", x_lo - 5.5 + (0 if side == "pu" else 1.0) - 0.3, f * (y - 0.25), x_hi, f * (y + 0.25))
        else:
            dr.rect(dr.top, "Metal4", x_lo - 13.0, f * (y - 0.25), x_hi, f * (y + 0.25))
    for k, xk, cl, cr in blocks:
        for col in (cl, cr):
            ends = {net: y for net, y in y_bus.items() if net in col.nets}
            if col is cl:
                ends[en] = y_pin
            col.tracks(ends)
            for net in ends:
                if net in y_bus:
                    col.via(col.nets[net], y_bus[net], "Metal3", "Metal5" if net == "D" else "Metal4")
                    if net == "D":             # the via stack's own Metal4, to Metal4's smallest area (M4.d)
                        col.box("Metal4", col.nets[net] - 0.26, y_bus[net] - 0.15, col.nets[net] + 0.26, y_bus[net] + 0.15)
        dr.label(dr.top, "Metal3", f"{side.upper()}EN{k}", cl.nets[en], f * (y_pin - 0.1), 0.2)
        for out in OUTPUTS:                     # the output's stub (Metal2) from its track onto the array's gate pin
            col = cl if cl.nets[out] == xk + gates[out][0] else cr
            x = col.nets[out]
            col.reach(out, Y_ARRAY + 0.5)
            col.via(x, Y_ARRAY + 0.5, "Metal2", "Metal3")
            col.box("Metal2", x - 0.15, Y_ARRAY - 0.15, x + 0.15, Y_ARRAY + 0.75)
            dr.label(dr.top, "Metal2", f"{side.upper()}{k}{out}", xk + gates[out][0], f * Y_ARRAY, 0.3)
        for col in (cl, cr):                    # the stubs' ends reached after the tracks were drawn
            for out in OUTPUTS:
                lo, hi = col.spans[out]
                x = col.nets[out]
                col.box("Metal3", x - 0.1, lo - 0.1, x + 0.1, hi + 0.1)
    # the double guard ring between the strip and the array: P+ (VSS) nearest the array, then the N-well isolator
    ring = Column(dr, dr.top, 0, Y_RING, f, {"VSS": x_lo - 1.2, well: x_lo - 2.2})
    ring.tie("p", x_lo - 3.0, x_hi, "VSS")
    ring.y += 0.6
    ring.tie("n", x_lo - 3.0, x_hi, well)
    ring.box("NWell", x_lo - 3.31, Y_RING + 1.2, x_hi + 0.31, ring.y + 0.0)
    ring.tracks({"VSS": y_bus["VSS"], well: y_bus[well]})
    ring.via(x_lo - 1.2, y_bus["VSS"], "Metal3", "Metal4")
    ring.via(x_lo - 2.2, y_bus[well], "Metal3", "Metal4")
    return y_bus


def tree(dr, y_pu, y_pd):
    """The data tree and the code inversions, a block left of the strips; its lines DU, DD, CB<i>, VSS and VDD carried
    to the strips' buses on Metal5 verticals (one a line, between the block and the strips), each reached from its
    track by a Metal4 line below the block."""
    x_lo = -3.5 * pl.PITCH
    devs = [d for d in devices("pod_predrv") if not d[0].startswith("XMEB")]   # ENB<k>: in the pull-down blocks
    xc, y0 = x_lo - 26.0, -20.0
    cl, cr = block(dr, devs, xc, y0, 1, {}, "VDD", half=10.5)     # wider than a leg's: I4U's PMOS is 9.5 um wide
    shared = sorted(set(cl.nets) & set(cr.nets))
    y_j = y0 - 1.0 - 0.8 * (len(shared) - 1)
    jumpers(dr, cl, cr, shared, y_j, 1, 0.8)
    links = [("VSS", -y_pd["VSS"]), ("VDD", -y_pd["VDD"]), ("VSS", y_pu["VSS"])]
    links += [(f"CB{i}", -y_pd[f"CB{i}"]) for i in range(4)]
    links += [("DU", y_pu["D"]), ("DD", -y_pd["D"])]     # the last two, nearest the strips: their Metal5 buses start here
    for i, (net, yb) in enumerate(links):
        col = cl if net in cl.nets else cr
        x = x_lo - 12.5 + 1.0 * i
        y = y_j - 1.0 - 0.8 * i
        dr.rect(dr.top, "Metal5", x - 0.2, min(y, yb) - 0.2, x + 0.2, max(y, yb) + 0.2)
        if net not in ("DU", "DD"):                                # onto the strip's bus (the data lines' are Metal5)
            dr.vias(dr.top, x, yb, "Metal4", "Metal5")
        dr.vias(dr.top, x, y, "Metal4", "Metal5")
        dr.rect(dr.top, "Metal4", grid(col.nets[net] - 0.15), grid(y - 0.25), grid(x + 0.3), grid(y + 0.25))
        col.via(col.nets[net], y, "Metal3", "Metal4")
        col.reach(net, y)
    top = max(cl.y, cr.y) + 1.0
    pins = ["D"] + [f"PDCAL{i}" for i in range(4)]
    cl.tracks({net: top for net in pins})
    cr.tracks()
    for net in pins:
        dr.label(dr.top, "Metal3", net, cl.nets[net], top - 0.1, 0.2)


def build(dr):
    gates = {side: pl.leg_cell(pl.Drawing("scratch"), side)[1] for side in ("pd", "pu")}
    y_pu = strip(dr, "pu", gates["pu"])
    y_pd = strip(dr, "pd", gates["pd"])
    tree(dr, y_pu, y_pd)
    x_lo = -3.5 * pl.PITCH
    dr.label(dr.top, "Metal4", "VDDQ", x_lo - 8.0, y_pu["VDDQ"], 0.4)
    dr.label(dr.top, "Metal4", "VSS", x_lo - 8.0, y_pu["VSS"], 0.4)
    dr.label(dr.top, "Metal4", "VDD", x_lo - 8.0, -y_pd["VDD"], 0.4)
    for i in range(4):
        dr.label(dr.top, "Metal4", f"PUCAL{i}", x_lo - 8.0, y_pu[f"CAL{i}"], 0.4)


if __name__ == "__main__":
    pl.write_gds(pl.Drawing("pod_predrv"), build, sys.argv)
