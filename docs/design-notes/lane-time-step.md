# Lane: ngspice held to a 4-6 ps step

**Seen.** The first write run of the lane at the typical corner (four pod_drivers, three ser4, two clkdiv2,
eight kit flip-flops, four channels; about 3,000 PSP transistors) needed about 14 s of CPU a nanosecond:
some 40 minutes for 170 ns. A 6 ns cut of it took 1,460 time points, an average step of 4.1 ps, although
the largest step was set to 10 ps and the edges are 40-60 ps long.

**Cause.** Break points. Each PULSE clock sets four a period (four clocks: about ten a nanosecond), and
after each break point ngspice restarts from a small step. The channel's 17 short T lines (5-14 ps) were
worse: a T line never lets the step pass one delay after a change of slope at either end. Measured on the
same 6 ns: 1,460 points as built; 813 with the channel replaced by a resistor; 330 with that and sine clocks.

**Fix.** The bench clocks are 600 MHz sines squared by two kit inverters (sg13g2_inv_2, sg13g2_inv_4), the
last buffers of the SoC's clock tree, on the strobe and clock slice's supply, so their energy is counted in
that slice's share. The channel's short T lines became lumped LC sections (design note "Channel: short T
lines"). The write run at the typical corner then took 26 minutes, with the step held at its 10 ps limit,
the limit at which the lumped channel was checked clean (the T-line channel as first built rang at it).
