# zq_replica: the replica's layout, what its first runs of the kit's checks found, and what the drawn legs add

The ZQ calibration's front end (circuits/zq_replica.sp: three replica legs, their gate logic, the rppd ladder with
its foot switch and two MIMs, two levels of transmission-gate multiplexers, the comparator zq_cmp and the output
stage) is drawn by one KLayout script, layout/zq_replica.py, from the kit's own PCells at hand-placed coordinates.
Its three legs are layout/pod_legs.py's leg (leg_cell, with the array's tie ring and supply stacks), which was made
importable for it: its drawing functions take a Drawing object and its build runs only as a script, the array's GDS
the same shape for shape (an XOR of every layer is empty) and its extraction the same line for line
(`signoff run signoff/pod_legs.toml --only drc,lvs,pex` before and after, 2026-12-20: DRC no violation, LVS 84
devices and 73 ports, 500.1 fF). The script's header gives the floor plan, the currents and ratings and the
measured figures. signoff/zq_replica.toml judges it (kind analog; drc, lvs, pex with wire resistance).

## Failures met on the way (each fixed in the script)

| check: rule (count) | seen | cause | fix |
|---|---|---|---|
| drc: M2.d, M3.d, M4.d (14, 16, 7) | the smallest-area rule on Metal2 to Metal4 at via stacks | the kit's via_stack draws on each metal it passes only the via's enclosure, 0.29 x 0.2 um (0.058 um^2 against 0.144) | a pad of the smallest area on every metal a stack passes (0.38 x 0.38 um; 0.29 x 0.5 um beside the SR latch's input pads) |
| drc: M1.b (21) | the gates' output Metal1 0.175 um from the first input's via pad | drawn 0.18 um apart, but via_stack centres snap to a 10 nm grid and moved the pad by 5 nm | the output's Metal1 along the gate's edge narrowed by 10 nm |
| drc: M1.b (1) | the foot switch's gate contact 0.035 um from its last source column | the contact placed at the poly bar's end, 0.5 um past the last finger | contact 0.75 um past it, the bar longer |
| drc: M1.b (2) | a notch between the OA riser's via pad and the OA bar | the pad 0.145 um above the bar | the via on the bar itself |
| drc: M2.b (4) | notches on the multiplexers' control lines | two via pads (0.29 um) 0.19 um apart on a 0.2 um line | the control lines 0.3 um wide, as wide as their pads |
| drc: M2.b (2) | the DA riser 0.01 um from a CLK contact's pad | MP5's DA column under its own gate contact | MP5's columns exchanged (DA outside) and its CLK contact moved in by a poly jog |
| drc: M3.b (1) | the two SWAP buses 0.2 um apart | 0.5 um pitch for 0.3 um lines | 0.55 um |
| drc: pSD.b (2, then 4) | MP1's and MP3's implants 0.01 um apart | the PMOS PCell's pSD reaches 0.18 um past the Activ across the fingers and 0.3 um along them; the first fill covered only the first | one pSD box over both, 0.3 um past their ends |
| drc: NW.a, NW.d (4, 6), then NW.b1, LU.a, NBL.d (2 each) | the SWAP multiplexers' PMOS wells against the comparator's PMOS well | first they overlapped by 0.02 um (a neck under 0.62 um) with the comparator's well 0.29 um from a multiplexer's NMOS; moved 0.2 um out, the wells parted, and the multiplexers' wells had no tie (LU.a) | the comparator's well edge 0.31 um from the NMOS and a bridge of NWell to each multiplexer's well within its PMOS's height |
| drc: NBL.e (4) | the PMOS row's ntap1 strip: its nBuLay (0.24 um past its Activ) 0.78 um from a multiplexer's NMOS (1.0 um) | the strip as long as the PMOS row's well, 9.6 um | the strip 8.8 um. It was reported only on the first run after the LVS short below was removed; the run before, with the same strip and NMOS, reported none |
| drc: TM1.a (6), TM1.b (1) | TopMetal1 narrower than 1.64 um at the MIMs' top-plate tabs, and XCL's tab 0.7 um from the VDDQ bus | the tabs overlapped the plates' corners only in part; XCL's tab reached the bus's height | tabs 1.64 um or more, XCL's under the bus's level (1.66 um from it) |
| lvs (one short) | VL merged with PHB (78 nets in the layout, 79 in the schematic) | VL's Metal2-Metal4 stack at the PHASE multiplexer had its Metal3 pad on the PHB bus (the buses 0.1 um over the stacks' level) | the PHASE buses (Metal3) moved up clear of the VH and VL stacks (PHB 3.6 to 4.1 um, PHT 4.3 to 4.7 um) |

