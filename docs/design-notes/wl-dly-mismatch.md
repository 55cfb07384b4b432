# Write leveling: the two write delay lines under mismatch (the DQ-to-DQS centring error)

**What is measured.** Write leveling's fine delay is two dqs_dly instances at one code (design note "Write leveling:
the write strobe placed against the DRAM's clock"): one on the selected quarter phase clocks the write DQ ser4s, one
on the phase a quarter later clocks the strobe's ser4. Whatever the two lines' delays differ by at that code moves the
DQ against its strobe at the DRAM: the write eye's DQ-to-DQS centring error. Write leveling does not see it (it places
the strobe against CK), write training finds whole clocks only, and nothing in the byte trains the DQ against its
strobe, so the error each byte is built with stays (until write centring: section "Repaired" below).

**The deck** (`make wl-dly-mismatch CORNER=...`, ospod.wldly): both lines in one ngspice run, each driven and loaded as
ospod.wrlvl's strobe path has it: the bench's four 600 MHz quarter phases (sines squared by kit inverters); each line
behind a kit sg13g2_mux4_1 standing for the quarter-phase select (not built), the DQ's on CK0 and the strobe's on CK90,
each on its input A0 (PH 0), 5 fF of estimated wire to its line; each line's IBIAS from a 50 uA bench source of its own
(the bias generator is not built); one set of bench static sources for the code of both (the WL register's outputs);
on each line's OUT and OUTB 20 fF of estimated wire, a clkdiv2 (4 fF on its outputs) and a ser4 (the strobe's fed
1010, the DQ's 1100, 20 fF on its outputs where the pre-drivers would be). dqs_dly is the drawn line's extraction
(`make layout`, `signoff extract signoff/dqs_dly.toml dqs_dly`: 494 MOSFETs, one a finger, and 128 MIMs each); the
select, divider and ser4 are kit cells and schematics. Samples 1 to 16 are sign-off's mismatch sample headers
(ospod.char.sample_header: every kit mismatch section, MOS, MIM and resistors, `.option seed=N`), sample 0 the corner
without mismatch. One run a sample steps the code (alterparam, reset, tran), and runs its first code again at the end:
all 34 runs gave that code's four delays again to 0.00 ps, so the draw is kept across the codes. Per sample and code:
each line's delay from its IN's 50 % crossing to its OUT's, the rising and the falling edge of IN in the period from
2.0 ns (edge k against edge k: both start from the operating point at one level); the difference is the DQ's line less
the strobe's (positive: the DQ later, the strobe early in the DQ's eye). Codes: 0, the middle 32, the top 63, and the
most frequent and largest fine codes that write leveling levels to on the corner's model at the logic bench's seven
skews of case `wrlvl` (ospod.rtl.wl_reference, the logic bench's noiseless twin: tt 21, 5, 29, 21, 22, 21, 15; slow
14, 24, 25, 14, 14, 14, 9).

Run by hand on 2026-12-21, 16:48-17:50 UTC, tt and slow side by side, one ngspice run at a time each, on the machine
shared with about 14 other ngspice runs of other work: the circuits of commit 7401d50, ospod/wldly.py of commit f0d6881
(the runs started from the working tree just before it; that commit's later edits moved the file reading into
read_code, took model_of from ospod.wrlvl and added the --bias run, the deck's text unchanged); 3,486 CPU-s at tt and 3,477 at slow for the 17 runs of five codes (and
the repeat) each. Results: build/wl-dly-mismatch/CORNER/results.md.

## The figures

