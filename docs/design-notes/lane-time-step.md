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

## A 20 ps largest step, checked and not taken (this issue)

**Tried.** The read deck (ODT legs with tie cells, 1240 transistors, typical corner, codes pdcal 7, pucal 7,
dly 17, vref 33, 64 bits launched a pin) at a largest step of 20 ps against the same deck at 10 ps.

**Seen.** 4,456 time points instead of 6,994 and 206 instead of 248 CPU seconds (17 % less; the machine was
shared with other runs). But the delayed strobe moved: its rising edges at DQSD came 10.3 ps later on
average (13.2 ps at most), about half a delay-line step, and the slicer-input waveforms differed by up to
9.9 mV (1.9 mV RMS). The slicer-input eye at the strobe moved with it (strobe offset -5.3 ps at 20 ps
against -14.0 ps at 10 ps; height 479.6 against 474.9 mV).

**Cause.** The delay line's stages are slow current-limited ramps, and with the longer step ngspice's
truncation error control lets their integration error through into the switching time.

**Kept.** The largest step stays at 10 ps (ospod.lane.Plan.max_step). A strobe that moves by half a delay step
with the step size would make the lane's strobe distances a property of the solver.
