# Write leveling: the quarter-phase select

**What it is for.** Write leveling's coarse placement picks which of the four 600 MHz quarter phases CK0 / CK90 /
CK180 / CK270 clocks the write ser4s (wl_ph, the strobe's ser4 on the phase a quarter later; design note "Write
leveling: the write strobe placed against the DRAM's clock"). Two selects at one setting: the DQ's on CK0..CK270 and
the strobe's on CK90, CK180, CK270, CK0, each in front of its write delay line (dqs_dly). The setting is static: it
changes only with no write strobe and no write burst on the bus. What a clock select must do here: its four
input-to-output paths equal (the placements stay 416.75 ps apart), its rising and falling delays equal (the divider
and the ser4 downstream use both edges), each phase loaded the same whichever input is selected, and its deselected
inputs kept off its output. Until this note a kit sg13g2_mux4_1 stood in for it on the by-hand transistor runs.

## The circuit (circuits/wl_sel.sp)

Four identical branches onto one node Y, then two inverters to Z. A branch: an always-on input inverter (1.5 / 3 um)
and a tri-state inverter (input devices 3 / 8 um at the rails, enable devices 2 / 5 um next to Y). Every input's path
is the same four inverting stages in copies of the same devices; the kit mux4 takes its inputs in pairs through
tri-state inverters onto two inner nodes and then through one of two transmission gates. A phase only sees the gate
of its branch's always-on input inverter, whatever the select, and with two instances each phase drives one input
inverter of each (no other dummy load is needed). The enable devices sit next to Y, so a deselected input's toggling
reaches only its own stack node. The decode is one NAND2 and one inverter a branch, all four alike. The header gives
the sizes and why they were chosen.

**First cut: 25 ps of duty distortion (fixed).** With every PMOS twice its NMOS (the ratio of a lone inverter) the
select gave 233 ps rising and 208 ps falling at tt: Y's rising edge, through two PMOS in series, took 91 ps against
77 ps for its fall. Fix: the tri-state's PMOS at 2.5-2.7 times its NMOS (8 / 3 and 5 / 2 um) and the input devices
wider than the enable devices (they do not load Y). After the fix: 211.5 / 212.7 ps at tt.

## The bench (make wl-sel CORNER=..., ospod.wlsel)

This is the drive that ospod.wrlvl and ospod.wldly give the select: the bench's four quadrature clocks (sines
squared by kit inverters, ospod.lane.clock) and two selects at one setting (the DQ's and the strobe's). Each
select's output has 5 fF of estimated wire and a replica of dqs_dly's input (its input inverter and stage 1's switch
gates, a bench load, not IP). The select lines come from bench static sources. One ngspice run a design and sample
steps PH through 0..3 (alterparam, reset, tran, 3 clocks measured from 2.5 ns), then runs PH 0 again: it gave every
delay again within 0.2 ps in all 68 runs, so the mismatch draw is kept. Sample 0 adds a run with the selected phase
CK0 stopped: the output's swing is the coupling of the three deselected phases. Samples 1..16 are sign-off's mismatch
sample headers (ospod.char.sample_header, `.option seed=N`). `--ideal-clocks` puts ideal bench PULSE sources
(50 ps edges) in place of the kit buffers, so that their mismatch does not reach the phases. Figures (ps): each
path's delay from its input phase's 50 % crossing to the output's; a path spread is the max - min of the four
paths; the placement error is each PH's output place less PH 0's less PH x a quarter phase (it holds the bench
phases' own spacing too); duty distortion is fall delay less rise delay; the strobe's select against the DQ's is
the strobe's output place less the DQ's less a quarter phase, and its own part is the strobe's path delay less the
DQ's.

### Without mismatch (run by hand on 2026-12-21, tt: TT_RUN; slow and fast: SF_RUN)

TABLE_NOMINAL

### Over 16 mismatch samples at tt

TABLE_MISMATCH

## What it means

MEANING

## Not built, or not run

- Layout: not drawn (schematic, estimated wire loads); the pending row keeps that part.
- Mismatch at slow and fast; more than 16 samples (16 bound no tail; a spread's max - min is not Gaussian, and its
  mean + 3 sigma is a rough bound).
- A select change while a write's edges pass (the byte changes it with the bus quiet; the strobe divider across four
  changes is in design note "Write leveling: the write strobe placed against the DRAM's clock", run on wl_sel).
- Supply noise, the select's power, longer channels in the branches (the lever against the kit's length mismatch).
