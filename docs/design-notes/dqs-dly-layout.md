# dqs_dly: the drawn delay line

The strobe delay line is drawn by layout/dqs_dly.py (the kit's PCells at hand-placed coordinates, one script, as
layout/pod_legs.py) and judged alone by signoff/dqs_dly.toml (kind analog, the locked rows of
signoff/dqs_dly.limits.toml: step at most 26 ps, range at least 625 ps, no non-monotonic step at every corner, and
step and monotonicity in each of 8 fixed-seed mismatch samples at slow, all on the extraction). Figures below name
the run that made them; "extracted" is sign-off's Magic extraction of the drawing, capacitance only.

## The unit MIM, resized

The unit MIM was 1.14 x 1.14 um = 1.2996 um^2, under the kit's minimum MIM area of 1.30 um^2 (SG13G2 Layout Rules,
section 6.11, MIM.f): every unit would have been flagged. It is now 1.15 x 1.15 um (1.3225 um^2), the smallest
square on the 10 nm grid the via stacks are placed on; its model capacitance goes from 2.13 to 2.17 fF (+1.8 %, area
and perimeter terms of the kit's cmim). On the schematic with its former wire-load estimates (benches/dqsdly.sp as
now, all 64 codes, by hand): tt step max 15.749 -> 15.738 ps, range 935.29 -> 943.45 ps; slow 22.786 -> 23.286 ps,
1055.88 -> 1063.67 ps; fast (1.15 only) 15.704 ps, 910.74 ps. The step and the range grow by about the cap's share
of each node's switched load (0.9 % of the range at tt; the largest step at slow by 0.5 ps).

## What is drawn

