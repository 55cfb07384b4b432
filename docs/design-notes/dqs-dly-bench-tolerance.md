# dqs_dly bench: its tolerance and time step, and what they cost

**Seen.** The delay line's bench (all 64 codes, both edges) is run twelve times by a whole `.ci/run`: by the
`dqsdly` bench at three corners, by the model stage of the `model` and `lane` benches at three corners
each, and again at three corners by the fault that swaps two load weights. At reltol 1e-4 it took 247 CPU
seconds at tt, the largest single share of the model stage, and it alone set the length of the faults stage.

**Tried (tt, schematic, the same deck with one setting changed; delays against reltol 1e-4, 10 ps step):**

| setting | CPU s | delay change, rise | delay change, fall | step max | range |
|---|---|---|---|---|---|
| trap, reltol 1e-4, 10 ps (as before) | 247 | - | - | 16.18 ps | 916.3 ps |
| trap, reltol 1e-3, 10 ps | 186 | -0.12 to +0.38 ps | -0.18 to +0.06 ps | 16.12 ps | 916.3 ps |
| gear 2, reltol 1e-3, 10 ps | 196 | +1.24 to +2.94 ps | +0.82 to +2.57 ps | 16.31 ps | 914.9 ps |
| trap, reltol 1e-3, 20 ps | 161 | +2.54 to +4.52 ps | +2.08 to +4.11 ps | 16.19 ps | 915.1 ps |
| trap, reltol 1e-3, 30 ps | 146 | +5.04 to +11.78 ps | +4.80 to +11.02 ps | 18.14 ps | 912.9 ps |
| trap, reltol 1e-3, 50 ps | 136 | +4.64 to +24.59 ps | +5.16 to +24.27 ps | 26.81 ps | 908.9 ps |

**Cause.** The stages are current-limited ramps whose switching instant is an integral: a longer step lets
the truncation error of the ramp into the delay (as in the lane, design note "Lane: ngspice held to a 4-6 ps
step"), while the relative tolerance matters far less once the step is held at 10 ps.

**Kept.** reltol 1e-3 with the 10 ps step: every delay within 0.4 ps of the tighter run (a fortieth of a
step), 25 % less CPU. The step stays at 10 ps.
