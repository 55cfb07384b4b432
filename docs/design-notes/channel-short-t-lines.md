# Channel: short T lines limit the time step

Bench model of the channel (ospod/channel.py, bench/channel.sp). One design failure, its cause and
its fix. Figures are from ngspice 45 runs of the channel alone and from the model's own equations,
at the state of this note; the lane itself was not rerun for this note.

## The failure

Each line of the model was cut into segments (package 3, board 12), and each segment was one lumped
RLGC cell with half of the segment's delay, between lossless ngspice T lines (rel=10) that carried
the other half: 17 T lines with TD from 5 ps to 14 ps. In the lane (170 ns transient, `.tran 5p
... 0 10p`) the transient took about three times the timepoints of the same lane with a resistor
in place of the channel (982 against 330 in 6 ns, measured by the lead).

The channel alone shows it more plainly. Bench: a 1.2 Gb/s PRBS7 PWL (seed 0x55) of 0 to 1.2 V
with 50 ps edges, through 40 ohm, into the channel, its FAR end at the DRAM end (60 ohm to 1.2 V
and 1.4 pF); `tran 5p 20n 0 10p` as in the lane, `rusage all`:

| channel model                  | timepoints | rejected | median step | transient time | v(far) range   |
|--------------------------------|-----------:|---------:|------------:|---------------:|----------------|
| T lines of 5-14 ps (before)    | 14731      | 3538     | 1.55 ps     | 1.07 s         | -118 V to 14 V |
| LC pi sections, no T (after)   | 2117       | 18       | 10 ps       | 0.14 s         | 0.52 to 1.20 V |
| 0.70 ohm resistor and two pads | 2061       | 0        | 10 ps       | 0.008 s        | 0.49 to 1.20 V |

The old model did not only take seven times the steps: with the largest step at 10 ps, twice its
shortest T line, its result rang from point to point by volts, from the first edge on (so the
lane's read and write waveforms through it were suspect at these step settings; the lane was not
rerun here to see whether its transistors damped it). With a largest step of 20 ps it rang the same
way (14587 timepoints, -30 V to 15 V). With a largest step of 5 ps (the default of `tran 5p 20n`)
it was clean and took 4072 timepoints, the same as the new model (4070) and the resistor (4065); the
two models' waveforms then agree within 2.2 mV (0.3 mV RMS).

## Cause

ngspice's lossless line (TRA, src/spicelib/devices/tra/tratrunc.c and traacct.c in its source)
checks at each step whether the slope of the waves at either port changed by more than rel times
the slope (plus abs); if so, it sets a breakpoint one TD after the previous timepoint and bars the
next step from passing it. So the step is bounded by the shortest TD wherever a wave changes slope
on a line, and every corner that reaches a line comes out at its other end as a new breakpoint,
which the next line passes on again. With 17 lines of 5 to 14 ps and a largest step of 10 ps, the
step was cut again and again (a quarter of the attempts rejected). Why the solution then rang was
not traced further: it did not ring with a 5 ps largest step, and it does not ring without the T
lines. The short T lines were there only to carry the lossless half of each segment's delay
between the lumped loss cells; they had no other job.

## Fix

The lossless half of each segment's delay is now lumped too: two LC pi sections (C/2, L, C/2 with
L = Z0 * td and C = td / Z0 of the line's Z0) of a quarter of the segment's delay each (5 ps in the
package, 7 ps on the board), one on each side of the segment's cell, so that each cell still sits at
its segment's middle. The cells, their fits and the segment counts are unchanged. The deck has no T
line at all. A 7 ps pi section cuts off near 1/(pi * 7 ps) = 45 GHz, and the cells (10 and 14 ps)
at 23 GHz or more. The Python network (`s21_network`) chains the same pi sections, so ngspice's .ac
still agrees with it (1.1e-6 at most from 5 MHz to 5 GHz; the test allows 2e-3).

Against the equations (|S21| in dB, model minus equations, from the Python network):

| structure                                                        | to 2 GHz | to 5 GHz |
|------------------------------------------------------------------|---------:|---------:|
| before: cells between T lines                                    | 0.019    | 0.070    |
| after: cells between pi sections of a quarter segment            | 0.021    | 0.035    |
| cells cascaded, the other 50 % in one T line a line (3 placements)| 0.26-0.33| 1.6-2.2  |
| the same with 60 % of the delay in the cells                     | 0.18-0.23| 0.8-1.3  |
| all delay in 15 cells (pure ladder), no T line                   | 0.088    | 0.81     |

Merging the lossless delay into one T line per line, or one in all behind the cells (as the tool
note suggests for a ladder fitted with its delay taken out), does not fit this channel: a cell's
skin resistance is 0.91 of its reactance at 600 MHz, twice the line's ratio (r0 = 0.457), so a
cascade of cells is a line of another, more complex impedance, and the reflections between it and
the lossless line and the pads move |S21| by tenths of a dB at 1-2 GHz. The package alone holds only
30 ps of lossless delay, so a T line of its own could not reach 100 ps in any case. Spreading the
lossless delay as LC sections between the cells keeps the loss where it was.

Before and after, ngspice (40 ohm reference; equations in brackets):

| | 300 MHz | 600 MHz | 1200 MHz |
|---|---:|---:|---:|
| loss before (dB) | 2.0286 | 3.0075 | 4.7295 |
| loss after (dB)  | 2.0286 | 3.0074 | 4.7288 |
| equations (dB)   | 2.0291 | 3.0000 | 4.7440 |

One-UI 1 V pulse through 40 ohm into 40 ohm (`tran` with 1 ps steps): peak 0.42332 V at 1201 ps,
pre-cursor 0.00024 V, post-cursors 0.01963 and 0.00918 V before; peak 0.42295 V at 1195 ps,
pre-cursor 0.00034 V, post-cursors 0.01982 and 0.00922 V after. The transient agrees with the IFFT
of ngspice's own .ac within 1e-4 of the peak. (The equations' pulse, by the same IFFT, peaks at
0.42020 V at 1181 ps, post-cursors 0.01979 and 0.00917 V; the model's peak was 20 ps later than
the equations' before and is 14 ps later now.) The group delay at 100 and 600 MHz (424 and 366 ps)
did not change.

A test now checks that the deck has no T line shorter than 100 ps, and one that the network is
within 0.03 dB of the equations to 2 GHz and within 0.1 dB to 5 GHz.
