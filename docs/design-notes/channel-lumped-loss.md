# Channel: lumped loss ahead of one T line

Bench model of the channel (ospod/channel.py, bench/channel.sp). Two design failures met while
building it, with their cause and fix. Figures are from the model (the equations and ngspice 45's
.ac of the subcircuit), at the state of this note.

## 1. One lossy ladder ahead of one T line was off the equations by 0.5 dB at 1.2 GHz

First build: per line, a ladder of a few RLGC cells carrying all of the line's loss and 10-15 % of
its delay, then one lossless T line with the rest. Its |S21| (computed from the same element values)
was -3.16 dB at 600 MHz against -3.00 dB from the equations, 0.48 dB off at 1.2 GHz and 1.1 dB off
at 5 GHz.

Cause: the specification's 3 dB at 600 MHz on about 60 mm of line is a high loss density. At
1.2 GHz the whole channel's skin impedance is about 40 ohm (plus an equal reactance); lumped into a
few cells that sit on a short stretch of line, it is a series impedance comparable to the 40 ohm
reference, not a small perturbation spread along the line, and its reflections and its S21 differ
from the distributed line's at second order, which is large here.

Fix: each line is cut into segments (package 3, board 12), each with one lossy cell at its middle
between lossless T lines. The model is now within 0.015 dB of the equations to 2 GHz and within
0.07 dB to 5 GHz (the top of the branch fits).
(Later the lossless T lines between the cells, 5 to 14 ps long, were replaced by lumped LC pi
sections, because they bounded ngspice's time step; the model is then within 0.021 dB to 2 GHz and
0.035 dB to 5 GHz. See the design note "Channel: short T lines limit the time step".)

## 2. The package line was 73 ohm at 600 MHz

With the skin loss split by copper width (30 um package, 150 um board, one common factor on smooth
copper) and the skin's internal inductance added on top of L' = Z0 * tpd, the 10 mm package took
half of the skin loss, its skin resistance exceeded its reactance at 600 MHz, and |Zc| was 73 ohm
(board 46 ohm); |S11| reached -9.9 dB below 2 GHz.

Cause: a causal skin term Rs' * sqrt(f) * (1 + j) brings an internal reactance equal to its
resistance; at this loss density that reactance is a large part of the line's, and it was counted
on top of Z0 * tpd. Concentrating the loss in the narrow package made it worse.

Fix: the skin loss is spread in proportion to delay (one skin ratio r0 = Rs' * sqrt(f0) /
(2 pi f0 L'), the same in both lines), and Z0 and tpd are defined at f0 = 600 MHz with the internal
inductance included: the external inductance is (1 - r0) * L'. r0 comes out at 0.457; |Zc| at
600 MHz is 42.0 ohm for the board and 44.4 ohm for the 42 ohm package. The price: most of a cell's
inductance is now the skin's internal inductance, so a cell carries half of its segment's delay
(a smaller share leaves no room for a positive plain inductor; the generator refuses such a cell).
The impedance still moves with frequency (board |Zc| about 57, 42 and 35 ohm at 0.1, 0.6 and
3 GHz), which is what this much causal skin loss does.