Before drawing, the ladder's 76.7 um resistors were tried bent: the kit's rppd PCell takes l as the length of each
segment (b = 1 with l = 76.7 um drew two 76.7 um segments, 20.2 kohm), and sign-off's help (`signoff help drawn`)
warns that the kit's LVS deck reports a bent resistor w or more longer than its PCell's l. They are drawn straight
(the PCell rotated), lying along the bottom of the block, which they span.

Then (signoff run signoff/zq_replica.toml --only drc,lvs,pex and signoff extract signoff/zq_replica.toml zq_replica,
2026-12-20): DRC no violation in the kit's decks (front, back and extra, latch-up rules included); LVS a match, 147
devices and 18 ports; 5571.4 um^2 (87.6 x 63.6 um); 376.0 fF and 1559 resistors of wiring.

## What the drawn replica adds

Each replica leg is the array's leg with a 5 um TopMetal1 stub 1.5 pitches (25.5 um) long to its port: the
extraction's resistors, solved as a network (a run outside sign-off), give 1.960 ohm from the ZQ label to XPDZ's
resistor head and 1.959 ohm from the ZM label to XPU's and to XPDR's heads. The same solve on the array's extraction
gives its recorded figures, 1.873 ohm at the pad end and 1.928 / 1.989 / 2.051 ohm one, two and three pitches out:
a replica leg carries what a leg between one and two pitches out carries, the mean of the six write legs. The
comparator's pairs came out within a few per cent of each other (net totals with coupling): INP 4.35 / INN 4.42 fF,
OA 3.65 / OB 3.55 fF, DA 2.03 / DB 1.98 fF, Q 4.58 / QB 4.55 fF; A 8.05 / B 8.03 fF.

## Brought to the merged schematic (zq_cmp in its own file, its NOR latch, the input MIMs, XRA2, BD removed)

