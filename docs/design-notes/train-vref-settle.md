# Training: its wait after a code change against the Vref DAC's settling

**Seen (review of the logic bench, issue 14).** ospod_train waited TRAIN_SETTLE cycles after every point's
change (16 at reset: 213 ns), while the transistor benches put the Vref DAC within half a step 357 ns after a step
from code 34 to 0 at tt and 223 to 361 ns after its wake-up over the corners (vref_dac's header); the Vref sweep's
first point steps from VREF_INIT (33) to 0, and the last delay sweep starts right after the Vref moved from 63 to
its centre. The logic bench did not see it: its model answered at once at any new Vref code.

**Cause.** One wait for every point, sized for one-code steps (16 ns to half a step at tt), where only a sweep's
first point follows a jump.

**Fix.** ospod_train waits four times TRAIN_SETTLE at each sweep's first point (code 0; 853 ns at reset, against
361 ns) and TRAIN_SETTLE at the others, so that the many one-code steps keep their short wait; its count widened
from 8 to 10 bits. The logic bench plays the DAC's settling: a new Vref code's decisions take effect once the code
has been held 16 ns (ospod.rtl.VREF_STEP_SETTLE_S, a one-code step) or 361 ns (VREF_JUMP_SETTLE_S, more), the earlier
settled code's until then. The bench's short cases (ospod.rtl.QUICK_SETTINGS) take TRAIN_SETTLE 8 (107 ns; 427 ns
at a first point) where they took 4, which would have left 213 ns after a jump.

**Measured (logic bench, by hand, 2026-12-20, beside run CI T3 2ed3236).** tt: 353 checks, 0 failures (the case
frame_timeout's four checks among them). tests/test_train_settle.py on the synthetic model: TRAIN_SETTLE 8 trains as
the model says; TRAIN_SETTLE 2 (107 ns at a first point) is caught, the last delay sweep's first points measured at
Vref 63 (delay window 6..52 against the model's 5..52); TRAIN_SETTLE 6 (320 ns at a first point, under 361) passed
on that model, whose codes 63 and 31 pass and fail alike at the delay codes it moves through: the check bites where
the codes before and after a jump answer differently. The DAC's steps at the slow and fast corners were not
measured; the jump's 361 ns is the slowest wake-up over the corners.