The difference DQ less strobe over the 16 samples (ps); bound = the larger of |mean - 3 sigma| and |mean + 3 sigma|,
set against the write eye's width at the DRAM pin, the transistor lane's 0.8399 UI (700 ps) at tt and 0.7497 UI
(625 ps) at slow (the datasheet's section Eyes, run CI 750fa48), and against half of it (the centring error takes
from one side). Without mismatch the difference is +0.06 to +0.38 ps at tt and -0.12 to +0.24 ps at slow (the deck is
symmetric but for the ser4's data).

| corner | code | edge | mean | sigma | worst | mean - 3 sigma / + 3 sigma | bound / eye width | bound / half the eye |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | rise | +5.2 | 16.2 | +37.1 | -43.2 / +53.7 | 7.7 % | 15.3 % |
| tt | 0 | fall | +5.0 | 17.5 | +43.1 | -47.6 / +57.5 | 8.2 % | 16.4 % |
| tt | 21 | rise | +8.6 | 21.3 | +43.5 | -55.2 / +72.4 | 10.4 % | 20.7 % |
| tt | 21 | fall | +7.9 | 24.0 | +63.2 | -64.3 / +80.0 | 11.4 % | 22.9 % |
| tt | 29 | rise | +9.6 | 23.5 | +46.5 | -60.9 / +80.2 | 11.5 % | 22.9 % |
| tt | 29 | fall | +8.7 | 26.6 | +69.4 | -71.1 / +88.6 | 12.7 % | 25.3 % |
| tt | 32 | rise | +9.5 | 24.5 | +47.2 | -64.0 / +82.9 | 11.8 % | 23.7 % |
| tt | 32 | fall | +8.8 | 26.9 | +68.6 | -71.8 / +89.4 | 12.8 % | 25.5 % |
| tt | 63 | rise | +13.3 | 33.5 | +65.2 | -87.1 / +113.7 | 16.3 % | 32.5 % |
| tt | 63 | fall | +11.8 | 36.3 | +92.8 | -97.2 / +120.7 | 17.2 % | 34.5 % |
| slow | 0 | rise | +4.2 | 21.9 | +49.6 | -61.4 / +69.8 | 11.2 % | 22.4 % |
| slow | 0 | fall | +3.0 | 19.4 | +39.1 | -55.2 / +61.1 | 9.8 % | 19.6 % |
| slow | 14 | rise | +5.9 | 22.6 | +53.3 | -61.8 / +73.6 | 11.8 % | 23.6 % |
| slow | 14 | fall | +4.1 | 21.5 | +46.3 | -60.4 / +68.6 | 11.0 % | 21.9 % |
| slow | 25 | rise | +7.0 | 24.1 | +58.7 | -65.2 / +79.2 | 12.7 % | 25.4 % |
| slow | 25 | fall | +5.5 | 23.8 | +56.4 | -65.9 / +76.8 | 12.3 % | 24.6 % |
| slow | 32 | rise | +7.2 | 25.1 | +61.1 | -68.0 / +82.3 | 13.2 % | 26.4 % |
| slow | 32 | fall | +5.6 | 24.5 | +56.6 | -67.9 / +79.1 | 12.7 % | 25.3 % |
| slow | 63 | rise | +7.7 | 31.6 | +67.8 | -87.1 / +102.5 | 16.4 % | 32.8 % |
| slow | 63 | fall | +9.0 | 31.9 | +77.9 | -86.8 / +104.7 | 16.8 % | 33.5 % |

Each line alone spreads 10-11 ps (sigma) at code 0 and 19-22 ps at code 63 at tt (11-17 and 18-25 ps at slow), and the
difference's sigma is about the square root of two times that: the two lines' mismatch is not correlated. The means,
+3 to +13 ps, lie within 1.7 standard errors (sigma / 4) of zero, the difference without mismatch (all positive, but
every code holds the same 16 draws): 16 samples show no systematic part. A sigma from 16 samples is uncertain by about 18 % (one standard error), and 16 samples bound no tail.

**What it means for the write eye.** At the codes write leveling uses on the models (tt 21-29, slow 14-25) the mean
-/+ 3 sigma of the centring error is 72-89 ps at tt and 69-79 ps at slow: 10-13 % of the write eye's width, 21-25 % of
its half, on one side or the other in a given byte; the worst of the 16 samples reached 69 ps (tt, code 29, falling
edge). The lane's write eye was measured with its ser4s on the bench's quadrature clocks (the lane's write deck holds
neither the select nor the delay lines, pending wl-select), so this error is not in that figure: it comes off it. With
the eye at 700 / 625 ps, the DRAM's sampling point can sit as little as about 260 / 235 ps from an eye edge at 3
sigma, against 350 / 312 ps for a centred strobe. Codes past the sweep's use grow it (code 63: up to 121 ps, 17 %).

**Where it comes from (the bias step run).** `python -m ospod.wldly --bias --drawn --corner CORNER` (run by hand on
2026-12-21 at 17:50-17:54 UTC, tt and slow side by side, without mismatch, 180 / 165 CPU-s): the DQ line's bench bias
1 % over the strobe's moves the difference by -4.1, -6.6, -7.6, -7.9 and -11.3 ps at tt (codes 0, 21, 29, 32, 63;
-3.3, -4.1, -5.1, -5.5, -7.1 ps at slow, codes 0, 14, 25, 32, 63), both edges alike within 0.5 ps: 0.2 to 0.4 % of the
delay a % of bias current. One line's measured sigma at tt is what 2.6 % (code 0) and 1.8 % (code 63) of bias
would give; the circuit's header estimates its mirror's gain error (its diodes XMB0, XMB1 and XMPB) at about 1.5 % one
sigma, which would be a third of the variance at code 0 and two thirds at code 63 (an estimate: the run did not
split the mismatch by device). The rest is the stages' own devices (detectors, switches, edge inverters) and the
loads' MIMs, which set the code-0 delay's spread.

