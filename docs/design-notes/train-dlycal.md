# Training: half a UI in delay codes from the quarter clock phases

Logic (rtl/ospod_train.sv, rtl/ospod_byte.sv, rtl/ospod_regs.sv), the model's phase detector
(`Model.dlycal_bits`) and the logic bench (`python -m ospod.rtl bench`). Follows the design note "dqs strobe
path: insertion delay spreads as much as the range (partly fixed)".

## What was seen

Training took the centre of the longest passing run of the 64-code delay sweep. The delay line's range
(914 / 1040 / 876 ps at tt / slow / fast) is longer than a UI but shorter than a UI plus a read window, and
the strobe path's insertion moves by about a UI across corners. At fast the passing window was cut by
code 63 and the logic centred the part inside it: delay code 43, which the lane put 99 ps early (run
CI fce14bd) and the model puts 115.7 ps off its eye centre (Model.pda_eye at Vref 32: 270.2 ps after the early
edge, 501.6 ps before the late one). At tt the window was cut by code 0 as well, and its clipped centre
(code 26) landed near the eye centre by chance (+2.6 ps in the model).

## Cause

With a range over one UI, the sweep holds either a whole passing window or a whole failing run (the data's
crossing between two eyes); an eye centre then lies half a UI after or before the failing run's centre. But
half a UI in delay codes is 25 to 30 codes over the corners (416.7 ps over a mean step of 16.8 to 13.9 ps),
and the logic had no measure of it.

## Fix

**Calibration.** Before the sweeps, the logic steps the delay line over every code while the DRAM's strobe
toggles at 600 MHz (the clock's own frequency, at a fixed unknown phase), and reads a phase detector: the
delayed strobe OUT sampled by four kit flip-flops on the rising edges of ck0, ck90, ck180 and ck270, each
through a two-flop synchroniser. At each code it waits TRAIN_SETTLE cycles (at least 4), takes three samples
and each bit's majority. As the code rises, bit k changes where an edge of OUT crosses k x T/4 (T = 1667 ps):
to 0 where its rising edge crosses, to 1 where its falling edge does. Two changes of the same direction at
adjacent quarters (k, then k + 1 mod 4) lie a quarter period, T/4 = half a UI, apart in delay, whatever the
phase and the duty of the strobe. Every kept distance (each between N/8 and N/2 codes) of both directions
counts: with S their sum and n their count, a sequential long division at the calibration's end (one
numerator bit a cycle) gives H4 = round(4S/n), half a UI in quarter codes. In one direction the distances
follow one another, so their sum is the last change's code less the first's: the changes between cancel, and
the mean carries the quantisation error of two changes over the quarters between them, where one distance
alone carries up to a code. H = (H4 + 2)/4 and H2 = (H4 + 1)/2, rounded down (H4/4 and H4/2 to the nearest
code), go to the registers DLYCAL and
DLYCAL_H2; the centring uses H4. None: DLYCAL_FAIL, and training centres as before. A change of a bit back and
forth within N/8 codes (a bounce at a crossing) keeps the first. (The first version of this issue took the
first two distances only.)

