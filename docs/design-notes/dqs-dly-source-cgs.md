# dqs_dly: the current source's gate capacitance loaded the ramp node and kicked the bias line

**Seen.** In the first cut of the six-bit line (schematic, tt), with each stage built as in the five-bit
line (rail switch at the rail, current source next to the ramp node X) but with a long-channel source for
matching (NMOS 11.2/0.5 um), the code-0 delay was 1769 ps and the PMOS ramp on X1 carried 141 fF (339 uA
into X1 rising 0.36 V in 150 ps), against about 55 fF of devices and wire on that node. The NMOS source's
gate line (a local 1 pF cap behind 2 kohm) moved by 40 mV with every edge.

**Cause.** With the rail switch off, the source node NS of the NMOS source follows X up through the
source itself and the bypass (to 0.55 V); the source's gate-source capacitance (about 60-80 fF for
5.6 um^2 of gate) is then a load on X during the opposite (rising) ramp, and its charge kicks the bias line.
A short-channel source hides this (small Cgs); a matched one cannot.

**Fix.** The order is swapped: the switch (gate A) sits next to X and the current source at the rail, its
source and gate fixed; only its gate-drain overlap couples into the bias line. The bypass now shorts the
source (NS to VSS, gate Y) instead of the node. The source's drain node is at the rail when the switch turns
on and shares its charge with X; that charge is the same at every code, so the delay stays linear in the
load (delay = [C_X (VDD - Vth) - C_NS Vth] / I for the falling ramp). Code-0 delay 962 ps (four stages, tt);
the per-stage bias isolation (rppd and local cap) was then no longer needed and was removed: without it
the steps at slow and tt moved by at most 2 ps.