The schematic changed under the drawing (issue13's merge): zq_cmp became a cell of its own with its SR latch behind
two inverters (IA = not OA, IB = not OB; QB = NOR(IA, Q), Q = NOR(IB, QB)), each comparator input got a 10 x 10 um
cap_cmim (XCIP, XCIN), XRA2 became 76.45 um, and the inverter BD = not BDB, which drove nothing (GZ has its own
inverter of BDB), left the schematic and the drawing. What was drawn for it (layout/zq_replica.py's header has the
floor plan): each half of the latch row is the latch's NOR2 where the NAND2 sat (A, IA, next to the output) and its
inverter outside it, mirrored; OA and OB jog out to the inverters under the row; QB and Q cross the axis on Metal3
at two heights; VDD comes up the axis. The input MIMs lie over the comparator, mirrored about its axis, one Metal5
VSS plate under both. XRB stands on XRA2's head, VH rising beside it to XRA1's head, so that the ladder follows its
three length constants. Every device size is one constant of the script; the levels below and above the legs, the
input MIMs' height, the gates under the stubs and the pull-up row's VSS line beside XPDZ follow the leg drawing.
Checked by building the block with resized legs in a copy of the project: pod_legs's main FETs 6.8 and 13.2 um wide
with HMAX 2.2 um gave no DRC violation and an LVS that differs from the schematic only in those widths; a pull-down
main FET of five fingers stops the build at the script's check that the VSS line has room beside XPDZ, and C3s of
ten fingers at the check, pod_legs's own, that a leg's FETs fit the pitch.

| check: rule (count) | seen | cause | fix |
|---|---|---|---|
| drc: pSD.b (1) | the output inverter's PMOS implant 0.22 um from the IA inverter's | the output stage moved left of the wider latch half, 0.1 um too close | the latch's inverters 0.1 um nearer the axis (U_LINV 3.1 um), the output inverter at x = 23.55 um |
| drc: M1.b (1) | the latch row's ntap1 Metal1 0.17 um from the output multiplexer's gate-contact via | the kit's ntap1 draws its own Metal1 0.085 um inside its Activ, wider than the script's strip | the row's tie strips start 0.3 um left of the output inverter (X_LTIE) |
| drc: M2.b (1) | the output inverter's exit via 0.185 um from the multiplexer's S1 line | the multiplexer cell's control lines run the cell's whole height, not only down to the buses | the output inverter 0.05 um further right |
| drc: TM1.b (2), in the resized-leg copy only | the input MIMs' TopMetal1 1.6 um from XPU's VDDQ bus | the MIMs' height was a number; the bus moves with HMAX | the MIMs' lower edge from the bus (1.715 um above its upper edge) |

Then (signoff run signoff/zq_replica.toml, the whole configuration, 2026-12-20, 12 minutes on three cores): DRC no
violation, LVS a match with 151 devices and 18 ports, 5620.2 um^2 (88.0 x 63.9 um), 389.0 fF and 1670 resistors of
wiring, 1.960 ohm from ZQ to XPDZ's head and 1.959 ohm from ZM to XPU's and XPDR's (the network solve described
above).

## What the bench found on the drawn replica

| row (limit) | tt | slow | fast |
|---|---|---|---|
| zqrep_pd_0p5 (216-264 ohm) | 234.24 (code 6; SWAP 0 / 1: 5 / 6) | 235.90 (13; 12 / 13) | 240.40 (2; 2 / 2) |
| zqrep_pu_0p5 (216-264 ohm) | 229.20 (7; 6 / 7) | 228.49 (14; 13 / 14) | 237.04 (2; 2 / 2) |
| zqrep_off_current (at most 5 uA) | 0.0040 | 0.0084 | 0.0095 |

Over 16 fixed-seed mismatch samples at tt: the pull-down 234.9 ohm mean, sigma 1.23 ohm, 231.2 to 238.5 at -/+ 3
sigma (rows zqrep_pd_0p5_mismatch); the pull-up 229.6 ohm, sigma 0.89 ohm, 227.0 to 232.3 (zqrep_pu_0p5_mismatch).
Every figure is inside its row. Sign-off still fails all five rows ("pad_esd has no layout yet; met on the
schematic"): the bench holds the ZQ pin's pad_esd in front of the replica, and pad_esd is not drawn. The bench's
cell list was cut to zq_replica and pad_esd, as pod_legs.toml's bench holds the array alone: zq_cmp and the legs are
inside the flat extraction, and listed they made sign-off call the rows schematic for them too.

On the schematic (signoff sim ... --schematic, the same day) the two SWAP states end on the same code at every
corner (tt 5 / 6, slow 12 / 12, fast 1 / 1 for pull-down / pull-up) and the legs read 237.9 / 234.7, 237.1 / 236.4
and 247.8 / 250.2 ohm. The drawn replica ends one code higher at every corner (the pull-up two at slow), its SWAP
states at most one code apart, and its legs read 2 to 13 ohm lower than the schematic's (13 ohm: the pull-up at
fast), inside the rows. Why the drawn replica's search ends a code higher was not traced here.

### A failure met on the way: the drawn comparator's offset from CLK coupling into OA alone

