# Model: the read and write at the driver's codes in force

- What was seen: the logic bench's read data depended only on the Vref and delay codes (Model.slicer_bits on
  the pulse measured at one pair of driver codes), and nothing modelled the write at all, so no ZQ step, no
  glitch and no wrong code could disturb the bench's data.
- Fix (ospod/model.py, Model.at_codes): the model's read and write sections carry the driver's codes and legs
  their pulse was measured at (pdcal, pucal, legs; the corner bench's pulse benches now write them, and the
  committed corner cases got them as stand-ins: the logic's codes of their own runs, 5 / 6, 12 / 12 and 1 / 1,
  four ODT legs, six write legs). At other codes the pulse's swing is scaled by the DC divider the codes set,
  the shape and the one level kept: the read's zero is the DRAM's 40 ohm pull-down against the ODT's pull-up
  legs at PUCAL, the write's the driver's pull-down legs at PDCAL against the DRAM's 60 ohm termination (the
  pull-up's code moves no level, both ends pulling to VDDQ: it would move only the edges, which are not
  scaled); each leg's RON from the model's leg tables at its own level (linear between 0.2, 0.5 and 0.8 VDDQ),
  solved by bisection. Model.write_bits is the DRAM's receiver (VrefDQ 0.7 VDDQ at the write eye's widest
  instant). Known-answer tests in tests/test_model.py (flat legs: 0.48 V and k = 0.714 / 1.25; a sloped leg:
  the root of a quadratic; a write too weak to cross VrefDQ reads every bit as 1).
- The bench (tests/logic/test_byte.py) routes the ports into its answers: the slicers' decisions at the Vref and
  delay codes, PUCAL and the count of pull-up legs on while the gate is open; the write decisions at PDCAL and
  the legs on. The pzq case also drifts the legs' tables with the replica's (the same cells at the same
  temperature).
- Met on the way (the bench's derived cases): the closed-eye case closed the eye at the measurement's codes, and
  the narrow-Vref case centred its 64 levels on the measurement's swing; at the codes the logic finds (slow:
  12 / 13 under the stand-ins, a swing 1.3 % smaller) the narrow ladder sat 4.5 mV below the middle, the delay
  window at its middle Vref lost a code at its top and the trained delay sat 19.0 ps from the eye's centre
  (train_dly_eye_centre, one mean step 17.0 ps). Both derived cases now take the swing at the codes the logic
  finds (the chopped search on the case): the slow narrow-Vref case trains 38, 2.1 ps from the centre.

## On the step responses (the model's waveform from two step responses, merged)

- The model's waveform is now built from a rising and a falling step response with the DC levels and a slow
  tail (design note "Model: the waveform from a rising and a falling step response"). The codes in force scale it
  as they scaled the pulse: the step benches (ospod.char.pulse `read` and `write`) write the codes and legs of the
  lane codes they ran beside the steps, and Model.at_codes multiplies both responses and the swing by the same k,
  about the one level (s_r' = k s_r, s_f' = k s_f, v0' = v1 - k (v1 - v0), v1 kept). Each response's level
  s / (v1 - v0) is then unchanged, and with it the level map's c, the edges' state responses (3 UI each, the
  mean after) and the tail's shortfall as a fraction of the swing: every stream's waveform is v1 - k (v1 - v).
  The scaled steps keep the measured ones' map instead of fitting it again, which is exact and stays defined at
  k = 0 (a write with no legs on: the node at v1, every bit read as 1). Tests: both responses, the levels, the
  map and the tail scaled; every stream and the peak-distortion levels at v1 - k (v1 - v) on a bent level map with
  a tail; no write legs.
- Choice: the read's one level is kept, as before. With the steps it is the measured DC one level (the operating
  point with every bit a one), the DRAM's pull-up against the ODT's, both to VDDQ: no current, so no code moves it.
- Stand-ins: the corner cases are the model branch's regenerated ones (`make model-cases`, 2026-12-20, schematic
  legs, the former leg sizes), given this line's fields by `python -m ospod.model stand-ins`: the step codes are
  the four-try search at cmp_offset_v on each case's replica tables (5 / 6, 12 / 12, 1 / 1, the codes the
  generator lines say the logic found), four ODT legs and six write legs; cmp_offset_swap_v and cmp_sigma_v as in
  design note "zq: the chopped search". Each file's generator line names the values.
- Checked (the logic bench on the merged models, run by hand on 2026-12-20, not a sign-off run; `make logic
  CORNER=tt`, and `python -m ospod.rtl bench --corner slow` and `--corner fast` in their own folders): 0 failures
  at each corner, 301 / 233 / 324 checks, 52 / 40 / 44 cases, 0 / 1 / 0 listed misses (the slow model's
  offset_-3sigma, as before the merge). The logic finds 5 / 6, Vref 34, delay 25 at tt; 12 / 13, Vref 34, delay 38
  at slow (the steps measured at 12 / 12, so scaled by at_codes); 2 / 2, Vref 34, delay 49 at fast (measured at
  1 / 1); the trained delay +2.9 / +1.4 / +4.2 ps from the model's eye centre.
- The model stage on the merged code (`python -m ospod.corner model --corner tt --out build/merge/model-tt`, run by
  hand on 2026-12-20 06:56-07:07 UTC on the shared machine, not a sign-off run; the replica's schematic, the
  resized legs, ospod.char.zq): the replica's rzq 240.5 ohm, cmp_offset_v and cmp_offset_swap_v both -10.164 mV
  (the reference's designed -0.0085 VDDQ is -10.2 mV; the two equal, so the schematic comparator's own offset, half
  their difference, is 0 at the threshold search's resolution), cmp_sigma_v 5.06 mV,
  settle 53.0 ns; the steps measured at 5 / 6 (four ODT, six write legs), where the logic then found 5 / 6, Vref
  34, delay 25 (H 28, a failing region's centre - H, the Vref window clipped); eye 446.1 mV, 0.911 UI; budget
  382.3 mV, 0.822 UI (slicer offset mean +0.62 mV, spread 24.66 mV); margin at 1e-12 0.772 UI; write eye 529.2 mV,
  0.910 UI; idle power 211.1 uW (688.6 uW on), idle exit 18 word clocks. 638 s for the stage, 11.4 minutes and
  20 CPU-minutes for the command with idle.
