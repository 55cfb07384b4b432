# slicer: the layout, the latch pair's length and the offset

The read slicer (circuits/slicer.sp: StrongARM comparator, two low-threshold inverters, an SR latch set and reset
by NMOS, two output inverters) is drawn by one KLayout script, layout/slicer.py, from the kit's own PCells at
hand-placed coordinates, with layout/zq_replica.py's drawing helpers. signoff/slicer.toml judges it alone (kind
analog; the locked rows slicer_drawn_offset_mismatch and slicer_drawn_offset_systematic, bench `offset` =
benches/slicer_offset.sp on the extraction, capacitance only). Everything below was run on 2026-12-21.

## Sizes chosen before drawing: the latch NMOS 4/0.13 -> 4/0.25 um

The issue on the ZQ loop found the slicer's offset set by its latch NMOS MN3/MN4 (4/0.13 um, WL 0.52 um^2: 7.7 mV
sigma of their Vt difference by the kit's 3.9 mV um coefficient), not by its 8/0.4 um input pair (3.1 mV). Measured
with the kit's mismatch turned off (`mm_ok=0`) on every device but one pair, 32 fixed-seed samples at tt (sign-off's
bench through `signoff sim --schematic --samples 32` on variant copies of the schematic, run by hand):

| variant (schematic, tt, 32 samples) | offset sigma | mean -/+ 3 sigma | note |
|---|---|---|---|
| as it was (latch NMOS 4/0.13, pair ng=2, wire loads) | 7.32 mV | -22.5 / +21.4 mV | |
| the latch NMOS's mismatch alone | 6.73 mV | | reaches the input almost one to one |
| the input pair's alone | 3.64 mV | | |
| the latch PMOS MP1/MP2's alone | 0.91 mV | | |
| latch NMOS 8/0.13 (ng=4) | 6.68 mV | -20.5 / +19.6 mV | its own share 5.88 mV: a wider device has more gm |
| latch NMOS 4/0.25 | 5.73 mV | -17.3 / +17.1 mV | its own share 3.95 mV; tcq at 10 mV +9 ps (tt), +15 ps (slow) |
| latch NMOS 4/0.30 | 5.68 mV | -17.0 / +17.1 mV | |
| latch NMOS 4/0.40 | 5.90 mV | -17.5 / +17.9 mV | tcq at 10 mV +55 ps (tt) |
| latch NMOS 6/0.25 | 5.37 mV | -16.1 / +16.1 mV | more load on DA / DB and OA / OB |
| chosen: 4/0.25, pair ng=4, MP1/MP2 ng=2, no wire loads | 6.03 mV | -18.2 / +18.0 mV | the schematic as drawn |

A wider latch NMOS gains little because its gm grows as its sigma(Vt) falls (their product is set by the length); a
longer one gains until the input pair (3.6 mV) and the rest set the figure, past 0.25 um. 4/0.25 um keeps the cell's
footprint and costs about 10 ps of tcq; the CLK load and the input capacitance did not move (slicer_tt.sp and
slicer_cin.sp on the variant: 12.1 fF, 9.9 / 40.2 fF at tt). The pair went from two 4 um fingers a device to four
of 2 um, for the drawing below; MP1/MP2 from one 3 um finger to two of 1.5 um, to keep the PMOS row low.

## The drawing