- What was seen (the whole configuration on the first cut of this drawing): the SWAP 1 search ended two to three
  codes above the SWAP 0 one at slow (pull-down 12 / 15, pull-up 12 / 15, the pull-up's SWAP 1 search at the top
  code), and one above at tt and fast; the pull-up's mismatch row read 221.3 ohm at -3 sigma. The comparator's
  thresholds on that extraction (ospod.char.zq's search, tt, code 5) were +0.75 mV with SWAP 0 and -18.90 mV with
  SWAP 1: an offset of 9.8 mV of the drawn comparator (the schematic: -10.16 mV in both states).
- Cause: the extraction showed CLK coupled to OA by 0.455 fF and to OB by 0.182 fF. OA's crossing to the other
  half's gates ran over the gates' level, 0.21 um past the Metal2 pads of the precharges' CLK contacts and beside
  CLK's Metal3 bar; OB's ran under it, far from both. The clock's edge kicks OA alone, and the latch starts its
  regeneration with OA held up: the input-referred offset moved by about 27 mV per fF of that difference. (The same
  crossing was drawn in the first cut of the replica; no row was run on it then.)
- Fix (layout/zq_replica.py): CLK's bar at the gate contacts' level, midway between OA's crossing above and OB's
  below; the precharges MP3 / MP4's CLK contacts on that bar; both crossings drop at u = 3.0 um and jog to the gate
  contacts on that level, mirror images. CLK then coupled 0.268 / 0.259 fF to OA / OB, the thresholds were -6.51 /
  -11.85 mV (an offset of 2.7 mV, from what is left: OA nearer VDD, OB nearer VSS on their crossings, the output
  stage beside OA's inverter), and the rows above followed (the SWAP states at most one code apart, in both
  directions over the mismatch samples).

### Seen, not changed: the bench reads CMP 1.1 ns after CLK's rise, close to the decision's delay at slow

Each try of the bench is a 1.2 ns transient with CLK rising at 0.1 ns (ospod.char.zq's TRIAL_* constants), and the
answer is CMP at its end. At slow, on this extraction, a try that must flip the latch's held state through the
NOR2's PMOS stack (SWAP 1, code 15, the latch started in the other state) took OA down 0.39 ns after CLK, IA up at
0.70 ns, QB down at 0.85, Q up at 1.02 and CMP through half the supply at 1.115 ns (a deck run outside sign-off on
build/extracted/zq_replica.spice): 85 ps before the read. On the first cut of this drawing (Q's and QB's lines
0.3 um apart, CLK's coupling unbalanced as above) the same try crossed at 1.215 ns and read the held answer. In the product the logic reads CMP a clk75
cycle after the CLK edge, so this is the bench's margin, not the circuit's; a try nearer the threshold (a smaller
input, a slower regeneration) has less of it. The bench's method is not this branch's to change: it is reported.

## The layout fault

tests/faults/zq_ladder_decimal.patch plants XRB drawn 23.8 um long instead of 2.38 um (the constant RB_L) in a copy;
signoff/zq_replica.toml's [[fault]] zq_ladder_decimal rebuilds the GDS there and reruns zqrep_pd_0p5. On the patched
copy (the whole configuration's faults check, 2026-12-20) the pull-down row read 188.2 / 225.0 / 187.9 ohm at
tt / slow / fast (codes 14 / 15 / 8), two corners outside 216-264: caught by spec:zqrep_pd_0p5/schematic. The kit's
LVS compares the resistor's length too (a check of the patched GDS in a copy: "XRB is rppd W=2 L=2.38 in the
schematic and W=2 L=23.8 in the layout"), so LVS fails on it as well.

## Not done here

pad_esd, which the benches put in front of ZQ, is not drawn, so every zqrep row stays failed as met on the schematic
(sign-off's rule for a configuration of kind analog); drawing it (its ESD diodes need the project's own extraction,
tool-traps note) or listing the rows in signoff/pending is open. signoff/ospod.toml still simulates zq_replica from
its schematic. The drawn comparator keeps an offset of about 2.7 mV at tt, cancelled by the chopping to first order.

## After the leg array's repairs (2026-12-21)

The replica's three legs follow layout/pod_legs.py's leg (design note "pod_legs: the leg array's layout
repairs"): the NMOS fingers drawn apart (main 4 x 1.30 um, calibration 0.8 um and 1, 2, 4 fingers of 1.5 um) and
the FETs 1.3 um further from the strap (the gap where the array has its inner isolator); the gate rows, the
ladder and the MIMs moved with the leg's outer tie strip, as the script's levels follow it. The replica draws no
isolator rings (its gate rows use the legs' outer guard strips as their rails): pending zqrep-latchup-rings. The
figures of the whole configuration on this drawing are in that note.

## The double rings (2026-12-21)

Why: XPDZ is tied to the ZQ pad, so the replica's output-buffer devices need the double rings of the SG13G2 Layout
Rules, section 7.2.1, item 5 (an N-well isolator and a P+ isolator between the output buffers and the internal
circuits, and between the n- and p-channel buffers), as the leg array has them (design note "pod_legs: the leg
array's layout repairs", section 2). The replica had one guard ring a side (ptap1 round XPDZ and XPDR, ntap1 round
XPU) and its gate rows sat right under and over the rings, using the rings' outer strips as their VSS (pull-down row)
and VDDQ (pull-up row) rails; the pull-up row's NWell was the ring's, and the side clusters' VSS strips abutted the
ring's outer strip. There was no room for an isolator without moving the rows off the rings.

What was drawn (layout/zq_replica.py):

- The rows' own rails, ISO_GAP (0.74 um) outside the isolators. Pull-down row: one ptap1 VSS strip along the whole
  row (the code inverters, the gates under the legs and the right cluster), tied up to the legs' VSS bus by a
  Metal5 riser between the legs (x = 0) and to the right edge's VSS line; it replaces the ring's outer strip and
  the two cluster strips. Pull-up row: an ntap1 VDDQ strip in the row's own NWell, fed by the ladder's VDDQ Metal5
  line, which now starts there and passes XPU's bus on its way down; the row's NWell lies 1.78 um from the ring's,
  the P+ isolator between them. The row levels follow pod_legs's Y_ISO_OUT (so a resized leg still moves them).
- The isolators, with pod_legs's tie_frame at its levels (Y_ISO_IN, Y_ISO_OUT): an N-well isolator (ntap1, its own
  NWell and nBuLay) round the pull-down ring (x = -19.3 to 19.3 um), a P+ isolator (ptap1) round XPU's ring (x =
  -2.3 to 19.3 um); their inner strips lie in the 1.3 um gap that the legs keep between the X head and the guard
  ring. From the NMOS to the PMOS the order is the rule's figure 7.3 (P+ guard ring, N-well isolator, resistors and
  straps, P+ isolator, N+ guard ring); toward each gate row a buffer has its guard ring and its isolator.
- The ties: the N-well isolator's outer strip to VDDQ by a Metal1-Metal5 stack on the ladder's VDDQ line (x = 16.8
  um), the P+ isolator's two strips to VSS by Metal1-Metal2 vias where the pull-up row's VSS line (x = -0.9 um)
  crosses them. pod_legs feeds each isolator by Metal5 risers at both ends of the array; here the two lines already
  pass over the rings, and pod_legs's iso_ring (which puts Metal1-Metal5 stacks on the end columns for its risers)
  was not used: its stacks at x = 18.9 um would have met BU's Metal2 line at x = 18.8 um. The isolators carry no DC.

Everything below the pull-down legs (the row, the channel, the ladder and the foot switch) moved 3.04 um down; the
pull-up row moved 3.04 um up inside the block's existing top edge.

Checks. The kit's three DRC decks (front, back and the maximal deck, run by hand as sign-off runs them, then in
sign-off) found no violation on the first build. The rules that bind here, with their margins: NW.b1 (1.80 um of
PWell between NWells of different nets: the N-well isolator, VDDQ, to the pull-down row's VDD well 3.58 um), NBL.d
(2.20 um: 3.58 um), NBL.e (1.00 um from nBuLay to unrelated N+ Activ: the isolator's nBuLay to the row's NMOS 1.79
um, the pull-up row's VDDQ strip to its NMOS 2.46 um), NBL.f (0.50 um from nBuLay to unrelated P+ Activ: 0.50 um,
the ISO_GAP, as in pod_legs). The kit's LVS takes tap cells as wires, so an isolator tied to nothing, or a row rail
drawn on a guard strip, would still match: tests/test_zq_replica_layout.py builds the GDS and probes the nets of the
isolators, the rows' rails and the guard rings on the metals (VDDQ, VSS, VDD from the port texts), and that each
row's rail, its side's isolator and guard ring are separate Activ shapes and the pull-up row's NWell is not the
ring's; a copy with the N-well isolator's stack removed fails it (its three points on an unnamed net; by hand). The
slicer, drawn with this script's helpers, is unchanged (an XOR of its GDS against main's is empty).

`signoff run -j 2 signoff/zq_replica.toml`, the whole configuration, once on main's drawing (commit 7401d50, before)
and once on this one (after), 2026-12-21, two cores each, other work on the machine: SIGNOFF PASS both, DRC no
violation, LVS 151 devices and 18 ports both, the fault zq_ladder_decimal caught both (zqrep_pu_0p5 181.2 ohm at tt).

| | before | after |
|---|---|---|
| area | 5746.9 um^2 (88.0 x 65.3 um) | 6014.3 um^2 (88.0 x 68.4 um) |
| wiring | 404.5 fF, 1643 resistors | 427.5 fF, 1570 resistors |
| X nodes' wiring, XPDZ / XPDR / XPU | 24.4 / 24.0 / 30.6 fF | 26.5 / 26.1 / 32.7 fF |
| zqrep_pd_0p5 (216-264 ohm), tt / slow / fast | 243.99 / 239.87 / 248.78 (codes 5 / 11 / 2) | 243.99 / 239.87 / 248.78 (5 / 11 / 2) |
| zqrep_pu_0p5 (216-264 ohm) | 239.70 / 232.99 / 253.90 (6 / 12 / 2) | 239.67 / 232.96 / 253.82 (6 / 12 / 2) |
| zqrep_off_current (at most 5 uA) | 0.0038 / 0.0067 / 0.0090 | 0.0038 / 0.0067 / 0.0090 |
| zqrep_pd_0p5_mismatch, mean -/+ 3 sigma at tt | 240.32 to 248.47 | 240.07 to 246.79 |
| zqrep_pu_0p5_mismatch | 227.75 to 255.02 | 238.78 to 241.44 |

(The per-net figures summed from the two extracted netlists by a scratch script.) The wiring grew on VDDQ (42.6 ->
61.1 fF) and VSS (222.1 -> 235.9 fF), the new strips' and the longer gate stubs' share, and on each leg's X node by
2.1 fF, the X sheet over the inner isolator strip: the replica's X nodes now carry about what the array's do (26.0
fF pull-down, 32.6 fF pull-up, after its repairs). The corner rows did not move by more than 0.08 ohm. The pull-up's
mismatch band narrowed because the two samples (5 and 7) that ended at pull-up code 5 (252.0 and 253.4 ohm) now end
at code 6 with the other fourteen. That is not read as an effect of the rings: the per-sample figures moved at
unchanged codes too (sample 1's pull-down at code 5, 247.8 -> 242.1 ohm), and the extraction lists its devices in
another order (Magic's numbering: X1 is another device in the two netlists), so the fixed seeds' draws most likely
fall on other devices; how sign-off assigns the draws to devices was not read. The bench's spec check took 351 s
before and 360 s after on two cores.

The plot docs/plots/layout_zq_replica.png was made by layout/plot_layout.py (the zq_replica line of `make
layout-plot`, run alone so that the other blocks' plots stay as they were) from the GDS that `make layout` wrote at
commit b28c1c6; its shapes are the signed-off GDS's (an XOR of the two is empty).

Not done here: the comparator's thresholds (the bench ron) and the wire-resistance solve were not rerun on this
drawing; signoff/ospod.toml, whose benches simulate the drawn zq_replica's extraction (the model's replica tables,
the lane's ZQ step, idle), was not run on it.
