# Strobe path: the delay drifts for about 40 ns after the strobe starts (open)

**Seen (fast corner, schematic).** The lane at the fast corner, on the codes the logic found on the model
(DLY 52 by the failing-region rule, training's delay-line calibration), sampled 31.7 ps late of the read eye's
centre (DQ0: rise +35.6, fall +27.4 ps), where the model put that code 10.6 ps late. The read deck's own
strobe, run alone for 80 ns at code 52 with its bias lines probed (the lane's read deck, trapezoidal, 20 ps):

| edge at about (ns after the strobe starts) | 1 | 8 | 14 | 21 | 28 | 74 |
|---|---|---|---|---|---|---|
| strobe at the pads, rising, mod 2 UI (ps) | 410.6 | 417.6 | 419.1 | 419.6 | 419.9 | 421.0 |
| DQSR (dqs_rx out), mod 2 UI (ps) | 579.7 | 588.3 | 590.3 | 591.4 | 592.3 | 593.8 |
| DQSD (dqs_dly OUT), mod 2 UI (ps) | 844.9 | 859.5 | 868.6 | 874.1 | 877.0 | 883.1 |

| period starting at (ns) | 2 | 10 | 18 | 26 | 34 | 42 | 50 | 74 |
|---|---|---|---|---|---|---|---|---|
| IBIAS, NMOS sources' gates, time mean over the period (mV; 613.44 at the operating point) | 615.39 | 615.99 | 614.82 | 614.10 | 613.81 | 613.63 | 613.46 | 613.48 |
| PB, PMOS sources' gates (mV; 464.2 at the operating point) | 461.78 | 459.81 | 461.32 | 462.43 | 463.23 | 463.68 | 463.93 | 464.16 |

So the strobe path's delay grows by about 38 ps over the first 40-70 ns of toggling (most of it in the first 30 ns): 10 ps at the pads (the
channel and termination leaving the static preamble), 4 ps in dqs_rx and 24 ps in dqs_dly, whose two bias
lines are kicked 2 mV (IBIAS up) and 2.4 mV (PB down) toward more current by the first edges after the static
preamble and relax back to their operating point. The blocks' own benches do not see it: benches/dqsdly.sp measures
each code's second edge after the operating point (about 2 ns), and the model's read pulse bench measures
the strobe over edges 4 to 10 of a 27 UI run (12-22 ns), where its duty error (the fall slicer's clock against
the rise slicer's, less a UI) still reads -25 ps against -8 ps in the settled lane. The model's sampling
instants at code 52 came out 9 ps (rise) and 29 ps (fall) early of the settled lane's.

**Tried (the same 80 ns deck, one change each):**

| change | DQSD, first edges against 75 ns | bias back within 0.1 mV of its operating point |
|---|---|---|
| as built (50 uA, diodes 1.67 / 2.66 / 4.1 um, decoupling 40 x 40 um) | -38 ps | after about 45 ns |
| four times the bias current and diode widths (gm x 4) | -34 ps | after about 15 ns |
| decoupling doubled (80 x 40 um each) | -28 ps | not by 75 ns |

**Cause.** A start-up kick, not a shifted operating point: the lines settle back to their operating-point
level (613.4 and 464.2 mV) whatever the diodes' gm or the decoupling, faster with more gm and slower with more
capacitance (tau = C / gm), while a larger capacitance makes the first kick smaller. The first edges after a
static strobe couple charge into the shared bias lines through the sources' gate-drain overlap with no
opposite edge before them; once the strobe toggles, each cycle's charge balances. (A first reading of these
runs took a plain mean of the simulator's time points, which crowd at the edges, as a shift of the level; the
time-weighted means above correct it.)

**Consequence.** Training and the lane run on a settled strobe, while the model's delay table and strobe
timing come from benches that end before it settles: at the fast corner the model's eye centre lies about
two delay steps early of the lane's (pending line strobe-centring). A read burst after an idle strobe would
also see a strobe path up to about 38 ps faster than during training.

**Next.** A bias that holds through the first edges (the sources' gate lines driven by a low-impedance bias
buffer, or a kick that cancels between the NMOS and PMOS lines), so that a burst's first bits and training
see the same delay; or block benches that measure the settled delay (the read pulse bench's strobe after
40 ns of toggling, a delay line run whose code steps while its strobe keeps toggling). The delay line's own
bench (its second edge, about 2 ns in) measures the kicked delay.
