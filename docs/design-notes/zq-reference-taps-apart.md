# zq: mismatch moved the tt codes by one step; the reference's taps set apart

- What was seen (signoff/zq_replica.toml's bench zqrep on the drawn replica, extracted, 16 fixed-seed mismatch
  samples at tt, 2026-12-20, the resized legs): with the taps 0.0085 VDDQ either side of VDDQ/2 the calibrated
  pull-down read mean 238.6, sigma 5.84 ohm (mean -/+ 3 sigma 221.1 to 256.2) and the pull-up 234.1, sigma 6.03
  (216.0 to 252.2: at the row's 216 limit). Samples landed on codes 5 or 6 (pull-down) and 6 or 7 (pull-up):
  the spread was the code step (about 10 ohm at tt), not the legs.
- Cause: the chopped search's code between, (cA + cB + 1) >> 1, is the comparator's offset-free answer only
  where the crossing x (in codes) lies in the lower half of its code, x = n + f with f < 0.5: there any own
  offset d of the comparator with |d| < 1 + f code gives n. Where f > 0.5 the answer is n for |d| < 1 - f and
  n + 1 beyond, so across mismatch samples (the comparator's sigma 5.06 mV, about 0.4 of a tt code) it takes
  two values a step apart, a sigma of up to half a step. At tt the pull-down's crossing lay near n + 0.9, and
  the pull-up's target follows the pull-down's found value, so its crossing moved with it.
- Fix: the ladder's taps set apart (circuits/zq_replica.sp, XRA1 76.56, XRB 1.37, XRA2 77.33 um): VL 0.002 VDDQ
  below VDDQ/2 (the pull-down's target about 238 ohm) and VH 0.0085 VDDQ above it (the pull-up's target about
  0.966 of the pull-down replica's found value). That puts both tt crossings in the lower halves of their codes.
  Chosen by a scan of the extracted replica's DC tables at tt, slow and fast (a scratch script, not kept), the
  comparator's drawn offset and 4000 offsets of sigma 5.06 mV, over VL and VH offsets of 0.001 to 0.012 VDDQ,
  with the tt nodes moved by -/+ 2 mV for a process shift: 0.002 / 0.0085 kept the two mismatch rows at least
  15 ohm inside their limits in all three, and the locked corners' codes inside 2..13. The model's zq section
  carries the taps' difference as tap_shift_v (VDDQ - VH - VL, about -7.8 mV on the schematic and -8.9 mV
  extracted at tt), by which phase 1's thresholds lie from phase 0's.
- Measured after (the same bench, extracted): at tt 244.2 / 239.7 ohm (codes 5 / 6), slow 240.9 / 233.0
  (11 / 12), fast 248.2 / 253.9 (2 / 2); in 16 samples at tt the pull-down 241.6 to 247.7 ohm (mean -/+ 3 sigma,
  sigma 1.02, every sample on code 5) and the pull-up 237.6 to 242.7 (sigma 0.85, every sample on code 6).
- Left: the answer still depends on where the crossing lies within its code at each corner; the fast corner's
  pull-up (21.7 ohm a step) ends at 253.9 ohm, 10 ohm under its row's limit. A finer step would need more
  than 16 codes.
