# Half-speed mode: 600 Mb/s per pin

**What it is.** Every clock halved (the bench's quadrature clocks at 300 MHz, the logic's clk300 and clk75 at 150
and 37.5 MHz, the DRAM's unit interval 1.667 ns), no circuit changed: ospod/halfspeed.py runs the corner bench's
`lane` stage with the unit interval doubled where it is defined, so the blocks are measured at the corner, the model
is built at 600 Mb/s, the logic trains on it and the transistor lane runs write and read on the codes it found.
`make logic-half` runs the logic bench's full case at half rate on that model.

**Its known limits.** The strobe delay line's range (about 0.94-1.03 ns, a UI and a bit at full rate) is about half
a UI at half rate, so training's delay window is clipped at the line's ends and the clipped window's middle is not
the eye's centre; the delay-line calibration's largest kept distance (N/2 = 32 codes) is short of half a UI (about
53 codes), so it flags itself failed and training centres by the window rule. The logic bench's four checks that
ask for a kept distance or a centred strobe fail at half rate for that reason; they stay in and are listed.

## On the drawn blocks' extractions (2026-12-21)

`make half-speed CORNER=C FROM=<run CI 750fa48's build/signoff/ospod/spec/lane/C>` (the sign-off run's lane
netlist, with the drawn blocks' extractions, and its header), by hand, 16:37-18:08 UTC on commit 7401d50's sources,
the three corners side by side with other work on the machine; then the logic bench at half rate on each model
(`make logic-half CORNER=C`, after the bench's repair below: `python -m ospod.rtl half <that model> --folder ...`).

| figure | tt | slow | fast |
|---|---|---|---|
| ZQ PD / PU, Vref, delay | 5 / 6, 31, 31 | 11 / 12, 34, 47 | 2 / 2, 32, 32 |
| write errors / bits | 0 / 280 | 0 / 280 | 0 / 280 |
| write eye (mV, UI) | 623.5, 0.929 | 592.4, 0.892 | 651.1, 0.945 |
| read errors / bits | 0 / 266 | 0 / 266 | 0 / 266 |
| read eye (mV, UI) | 581.4, 0.963 | 383.9, 0.973 | 535.8, 0.972 |
| strobe from the read eye's centre (ps) | +42.9 | -548.9 | -375.7 |
| write energy (pJ/bit, far termination included) | 17.03 | 15.29 | 18.65 |
| model's read eye under the lane's: height, width (%) | 4.0, 1.1 | 7.9, 1.5 | 4.8, 0.9 |
| idle exit (word clocks), margin (mV) | 18, 235.4 | 18, 139.1 | 18, 215.5 |
| write / read deck (CPU-s) | 2262 / 1607 | 2430 / 1479 | 2586 / 1432 |
| whole run (CPU-minutes, wall minutes) | 91, 87 | 93, 88 | 95, 90 |
| logic bench at half rate: checks, failed | 32, 4 | 32, 4 | 32, 4 |

The failed logic checks at each corner are the four of the known limits (dlycal_h, dlycal_h_vs_model,
train_dly_eye_centre, train_dly_best_code; at tt the strobe 43.7 ps late of the centre on the model, whose nearest
code is 28); reset to mission, every mission word PRBS7 and in its DQ's place, the gate found and opening in the
preamble, the checkers error-free. A short run proves no low error rate: 280 and 266 bits a direction a corner.
Not run at half rate: the lane's burst deck (make lane-gate), mismatch, split supplies.

**Failure met: the half-rate bench's DRAM answered after 5.5 of its clocks.** The first `make logic-half` at slow
and fast on these models (18:14-18:19 UTC) failed 21 of 32 and 18 of 30 checks: gate training swept its 32
positions, found no edge and flagged itself failed (GATE_STATUS fail), and the sequence stopped before mission;
at tt it passed (32 checks, the four of the known limits failed). Cause: the logic bench's DRAM answers rd_req
after RL_DRAM_PS, defined as CL = 11 tCK at 1.2 Gb/s (18.33 ns), and the half-rate bench kept those 18.33 ns while
every clock was halved, a DRAM of CL 5.5 tCK; the gate's earliest position is 3.25 clk300 cycles and the cells'
delay after rd_req's edge (ospod_gate's coarse + 2 and the retimer's 10 eighths), 22.3 ns on half-rate clocks, so
for the short boards of the slow and fast cases (362 and 461 ps; tt's is 2300) the whole preamble came before
the first position and only the board's length made tt pass. Since the gate training rework (5841e8b: the
measured 10-eighth latency) the earliest position is later than the 2026-12-20 half-rate runs had it, which
passed at slow and fast. Fix (bench): ospod.rtl.round_trip_ps scales the DRAM's read latency with the bench's
clock (RL_DRAM_PS x half_ps / HALF_PS: CL = 11 tCK at any rate; unchanged on full-rate clocks), as a DRAM
programmed to the same CL in clocks answers; tests/test_gate.py holds it. Rerun at the three corners: 32 checks,
the four of the known limits failed at each, the gate found (edge 26 / 23 / 24, trained position 23 / 20 / 21)
and opening 1.2 to 1.7 ns after the preamble's start. The logic itself cannot gate a DRAM whose CL is shorter than
its earliest position (about 6.7 half-rate clk300 cycles less the board and the strobe path): not a case of the
specification, not built.

## Earlier runs, on the schematics (as the README recorded them)

Half-speed mode, 600 Mb/s per pin (every clock halved, no circuit changed; `make half-speed`, run by hand at
tt on 2026-12-19 on commit 808782b's sources, about 22 minutes wall and 40 CPU-minutes): retrained on the
model built at that rate (ZQ 5 / 6, Vref 32, delay 31: the delay-line calibration flags itself failed, half
a UI being about 53 codes against its largest kept distance of 32, and the window rule centres), then the
transistor lane: write 0 errors in 304 bits (eye 630 mV, 0.973 UI), read 0 errors in 290 bits (eye 509 mV,
0.971 UI); write energy 16.6 pJ/bit; the model's read eye within 1.4 % (height) and 0.7 % (width) of the
lane's. At slow and fast (`make half-speed CORNER=slow|fast`, run by hand on 2026-12-20 on commit d48b1f7's
sources, side by side on four cores, about 31 minutes wall each; the lane's write deck 1,660 / 1,685 CPU-s, its
read deck 813 / 816): ZQ 10 / 10 and 2 / 2, Vref 31 and 34, delay 29 and 42; the delay-line calibration flags
itself failed at both (half a UI past its largest kept distance, as at tt), and the delay window touches an end of
the line (0..59 at slow, 21..63 at fast: the line's range, about one UI at full rate, is half a UI here), so
training takes the clipped run's middle (CLIPPED); the lane: slow write 0 errors in 276 bits (eye 593 mV, 0.969
UI), read 0 in 268 (eye 579 mV, 0.966 UI), write energy 14.9 pJ/bit; fast write 0 in 280 (662 mV, 0.973 UI),
read 0 in 266 (467 mV, 0.985 UI, the strobe 509 ps before the eye's centre), 18.2 pJ/bit; the model's read eye
3.8 / 5.6 % (height) and 1.6 / 1.5 % (width) under the lane's. Those runs' logic trained on the half-rate model
with the bench's clocks at full rate (its waits count clock cycles). The logic bench at half rate (`make
logic-half CORNER=slow|fast`, run by hand on 2026-12-20 on those models: every tb_byte clock twice as slow, the
full case with short training points): reset to mission, ZQ 10 / 10 and 2 / 2, Vref 31 and 34, delay 29 and 42
(the same codes as above), every mission word PRBS7 and in its DQ's place, the checkers error-free; 21 of 25 checks
pass at each corner, and the 4 that fail are the half rate's limits: the calibration flags itself failed, as its
rule does on the model's bits (dlycal_h, dlycal_h_vs_model ask for a kept distance), and the clipped window's
middle is not the eye's centre (train_dly_eye_centre, train_dly_best_code: the strobe 268 ps late of the centre
at slow, whose eye centre is code 13, and 510 ps early at fast, beyond code 63). At tt again (`make half-speed
CORNER=tt` then `make logic-half CORNER=tt`, run by hand on 2026-12-21, 05:27-06:10 UTC, on commit e03f950's
sources, every block on its schematic as by-hand runs have it; the machine shared with other runs): ZQ 4 / 5 (the
schematic replica's legs carry no wiring; the sign-off runs, on its extraction, find 5 / 6 at full rate), Vref 31,
delay 31; the lane: write 0 errors in 280 bits (eye 618.7 mV, 0.967 UI), read 0 errors in 266 bits (543.8 mV,
0.968 UI), write energy 16.2 pJ/bit, the model's read eye 4.4 % (height) and 1.0 % (width) under the lane's,
write deck 1,430 CPU-s, read deck 780; the logic bench at half rate on that model: reset to mission on the same
codes, every mission word PRBS7 and in its DQ's place, 27 of 31 checks pass and the same 4 half-rate limits fail
(dlycal_h, dlycal_h_vs_model, train_dly_eye_centre, train_dly_best_code: the strobe 260 ps late of the centre,
whose nearest code is 49). Write training was not in that logic. A short run proves no low error rate.
Not run then (both run since, the section above): the half-speed lane on the drawn blocks' extractions, and the half-rate logic bench on the logic
reworked for the gate retimer's measured latency (commit 5841e8b: READ_LAT 4, the read dividers' reset four
clk300 cycles after the gate's register falls).
