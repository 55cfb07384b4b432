"""dqs_dly -- layout of the strobe delay line (ospod): six current-starved stages with their switched cap_cmim
loads, the input inverter, the output splitter and drivers, the bias mirror with its decoupling, the binary code
buffers and the thermometer decoder, drawn with the kit's own PCells (nmos, pmos, cmim, ptap1, ntap1, via_stack).

Run from the project's root: $PYTHON_EXE layout/dqs_dly.py [OUT.gds] (default build/gds/dqs_dly.gds, top cell
dqs_dly; make layout). Schematic: circuits/dqs_dly.sp (with dqs_dly_stage, dqs_dly_load and dqs_dly_therm). The device
tables below repeat the schematic's devices by hand (each line: name, n or p, total width, length, fingers, drain,
gate, source, in um); LVS holds the two together.

Rows. The transistors other than the load units sit in eight rows, each drawn the same way: a ptap1 tie strip (VSS)
at its bottom, the NMOS strip with its Activ tops on one line, a channel of Metal3 tracks (one a net of the row),
the PMOS strip with its Activ bottoms on one line, an ntap1 tie strip (VDD) in the row's NWell at its top. The
devices of a row stand side by side along x, an NMOS never over a PMOS, so that every column's Metal2 stub to the
channel has an x of its own. A column on the supply (an NMOS source on VSS, a PMOS source on VDD) runs on Metal1
to its tie strip; every other column and every gate (its poly bar on the channel side, the contact past the
device's last column) rises on Metal2 to its net's track.
Load bands. Over each stage row lies its node's load band (load_block): the unit columns of the node's groups
(bits 0, 1, 2 on X1 and X2, then the seven segments' shares), each unit the transmission gate's NMOS over the band's
ptap strip and its PMOS right over it, their X columns joined on Metal1 and to the node's Metal3 line between them,
their C columns joined on Metal1 and on up on Metal2 to a via stack under the unit's own MIM; a group's TopMetal1
is one plate over its stacks and MIMs (its node C); the MIMs' bottom plates are one Metal5 strip a band (VSS).
Every unit column is drawn alike, so that every unit carries the same wiring on C (about 1.0 fF, and 0.55 fF a
group for its plate's ends; extraction of this drawing). The codes' tracks run under the band, left to the spine.
Floor plan (y up): the bias decoupling at the bottom: XCMN (NMOS, gate IBIAS) under XCBN (top plate IBIAS, bottom
plate VSS) and XCMP (PMOS in NWell, gate PB) under XCBP (top plate VDD, bottom plate PB), side by side; the code row
(the input inverter, the bias mirror XMB0, XMB1, XMPB, the binary buffers and the thermometer decoder); stage 1 and
its load band, ..., stage 6 and its band; the output row (XMF, the splitter, its keeper pair and the two drivers).
The strobe runs up the left of the stage rows, each stage's output (A2..A7) on a Metal4 line straight to the next
row's input track, A1 from the input inverter likewise; each node's X track meets its band's line through a Metal4
jog. IBIAS, PB and the 20 code lines run in the spine, Metal4 lines left of the rows, one x a net.
Supplies: VSS and VDD are Metal2 straps right of the rows, joined to every row's and band's tie strips, the Metal5
strips and the decoupling blocks' ties.
Ports: text on the metal's label purpose (25) over a pin shape (purpose 2) in the top cell: IN and DLY0..DLY5 on their
Metal3 tracks in the code row, OUT and OUTB on theirs in the output row, IBIAS on its Metal4 spine line, VDD and VSS
on their Metal2 straps.

Sizes: as circuits/dqs_dly.sp, with the fingers drawn (the schematic gives the drawn counts). The unit MIM is 1.15 x
1.15 um (1.3225 um^2, over the kit's 1.30 um^2 minimum MIM area, MIM.f). The gate-oxide capacitors are two devices of
400/2 um in 20 fingers of 20 um each (a tie strip under and over each device: no Activ is more than 20 um from a
tie, LU.a / LU.b), 1,916 um^2 of Activ each (47.9 x 20 um twice) in a 49.7 x 45.6 um block with its ties, under its 40 x 40 um MIM.

Currents (SG13G2 Process Specification, section 2.15, 11 years at 105 degC: Metal1 1 mA/um, Metal2 to Metal4
2 mA/um, a contact 0.3 mA, Via1 0.4 mA): a stage's ramp current, 0.3-0.35 mA, flows through its switch and source
only during a ramp (a few hundred ps of each 833 ps half period, one side at a time), so its mean on any line is
under 0.1 mA; its peak passes one Via1 and a 0.2 um Metal2 stub (0.4 mA each). The output drivers charge 60 fF at
600 MHz (about 45 uA mean). The code lines and the bias lines are static.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402
import pod_legs as pl  # noqa: E402  (the drawing helpers; it builds nothing on import)
from pod_legs import snap  # noqa: E402

LAYERS = dict(pl.LAYERS, MIM=(36, 0), pSD=(14, 0))

# ---- Device tables (as circuits/dqs_dly.sp): "name kind w l ng drain gate source" ----
BIAS = [
    "XMB0 n 1.67 1.0 1 IBIAS IBIAS VSS",
    "XMB1 n 2.66 1.0 1 PB IBIAS VSS",
    "XMPB p 4.1 0.5 1 PB PB VDD",
]
INPUT = [
    "XMI0N n 2 0.13 1 A1 IN VSS",
    "XMI0P p 4 0.13 1 A1 IN VDD",
]
OUTPUT = [
    "XMFN n 4 0.13 1 A8 A7 VSS",
    "XMFP p 12 0.13 2 A8 A7 VDD",
    "XMNON n 1.5 0.13 1 NO A8 VSS",
    "XMNOP p 3 0.13 1 NO A8 VDD",
    "XMTN n 1.5 0.13 1 A8 VDD PO",
    "XMTP p 3 0.13 1 A8 VSS PO",
    "XMK1N n 0.3 0.13 1 PO NO VSS",
    "XMK1P p 0.6 0.13 1 PO NO VDD",
    "XMK2N n 0.3 0.13 1 NO PO VSS",
    "XMK2P p 0.6 0.13 1 NO PO VDD",
    "XMON n 3 0.13 2 OUT NO VSS",
    "XMOP p 6 0.13 2 OUT NO VDD",
    "XMOBN n 3 0.13 2 OUTB PO VSS",
    "XMOBP p 6 0.13 2 OUTB PO VDD",
]
CODES = [f"XMQ{b}AN n 0.5 0.13 1 DN{b} DLY{b} VSS" for b in range(3)] + \
        [f"XMQ{b}AP p 1 0.13 1 DN{b} DLY{b} VDD" for b in range(3)] + \
        [f"XMQ{b}BN n 0.5 0.13 1 E{b} DN{b} VSS" for b in range(3)] + \
        [f"XMQ{b}BP p 1 0.13 1 E{b} DN{b} VDD" for b in range(3)]
THERM = [   # dqs_dly_therm, B3..B5 = DLY3..DLY5
    "XM1P1 p 2.4 0.13 1 P11 B5 VDD", "XM1P2 p 2.4 0.13 1 P12 B4 P11", "XM1P3 p 2.4 0.13 1 T1B B3 P12",
    "XM1N1 n 0.6 0.13 1 T1B B5 VSS", "XM1N2 n 0.6 0.13 1 T1B B4 VSS", "XM1N3 n 0.6 0.13 1 T1B B3 VSS",
    "XM2P1 p 2.4 0.13 1 P21 B5 VDD", "XM2P2 p 2.4 0.13 1 T2B B4 P21",
    "XM2N1 n 0.6 0.13 1 T2B B5 VSS", "XM2N2 n 0.6 0.13 1 T2B B4 VSS",
    "XM3P1 p 2.4 0.13 1 P31 B5 VDD", "XM3P2 p 2.4 0.13 1 T3B B4 P31", "XM3P3 p 2.4 0.13 1 T3B B3 P31",
    "XM3N1 n 0.6 0.13 1 T3B B5 VSS", "XM3N2 n 1.2 0.13 1 T3B B4 N31", "XM3N3 n 1.2 0.13 1 N31 B3 VSS",
    "XM4P p 1.2 0.13 1 T4B B5 VDD", "XM4N n 0.6 0.13 1 T4B B5 VSS",
    "XM5P1 p 1.2 0.13 1 T5B B5 VDD", "XM5P2 p 2.4 0.13 1 T5B B4 P51", "XM5P3 p 2.4 0.13 1 P51 B3 VDD",
    "XM5N1 n 1.2 0.13 1 T5B B5 N51", "XM5N2 n 1.2 0.13 1 N51 B4 VSS", "XM5N3 n 1.2 0.13 1 N51 B3 VSS",
    "XM6P1 p 1.2 0.13 1 T6B B5 VDD", "XM6P2 p 1.2 0.13 1 T6B B4 VDD",
    "XM6N1 n 1.2 0.13 1 T6B B5 N61", "XM6N2 n 1.2 0.13 1 N61 B4 VSS",
    "XM7P1 p 1.2 0.13 1 T7B B5 VDD", "XM7P2 p 1.2 0.13 1 T7B B4 VDD", "XM7P3 p 1.2 0.13 1 T7B B3 VDD",
    "XM7N1 n 1.8 0.13 1 T7B B5 N71", "XM7N2 n 1.8 0.13 1 N71 B4 N72", "XM7N3 n 1.8 0.13 1 N72 B3 VSS",
] + [f"XMI{j}N n 0.6 0.13 1 T{j} T{j}B VSS" for j in range(1, 8)] + \
    [f"XMI{j}P p 1.2 0.13 1 T{j} T{j}B VDD" for j in range(1, 8)]
STAGE = [   # dqs_dly_stage (A, Z, X, NB, PB); Y, NS, PS its own
    "XMNS n 11.6 1.0 2 NS NB VSS", "XMNW n 4 0.13 1 X A NS", "XMNB n 2 0.13 1 NS Y VSS",
    "XMPS p 16.4 0.5 2 PS PB VDD", "XMPW p 12 0.13 2 X A PS", "XMPB p 8 0.13 1 PS Y VDD",
    "XMDN n 2 0.13 1 Y X VSS", "XMDP p 4 0.13 1 Y X VDD", "XMZN n 1 0.13 1 Z Y VSS", "XMZP p 2 0.13 1 Z Y VDD",
]
# The switched loads of each stage node: (units, enable, enable complement), as the schematic's XL<k>_* instances.
BINARY = [(1, "E0", "DN0"), (2, "E1", "DN1"), (4, "E2", "DN2")]
# Each thermometer segment's 8 units a node spread over the three pairs (units on pair 1, 2, 3), as the schematic's
# XL<k>_t<j> instances.
SPLIT = {1: (2, 3, 3), 2: (2, 3, 3), 3: (3, 3, 2), 4: (2, 3, 3), 5: (2, 3, 3), 6: (3, 2, 3), 7: (3, 3, 2)}
TG_N, TG_P = 0.3, 0.4          # a unit's transmission gate, NMOS and PMOS width (l = 0.13)
MIM_U = 1.15                   # the unit MIM's side (um)
# The decoupling under the bias MIMs: gate-oxide capacitors of 800/2 um in 40 fingers of 20 um, and 40 x 40 um MIMs.
GOX = (800.0, 2.0, 40)
MIM_B = 40.0

# ---- Row geometry (um) ----
TAP = 0.78                     # tie strip height
TRACK = 0.5                    # track pitch in a channel (Metal3 0.24 wide)
TRACK_W = 0.24
SPINE = 0.6                    # pitch of the spine's Metal4 lines
GAP = 0.55                     # a gate contact past its device's last column; the next device this far past it


def dev(line):
    name, kind, w, l, ng, d, g, s = line.split()
    return dict(name=name, kind=kind, w=float(w), l=float(l), ng=int(ng), d=d, g=g, s=s)


class Row:
    """One row's devices (in x order) and the nets of its tracks, drawn at base y0 by DelayLine.row."""

    def __init__(self, name, devices):
        self.name, self.devices = name, devices


