# Training: a window as long as its whole range read as no window

Logic, ospod_train (rtl/ospod_train.sv), and its bench (python -m ospod.rtl bench). Met while building the
logic bench, on the synthetic model (tests/cases/model_synthetic.json), in Icarus Verilog under cocotb.

## What was seen

With the delay line's code width set to 6 (a run of the bench with DLY_BITS = 6 on the synthetic model,
whose delay table has 64 codes), every one of the 64 Vref codes passed at the first sweep's delay. The
RTL then flagged a failed training (TRAIN_FAIL = 1, codes back to VREF_INIT / DLY_INIT), and the bench's
checks of the Vref window and the mission stream failed: the model's window was codes 0 to 63, the RTL's
read 0 to 0.

## Cause

The run lengths (current run, best inner run, best run) were as wide as a code, 6 bits for the Vref
sweep. A run of all 64 codes has length 64, which wraps to 0 in 6 bits: the sweep ended with "no passing
run", which is the failure case.

## Fix

The run lengths are one bit wider than a code (`logic [CB:0]`), so a run of 2^CB codes is held. A case
that makes every Vref code pass whatever the delay line's width is in the bench (`narrow_vref`: the
Vref DAC's 64 codes over +/- 20 mV about the middle of the swing); on a copy of the project with the old
widths (and the 5-bit delay line of that time) it failed 7 of the bench's checks, and it passes with the fix.
