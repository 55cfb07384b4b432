# pod_legs: the leg array's layout repairs (contacts, double rings, dummy resistors)

The design review of the drawn leg array (layout/pod_legs.py) asked for three repairs: the NMOS main FET's
diffusion contacts over their rating at the rule's largest current, the double guard rings that the kit's
latch-up guideline asks for output buffers, and dummy resistors at the ends of the resistor rows. This note gives
each repair, the figures before and after, and what the runs measured. The ZQ replica (layout/zq_replica.py)
draws its legs with the array's leg function, so its legs took the same FET changes (not the new rings; see the
end).

## 1. Contacts, vias and drain fingers at the rule's current

The condition is the one the project sizes every wire of a leg for (SG13G2 Process Specification, sections 2.8
and 2.15, 11 years at 105 degC): the fast corner, the whole VDDQ (1.26 V) across the leg. The review took code 15;
a FET's own largest current comes at another code (the main FETs at code 0, where they carry the leg alone; a
calibration FET when it is on with the fewest others), so every FET was checked at its own worst code. Currents
from a scratch DC sweep of the schematic leg over codes 0..15 at the fast corner (2026-12-21; the drawn leg
carries a few per cent less):

| FET | largest current (code) | before: per contact / per via / drain finger | after: per contact / per via / drain finger |
|---|---|---|---|
| NMOS main | 2.91 mA (0); 2.32 mA at 15 | 0.36 mA (0.29 at code 15) / 0.49 mA / 1.46 mA | 0.24 / 0.24 / 0.72 mA (2.87 mA, 4 x 1.30 um apart) |
| NMOS C0 | 0.42 mA (1) | 0.21 / 0.21 / 0.42 mA | unchanged |
| NMOS C1 | 0.83 mA (2) | 0.42 / 0.42 / 0.83 mA | 0.21 / 0.21 / 0.82 mA |
| NMOS C2 | 1.62 mA (4) | 0.41 / 0.41 / 0.81 mA | 0.20 / 0.20 / 0.80 mA |
| NMOS C3 | 3.07 mA (8) | 0.38 / 0.38 / 0.77 mA | 0.19 / 0.19 / 0.76 mA |
| PMOS main | 2.79 mA (0) | 0.23 / 0.23 / 0.93 mA | unchanged |
| PMOS C0..C3 | 0.61 / 1.19 / 2.26 / 4.05 mA (1, 2, 4, 8) | at most 0.20 / 0.24 / 1.19 mA | unchanged |

Ratings: a contact 0.3 mA (JMAXCNT), Via1 to Via3 0.4 mA, a drain finger 0.34 um of Metal2 and of Metal3 at 2
mA/um, 1.36 mA. Before the repair the NMOS exceeded all three: the kit's multi-finger PCell puts one column of
contacts (0.16 um at a 0.34 um pitch) in each source and drain region, and an inner column is shared by two
fingers, so it carries two fingers' current; at the NMOS's current density (up to 0.55 mA per um of width at
fast) no finger width brings a shared column under 0.3 mA a contact (a column's contacts grow with the finger's
width, as its current does).

