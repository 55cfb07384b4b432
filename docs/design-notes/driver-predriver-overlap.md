# driver: pre-driver let the pull-up start before the pull-down had gone

- What: the first pre-driver cut (NAND2 pull-up gates with series NMOS 0.35*W and PMOS 0.35*W;
  NOR2 pull-down gates with series PMOS 0.8*W and NMOS 0.3*W; W = the leg FET's width) was run in
  benches/slew_7leg.sp at tt (schematic). On a rising D the pull-up main gate began to fall at
  1.306 ns while the pull-down main gate only began to fall at 1.319 ns: the pull-up was turning on
  before the pull-down turned off. Rise and fall slew were also unequal (10.0 / 6.9 V/ns).
- Cause: turn-on and turn-off edges of the two sides were about equally strong, so nothing made the
  leaving side go first.
- Fix: turn-off devices made stronger than turn-on ones (NAND2 PMOS 0.6*W, NOR2 NMOS 0.6*W), the
  pull-up turn-on weakened a little (series NMOS 0.3*W) and the pull-down turn-on strengthened
  (series PMOS 1.2*W), branch inverters resized. Now about 10 ps of overlap on a rising D and about
  20 ps on a falling D, a VDDQ current peak of 11.3 mA against 10.4 mA of steady current, and slew
  6.0 / 8.2 V/ns (tt), 4.7 / 7.5 V/ns (slow). Rise and fall slew are still unequal; not tuned further.