**Centring.** At the end of a delay sweep: a passing run that touches neither end of the range gives its
centre, as before; else a failing run that touches neither end, lo .. hi (its codes fail, lo - 1 and hi + 1
pass), has its centre at (lo + hi)/2, and the eye centres lie at y/4 with y = 2(lo + hi) +/- H4, rounded once
to the nearest code, a tie to the even code; the one inside the range is taken (the one nearer the middle if
both are), with CENTRED_FAIL; else the clipped centre, as before. lo + hi and H4 are whole numbers, so with two
distances half of all runs give a tie; rounding ties up, as the first version did, put all of them late, a
quarter code on the mean (a design-time Monte Carlo on linear lines, 20,000 cases: +0.25 codes; tie to even:
0.00, the rms unchanged at 0.50). The window rule still rounds a tie down (a quarter code early on the mean
for windows of even length; slow's 38 is such a tie, 38.5 against a best code of 39): it also sets the Vref
code, and was left as it was.

**Why four flip-flops, not two.** A first version sampled OUT on ck0 and ck90 only and took the distance
between adjacent changes of different bits (the mean of two when three fell in range). Half of those
distances run from a rising-edge crossing to a falling-edge crossing and carry the strobe's duty error:
in the corner models the fall slicer's clock comes 24 to 29 ps early of a 50 % duty (the model's
strobe_fall_s less strobe_rise_s), about two codes. Computed on the corner models over 16 strobe phases
(a design-time script on tests/cases/model_{tt,slow,fast}.json, not kept in the project), that version's H
was up to 2.65 codes off and its centring up to 2.9 steps off at tt and 1.6 steps at fast, where at the phase
the corner bench assumes (0 s) it gave H = 32 against 30.0 and 1.5 steps early. With ck180 and ck270 added,
rising-edge crossings come every T/4, so a range over T/2 (833 ps; the line's is 876 ps or more) always holds
two of them: the distance carries no duty term.

## What the bench showed

`python -m ospod.rtl bench`, 2026-12-19 08:34 UTC on this working tree (run folder build/centring/bench_final,
on the shared 8-core machine at a load of about 5): 53 cases, 297 checks, 0 failures, 139 s of wall time (an
earlier run of the bench with two cases fewer took 111 s; the bench before this change, 39 cases and 168
checks, 81 s). Eight deliberate changes of ospod_train, each tried on a copy (the tie, the bounce, the
direction, the rounding, + for -, the upper distance bound, DLYCAL_FAIL ignored, one distance not doubled),
each failed at least one check of the bench's unit part (tb_train). The logic fault of the sign-off
configuration (the ZQ comparator's sense) applied to a copy still fails 175 of the 297 checks.
Codes found by `python -m ospod.rtl find` on the corner
models at the assumed phase, with the model's strobe distances to the early and late eye edges (Model.pda_eye):

| corner | delay code (before) | Vref | H (H2) | centring | early / late edge | offset | mean step |
|---|---|---|---|---|---|---|---|
| tt | 27 (26) | 33 | 28 (56) | failing run 53..56, - H | 398.4 / 373.8 ps | -12.3 ps | 14.5 ps |
| slow | 38 (38) | 33 | 25 (50) | window 16..61 | 369.8 / 395.8 ps | +13.0 ps | 16.8 ps |
| fast | 52 (43) | 32 | 30 (60) | failing run 20..23, + H | 393.8 / 378.7 ps | -7.6 ps | 13.9 ps |

Over 16 strobe phases (the same design-time script, on the project's rules ospod.rtl.dlycal and
ospod.rtl.training) the offset stays within -0.85 .. +0.18 steps at tt, +0.77 at slow (the window's centre,
which needs no H) and -0.54 .. +0.47 at fast; H2 / 2 within 28.0 .. 29.0, 24.5 .. 25.0 and 29.5 .. 30.5
codes against 28.65, 24.75 and 29.97 from the mean step. The bench checks phases 0, T/8, T/4 and 3T/8 at fast
(H 30, 31, 30, 31; code 52 at each), and a stuck phase detector (DLYCAL_FAIL, H 0, the clipped code 43, the
sequence still in mission). The rounded H reads 31 at T/8 and 3T/8, 1.03 codes over the mean step's 29.97:
the line's half UI near its low codes, where those distances were measured, is 30.2 to 30.5 codes; the bench
holds H2 / 2 (30.5) within a code of the mean-step figure.

**After the precise H and the tie rule** (`python -m ospod.rtl bench`, 2026-12-19 09:24 UTC, run folder
build/hprec/bench_final2: 56 cases, 314 checks, 0 failures, 122 s; offset = (left_s - right_s)/2 of
Model.pda_eye, + late; the table above uses the opposite sign):

| case | before: code, H2 | offset | after: code, H4 (H2, H) | offset | model's best code (offset, step) |
|---|---|---|---|---|---|
| tt (failing run 53..56, Vref 33) | 27, 56 | +14.9 ps | 26, 112 (56, 28) | -0.1 ps | 26 (-0.1 ps, 15.0 ps) |
| slow (window 16..61, Vref 33) | 38, 51 | -10.4 ps | 38, 101 (51, 25) | -10.4 ps | 39 (+5.6 ps, 16.3 ps) |
| fast, phases 0, T/8, T/4, 3T/8 (failing run 19..23, Vref 32) | 52, 62 | +10.6 ps | 52, 124 (62, 31) | +10.6 ps | 51 (-3.5 ps, 14.4 ps) |
| fast, narrow Vref (failing run 19..24, Vref 31) | 53, 62 | +23.2 ps | 52, 124 | +8.7 ps | 51 (-5.5 ps) |

(On the corner models regenerated after the lane's integration change, tests/cases of this commit.) At tt
(phase 0) and fast (0, T/8, T/4, 3T/8) two distances are kept, whose falling-edge crossings trail the rising
ones by 1.98 and 2.00 codes, so both quantise alike (fast: 30.39 and 30.20 codes are both measured as 31) and
their mean cannot be more precise; over 64 phases 2 to 4 distances are kept. The tt move from 27 to 26 and
the narrow-Vref case's from 53 to 52 come from the tie rule (exact targets 26.5 and 52.5; the continuous H
would give 26.13 and 51.8). The bench's check of H compares H4/4 with half a UI over the line's own steps
where the distances were measured (ospod.rtl.half_ui_spans), within a code, as before against the mean step
over the whole line: the line is not linear (steps 7.9 to 14.7 ps at fast), and against the mean step the
fast case read 31 against 29.97 though its local half UI is 30.27. A new check holds the trained delay within
one code of the model's best code (smallest |left_s - right_s|) on every full case.

## Not simulated

In the logic bench the phase detector's bits come from the model (Model.dlycal_bits); the transistor bench
below (make dlycal) checks that model against the four kit flip-flops on dqs_dly's OUT, but the synchronisers
and ospod_train were not run on transistor bits. The model takes OUT's falling edge as the fall slicer's clock
(OUTB rising); the splitter's skew between the two (at most 7-14 ps in dqs_dly's own bench) is not in it, nor
is jitter or noise at a crossing (the bounce rule is checked on hand-made tables only). The flip-flops' D pins
(1.4 fF each) are now part of dqs_dly's assumed 60 fF on OUT and are in the lane's read deck (their clocks held
there: the read deck runs no calibration). The lane on the new codes: see the design note "Strobe path: the
delay drifts for about 40 ns after the strobe starts (closed in dqs_dly)".

## The phase detector on transistors (benches/dlycal_pd.sp)

`make dlycal CORNER=tt`, `CORNER=fast` and `CORNER=slow` (`python -m ospod.char.dlycal`), and
`python -m ospod.char.dlycal --corner fast --phase-ps 208.33`, 2026-12-19 09:49-10:15 UTC on this working tree
(run folders build/dlycal/tt, fast, slow and fast-p208; two runs side by side on the shared 8-core machine at
a load of 2 to 5). Each runs the delay line's bench (benches/dqsdly.sp) and then benches/dlycal_pd.sp at the
corner, in the same run folder: an ideal 600 MHz strobe (50 ps edges, a bench element standing in for
dqs_rx) into dqs_dly (IBIAS 50 uA), OUT loaded by 54.2 fF lumped (20 fF of route, two slicer clocks, two
clkdiv2 clock inputs) and the D pins of four sg13g2_dfrbpq_1, flip-flop k clocked by ck(k x 90): a 600 MHz
sine squared by sg13g2_inv_2 + sg13g2_inv_4, as the lane's clocks. Every code 0 .. 63, alterparam and reset,
one sample a flip-flop. Phase: IN's rising 50 % crossing at an upward VDD/2 crossing of ck0's sine (0 ps),
and T/8 (208.3 ps) after it at fast; the clock pins follow their sines by 140.4 ps (tt), 177.4 ps (slow) and
108.0 ps (fast). The model's prediction is Model.dlycal_bits on the corner's model case with its delays
replaced by that dqsdly run (read.strobe_rise_s and strobe_fall_s set to its code-0 delays, so that its
instants are IN -> OUT), at phase_s = the bench's phase less ck0's buffer delay. H is the logic's rule as
rtl/ospod_train.sv's header gives it now (the mean of every kept distance, H4 in quarter codes).

| corner, phase | changes, transistors (code: bit, OUT edge) | changes, model | H4 / H transistors | H4 / H model | model with the flip-flops' instants | half UI over the mean step |
|---|---|---|---|---|---|---|
| tt, 0 | 15 pd0 rise, 16 pd180 fall, 44 pd90 rise, 44 pd270 fall | 21, 21, 50, 49 | 114 / 29 | 114 / 29 | 114 / 29, every change on its code | 28.65 |
| slow, 0 | 8 pd90 rise, 9 pd270 fall, 33 pd180 rise, 34 pd0 fall, 58 pd270 rise, 60 pd90 fall | 16, 15, 41, 41 (none past 41) | 101 / 25 | 102 / 26 | 101 / 25, every change on its code | 24.75 |
| fast, 0 | 7 pd90 fall, 7 pd270 rise, 37 pd0 rise, 37 pd180 fall | 11, 11, 42, 41 | 120 / 30 | 122 / 31 | 120 / 30, every change on its code | 29.97 |
| fast, T/8 | 22 pd0 rise, 22 pd180 fall, 52 pd90 rise, 52 pd270 fall | 27, 26, 57, 56 | 120 / 30 | 120 / 30 | 120 / 30, every change on its code | 29.97 |

The flip-flops do what the logic assumes: each bit changes once per crossing of an edge of OUT, 1 -> 0 for
OUT's rising edge and 0 -> 1 for its falling edge, in quarter order, with no bounce; the distances between
same-direction changes of adjacent quarters are 25-26 codes at slow, 28-29 at tt and 30 at fast. H on
transistors is within a code of the model's at every corner and phase run (equal at tt and at fast T/8, one
code under at slow and at fast 0).