Repair: the NMOS fingers are drawn apart, one single-finger PCell a finger at a 1.02 um pitch (0.81 um of Activ
and Act.b's 0.21 um), each finger with its own source and drain column and its own via stacks, so a column
carries one finger. To fit the 17 um pitch the calibration weights 2, 4 and 8 became 1, 2 and 4 fingers of 1.5
um (four contacts a column) instead of 2, 4 and 8 fingers of 0.8 um (two); C0 stays one 0.8 um finger. A wider
finger conducts more per um (narrow-width effect, the kit's models, Vgs = VDD, Vds 0.1 to 0.5 V: one 1.6 um
finger 6 / 7 / 8 % more than two 0.8 um fingers at fast / tt / slow); 1.5 um gives 0.987 / 0.999 / 1.005 of two
0.8 um fingers, so the binary weights and the steps stay, and the small error goes away from the code range's
ends (weaker at fast, where the crossings are lowest; stronger at slow, where they are highest). The main FET:
first 4 x 1.32 um as before; the split fingers' extra contacts took 1 to 3 ohm out of the drawn pull-down leg
(RON at 0.5 VDDQ, leg 6, code 0: 367 -> 364 ohm tt, 502 -> 499 slow, 299 -> 296 fast), which moved its
crossings down by 0.1 to 0.4 code and made one new miss in `make leg-range`'s ideal search (ff, 1.26 V, 95
degC: the pull-down crossing 3.99 instead of 4.11, so it ended a code lower at the top of its step and the
pull-up, searched against it, ended at 267.1 ohm, over 264). Four fingers of 1.30 um (three contacts: 0.24 mA
each, which the split columns allow) put the drawn leg back: at the six extreme and locked cases (a scratch run of
`make leg-range`'s decks on this extraction, 2026-12-21) the pull-down crossings are 2.25 / 2.63 / 4.13 / 12.19 /
11.26 / 5.50 (ff VDD 1.26 / VDDQ 1.14 0 degC, ff 1.26 V 0 degC, ff 1.26 V 95 degC, ss VDD 1.14 / VDDQ 1.26 95 degC,
ss 1.14 V 95 degC, tt 1.2 V 27 degC) against the former drawing's 2.23 / 2.61 / 4.11 / 12.36 / 11.41 / 5.52, and
the ff 1.26 V 95 degC pull-up ends at 243.8 ohm again. (These crossings are at the reference taps of the Makefile
and of the drawn replica, VL 0.002 VDDQ under VDDQ/2 and VH 0.0085 over it; the code range recorded in
circuits/pod_leg_pd.sp, 2.62 to 13.22, was at a VL tap of 0.0085, at which the former drawing gives those figures
again from the same tables, and the repaired one 2.64 to 13.04. At the present taps the former drawing already
crossed below 2.5 at the fast split, 2.23: the leg's sizing for the present taps is not this repair's.) The PMOS contacts were inside their rating (its width is
two and a half times the NMOS's for about the same current) and stay the kit's shared-column PCells.

`make leg-range` on the repaired drawing (its commands by hand, two jobs, 2026-12-21, 59 minutes on a loaded
machine; all 49 cases, schematic and extraction, taps 0.002 / 0.0085 VDDQ): the drawn pull-down's crossings 2.25
(ff VDD 1.26 / VDDQ 1.14, 0 degC) to 12.19 (ss VDD 1.14 / VDDQ 1.26, 95 degC), the pull-up's 2.52 to 12.18, its band
2.33 to 12.47, every drawn code in 2..12, every drawn RON inside its rows; one flag on the drawn leg, the fast
split's pull-down crossing 2.25 (the former drawing's tables, run the same way: 2.23 to 12.36, 2.55 to 12.03, band
2.34 to 12.47, the same one flag). The schematic leg flags ff 1.26 V 0 degC (crossing 2.24) and the fast split (code
1, crossing 1.86), as the former schematic did at these taps.

The resistor at its largest current (7.95 mA, the pull-up leg at code 15; the pull-down's 7.32 mA): rppd 9.2 um,
0.86 mA/um against 1.2 (section 2.8); each head's 27 contacts 0.294 mA each (2 % under 0.3); the 9.16 um Metal1
head 0.87 mA/um against 1. Every other figure of layout/pod_legs.py's header (the stacks, the X sheet, the strap,
the buses) is unchanged.

## 2. Double guard rings

SG13G2 Layout Rules, section 7.2.1: item 3, a guard ring round every NMOS and PMOS tied to a pad; items 4 and 5,
double guard rings (an N-well isolator and a P+ isolator) between the n-channel and the p-channel output buffers
and between the output buffers and the internal circuits. The array had one ring a side (ptap1 to VSS round the
NMOS, ntap1 to VDDQ in the NWell round the PMOS) and nothing more toward the pre-driver, whose gate outputs meet the
stubs beyond the labels.

Repair: round each side's guard ring a second ring, ISO_GAP = 0.74 um from it (the ntap1's nBuLay, 0.24 um past
its Activ, 0.50 um from P+ Activ: NBL.f; and so the NWell 0.50 um from it, NW.f 0.24): round the NMOS an N-well
isolator (ntap1 in its own NWell, 0.78 um strips, tied to VDDQ), round the PMOS a P+ isolator (ptap1, tied to
VSS). Between the two sides the order is the rule's figure 7.3: NMOS, P+ guard ring, N-well isolator, (the pull-down
resistors, the strap, the pull-up resistors), P+ isolator, N+ guard ring, PMOS; toward the pre-driver each side has
its guard ring and its isolator, so whatever the pre-driver puts there sees an N-well and a P+ ring from each
buffer. The inner isolator strip sits between the X head and the guard ring (the FETs moved 1.30 um away from the
strap), the outer one beyond the outer guard strip. Each isolator is fed at both ends of the array: a Metal5 riser
(0.8 um) from its end column across the array to the other side's TopMetal1 bus (the N-well isolator's at
|x| = 61.41 um up to VDDQ, the P+ isolator's at |x| = 62.61 um down to VSS), the buses drawn out to them; the
isolators carry no DC. The P+ isolator is 1.2 um wider than the N-well one on each end so that the risers lie apart.

