# driver: rppd current density of the legs

- Bound used: 0.3 mA per um of rppd width (the project's design bound, docs/circuit-conventions.md).
  No rated current density for rppd was found in the kit's text files on this machine (its process
  specification is a PDF that could not be read here), so the bound is the project's, not the kit's.
- Legs use rppd w=18u: 5.4 mA at the bound. benches/ron_leg.sp prints the leg current with the
  whole VDDQ across the leg. At the fixed codes (tt 7/7, slow 12/11, fast 5/4 for pull-down/pull-up)
  the largest is 4.0 mA (0.22 mA/um): inside the bound.
- Not met: at code 15, which calibration only picks if something is wrong, the current with the
  whole VDDQ across the leg reaches 6.2 mA at tt and 8.0 mA at fast (0.34 / 0.44 mA/um). A first
  try at w=20u was 0.31 mA/um at tt code 15 and would still fail at fast; the width was not raised
  further because the resistor's capacitance adds to the pin. If the bound must hold for every code,
  about w=27u is needed (and l scaled to keep 0.46 square).
