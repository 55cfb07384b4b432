# driver: first leg sizes left little calibration room at the slow corner

- What: the first leg cut (rppd w=20u l=9.2u; NMOS main 1.8u and cal unit 0.9u; PMOS main 4.5u and
  unit 2.25u) gave, in a scratch version of benches/ron_leg.sp (schematic), code 15 at 226 ohm
  (pull-down) and 221 ohm (pull-up) at the slow corner: only 6-8 % below 240 ohm, with nothing left
  for extracted wire resistance (the reference "SSTL Circuit Design", Step 8, lost most calibration
  cases after extraction). Codes 0-4 were unused at every corner.
- Cause: the calibration FETs' total conductance was sized from a hand estimate of the FET spread;
  the slow corner's FET resistance (about 1.45 times tt) plus the resistor's +11 % needed more.
- Fix: cal unit raised to 1.0u (NMOS) and 2.5u (PMOS), resistor narrowed to w=18u l=8.3u (same
  0.46 square, less capacitance). Code 15 at slow is now 214 / 213 ohm; the typical code is 7 for
  both legs, slow 12 / 11, fast 5 / 4.
