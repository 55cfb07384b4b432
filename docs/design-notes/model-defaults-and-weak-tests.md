# Model: silent defaults, tests that four mutations survived, an agreement that hid its sign

- What was seen (the design review of the model and the measurements, read on 2026-12-20):
  - ospod.lane.corner_table took a missing VDDQ (no $SIGNOFF_VDDQ, no params.vddq in the corner) to be VDD;
  - ospod.model.Model named a model without a corner "?", and ospod.rtl.model_temp ran the logic's periodic
    ZQ drift of any model whose corner the limits file does not name at tt's temperature (27 degC), the
    model's own "temp" unread; ospod.rtl.corner_models took a model with no corner for the bench at tt;
  - four mutations of ospod/model.py left every test passing: offset_bound_v with abs(mean) replaced by mean
    (every test's mean was positive), vref_step_v with max replaced by min (only linear DACs), dly_step_s
    looking at the next code only (only linear lines), vref_band with ndtri(1 - ber) replaced by ndtri(ber)
    (no known-answer test);
  - the agreement rows take |model - transistors| / transistors, so a peak-distortion eye above the
    transistor eye (a bound that does not hold) reads the same as one below it.
- Cause: defaults written for convenience, and tests whose inputs had the symmetry that hides the slip.
- Fix: corner_table raises for a corner the limits file does not name and for a supply that is missing, not
  a number, not finite or not positive; Model requires "corner" (a non-empty name) and "temp" (a number);
  model_temp returns the model's own temperature and refuses one that differs from its corner's in the limits
  file; corner_models refuses a model file with no corner's name. Tests (tests/test_lane.py,
  tests/test_model.py), each with a missing and a garbled input. Four known-answer tests: a negative mean in
  both signs (offset bound 10 mV), a DAC of 10 mV steps below a code and 25 mV above it and its mirror image,
  a delay line whose 50 ps step is to the previous code, on either edge, and vref_band on a known eye (window
  46.10 ps, band edges v0 + 0.18231 and v0 + 0.51369 V). Each mutation was applied by hand to a copy of the
  sources under build/ (not committed): the matching new test fails with it and passes without it. The lane
  bench prints, beside the rows' figures, the signed pda_height_signed_error_pct, pda_width_signed_error_pct,
  pda_height_minus_lane_mv and pda_width_minus_lane_ui (positive: the model's eye above the lane's).
