# Write leveling: the quarter-phase select

**What it is for.** Write leveling's coarse placement picks which of the four 600 MHz quarter phases CK0 / CK90 /
CK180 / CK270 clocks the write ser4s (wl_ph, the strobe's ser4 on the phase a quarter later; design note "Write
leveling: the write strobe placed against the DRAM's clock"). Two selects at one setting: the DQ's on CK0..CK270 and
the strobe's on CK90, CK180, CK270, CK0, each in front of its write delay line (dqs_dly). The setting is static: it
changes only with no write strobe and no write burst on the bus. What a clock select must do here: its four
input-to-output paths equal (the placements stay 416.75 ps apart), its rising and falling delays equal (the divider
and the ser4 downstream use both edges), each phase loaded the same whichever input is selected, and its deselected
inputs kept off its output. Until this note a kit sg13g2_mux4_1 stood in for it on the by-hand transistor runs.

## The circuit (circuits/wl_sel.sp)

Four identical branches onto one node Y, then two inverters to Z. A branch: an always-on input inverter (1.5 / 3 um)
and a tri-state inverter (input devices 3 / 8 um at the rails, enable devices 2 / 5 um next to Y). Every input's path
is the same four inverting stages in copies of the same devices; the kit mux4 takes its inputs in pairs through
tri-state inverters onto two inner nodes and then through one of two transmission gates. A phase only sees the gate
of its branch's always-on input inverter, whatever the select, and with two instances each phase drives one input
inverter of each (no other dummy load is needed). The enable devices sit next to Y, so a deselected input's toggling
reaches only its own stack node. The decode is one NAND2 and one inverter a branch, all four alike. The header gives
the sizes and why they were chosen.

**First cut: 25 ps of duty distortion (fixed).** With every PMOS twice its NMOS (the ratio of a lone inverter) the
select gave 233 ps rising and 208 ps falling at tt: Y's rising edge, through two PMOS in series, took 91 ps against
77 ps for its fall. Fix: the tri-state's PMOS at 2.5-2.7 times its NMOS (8 / 3 and 5 / 2 um) and the input devices
wider than the enable devices (they do not load Y). After the fix: 211.5 / 212.7 ps at tt.

## The bench (make wl-sel CORNER=..., ospod.wlsel)

This is the drive that ospod.wrlvl and ospod.wldly give the select: the bench's four quadrature clocks (sines
squared by kit inverters, ospod.lane.clock) and two selects at one setting (the DQ's and the strobe's). Each
select's output has 5 fF of estimated wire and a replica of dqs_dly's input (its input inverter and stage 1's switch
gates, a bench load, not IP). The select lines come from bench static sources. One ngspice run a design and sample
steps PH through 0..3 (alterparam, reset, tran, 3 clocks measured from 2.5 ns), then runs PH 0 again: it gave every
delay again within 0.2 ps in every run made (the bench stops on a larger move), so the mismatch draw is kept. Sample 0 adds a run with the selected phase
CK0 stopped: the output's swing is the coupling of the three deselected phases. Samples 1..16 are sign-off's mismatch
sample headers (ospod.char.sample_header, `.option seed=N`). `--ideal-clocks` puts ideal bench PULSE sources
(50 ps edges) in place of the kit buffers, so that their mismatch does not reach the phases. Figures (ps): each
path's delay from its input phase's 50 % crossing to the output's; a path spread is the max - min of the four
paths; the placement error is each PH's output place less PH 0's less PH x a quarter phase (it holds the bench
phases' own spacing too); duty distortion is fall delay less rise delay; the strobe's select against the DQ's is
the strobe's output place less the DQ's less a quarter phase, and its own part is the strobe's path delay less the
DQ's.

### Without mismatch

These runs were made by hand on 2026-12-21 from the sources of this note's commit: `make wl-sel CORNER=slow
SAMPLES=none JOBS=1` and the same at fast at 22:43-22:44 UTC (the runs with samples below repeat them to the
digit), and `make wl-sel CORNER=tt` at the end. The tt run
repeats the first tt run of 21:49-21:53 UTC to the digit and adds the strobe-against-DQ path figure. CPU: 11-18
CPU-s a run for the kit mux4 and 19-24 for wl_sel, each run being six transients. The ranges are over PH 0..3 on the
DQ's select; the strobe's select is the same within 0.01 ps. Coupling is the DQ output's peak-to-peak swing with its
phase CK0 stopped.

| corner | select | rise (ps) | fall (ps) | rise / fall path spread (ps) | placement spread (ps) | worst duty distortion (ps) | coupling (mV) |
|---|---|---|---|---|---|---|---|
| tt | kit mux4 | 190.6-192.5 | 219.6-221.7 | 1.96 / 2.11 | 1.96 | +31.1 | 0.3 |
| tt | wl_sel | 211.5-211.6 | 212.65-212.69 | 0.11 / 0.04 | 0.11 | +1.15 | 0.0 |
| slow | kit mux4 | 268.6-271.1 | 310.1-312.8 | 2.54 / 2.76 | 2.54 | +44.2 | 0.2 |
| slow | wl_sel | 297.92-298.06 | 297.97-298.01 | 0.14 / 0.04 | 0.14 | -0.05 | 0.0 |
| fast | kit mux4 | 142.7-144.3 | 156.2-157.9 | 1.58 / 1.62 | 1.58 | +15.1 | 0.3 |
| fast | wl_sel | 154.95-155.02 | 158.43-158.47 | 0.07 / 0.04 | 0.07 | +3.49 | 0.0 |

The kit mux4's paths differ by design: it pairs its inputs onto two inner nodes behind two transmission gates. It
also stretches the high time by 15-44 ps, because its output inverter's PMOS is weak. wl_sel's four paths agree to
0.14 ps, and its duty distortion is 0.05-3.5 ps. On both, each phase's edge moves by at most 0.01 ps across the four
PH (the load does not depend on the select), and the coupling of the deselected phases is under 0.3 mV.

### Over 16 mismatch samples at tt

`make wl-sel CORNER=tt` was run at 22:46-22:50 UTC (490 CPU-s for both designs). `python -m ospod.wlsel --corner tt
--designs kit|wl_sel --ideal-clocks --jobs 1` was run at 22:01-22:05 UTC (146 / 292 CPU-s). Each cell gives mean /
sigma / |mean| + 3 sigma in ps; the ideal-clock run is in brackets. The write eye at tt is 0.8399 UI, 700 ps
(datasheet section Eyes, run CI 750fa48).

| figure | kit mux4 | wl_sel |
|---|---|---|
| DQ select, rise path spread | 6.08 / 1.72 / 11.2 (6.28 / 2.47 / 13.7) | 3.59 / 1.87 / 9.2 (3.90 / 1.55 / 8.5) |
| DQ select, fall path spread | 5.09 / 1.44 / 9.4 (6.12 / 2.54 / 13.7) | 3.64 / 1.40 / 7.9 (4.11 / 1.70 / 9.2) |
| strobe select, rise path spread | 6.98 / 2.42 / 14.3 (6.10 / 2.89 / 14.8) | 4.47 / 1.85 / 10.0 (4.81 / 1.65 / 9.8) |
| strobe select, fall path spread | 6.05 / 1.96 / 11.9 (6.25 / 2.18 / 12.8) | 3.47 / 1.36 / 7.6 (3.25 / 1.57 / 8.0) |
| DQ placement spread against quarter phases | 9.34 / 4.21 / 22.0 (6.28 / 2.47 / 13.7) | 9.04 / 3.06 / 18.2 (3.90 / 1.55 / 8.5) |
| DQ worst duty distortion | +32.8 / 3.96 / 44.7 (+34.7 / 4.14 / 47.1) | +1.17 / 4.60 / 15.0 (+6.08 / 4.46 / 19.5) |
| strobe less DQ, the selects' own (worst of PH, edges) | +0.75 / 9.62 / 29.6 (+0.35 / 10.1 / 30.7) | -0.75 / 5.17 / 16.3 (-2.27 / 6.93 / 23.1) |
| strobe less DQ less a quarter, at the outputs | -0.05 / 10.7 / 32.2 (+0.73 / 8.37 / 25.9) | -0.79 / 9.25 / 28.6 (-2.98 / 5.59 / 19.7) |

At slow (`make wl-sel CORNER=slow`, 23:02-23:06 UTC, 468 CPU-s; the write eye at slow is 0.7497 UI, 625 ps),
mean / sigma / |mean| + 3 sigma (ps):

| figure | kit mux4 | wl_sel |
|---|---|---|
| DQ select, rise / fall path spread | 9.59 / 2.80 / 18.0 and 7.03 / 1.79 / 12.4 | 4.83 / 2.19 / 11.4 and 5.23 / 2.24 / 11.9 |
| strobe select, rise / fall path spread | 10.9 / 3.91 / 22.6 and 7.92 / 2.67 / 15.9 | 5.66 / 2.37 / 12.8 and 4.82 / 2.16 / 11.3 |
| DQ placement spread | 12.3 / 5.72 / 29.4 | 10.6 / 3.63 / 21.5 |
| DQ worst duty distortion | +47.4 / 6.00 / 65.3 | -1.31 / 6.12 / 19.7 |
| strobe less DQ, the selects' own | +1.26 / 14.1 / 43.4 | -0.81 / 6.91 / 21.5 |
| strobe less DQ less a quarter, at the outputs | -1.74 / 14.2 / 44.3 | -1.09 / 11.1 / 34.3 |

At fast (`make wl-sel CORNER=fast`, 23:06-23:10 UTC, 478 CPU-s; the write eye at fast is 0.8826 UI, 736 ps):

| figure | kit mux4 | wl_sel |
|---|---|---|
| DQ select, rise / fall path spread | 4.01 / 1.02 / 7.1 and 3.82 / 1.33 / 7.8 | 2.82 / 1.52 / 7.4 and 2.65 / 1.00 / 5.7 |
| strobe select, rise / fall path spread | 4.69 / 1.57 / 9.4 and 4.78 / 1.48 / 9.2 | 3.58 / 1.46 / 8.0 and 2.63 / 0.94 / 5.4 |
| DQ placement spread | 7.22 / 3.12 / 16.6 | 7.52 / 2.59 / 15.3 |
| DQ worst duty distortion | +16.2 / 2.69 / 24.3 | +4.76 / 2.55 / 12.4 |
| strobe less DQ, the selects' own | +0.29 / 6.92 / 21.0 | -0.96 / 3.94 / 12.8 |
| strobe less DQ less a quarter, at the outputs | -0.05 / 8.31 / 25.0 | -0.72 / 7.58 / 23.5 |

With the kit's buffers on the bench, the placement spread (about 9 ps mean for either select) is mostly the phases'
own spacing: each kit inverter that squares a phase has its own mismatch. With ideal clocks it falls to the path
spread. In the byte those buffers are the SoC's, and no select takes out their spacing error.

## What it means

Against the kit mux4 that stood in for it, wl_sel has these nominal figures at all three corners: its paths agree
to 0.14 ps (the kit's 1.6-2.8 ps), its duty distortion is 3.5 ps at most (the kit's 15-44 ps), its phase load does
not depend on the select, and it has no coupling. Under mismatch, the mean path spread is 3.5-4.5 ps at tt, 4.8-5.7 ps at slow and 2.6-3.6 ps at
fast, against the kit's 5-7, 7-11 and 3.8-4.8 ps. The selects' own share of the DQ-to-DQS centring error has a sigma
of 5.2 / 6.9 / 3.9 ps (tt / slow / fast), against the kit's 9.6 / 14.1 / 6.9 ps.

**The mismatch aim is not met.** The aim was a 3-sigma path spread of a few ps; it is 7.6-10 ps (|mean| + 3 sigma),
1.1-1.4 % of the 700 ps write eye, at tt, 11.3-12.8 ps, 1.8-2.0 % of the 625 ps eye, at slow, and 5.4-8.0 ps at
fast. At fast the kit's 7.1-9.4 ps is about the same. In the kit's mismatch models each device's drawn length varies by 2 nm (sigma)
and its width by 4 nm, whatever its area (cornerMOSlv.lib's mismatch section, sg13g2_moslv_mismatch.lib). Only the
threshold and the mobility scale as 1 / sqrt(W L). At L = 0.13 um the length term is about 1.5 % of a device's
current, whatever its width. Twice the widths in every branch device and the buffer left the spread where it was
(4.05 against 3.90 ps mean, ideal clocks, 16 samples, by hand at 22:06-22:11 UTC; the sizes are in the circuit's
header). Longer channels in the branches, at a slower select, did not lower it either (section "Longer channels,
tried and not taken"). The same holds for
the write delay lines' stages (design note "Write leveling: the two write delay lines under mismatch": "larger
devices" there would need to be longer ones).

The placement spread and the strobe-less-DQ error that the byte sees are also set by the SoC's quarter-phase
buffers. On this bench those buffers are kit inverters, and they bring the placement spread to 18 ps and the error
to a sigma of 9 ps with either select.

What it means for leveling: a coarse-placement error of a few ps is under half a fine step (14-17 ps), and the fine
sweep measures it anyway. The strobe-less-DQ part does not level out: it adds to the write delay lines' centring
error. At code 21 on the rising edge that error has a sigma of 21.2 ps from the lines alone and 22.2 ps with the
selects' delays added, on the same 16 samples (design note "Write leveling: the two write delay lines under
mismatch", edges rise_sel and fall_sel).

## Longer channels, tried and not taken (2026-12-22)

Every branch device and both output inverters at L = 0.26 um and twice their widths (the decode as it was, the
wire estimates as they were), on the same bench by hand (`python -m ospod.wlsel --corner tt --designs wl_sel
--samples none`, then `--samples 1-16`, one ngspice run at a time, 2026-12-22 03:01-03:07 UTC, 19 and 284 CPU-s):

| figure at tt | wl_sel as built (L 0.13 um) | L 0.26 um, widths x 2 |
|---|---|---|
| rise / fall delay, no mismatch | 211.5 / 212.7 ps | 462.2 / 429.7 ps |
| worst duty distortion, no mismatch | +1.15 ps | -32.6 ps |
| DQ rise path spread, 16 samples, mean / sigma / |mean| + 3 sigma | 3.59 / 1.87 / 9.2 ps | 5.08 / 2.17 / 11.6 ps |
| DQ fall path spread, the same | 3.64 / 1.40 / 7.9 ps | 3.61 / 1.22 / 7.3 ps |
| strobe less DQ, the selects' own, |mean| + 3 sigma | 16.3 ps | 18.9 ps |

The spread did not fall: halving each device's relative length error and threshold sigma (four times the area)
more than doubled every stage's delay, and the slower edges turn the same fraction of drive into as many
picoseconds. With the duty distortion of the longer PMOS stacks (not rebalanced) the select is worse on every figure
but the fall spread; not taken. The aim of a few ps stays missed (pending, wl-select): the three recorded attempts
are the select as built, twice its widths (the spread where it was) and longer channels (this section).

## Not built, or not run

- Layout: not drawn (schematic, estimated wire loads); the pending row keeps that part.
- More than 16 samples (16 bound no tail; a spread's max - min is not Gaussian, and its |mean| + 3 sigma is a rough
  bound); the ideal-clock runs at slow and fast.
- A select change while a write's edges pass (the byte changes it with the bus quiet; the strobe divider across four
  changes is in design note "Write leveling: the write strobe placed against the DRAM's clock", run on wl_sel).
- Supply noise, the select's power.