Floor plan and wiring: layout/dqs_dly.py's header. In short: the bias decoupling at the bottom (each gate-oxide
capacitor, 800/2 um in two devices of 20 fingers of 20 um, under its 40 x 40 um MIM), the code row (input inverter,
bias mirror, binary buffers, thermometer decoder), the six stage rows each with its node's load band over it, the
output row on top; a Metal4 spine left of the rows for IBIAS, PB and the 20 code lines; the strobe straight up
from row to row on Metal4; VSS and VDD straps on the right. Each load unit is a column (the transmission gate's
NMOS, its PMOS over it, the unit MIM over both, a local via stack from C to the group's TopMetal1 plate), every
column alike.

Counts (signoff run signoff/dqs_dly.toml, drawing of commit 58a22c5): LVS matches 299 devices and 125 nets after
parallel merging; the extraction holds 494 MOSFETs (one a finger: 252 transmission gates, 80 gate-oxide fingers,
78 in the six stages) and 128 cap_cmim; 3,234 fF of wiring in all (most of it the bias MIMs' plates to the
substrate and to each other: PB 335 fF, IBIAS 267 fF). Area 51,197 um^2 (the bounding box, 148 x 346 um): every row
runs the block's width for its ties, so about half of it is empty; the two decoupling blocks are 2 x 2,270 um^2.

Wiring on the nodes that set the delay (extracted): X1-X6 21.5-23.3 fF each (the schematic had estimated 5 fF), a
unit's C about 1.0 fF and each group's plate ends 0.55 fF more (estimated 0.3 fF a unit), A1-A7 12.9-14.2 fF
(estimated 1.5 fF), Y 8.1 fF (estimated 1 fF).

## What the kit's checks found while drawing

- DRC, first runs: Metal1 pads under the minimum area (M1.d) at every gate contact and every short finger's via
  (645), Metal2 pads 0.205 um from a neighbour's stub (M2.b, 738): the contact got a 0.30 x 0.36 um Metal1 pad, a
  via'd column 0.6 um of Metal1, and the gate contact moved to 0.55 um past the last column. The first gate-oxide
  capacitors were drawn with 40 um fingers (a slip in the finger count), so that their NWell and ties ran into
  the row above (NW.c, NW.f, pSD.c, Cnt.b, Cnt.g1/g2) and their middle lay over 20 um from a tie (LU.a).
- LVS: XCMP's ntap strips had no via to the VDD strap (their well a net of its own); the top load band's Metal5
  strip lay above the straps' end (two MIM bottom plates floating). Both fixed; then LVS matched.
- The design failures met on the extraction have notes of their own: "dqs_dly: the first drawing's loads put 88 fF
  on each stage node" and "dqs_dly: at slow, the first segment on an empty pair stepped by up to 30 ps (extracted)".

## Schematic against extracted, per corner

benches/dqsdly.sp, all 64 codes, both edges (step max / range / code 0's rising delay, ps; every run monotonic):

| corner | schematic, former estimates, 1.14 um unit, segments by pair (the figures recorded before this drawing: ospod.toml's rows at tt and slow, the block header at fast) | the same, 1.15 um unit, this deck (by hand) | extracted drawing (signoff run signoff/dqs_dly.toml, commit 58a22c5) |
|---|---|---|---|
| tt | 15.587 / 935.3 / 1507 | 15.738 / 943.5 / 1507 | 17.192 / 937.6 / 1808 |
| slow | 22.819 / 1055.3 / 2002 | 23.286 / 1063.7 / 2002 | 19.475 / 1033.7 / 2443 |
| fast | 15.5 / 903 / 1214 | 15.704 / 910.7 / 1214 | 16.992 / 907.8 / 1440 |

Extracted, the smallest steps are 11.75 / 11.04 / 10.94 ps (tt / slow / fast), the rise-fall difference at most
14.1 / 19.5 / 10.7 ps, OUT against OUTB at most 11.6 / 16.2 / 7.7 ps. The final schematic (no wire loads, segments
spread) was not run over all codes: with the drawing its schematic is only the devices, and the extraction is what
every bench simulates.
What changed: the drawing's wiring (X 21-24 fF, A 13-14 fF, Y 8 fF against estimates of 5, 1.5 and 1 fF) lengthens
code 0 by 300 ps at tt, 440 ps at slow and 226 ps at fast; the range moves by -0.6 % (tt), -2.8 % (slow) and -0.3 % (fast) against the same
schematic with the 1.15 um unit, because a
unit's weight is its switched capacitance (2.17 fF of MIM and about 1.0 fF of its own wiring, against 2.17 + 0.3
estimated) over a ramp current that did not change. The largest step moved: at tt and fast it is now bit 0's turn-on
(a one-unit group carries its plate's ends, 0.55 fF, on about 3.2 fF: 17.2 ps at tt at 48 -> 49), at slow a
handover to the next segment (39 -> 40, 19.5 ps), which the spread segments brought down from 22.8 ps (schematic) and
29.9 ps (the first extraction with segments by pair).

## Mismatch at slow

Before drawing, the only mismatch run was at tt with the MOS mismatch alone (worst step 19.2 ps, 19 % over nominal;
design note "dqs_dly: mismatch of the bias mirror and the thermometer code"); scaled to slow's schematic figure
(22.8 ps) that gave about 27 ps, over the row. What moved the margin was the weights' arrangement on the drawn
nodes, not the unit size (the MIM's own mismatch is 1 % / sqrt(area in um^2): 0.87 % a unit, 0.3 % an 8-unit
segment; the unit is at the kit's minimum and cannot shrink): spreading each segment over the three pairs took the
nominal largest step at slow from 25.5-29.9 ps (first extraction, segments by pair) to 19.5 ps.

The row itself (signoff run signoff/dqs_dly.toml, 2026-12-21, commit 58a22c5's drawing; sign-off's sample headers:
every kit section swapped for its mismatch twin, MOS and MIM among them, seed = sample number):

| sample | step max (ps) | where | step min (ps) | range (ps) | non-monotonic | rise-fall max (ps) |
|---|---|---|---|---|---|---|
| none | 19.475 | 39 -> 40 (falling) | 11.04 | 1033.7 | 0 | 19.5 |
| 1 | 19.635 | 40 -> 41 (falling) | 10.05 | 1033.8 | 0 | 50.5 |
| 2 | 19.561 | 40 -> 41 (rising) | 9.89 | 1033.2 | 0 | 31.8 |
| 3 | 23.433 | 7 -> 8 (falling) | 9.91 | 1004.2 | 0 | 44.7 |
| 4 | 20.944 | 31 -> 32 (rising) | 10.40 | 1051.3 | 0 | 34.1 |
| 5 | 20.452 | 47 -> 48 (rising) | 11.44 | 1037.3 | 0 | 21.8 |
| 6 | 21.858 | 39 -> 40 (rising) | 10.18 | 1033.1 | 0 | 26.2 |
| 7 | 21.040 | 7 -> 8 (falling) | 11.16 | 1051.5 | 0 | 27.6 |
| 8 | 25.556 | 7 -> 8 (falling) | 9.20 | 1021.5 | 0 | 44.2 |

Every sample holds the row (26 ps) and is monotonic: both mismatch rows pass. But the margin is thin: the worst
sample is 0.44 ps under the limit, and over the eight the largest step's mean is 21.6 ps with sigma 2.0 ps, so
mean + 3 sigma is 27.7 ps; eight samples bound no tail. The worst steps are the first handover, 7 -> 8, on the
falling edge, where the binary group (7 units on pair 1) gives way to T1, whose units land on pairs 2 and 3 while
they are still empty (the light-node effect that the spreading cut from 8 units on one empty pair to 3 on each).
Levers not tried (each needs the sign-off run again, about 98 CPU-minutes): T1 drawn wholly on pair 1 (so that
7 -> 8 stays on one pair) with the later segments spread; a fixed, always-on unit or two on pairs 2 and 3 (a
longer code 0); a ramp current raised by 10-15 % (every step shorter, the range at fast, 908 ps, then near 1 UI).
The rise-fall difference under mismatch (up to 50.5 ps) is the delayed strobe's duty-cycle distortion: each
detector's threshold splits its pair's delay differently on the two edges; it is not a row of this block, but the
two slicers sample on opposite edges of OUT, so the lane's read margin carries it.

## CPU a run

Each run of the bench holds the extraction: 494 MOSFETs (one a finger), 128 MIMs (each with the kit's series
resistor, an internal node), 1,549 wiring capacitors. CPU a run (this configuration's run, two cores
shared with other work, load 9-11 on eight cores): tt 444 s, slow 476 s, fast 515 s, the eight slow samples 484-605
s; about 98 CPU-minutes for the configuration's 11 runs. The schematic with its former estimates (237 MOSFETs as
instances, the same deck, by hand under a similar load) took 159-182 s a corner: the extraction costs about 2.7
times the schematic.
The deck (benches/dqsdly.sp) now measures each code's rising edge after one falling edge and its falling edge after
a rise and a fall, starting high at the operating point: 1.5 ns less simulated a code (at tt on the extraction
4.0-5.0 ns instead of 5.4-6.4 ns, 22-26 % of the transient; the operating point each code is about a fifth of a
code's CPU and does not change). On today's schematic it gave the same figures as the former deck to 0.2 ps on the
step and 0.6 ps on the range at tt and slow (the deck's header). On the extraction at tt, the two decks side by
side on the same two cores (2026-12-21, by hand, the former deck from commit a70c301): step max 17.192 / 17.058 ps,
range 937.624 / 937.612 ps, code 0 1808.00 / 1808.01 ps (new / former), and 500 / 624 CPU-seconds: 20 % less. Other levers, not taken: a 20 ps largest time step (moved delays by 2.1-4.5 ps on the schematic),
fewer gate-oxide fingers (80 devices: 25 fingers of 32 um each would need ties on both sides, saving 30). KLU,
not taken then, was taken on 2026-12-22: on the merged extraction, all 64 codes at tt, slow and fast, every delay
the same to the printed digit for 1-8 % less CPU (the deck's header).

## In signoff/ospod.toml

signoff/ospod.toml lists the drawing's layout (capacitance only), so that its bench dqsdly, the model stage, the
lane's read deck and the delay-line calibration deck hold the extraction. Its three rows on the bench dqsdly, run
alone (signoff run signoff/ospod.toml --only =spec --items=ROW, 2026-12-21), beside the figures before the drawing:

| row | tt now | tt before | slow now | slow before | fast now |
|---|---|---|---|---|---|
| dqs_delay_step (max 26 ps) | 17.192 | 15.587 | 19.475 | 22.819 | 16.992 |
| dqs_delay_range (min 625 ps) | 937.624 | 935.3 | 1033.65 | 1055.3 | 907.843 |
| dqs_delay_monotonic (max 0) | 0 | 0 | 0 | 0 | 0 |

dqs_delay_step was run as a row at all three corners: PASS (2,419 s wall, one corner at a time on two shared
cores; 500 CPU-seconds at tt). dqs_delay_range and dqs_delay_monotonic were run alone the same way: PASS at all three
corners with the figures above (2,327 and 2,040 s wall).
The fault of that configuration, dqs_dly_swapped_weights, now patches the layout script as well as the schematic
(LVS still matches, checked) and is rebuilt with make -B layout; on its extraction at tt (by hand) the deck stops
after code 4 with code 3 -> 4 at -43.1 ps, nonmonotonic_steps 1 (40 CPU-seconds): the row fails as meant. The
configuration's own fault check was not run here.

## Pending

Nothing of signoff/dqs_dly.toml is pending: SIGNOFF PASS (lock, drc, lvs, pex, the five rows at their corners and
samples, the fault dqs_dly_crossed_enables caught by lvs). Not done here, for the join: the strobe path of
dqs_dly's header (dqs_rx plus code 0 against the eye centres, k by corner) was worked out on the schematic's former
estimates, and the drawing adds 226-440 ps to code 0; the lane's read deck and the model stage now hold the
extraction (signoff/ospod.toml's layout key) and were not run here; the thin margin of dly_step_mismatch above.
