# driver: calibration steps too coarse for the logic's one-sided search

- What was seen: the logic's ZQ search (four tries, MSB first, a bit kept while CMP = 1) ends at the last
  code above the target, so the found leg lies between the target and one step above it. With the first
  leg cut the steps next to the used codes at the fast corner were 29 ohm (pull-down) and 32 ohm (pull-up)
  at 0.5 VDDQ (benches/ron_leg.sp, schematic): a leg could end at 240 + 29 ohm, outside 216-264 ohm, and
  the pull-up, matched against that pull-down, further still.
- Cause: the step at the target is Rfet^2 x (unit conductance). The unit has to span the FET's corner
  spread (about 1.8 times in conductance between fast and slow, with the resistor's +/-10 % on top) in
  the codes that are used; the first cut used only codes 5 (fast) to 12 (slow), with the main FET small
  (1.8 um) and codes 0-4 wasted above 240 ohm at every corner, so each step was large. With binary
  weights the step at a given target does not shrink with the code, only with the unit.
- Fix: the main FET carries the fast corner's conductance (NMOS 5.8 um, PMOS 12 um), so that the fast
  corner crosses the target near code 1.5, and the unit (NMOS 0.68 um, PMOS 1.76 um) spreads the rest
  over about 10.5 codes to the slow corner's crossing near code 12, leaving codes 13-15 (about 20 ohm at
  slow) for the extracted wire resistance. Steps at the found code, 0.5 VDDQ: about 6 ohm slow, 10 ohm tt,
  15-18 ohm fast. That is the finest the 16 codes allow over this spread. The leftover error of the
  one-sided search is centred by the ZQ comparator's reference, a fraction of a step below VDDQ/2 (design
  note zq-reference-offset). Total leg FET width is about the same as before (16.0 um NMOS, 38.4 um PMOS).
- Check: the codes the search ends at on the replica, and the leg figures there, at tt, slow and fast are
  in pod_leg_pd's and pod_leg_pu's headers (ospod.char.legs, ospod.ron, schematic).
