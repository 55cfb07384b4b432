"""zq_replica -- layout of the ZQ calibration's front end (ospod): three replica legs drawn with pod_legs's leg, their
gate logic, the VDDQ/2 reference ladder and its two MIMs, the chopped input multiplexers, the comparator zq_cmp (its
StrongARM latch, two inverters and a NOR SR latch) with a MIM on each input, and its output stage, from the kit's own
PCells (nmos, pmos, rppd, cmim, ptap1, ntap1, via_stack) at hand-placed coordinates.

Run from the project's root: $PYTHON_EXE layout/zq_replica.py [OUT.gds] (default build/gds/zq_replica.gds, top cell
zq_replica; make layout). Schematic: circuits/zq_replica.sp (with zq_nand2, zq_nor2, zq_tg) and circuits/zq_cmp.sp;
the legs are circuits/pod_leg_pd.sp and pod_leg_pu.sp. The legs, their guard rings, their isolator rings and their
supply stacks are layout/pod_legs.py's own functions (leg_cell, place_leg, leg_supply, tie_ring, tie_frame), so a
replica leg is the array's leg shape for shape, at the sizes of pod_legs.py's RPPD and FETS tables.

Sizes: each device size of the two schematics is one constant below (GATES, TG_W, CMP_FETS, R_W, RA1_L, RB_L, RA2_L,
MLF, MIM_REF, MIM_IN). The ladder is placed from its lengths (XRB stands on XRA2's head, and VH rises beside it to
XRA1's head, for any RB_L), and every level below the pull-down legs and above the pull-up leg, the input MIMs' height
and the gates under the legs' stubs follow the leg drawing (pod_legs's outer isolator strip, supply bus and gate
contacts), so a leg resized in pod_legs.py's FETS table (with its HMAX) moves them; checks stop the build if the
gates under the stubs would collide, if a leg's FETs overrun the pitch, or if XPDZ's FET row leaves the pull-up row's
VSS line (between the legs) no room. The comparator's cells (the StrongARM half, the multiplexers, the latch) are
hand-placed for their sizes: a change of those needs their coordinates redrawn.

Floor plan (y up; y = 0 the straps' centre line, as in pod_legs):
  Legs: XPDZ (pod_leg_pd) hangs below the ZQ strap at x = -8.5 um, XPDR (pod_leg_pd) below and XPU (pod_leg_pu,
  mirrored) above the ZM strap at x = +8.5 um, one pitch (17 um) apart; each strap is the array's 5 um TopMetal1 from
  the leg's DQ stack to its port's TopMetal2 landing (2 x 4 TopVia2, as the array's pad end), 1.5 pitches (25.5 um)
  out: ZQ at x = -34, ZM at x = +34. XPU and XPDR sit on the same x, so their stubs to node M are equal. In the
  array a leg is 0 to 3 pitches from the pad end and the six write legs 1.5 on average: the replica's stub is that
  mean. The pull-down legs share one ptap1 ring (VSS) and a VSS TopMetal1 bus over their FETs, XPU has its ntap1 ring
  in NWell (VDDQ) and a VDDQ bus, each leg's sources tied to its bus by the array's own stacks.
  Double rings (SG13G2 Layout Rules, section 7.2.1, items 3 to 5, drawn as in pod_legs: XPDZ is tied to the ZQ pad):
  round the pull-down ring an N-well isolator (ntap1 in its own NWell, VDDQ), round XPU's ring a P+ isolator (ptap1,
  VSS), each ISO_GAP (0.74 um) outside its guard ring, their inner strips in the legs' gap between the X head and the
  guard ring. From the NMOS to the PMOS: P+ guard ring, N-well isolator, resistors and straps, P+ isolator, N+ guard
  ring (the rule's figure 7.3); toward the gate rows each side has its guard ring and its isolator. The N-well
  isolator is tied to the ladder's VDDQ line (Metal5, x = 16.8) on its outer strip, the P+ isolator to the pull-up
  row's VSS line (Metal2, between the legs) on both its strips; they carry no DC.
  Gate logic: each leg gate is driven by a gate right under (over) its Metal2 stub, each row on rails of its own
  ISO_GAP outside its side's isolator: below the pull-down legs a row on VDD (an inverter of BDB / BUB for each main
  gate, a NOR2 of it and CB<i> for each calibration gate), its VSS a ptap1 strip along the whole row (tied up to the
  VSS bus between the legs by a Metal5 riser at x = 0, and to the right edge's VSS line) and its VDD an ntap1 strip
  under it; above XPU a row on VDDQ (an inverter of BU, NAND2s of BU and PUCAL<i>), its VDDQ an ntap1 strip in the
  row's own NWell (fed by the ladder's VDDQ line, which starts there) and its VSS a ptap1 strip over it (tied by a
  Metal2 line down between the legs to the pull-down ring). The same row holds, left of the legs, the four code
  inverters (CB<i> = not PDCAL<i>) and, right of them, PHASE and SWAP buffered, BDB = NAND2(EN, PHB), BUB = NAND2(EN,
  PHT) and BU = not BUB (the ZQ branch has no such inverter: XPDZ's main gate GZ = not BDB is its own). A channel of
  Metal3 tracks under the row carries BDB, BUB and CB0..CB3 to the gates; Metal3 tracks over the right cluster join
  its inputs; BU rises at x = 18.8 to a track over the XPU row.
  Reference: XRA1 (76.56 um) and XRA2 (77.33 um; rppd w = 2 um, drawn straight, the kit's PCell rotated) along the
  bottom, one over the other, their right body ends aligned, VDDQ (a Metal5 line from the XPU row's VDDQ strip through
  XPU's bus) and LF at their right ends, VH and VL at their left ends; XRB (1.37 um) stands between them at x = -46,
  its lower head on VL's bar at XRA2's head, VH from its upper head beside it to XRA1's head (Metal1); the foot switch
  XMLF (ten 2 um fingers) under LF, its gate on EN; a ptap1 strip under the ladder (VSS). The MIMs XCH (VH) and XCL
  (VL), 20 x 20 um, sit beside the ZQ strap's upper edge (from y = 5.6 um), left of XPU, their Metal5 bottom plates
  one VSS plate tied down to the VSS bus; VH (Metal4) and VL (Metal3, then Metal4) run from the ladder up the left
  edge and just above the straps (y = 2.9 and 3.5 um) to the MIMs' top-plate tabs and the comparator block, with ZQ
  (Metal3) from its port.
  Comparator block (right of XPU, axis x = 29): the StrongARM latch zq_cmp in the middle, its two halves one cell
  placed twice, mirrored (input device MN1 / MN2, latch NMOS MN3 / MN4, PMOS MP1 / MP2 on the latch NMOS's gate,
  precharges MP3..MP6), the tail MN0, the T bar and CLK on the axis; OA and OB cross the axis to the other half's
  gates on Metal2 at equal lengths (one over, one under the gates' level); the two levels of transmission-gate
  multiplexers on its sides, PHASE below and SWAP above, mirrored (lines A and B across on Metal4, equal lengths,
  INP and INN to the input devices' gates mirrored). Over it the SR latch row, one cell placed twice, mirrored: in
  each half the latch's NOR2 next to the axis (QB = NOR(IA, Q) on the left, Q = NOR(IB, QB) on the right, IA / IB on
  the finger next to the output) and the inverter IA = not OA (IB = not OB) outside it, drawn mirrored so that its
  output faces the NOR2; OA (OB) rises from the StrongARM half and jogs out to the inverter on Metal2 under the row.
  The outputs rise on Metal2 and cross the axis on Metal3 to the other NOR2's input (QB at y = 26.4, Q at 27.0 um,
  each B input on Metal2 from its contact), and go on at their level to the output multiplexer and the inverter to
  CMP at the row's left end. VDD comes up the axis (Metal2) from the StrongARM's tie strip to the latch row's. The
  input MIMs XCIP (INP, left) and XCIN (INN, right), 10 x 10 um, lie over the comparator's upper half mirrored about
  the axis (their TopMetal1 plates 1.72 um apart, TM1.b's 1.64 plus the plates' overhang), one Metal5 VSS bottom plate
  under both tied to the right edge's VSS line; each top plate's TopMetal1 tab comes down at u = 4.8 um from the axis
  to its input's Metal3 line between the SWAP multiplexer and the input device. ZQ and ZM are sensed at their ports'
  landings (no current flows in the sense lines), so the comparator compares the pads' voltages: the stub and the leg
  are both inside what is calibrated.
  Ports: each a text on its metal's label purpose (25) over a pin shape (purpose 2) in the top cell: ZQ and ZM on
  TopMetal2, VSS and VDDQ on their TopMetal1 buses, VDD on the row's ntap1 strip (Metal1), PDCAL0..3, PUCAL0..3,
  PHASE, SWAP and CMP on Metal2, EN and CLK on Metal3.

Currents and ratings (SG13G2 Process Specification, section 2.15, 11 years at 105 degC, the figures pod_legs.py's
header uses: Metal1 1 mA/um, Metal2 to Metal4 2 mA/um (Metal5 is the same thin metal), TopMetal1 15 mA/um, a contact
0.3 mA, Via1 to Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA; section 2.8 for rppd, 1.2 mA/um):
  The ZQ branch (VDDQ through the bench 240 ohm, the pad and XPDZ) carries at most about 3.2 mA: 1.26 V over 240 ohm
  and the leg at code 15 at the fast corner (158 ohm at 0.5 VDDQ, circuits/pod_leg_pd.sp). The inner branch (XPU and
  XPDR at code 15 in series across the whole VDDQ) at most about 4.0 mA (154 + 158 ohm at fast); the replica's bench
  holding ZM at 0.5 VDDQ puts at most about 4.2 mA into ZM. A replica leg is the array's leg, whose wiring is rated
  for 8 mA (pod_legs.py's header: its stacks 14 mA and more, its source columns 1.3 mA a column at 8 mA); the strap
  stubs, 5 um of TopMetal1, carry 75 mA, the ports' 2 x 4 TopVia2 80 mA. The branch enables are exclusive (PHASE
  picks one), so VSS and VDDQ carry one branch at a time, at most 4.2 mA, on 5 um buses (75 mA) and the array's
  supply stacks (24 mA of Via4, 28 mA of TopVia1).
  The ladder carries at most about 70 uA (1.26 V over 20.4 kohm less the fast corner's spread): rppd 2 um (2.4 mA),
  its heads' contact bars, the Metal5 line from the VDDQ bus (0.6 um, 1.2 mA) and the foot switch's ten fingers hold
  it many times over. The logic and the comparator draw leakage and the charge of their gates at each decision
  (tens of uA on average); their Metal1 tie strips (0.6 um, 0.6 mA) and the Metal2 and Metal5 supply lines
  (0.3 and 0.6 um, 0.6 and 1.2 mA) are far inside. The sense lines (ZQ, ZM, VH, VL, A, B, INP, INN) carry no DC.

Measured (signoff run signoff/zq_replica.toml, the whole configuration, 2026-12-21, two cores, on this script's
drawing with the double rings; the net figures from its extraction,
build/signoff/zq_replica/netlists/zq_replica.spice; the figures before the rings in the design note "zq_replica: the
replica's layout, what its first runs of the kit's checks found, and what the drawn legs add", section "The double
rings"):
  DRC: no violation in the kit's KLayout decks (sign-off's front, back and extra runs, latch-up rules included).
  LVS: 151 devices and 18 ports match (the legs' fingers and the rest as drawn, sizes within 1 %).
  Area: 6014.3 um^2 (the bounding box, about 88.0 x 68.4 um; the input MIMs' bottom plate sets its right edge).
  Extraction (parasitics "rc"): 427.5 fF and 1570 resistors of wiring.
  The rows (bench zqrep on this extraction, the board's 240 ohm on ZQ itself; tt / slow / fast): the pull-down leg
  at 0.5 VDDQ 243.99 / 239.87 / 248.78 ohm (codes 5 / 11 / 2), the pull-up 239.67 / 232.96 / 253.82 ohm
  (6 / 12 / 2), the disabled replica 0.0038 / 0.0067 / 0.0090 uA; over 16 mismatch samples at tt the pull-down
  240.07 to 246.79 ohm and the pull-up 238.78 to 241.44 ohm (mean -/+ 3 sigma). Every figure lies inside its row.
Earlier runs, on earlier drawings of the block (the legs and the comparator as now; not rerun on this one):
  Wire resistance, the extraction's resistors solved as a network between the port's label and the leg resistor's
  head (a run outside sign-off, on the drawing before XRB was shortened and moved, which touched no leg): ZQ to
  XPDZ 1.960 ohm, ZM to XPU 1.959 ohm, ZM to XPDR 1.959 ohm. The same solve on the array's extraction gives its
  recorded 1.873 ohm for leg 0 at the pad end and 1.928 / 1.989 / 2.051 ohm one, two and three pitches out
  (pod_legs.py's header): the replica's legs sit between a one- and a two-pitch leg, as drawn.
  The comparator's thresholds on the extraction of commit ee843b2's drawing (2026-12-20, before the legs' repairs;
  ospod.char.zq's threshold search in the sign-off bench ron, tt / slow / fast): +1.57 / +1.63 / +1.47 mV with
  SWAP 0 and -4.18 / -3.83 / -4.71 mV with SWAP 1, as offsets of V(ZQ) from VDDQ/2: their mean (the reference's VL,
  0.002 VDDQ under VDDQ/2, and the foot switch) about -1.3 mV, and half their difference the drawn comparator's own
  offset, about 2.9 mV, which the two SWAP states cancel.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402
import pod_legs as pl  # noqa: E402  (the leg cell, its ring and supply, the drawing helpers; it builds nothing on import)
from pod_legs import PITCH, STRAP_W, TAP, GATE_STUB, ISO_GAP, snap  # noqa: E402

# ---- Placement (um). y = 0 is the straps' centre line, as in pod_legs. ----
XZ = -PITCH / 2          # XPDZ, on the ZQ strap
XM = PITCH / 2           # XPDR (below) and XPU (above), on the ZM strap
STUB = 1.5 * PITCH       # a replica leg's stack to its port: a leg halfway between one and two pitches out
X_ZQ = XZ - STUB         # the ports' TopMetal2 landings
X_ZM = XM + STUB
PORT_HALF = 4.5          # the strap runs this far past a port's centre (its 2 x 4 TopVia2 landing is 7.8 um wide)

# Logic rows: each gate is an NMOS above and a PMOS below a 1.1 um gap that holds the gate contacts (at Y_C). Every
# level below the pull-down legs and above the pull-up leg follows pod_legs's leg drawing (its outer isolator strip,
# pl.Y_ISO_OUT, which its tallest finger sets), so that a leg resized in pod_legs.py's FETS table moves the rows,
# the channel, the ladder and the foot switch with it; the gate x positions follow the leg's own gate contacts.
# Each row has rails of its own, ISO_GAP outside its side's isolator ring (as the isolator lies outside the guard ring).
Y_TIE_PD = pl.Y_ISO_OUT - ISO_GAP - TAP   # the pull-down row's own VSS ptap1 strip (Activ bottom), under its isolator
Y_TIE_PU = -pl.Y_ISO_OUT + ISO_GAP        # the pull-up row's own VDDQ ntap1 strip (Activ bottom), over the P+ isolator
Y_C_PD = Y_TIE_PD - 2.06                  # the row under the pull-down legs (VDD), between its VSS and VDD strips
Y_C_PU = Y_TIE_PU + TAP + 2.15            # the row over the pull-up leg (VDDQ), between its VDDQ and VSS strips
GAP_HALF = 0.55
Y_VSS_PD = Y_TIE_PD + 0.09                # the pull-down row's VSS strip, Metal1 bottom edge
Y_VDD_TAP = Y_C_PD - 3.93                 # the VDD ntap1 strip under the row (Activ bottom)
Y_VDD_PD = Y_VDD_TAP + TAP - 0.09         # its Metal1 top edge
Y_VDDQ_PU = Y_TIE_PU + TAP - 0.09         # the pull-up row's VDDQ strip, Metal1 top edge
Y_VSS_TAP_PU = Y_C_PU + 2.05              # the VSS ptap1 strip over the pull-up row (Activ bottom)
Y_VSS_PU = Y_VSS_TAP_PU + 0.09            # its Metal1 bottom edge

# Metal3 tracks: the channel under the pull-down row, the right cluster's inputs above it, BU over the pull-up row.
TRACK_W = 0.3
CHANNEL = {name: Y_VDD_TAP - 0.77 - 0.7 * k for k, name in enumerate(["BDB", "BUB", "CB0", "CB1", "CB2", "CB3"])}
Y_PORT_IN = Y_VDD_TAP - 4.97   # the channel's input ports (PDCAL<i>, PHASE, SWAP) end their Metal2 lines here
UPPER = {name: Y_C_PD + 3.6 + 0.7 * k for k, name in enumerate(["PHB", "PHT", "EN", "SWB", "BU"])}
Y_BU_TOP = Y_C_PU + 3.41       # BU over the pull-up row
Y_PUCAL = Y_C_PU + 4.01        # PUCAL<i> labels

LAYERS = dict(pl.LAYERS, pSD=(14, 0))
METALS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


class Replica(pl.Drawing):
    """The drawing, with the few shapes this block adds to pod_legs's. Shapes go into self.cell: the top cell, or
    a small cell drawn once and placed twice (mirrored) where two halves must be mirror images."""

    def __init__(self, top_name):
        super().__init__(top_name)
        self.cell = self.top

    def subcell(self, name):
        self.cell = self.ly.create_cell(name)
        return self.cell

    def put(self, cell, trans):
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def rect(self, into, layer, x0, y0, x1, y1):
        into.shapes(self.ly.layer(*LAYERS[layer])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def box(self, layer, x0, y0, x1, y1):
        self.rect(self.cell, layer, x0, y0, x1, y1)

    def hline(self, layer, x0, x1, y, w):
        self.box(layer, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)

    def vline(self, layer, x, y0, y1, w):
        self.box(layer, x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)

    def via(self, x, y, bottom, top_, cols=1, rows=1, tcols=1, trows=1, pad=(0.38, 0.38)):
        """The kit's via stack; a stack through several metals gets a pad of the smallest area (Mn.d) on each
        metal it passes."""
        self.vias(self.cell, x, y, bottom, top_, cols, rows, tcols, trows)
        i, j = METALS.index(bottom), METALS.index(top_)
        for metal in METALS[i + 1:j]:
            if metal.startswith("Metal") and metal != "Metal1":
                x, y = snap(x), snap(y)
                self.box(metal, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)

    def pin(self, layer, text, x, y, size=0.2):
        self.label(self.top, layer, text, x, y, size)

    def mos(self, kind, w, ng, x, y, l=0.13):
        """A kit MOS with its Activ's lower left at (x, y); returns its column and finger centres (x)."""
        self.place(self.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng)), self.cell, x, y)
        pitch = l + 0.38
        cols = [x + 0.15 + pitch * k for k in range(ng + 1)]
        fingers = [x + 0.15 + 0.19 + l / 2 + pitch * k for k in range(ng)]
        return cols, fingers

    def polycon(self, x, y):
        """A gate contact: the kit's GatPoly-Metal1 stack and a Metal1 pad of the smallest area (M1.d)."""
        self.via(x, y, "GatPoly", "Metal1")
        self.box("Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)


# Device sizes, each once, as in circuits/zq_replica.sp and circuits/zq_cmp.sp (um). The legs' sizes are pod_legs.py's
# (RPPD and FETS), drawn by its leg_cell.
# Static gates: (NMOS total width, fingers), (PMOS total width, fingers); a NAND2's NMOS and a NOR2's PMOS are its
# series stack, one finger per input.
GATES = {
    "inv": ((0.5, 1), (1.0, 1)),      # the logic's inverters (PHASE, SWAP, code complements, BU, the leg main gates)
    "nand2": ((2.0, 2), (2.0, 2)),    # zq_nand2: NMOS 1u each in the stack, PMOS 1u each
    "nor2": ((1.0, 2), (4.0, 2)),     # zq_nor2: NMOS 0.5u each, PMOS 2u each in the stack
    "inv2": ((1.0, 1), (2.0, 1)),     # the output inverter to CMP (XMON / XMOP)
    "cinv": ((1.0, 1), (0.5, 1)),     # zq_cmp's inverters IA, IB (XMIAN / XMIAP, XMIBN / XMIBP)
    "lnor2": ((1.0, 2), (4.0, 2)),    # zq_cmp's NOR SR latch: NMOS 0.5u each, PMOS 2u each in the stack
}
TG_W = (1.0, 2.0)                     # zq_tg: NMOS, PMOS (one finger each; a multiplexer cell holds two)
# zq_cmp's StrongARM latch: (width, fingers, length).
CMP_FETS = {"MN0": (2.0, 2, 0.13), "MN1": (4.0, 2, 0.5), "MN3": (2.0, 2, 0.13), "MP1": (2.0, 1, 0.13),
            "MP3": (1.0, 1, 0.13), "MP5": (1.0, 1, 0.13)}
# The reference ladder (rppd, drawn straight) and its foot switch.
R_W = 2.0                             # XRA1, XRB, XRA2 width
RA1_L = 76.56                         # XRA1 (VDDQ to VH): VH = VDDQ/2 + 0.0085 VDDQ
RB_L = 1.37                           # XRB (VH to VL): the two taps 0.0105 VDDQ apart
RA2_L = 77.33                         # XRA2 (VL to LF): VL = VDDQ/2 - 0.002 VDDQ with the foot switch
MLF = (20.0, 10)                      # XMLF (width, fingers)
MIM_REF = 20.0                        # XCH, XCL: side of the square cap_cmim on VH and VL
MIM_IN = 10.0                         # XCIP, XCIN: side of the square cap_cmim on INP and INN
# Which template each gate is drawn with.
TOPOLOGY = {"inv": "inv", "inv2": "inv", "cinv": "inv", "nand2": "nand2", "nor2": "nor2", "lnor2": "nor2"}


def gate(dr, kind, x0, yc, y_vss, y_vdd, ins, out):
    """One static gate: NMOS above, PMOS below the contact gap at yc; x0 is the Activ's left edge.
    ins: per input finger, the y its Metal2 line runs to from the contact (None: no line). out: the output's
    exits, a list of ("up" | "down", y_end, Metal2 width[, x[, "pmos"]]): an inverter's leaves its left edge (up
    from the NMOS, down from the PMOS), a NOR2's its NMOS bar and a NAND2's its PMOS bar, at the bar's middle column
    unless x is given; "pmos" makes a NOR2's leave from its PMOS's column 0 (x = x0 + 0.15) through a via of its own.
    y_vss and y_vdd: the supply strips' Metal1 edges. Returns the output's exit x and the inputs' x."""
    (wn, ngn), (wp, ngp) = GATES[kind]
    kind = TOPOLOGY[kind]
    wfn, wfp = wn / ngn, wp / ngp
    yn, yp = yc + GAP_HALF, yc - GAP_HALF            # NMOS bottom, PMOS top
    ncols, fingers = dr.mos("nmos", wn, ngn, x0, yn)
    pcols, _ = dr.mos("pmos", wp, ngp, x0, yp - wfp)
    xs = []
    for k, xf in enumerate(fingers):                 # the fingers joined across the gap, a contact on each
        dr.box("GatPoly", xf - 0.065, yp + 0.18 - 0.01, xf + 0.065, yn - 0.18 + 0.01)
        dr.polycon(xf, yc)
        xs.append(xf)
        if ins[k] is not None:
            dr.via(xf, yc, "Metal1", "Metal2")
            dr.vline("Metal2", xf, yc, ins[k], 0.2)
    # Y: NMOS column 0 to PMOS column 0 along the left edge, clear of the first contact's pads.
    dr.box("Metal1", x0 - 0.27, yn, x0 + 0.23, yn + wfn)
    dr.box("Metal1", x0 - 0.27, yp - wfp, x0 + 0.23, yp)
    dr.box("Metal1", x0 - 0.27, yp - wfp / 2, x0 + 0.07, yn + wfn / 2)
    nmid, pmid = yn + wfn / 2, yp - wfp / 2
    if kind == "nor2":                                # the NMOS's outer columns (both Y) joined on Metal2
        for xc in (ncols[0], ncols[2]):
            dr.via(xc, nmid, "Metal1", "Metal2")
        dr.box("Metal2", ncols[0] - 0.145, nmid - 0.1, ncols[2] + 0.145, nmid + 0.1)
        x_out = ncols[1]
    elif kind == "nand2":                             # the PMOS's outer columns (both Y) joined on Metal2
        for xc in (pcols[0], pcols[2]):
            dr.via(xc, pmid, "Metal1", "Metal2")
        dr.box("Metal2", pcols[0] - 0.145, pmid - 0.1, pcols[2] + 0.145, pmid + 0.1)
        x_out = pcols[1]
    else:
        x_out = x0 - 0.1
    for direction, y_end, width, *at in out:
        x_exit = at[0] if at else x_out             # a bar's exit may leave from any point of the bar
        if at[1:] == ["pmos"]:                      # from the PMOS's column 0 (the output's Metal1 joins it)
            y_from = pmid
            dr.via(x_exit, y_from, "Metal1", "Metal2")
        elif kind in ("nor2", "nand2"):
            y_from = nmid if kind == "nor2" else pmid
        else:
            y_from = nmid if direction == "up" else pmid
            dr.via(x_exit, y_from, "Metal1", "Metal2")
        dr.vline("Metal2", x_exit, y_from, y_end, width)
        x_out = x_exit
    # Supplies: the NMOS source column up to the VSS strip, the PMOS source column down to the supply strip.
    xs_n = ncols[2] if kind == "nand2" else ncols[1]
    xs_p = pcols[2] if kind == "nor2" else pcols[1]
    dr.box("Metal1", xs_n - 0.08, yn + wfn - 0.01, xs_n + 0.08, y_vss + 0.01)
    dr.box("Metal1", xs_p - 0.08, y_vdd - 0.01, xs_p + 0.08, yp - wfp + 0.01)
    return x_out, xs


def tie_strip(dr, kind, x0, x1, y0):
    """A tie strip of the kit's ptap1 / ntap1 from x0 to x1, its Activ from y0 up, with its Metal1 strip."""
    dr.place(dr.pcell(kind, w=f"{x1 - x0:.3f}u", l=f"{TAP:.3f}u"), dr.cell, x0, y0)
    dr.box("Metal1", x0 + 0.14, y0 + 0.09, x1 - 0.14, y0 + TAP - 0.09)


def cmp_mos(dr, name, kind, x, y):
    """One of zq_cmp's StrongARM devices at its size in CMP_FETS (the half's placement is drawn for these sizes)."""
    w, ng, l = CMP_FETS[name]
    return dr.mos(kind, w, ng, x, y, l=l)


def legs(dr):
    """The three replica legs, their tie rings, supply rails, strap stubs and ports. Returns the gate contacts."""
    top = dr.top
    cells = {side: pl.leg_cell(dr, side) for side in ("pd", "pu")}
    assert max(span for _, _, span in cells.values()) + 1.4 <= PITCH, "the FETs of a leg do not fit the pitch"
    dr.leg_span = {side: span for side, (_, _, span) in cells.items()}
    contacts = {}
    for name, side, xk in (("XPDZ", "pd", XZ), ("XPDR", "pd", XM), ("XPU", "pu", XM)):
        leg, gates, _ = cells[side]
        pl.place_leg(dr, top, side, leg, xk)
        pl.leg_supply(dr, top, side, xk, gates)
        f = 1 if side == "pd" else -1
        contacts[name] = {g: (xk + xg, f * yg) for g, (xg, yg) in gates.items()}
    pl.tie_ring(dr, top, "pd", -PITCH - TAP, PITCH + TAP, [-PITCH, 0, PITCH])
    pl.tie_ring(dr, top, "pu", XM - PITCH / 2 - TAP, XM + PITCH / 2 + TAP, [XM - PITCH / 2, XM + PITCH / 2])
    # The isolators round the guard rings (pod_legs's tie frames at its levels): an N-well isolator (ntap1, VDDQ)
    # round the pull-down ring, a P+ isolator (ptap1, VSS) round the pull-up ring, each ISO_GAP outside it. Their ties:
    # the ladder's VDDQ line (ladder) and the pull-up row's VSS line (pu_row_supplies).
    x_nw = PITCH + TAP + ISO_GAP + TAP
    pl.tie_frame(dr, top, "ntap1", 1, -x_nw, x_nw, pl.Y_ISO_IN, pl.Y_ISO_OUT)
    pl.tie_frame(dr, top, "ptap1", -1, XM - PITCH / 2 - TAP - ISO_GAP - TAP, XM + PITCH / 2 + TAP + ISO_GAP + TAP,
                 pl.Y_ISO_IN, pl.Y_ISO_OUT)
    dr.pin("TopMetal1", "VSS", 0, pl.Y_BUS, 2.0)
    dr.pin("TopMetal1", "VDDQ", XM, -pl.Y_BUS, 2.0)
    # The strap stubs (TopMetal1, as wide as the array's strap) from each leg's DQ stack to its port.
    dr.box("TopMetal1", X_ZQ - PORT_HALF, -STRAP_W / 2, XZ + 4.41, STRAP_W / 2)
    dr.box("TopMetal1", XM - 4.41, -STRAP_W / 2, X_ZM + PORT_HALF, STRAP_W / 2)
    for name, x in (("ZQ", X_ZQ), ("ZM", X_ZM)):
        dr.via(x, 0, "TopMetal1", "TopMetal2", 1, 1, 4, 2)      # the pad end: 2 x 4 TopVia2, as in pod_legs
        dr.pin("TopMetal2", name, x, 0, 2.0)
    return contacts


def drop(dr, x, y_track):
    """A Metal2 line's end on a Metal3 track."""
    dr.via(x, y_track, "Metal2", "Metal3")


def track(dr, name, y, xs):
    """A Metal3 track over the x of the lines it joins."""
    dr.hline("Metal3", min(xs), max(xs), y, TRACK_W)


def leg_rows(dr, contacts):
    """The gate logic of the three legs, each gate under (over) its leg gate's stub: the pull-down legs' main gate an
    inverter of its branch's enable complement, each calibration gate a NOR2 of it and the code's complement;
    the pull-up leg's a VDDQ inverter of BU and NAND2s of BU and PUCAL<i>. Returns the x each channel track needs."""
    need = {name: [] for name in CHANNEL}
    need["BU"] = []
    spans = {"pd": [], "pu": []}
    for leg, enable in (("XPDZ", "BDB"), ("XPDR", "BUB")):
        for g, (xs, yg) in contacts[leg].items():
            if g == "G":
                spans["pd"].append(gate_span("inv", xs + 0.1))
                x_out, ins = gate(dr, "inv", xs + 0.1, Y_C_PD, Y_VSS_PD, Y_VDD_PD, [CHANNEL[enable]],
                                  [("up", yg, GATE_STUB)])
                need[enable].append(ins[0])
            else:
                cb = "CB" + g[1]
                spans["pd"].append(gate_span("nor2", xs - 0.66))
                x_out, ins = gate(dr, "nor2", xs - 0.66, Y_C_PD, Y_VSS_PD, Y_VDD_PD, [CHANNEL[enable], CHANNEL[cb]],
                                  [("up", yg, GATE_STUB)])
                need[enable].append(ins[0])
                need[cb].append(ins[1])
            for name, x in zip([enable] if g == "G" else [enable, "CB" + g[1]], ins):
                drop(dr, x, CHANNEL[name])
    for g, (xs, yg) in contacts["XPU"].items():
        if g == "G":
            spans["pu"].append(gate_span("inv", xs + 0.1))
            x_out, ins = gate(dr, "inv", xs + 0.1, Y_C_PU, Y_VSS_PU, Y_VDDQ_PU, [Y_BU_TOP], [("down", yg, GATE_STUB)])
        else:
            spans["pu"].append(gate_span("nand2", xs - 0.66))
            x_out, ins = gate(dr, "nand2", xs - 0.66, Y_C_PU, Y_VSS_PU, Y_VDDQ_PU, [Y_BU_TOP, Y_PUCAL],
                              [("down", yg, GATE_STUB)])
            dr.pin("Metal2", "PUCAL" + g[1], ins[1], Y_PUCAL)
        drop(dr, ins[0], Y_BU_TOP)
        need["BU"].append(ins[0])
    for row, cells in spans.items():          # the legs' gate stubs set these places: the gates must not collide
        cells.sort()
        for (_, right), (left, _) in zip(cells, cells[1:]):
            assert left - right >= 0.4, f"the {row} row's gates under the leg's stubs overlap (resized leg FETs?)"
    return need


def gate_span(kind, x0):
    """A gate's x extent in the rows: its output's Metal1 on the left to its Activ's right edge."""
    ngn, ngp = GATES[kind][0][1], GATES[kind][1][1]
    return x0 - 0.27, x0 + 0.51 * max(ngn, ngp) + 0.30


# The pull-down row's side clusters, and the lines they send on.
X_CB = [-(PITCH + TAP) - 9.42 + 2.2 * i for i in range(4)]   # CB<i> = not PDCAL<i>, left of the ring
X_RIGHT = PITCH + TAP + 2.22             # the right cluster's first Activ edge, then a cell each 2.2 um
X_EN = 37.5                              # EN's line from its track down to the ladder's foot switch
X_BU = 18.8                              # BU's line up to the pull-up row
# The comparator block's controls: PHB and PHT rise to their buses under the block; SWB and SWT turn right on
# Metal3 and rise along the right edge to their buses over the input multiplexers.
Y_PHB, Y_PHT = 4.1, 4.7
Y_SW_JOG = {"SWB": Y_C_PD + 7.5, "SWT": Y_C_PD + 8.1}
X_SW = {"SWB": 37.3, "SWT": 37.9}


def clusters(dr, need):
    """The pull-down row's two side clusters: the code complements on the left; on the right PHASE and SWAP
    buffered, the branch enables BDB = NAND2(EN, PHB), BUB = NAND2(EN, PHT) and BU = not BUB."""
    # The row's own VSS strip along the whole row, tied up to the pull-down legs' VSS bus between the legs (x = 0,
    # a Metal5 riser) and to the right edge's VSS line (comparator).
    tie_strip(dr, "ptap1", X_CB[0] - 0.8, X_VSS + 0.4, Y_TIE_PD)
    dr.via(0, Y_TIE_PD + TAP / 2, "Metal1", "Metal5")
    dr.vline("Metal5", 0, Y_TIE_PD + TAP / 2, pl.Y_BUS, 0.6)
    dr.via(0, pl.Y_BUS, "Metal5", "TopMetal1")
    tie_strip(dr, "ntap1", X_CB[0] - 0.8, X_VDD + 0.4, Y_VDD_TAP)
    dr.box("NWell", X_CB[0] - 0.8 - 0.24, Y_VDD_TAP - 0.24, X_VDD + 0.4 + 0.24, Y_C_PD - GAP_HALF + 0.31)
    dr.pin("Metal1", "VDD", X_CB[0], Y_VDD_TAP + TAP / 2, 0.4)
    for i, x0 in enumerate(X_CB):
        x_out, ins = gate(dr, "inv", x0, Y_C_PD, Y_VSS_PD, Y_VDD_PD, [Y_PORT_IN], [("down", CHANNEL[f"CB{i}"], 0.2)])
        dr.pin("Metal2", f"PDCAL{i}", ins[0], Y_PORT_IN)
        drop(dr, x_out, CHANNEL[f"CB{i}"])
        need[f"CB{i}"].append(x_out)
    x = [X_RIGHT + 2.2 * k for k in range(7)]
    up = UPPER
    # I1: PHB = not PHASE
    phb, ins = gate(dr, "inv", x[0], Y_C_PD, Y_VSS_PD, Y_VDD_PD, [Y_PORT_IN], [("up", Y_PHB, 0.2)])
    dr.pin("Metal2", "PHASE", ins[0], Y_PORT_IN)
    drop(dr, phb, up["PHB"])
    # N_D: BDB = NAND2(EN, PHB)
    bdb, (en1, phb1) = gate(dr, "nand2", x[1], Y_C_PD, Y_VSS_PD, Y_VDD_PD, [up["EN"], up["PHB"]],
                            [("down", CHANNEL["BDB"], 0.2)])
    drop(dr, en1, up["EN"]), drop(dr, phb1, up["PHB"]), drop(dr, bdb, CHANNEL["BDB"])
    # I2: PHT = not PHB
    pht, (phb2,) = gate(dr, "inv", x[2], Y_C_PD, Y_VSS_PD, Y_VDD_PD, [up["PHB"]], [("up", Y_PHT, 0.2)])
    drop(dr, phb2, up["PHB"]), drop(dr, pht, up["PHT"])
    # N_U: BUB = NAND2(EN, PHT)
    bub, (en2, pht1) = gate(dr, "nand2", x[3], Y_C_PD, Y_VSS_PD, Y_VDD_PD, [up["EN"], up["PHT"]],
                            [("down", CHANNEL["BUB"], 0.2)])
    drop(dr, en2, up["EN"]), drop(dr, pht1, up["PHT"]), drop(dr, bub, CHANNEL["BUB"])
    # BU = not BUB, up to the pull-up row (the ZQ branch needs no such inverter: GZ = not BDB is XPDZ's own)
    bu, (bub1,) = gate(dr, "inv", x[4], Y_C_PD, Y_VSS_PD, Y_VDD_PD, [CHANNEL["BUB"]], [("up", up["BU"], 0.2)])
    drop(dr, bub1, CHANNEL["BUB"]), drop(dr, bu, up["BU"])
    # SWB = not SWAP, SWT = not SWB
    swb, ins = gate(dr, "inv", x[5], Y_C_PD, Y_VSS_PD, Y_VDD_PD, [Y_PORT_IN], [("up", Y_SW_JOG["SWB"], 0.2)])
    dr.pin("Metal2", "SWAP", ins[0], Y_PORT_IN)
    drop(dr, swb, up["SWB"])
    swt, (swb1,) = gate(dr, "inv", x[6], Y_C_PD, Y_VSS_PD, Y_VDD_PD, [up["SWB"]], [("up", Y_SW_JOG["SWT"], 0.2)])
    drop(dr, swb1, up["SWB"])
    need["BDB"] += [bdb]
    need["BUB"] += [bub, bub1]
    track(dr, "PHB", up["PHB"], [phb, phb1, phb2])
    track(dr, "PHT", up["PHT"], [pht, pht1])
    track(dr, "EN", up["EN"], [en1, en2, X_EN])
    drop(dr, X_EN, up["EN"])
    dr.pin("Metal3", "EN", X_EN, up["EN"])
    track(dr, "SWB", up["SWB"], [swb, swb1])
    for net, xs in (("SWB", swb), ("SWT", swt)):
        drop(dr, xs, Y_SW_JOG[net])
        drop(dr, X_SW[net], Y_SW_JOG[net])
        track(dr, net, Y_SW_JOG[net], [xs, X_SW[net]])
    # BU: along its track to X_BU, up past the pull-up leg's ring, and over the pull-up row.
    track(dr, "BU", up["BU"], [bu, X_BU])
    drop(dr, X_BU, up["BU"])
    dr.vline("Metal2", X_BU, up["BU"], Y_BU_TOP, 0.2)
    drop(dr, X_BU, Y_BU_TOP)
    track(dr, "BU", Y_BU_TOP, need["BU"] + [X_BU])
    for name, y in CHANNEL.items():
        track(dr, name, y, need[name])
    return {"PHB": phb, "PHT": pht, "SWB": swb, "SWT": swt}


def pu_row_supplies(dr):
    """The pull-up row's rails: its VDDQ strip (ntap1 in the row's own NWell, apart from the pull-up ring's beyond the
    P+ isolator; fed by the ladder's VDDQ line, ladder) and its VSS strip over it, tied by a Metal2 line to the
    pull-down ring's inner strip (between the legs), which ties the P+ isolator's two strips on its way."""
    x0, x1 = -1.4, XM + PITCH / 2
    tie_strip(dr, "ptap1", x0, x1, Y_VSS_TAP_PU)
    xa, xb = XM - PITCH / 2 - TAP, XM + PITCH / 2 + TAP
    tie_strip(dr, "ntap1", xa, xb, Y_TIE_PU)
    dr.box("NWell", xa - 0.24, Y_TIE_PU - 0.24, xb + 0.24, Y_C_PU - GAP_HALF + 0.31)
    # Between XPDZ's X sheet (its FET row's span, from the leg drawing) and the rings' tie stacks at x = 0.
    xv = snap(XZ + dr.leg_span["pd"] / 2 + 0.405)
    assert xv + 0.1 + 0.21 <= -0.35, "the pull-up row's VSS line has no room beside XPDZ (a leg with more fingers?)"
    dr.via(xv, Y_VSS_TAP_PU + TAP / 2, "Metal1", "Metal2")
    dr.via(xv, pl.Y_TAP_IN + TAP / 2, "Metal1", "Metal2")
    dr.vline("Metal2", xv, pl.Y_TAP_IN + TAP / 2, Y_VSS_TAP_PU + TAP / 2, 0.2)
    for y in (-pl.Y_ISO_IN - TAP / 2, -pl.Y_ISO_OUT - TAP / 2):          # the P+ isolator's strips on the way
        dr.via(xv, y, "Metal1", "Metal2")


# The reference ladder: XRA1 and XRA2 straight (rppd R_W wide, RA1_L and RA2_L long), lying along x one above the
# other with their right body ends at X_RA, their VH and VL heads at the left end with XRB standing between them
# (its lower head at XRA2's level, its body upwards, RB_L long), VDDQ and LF at the right end, the foot switch XMLF
# under LF. The levels follow the pull-down row (and so the leg drawing).
X_RA = 35.2              # the rotated resistors' right body end
Y_RA1 = Y_VDD_TAP - 7.57 # XRA1's lower body edge (its body from Y_RA1 to Y_RA1 + R_W)
Y_RA2 = Y_RA1 - 3.0
X_RB = -46.0             # XRB's left body edge (1.2 um from the long resistors' left heads: EXTB.b and .c with XRB short)
X_VH_JOG = X_RB + R_W + 0.4   # VH's Metal1 riser beside XRB, from XRA1's head up to XRB's upper head
Y_MLF = Y_RA2 - 4.0      # XMLF's Activ bottom
X_MLF = 29.8
Y_TIE_BOT = Y_RA2 - 6.7  # the VSS ptap1 strip under the ladder
X_VSS = 38.6             # the VSS line (Metal2) from the bottom strip up the right edge
X_VDD = 39.4             # the VDD line (Metal2) from the VDD strip up the right edge
X_VDDQ = 16.8            # the ladder's VDDQ (Metal5) from the pull-up bus down
Y_VDDQ_RUN = Y_RA1 + 2.7


def rppd(dr, length):
    return dr.pcell("rppd", w=f"{R_W:g}u", l=f"{length:g}u", b="0")


def ladder(dr):
    """The reference ladder and its foot switch. Returns the Metal1 bars on XRB's heads (VH above, VL below)."""
    for y, length in ((Y_RA1, RA1_L), (Y_RA2, RA2_L)):
        dr.put(rppd(dr, length), db.DTrans(db.DTrans.R90, X_RA, y))
    y_rb = Y_RA2 + R_W / 2 + 0.28                   # XRB's lower body end (its lower head's Metal1 0.43 below)
    dr.place(rppd(dr, RB_L), dr.cell, X_RB, y_rb)
    x_left1 = X_RA - RA1_L - 0.43                   # the long resistors' left heads' outer edges
    x_left2 = X_RA - RA2_L - 0.43
    # VL: XRA2's left head to XRB's lower head (Metal1, one bar at XRB's lower head).
    vl = (X_RB + 0.02, y_rb - 0.43, x_left2 + 0.3, y_rb - 0.13)
    dr.box("Metal1", *vl)
    # VH: XRB's upper head (its Metal1 RB_L + 0.13 to RB_L + 0.43 above the body's lower end) to XRA1's left head: a
    # bar on the head, a riser beside XRB down (or up) to XRA1's middle, a bar onto XRA1's head (Metal1).
    vh = (X_RB + 0.02, y_rb + RB_L + 0.13, X_VH_JOG + 0.15, y_rb + RB_L + 0.43)
    dr.box("Metal1", *vh)
    y_ra1 = Y_RA1 + R_W / 2
    dr.vline("Metal1", X_VH_JOG, y_ra1, (vh[1] + vh[3]) / 2, 0.3)
    dr.hline("Metal1", X_VH_JOG, x_left1 + 0.15, y_ra1, 0.3)
    # VDDQ: a Metal5 line from the pull-up row's VDDQ strip through the pull-up leg's bus, down past the pull-down
    # legs' N-well isolator (its outer strip tied on) and the rows to XRA1's right head.
    x_head = X_RA + 0.28
    dr.via(X_VDDQ, -pl.Y_BUS, "Metal5", "TopMetal1")
    for y in (Y_TIE_PU + TAP / 2, pl.Y_ISO_OUT + TAP / 2):
        dr.via(X_VDDQ, y, "Metal1", "Metal5")
    dr.vline("Metal5", X_VDDQ, Y_TIE_PU + TAP / 2, Y_VDDQ_RUN, 0.6)
    dr.hline("Metal5", X_VDDQ, x_head, Y_VDDQ_RUN, 0.6)
    dr.vline("Metal5", x_head, Y_VDDQ_RUN, Y_RA1 + 1.0, 0.6)
    dr.via(x_head, Y_RA1 + 1.0, "Metal1", "Metal5", 1, 3)
    # XMLF: ten fingers of 2 um under XRA2's right end; drains up to LF, sources down to the VSS strip.
    cols, fingers = dr.mos("nmos", MLF[0], MLF[1], X_MLF, Y_MLF)
    top_, bot = Y_MLF + 2.0, Y_MLF
    dr.box("GatPoly", fingers[0] - 0.065, bot - 0.70, fingers[-1] + 0.065 + 0.85, bot - 0.14)
    xg = snap(fingers[-1] + 0.75)
    dr.polycon(xg, bot - 0.42)
    y_lf = Y_RA2 + 1.0
    for k, xc in enumerate(cols):
        if k % 2:
            dr.via(xc, bot + 1.0, "Metal1", "Metal2", 1, 4)
            dr.box("Metal2", xc - 0.1, bot + 0.55, xc + 0.1, top_ + 0.6)
        else:
            dr.box("Metal1", xc - 0.08, Y_TIE_BOT + 0.5, xc + 0.08, bot + 0.01)
    dr.box("Metal2", cols[1] - 0.1, top_ + 0.4, x_head + 0.15, top_ + 0.7)
    dr.vline("Metal2", x_head, top_ + 0.55, y_lf, 0.3)
    dr.via(x_head, y_lf, "Metal1", "Metal2", 1, 3)
    # EN: its line from the upper track down the right edge to the foot switch's gate.
    y_en = bot - 0.42
    dr.vline("Metal2", X_EN, UPPER["EN"], y_en, 0.2)
    dr.via(X_EN, y_en, "Metal1", "Metal2")
    dr.hline("Metal1", xg, X_EN, y_en, 0.26)
    # The VSS strip under the ladder and the foot switch, and the VSS line up the right edge.
    tie_strip(dr, "ptap1", X_RB, X_VSS + 0.5, Y_TIE_BOT)
    dr.via(X_VSS, Y_TIE_BOT + TAP / 2, "Metal1", "Metal2")
    return vh, vl

# ---- The comparator block (upper right): the two levels of input multiplexers on its sides, the StrongARM
# latch zq_cmp in the middle (its two halves one cell placed twice, mirrored), the SR latch and the output stage
# on top. Coordinates: XC the axis, YB the block's base; u = |x - XC|. ----
XC, YB = 29.0, 5.0
U_MUX_LO = 7.42          # the lower multiplexers' (PHASE) Activ outer edge
U_MUX_HI = 6.91          # the upper multiplexers' (SWAP) Activ outer edge: its X0 over the lower one's Y
Y_MUX_LO, Y_MUX_HI = YB + 3.6, YB + 10.6
Y_A, Y_B = YB + 6.45, YB + 7.05          # lines A and B (Metal4) between the two levels
Y_SWB, Y_SWT = YB + 13.4, YB + 13.95     # the SWAP buses (Metal3) over the upper multiplexers
Y_LATCH = YB + 16.93     # the SR latch row's contact gap (the row is the gate template mirrored: PMOS on top)
Y_LVSS, Y_LVDD = YB + 14.1, YB + 20.1    # its VSS and VDD tie strips (Activ bottom)
Y_Q, Y_Q2 = YB + 21.4, YB + 22.4         # QB's and Q's lines (Metal3) across the axis to the output multiplexer
U_OX = 3.0               # OA's and OB's crossings drop to the gates' level here (u)
U_LINV = 3.1             # the latch's inverters' Activ inner edge (u; the NOR2s' is at 1.015)
Y_OA_JOG = YB + 12.1     # OA and OB jog out to the inverters' inputs (Metal2), over the StrongARM's PMOS
X_OUTMUX = 21.2          # the output multiplexer's Activ left edge
X_INV = 23.55            # the output inverter's
X_LTIE = X_INV - 0.3     # the latch row's tie strips start here (clear of the multiplexer's gate contacts)
Y_CMPB = YB + 14.5       # CMPB (Metal3) from the output multiplexer to the inverter
# The long lines from the left: ZQ (Metal3) from its port, VH and VL (Metal4) from the ladder and the MIMs.
Y_ZQ, Y_VH, Y_VL = 2.9, 2.9, 3.5
X_ZQ_TAP = X_ZQ - 1.05
X_ZM_TAP = X_ZM + 1.05


def tgmux(dr, name):
    """Two transmission gates on one column pair: X0 (column 0) and X1 (column 2) to Y (column 1). NMOS above the
    gap at y = 0 (fingers S0, S1), PMOS below (S1, S0); the control lines S0 at x = -0.4, S1 at x = 1.72 (Metal2).
    Drawn once as a cell; returns the cell."""
    cell = dr.subcell(name)
    dr.mos("nmos", 2 * TG_W[0], 2, 0, 0.4)
    dr.mos("pmos", 2 * TG_W[1], 2, 0, -0.4 - TG_W[1])
    for xc in (0.15, 0.66, 1.17):                       # NMOS and PMOS columns joined across the gap
        dr.box("Metal1", xc - 0.08, -0.41, xc + 0.08, 0.41)
        dr.via(xc, 0, "Metal1", "Metal2")
    f0, f1 = 0.405, 0.915
    # NMOS gates: f1 (S1) at the near line, f0 (S0) at the far one; PMOS: f1 (S0) near, f0 (S1) far.
    for xf, y_end, x_line in ((f1, 1.85, 1.72), (f0, 2.41, -0.4), (f1, -2.85, -0.4), (f0, -3.41, 1.72)):
        y_edge = 1.4 + 0.18 if y_end > 0 else -2.4 - 0.18
        dr.box("GatPoly", xf - 0.065, min(y_edge, y_end) - 0.01, xf + 0.065, max(y_edge, y_end) + 0.01)
        dr.polycon(xf, y_end)
        dr.hline("Metal1", xf, x_line, y_end, 0.26)
        dr.via(x_line, y_end, "Metal1", "Metal2")
    dr.vline("Metal2", -0.4, -2.85, 2.41, 0.3)
    dr.vline("Metal2", 1.72, -3.41, 1.85, 0.3)
    dr.cell = dr.top
    return cell


def cmp_half(dr):
    """One half of the StrongARM latch, left of the axis (x <= 0, y from YB): the input device MN1, the latch
    NMOS MN3 over it, the PMOS MP1 (sharing MN3's gate) with the precharges MP3 (OA) and MP5 (DA) beside it."""
    cell = dr.subcell("zq_cmp_half")
    cols, _ = cmp_mos(dr, "MN1", "nmos", -2.96, 4.6)                       # MN1: T, DA, T
    for xc in (cols[0], cols[2]):
        dr.box("Metal1", xc - 0.08, 3.25, xc + 0.08, 4.61)               # down to the T bar
    dr.box("GatPoly", -3.6, 3.9, -1.24, 4.46)                            # INP, joined under the fingers
    dr.polycon(-3.35, 4.18)
    dr.via(-3.35, 4.18, "Metal1", "Metal3")
    dr.box("Metal1", -2.01, 6.59, -1.85, 7.2)                           # DA up to the DA bar
    dr.box("Metal1", -2.52, 6.9, -1.34, 7.2)
    cmp_mos(dr, "MN3", "nmos", -2.59, 7.6)                                # MN3: DA, OA, DA
    for xc in (-2.44, -1.42):
        dr.box("Metal1", xc - 0.08, 7.05, xc + 0.08, 7.61)
    dr.box("GatPoly", -3.6, 8.74, -1.61, 9.3)                            # OB, over the fingers
    dr.polycon(-3.35, 9.02)
    dr.via(-3.35, 9.02, "Metal1", "Metal2")
    cmp_mos(dr, "MP1", "pmos", -2.59, 10.3)                               # MP1: VDD, OA; its gate MN3's
    dr.box("GatPoly", -2.25, 9.29, -2.12, 10.13)
    dr.box("Metal1", -2.01, 8.59, -1.85, 10.31)                          # OA: MN3 to MP1
    cmp_mos(dr, "MP3", "pmos", -1.41, 10.3)                               # MP3: OA, VDD
    dr.box("Metal1", -2.01, 11.5, -1.18, 11.8)
    dr.box("Metal1", -1.34, 11.29, -1.18, 11.8)
    dr.box("pSD", -2.77, 10.0, -0.42, 11.6)                              # MP1's and MP3's implants as one
    cmp_mos(dr, "MP5", "pmos", -4.71, 10.3)                               # MP5: DA, VDD
    # CLK on the precharges' gates: MP3's contact down at the gate contacts' level, on CLK's bar (so that OA's
    # crossing above and OB's below pass it alike); MP5's jogged in, clear of DA, under its PMOS.
    dr.box("GatPoly", -1.07, 9.02, -0.94, 10.13)
    dr.box("GatPoly", -4.37, 9.75, -4.24, 10.13)
    dr.box("GatPoly", -4.37, 9.75, -3.9, 9.88)
    for xf, yf in ((-1.005, 9.02), (-3.9, 9.6)):
        dr.polycon(xf, yf)
        dr.via(xf, yf, "Metal1", "Metal3")
    dr.via(-2.4, 7.05, "Metal1", "Metal2")                               # DA to MP5 (Metal2)
    dr.hline("Metal2", -2.4, -4.56, 7.05, 0.2)
    dr.vline("Metal2", -4.56, 7.05, 10.8, 0.2)
    dr.via(-4.56, 10.8, "Metal1", "Metal2")
    for xc, y0 in ((-2.44, 12.3), (-0.75, 11.3), (-4.05, 11.3)):          # the PMOS sources up to the VDD strip
        dr.box("Metal1", xc - 0.08, y0 - 0.01, xc + 0.08, 12.9)
    dr.via(-1.93, 11.65, "Metal1", "Metal2")                             # OA up to the SR latch
    dr.cell = dr.top
    return cell


def latch_half(dr):
    """One side of zq_cmp's NOR SR latch, left of the axis, in the gate template (drawn NMOS up; placed mirrored,
    PMOS up): the NOR2 next to the axis where the first cut's NAND2 sat (input A, next to its output, at u = 1.93;
    B, the other side's output, at u = 1.42), its output leaving its PMOS's column 0 upwards; the inverter IA = not OA
    outside it, a cell of its own placed mirrored (its output towards the axis). OA comes up from the StrongARM half
    at u = 1.93 and jogs out to the inverter's input under the row (Metal2); IA runs from the inverter's output over
    the PMOS to the NOR2's A (Metal2)."""
    t = lambda y: Y_LATCH - y                                            # noqa: E731  (real y to the template's)
    y_vss, y_vdd = t(Y_LVSS + 0.69), -(Y_LVDD + 0.09 - Y_LATCH)
    inv = dr.subcell("zq_latch_inv")
    y_ia = -(GAP_HALF + GATES["cinv"][1][0] / GATES["cinv"][1][1] / 2)    # the inverter's PMOS middle
    _, (xi,) = gate(dr, "cinv", 0, 0, y_vss, y_vdd, [t(Y_OA_JOG)], [("down", y_ia, 0.2)])
    cell = dr.subcell("zq_latch_half")
    cell.insert(db.DCellInstArray(inv.cell_index(), db.DTrans(db.DTrans.M90, -U_LINV, 0)))
    x0 = -2.335
    gate(dr, "lnor2", x0, 0, y_vss, y_vdd, [y_ia, None], [("down", t(Y_Q), 0.2, x0 + 0.15, "pmos")])
    dr.hline("Metal2", 0.1 - U_LINV, x0 + 0.405, y_ia, 0.2)             # IA: the inverter's output to A
    dr.vline("Metal2", x0 + 0.405, t(Y_OA_JOG), t(YB + 11.65), 0.2)     # OA: up from the half's riser,
    dr.hline("Metal2", x0 + 0.405, -U_LINV - xi, t(Y_OA_JOG), 0.2)      # out to the inverter's input line
    dr.cell = dr.top
    return cell


def comparator(dr, controls):
    """The comparator block. controls: the x of the PHB, PHT, SWB, SWT lines rising from the cluster."""
    top = dr.top
    # The StrongARM latch: two mirrored halves and what lies on the axis.
    half = cmp_half(dr)
    dr.put(half, db.DTrans(XC, YB))
    dr.put(half, db.DTrans(db.DTrans.M90, XC, YB))
    tie_strip(dr, "ptap1", XC - 4.5, XC + 4.5, YB)                      # VSS under the tail
    cols, fingers = cmp_mos(dr, "MN0", "nmos", XC - 0.66, YB + 2.0)       # MN0: VSS, T, VSS
    for xc in (cols[0], cols[2]):
        dr.box("Metal1", xc - 0.08, YB + 0.68, xc + 0.08, YB + 2.01)
    dr.box("Metal1", XC - 0.08, YB + 2.99, XC + 0.08, YB + 3.5)
    dr.box("Metal1", XC - 2.89, YB + 3.25, XC + 2.89, YB + 3.5)          # T
    dr.box("GatPoly", XC - 0.32, YB + 1.3, XC + 0.32, YB + 1.86)
    dr.polycon(XC, YB + 1.58)
    dr.via(XC, YB + 1.58, "Metal1", "Metal3")
    # CLK up the axis and across at the gate contacts' level (YB + 9.02), midway between OA's crossing above and
    # OB's below, so that both see it alike; MP3's contacts on the bar, short risers to MP5's at YB + 9.6.
    dr.vline("Metal3", XC, YB + 1.58, YB + 9.02, 0.3)                    # CLK
    dr.hline("Metal3", XC - 3.9, XC + 3.9, YB + 9.02, 0.3)
    for sign in (-1, 1):
        dr.vline("Metal3", XC + sign * 3.9, YB + 9.02, YB + 9.6, 0.3)
    dr.pin("Metal3", "CLK", XC, YB + 5.0)
    tie_strip(dr, "ntap1", XC - 4.4, XC + 4.4, YB + 12.8)                # VDD over the PMOS
    dr.box("NWell", XC - 5.08, YB + 9.4, XC + 5.08, YB + 13.82)
    for sign in (-1, 1):                                                 # joined to the SWAP multiplexers' wells
        xa, xb = XC + sign * 5.0, XC + sign * (U_MUX_HI - 1.32 - 0.2)
        dr.box("NWell", min(xa, xb), YB + 9.4, max(xa, xb), Y_MUX_HI - 0.4 + 0.31)
    # OA and OB across the axis to the other half's gates: equal lengths, one over and one under the gates' level,
    # each dropping at u = U_OX and jogging out to its gate contact at u = 3.35 on that level (mirror images in x).
    dr.via(XC - 1.93, YB + 10.1, "Metal1", "Metal2")
    dr.hline("Metal2", XC - 1.93, XC + U_OX, YB + 10.1, 0.2)
    dr.vline("Metal2", XC + U_OX, YB + 9.02, YB + 10.1, 0.2)
    dr.via(XC + 1.93, YB + 7.94, "Metal1", "Metal2")
    dr.hline("Metal2", XC + 1.93, XC - U_OX, YB + 7.94, 0.2)
    dr.vline("Metal2", XC - U_OX, YB + 7.94, YB + 9.02, 0.2)
    for sign in (-1, 1):
        dr.hline("Metal2", XC + sign * U_OX, XC + sign * 3.35, YB + 9.02, 0.2)
    # The multiplexers: PHASE (lower) and SWAP (upper) on each side, mirrored.
    lo, hi = tgmux(dr, "zq_mux_ph"), tgmux(dr, "zq_mux_sw")
    dr.put(lo, db.DTrans(XC - U_MUX_LO, Y_MUX_LO))
    dr.put(lo, db.DTrans(db.DTrans.M90, XC + U_MUX_LO, Y_MUX_LO))
    dr.put(hi, db.DTrans(XC - U_MUX_HI, Y_MUX_HI))
    dr.put(hi, db.DTrans(db.DTrans.M90, XC + U_MUX_HI, Y_MUX_HI))
    for sign in (-1, 1):
        x = lambda u: XC + sign * u                                      # noqa: E731
        u_lo = [U_MUX_LO - 0.15, U_MUX_LO - 0.66, U_MUX_LO - 1.17]      # X0, Y, X1 of the lower one
        u_hi = [U_MUX_HI - 0.15, U_MUX_HI - 0.66, U_MUX_HI - 1.17]
        # A (B): the lower one's Y up to the upper one's X0; the upper one's Y (INP, INN) to the input pair.
        dr.vline("Metal2", x(u_lo[1]), Y_MUX_LO, Y_MUX_HI, 0.2)
        dr.vline("Metal2", x(u_hi[1]), Y_MUX_HI, YB + 4.18, 0.2)
        dr.via(x(u_hi[1]), YB + 4.18, "Metal2", "Metal3")
        dr.hline("Metal3", x(u_hi[1]), x(3.35), YB + 4.18, 0.3)
        # The lower one's controls down to the PHASE buses, the upper one's up to the SWAP buses.
        for u, y0, y_bus in ((U_MUX_LO + 0.4, Y_MUX_LO - 2.85, Y_PHB), (U_MUX_LO - 1.72, Y_MUX_LO - 3.41, Y_PHT),
                             (U_MUX_HI + 0.4, Y_MUX_HI + 2.41, Y_SWB), (U_MUX_HI - 1.72, Y_MUX_HI + 1.85, Y_SWT)):
            dr.vline("Metal2", x(u), y0, y_bus, 0.3)
            drop(dr, x(u), y_bus)
        # The upper one's X1 down to its line (B on the left, A on the right), the lower one's Y on its line.
        y_own, y_other = (Y_B, Y_A) if sign < 0 else (Y_A, Y_B)
        dr.vline("Metal2", x(u_hi[2]), Y_MUX_HI, y_own, 0.2)
        dr.via(x(u_hi[2]), y_own, "Metal2", "Metal4")
        dr.via(x(u_lo[1]), y_other, "Metal2", "Metal4")
    dr.hline("Metal4", XC - (U_MUX_LO - 0.66), XC + (U_MUX_HI - 1.17), Y_A, 0.3)
    dr.hline("Metal4", XC - (U_MUX_HI - 1.17), XC + (U_MUX_LO - 0.66), Y_B, 0.3)
    # The lower multiplexers' inputs: ZQ and VH on the left, VL and ZM on the right.
    xl0, xl1 = XC - (U_MUX_LO - 0.15), XC - (U_MUX_LO - 1.17)
    xr0, xr1 = XC + (U_MUX_LO - 0.15), XC + (U_MUX_LO - 1.17)
    dr.vline("Metal2", xl0, Y_MUX_LO, Y_ZQ, 0.2)
    drop(dr, xl0, Y_ZQ)
    dr.vline("Metal2", xl1, Y_MUX_LO, Y_VH, 0.2)
    dr.via(xl1, Y_VH, "Metal2", "Metal4")
    dr.vline("Metal2", xr0, Y_MUX_LO, Y_VL, 0.2)
    dr.via(xr0, Y_VL, "Metal2", "Metal4")
    dr.vline("Metal2", xr1, Y_MUX_LO, 1.5, 0.2)
    dr.via(X_ZM_TAP, 1.5, "Metal2", "TopMetal1")
    dr.hline("Metal2", xr1, X_ZM_TAP, 1.5, 0.2)
    # The PHASE and SWAP buses (Metal3) and the lines that feed them.
    dr.hline("Metal3", controls["PHB"], XC + U_MUX_LO + 0.4, Y_PHB, 0.3)
    drop(dr, controls["PHB"], Y_PHB)
    dr.hline("Metal3", XC - (U_MUX_LO - 1.72), XC + U_MUX_LO - 1.72, Y_PHT, 0.3)
    drop(dr, controls["PHT"], Y_PHT)
    for net, y_bus in (("SWB", Y_SWB), ("SWT", Y_SWT)):
        dr.vline("Metal2", X_SW[net], Y_SW_JOG[net], y_bus, 0.2)
        drop(dr, X_SW[net], y_bus)
    dr.hline("Metal3", X_OUTMUX - 0.4, X_SW["SWB"], Y_SWB, 0.3)
    dr.hline("Metal3", X_OUTMUX + 1.72, X_SW["SWT"], Y_SWT, 0.3)
    # The SR latch (two mirrored halves, each an inverter and a NOR2) and its crossing: QB (the left NOR2's output)
    # over to the right NOR2's B on Metal3, Q over to the left one's on Metal4, equal lengths.
    lh = latch_half(dr)
    dr.put(lh, db.DTrans(db.DTrans.M0, XC, Y_LATCH))
    dr.put(lh, db.DTrans(db.DTrans.R180, XC, Y_LATCH))
    tie_strip(dr, "ptap1", X_LTIE, X_VSS + 0.4, Y_LVSS)
    tie_strip(dr, "ntap1", X_LTIE, X_VDD + 0.4, Y_LVDD)
    dr.box("NWell", X_OUTMUX - 0.6, Y_LATCH + GAP_HALF - 0.31, X_VDD + 0.4 + 0.24, Y_LVDD + TAP + 0.24)
    # Each output rises on Metal2 (the NOR2's column 0), each B input on Metal2 from its contact; QB crosses on
    # Metal3 at Y_Q, Q on Metal3 at Y_Q2 (the rises alike but for Q's 0.6 um more), and both go on at their level
    # to the output multiplexer.
    xq, xf1 = XC - 2.185, XC - 1.42                                      # QB's riser, the left NOR2's B input
    for x, y in ((xq, Y_Q), (XC + 1.42, Y_Q), (XC + 2.185, Y_Q2), (xf1, Y_Q2)):
        dr.via(x, y, "Metal2", "Metal3")
    for x in (XC + 1.42, xf1):
        dr.via(x, Y_LATCH, "Metal1", "Metal2")
    dr.vline("Metal2", XC + 1.42, Y_LATCH, Y_Q, 0.2)
    dr.vline("Metal2", xf1, Y_LATCH, Y_Q2, 0.2)
    dr.vline("Metal2", XC + 2.185, Y_Q, Y_Q2, 0.2)
    dr.hline("Metal3", X_OUTMUX + 0.15, XC + 1.42, Y_Q, 0.3)             # QB, on to X0
    dr.hline("Metal3", X_OUTMUX + 1.17, XC + 2.185, Y_Q2, 0.3)           # Q, on to X1
    # The output multiplexer (QB on SWB, Q on SWT to CMPB; mirrored, PMOS up) and the inverter to CMP.
    om = tgmux(dr, "zq_mux_out")
    dr.put(om, db.DTrans(db.DTrans.M0, X_OUTMUX, Y_LATCH))
    dr.vline("Metal2", X_OUTMUX - 0.4, Y_LATCH - 2.41, Y_SWB, 0.3)
    drop(dr, X_OUTMUX - 0.4, Y_SWB)
    dr.vline("Metal2", X_OUTMUX + 1.72, Y_LATCH - 1.85, Y_SWT, 0.3)
    drop(dr, X_OUTMUX + 1.72, Y_SWT)
    for x, y in ((X_OUTMUX + 0.15, Y_Q), (X_OUTMUX + 1.17, Y_Q2)):      # X0 (QB) and X1 (Q) up to their lines
        dr.via(x, y, "Metal2", "Metal3")
        dr.vline("Metal2", x, Y_LATCH, y, 0.2)
    dr.vline("Metal2", X_OUTMUX + 0.66, Y_LATCH, Y_CMPB, 0.2)            # CMPB
    drop(dr, X_OUTMUX + 0.66, Y_CMPB)
    inv = dr.subcell("zq_out_inv")
    x_cmp, (x_in,) = gate(dr, "inv2", 0, 0, Y_LATCH - (Y_LVSS + 0.69), -(Y_LVDD + 0.09 - Y_LATCH),
                          [Y_LATCH - Y_CMPB], [("down", -(Y_Q - 0.4 - Y_LATCH), 0.2)])
    dr.cell = top
    dr.put(inv, db.DTrans(db.DTrans.M0, X_INV, Y_LATCH))
    drop(dr, X_INV + x_in, Y_CMPB)
    dr.hline("Metal3", X_OUTMUX + 0.66, X_INV + x_in, Y_CMPB, 0.3)
    dr.pin("Metal2", "CMP", X_INV + x_cmp, Y_Q - 0.4)
    # Supplies: the tail's VSS strip (Metal5) and the lower multiplexers' NWell ties (Metal5) to the right edge;
    # the PMOS strip up to the latch's VDD strip; the right edge's VSS and VDD lines (Metal2).
    dr.via(XC + 3.5, YB + 0.39, "Metal1", "Metal5")
    dr.hline("Metal5", XC + 3.5, X_VSS, YB + 0.39, 0.6)
    dr.via(X_VSS, YB + 0.39, "Metal2", "Metal5")
    for sign in (-1, 1):                  # an ntap1 beside each PHASE multiplexer, its NWell joined to the PMOS's
        xt = XC + sign * 4.7
        tie_strip(dr, "ntap1", xt - 0.5, xt + 0.5, YB + 1.6)
        xa, xb = xt - sign * 0.74, XC + sign * (U_MUX_LO - 1.32 - 0.31 + 0.1)
        dr.box("NWell", min(xa, xb), YB + 1.36, max(xa, xb), YB + 2.62)
        dr.via(xt, YB + 1.99, "Metal1", "Metal5")
    dr.hline("Metal5", XC - 4.7, X_VDD, YB + 1.99, 0.6)
    dr.via(X_VDD, YB + 1.99, "Metal2", "Metal5")
    dr.via(XC, YB + 13.19, "Metal1", "Metal2")                           # on the axis, between the halves
    dr.vline("Metal2", XC, YB + 13.19, Y_LVDD + TAP / 2, 0.2)
    dr.via(XC, Y_LVDD + TAP / 2, "Metal1", "Metal2")
    dr.via(X_VSS, Y_LVSS + TAP / 2, "Metal1", "Metal2")
    dr.via(X_VSS, Y_TIE_PD + TAP / 2, "Metal1", "Metal2")
    dr.vline("Metal2", X_VSS, Y_TIE_BOT + TAP / 2, Y_LVSS + TAP / 2, 0.3)
    dr.via(X_VDD, Y_LVDD + TAP / 2, "Metal1", "Metal2")
    dr.via(X_VDD, Y_VDD_TAP + TAP / 2, "Metal1", "Metal2")
    dr.vline("Metal2", X_VDD, Y_VDD_TAP + TAP / 2, Y_LVDD + TAP / 2, 0.3)


# The MIMs over the ZQ strap, left of the pull-up leg: XCH (VH) and XCL (VL), their bottom plates (VSS) one.
X_CH, X_CL, Y_MIM = -45.0, -24.4, 5.6
X_VH_EDGE, X_VL_EDGE = -46.7, -46.0      # VH (Metal4) and VL (Metal3) down the left edge to the ladder


def mims(dr, vh, vl):
    for x in (X_CH, X_CL):
        dr.place(dr.pcell("cmim", w=f"{MIM_REF:g}u", l=f"{MIM_REF:g}u"), dr.top, x, Y_MIM)
    # Top plates: XCH's tab to the left, XCL's to the right, each to a TopMetal1-Metal4 stack clear of Metal5.
    dr.box("TopMetal1", X_VH_EDGE - 0.82, Y_MIM - 0.32, X_CH + 2.5, Y_MIM + 2.5)
    dr.via(X_VH_EDGE, Y_MIM + 0.5, "Metal4", "TopMetal1")
    x_vl_tab = X_CL + 20 + 2.1
    dr.box("TopMetal1", X_CL + 17.5, Y_MIM - 1.02, x_vl_tab + 0.82, Y_MIM + 0.64)
    dr.via(x_vl_tab, Y_MIM - 0.2, "Metal4", "TopMetal1")
    # VH: down the left edge to the ladder, and along the top of the strap to the PHASE multiplexer (Metal4).
    y_vh, y_vl = (vh[1] + vh[3]) / 2, (vl[1] + vl[3]) / 2
    dr.vline("Metal4", X_VH_EDGE, Y_MIM + 0.5, y_vh, 0.3)
    dr.hline("Metal4", X_VH_EDGE, vh[0] + 1.0, y_vh, 0.3)
    dr.via(vh[0] + 1.0, y_vh, "Metal1", "Metal4")
    dr.hline("Metal4", X_VH_EDGE, XC - (U_MUX_LO - 1.17), Y_VH, 0.3)
    # VL: from XCL's tab down to its line, along it; down the left edge on Metal3 to the ladder.
    dr.vline("Metal4", x_vl_tab, Y_MIM - 0.2, Y_VL, 0.3)
    dr.hline("Metal4", X_VL_EDGE, XC + (U_MUX_LO - 0.15), Y_VL, 0.3)
    dr.via(X_VL_EDGE, Y_VL, "Metal3", "Metal4")
    dr.vline("Metal3", X_VL_EDGE, Y_VL, y_vl, 0.3)
    dr.hline("Metal3", X_VL_EDGE, vl[0] + 1.0, y_vl, 0.3)
    dr.via(vl[0] + 1.0, y_vl, "Metal1", "Metal3")
    # The bottom plates (Metal5, VSS) down to the pull-down legs' VSS bus.
    dr.box("Metal5", -16.5, pl.Y_BUS, -14.5, Y_MIM)
    dr.via(-15.5, pl.Y_BUS, "Metal5", "TopMetal1")
    # ZQ: from its port's landing to the PHASE multiplexer (Metal3).
    dr.via(X_ZQ_TAP, 1.5, "Metal3", "TopMetal1")
    dr.vline("Metal3", X_ZQ_TAP, 1.5, Y_ZQ, 0.3)
    dr.hline("Metal3", X_ZQ_TAP, XC - (U_MUX_LO - 0.15), Y_ZQ, 0.3)



# The comparator's input MIMs XCIP (INP, left) and XCIN (INN, right), mirrored about the axis over the comparator's
# upper half (nothing there uses Metal5 or the top metals): their TopMetal1 plates 1.64 um apart (TM1.b), their Metal5
# bottom plates one VSS plate, each top plate's tab down to its input's Metal3 line at the same u.
X_CIN_GAP = 0.86         # each MIM's inner edge from the axis
Y_CIN = snap(-pl.Y_BUS + pl.BUS_W / 2 + 1.715)   # their lower edge: TopMetal1 1.64 um clear of the VDDQ bus's corner
U_CIN_TAB = 4.8          # the tabs' centre (u), on the INP and INN lines between the multiplexers and the input pair
Y_CIN_TAP = YB + 4.18    # the INP and INN lines (Metal3)


def input_mims(dr):
    cap = dr.pcell("cmim", w=f"{MIM_IN:g}u", l=f"{MIM_IN:g}u")
    for sign in (-1, 1):
        dr.place(cap, dr.top, XC + X_CIN_GAP if sign > 0 else XC - X_CIN_GAP - MIM_IN, Y_CIN)
        xt = XC + sign * U_CIN_TAB
        dr.box("TopMetal1", xt - 0.82, Y_CIN_TAP - 0.82, xt + 0.82, Y_CIN + 0.5)
        dr.via(xt, Y_CIN_TAP, "Metal3", "TopMetal1")
    half = X_CIN_GAP + MIM_IN + 0.6
    dr.box("Metal5", XC - half, Y_CIN - 0.6, XC + half, Y_CIN + MIM_IN + 0.6)
    dr.via(X_VSS, Y_CIN, "Metal2", "Metal5")                            # the bottom plate to the VSS line


def build(dr):
    contacts = legs(dr)
    need = leg_rows(dr, contacts)
    pu_row_supplies(dr)
    controls = clusters(dr, need)
    vh, vl = ladder(dr)
    comparator(dr, controls)
    mims(dr, vh, vl)
    input_mims(dr)
    return contacts, controls


if __name__ == "__main__":
    pl.write_gds(Replica("zq_replica"), build, sys.argv)