class DelayLine(pl.Drawing):
    def __init__(self, top_name):
        super().__init__(top_name)
        self.cell = self.top
        self.spine = {}          # net -> x of its Metal4 line
        self.spine_y = {}        # net -> [y of its vias]
        self.rails = []          # (y of a VSS rail's Metal1 centre, y of the VDD rail's), one pair a row
        self.x_right = 0.0

    # -- shapes --
    def box(self, layer, x0, y0, x1, y1):
        self.rect(self.cell, layer, x0, y0, x1, y1)

    def hline(self, layer, x0, x1, y, w):
        self.box(layer, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)

    def vline(self, layer, x, y0, y1, w):
        self.box(layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))

    def via(self, x, y, bottom, top_, cols=1, rows=1):
        """The kit's via stack, with a pad of the smallest area (Mn.d) on each metal it passes."""
        self.vias(self.cell, x, y, bottom, top_, cols, rows)
        metals = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        for metal in metals[metals.index(bottom) + 1:metals.index(top_)]:
            if metal in ("Metal2", "Metal3", "Metal4"):
                self.box(metal, snap(x) - 0.19, snap(y) - 0.19, snap(x) + 0.19, snap(y) + 0.19)

    def pin(self, layer, text, x, y, size=0.2):
        self.label(self.top, layer, text, x, y, size)

    def tie(self, kind, x0, x1, y0):
        self.place(self.pcell(kind, w=f"{x1 - x0:.3f}u", l=f"{TAP:.3f}u"), self.cell, x0, y0)
        self.box("Metal1", x0 + 0.07, y0 + 0.09, x1 - 0.07, y0 + TAP - 0.09)

    # -- one row --
    def row(self, row, y0, x0=0.0):
        """Draw a row with its ptap strip at y0; returns (top y, {net: track y}, per-device info)."""
        ns = [d for d in row.devices if d["kind"] == "n"]
        ps = [d for d in row.devices if d["kind"] == "p"]
        hn = max([d["w"] / d["ng"] for d in ns] + [0.3])
        hp = max([d["w"] / d["ng"] for d in ps] + [0.4])
        nets = []
        for d in row.devices:
            for net in (d["d"], d["g"], d["s"]):
                supply = (d["kind"] == "n" and net == "VSS") or (d["kind"] == "p" and net == "VDD")
                if net not in nets and not (supply and net != d["g"]):
                    nets.append(net)
        nets += [net for net in getattr(row, "extra", []) if net not in nets]
        y_nt = snap(y0 + 1.15 + hn)
        tracks = {net: snap(y_nt + 1.2 + TRACK * k) for k, net in enumerate(nets)}
        y_pb = snap(y_nt + 1.2 + TRACK * (len(nets) - 1) + 1.2)
        y_ntap = snap(y_pb + hp + 0.45)
        spans = {net: [] for net in nets}      # x of every connection of a net to its track
        x = x0 + 0.6
        placed = {}
        for d in row.devices:
            wf = round(d["w"] / d["ng"], 3)
            p = d["l"] + 0.38
            kind = "nmos" if d["kind"] == "n" else "pmos"
            ya = y_nt - wf if d["kind"] == "n" else y_pb
            x = snap(x)
            self.place(self.pcell(kind, w=f"{d['w']:g}u", l=f"{d['l']:g}u", ng=str(d["ng"])), self.cell, x, ya)
            cols = [snap(x + 0.15 + p * k) for k in range(d["ng"] + 1)]
            f0 = x + 0.15 + 0.19                                  # first finger's left edge
            xg = snap(cols[-1] + GAP)
            for k, xc in enumerate(cols):
                net = d["s"] if k % 2 == 0 else d["d"]
                if d["kind"] == "n" and net == "VSS":
                    self.box("Metal1", xc - 0.08, y0 + 0.4, xc + 0.08, y_nt - wf + 0.01)
                elif d["kind"] == "p" and net == "VDD":
                    self.box("Metal1", xc - 0.08, y_pb + wf - 0.01, xc + 0.08, y_ntap + 0.4)
                else:
                    yv = snap(y_nt - min(wf, 0.3) / 2) if d["kind"] == "n" else snap(y_pb + min(wf, 0.4) / 2)
                    self.via(xc, yv, "Metal1", "Metal2")
                    self.box("Metal1", xc - 0.08, yv - 0.3, xc + 0.08, yv + 0.3)      # M1.d on a short finger
                    self.vline("Metal2", xc, yv, tracks[net], 0.2)
                    self.via(xc, tracks[net], "Metal2", "Metal3")
                    spans[net].append(xc)
            # gate: the bar on the channel side, the contact past the last column, Metal2 to the track
            if d["kind"] == "n":
                yb0, yb1, yc = y_nt + 0.14, y_nt + 0.70, snap(y_nt + 0.42)
            else:
                yb0, yb1, yc = y_pb - 0.70, y_pb - 0.14, snap(y_pb - 0.42)
            self.box("GatPoly", f0, yb0, xg + 0.15, yb1)
            self.via(xg, yc, "GatPoly", "Metal1")
            self.box("Metal1", xg - 0.15, yc - 0.18, xg + 0.15, yc + 0.18)              # M1.d
            self.via(xg, yc, "Metal1", "Metal2")
            self.vline("Metal2", xg, yc, tracks[d["g"]], 0.2)
            self.via(xg, tracks[d["g"]], "Metal2", "Metal3")
            spans[d["g"]].append(xg)
            placed[d["name"]] = dict(x=x, cols=cols, xg=xg)
            x = xg + 0.15 + GAP
        x_end = snap(x + 0.3)
        # rail taps: a gate on a supply (a track named VDD or VSS) joined to its tie strip
        for net in ("VDD", "VSS"):
            if net in tracks:
                xt = snap(x_end)
                y_rail = y0 + TAP / 2 if net == "VSS" else y_ntap + TAP / 2
                self.via(xt, y_rail, "Metal1", "Metal2")
                self.vline("Metal2", xt, y_rail, tracks[net], 0.2)
                self.via(xt, tracks[net], "Metal2", "Metal3")
                spans[net].append(xt)
                x_end = snap(x_end + 0.8)
        row.x_end, row.y_nt, row.y_pb, row.tracks, row.spans, row.placed = x_end, y_nt, y_pb, tracks, spans, placed
        row.y0, row.y_ntap = y0, y_ntap
        return row

    def finish_row(self, row, x_right):
        """Tracks (to the spine for spine nets), tie strips, NWell, to x_right."""
        x0 = 0.0
        for net, y in row.tracks.items():
            xs = row.spans[net]
            if net in self.spine:
                xs = xs + [self.spine[net]]
                self.via(self.spine[net], y, "Metal3", "Metal4")
                self.spine_y.setdefault(net, []).append(y)
            if xs:
                self.hline("Metal3", min(xs), max(xs), y, TRACK_W)
        self.tie("ptap1", x0, x_right, row.y0)
        self.tie("ntap1", x0, x_right, row.y_ntap)
        self.box("NWell", x0 - 0.24, row.y_pb - 0.45, x_right + 0.24, row.y_ntap + TAP + 0.24)
        self.rails.append((row.y0 + TAP / 2, row.y_ntap + TAP / 2))
        return row.y_ntap + TAP + 0.24


