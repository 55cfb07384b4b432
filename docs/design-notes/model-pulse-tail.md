# Model: the pulse's tail and the DC levels

- What was seen (tt, schematic, model stage by hand on 2026-12-20 on commit 1f51fcd): the read pulse response
  was cut at 13 UI after the lone bit and passed its settling gate (the last UI within 3 % of the peak), but
  v0 plus the pulse's cursors (at the peak's phase) came to 1.1882 V, 11.8 mV under the read node's DC one
  level (1.2000 V: the DRAM's 40 ohm to VDDQ against the 60 ohm ODT to VDDQ); the write pulse's came to
  1.1947 V, 5.3 mV under its DC one level. A model whose long run of ones does not reach the one level
  leaves its peak-distortion worst zero that much too low (a zero after ones keeps the tail's cursors).
- Cause: the channel's slow tail. Its skin branches (R || L cells) have time constants up to 0.7 us and its
  dielectric branches (R-C cells) up to 0.2 us (bench/channel.sp, fitted from 1 MHz), so a step settles over
  microseconds. A read deck run by hand with 60 UI of ones and then 56 UI of zeros (DQ0, tt) stood 10.8 mV
  under the DC one level after the 60 UI and 3.9 mV over the DC zero level after the 56: no window that a
  transistor bench can afford reaches the DC level within 1 mV, and a gate on the pulse's peak does not see
  what is left.
- First fix tried: the DC levels measured and the tail left at the window's end (19 UI) counted as settled
  from the next grid point on. For a tail of one sign the peak-distortion sums are the same, but a pattern's
  level is not: a lone 1 19 UI back put its rising edge past the grid (settled, +19 mV) while its falling
  edge one UI later was still on the grid, so for that UI the model stood 22 mV above the measured waveform
  (the lone-1 and five-ones bench of the model stage before the fix, tt).
- Fix (the DC levels measured and used, the tail carried on): each step bench (ospod.char.pulse) starts each
  pin at its DC level (the operating point at t = 0: all zeros for the rising edge, all ones for the falling
  edge) and takes v0 and v1 there. Beyond the window the model carries its responses on from their value at
  the window's end to the DC swing v1 - v0 as an exponential whose time constant the bench fits (least squares
  on the logarithms) to the shortfalls of the responses' mean over its last 8 UI (tail_tau_s); at TAIL_REACH =
  12 time constants the rest is counted as settled. So a long run of ones stands at v1 and a long run of zeros
  at v0 (tests/test_model.py, test_model_levels_from_the_steps_are_the_dc_levels: a known waveform whose steps
  end 8.9 mV short with a 50 ns tail; the bench finds the 50 ns, the model stands on the known tail 39 UI into
  a run and at the DC levels, within 1 mV, after long runs), and a pair of edges no longer leaves a jump. The
  gates look at the DC level: each response's mean over its last UI within 2 mV of the UI before (the ringing
  is over) and within 5 % of the DC swing, the tail's last 8 UI of one sign and shrinking, the exponential
  within 0.5 mV of each, the pin quiet at its DC level before its edge.
- Figures (tt, the model stage by hand on 2026-12-20 with this fix): the tail left at 19 UI is 18.7 mV (rise)
  and 22.1 mV (fall) on the read node, 21.9 and 20.0 mV on the write pin, of swings of 715 and 733 mV; its
  time constant 23.8 and 23.1 ns.
- What is left: the tail is an exponential of the local time constant (about 24 ns, 29 UI, at tt); the
  60-UI deck above shows it falls off more slowly (10.8 mV left at 60 UI where the exponential from 19 UI
  leaves 4.6): the tail's whole weight is counted, but sooner than on the channel. The cursors now reach
  about 360 UI back; a PRBS7 period (127 bits) wraps onto itself in Model.waveform_samples, which is exact
  for a stream that repeats for ever.