The slicer's systematic offset is set by how equal its two sides are. On the schematic (benches/slicer_offset.sp at
tt, a capacitor added to one node) 1 fF on DA alone moves the offset by +13.3 mV, on OA alone by +15.4 mV, and on
IA, LQB, Q or T by less than 0.1 mV: the specification's 3 mV allows DA / DB and OA / OB to differ by a few hundredths
of a fF, a few per cent of their wiring. So (layout/slicer.py's header has the floor plan):

- Every device of a side is drawn once, in a half cell left of the axis, and placed twice, the second mirrored,
  with its local wiring: MN3, MP1, MP3, MP5, the IA inverter, MN7, the latch inverter and the output inverter (Q).
- The input pair is one row on the axis, eight 2 um fingers, A A B B B B A A (A = MN1, B = MN2), common-centroid and
  interdigitated; every drain column lies between two fingers of its own device, so DA and DB have equal junctions
  (the extraction: 0.38 um^2 of drain a finger on both). The tail T takes the shared source columns down to a bar over MN0.
- Every gate bar of the pair lies under it, where only T's columns pass: DA's and DB's columns rise and cross nothing.
- DA and DB leave on a twisted pair of Metal2 lines (each on the lower level on its own side and the upper one on the
  other, the change of level at the axis), each net with one column on each level; OA and OB cross to the other
  side's gates on a second twisted pair. A twisted pair leaves one net's short bridge on Metal3 at the axis: DB
  takes it in the DA / DB pair and OA in the OA / OB pair, so that the two bridges' loads fall on opposite sides.
- CLK rises on two mirrored Metal4 lines at -/+ 4.7 um, from the tail's gate to the precharge gates, outside the
  DA / DB and OA / OB lines.
- The SR latch and the output inverters (whose loads do not matter to the offset) are the same mirrored cells; LQ and
  LQB cross on Metal3 and Metal4, 1.2 um apart.

Size 20.9 x 23.9 um (498.4 um^2), 31.8 fF of wiring (capacitance only).

## Failures met on the way

| check or row | seen | cause | fix |
|---|---|---|---|
| drc: pSD.b (4) | the implants of MP1, MP3 and MP5 0.13 um apart | each PCell's pSD reaches 0.18 um past its Activ | one pSD box over the three |
| drc: M2.d (2) | INN's contact stacks' Metal2 | the stack's Metal2 is only the via's enclosure | a 0.38 um pad |
| drc: M1.b (5) | DB's via pad 0.1 um from the DB bar; the CLK contact over MP3's source column | the first cut's DB line at 8.3 um; the CLK riser at 4.5 um | the lines' levels redrawn (below); the CLK risers at 4.7 um and MP5 0.2 um out |
| drc: M1.b (1) | the tail's gate contact 0.12 um under its T column | the contact at the finger ends' bar | the bar taken down to 1.45 um and the contact on it |
| slicer_drawn_offset_systematic (met, 0.14 mV to spare) | +2.66 / +2.61 / +2.86 mV at tt / slow / fast | DA carried 0.086 fF more than DB: INP's gate bars lay over the pair, under DA's columns (INP-DA 0.431 fF against INN-DB 0.152), and INN's under it; DA's line ran below DB's, nearer the pair | every gate bar under the pair; DA / DB as a twisted pair: +1.05 / +1.00 / +1.10 mV (DA +0.044 fF, OA +0.034 fF, both bridges on the A side) |
| the same | +1.05 mV | both twisted pairs' Metal3 bridges on the A side (DA, OA) | DB takes the DA / DB bridge: +0.32 / +0.27 / +0.32 mV (DA -0.027 fF, OA +0.033 fF) |
| tcq on the extraction | Q falling at 10 mV 408 ps at tt (372 on the schematic) | LQ and LQB crossed on two Metal3 tracks 0.3 um apart: 2.55 fF between them, doubled by the latch | the crossings 1.2 um apart on Metal3 and Metal4: 1.12 fF, 391 ps |

## Figures, schematic against extracted

benches/slicer_tt.sp and slicer_cin.sp through benches/rx_check.py's slicer check, on circuits/slicer.sp and on the
extraction (`signoff extract signoff/slicer.toml slicer`), run by hand at each corner; the offset from `signoff run
signoff/slicer.toml` (the whole configuration, SIGNOFF PASS).

| figure | tt (sch / ext) | slow (sch / ext) | fast (sch / ext) |
|---|---|---|---|
| tcq at 10 mV, Q rising / falling (ps) | 303 / 313, 372 / 391 | 435 / 455, 531 / 565 | 227 / 232, 278 / 288 |
| tcq at 1 mV, Q rising / falling (ps) | 371 / 391, 440 / 453 | 536 / 577, 631 / 657 | 277 / 288, 328 / 333 |
| PRBS7 at 1.2 Gb/s, both strobe phases | 64 of 64 / 64 of 64 | 64 / 64 | 64 / 64 |
| hold, +/-1 mV constant | steady / steady | steady / steady | steady / steady |
| CLK load per slicer (fF) | 12.1 / 13.5 | 11.6 / 13.1 | 12.8 / 13.8 |
| INP capacitance, precharge / evaluation (fF) | 9.3 / 11.9, 39.8 / 40.6 | 9.1 / 11.8, 37.7 / 38.5 | 9.4 / 12.1, 41.4 / 42.0 |
| VDD current at 600 MHz (uA) | 79 / 80 | 73 / 75 | 90 / 92 |
| offset, no mismatch (mV; row within +/-3) | - / +0.32 | - / +0.27 | - / +0.32 |

Before the change (schematic with its wire loads and the 4/0.13 latch NMOS) tt read 317 / 392 ps at 10 mV and slow
456 / 560 ps: the drawn slicer is as fast at tt and 1 mV-resolving edges stay within the 833 ps half period at slow
(657 ps). INN's capacitance reads 0.2 fF above INP's on the extraction (12.1 / 40.8 fF at tt).

What moved below 1 mV (slicer_tt.sp's first six slicers driven at 3 uV to 1 mV, ngspice by hand): the schematic
resolves 30 uV within the half period at tt (494 / 563 ps) and slow (734 / 829 ps) and not 10 uV, which the former
sizes resolved at tt (558 / 632 ps): the longer latch NMOS regenerate more slowly from a tiny imbalance. The
extraction reads every overdrive smaller than its own +0.32 mV offset with the offset's sign (10 to 100 uV about INN
never toggle Q at tt); driven about its threshold (INN + 0.317 mV at tt, + 0.269 mV at slow, known to the offset
search's 0.05 mV) it resolves 30 uV at tt (474 / 721 ps) and 100 uV at slow (783 / 756 ps). An unresolved decision
leaves IA = IB = 0 and the SR latch keeps the last bit, so no metastable level reaches des2.

The mismatch row (32 fixed-seed samples at tt, extracted): mean +0.12 mV, sigma 6.00 mV, mean -/+ 3 sigma -17.9 /
+18.1 mV (limit +/-30 mV); offsets from -10.4 to +10.2 mV. signoff/ospod.toml's row slicer_offset on the extraction
(`signoff run signoff/ospod.toml --only =spec --items=slicer_offset`, once the layout key was added): 16 samples,
mean +0.40 mV, sigma 6.81 mV, mean -/+ 3 sigma -20.0 / +20.8 mV, against -24.0 / +25.3 mV on the schematic of the
former sizes (2026-12-19) and -24.3 / +25.5 mV in run CI 19d7d01. The 16 are the first 16 of the 32 (the same
seeds): the extra 16 samples brought the sigma from 6.81 to 6.00 mV.

## CPU

One offset run is about 5 CPU seconds (15 transients of 1.9 ns, one slicer). signoff/slicer.toml whole: 201
CPU-seconds, 2 min 14 s on two cores (`-j 2`): DRC 21 s, the 35 offset runs 120 s, the fault's three runs 13 s.
ospod.toml's row slicer_offset alone: 58 CPU-seconds, 31 s on two cores.

## The layout fault

tests/faults/slicer_straight_crossing.patch draws the OA / OB crossing straight (OA on the lower level, OB on the
upper one over the whole width), which stays DRC-clean and LVS-clean: the offset with no mismatch read -3.10 / -3.00
/ -3.34 mV at tt / slow / fast, and signoff/slicer.toml's faults check reports it caught by
slicer_drawn_offset_systematic at all three corners, by 0.10 / 0.003 / 0.34 mV past the limit: the fast corner
carries the catch, and a later change to the drawing must rerun the faults check.

signoff/ospod.toml's fault slicer_small_pair now shrinks the pair in the schematic and the drawing alike (1.2 / 0.13
um, four 0.3 um fingers a device; 0.25 um fingers are too narrow for the PCell's contacts) and rebuilds the GDS: on
a patched copy the drawing passed DRC and LVS, and `signoff run signoff/ospod.toml --only =spec
--items=slicer_offset` there (what the fault runs, after `make -B layout`) failed the row at -44.2 / +47.5 mV over
its 16 samples. ospod.toml's faults check itself was not run here (it runs the logic bench and the delay line's
fault too, and a clean spec check with the lane).

## Not done here

The lane and the model stage were not run on the extraction (the lead runs them at the join). The README's table and
pending's undrawn-blocks line still name the slicer as a schematic block: they are the lead's to change at the join.
No Python test covers the drawing; its checks are sign-off's drc, lvs and the two rows.
