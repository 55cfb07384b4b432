# Strobe path: the delay drifts for about 40 ns after the strobe starts (closed in dqs_dly)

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

**Cause.** The first reading (below, kept) took it for a kick of the first edges that relaxes; the runs of the
fix show what it is. Each current source's channel holds more charge while it holds its drain at the rail
(triode, no current: the switch is off or the bypass has shorted it) than while it ramps its node (saturation),
so during each ramp the source gives charge back to its gate line, which rises (IBIAS) or falls (PB) by
some mV for that ramp, toward more current. A static strobe has no ramps: the lines sit at their operating
point, and the first ramps after it see the operating point plus that rise. Once the strobe toggles, the
diodes hold the lines' time mean at the operating point (they sink the same 50 and 80 uA on average), so the
level between the ramps sinks by the ramps' mean rise over tau = C / gm, and each ramp sees less current
than the first did: the delay grows to a settled value. The drift is the ramps' share of the rise, which goes as
the sources' gate area over the lines' capacitance and not with the diodes' gm: four times the gm settled
faster to nearly the same drift, twice the MIM halved it and settled slower. (The runs below read it as a
kick; a first reading of them took a plain mean of the simulator's time points, which crowd at the edges.)
Old reading: the lines settle back to their operating-point level (613.4 and 464.2 mV) whatever the diodes'
gm or the decoupling, faster with more gm and slower with more capacitance, while a larger capacitance makes
the first kick smaller.

**Fix.** Gate-oxide decoupling on both lines (dqs_dly XCMN, NMOS 800/2 um with its gate on IBIAS, and XCMP,
PMOS 800/2 um on PB: 1600 um^2 of gate each, about 20 pF in inversion, eight times the MIM's 2.4 pF, drawn
under the MIM plates' footprint), with the MIM plates kept. dqs_dly alone, IN a 600 MHz square wave
(50 ps edges, an ideal bench source) after 4 ns static, code 52, 60 fF on OUT and OUTB, the sign-off bench's
integration (trapezoidal, reltol 1e-3, 10 ps):

| IN -> OUT rising, ps | edge 1 | edge 4 (9 ns) | edge 13 (24 ns) | edge 25 (44 ns) | edge 46 (79 ns) | edge 217 (364 ns) |
|---|---|---|---|---|---|---|
| fast, MIM only (as before) | 1929.0 | 1929.7 | 1942.4 | 1949.0 | 1950.7 | 1950.8 |
| fast, with the gate-oxide decoupling | 1956.9 | 1957.1 | 1957.2 | 1957.4 | 1957.8 | 1959.6 |
| tt, MIM only | 2260.3 | 2262.0 | 2271.5 | 2276.9 | 2278.9 | |
| tt, with the decoupling | 2277.0 | 2277.9 | 2278.1 | 2278.4 | 2278.8 | |
| slow, with the decoupling | 2888.5 | 2883.9 | 2884.2 | 2884.6 | 2885.1 | |

(The tt row and fast's 364 ns figure come from a first form of the same devices, 20 instances of 40/2 um each,
whose fast row came within 0.1 ps of the committed form's.)
So the drift in the first 80 ns falls from 21.7 ps (fast) and 18.6 ps (tt) to 0.9 and 1.8 ps (1.2 ps at slow
from edge 4; the first rising edge from the DC point is 4.6 ps long at slow, which the delay line's bench does
not measure: it takes each code's second edges), 2.6 ps at fast by 364 ns, the lines' time constant now about
130 ns. Every delay comes out near the old settled value (fast code 52: 1957 against 1951 ps settled), so the
model's delay table, measured on the second edges, now gives the delay that training and a long read see.
The gate leakage moves the lines' operating points by 0.3 mV (IBIAS) and 0.5 mV (PB) at fast. Costs: 3200 um^2
of gate under the MIMs, and the bias must be up about 0.6 us (five time constants) before the first read
after power-up; idle keeps it on.

The lane at fast (schematic, `python -m ospod.corner lane --corner fast`, 2026-12-19): the logic found DLY 50
on the model (52 before) and the transistor lane sampled 10.3 / 11.3 ps late of DQ0's / DQ1's eye centre
(rise +14.3 / +16.9, fall +6.0 / +5.9 ps), against +31.7 ps before the fix: within the fast corner's step.
What is left of the strobe path's drift, about 14 ps, is at the pads (the channel and termination leaving the
static preamble, 10 ps) and in dqs_rx (4 ps); the model's read pulse bench measures the strobe over edges at
12-22 ns, where about 2 to 5 ps of it are still to come.

**Consequence (before the fix).** Training and the lane run on a settled strobe, while the model's delay table and strobe
timing come from benches that end before it settles: at the fast corner the model's eye centre lies about
two delay steps early of the lane's (pending line strobe-centring). A read burst after an idle strobe would
also see a strobe path up to about 38 ps faster than during training.