## 3. Dummy resistors

At both ends of each resistor row, one pitch (17 um) past the last leg, an rppd of the legs' size (9.2 x 4.11
um) at the legs' level, so that legs 5 and 6, at the row's ends, have the neighbour that every inner leg has at the
same 7.8 um spacing. Each dummy's heads are tied to VSS (a Metal1-Metal5 stack on each head, a Metal5 jog to the P+
isolator's riser); its body terminal is the substrate, as the legs'. circuits/pod_legs.sp holds them (XRD0..3,
every terminal on VSS); sign-off's LVS drops shorted dummies from both sides, and its extraction keeps them.

## What the drawing and the runs give

`signoff run signoff/pod_legs.toml` (the whole configuration, 2026-12-21, two cores, 5.3 minutes): lock, drc (no
violation in the kit's decks), lvs, pex, spec and faults pass (the fault pod_legs_open_gate_stub, regenerated on
this script with the same slip, caught by lvs at PD3C2), SIGNOFF PASS.

| | before (run CI 19d7d01's build, /work/ciU2) | after (that run) |
|---|---|---|
| outline | 121.04 x 28.16 um, 3408.5 um^2 | 145.6 x 33.8 um, 4921.3 um^2 |
| LVS | 84 devices, 73 ports | 88 devices (the 4 dummies), 73 ports |
| extracted devices | 294: 280 MOS (one a finger) + 14 rppd | 249: 231 MOS + 18 rppd (the pull-down leg's fingers 19 -> 12) |
| wiring | 512.1 fF, 2912 resistors | 650.8 fF, 2888 resistors |
| DQ's wiring | 55.9 fF | 55.8 fF |
| each X node's wiring, pull-down / pull-up | 17.5 / 29.9 fF | 26.0 / 32.6 fF |

(The per-net figures summed from the extracted netlists by a scratch script.) The outline grew by the two
isolator rings (5.6 um in y) and the dummies (24.6 um in x). The X nodes gained the split fingers' drain columns and
the X sheet's 1.3 um more over the inner isolator: about 78 fF of wiring on the legs' side of the resistors, which
the DQ pin sees, with more drain junction (the pull-down leg's drain area 3.40 -> 5.61 um^2, perimeter 25.6 -> 41.2
um). The pin-capacitance row of signoff/ospod.toml was not rerun here.

The rows (bench `legs`: each drawn leg's code searched against the bench 240 ohm, the leg farthest from it):

| row | tt before -> after | slow | fast |
|---|---|---|---|
| legs_ron_pd_0p5 (216-264 ohm) | 244.44 -> 244.21 (code 5) | 241.05 -> 248.42 (code 10) | 248.42 -> 248.95 (code 2) |
| legs_ron_pu_0p5 (216-264 ohm) | 254.27 -> 254.25 (code 5) | 240.43 -> 240.41 (code 11) | 254.01 -> 254.00 (code 2) |

The pull-up legs did not change; the slow pull-down ends a code lower, within its 7 ohm step. The seven legs of a
side stay within 0.36 ohm of each other at one code. The bench's CPU time: 71.2 / 70.6 / 75.8 s at tt / slow / fast
(two cores shared by the three corners), against 65.0 / 67.1 / 64.2 s in run CI 19d7d01: the extraction has 15 %
fewer devices but as many wire resistors (2888 against 2912).

## The ZQ replica on the repaired legs

`signoff run signoff/zq_replica.toml` (the whole configuration, 2026-12-21, two cores, 11.7 minutes): DRC no
violation, LVS 151 devices and 18 ports, 5746.9 um^2 (was 5632.5: the legs' rows 1.3 um further out), 404.5 fF and
1643 resistors of wiring, the fault zq_ladder_decimal caught (zqrep_pu_0p5 184.7 ohm at tt), SIGNOFF PASS.

| row | tt before -> after | slow | fast |
|---|---|---|---|
| zqrep_pd_0p5 (216-264 ohm) | 244.21 -> 243.99 (code 5) | 240.88 -> 239.87 (11) | 248.24 -> 248.78 (2) |
| zqrep_pu_0p5 (216-264 ohm) | 239.72 -> 239.70 (6) | 233.00 -> 232.99 (12) | 253.91 -> 253.90 (2) |
| zqrep_off_current (at most 5 uA) | 0.0038 -> 0.0038 | 0.0064 -> 0.0067 | 0.0088 -> 0.0090 |
| zqrep_pd_0p5_mismatch, mean -/+ 3 sigma at tt | 240.83..247.55 -> 240.32..248.47 | | |
| zqrep_pu_0p5_mismatch | 237.58..242.84 -> 227.75..255.02 | | |

The pull-up's mismatch band widened because 2 of the 16 samples (5 and 7) now end at pull-up code 5 (252.0 and
253.4 ohm) instead of 6 (about 240 ohm), where all 16 ended before: the search's one-sided answer near a code
boundary, a step of about 12 ohm at tt; the row keeps 9 ohm to its limit. The bench's CPU time: 31.4 / 31.5 / 29.1
s at tt / slow / fast and 24 to 32 s a mismatch sample (before: 31.8 / 37.0 / 32.1 s).

### A failure met on the way: the bench's last transient at slow

- What was seen: the first whole run on the repaired drawing failed zqrep at slow (so zqrep_pd_0p5, zqrep_pu_0p5
  and zqrep_off_current had no slow value, and the fault, whose row then failed without it, could catch nothing):
  ngspice's "timestep too small; time = 1.44073e-09 ... trouble with node zq" in the deck's last transient, the
  disabled replica's (ospod/zqrep.py: one CLK pulse with EN still high at the found codes, EN's fall at 3 ns, the
  currents at 400 ns); every try of the search before it had run.
- Cause: that CLK pulse decides at the found codes, where the comparator's input is within a step of its
  threshold, so the latch regenerates slowly, and under ngspice's default tolerance (reltol 1e-3, KLU) the step
  collapsed there. The same deck cut to that transient (scratch runs, 6 s each) failed the same way with the
  largest step at 10 ns and at 1 ns; it ran with the sparse solver instead of KLU (5.6 nA from VDDQ and VDD)
  and with reltol 1e-4 (5.9 nA).
- Fix: `option reltol=1e-4` (OFF_RELTOL) before that transient only; the search's tries keep the defaults. The
  whole configuration then passed at every corner and sample (above).

## Not done here

- The ZQ replica's legs are the array's legs (the same FETs and the 1.3 um gap between the X head and the guard
  ring, where the array has its inner isolator), but the replica draws no isolator rings: its gate rows sit right
  under and over the legs' guard rings and use their outer strips as their VSS / VDDQ rails, and XPDZ is tied to the
  ZQ pad. Double rings there (item 5) need those rows redrawn with rails of their own; left open here (signoff/pending:
  zqrep-latchup-rings), and drawn since (design note "zq_replica: the replica's layout, what its first runs of the kit's checks found, and what the drawn legs add", section "The double rings").
- The lane, the model stage and the rows of signoff/ospod.toml were not rerun on the repaired array.