**The flip-flops take OUT before their clock's edge, by a different time for each edge of OUT.** Every
change on transistors comes 4 to 8 codes before the model's. From the bench's own OUT delays, each change
brackets the instant at which its flip-flop takes OUT (between OUT's edge at the code below and at the code);
the four flip-flops share one span for each direction: OUT rising, -92.7 .. -88.8 ps from the clock pin's
upward crossing at tt, -135.4 .. -129.2 ps at slow, -66.8 .. -58.4 ps at fast (-66.8 .. -57.0 ps at T/8);
OUT falling, -76.2 .. -66.8, -104.8 .. -98.8 and -58.1 .. -47.7 ps (-58.2 .. -46.8 ps). That is the kit
flip-flop's setup, which Model.dlycal_bits folds into phase_s as one offset; it differs between the two
directions, by 13 to 26 ps at tt, 24 to 37 ps at slow and 0 to 19 ps at fast (up to two codes), as a duty
error at the flip-flops would. Same-direction distances do not see it, so H does not, which is the reason for taking distances only
between changes of one direction. With the middle of each span put in (each direction's changes from
Model.dlycal_bits at its own phase), the model gives every change code of the transistors at every corner and
phase above, and their H. The one-code differences of H come from where the crossings fall on the line: the
transistors' crossings sit 4 to 8 codes lower, where the line's steps differ from those near the model's
(at fast a quarter period spans 30 codes from code 7 and 31 from code 11), and at slow they leave room for a third crossing of
each direction (58, 60) and so for four distances instead of two. The splitter's duty (OUT's fall less its
rise, +9 to +12 ps at tt) enters the model as it enters the flip-flops, through fall_s; OUT's delay in this bench
(its load: four real D pins and 54.2 fF) is within 1.0 ps of dqsdly's (60 fF) at every code and corner.

