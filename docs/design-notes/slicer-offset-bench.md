# slicer: the offset's sigma depends on which draws a bench takes (16 samples are few)

- What was seen (schematic, tt, 2026-12-19): sign-off's bench `slicer` (benches/slicer_offset.sp, one
  slicer a run, `signoff sim` with 16 samples, seeds 1..16) gave mean +0.62 mV, sigma 8.22 mV, mean -/+
  3 sigma -24.0 / +25.3 mV. The earlier ramp bench (16 slicers in one deck, seed 1) had given sigma
  5.3 mV (-15.8 / +16.1 mV), and the model's short run (ospod.char.rx.slicer_offset, four slicers in one
  deck a seed) gave sigma 4.13 mV on seeds 1 and 2 (8 slicers) and 5.74 mV on seeds 1..4 (16 slicers).
- Cause: sampling, as far as was checked. A deck's first slicer takes the same draws as sign-off's sample
  of the same seed (seeds 1 to 4: -5.15, -4.96, +10.08, -1.98 mV in both benches), and the deck's other
  slicers take later draws of the seed's stream; a 16-sample sigma has a spread of about 18 % (one sigma),
  and the variance ratio of 8.22 against 5.74 mV (2.05 on 15 and 15 degrees of freedom) is within chance
  (about 0.17, two-sided). One oddity was not explained: seeds 12 and 14 gave the same first-slicer
  offset (+10.86 mV, to the search's 0.05 mV) although their devices' draws differ (delvto of MN0..MN4,
  MP1, MP2, MN11 and MN12 printed from both runs).
  The draws themselves were printed (delvto, operating point only): across the first slicer of seeds
  1..16, MN1 - MN2 has a standard deviation of 3.61 mV and MN3 - MN4 (the latch pair) 9.02 mV; across 16
  slicers in one deck (seed 1), 2.69 and 5.50 mV; the kit's figure (3.9 mV um / sqrt(WL)) gives 3.08 and
  7.65 mV. Both sets lie within the spread of a 16-sample estimate (about -/+ 35 % at 95 %), the one
  deck's latch pair at its low edge, which is where its smaller offset sigma comes from. Sixteen slicers
  in two decks of eight (seeds 1 and 2) gave sigma 4.13 mV, mean -0.22 mV.
- Checks of the search (benches/slicer_offset.sp, seed 1): 1, 3 and 6 decisions a trial gave -5.20,
  -5.15 and -5.15 mV (no hysteresis worth counting); a largest time step of 1 ps instead of 5 ps moved
  seeds 3 and 14 by 0.05 mV and seed 12 not at all.
- What follows: the row is judged on sign-off's 16 samples, met with 4.7 mV to spare. The model's budget
  takes the short run's mean and sigma, which are a smaller sample than the row's: with eight slicers
  its 3 sigma (12.4 mV at tt) is half the row's (24.7 mV). More slicers do not close that gap by
  themselves (sixteen in two decks of eight gave the same 4.13 mV, at 108 CPU seconds against about
  55 for eight), so the short run is the model's estimate, written down as such, and the row is the
  judged figure.
