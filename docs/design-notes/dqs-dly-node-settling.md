# dqs_dly: four stages could not carry 63 units at the slow corner

**Seen.** With 63 unit loads on four ramp nodes (two pairs, 31-35 units a node), the top codes lost
edges at slow: from code 48 up the bench found no output edge, and at tt code 62 gave rise 1936 ps and
fall 1737 ps (schematic). The nodes reversed before they reached the rail.

**Cause.** A node must ramp to the detector's threshold, be detected, and be pulled to the rail within half
a strobe period (833 ps), because its next ramp starts on the next strobe edge. The unit ramp alone is about
range/4 per node (300-330 ps), and at slow the detection lag after the crossing reaches 200-340 ps
(a slow input ramp into an inverter: the lag grows about as C^(2/3)), and the settling another 100-150 ps.

**Fix.** Six stages (three pairs, at most 24 units a node): bits 0-2 and segments T1, T2 on pair 1
(X1/X2), T3-T5 on pair 2, T6, T7 on pair 3. Every code works at every corner. The cost: two more stages
of fixed delay (insertion about 1.5 ns at tt instead of 1.0 ns) and 20 more transistors.