**What was seen first, its cause and fix: the flip-flop's setup depends on what it holds.** The first version
of the bench let each code's flip-flops start from ngspice's DC solution and sample on free-running clocks,
reading one sample after OUT had settled. At fast its OUT-rising distance came out 29 codes (7 -> 36) against
the model's 31, and the rising-edge brackets of pd270 (-66.8 .. -52.0 ps) and pd0 (-86.8 .. -72.8 ps) did not
overlap: two flip-flops of one cell on one clock shape took OUT at different instants. The waveforms at
codes 6, 7, 35 and 36 showed why: pd270, holding 1 from its DC start, took a rising D that led its clock pin
by 66.4 ps as a 1; pd0, holding 0, missed one that led by 71.7 ps. Its slave's held value pulls the master at
the edge, so near its setup the cell keeps what it holds, over a band of some ps. A 2 ps largest step gave
the same change codes (fast, codes 6-7 and 35-36): the band is the cell's, not the integration's. In the
logic the sweep runs upwards with the flip-flops sampling all the while, so at a crossing each holds its bit
of the code below; the DC start gave them whatever the solver found. Fix (the bench as run above): each code
starts each flip-flop from its bit at the code below (an initial condition on the kit cell's slave node net5,
which Q follows through two inverters; a .nodeset, on Q or on the latch's nodes, did not hold: ngspice's
operating point ran gmin stepping), with
its clock held low until its one sampling edge, which comes after OUT's second rising edge. The four
flip-flops' spans then overlap at every corner, and the fast distances are 30 and 30. The same band is in the
hardware: since the logic's sweep only rises, every change of one direction is taken with the same held value
and so at the same instant, and the band, like the setup, cancels in H.

Cost: dlycal_pd took 538 CPU-seconds at tt, 549 at fast, 511 at slow and 543 at fast T/8 (dqsdly 189-243 s
beside it): about 9 CPU minutes a corner, against the about 5 planned. The four flip-flops and the clock
inverters add 144 MOSFETs to dqs_dly's 184 (ngspice's rusage on one code at tt, first version of the bench:
2.7 ms of device evaluation an iteration against dqsdly's 1.6 ms, with about the same time points), and each
run lasts about 0.7 ns (15 %) longer than dqsdly's: OUT's second rising edge, then up to a period until the
last of the four sampling edges and half a period to read its Q. Not cut: the
largest step (10 ps, as dqsdly) and the settled second edge (the first rising edge at slow code 63 is 7 ps
off the second) were kept.

Not simulated here: the synchronisers and ospod_train on these bits (the bits were compared with the rule's
Python statement, the same as ospod.rtl.dlycal), the kit's mismatch between the four flip-flops (a spread of
s ps in their setup moves a distance by s over the step, 14-17 ps, in codes), supply noise and clock jitter
at a crossing, the lane's own load on OUT beyond the lumped 54.2 fF, and phases other than 0 and T/8.