**One bias for both lines, tried** (`python -m ospod.wldly --corner tt --shared-bias --drawn --samples 1-16 --codes
0,21,63`, run by hand on 2026-12-21 at 17:54-18:17 UTC, two runs at a time, 2,557 CPU-s; results in
build/wl-dly-mismatch/tt-shared-bias/): both lines' IBIAS pins on one node from one 100 uA bench source, so that their
bias diodes XMB0 sit in parallel and both lines' NMOS sources hang on one gate line (the PMOS bias PB stays each
line's own). The difference's sigma at codes 0 / 21 / 63: 18.5 / 20.9 / 25.3 ps rising and 16.7 / 20.3 / 25.9 ps
falling (each line's own bias: 16.2 / 21.3 / 33.5 and 17.5 / 24.0 / 36.3), mean -/+ 3 sigma at most 57 / 65 / 80 ps
(8.1 / 9.3 / 11.4 % of the eye's width); without mismatch -0.4 to +0.4 ps. The same seeds gave visibly the same draws
(sample 3: +39.9 against +37.1 ps at code 0), so the two runs compare sample by sample. Sharing takes a quarter of the
sigma off at the top code and, within the 18 % that 16 samples allow, nothing at code 0 and at leveling's code 21:
the NMOS bias diode is not what sets the centring error where leveling works; the stages' own devices are. It is a
byte-level option (no circuit changed), not the byte's design, which has no bias generator yet.

**What would take it out** (the first of these is built since: section "Repaired" below). Training the DQ against its strobe: give the two lines codes of their own
(the strobe's from leveling, the DQ's from a write-centring sweep of written and read-back bursts, as write training
already writes them), which turns the error into a code step (14-17 ps) at the cost of a register and a sweep; or
larger devices in the stages (their sizes are set for the step and the settling, design notes of dqs_dly).

## Rerun with wl_sel, and with the selects' delays in

**Runs.** `make wl-dly-mismatch CORNER=tt JOBS=2` was run at 22:21-22:33 UTC on 2026-12-21 (1,370 CPU-s), from the
sources of the commit that adds this section: the selects are wl_sel (circuits/wl_sel.sp), and the deck saves the
selected phases CK0 and CK90. The same deck with the kit mux4 on the same sources was run as `python -m ospod.wldly
--corner tt --drawn --samples 1-16 --jobs 2 --select kit --out build/wl-dly-mismatch/tt-kit`, at 22:50-23:01 UTC
(1,235 CPU-s). Both runs take the drawn line's extraction as `make layout extract` and `signoff extract` give it
today. Its code-0 delay is about 1,800 ps in this deck, and each sample ran in 71-103 CPU-s, against about 205 in the
first runs above. So the first table is a different extraction.

**Measurements.** Each row now also has the whole paths from the phases: each select's delay from its phase to its
line's IN is added to the line's (edges rise_sel and fall_sel). The extra devices move the mismatch draws of the
lines: the same seed gives different draws in the two decks (sample 1 at code 0: +7.4 / -8.3 ps with wl_sel,
-17.2 / -41.4 ps with the kit), so the two compare by their statistics only. A sigma from 16 samples is uncertain
by about 18 %.

Difference DQ less strobe at tt, sigma (ps) and bound = max |mean -/+ 3 sigma| (ps, share of the 700 ps eye):

| code | edge | wl_sel: lines alone | wl_sel: with the selects | kit: lines alone | kit: with the selects |
|---|---|---|---|---|---|
| 0 | rise | 17.5, 59.2 (8.5 %) | 18.7, 62.1 (8.9 %) | 15.1, 48.6 (6.9 %) | 14.7, 46.4 (6.6 %) |
| 0 | fall | 11.3, 34.9 (5.0 %) | 11.7, 35.8 (5.1 %) | 18.4, 55.7 (8.0 %) | 20.3, 65.2 (9.3 %) |
| 21 | rise | 21.2, 71.8 (10.3 %) | 22.2, 74.1 (10.6 %) | 19.6, 63.0 (9.0 %) | 19.1, 60.5 (8.6 %) |
| 21 | fall | 14.6, 44.7 (6.4 %) | 14.9, 45.8 (6.5 %) | 24.1, 74.0 (10.6 %) | 26.3, 82.2 (11.7 %) |
| 29 | rise | 22.7, 77.0 (11.0 %) | 23.7, 79.2 (11.3 %) | 21.3, 68.5 (9.8 %) | 20.8, 66.2 (9.5 %) |
| 29 | fall | 16.1, 49.1 (7.0 %) | 16.4, 50.3 (7.2 %) | 26.2, 81.3 (11.6 %) | 28.2, 86.7 (12.4 %) |
| 32 | rise | 23.2, 78.6 (11.2 %) | 24.0, 80.6 (11.5 %) | 22.4, 72.0 (10.3 %) | 21.9, 69.7 (10.0 %) |
| 63 | rise | 28.5, 95.8 (13.7 %) | 29.2, 97.3 (13.9 %) | 29.5, 95.0 (13.6 %) | 29.0, 92.7 (13.2 %) |
| 63 | fall | 21.3, 65.0 (9.3 %) | 21.3, 64.6 (9.2 %) | 35.0, 110.0 (15.7 %) | 36.6, 110.3 (15.8 %) |

Without mismatch the difference is -0.8 to +0.4 ps in every column.

**What it shows.** With wl_sel, the selects add little to the lines' own centring error: the sigma grows by at most
1.2 ps, in quadrature about 6 ps on the rising edge and 3 ps on the falling one. The select's own bench gives a 5.2 ps
sigma for the same part (design note "Write leveling: the quarter-phase select"). At leveling's codes (21-29) the
worst bound over both edges is 79 ps (11.3 % of the eye) with wl_sel and 87 ps (12.4 %) with the kit, on these
sources. The first runs above gave 72-89 ps. The falling edge's lines-alone sigma is lower behind wl_sel than behind
the kit (11-16 against 18-26 ps at codes 0-29): either the select's balanced edges, which reach the line's falling
path, or the different draws. One pair of 16-sample runs does not tell these apart. The centring error stays what it
was: 10-13 % of the write eye at leveling's codes, and nothing in the byte trains it out (pending wl-dly-mismatch).

## Not simulated

- The bias generator: each line has its own ideal 50 uA; a mismatch between the byte's two bias currents adds 0.2 to
  0.4 % of the delay a % (above).
- The select's own mismatch is now in (edges rise_sel and fall_sel, with wl_sel, at tt: the section above); at slow
  it was run with the kit multiplexers only, measured from each line's IN.
- The DQ line's real load: one ser4 and divider here; the byte's nine DQ / DBI_n ser4s behind a clock buffer (not
  built), and that buffer's mismatch.
- The mismatch of the rest of the two paths (the ser4s, pre-drivers, drivers and pads of DQ against the strobe's).
- The fast corner; the lines' settled bias after a long clock (each code's run starts from the operating point and
  is measured on IN's edges between 2.0 and 3.7 ns; the bias drift after a static strobe is 1-2 ps in 80 ns, design
  note "Strobe path: the delay drifts for about 40 ns after the strobe starts (closed in dqs_dly)"); more than 16 samples.

## Repaired: a code of its own for the DQ line, trained by write centring

**What was built** (rtl/ospod_wrtrain.sv, rtl/ospod_regs.sv, rtl/ospod_byte.sv; registers WC, WC_STATUS, WC_WIN and
WC_CODES, docs/registers.md). The DQ line's code is a port of its own, wl_dq_dly, beside the strobe line's wl_dly:
the strobe line's code plus a signed offset that a sweep trains against the DRAM's write eye. The sweep is write
training's third phase (the same run, started by ospod_ctrl after the first framing at power-up and after a
leveling run from CTRL.WRLVL; its failures stop the power-up sequence in FAIL and are flagged from CTRL.WRLVL, as
the run's others). At the trained setting it writes a burst of 5555, AAAA (bit 0 first) at each offset from -40 to
+39 codes and reads it back as write training's passes do (the DRAM stores what its strobe sampled); a point passes
when every DQ's 32 bits are the pattern. The window is the widest run of passing offsets, the offset found its
centre rounded toward zero. Failures: NONE (no point passed), EDGE (the window holds one end of the span), NARROW
(under 16 codes); on any failure of the run the setting and the offset keep the pair they had. ospod_regs applies
the offset with the setting on the quiet write path (its wl_hold, as before).

**The span: not -16..+15.** The first plan swept -16..+15 codes (about +/-240 ps), which covers the mismatch.
But the window a sweep must find is the write eye itself, the transistor lane's 0.84 / 0.75 / 0.88 UI (700 / 625 /
735 ps at tt / slow / fast; the datasheet's section Eyes, run CI b806612), shifted by the mismatch: 47 / 37 / 51
codes of the models' 14.9 / 17.0 / 14.3 ps mean steps, so at -16..+15 every point passes at tt and fast and the
window touches both ends (no edge is seen: nothing is centred). The span is -40..+39: the fast corner's 51
codes with 90 ps (6 codes) either way and 5 codes of margin (its -90 ps case puts the window at -19..+32, its +90
ps case at -32..+19). Found by the Python twin (ospod.rtl.wc_reference) on the corner models before any run.

**The strobe line takes what the DQ line cannot.** The DQ line cannot go below code 0, and leveling puts the
strobe's code at 2 to 30 on the models (ospod.rtl.wl_reference at the bench's skews), so the sweep's early half
would be clipped: the eye's early edge lies 23 codes below at tt. ospod_regs makes the pair of codes from the
setting's fine code and the offset: s = fine + offset, the DQ line at s clipped to 0..63, the strobe line at fine
raised by what s lies below 0 (lowered by what it lies above 63), so the lines always differ by the offset
(ospod.rtl.wc_codes is its twin). The strobe then moves against CK, but only where the DQ line is at 0: in the
sweep, at its early points (at most 38 codes; up to the window's edge at most 24 codes, about 360 ps at tt, within
DDR4's tDQSS of a quarter clock, 417 ps at this CK: the points beyond the edge fail anyway), and in mission by the
trained offset's part below 0 (at most a few codes: slow, strobe code 2, offset -5: the strobe line at 5, three
codes, 51 ps after CK's edge). While write leveling runs the offset is held at 0 (its trial points must be the
strobe line's own codes; found while writing the RTL: with a trained -6 the points 0..6 would all have put the
strobe line at 6).

**The bench's DRAM has a write eye** (Bench.dram_take, ospod.rtl.wc_error_ps and wc_sample): each stored bit is the
DQ as the strobe samples it: the DQ's arrival less the strobe's is the model's dqs_dly table at wl_dq_dly less
that at wl_dly plus the case's mismatch of the two lines (ps); within half the eye's width of a bit's centre the
bit, in the next bit's eye that bit, between two eyes the bit where both neighbours agree and a seeded draw where
they differ. The eye's width is the lane's at the model's corner (the fast one from the lane too; tt's for the
synthetic model). With no mismatch and one code for both lines every bit is stored as driven, as before.

