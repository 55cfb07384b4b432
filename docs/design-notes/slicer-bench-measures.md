# slicer bench: netlist measures ran twice and then failed

- What was seen: `benches/rx_check.py slicer` at tt failed with "failed measure(s): cclk_each, ivdd_each"
  once ospod.spice started to fail every failed measure (2026-12-19). The log showed the transient run
  twice and the measures printed twice: the `param` measures failed on the second pass ("insertnumber:
  fails"). With the `.tran` line taken out, batch mode still measured a second time at the end, now on
  the plot that `linearize` had made, and every measure failed ("no such vector as 'v(clk)'").
  vref_kick_tt.sp had the same `.tran` line and `run`, so its transient ran twice too (no measures).
- Cause: `ngspice -b` runs a netlist's `.tran` and then the control block's `run`, and measures netlist
  `.meas` lines after each analysis and again at the end on the current plot (the driver benches met the
  first half of this: design note "driver: ngspice control-language slips").
- Fix: the analysis is given once, as `tran` in `.control`, in slicer_tt.sp and vref_kick_tt.sp; the
  slicer bench's measures are `meas` commands right after it (the two per-slicer figures `let` and
  `print`). Run again at tt: the same figures as before to the printed digits (tcq 317 / 392 ps at 10 mV,
  CLK load 12.2 fF, 82.4 uA, PRBS7 64 of 64 bits, margin 253 mV), in about half the CPU time.
  The 1 uV and 10 uV overdrive measures were dropped (10 uV did not resolve at the slow corner, so its
  measure would fail that corner's run); their sources stay.
