# slicer: first input pair and latch gave too little offset margin

- What failed: with the pair at 6u/0.35u and the latch at minimum length, the 16-sample mismatch
  run (kit's mos_tt_mismatch, seed 1) gave sigma 8.8 mV, mean +/- 3 sigma -26.7 / +25.8 mV:
  inside the specification's +/-30 mV, but with almost no margin for a 16-sample estimate.
- Cause: the latch devices' own mismatch (sigma(Vt) = 3.9 mV um / sqrt(WL) from the kit's
  parameters) referred to the input through a short integration phase.
- Fix: pair 8u/0.4u; the final latch (4u / 3u at minimum length, see slicer-latch-glitch.md)
  gave sigma 5.3 mV, mean +/- 3 sigma -15.8 / +16.1 mV (schematic, tt, 16 samples, seed 1).
