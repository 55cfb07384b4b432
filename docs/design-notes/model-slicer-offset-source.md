# Model: the budget's slicer offset, from sign-off's own samples

- What was seen (tt, schematic): the model's budget took the untrimmed slicer offset from the model stage's own
  short run (ospod.char.rx.slicer_offset: four seeds of four slicers a deck, 16 offsets), sigma 5.74 mV, mean
  -0.11 mV, bound |mean| + 3 sigma 17.33 mV (model stage run by hand on 2026-12-20 on commit 1f51fcd, the same
  figures as its sign-off run). Sign-off's row slicer_offset measured sigma 8.22 mV, mean +0.62 mV on the same
  cell with its own 16 samples (`signoff sim signoff/ospod.toml slicer --corner tt --samples 16`, run by hand
  on 2026-12-20: the 16 offsets -5.15, -4.96, +10.08, -1.98, +10.38, +10.18, -10.62, -3.59, -3.98, -5.54,
  +6.13, +10.86, -0.61, +10.86, +2.03, -14.18 mV).
- Cause: the two runs drew other mismatch. Compared one by one:
  - the seeds: sign-off's sample N runs with `.option seed=N` (its decks build/signoff/ospod.sim.slicer/spec/
    slicer/tt_sample_N/run.sp); the model's decks used seeds 1..4;
  - the deck: one slicer a run in sign-off's (benches/slicer_offset.sp), four in the model's. A deck's first
    slicer takes the same draws as sign-off's sample of its seed (slicer 0 of the model's seed 1 deck:
    -5.15 mV, sign-off's sample 1: -5.15 mV; the first slicers of seeds 1..4 are sign-off's samples 1..4),
    the other three take later draws of the seed's stream, so twelve of the model's sixteen offsets were
    other samples than sign-off's;
  - the header: sign-off swaps the kit's MOS lv and hv, resistor, capacitor and HBT sections for their
    mismatch twins; ospod.char.header_text swapped the MOS lv section alone. For the slicer (sg13_lv devices
    only) this changes nothing: sign-off's sample 1 deck with only the MOS lv section swapped gave -5.15 mV,
    as sign-off's own;
  - the input common mode (INN at 0.7 VDDQ), the bracket (-/+ 0.2 V) and the search (13 halvings, three
    600 MHz decisions a trial, Q after the third) are the same in both.
  So the difference is a sampling one (two sets of 16 draws with 4 in common; the variance ratio 2.05 on
  15 and 15 degrees of freedom is within chance, design note "slicer: the offset's sigma depends on which
  draws a bench takes"), and the budget stood on another sample than the one sign-off judges.
- Fix: ospod.char.rx.slicer_offset runs sign-off's own deck (benches/slicer_offset.sp, through
  ospod.char.deck_body) once for each seed 1..16, under sign-off's header of that sample
  (ospod.char.sample_header: the five sections swapped, `.option seed=N` before `.temp`). At tt these are
  sign-off's 16 samples run again (benches share no results): the model's budget takes the figure that
  sign-off judges. At slow and fast the model takes the same deck and seeds at that corner (sign-off's row
  has samples at tt only). Cost: 16 runs of about 10 CPU seconds against four of about 33.
- The mean was counted twice: Model.slicer_bits decides against Vref + mean (so the logic's training centres
  the mean), and the budget then took 2 (|mean| + 3 sigma) off the height and a band of Vref -/+ (|mean| + 3
  sigma + a Vref step / 2) for the width. It is now counted once, in the threshold (Model.threshold_v = Vref +
  mean, which slicer_bits, the budget's band, the bathtub and vref_band all use); the budget takes the spread
  3 sigma about it (Model.offset_spread_v). Model.offset_bound_v (|mean| + 3 sigma, the row's figure) is
  printed for the record as model.slicer_offset_bound_mv.
- Figures (tt, model stage by hand on 2026-12-20, schematic legs): before, the budget took 2 x 17.33 mV off the
  eye's height; after, the stage's 16 offsets are sign-off's (mean +0.62 mV, sigma 8.22 mV, bound 25.28 mV), the
  mean sits in the threshold and the budget takes 2 x 24.66 mV. The budget's height went from 428.0 to
  381.7 mV and its width from 0.844 to 0.822 UI, with the eye itself changed too (design notes "Model: the
  pulse's tail and the DC levels" and "Model: the waveform from a rising and a falling step response"): 477.8
  to 445.4 mV, 0.923 to 0.911 UI.

## Sign-off's header carries a seed: every sample drew sample 1 (2026-12-20)

- What was seen: in the sign-off run of commit ee843b2 the model stage's 16 slicer samples all gave the same
  offset, -5.20 mV, at every corner: sigma 0, so the budget's offset spread was 0 (slicer_offset_spread_mv = 0)
  and its threshold held sample 1's offset as the mean; sign-off's own row over the same deck and seeds read
  -24.25 / +25.49 mV (mean -/+ 3 sigma).
- Cause: sign-off's header carries `.option seed=1` in every run, and sample_header added `.option seed=N` after
  it; ngspice keeps the first seed it reads, so every sample drew seed 1. By hand (the header built from the limits
  file, no seed line) the samples had differed, which is how the earlier checks passed.
- Fix: sample_header and header_text(mismatch_seed) take any seed line out of the header before they put theirs
  in (ospod.char.without_seed), with a test on a sign-off-style header. Under that run's own header, seeds 1, 2
  and 3 now give -5.20, -4.96 and +10.13 mV, sign-off's own samples 1 to 3 to the printed digit.
