# model: the write pulse bench started on the tail of a step

Seen: the first write pulse bench (ospod/char/pulse.py, `write`, tt) gave a pulse response at the DRAM
pin whose tail went negative and kept falling, -4.7 mV at 13 UI after the lone bit, where the read
pulse's tail is positive and decays (+1.1 mV at 12 UI). The pin's zero level drifted from 0.495 V at
4 ns to 0.467 V at 17 ns, before the lone bit had been sent.

Cause: at the operating point ngspice settles ser4's latches to a state whose output is a one, so the
pin starts at VDDQ, as if every bit before t = 0 had been a one. The first zeros then make a falling
step, and the channel's slow tail (skin and dielectric branches; the pulse's cursors are still about
1 mV at 12 UI) carries that step's settling across the whole pulse window. Holding the kit
flip-flops in reset for the first clock did not help (the latches keep their state), nor did
`.nodeset` on ser4's output (the operating point went back to the same state).

Fix: `.ic v(dq0_d)=0` on ser4's output, a bench statement that holds the node at zero during the
operating point only. The pin then starts at its zero level; what is left is one UI-long glitch as
ser4 flushes its latches in the first clock, whose tail moves the zero level by about 0.6 mV over
the pulse window (0.4470 V at 9 ns, 0.4464 V at 17 ns). The read bench has no such start (the DRAM's
sources start at zero) and takes its pulse as the difference of two identical DQ paths, which also
removes the slicers' kickback (about 2 mV on the zero level).
