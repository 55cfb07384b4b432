# dqs_dly: mismatch of the bias mirror and the thermometer code

**Seen (five-bit line).** sigma(I)/I about 5.7 % in a 48-sample mismatch run of the bias mirror
(0.6/0.13 um diode, 5.4/0.13 um sources), against margins of 4 ps on range at fast and 1 ps on step at slow;
monotonicity rested on binary weights (15 units against 16 at the middle code).

**Cause.** Gate areas of 0.08-0.7 um^2 (the kit's 3.9 mV um NMOS and 2.2 mV um PMOS give 5-14 mV of
sigma(Vth)), and a binary code whose middle step needs only 6.7 % of weight error to turn.

**Fix (six-bit line).** Sources 11.6/1.0 um NMOS and 16.4/0.5 um PMOS (11.6 and 8.2 um^2), diodes 1.67/1.0,
2.66/1.0 and 4.1/0.5 um; bits 3-5 thermometer-coded (a step hands 7 binary units over to an 8-unit segment,
or moves inside the 3-bit binary group); range 876-1040 ps against 625 ps; largest step 22.6 ps at slow
against 26 ps (block header).

**Mismatch run** (`make dqsdly-mc`: the sign-off bench benches/dqsdly.sp, all 64 codes, at tt with the kit's
MOS mismatch section, `.options seed` 1 to 8, through ospod.char.run_deck; ngspice keeps each run's
mismatch across the bench's alterparam and reset, checked on a two-transistor deck; about 36 CPU minutes):

| seed | step max (ps) | step min (ps) | range (ps) | non-monotonic steps | rise-fall max (ps) |
|---|---|---|---|---|---|
| 1 | 16.52 | 7.69 | 900.9 | 0 | 9.22 |
| 2 | 18.79 | 6.97 | 911.7 | 0 | 29.57 |
| 3 | 17.16 | 7.86 | 910.8 | 0 | 20.09 |
| 4 | 19.24 | 8.66 | 909.7 | 0 | 4.28 |
| 5 | 17.91 | 8.04 | 945.3 | 0 | 4.87 |
| 6 | 15.53 | 6.96 | 922.2 | 0 | 15.28 |
| 7 | 17.68 | 8.22 | 903.3 | 0 | 18.21 |
| 8 | 16.84 | 7.99 | 922.9 | 0 | 20.93 |

Without mismatch at tt: step max 16.18, min 8.88, range 913.7 ps, rise-fall 13.7 ps. Worst over the eight:
step 19.2 ps (6.8 ps under the limit), range 901 ps, every sample monotonic (smallest step 7.0 ps). The
rise-fall difference (duty-cycle distortion of the delayed strobe) grows to 30 ps in one sample: the
detector thresholds' mismatch splits each pair's delay differently on the two edges. Eight samples at tt
only: no corner with mismatch was run, and eight samples bound no tail.