def stage_row(k):
    """Stage k's ten FETs: names carry the stage number; nets are the top's."""
    net = {"A": f"A{k}", "Z": f"A{k + 1}", "X": f"X{k}", "Y": f"Y{k}", "NS": f"NS{k}", "PS": f"PS{k}",
           "NB": "IBIAS", "PB": "PB", "VDD": "VDD", "VSS": "VSS"}
    devices = []
    for line in STAGE:
        d = dev(line)
        d.update(name=f"XS{k}.{d['name']}", d=net[d["d"]], g=net[d["g"]], s=net[d["s"]])
        devices.append(d)
    return Row(f"stage{k}", devices)


def load_groups(k):
    """Stage node k's switched-load groups in drawing order: (units, enable, enable complement, node C)."""
    groups = [(n, e, en, f"C{k}b{b}") for b, (n, e, en) in enumerate(BINARY)] if k in (1, 2) else []
    return groups + [(SPLIT[j][(k - 1) // 2], f"T{j}", f"T{j}B", f"C{k}t{j}") for j in range(1, 8)]


UNIT_PITCH = 1.75     # unit columns of a group (the MIMs' pitch: 1.15 + MIM.b's 0.6)
GROUP_PITCH = 3.6     # from a group's last unit to the next group's first (TopMetal1 1.64 apart, TM1.b)


def load_block(dr, k, y_b, x0, stage):
    """Stage node X<k>'s switched loads as a band from y_b up, its units from x0 on. Each unit is a column: the NMOS
    (0.3/0.13) over the band's ptap strip, the PMOS (0.4/0.13) over it in the band's NWell, their X columns joined on
    Metal1 and to the node's Metal3 line between them, their C columns joined on Metal1, which rises on Metal2 past
    the ntap strip to the kit's via stack up to TopMetal1; the unit's MIM (1.15 x 1.15 um) right over it. A group's
    TopMetal1 is one plate over its stacks and MIMs (its node C); the MIMs' bottom plates are one Metal5 strip (VSS).
    A group's NMOS gates are one poly bar under the NMOS, its PMOS gates one bar over the PMOS, each with its contact
    left of the group's first unit and a Metal2 stub down to the code's track under the band; the codes' tracks run
    left to the spine. The node's line meets the stage's X track through a Metal4 jog at x0 - 1.2.
    Every unit column is drawn alike, so every unit's C wiring is the same."""
    groups = load_groups(k)
    codes = []
    for _, e, en, _ in groups:
        codes += [e, en]
    tracks = {net: snap(y_b + 0.5 + TRACK * i) for i, net in enumerate(codes)}
    y_pt = snap(max(tracks.values()) + 0.6)          # ptap strip
    y_n0 = snap(y_pt + 1.7)                          # NMOS Activ bottom
    y_x = snap(y_n0 + 0.62)                          # the node's Metal3 line
    y_p0 = snap(y_n0 + 0.95)                         # PMOS Activ bottom
    y_nt = snap(y_p0 + 1.3)                          # ntap strip
    y_s = snap(y_nt + 1.62)                          # the C stacks
    y_m = snap(y_s + 1.25)                           # the MIMs
    x = snap(x0 + 2.0)
    x_last = x
    spans = {net: [] for net in codes}
    for g, (n, e, en, c) in enumerate(groups):
        if g:
            x = snap(x + GROUP_PITCH - UNIT_PITCH)
        x_first = x
        cols0 = []
        for u in range(n):
            dr.place(dr.pcell("nmos", w=f"{TG_N:g}u", l="0.13u", ng="1"), dr.cell, x, y_n0)
            dr.place(dr.pcell("pmos", w=f"{TG_P:g}u", l="0.13u", ng="1"), dr.cell, x, y_p0)
            c0, c1 = snap(x + 0.15), snap(x + 0.66)
            dr.box("Metal1", c1 - 0.08, y_n0, c1 + 0.08, y_p0 + TG_P)          # X: NMOS to PMOS
            dr.via(c1, y_x, "Metal1", "Metal3")
            dr.box("Metal1", c0 - 0.08, y_n0, c0 + 0.08, y_nt - 0.2)          # C: NMOS to PMOS, on to Metal2
            dr.via(c0, snap(y_nt - 0.3), "Metal1", "Metal2")
            dr.vline("Metal2", c0, y_nt - 0.3, y_s, 0.2)
            dr.via(c0, y_s, "Metal2", "TopMetal1")
            xm = snap(x + 0.405 - MIM_U / 2)
            dr.place(dr.pcell("cmim", w=f"{MIM_U:g}u", l=f"{MIM_U:g}u"), dr.cell, xm, y_m)
            cols0.append(c0)
            x_last = x
            x = snap(x + UNIT_PITCH)
        x_end = x_last + 0.81
        # the gate bars and their contacts left of the group
        xe, xen = snap(x_first - 0.55), snap(x_first - 1.05)
        dr.box("GatPoly", xe - 0.15, y_n0 - 0.70, x_end - 0.34, y_n0 - 0.14)
        dr.box("GatPoly", xen - 0.15, y_p0 + TG_P + 0.14, x_end - 0.34, y_p0 + TG_P + 0.70)
        for xg, yg, net in ((xe, snap(y_n0 - 0.42), e), (xen, snap(y_p0 + TG_P + 0.42), en)):
            dr.via(xg, yg, "GatPoly", "Metal1")
            dr.box("Metal1", xg - 0.15, yg - 0.18, xg + 0.15, yg + 0.18)
            dr.via(xg, yg, "Metal1", "Metal2")
            dr.vline("Metal2", xg, yg, tracks[net], 0.2)
            dr.via(xg, tracks[net], "Metal2", "Metal3")
            spans[net].append(xg)
        # the group's TopMetal1 plate over its stacks and MIMs
        xl = min(cols0[0] - 0.82, x_first + 0.405 - MIM_U / 2 - 0.245)
        xr = max(cols0[-1] + 0.82, x_last + 0.405 + MIM_U / 2 + 0.245)
        dr.box("TopMetal1", xl, y_s - 0.82, xr, y_m + MIM_U + 0.245)
        x = snap(x_last + UNIT_PITCH)
    x_right = dr.x_right
    # the node's line, the jog to the stage's X track, the codes' tracks to the spine
    xj = snap(x0 - 1.2)
    dr.hline("Metal3", xj, x_last + 0.66, y_x, TRACK_W)
    y_xs = stage.tracks[f"X{k}"]
    stage.spans[f"X{k}"].append(xj)
    dr.via(xj, y_xs, "Metal3", "Metal4")
    dr.vline("Metal4", xj, y_xs, y_x, 0.24)
    dr.via(xj, y_x, "Metal3", "Metal4")
    for net, y in tracks.items():
        dr.via(dr.spine[net], y, "Metal3", "Metal4")
        dr.spine_y[net].append(y)
        dr.hline("Metal3", dr.spine[net], max(spans[net]), y, TRACK_W)
    # ties, NWell, the MIMs' bottom plate
    dr.tie("ptap1", 0.0, x_right, y_pt)
    dr.tie("ntap1", 0.0, x_right, y_nt)
    dr.box("NWell", -0.24, y_p0 - 0.33, x_right + 0.24, y_nt + TAP + 0.24)
    dr.rails.append((y_pt + TAP / 2, y_nt + TAP / 2))
    xs = dr.x_right + 1.0
    dr.box("Metal5", x0 + 2.0 + 0.405 - MIM_U / 2 - 0.6, y_m - 0.6, xs + 1.0, y_m + MIM_U + 0.6)
    dr.via(xs, snap(y_m + MIM_U / 2), "Metal2", "Metal5", 1, 3)
    return snap(y_m + MIM_U + 0.6 + 0.3), x_last + 0.81


def gox_block(dr, kind, x0, y0, gate_via):
    """A gate-oxide capacitor of GOX in two devices of half its width (fingers of 20 um), each over a tie strip,
    a tie strip over each, the gate bars above each device joined on Metal1 and left to x0 - 0.35, where
    gate_via(y) draws the bar's way out. D and S columns on the ties. Returns (strip ys, bar ys, right edge)."""
    w, l, ng = GOX
    wf = w / ng
    half = ng // 2
    pitch = l + 0.38
    width = 0.3 + pitch * half
    tie = "ptap1" if kind == "nmos" else "ntap1"
    strips, bars = [], []
    y = y0
    for k in range(2):
        dr.tie(tie, x0 - 0.6, x0 + width + 1.2, y)
        strips.append(y)
        ya = y + TAP + 0.42
        dr.place(dr.pcell(kind, w=f"{w / 2:g}u", l=f"{l:g}u", ng=str(half)), dr.cell, x0, ya)
        top = ya + wf
        for j in range(half + 1):                 # the columns down to their strip
            xc = x0 + 0.15 + pitch * j
            dr.box("Metal1", xc - 0.08, y + 0.4, xc + 0.08, ya + 0.01)
        dr.box("GatPoly", x0 - 0.5, top + 0.14, x0 + width - 0.34, top + 0.70)
        yb = snap(top + 0.42)
        for j in range(half):
            xf = snap(x0 + 0.15 + 0.19 + l / 2 + pitch * j)
            dr.via(xf, yb, "GatPoly", "Metal1")
        dr.via(snap(x0 - 0.35), yb, "GatPoly", "Metal1")
        dr.box("Metal1", x0 - 0.5, yb - 0.18, x0 + width - 0.4, yb + 0.18)
        bars.append(yb)
        gate_via(k, yb)
        y = top + 1.2
    dr.tie(tie, x0 - 0.6, x0 + width + 1.2, y)
    strips.append(y)
    xj = x0 + width + 0.6                         # the strips joined at the right end
    dr.box("Metal1", xj - 0.2, strips[0] + 0.09, xj + 0.2, strips[-1] + TAP - 0.09)
    return strips, bars, x0 + width


def decoupling(dr, y_top):
    """XCMN under XCBN and XCMP under XCBP below the output row (whose VSS rail is at y_top)."""
    w, l, ng = GOX
    height = 2 * (TAP + 0.42 + w / ng + 1.2) + TAP   # three strips, two devices with their bars
    y0 = snap(y_top - 3.0 - height)                  # XCMP (1 um higher) and its NWell clear of the output row
    cells = {}

    def ibias(k, yb):
        if k == 0:
            dr.via(snap(-0.35), yb, "Metal1", "Metal3")
        else:
            dr.via(snap(-0.35), yb, "Metal1", "TopMetal1")
        dr.hline("Metal3", dr.spine["IBIAS"], -0.35, yb, TRACK_W)
        dr.via(dr.spine["IBIAS"], yb, "Metal3", "Metal4")
        dr.spine_y["IBIAS"].append(yb)
        cells.setdefault("ibias", []).append(yb)

    strips_n, bars_n, right_n = gox_block(dr, "nmos", 0.0, y0, ibias)
    # XCBN over XCMN: top plate IBIAS (a tab to the upper bar's via), bottom plate VSS (down to the lowest strip)
    xm, ymim = 4.0, snap(y0 + 2.6)
    dr.place(dr.pcell("cmim", w=f"{MIM_B:g}u", l=f"{MIM_B:g}u"), dr.cell, xm, ymim)
    dr.box("TopMetal1", -1.17, ymim + MIM_B - 2.0, xm + 6.0, bars_n[1] + 0.82)
    dr.box("Metal5", xm, strips_n[0] + 0.1, xm + 2.0, ymim)
    dr.via(xm + 1.0, strips_n[0] + TAP / 2, "Metal1", "Metal5", 3, 1)
    # the strips' VSS to the output row's ptap rail
    dr.box("Metal1", right_n + 0.4, strips_n[-1] + 0.09, right_n + 0.8, y_top + TAP - 0.09)

    x0p = snap(right_n + 4.0)
    y0p = snap(y0 + 1.0)

    def pb(k, yb):
        if k == 0:
            dr.via(snap(x0p - 0.35), yb, "Metal1", "Metal2")
        else:
            dr.via(snap(x0p - 0.35), yb, "Metal1", "Metal5")
        dr.hline("Metal2", dr.spine["PB"], x0p - 0.35, yb, 0.24)
        dr.via(dr.spine["PB"], yb, "Metal2", "Metal4")
        dr.spine_y["PB"].append(yb)

    strips_p, bars_p, right_p = gox_block(dr, "pmos", x0p, y0p, pb)
    dr.box("NWell", x0p - 0.9, strips_p[0] - 0.3, right_p + 1.5, strips_p[-1] + TAP + 0.3)
    # XCBP over XCMP: bottom plate PB (up to the upper bar's via), top plate VDD (a tab to the right, down to a strip)
    xmp, ymp = snap(x0p + 4.0), snap(y0p + 2.6)
    dr.place(dr.pcell("cmim", w=f"{MIM_B:g}u", l=f"{MIM_B:g}u"), dr.cell, xmp, ymp)
    dr.box("Metal5", x0p - 0.66, ymp + MIM_B - 2.0, xmp + 2.0, bars_p[1] + 0.31)
    xv = snap(right_p + 2.6)
    dr.tie("ntap1", right_p + 1.2, xv + 1.0, strips_p[1])
    dr.via(xv, strips_p[1] + TAP / 2, "Metal1", "TopMetal1")
    dr.box("TopMetal1", xmp + MIM_B - 4.0, strips_p[1] + TAP / 2 - 0.82, xv + 0.82, strips_p[1] + TAP / 2 + 0.82)
    # the strips' VDD to the VDD strap
    for ys in strips_p:
        dr.box("Metal1", right_p, ys + 0.09, dr.x_right + 5.0, ys + TAP - 0.09)
    dr.rails_vdd_only = [ys + TAP / 2 for ys in strips_p]
    return y0, (right_p, strips_p)


def supplies(dr, y_bottom, y_top):
    """The VSS and VDD straps (Metal2, 2 um) right of the rows, each joined to its rail in every row."""
    xs, xd = dr.x_right + 1.0, dr.x_right + 4.0
    dr.vline("Metal2", xs, y_bottom, y_top, 2.0)
    dr.vline("Metal2", xd, y_bottom, y_top, 2.0)
    for y_vss, y_vdd in dr.rails:
        dr.box("Metal1", dr.x_right - 0.1, y_vss - 0.3, xs + 1.0, y_vss + 0.3)
        dr.via(xs, y_vss, "Metal1", "Metal2", 3, 1)
        dr.box("Metal1", dr.x_right - 0.1, y_vdd - 0.3, xd + 1.0, y_vdd + 0.3)
        dr.via(xd, y_vdd, "Metal1", "Metal2", 3, 1)
    for y_vdd in dr.rails_vdd_only:                   # XCMP's ntap strips
        dr.via(xd, y_vdd, "Metal1", "Metal2", 3, 1)
    dr.pin("Metal2", "VSS", xs, y_top - 1.0, 1.0)
    dr.pin("Metal2", "VDD", xd, y_top - 1.0, 1.0)
    return xs, xd


def link(dr, lower, upper, net, x=None):
    """A net from one row straight up to the next row's track on a Metal4 line: the input inverter's A1 to stage 1
    (left of stage 1's first A1 stub), stage k's output (its Z, net A<k+1>) to stage k+1 and stage 6's A7 to XMF
    (just right of the stage's FETs, through the load band between them, whose tracks start further right)."""
    x = snap(lower.x_end - 0.1) if x is None else x
    for row in (lower, upper):
        row.spans[net].append(x)
        dr.via(x, row.tracks[net], "Metal3", "Metal4")
    dr.vline("Metal4", x, lower.tracks[net], upper.tracks[net], 0.24)


SPINE_NETS = ["IBIAS", "PB"] + [f"E{b}" for b in range(3)] + \
             [f"DN{b}" for b in range(3)] + [f"T{j}" for j in range(1, 8)] + [f"T{j}B" for j in range(1, 8)]


def build(dr):
    codes = Row("codes", [dev(line) for line in INPUT + BIAS + CODES] +
                [dict(dev(line), g={"B3": "DLY3", "B4": "DLY4", "B5": "DLY5"}.get(dev(line)["g"], dev(line)["g"]))
                 for line in THERM])
    output = Row("output", [dev(line) for line in OUTPUT])
    stages = [stage_row(k) for k in range(1, 7)]
    for i, net in enumerate(SPINE_NETS):
        dr.spine[net] = snap(-1.0 - SPINE * i)
        dr.spine_y[net] = []
    dr.row(codes, 0.0)
    y = codes.y_ntap + TAP + 0.24 + 0.6
    dr.row(stages[0], y)
    link(dr, codes, stages[0], "A1", snap(min(stages[0].spans["A1"]) - 0.6))
    # the loads start past the stage's FETs (the same in every stage row); the longest row sets x_right
    x_load = snap(stages[0].x_end + 2.0)
    load_end = [x_load + 2.0 + UNIT_PITCH * sum(n for n, *_ in load_groups(k))
                + (GROUP_PITCH - UNIT_PITCH) * len(load_groups(k)) for k in range(1, 7)]
    dr.x_right = snap(max([codes.x_end] + load_end) + 2.0)
    for k, row in enumerate(stages, 1):
        if k > 1:
            dr.row(row, y)
            link(dr, stages[k - 2], row, f"A{k}")
        y_load = row.y_ntap + TAP + 0.24 + 0.6
        y, _ = load_block(dr, k, y_load, x_load, row)
        y = snap(y + 0.6)
    dr.row(output, y)
    link(dr, stages[-1], output, "A7")
    all_rows = [codes] + stages + [output]
    in_rows = {}
    for row in all_rows:
        for net in row.tracks:
            in_rows.setdefault(net, []).append(row.name)
    for net, names in in_rows.items():
        linked = net in [f"A{k}" for k in range(1, 8)]          # the stage-to-stage links
        assert len(names) == 1 or net in dr.spine or linked, f"net {net} in rows {names} has no spine line"
    for row in all_rows:
        dr.finish_row(row, dr.x_right)
    y0, _ = decoupling(dr, 0.0)
    supplies(dr, y0, output.y_ntap + TAP)
    for net, x in dr.spine.items():
        ys = dr.spine_y[net]
        assert ys, f"spine net {net} has no via"
        dr.vline("Metal4", x, min(ys) - 0.2, max(ys) + 0.2, 0.24)
    dr.pin("Metal4", "IBIAS", dr.spine["IBIAS"], max(dr.spine_y["IBIAS"]), 0.24)
    for row, nets in ((output, ["OUT", "OUTB"]), (codes, ["IN"] + [f"DLY{b}" for b in range(6)])):
        for net in nets:
            x = min(row.spans[net])
            dr.pin("Metal3", net, x, row.tracks[net], 0.24)


if __name__ == "__main__":
    pl.write_gds(DelayLine("dqs_dly"), build, sys.argv)
