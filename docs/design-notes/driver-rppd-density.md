# driver: rppd width of the legs, from the kit's current ratings

- What was seen: the legs' rppd was 18 um wide, sized from a bound of the project's own (0.3 mA per um of
  width) because the kit's process specification had not been read; the resistor's area then made up much
  of the DQ pin capacitance (0.72 pF with pad and ESD, schematic, tt).
- Cause: the bound was not the kit's. The SG13G2 Process Specification rates rppd at 1.2 mA per um of width
  for 11 years at 105 degC (section 2.8, IMRPPD), contacts at 0.3 mA each and Metal1 at 1 mA per um
  (section 2.15). The kit's PCell puts one row of contacts across each head (a contact bar on a wide
  head), at a pitch of about 0.34 um (Cnt.a 0.16 um + Cnt.b 0.18 um).
- Fix: the width is sized at the largest current a leg can carry: the whole VDDQ across it at the fast
  corner with every calibration FET on (code 15), from benches/ron_leg.sp (schematic): 7.04 mA pull-down,
  7.69 mA pull-up. That needs 6.4 um of rppd, 26 contacts (about 9 um of head) and 7.7 um of Metal1; the
  contacts bind. w = 9.2 um (27 contacts, 8.1 mA; rppd rated 11 mA; Metal1 9.2 mA) for both legs, and the
  length follows the width (l = 4.11 um, 0.45 square, about 124 ohm at typical as before).
- Density at the calibrated codes (the codes the ZQ search ends at, whole VDDQ across): at most 4.2 mA,
  0.46 mA/um, 14 contacts' worth.
- Result: DQ pin capacitance with pad and ESD 0.537 pF at tt (benches/cpin_dq.sp, schematic, 600 MHz, the
  largest of 0.2 / 0.5 / 0.8 VDDQ), against 0.724 pF with the 18 um resistors and the first-cut FETs.
