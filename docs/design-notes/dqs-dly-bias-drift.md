# Strobe path: the delay drifts for about 40 ns after the strobe starts (open)

**Seen (fast corner, schematic).** The lane at the fast corner, on the codes the logic found on the model
(DLY 52 by the failing-region rule, training's delay-line calibration), sampled 31.7 ps late of the read eye's
centre (DQ0: rise +35.6, fall +27.4 ps), where the model put that code 10.6 ps late. The read deck's own
strobe, run alone for 80 ns at code 52 with its bias lines probed (the lane's read deck, trapezoidal, 20 ps):

| time after T0 (ns) | 5 | 15 | 25 | 35 | 45 | 75 |
|---|---|---|---|---|---|---|
| strobe at the pads, rising, mod 2 UI (ps) | 410.6 | 417.6 | 419.1 | 419.6 | 419.9 | 421.0 |
| DQSR (dqs_rx out), mod 2 UI (ps) | 579.7 | 588.3 | 590.3 | 591.4 | 592.3 | 593.8 |
| DQSD (dqs_dly OUT), mod 2 UI (ps) | 844.9 | 859.5 | 868.6 | 874.1 | 877.0 | 883.1 |
| IBIAS (NMOS sources' gates), period mean (mV) | 617.3 | 615.0 | 614.1 | 613.6 | 613.5 | 613.3 |
| PB (PMOS sources' gates), period mean (mV) | 459.2 | 460.7 | 462.3 | 463.3 | 463.7 | 464.0 |

So the strobe path's delay grows by about 38 ps over the first 40 ns of toggling: 10 ps at the pads (the
channel and termination leaving the static preamble), 4 ps in dqs_rx and 24 ps in dqs_dly, whose two bias
lines move 4 and 5 mV toward less current. The blocks' own benches do not see it: benches/dqsdly.sp measures
each code's second edge after the operating point (about 2 ns), and the model's read pulse bench measures
the strobe over edges 4 to 10 of a 27 UI run (12-22 ns), where its duty error (the fall slicer's clock against
the rise slicer's, less a UI) still reads -25 ps against -8 ps in the settled lane. The model's sampling
instants at code 52 came out 9 ps (rise) and 29 ps (fall) early of the settled lane's.

**Tried (the same 80 ns deck, one change each):**

| change | IBIAS after 45 ns | DQSD drift, 5 to 75 ns |
|---|---|---|
| as built (50 uA, diodes 1.67 / 2.66 / 4.1 um, decoupling 40 x 40 um) | 613.5 mV | +38 ps |
| four times the bias current and diode widths (gm x 4) | 613.3 mV | +34 ps, settled within about 15 ns |
| decoupling doubled (80 x 40 um each) | 613.8 mV | +28 ps by 75 ns, still rising |

**Cause (partly found).** The bias lines settle to the same level, 4 mV under their static level, whether
the diodes' gm is four times larger or the decoupling twice as large, so this is not a kick that a stiffer
or better decoupled bias line would hold off: the lines' operating point under toggling differs from the
static one. Its mechanism was not found in this issue (the ripple on the lines, 10 mV pk-pk, is far too small
to shift their mean by 4 mV through the diodes' curvature).

**Consequence.** Training and the lane run on a settled strobe, while the model's delay table and strobe
timing come from benches that end before it settles: at the fast corner the model's eye centre lies about
two delay steps early of the lane's (pending line strobe-centring). A read burst after an idle strobe would
also see a strobe path up to about 38 ps faster than during training.

**Next.** Either a strobe path whose delay does not move with activity (the delay line's bias, and the pads'
start from the preamble), or block benches that measure the settled delay (a delay line run whose code
steps while the strobe keeps toggling; the read pulse bench's strobe after 40 ns of toggling).