**Cases** (`wrcentre`, every model): the power-up run at 0 ps, then CTRL.WRLVL at +90 and -90 ps (the measured
mean -/+ 3 sigma's bounds, 72-89 ps), each: no failure, window and offset the twin's at the trained fine code, the
codes on the ports and in WC_CODES, the residual error within the step at the code, a user's write stored right on
every DQ; then -380 ps (its window passes +39: EDGE) and an eye of 200 ps (NARROW), each flagged with the offset,
codes and setting kept and the byte back in mission; WC's override on the ports. `wc_narrow` (each corner's first
model): a 200 ps eye at power-up, NARROW and the sequence in FAIL after read training with the offset at reset.
Every full case's power-up run and each skew of `wrlvl` check the centring too (no mismatch: offset 0).

**A window of the whole span** (WIDE, no failure; offset 0, the span's middle rounded toward zero): an eye wider than
80 codes, which is what the half-speed mode's 1.67 ns UI gives (its eye of about 1400 ps, the lines' 90 ps under 7 %
of it). Without it, every half-rate power-up would stop in FAIL on EDGE; found by working out the half-speed mode's
eye (1.67 ns UI) before its bench was run, and the half-rate bench then ran with it (below).

**A failure met on the bench: write training's check read the centring's burst.** The first run of the case
(`model_tt:wrcentre` alone) failed wt_trained_mismatch_+90ps and -90ps: check_wt takes the DRAM's last training write
as the second pass's, and it is now the centring's last point (the first zero at bit 2 of the toggling pattern, not
bit 24). The logic was right; the bench's log of the DRAM's writes now marks the centring's (ospod_byte's wc_busy
at the write command) and check_wt takes the last whole-clock write. Rerun: the case's 14 checks pass at tt, slow
and fast. A second, in `wc_narrow`'s first run at fast: its check computed the twin at the fine code in force, which
after the failure is the reset's 0, not the leveling's fine code where the sweep ran (window -7..6 against the twin's
-6..6); the flagged checks now take WL_FOUND's code, and the case passes at every corner.

