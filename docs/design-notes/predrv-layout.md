# pod_predrv: one stack a leg, no break-before-make, the drawing, and what its extraction needed

The pre-driver (circuits/pod_predrv.sp) drives the drawn leg array (pod_legs): seven pull-up gate drivers on
VDDQ and seven pull-down gate drivers on VDD, one a leg, behind a four-inverter data tree. This note records
the break-before-make attempts, the change to one stack a leg, the drawing (layout/pod_predrv.py), the
sign-off of signoff/pod_predrv.toml (the extracted pre-driver driving the extracted array, bench `predrv`,
ospod/predrv.py) and the split-supply run on the drawn blocks.

## Break-before-make: five interlocks simulated, none kept (pending: predrv-break-before-make)

The aim was that each side's turn-on waits for the other side's sensed turn-off, so that no sizing has to
keep the two sides apart at split supplies (VDD 1.14 / VDDQ 1.26 makes the pull-down slower and the pull-up
faster). Each attempt was simulated with ospod.predrv by hand at tt on the schematic pre-driver and the
schematic array, seven legs into 25 ohm to VDDQ/2, codes from the bench's search (pull-up 5, pull-down 4):

| attempt | scheme | slew rise / fall (V/ns) | D to DQ rise / fall (ps) | shoot-through (%) |
|---|---|---|---|---|
| reference | no interlock, a stack an output (the committed pre-driver before this change) | 6.74 / 15.06 | 296 / 287 | 0.49 |
| 1 | DU = NOR2(D3, PD0G), DD = NAND2(D3, PU0G) at the branches, leg 0's main gates sensed, leg 0's drivers scaled for the sense load | 1.46 / 2.42 | 425 / 373 | 0.31 |
| 2 | as 1, the branch gates 2.5 times wider | 2.62 / 3.33 | 423 / 390 | 0.32 |
| 3 | one NOR2 / NAND2 a leg (each leg's turn-on gated by the same leg's other main gate) | 2.08 / 3.30 | 423 / 376 | 0.32 |
| 4 | as 3, each gate driver's switching point moved (weaker turn-off PMOS / NMOS, stronger turn-on stack) | 2.65 / 3.35 | 472 / 432 | 0.33 |
| 5 | as 4 with wider sense gates; then the turn-off and turn-on devices on separate lines (the turn-on device alone on the sensed line) | 2.96 / 3.67; 2.84 / 3.25 | 494 / 446; 435 / 469 | 0.33 |

What every interlock does: the pad leaves the low level when the pull-down lets go, settles at VDDQ/2 through
the 25 ohm (about 10 ps), and waits there until the pull-up comes; the sensed turn-off and the gated turn-on
are two gate delays with the large data line between them (about 50 to 120 ps at tt in these runs), and the
whole wait falls between the 0.4 and 0.6 VDDQ points of the slew row. The row's bench therefore charges a
break-before-make driver the full dead time, and at slow (about 1.4 times the delays) every attempt would
fall below 2.5 V/ns. The shoot-through they save is small: 0.31 to 0.33 % remain in every interlocked run,
the displacement current through the other side's drain junctions as DQ swings, which is not conduction and
is in the row's figure whatever the scheme. The overlap that the pre-driver without interlock adds is held
under the row by sizing instead (turn-off stronger than turn-on, below), as the first cut did; the split
supplies are measured on the drawn blocks (below). Not tried: a dead time shorter than a gate (a driver
that starts the turn-on on a level partway through the other side's turn-off), and a termination-aware
bench; the row's bench and its limit were not touched.

## One stack a leg: 424 to 312 transistors

Each leg's five outputs (G and the four code gates C0..C3) switch on the same data. The NAND3 / NOR3 of a
stack an output are now one data device and one enable device a leg, sized for the five outputs' sum, and each
code output is G passed by a switch (NMOS on the pull-up side, turned on by CAL<i>; PMOS on the pull-down side,
turned on by CB<i> = NOT PDCAL<i> low); every output keeps its own pull-up (pull-down) devices, which hold a
disabled or uncoded output at the full level. 20 transistors a leg instead of 28; 312 in the pre-driver
(10 tree, 22 static inverters, 140 + 140), against 424 before and 584 in the first cut. The lane's write deck
holds four pre-drivers: 1248 instead of 1696 on the schematic. Magic's extraction gives one device a finger:
544 devices in the extracted pre-driver with fingers of at most 4 um (858 with the 2 um fingers of the first
drawing; the 22 static inverters and the 0.3 um hold devices, one finger each, are 160 of them).
Ports, function and the supply boundary (the pull-up gate drivers on VDDQ) are kept: the lane's decks need
no change for the pre-driver's ports.

## The drawing (layout/pod_predrv.py)

The kit's PCells (nmos, pmos, ptap1, ntap1, via_stack) in one script; the devices' sizes and nets are read from
circuits/pod_predrv.sp, which LVS checks the drawing against. Floor plan (same origin as layout/pod_legs.py,
so that the two drawings laid one on the other join): the pull-up gate drivers are a strip above the leg
array, the pull-down gate drivers a strip below it (mirrored), one block a leg at the leg's own x (pitch
17 um). A block is two columns, its NMOS at the left on the substrate and its PMOS at the right in one NWell,
each device a row (fingers vertical); each row's source contacts join on a Metal1 strap above it, its drains'
on one below it, its fingers on a poly bar; every strap runs sideways to its net's vertical Metal3 track; the
two columns' tracks of a net meet on a Metal4 jumper. The five outputs' tracks lie at the x of the array's gate
pins and end in Metal2 stubs on the pins' places (|y| = 13.63 um): the outputs meet the array's gate inputs,
so pod_driver's 5 fF estimates on the 70 nets between the blocks are removed. The data line of each strip
runs on Metal5 along its inner edge, codes and supplies on Metal4 along its outer edge, the enables' pins
past them. The tree and the four code inversions are a block left of the strips, joined to the strips' buses
by Metal5 verticals.

