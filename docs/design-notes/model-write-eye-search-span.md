# Model: the write eye searched over the steps' whole span took 16 GB

- What was seen (merging the step-response model into the ZQ logic line, 2026-12-20): `Model.write_pda` on the
  regenerated tt case (tests/cases/model_tt.json, steps with a slow tail of 23.1 ns) took 135 s and 16.7 GB of
  memory for one call (run by hand on the model branch's own code, /usr/bin/time). `Model.write_instant_s`, which
  `Model.write_bits` takes and which the logic bench calls once for every model at new driver codes
  (`Model.at_codes`), ran the same search at 1 ps: about half of that, several times a bench, on a machine of 23 GB
  that other work shares.
- Cause: both searched `worst_levels` over the write steps' `span_s`, the grid's start to its end plus the tail's
  reach (12 time constants), about 290 ns on the regenerated cases. With the single pulse of before the span
  was the pulse's 14 UI; with the step model it is hundreds of UI, and `worst_levels` holds a column for every
  cursor across that span (about 700) for every time point (about 580 000 at 0.5 ps).
- Fix (ospod/model.py, `Model.bit_times`): both search the lone bit's middle (`main_centre_s`) -/+ 2 UI, the span
  `_eye` takes about a slicer's instant. The bit's widest opening and its eye at VrefDQ lie inside it (the
  neighbours' edges close the eye within a UI either side). On model_tt: write eye 528.64 mV against 528.62 (the
  grid's phase), width 0.91118 UI in both, 0.6 s. Test (tests/test_model.py,
  test_write_eye_is_searched_over_the_bits_span_alone): on the synthetic write the best instant and the opening
  equal a search over the whole span; with a 24 ns tail (a reach above 280 ns) the search stays on 4 UI and finds
  the same instant.
