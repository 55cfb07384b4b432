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

## Both decks on the trapezoidal rule at 20 ps (taken)

**Tried (typical corner, the read and write decks of run CI ed40aad's lane at its codes pdcal 5, pucal 6, dly 26,
vref 33, 168 bits a pin; one setting changed a run, up to eight runs at once on the 8-core machine, as in CI):**

| read deck | time points | CPU s | errors | height | width | strobe offset DQ0 | DQSD rising edges against gear 10 ps | slicer input against gear 10 ps |
|---|---|---|---|---|---|---|---|---|
| gear 2, 10 ps (as before) | 16,583 | 705 | 0 / 292 | 487.2 mV | 0.9485 UI | +5.8 ps | - | - |
| trap, 10 ps | 16,150 | 738 | 0 / 292 | 485.9 mV | 0.9449 UI | +3.1 ps | -3.05 ps mean, 3.90 at most | 6.1 mV at most, 1.1 RMS |
| gear 2, 15 ps | 12,214 | 612 | 0 / 292 | 488.7 mV | 0.9513 UI | +8.8 ps | +3.84 ps mean, 5.86 at most | 6.7 mV at most, 1.2 RMS |
| trap, 20 ps | 9,226 | 482 | 0 / 292 | 487.2 mV | 0.9489 UI | +7.1 ps | +0.27 ps mean, 1.85 at most | 2.1 mV at most, 0.3 RMS |

| write deck | time points | CPU s | errors | eye height | width | energy | DRAM pin DQ0 against gear 10 ps | DQS_T |
|---|---|---|---|---|---|---|---|---|
| gear 2, 10 ps (as before) | 17,434 | 1,422 | 0 / 300 | 558.1 mV | 0.9326 UI | 9.149 pJ/bit | - | - |
| gear 2, 15 ps | 14,511 | 1,444 | 0 / 300 | 556.1 mV | 0.9358 UI | 9.148 pJ/bit | 13.8 mV at most, 2.0 RMS | 16.5 mV, 3.4 RMS |
| gear 2, 20 ps | 13,707 | 1,436 | 0 / 300 | 555.2 mV | 0.9358 UI | 9.145 pJ/bit | 21.9 mV, 2.8 RMS | 33.5 mV, 5.0 RMS |
| trap, 10 ps | 15,688 | 1,317 | 0 / 300 | 560.2 mV | 0.9301 UI | 9.149 pJ/bit | 13.7 mV, 2.2 RMS | 14.6 mV, 3.3 RMS |
| trap, 20 ps | 9,294 | 1,000 | 0 / 300 | 557.7 mV | 0.9312 UI | 9.150 pJ/bit | 4.5 mV, 0.4 RMS | 3.7 mV, 0.6 RMS |

**Seen.** With gear, a longer step gave fewer points but no less CPU (more Newton iterations a point). The
trapezoidal rule at 20 ps needs about half the points at a similar cost a point. The differences at 10 ps
between the two rules (a few ps of edge timing, 14 mV where an edge passes) are as large as those of any
setting against another, so none of these runs is converged to better than a few ps; every figure that a row
reads moved by at most 2 mV, 0.004 UI and 0.01 % of energy. The delay line's own bench (trapezoidal,
reltol 1e-3) put its delays 2.1 to 4.5 ps later at 20 ps than at 10 ps at tt and 1.6 to 6.6 ps at fast, and gear
at 10 ps 0.8 to 2.9 ps later than the trapezoidal rule at 10 ps: the read deck at trap 20 ps and at gear 10 ps carry
about the same error on the strobe, a quarter of a delay step or less.

**Taken.** Both lane decks, and the model's pulse benches (the same decks), on the trapezoidal rule at a 20 ps
largest step (ospod.lane.Plan.max_step, ospod.lane.transient): the write deck 30 % less CPU, the read deck 35 %.
The delay line's own bench stays at 10 ps (design note "dqs_dly bench: its tolerance and time step, and what
they cost").