Ties and rings (SG13G2 Layout Rules, section 7.2.1 items 3 to 5, and LU.a / LU.b): a tie row after at most
four device rows in every column; between each strip and the array a P+ guard ring (ptap1 to VSS) and an
N-well isolator (ntap1 in NWell, on the strip's well supply), the double guard ring that item 5 asks for
between output buffers and internal circuits (the array has its own rings on its side).

Failures met on the way to a clean DRC (each fixed in the script): nBuLay of 0.5 um NWell tie rows under
NBL.a's 1.0 um width and NBL.b's 1.5 um space (tie rows 0.6 um high, abutting between blocks; the first device
row moved off the ring's ntap); 5 nm notches where a 0.2 um strap met a via pad of 0.21 um (straps 0.3 um);
Metal1 and Metal4 islands under their smallest area at short straps and at the Metal3-to-Metal5 stacks
(patches); off-grid strap ends (all shapes on the 5 nm grid); Metal3 notches where a jumper's via sat 0.2 um
from a strap's via on one track (jumpers moved below the first rows); the tree's widest PMOS (72 um, 9.5 um of
diffusion) wider than a leg block's column (the tree's block made wider).

Checks (signoff run signoff/pod_predrv.toml, 2026-12-21, by hand, two cores): drc no violation of the kit's
KLayout deck (main and extra rules; density and antennas not run); lvs 312 devices and 96 ports match (the
array alongside: 84 devices, 73 ports); area 23,697 um^2 (the bounding box of the two strips and the tree,
with the array's place empty between the strips). Extracted wiring ("c"): 2.34 pF in all, most of it on the
supplies and the static code lines; DU 170 fF and DD 171 fF (the schematic had estimated 40 fF each), each
pull-up gate about 14 fF and each pull-down main gate about 27 fF (against the 5 fF estimates).

## On the extraction: what the first drawings missed, and the sizes that meet the rows

The rows were run with `signoff run signoff/pod_predrv.toml --only spec` (the extracted pre-driver driving the
extracted array at the three locked corners); each attempt's worst figures:

| attempt | drawing and sizes | slew rise / fall, worst (V/ns) | dcd, worst (ps) | shoot-through, worst (%) |
|---|---|---|---|---|
| A1 | one column a leg, fingers of at most 2 um, the first cut's turn-off strengths (0.6 x W) | 4.65 / 3.49 (slow) | 21.7 (slow) | 2.67 (fast), 2.14 (tt): missed |
| A2 | two columns a leg, fingers of at most 4 um, same sizes | 5.33 / 3.39 (slow) | 29.7 (slow): missed | 2.77 (fast), 2.45 (tt): missed |
| A3 | turn-off 0.9 x W (pull-up PMOS) and 1.0 x W (pull-down NMOS), pull-down turn-on 10 % weaker, I4U 24/48, I4D 20/40, I3 10/20 (by hand on the extraction: tt, fast, slow) | 4.04 / 3.14 (slow) | 32.4 (slow): missed | 1.73 (fast) |
| A4 | as A3 with the branches' PMOS three times their NMOS (I4U 24/72, I4D 20/60), I3 12/24, I2 3/6 (the sign-off run) | 4.39 / 3.10 (slow) | 7.7 (tt) | 1.76 (fast) |
| (A5) | A4 with the pull-down's turn-on stack 22 % stronger, by hand at slow and fast, not kept | 4.63 / 3.43 (slow) | 5.3 (slow) | 1.91 (fast) |
| (A6) | A4 with the pull-down's enable PMOS 2.6 x and switches 3.0 x, by hand at slow and fast, not kept | 4.41 / 3.28 (slow) | 4.6 (fast) | 1.77 (fast) |

Causes: the drawn wiring slowed every edge (D to DQ 270 ps at tt on the schematic, 420 to 455 ps extracted),
and with slower gates the two sides' edges overlap longer (A1, A2); the larger data-line load slowed the rising
DU most (the pull-up's turn-on: the pad's rising edge), so that at slow the rising delay ran 30 ps behind the
falling one (A2, A3). Fixes: the leaving side's gate devices made stronger than the arriving side's, since a
side's gates cross two thirds of their swing to turn it off and only one third to turn the other on (A3), and
the branch inverters' PMOS made wider for the rising data lines (A4). A5 and A6 looked for more margin on the
slowest edge (falling at slow): A5's larger data PMOS in the pull-down stack fights the turn-off longer and cost
shoot-through at fast; A6's 6 % on the slew was not worth a second round of the runs below, so A4 stays.

Sign-off of A4 (signoff run signoff/pod_predrv.toml, whole): see the table below; the fault
pod_predrv_outputs_sorted (the outputs' tracks given the pins' places in x order) is caught by lvs.

| corner (codes PU / PD) | slew rise / fall (V/ns) | D to DQ rise / fall (ps) | dcd (ps) | shoot-through rise / fall edge (%) | overlap peak (mA) |
|---|---|---|---|---|---|
| tt (6 / 5) | 7.26 / 6.96 | 427.6 / 435.3 | 7.73 | 1.46 / 1.22 | 2.49 |
| slow (11 / 11) | 4.39 / 3.10 | 613.5 / 612.2 | 1.26 | 1.09 / 0.92 | 1.22 |
| fast (2 / 2) | 13.82 / 11.83 | 309.2 / 314.9 | 5.65 | 1.76 / 1.55 | 4.27 |

Rows: slew at least 2.5 V/ns (worst 3.10 falling at slow), dcd at most 25 ps (worst 7.7 at tt), shoot-through
at most 2 % (worst 1.76 at fast): SIGNOFF PASS (drc, lvs, pex, spec 5 of 5, faults 1 of 1; lef, rebuilt and
goals not applicable). The steady drive current is 10.5 mA at tt; the seven legs at the codes found measure
34.4 / 35.0 ohm (pull-up / pull-down) at tt. The codes come from the bench's own search on the drawn array
(ospod.predrv; the logic's search on the replica is the route of signoff/ospod.toml's slew bench).

Schematic against extracted, the same bench (ospod.predrv by hand with the schematics, A4's sizes):

| corner (codes PU / PD) | slew rise / fall (V/ns) | D to DQ rise / fall (ps) | dcd (ps) | shoot-through (%) |
|---|---|---|---|---|
| tt (5 / 4) | 9.25 / 13.52 (extracted 7.26 / 6.96) | 276.2 / 296.3 (427.6 / 435.3) | 20.1 (7.7) | 0.47 (1.46) |
| slow (10 / 10) | 4.34 / 7.02 (4.39 / 3.10) | 384.2 / 406.5 (613.5 / 612.2) | 22.3 (1.3) | 0.37 (1.09) |
| fast (2 / 1) | 19.02 / 20.65 (13.82 / 11.83) | 207.8 / 221.2 (309.2 / 314.9) | 13.3 (5.7) | 0.67 (1.76) |

The drawn wiring adds 150 to 230 ps of delay and, on the falling edge most (the pull-down gates' 27 fF and the
data line DD), halves the falling slew at slow; the sizes were set on the extraction, so the schematic's edges
are the less balanced ones (its dcd 13 to 22 ps; the schematic is not what the rows judge).

CPU: the bench predrv takes 78 to 101 CPU seconds a corner on the extraction (the search's eight DC
points and one 4.2 ns transient, 544 + 280 devices), about 25 s on the schematics; the whole configuration's
run (drc, lvs, pex, three corners, the fault) took 300 CPU seconds and 5.1 minutes on two cores (ngspice alone 88 / 101 / 78 CPU seconds at tt / slow / fast).

## Split supplies on the drawn blocks (make driver-split-drawn)

`make driver-split-drawn` (benches/driver_split.py --drawn, 2026-12-21 06:38-06:47 UTC by hand, two jobs at a time,
about 16 CPU-minutes): the same sweep as the design note "driver: split supplies, an off pull-up leg's gate below
its source", on the extractions of the drawn pre-driver, array and replica (signoff extract; the pad is pad_esd's
schematic): each row's codes are those the ZQ search ends at on the drawn replica at the same supplies, the DC
deck (benches/driver_split.sp) gives the leakage and seven-leg RON, benches/slew_7leg.sp (ideal 50 ps data edge,
pod_driver through the pad into 25 ohm to VDDQ/2) the delay and slew; "first cut" is the committed driver of
commit 05a9850 (schematic) as in that note.

| corner | VDD | VDDQ | PUCAL / PDCAL | off PU leak at DQ = 0 (nA), D 0 / 1 | first cut (nA) | off PD leak (nA) | hi-Z IDDQ (nA) | first cut hi-Z IDDQ (nA) | RON 7 legs PU / PD (ohm) | delay rise / fall (ps) | slew rise / fall (V/ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 1.2 | 6 / 5 | 11.84 / 11.85 | 11.66 | 3.09 | 16.9 | 11.4 | 34.41 / 35.05 | 404 / 424 | 7.07 / 6.48 |
| tt | 1.14 | 1.26 | 5 / 7 | 12.58 / 12.58 | 278.52 | 3.23 | 18.5 | 278.3 | 35.06 / 34.75 | 445 / 468 | 6.72 / 5.04 |
| tt | 1.26 | 1.14 | 7 / 4 | 11.17 / 11.17 | 0.87 | 2.97 | 15.5 | 0.6 | 34.12 / 34.31 | 373 / 389 | 7.24 / 7.73 |
| slow | 1.14 | 1.14 | 12 / 11 | 27.42 / 27.42 | 27.35 | 5.74 | 30.9 | 27.2 | 33.46 / 34.57 | 577 / 590 | 4.09 / 2.98 |
| slow | 1.14 | 1.26 | 9 / 12 | 30.43 / 30.44 | 415.27 | 6.17 | 34.6 | 415.2 | 34.35 / 34.53 | 567 / 586 | 5.10 / 2.91 |
| slow | 1.26 | 1.14 | 11 / 7 | 27.42 / 27.42 | 5.61 | 5.74 | 30.9 | 5.5 | 34.50 / 35.24 | 475 / 488 | 6.10 / 4.92 |
| fast | 1.26 | 1.26 | 2 / 2 | 35.14 / 35.14 | 34.07 | 6.09 | 50.4 | 33.2 | 36.43 / 35.62 | 297 / 309 | 12.89 / 10.89 |
| fast | 1.14 | 1.26 | 2 / 4 | 35.14 / 35.14 | 836.45 | 6.09 | 50.4 | 835.8 | 36.43 / 35.62 | 356 / 369 | 11.04 / 7.63 |
| fast | 1.26 | 1.14 | 4 / 2 | 31.19 / 31.19 | 2.13 | 5.57 | 42.3 | 1.3 | 33.66 / 34.68 | 301 / 311 | 9.91 / 10.40 |

Reading, against the schematic sweep of 2026-12-19: the off pull-up leakage at VDD 1.14 / VDDQ 1.26 stays within
6 to 11 % of the matched value (first cut: 15 to 25 times), as on the schematic; seven-leg RON 33.5 to 36.4 ohm;
the slowest edge is the falling one at slow with VDD 1.14 / VDDQ 1.26, 2.91 V/ns through the pad (the schematic
sweep's lowest was 5.58 rising at that case): above the 2.5 V/ns of the slew rows, with less margin than the
schematic had. With the pad the falling delay runs 12 to 23 ps behind the rising one (23 at tt, VDD 1.14 / VDDQ
1.26); the duty distortion row judges the bench without the pad (7.7 ps worst), and the lane sees the pad.
On the way: the first drawn run stopped at the replica's comparator-mismatch deck (zq_cmp undefined beside the
flat extracted replica: its schematic is now included), and the first-cut DC deck of the script had lost its
include of pod_legs.sp (the first cut's folder now holds one; `make driver-split` would have stopped there too).

Shoot-through at the split supplies (the bench predrv by hand on the extraction, ospod.predrv --supplies, no
pad): the matched corners from the sign-off run above; the codes are the bench's own search at those supplies.

| corner | VDD / VDDQ | codes PU / PD | slew rise / fall (V/ns) | D to DQ rise / fall (ps) | dcd (ps) | shoot-through rise / fall edge (%) |
|---|---|---|---|---|---|---|
| tt | 1.2 / 1.2 | 6 / 5 | 7.26 / 6.96 | 427.6 / 435.3 | 7.7 | 1.46 / 1.22 |
| tt | 1.14 / 1.26 | 5 / 7 | 7.00 / 5.36 | 472.4 / 481.8 | 9.4 | 1.24 / 1.05 |
| tt | 1.26 / 1.14 | 6 / 4 | 7.76 / 8.32 | 391.1 / 396.4 | 5.2 | 1.64 / 1.50 |
| slow | 1.14 / 1.14 | 11 / 11 | 4.39 / 3.10 | 613.5 / 612.2 | 1.3 | 1.09 / 0.92 |
| slow | 1.14 / 1.26 | 9 / 12 | 5.14 / 3.01 | 604.6 / 606.8 | 2.2 | 1.00 / 0.95 |
| slow | 1.26 / 1.14 | 11 / 7 | 6.17 / 5.26 | 502.4 / 501.0 | 1.4 | 1.48 / 1.20 |
| fast | 1.26 / 1.26 | 2 / 2 | 13.82 / 11.83 | 309.2 / 314.9 | 5.7 | 1.76 / 1.55 |
| fast | 1.14 / 1.26 | 2 / 4 | 11.78 / 8.20 | 369.1 / 374.6 | 5.5 | 1.48 / 1.18 |
| fast | 1.26 / 1.14 | 3 / 2 | 10.84 / 11.22 | 311.2 / 316.5 | 5.3 | 1.79 / 1.85 |

The case the issue named, VDD 1.14 / VDDQ 1.26 (the pull-down slower, the pull-up faster), overlaps less than the
matched supplies at every corner here: the pull-up's turn-on runs on VDDQ but its data line DU and the tree on
VDD, so the slower tree delays both sides alike, and the pull-down's gates, slower on VDD, leave later but also
arrive later. The other split, VDD 1.26 / VDDQ 1.14, is the worst: 1.85 % at fast on the falling edge (the pull-up's
gates, on the lower VDDQ, leave more slowly while the pull-down's, on the higher VDD, arrive sooner), inside the
2 % but with the least margin of any case; a break-before-make pre-driver would remove it (pending).

## signoff/ospod.toml's slew rows on the drawn pre-driver

With pod_predrv's layout key in signoff/ospod.toml (capacitance only), the bench slew (ospod.ron: the replica's
codes found by the logic on the model, benches/slew_7leg.sp through pad_esd's schematic into 25 ohm to VDDQ/2)
holds the extracted pre-driver, array and replica. `signoff run signoff/ospod.toml --only =spec --items=slew_rise`
and `--items=slew_fall` (one sign-off run each, 2026-12-21, by hand, 433 CPU seconds for the three corners), beside
the figures of run CI 19d7d01 (the pre-driver's schematic with its estimates):

| corner | codes PU / PD | slew_rise (V/ns) | slew_fall (V/ns) | D to pad rise / fall (ps) |
|---|---|---|---|---|
| tt | 6 / 5 | 7.07 (7.33) | 6.48 (9.19) | 404 / 424 |
| slow | 12 / 11 | 4.09 (6.13) | 2.98 (6.96) | 577 / 590 |
| fast | 2 / 2 | 12.89 (9.35) | 10.90 (11.83) | 297 / 309 |

Both rows met (limit 2.5 V/ns); the falling edge at slow keeps 19 % of margin where the schematic kept 180 %: the
drawn pull-down gates (about 27 fF of wire each, more at the slow corner's wcs capacitance) slow the pull-down's
turn-on. The lane's write eye will see these slower edges; the lane and model benches were not run here.

## Pending
- predrv-break-before-make: not built (above).
- The lane and the model stage on the drawn pre-driver: not run here (the lead runs them after the join).
- predrv-pad: the bench predrv held no pad (pad_esd was not drawn; a row of this configuration holds drawn
  blocks only). Done: the last section, "The bench predrv with the drawn pad".

## Shoot-through at fast on the repaired leg array (2026-12-21, after the join)

**Seen.** Run CI 199267b (a clean clone of the joined branches, eight cores): `signoff run signoff/pod_predrv.toml`
ended SIGNOFF FAIL on predrv_shoot_through, 2.317 % at fast (limit 2; tt 1.961, slow 1.574), the rising edge's
(the falling edge's 1.684 %); the other rows met (slew rise / fall 7.14 / 6.43, 4.37 / 3.05, 13.09 / 10.93 V/ns; dcd
7.4 / 1.1 / 5.5 ps). On the array this pre-driver was sized on, the same bench read 1.76 % at fast.

**Cause (not shown by a run of its own).** The leg array's repairs were joined after this pre-driver was sized: its
NMOS fingers drawn apart (the main FET 4 x 1.30 um, the calibration FETs 1, 2 and 4 fingers of 1.5 um) and its
gate nets' wiring longer; the pre-driver's turn-on and turn-off were set on the former array's gate loads.

**Tried** (by hand, `signoff run signoff/pod_predrv.toml --only =spec` on the joined sources, the extraction of each):

| attempt | change | shoot-through tt / slow / fast | slew fall at slow | kept? |
|---|---|---|---|---|
| 1 (the sizing above, on the former array) | turn-off 0.9 / 1.0 x W, turn-on 0.13 / 0.48 x W | 1.46 / 1.09 / 1.76 % | 3.10 V/ns | on that array |
| 2 | the pull-up leg's turn-on stack (XMND, XMNE) 14 % narrower | 1.872 / 1.489 / 2.227 % | 3.01 V/ns | no |
| 3 | and the pull-down side's turn-off (XMGND, XMC0ND..XMC3ND) 25-36 % wider | 1.872 / 1.522 / 2.191 % | 2.67 V/ns | no: slow's falling slew toward its 2.5 V/ns row |
| 4 | from the committed sizes (attempt 1's), only the pull-down branch's last inverter PMOS (XMI4DP) 60 -> 88.2 um (15 fingers of 4 um -> 18 of 4.9 um) | 1.489 / 1.247 / 1.794 % | 2.95 V/ns | yes (below) |

After attempt 3 the row stood open: the gate drive's strengths move the
overlap little (the pull-down's calibration gates, passed from G by a switch, turn off later than G itself), and a
stronger turn-off costs the falling slew at slow. The lever left is the one this note's first section did not take,
the turn-off of the code outputs themselves, or break-before-make (pending, predrv-break-before-make).

**Attempt 4: the two branches' timing, not the gate drivers' strengths.** On the pad's rising edge DD and DU both
rise; DD's rise turns the pull-down off and DU's turns the pull-up on. Attempts 2 and 3 changed the gate drivers
behind them, whose strengths move the overlap little. A stronger PMOS in DD's own inverter (I4D, 60 -> 88.2 um) makes
DD rise earlier, so the pull-down leaves sooner, and its larger gate load on D3 slows D3's fall a little, so DU
(and the pull-up's turn-on) comes a little later. Nothing else changed; the layout follows the schematic's sizes
(layout/pod_predrv.py reads them). First drawn as 22 fingers of 4 um (88 um): the device row, 0.51 um a finger,
came out wider than the tree block's PMOS column and its NWell tie rows' nBuLay left a notch (DRC NBL.b); then 18
fingers of 4.889 um, off the 5 nm grid (every row above it off-grid); then 18 of 4.9 um (88.2 um), clean. `signoff
run signoff/pod_predrv.toml` whole by hand on the extraction (2026-12-21, the machine otherwise idle but for one
sign-off simulation): **SIGNOFF PASS** (lock, drc, lvs, pex, the five rows, the fault), tt / slow / fast:

| figure | before (run CI 557b52f) | attempt 4 | row |
|---|---|---|---|
| shoot-through, rising edge (the row's worst) | 1.961 / 1.574 / 2.317 % | 1.489 / 1.247 / 1.794 % | <= 2 % |
| shoot-through, falling edge | - / - / 1.684 % | 1.254 / 1.027 / 1.597 % | <= 2 % |
| slew rising | 7.14 / 4.37 / 13.09 V/ns | 5.93 / 3.41 / 11.49 V/ns | >= 2.5 V/ns |
| slew falling | 6.43 / 3.05 / 10.93 V/ns | 6.28 / 2.95 / 10.74 V/ns | >= 2.5 V/ns |
| duty distortion | 7.4 / 1.1 / 5.5 ps | 15.6 / 10.7 / 10.3 ps | <= 25 ps |
| D to pad, rise / fall (ps) | - | 432 / 447, 617 / 628, 313 / 324 | - |

Every row met: the shoot-through by 0.2 % at fast, for 0.9 V/ns less rising slew at slow (3.41, 36 % over the row)
and twice the duty distortion (15.6 ps at tt, 9 ps under the row). The pending row is removed. Still not built:
break-before-make (pending, predrv-break-before-make): what overlap is left is held by timing and sizing, which a
corner outside the locked three, or a split supply, may undo (the split-supply runs are from before this change).

## The bench predrv with the drawn pad (2026-12-21, branch predrv-pad)

**What changed.** signoff/pod_predrv.toml lists pad_esd as a cell with the project's own extraction
(`extracted = "build/pex/pad_esd.spice"`, as signoff/pad_esd.toml and signoff/ospod.toml list it), and the bench
predrv (ospod/predrv.py) puts it between the array's DQ and the 25 ohm to VDDQ/2, as the lane's write deck and
benches/slew_7leg.sp hold it: the array's strap on the pad's PAD, the load on PAD (where the rows read the pad's
voltage), the receivers' branch RX open. The pad's ESD diodes sit on the bench's VDDQ and ground, not on the
array's own sources VQL and VSL, so that the two leg currents that the shoot-through row integrates stay the legs'
own. Before, the load sat on the array's DQ alone, without the pad's 137.5 fF (tt, the row pad_capacitance).

**Run.** `signoff run -j 2 signoff/pod_predrv.toml`, whole, by hand (5.7 minutes wall, 8.1 CPU-minutes, the
machine shared with other work at a load of 13 to 19): **SIGNOFF PASS**: lock, drc, lvs and pex on the three
drawn cells (pad_esd: 5 devices and 4 ports match, 189.2 fF of wiring), the five rows at tt, slow and fast, and the
fault pod_predrv_outputs_sorted caught by lvs. The bench's codes are the same as without the pad (PU / PD 6 / 5,
11 / 11, 2 / 2). As a control, the three signed-off decks with only the pad's instance line removed (a scratch run,
not a sign-off bench) gave run CI 750fa48's figures to the last digit printed, so the differences below are the
pad's alone. tt / slow / fast:

| figure | without the pad (run CI 750fa48) | with the drawn pad | row |
|---|---|---|---|
| shoot-through, rising edge (the row's worst) | 1.489 / 1.247 / 1.794 % | 1.554 / 1.290 / 1.845 % | <= 2 % |
| shoot-through, falling edge | 1.254 / 1.027 / 1.597 % | 1.309 / 1.061 / 1.652 % | <= 2 % |
| slew rising | 5.93 / 3.41 / 11.49 V/ns | 5.87 / 3.43 / 10.98 V/ns | >= 2.5 V/ns |
| slew falling | 6.28 / 2.95 / 10.74 V/ns | 5.93 / 2.86 / 10.04 V/ns | >= 2.5 V/ns |
| duty distortion | 15.6 / 10.7 / 10.3 ps | 15.2 / 9.9 / 10.3 ps | <= 25 ps |
| D to pad, rise / fall (ps) | 432 / 447, 617 / 628, 313 / 324 | 435 / 450, 622 / 631, 316 / 326 | - |

Every row met. The pad costs the edges up to 6.5 % of their slew (the falling edge at fast) and 2 to 4 ps of
delay; the slowest row, the falling slew at slow, keeps 14 % of margin (2.86 V/ns; 18 % before). The shoot-through
rises by 0.03 to 0.07 points on both edges and keeps 0.155 points at fast (1.845 %), the least margin of any row
(its overlap's peak current moved little: 1.94 -> 1.95 mA at tt, 3.57 -> 3.44 mA at fast); why it rises was not
analysed by a run of its own, nor why the rising slew at slow moves the other way (+0.6 %). No design change was
made. The bench took 120 to 156 CPU-s a corner with the pad and 111 to 114 for the control without it, at
different loads of the shared machine, so the pad's own cost in CPU is not separated.


## Shoot-through at split supplies on the repaired pre-driver, with the pad (2026-12-21)

The split-supply shoot-through table above is from before the pull-down branch's I4D repair and had no pad. Rerun
by hand on the repaired drawing: `ospod.predrv --corner C --supplies VDD,VDDQ` with $SIGNOFF_NETLIST set to the
netlist of branch predrv-pad's `signoff run signoff/pod_predrv.toml` (fe9e9f7: the extracted pre-driver, the
extracted array and pad_esd's own extraction; the netlist does not depend on the corner), two runs at a time on the
shared machine (six calls of that command, 2026-12-21 17:00-17:35 UTC). The codes are the
bench's own four-try search at those supplies; the matched rows are the sign-off run's of the section above.

| corner | VDD / VDDQ | codes PU / PD | slew rise / fall (V/ns) | D to DQ rise / fall (ps) | dcd (ps) | shoot-through rise / fall edge (%) |
|---|---|---|---|---|---|---|
| tt | 1.2 / 1.2 | 6 / 5 | 5.87 / 5.93 | 435 / 450 | 15.2 | 1.554 / 1.309 |
| tt | 1.14 / 1.26 | 5 / 7 | 5.60 / 4.57 | 481.1 / 498.8 | 17.7 | 1.381 / 1.158 |
| tt | 1.26 / 1.14 | 6 / 3 | 6.40 / 7.11 | 399.6 / 410.5 | 10.9 | 1.800 / 1.581 |
| slow | 1.14 / 1.14 | 11 / 11 | 3.43 / 2.86 | 622 / 631 | 9.9 | 1.290 / 1.061 |
| slow | 1.14 / 1.26 | 9 / 12 | 3.91 / 2.80 | 613.1 / 627.5 | 14.4 | 1.324 / 1.075 |
| slow | 1.26 / 1.14 | 11 / 7 | 4.81 / 4.53 | 512.1 / 518.4 | 6.3 | 1.567 / 1.276 |
| fast | 1.26 / 1.26 | 2 / 2 | 10.98 / 10.04 | 316 / 326 | 10.3 | 1.845 / 1.652 |
| fast | 1.14 / 1.26 | 2 / 4 | 9.04 / 6.95 | 381.2 / 392.6 | 11.4 | 1.556 / 1.295 |
| fast | 1.26 / 1.14 | 3 / 2 | 8.69 / 9.63 | 318.1 / 328.1 | 10.0 | 1.872 / 1.917 |

Every case is inside the rows' bars (slew 2.5 V/ns, duty distortion 25 ps, shoot-through 2 %), but with less
margin than the matched corners: the falling slew at slow with VDD 1.14 / VDDQ 1.26 is 2.80 V/ns (12 % above its
bar), and the shoot-through at fast with VDD 1.26 / VDDQ 1.14 is 1.917 % on the falling edge, 0.083 points under the
bar (the pull-up's gates on the lower VDDQ leave more slowly while the pull-down's, on the higher VDD, arrive
sooner: the same split as before the repair, 1.85 % then without the pad). The case that the issue named, VDD 1.14
/ VDDQ 1.26, overlaps less than the matched supplies at every corner, as before. A break-before-make pre-driver
would remove the overlap (pending, predrv-break-before-make). Not run: the split supplies at the locked corners'
other temperatures, mismatch.

## make driver-split-drawn on the repaired pre-driver (2026-12-21)

The split-supply DC and slew table above (section "Split supplies on the drawn blocks") is from before the I4D
repair. `make driver-split-drawn` rerun by hand on commit 7401d50's sources (the repaired pre-driver, the repaired
array and the replica before its double rings; the pad is pad_esd's schematic, as that target has it), two jobs at
a time, 16:37-17:50 UTC on the machine shared with five other runs (build/driver_split/drawn/results.md):

| corner | VDD | VDDQ | PUCAL / PDCAL | off PU leak at DQ = 0 (nA), D 0 / 1 | first cut (nA) | off PD leak (nA) | hi-Z IDDQ (nA) | first cut hi-Z IDDQ (nA) | RON 7 legs PU / PD (ohm) | delay rise / fall (ps) | slew rise / fall (V/ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 1.2 | 6 / 5 | 11.84 / 11.85 | 11.66 | 3.31 | 16.9 | 11.4 | 34.41 / 35.01 | 406 / 434 | 5.91 / 6.13 |
| tt | 1.14 | 1.26 | 5 / 7 | 12.58 / 12.58 | 278.52 | 3.45 | 18.5 | 278.3 | 35.05 / 34.70 | 448 / 479 | 5.66 / 4.71 |
| tt | 1.26 | 1.14 | 7 / 4 | 11.17 / 11.17 | 0.87 | 3.18 | 15.5 | 0.6 | 34.12 / 34.26 | 375 / 398 | 5.95 / 7.44 |
| slow | 1.14 | 1.14 | 12 / 11 | 27.42 / 27.42 | 27.35 | 6.34 | 30.9 | 27.2 | 33.46 / 34.42 | 578 / 604 | 3.24 / 2.91 |
| slow | 1.14 | 1.26 | 10 / 12 | 30.43 / 30.44 | 415.27 | 6.82 | 34.6 | 415.2 | 33.20 / 34.34 | 569 / 599 | 3.80 / 2.79 |
| slow | 1.26 | 1.14 | 11 / 7 | 27.42 / 27.42 | 5.61 | 6.34 | 30.9 | 5.5 | 34.49 / 35.21 | 480 / 499 | 4.81 / 4.68 |
| fast | 1.26 | 1.26 | 2 / 2 | 35.14 / 35.14 | 34.07 | 6.27 | 50.4 | 33.2 | 36.43 / 35.69 | 300 / 316 | 11.28 / 10.45 |
| fast | 1.14 | 1.26 | 2 / 4 | 35.14 / 35.14 | 836.45 | 6.27 | 50.4 | 835.8 | 36.43 / 35.63 | 359 / 378 | 9.22 / 7.19 |
| fast | 1.26 | 1.14 | 4 / 2 | 31.19 / 31.19 | 2.13 | 5.73 | 42.3 | 1.3 | 33.66 / 34.73 | 304 / 319 | 8.55 / 10.11 |

Against the table before the repair: leakage and RON unchanged to the digits shown (the repair is in the
pre-driver's pull-down branch, whose output is off in hi-Z); the edges slower at most cases, the rising ones most
(slow, VDD 1.14 / VDDQ 1.26: 3.80 V/ns rising against 5.10, 2.79 falling against 2.91; tt matched 5.91 / 6.13
against 7.07 / 6.48), as the repair's own sign-off run showed on the matched supplies (the section above: rising slew
at slow 3.41 V/ns against 4.37); no run of its own analysed why the rising edge slows; every edge above the
slew rows' 2.5 V/ns; the slowest, 2.79 V/ns, keeps 12 %. The codes moved by one at slow, VDD 1.14 / VDDQ 1.26 (PUCAL
10 against 9: the replica's search, run again).