## What was run (write centring)

**Logic bench** (`python -m ospod.rtl bench --corner C`, make logic's command with a folder a corner, under `taskset`
on two cores, so one Icarus run a corner, two corners at a time; run by hand on 2026-12-21, 22:35-22:45 UTC, on the
sources of the commit that adds case `wc_narrow`; the runs of 21:47-22:05 UTC without that case, on commit f21661a's
logic, gave 756 / 537 / 660 checks, 0 failures, the same misses):

| corner | cases | checks | failures | listed misses | bench time |
|---|---|---|---|---|---|
| tt | 70 | 758 | 0 | 2 (the ZQ offset cases, model_synthetic +/-5 sigma) | 297 s |
| slow | 56 | 539 | 0 | 4 (the ZQ offset cases, +/-5 and +/-6 sigma) | 219 s |
| fast | 59 | 662 | 0 | 0 | 196 s |

Before (the README's logic_bench_checks, run CI b806612): 702 / 508 / 627 checks with the same listed misses. Every
full case's power-up run and every wrlvl skew (no mismatch) centred at offset 0, window -23..+23 (tt), -18..+18
(slow), -25..+25 (fast), -20..+20 (synthetic), the twin's, at strobe codes 2 to 30. Case `wrcentre`:

| model | fine | mismatch | window | offset | codes DQ / strobe | residual | step at the code |
|---|---|---|---|---|---|---|---|
| tt | 15 | +90 ps | -29 .. +17 | -6 | 9 / 15 | -0.1 ps | 15.4 ps |
| tt | 15 | -90 ps | -17 .. +29 | +6 | 21 / 15 | +0.3 ps | 15.4 ps |
| slow | 2 | +90 ps | -23 .. +12 | -5 | 0 / 5 | +6.0 ps | 16.9 ps |
| slow | 2 | -90 ps | -13 .. +23 | +5 | 7 / 2 | -4.9 ps | 16.9 ps |
| fast | 27 | +90 ps | -32 .. +19 | -6 | 21 / 27 | +5.3 ps | 14.6 ps |
| fast | 27 | -90 ps | -19 .. +31 | +6 | 33 / 27 | -4.6 ps | 14.6 ps |
| synthetic (tt) | 16 | +90 ps | -25 .. +15 | -5 | 11 / 16 | +5.3 ps | 16.9 ps |
| synthetic (tt) | 16 | -90 ps | -15 .. +25 | +5 | 21 / 16 | -5.3 ps | 16.9 ps |

The residual (the DQ's arrival less the strobe's at the offset found, on the model's table) is 6.0 ps at most, 0.36
of the step (the check allows one step: half for the centre's rounding, half for the edges' quantisation); the
90 ps of centring error is gone to that. Slow's +90 ps case is the strobe line taking the DQ's part below 0 (the
strobe 3 codes, 51 ps, later than leveling placed it). -380 ps: EDGE at every corner (windows 3..39, 4..39, 1..39,
2..39), a 200 ps eye: NARROW (windows of 13, 12, 14, 12 codes), each with the offset, codes and setting kept and the
byte back in mission; the user's writes after each centred run stored right on every DQ.

**Half rate** (`python -m ospod.rtl half` on the tt half-speed model, a copy of the one another worktree built with
`make half-speed`, /work/hs/build/half-speed/tt/model/model.json; run by hand on 2026-12-21 at 22:05 UTC): 33
checks, 4 failed, the half rate's known four (dlycal_h, dlycal_h_vs_model, train_dly_eye_centre,
train_dly_best_code, as in the README's half-speed runs); the new wc_powerup_centred passes: WIDE, window -40..+39,
offset 0, eye 1400 ps. Slow and fast at half rate not run.

**Flow** (`make flow FLOW_THREADS=2`, then `make flow-judge`, run by hand on 2026-12-21, 21:43-22:05 UTC on the RTL
of commit f21661a, and again at 22:10-22:30 UTC on that of commit 01c29c8, whose ospod_wrtrain.sv differs in comments
only; both gave every figure below to the digit): setup slack +0.121 ns at slow and +0.829 ns at fast, hold +0.199 / +0.045 ns, 0 routing, max-slew and
max-capacitance violations; 20,260 cells and 353,548.5 um^2. Before, the same flow on main (commit c2909df, run
by hand at 21:27-21:43 UTC beside it): 19,397 cells, 340,292.5 um^2, setup +0.104 / +0.823 ns, hold +0.189 / +0.038 ns
(the README's run CI 750fa48 figures to the digit). Centring costs 863 cells and 13,256 um^2 (3.9 %): the sweep's
and window's registers, the 7-bit arithmetic, the 32-bit compare and ospod_regs' pair of codes.

**Not run or not covered:** NONE is reached by no bench case (a DRAM that passes no centring point fails the
whole-clock passes first, which read the same DRAM: NO_MATCH); one offset serves all nine write lanes (per-DQ deskew
is not built, and the bench's DQ all share the mismatch); the strobe's move against CK at the sweep's early points is
not checked against a tDQSS window (the bench's DRAM takes the nearest rising edge, however far); no transistor run
(the lane's write deck holds neither delay line, pending wl-select); the centring's time (80 points of about 63
clocks, 5,000 clocks, 67 us a run) is not in any figure of the sequence's time.
