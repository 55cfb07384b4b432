# driver: the legs' code range over supply, temperature and process

- What was seen: with the former leg sizes (pull-down main 5.8 um and 0.68 um unit, pull-up 12 um and 1.76 um)
  the ideal ZQ search (no comparator offset, the reference 0.0085 VDDQ below VDDQ/2) on one leg of the drawn
  array ended at code 2 at the fast corner (crossings 2.65 pull-down, 2.32 pull-up) and at code 14 in three
  slow-end cases: ss 1.14 V 95 degC (pull-up, crossing 14.10), ss VDD 1.14 / VDDQ 1.26 95 degC (pull-down,
  14.84) and ss VDD 1.26 / VDDQ 1.14 95 degC (pull-up, 14.52); over the 49 cases below the drawn leg's crossings
  ran from 2.21 to 14.84 (pull-down) and 2.32 to 14.52 (pull-up), the schematic leg's from 1.61 to 13.97 and 2.09
  to 13.55 (the schematic pull-down ended at code 1 at ff VDD 1.26 / VDDQ 1.14 0 degC). In the lane's runs
  (run CI b42df22: schematic replica legs, the comparator's own offset) the fast corner's codes were 1 / 1.
  Legs a few per cent stronger or weaker would end at code 0 or 15, which the logic flags as an open or a
  shorted ZQ. (The same decks and search as below, run by hand on 2026-12-20 on those sizes from a scratch
  script in build/, not kept.)
- Cause: the unit was sized to spread the three locked corners' FET spread over about 10.5 codes on the
  schematic leg. The cases between and beyond them spread further: the split supplies (the pull-down's gate on
  VDD, the voltage across it on VDDQ; VDD 1.26 / VDDQ 1.14 at ff 0 degC is the strongest pull-down, VDD 1.14 /
  VDDQ 1.26 at ss 95 degC the weakest), and the drawn leg's wiring adds 5 to 11 ohm (most at code 0, where the
  main FET's contacts and single-via source columns carry the whole current), which moves a crossing up by about
  0.5 code at the fast end and 0.8 at the slow end where the steps are small. The pull-up has one spread more:
  its target is the pull-down replica at the pull-down's found code, which lies anywhere in the pull-down's
  step above its target (up to 17 ohm at the fast end), so the pull-up's crossing moves by up to a code with
  the pull-down's landing.
- The sizing: the step at the target is about Rfet^2 x (unit conductance) at any code, and the span of codes
  is the spread of the FET conductance the target needs divided by the unit, so the finest step is the one
  whose span just fills the room; the main FET then places the span. Room: crossings inside 2.5..13.5 on the
  drawn leg (half a code from the codes 2..13 that the search may end at, for the comparator's residual offset
  and mismatch), and for the pull-up for any landing of the pull-down inside its step (its band), not only the
  landings these cases happen to give: at the fast corner the pull-down lands at the top of its step, and a
  pull-up with a 2.0 um unit (main 6 x 1.82 um; on a drawing whose pull-down unit was 0.795 um, run by hand
  the same way) crossed at 2.15 there. The finger widths
  follow the kit PCell's contacts (a 1.32 um NMOS finger has four to a column, 1.30 um three) and a 10 nm grid
  (the layout centres vias on half a finger; 0.795 um left Metal2 and Metal3 shapes off the 5 nm grid). The
  topology, the resistor (rppd 9.2 x 4.11 um, about 124 ohm), the minimum length and the unit finger of the
  binary weights stay. New sizes:

  | leg | main FET | calibration FETs C0..C3 | FET width in all | before |
  |---|---|---|---|---|
  | pod_leg_pd | 5.28 um, 4 x 1.32 um | 1 / 2 / 4 / 8 fingers of 0.80 um | 17.28 um | main 5.8 um (4 x 1.45), unit 0.68 um, 16.0 um |
  | pod_leg_pu | 9.6 um, 6 x 1.60 um | 1 / 2 / 4 / 8 fingers of 2.14 um | 41.7 um | main 12 um (6 x 2.0), unit 1.76 um, 38.4 um |

  layout/pod_legs.py draws them (its FETS table; HMAX, the tallest finger, 2.14 um, so the block is 0.28 um
  taller: 121.04 x 28.16 um); the comb's 17 um pitch and its assert, the strap, the rings and the via stacks
  are as they were.
- Result (`make leg-range`: ospod/legrange.py on the schematic array and on the extraction of
  build/gds/pod_legs.gds from `signoff extract signoff/pod_legs.toml pod_legs`; run by hand on 2026-12-20,
  04:44-04:58 UTC, on the device lines and the layout of commit c32fe9f (their headers were rewritten after the run); one leg, leg 6 of the array, the other legs off;
  the ideal search): every landing inside 2..13 on both netlists, every crossing of the drawn leg inside
  2.5..13.5, every RON at the found code inside its three rows (0.2 / 0.5 / 0.8 VDDQ). Extremes:

  | | pull-down crossing, lowest | highest | pull-up crossing, lowest | highest | pull-up band |
  |---|---|---|---|---|---|
  | drawn | 2.62 (ff VDD 1.26 / VDDQ 1.14, 0 degC) | 13.22 (ss VDD 1.14 / VDDQ 1.26, 95 degC) | 2.64 (ff 1.26 V 0 degC) | 13.13 (ss 1.14 V 95 degC) | 2.61..13.45 |
  | schematic | 2.07 (ff VDD 1.26 / VDDQ 1.14, 0 degC) | 12.42 (ss VDD 1.14 / VDDQ 1.26, 95 degC) | 2.69 (ff 1.26 V 27 degC) | 12.30 (ss 1.14 V 95 degC) | 2.40..12.81 |

  The schematic pull-down crosses below 2.5 at ff 1.26 V 0 degC (2.47) and at the fast split (2.07), where it
  still ends at code 2: the drawn leg, which the replica's legs equal, is the one sized. At the locked corners
  (drawn leg; schematic in brackets):

  | corner | pd crossing, code | pd step (ohm) | pd RON 0.2 / 0.5 / 0.8 VDDQ (ohm) | pu crossing, code | pu step (ohm) | pu RON 0.2 / 0.5 / 0.8 VDDQ (ohm) | code-15 current pd / pu (mA) |
  |---|---|---|---|---|---|---|---|
  | tt | 6.03, 6 (5.44, 5) | 10.1 (11.6) | 206.6 / 232.3 / 285.5 (206.8 / 237.0 / 297.0) | 7.39, 7 (6.55, 6) | 9.2 (11.4) | 255.2 / 228.1 / 213.3 (267.4 / 235.4 / 217.7) | 5.57 / 6.04 (5.73 / 6.16) |
  | slow | 12.28, 12 (11.46, 11) | 6.6 (7.2) | 210.3 / 233.8 / 286.2 (208.8 / 235.3 / 292.4) | 13.13, 13 (12.30, 12) | 5.6 (6.3) | 249.2 / 226.7 / 214.6 (254.6 / 229.4 / 215.7) | 3.90 / 4.53 (3.98 / 4.60) |
  | fast | 2.96, 2 (2.47, 2) | 17.0 (16.2) | 217.9 / 248.4 / 305.7 (209.2 / 239.6 / 295.7) | 2.64, 2 (2.79, 2) | 21.7 (21.1) | 296.3 / 254.0 / 230.1 (289.9 / 248.2 / 224.4) | 7.13 / 7.77 (7.37 / 7.95) |

  The steps are what the room costs: before, the drawn leg's steps at the target were 5.7 / 8.9 / 13.2 ohm
  (pull-down) and 4.9 / 7.9 / 14.7 ohm (pull-up) at slow / tt / fast, over spans that did not fit. The fast
  pull-up step grows most (21.7 ohm): its main FET is a smaller share of the conductance there (4.5 of 7.1 units
  against 6.8 of 9.1). With the one-sided searches the found pull-up lies at most (T_pd + pd step) x 0.967 + pu
  step, about 262 ohm at fast: inside 264, with little room for mismatch (at fast the drawn pull-up leg ends at
  254.0 ohm in these cases). Retuning the reference offset moves this (below).
- Current ratings (the rule's condition: fast corner, code 15, the whole VDDQ across the leg; SG13G2 Process
  Specification, sections 2.8 and 2.15): 7.37 mA pull-down and 7.95 mA pull-up (schematic leg; 7.13 / 7.77 mA
  drawn). The rppd stays 9.2 um wide: rppd 1.2 mA/um gives 11 mA, its 9.16 um Metal1 head 9.2 mA, the head's
  27 contacts 8.1 mA, which bind (7.95 mA). In the FETs (each FET's own current at that condition, schematic,
  benches by hand in build/): a column of the NMOS main FET carries 1.16 mA, 0.29 mA on each of its four
  contacts and 0.39 mA on each of its three vias (0.4 mA); the inner columns of the NMOS calibration FETs carry
  0.67 mA on two contacts, 0.34 mA each: 12 % over the 0.3 mA of a contact (the former 1.45 um main FET had its
  contacts 7 % over there, 0.32 mA); the PMOS columns at most 0.15 mA a contact. Found on the way, and left
  open: the rule's condition is not the one that loads a FET's columns most. With the whole VDDQ across a leg
  at code 0 (the main FET alone, near saturation) at the fast corner a main-FET column carries 1.46 mA in the
  new pull-down (0.37 mA a contact, 0.49 mA a via, and over the 1.36 mA of its drain finger's Metal2 and
  Metal3) and 1.60 mA in the former one (0.40 mA a contact, 0.40 mA a via, also over 1.36 mA); code 2 loads
  the new calibration FET C1's inner column with 0.83 mA (0.42 mA a contact). At the codes the search finds
  on the drawn leg at the locked corners a leg with the whole VDDQ across carries at most 4.3 mA (the schematic
  leg at those codes). Whether a
  DC whole-VDDQ condition at a low code is one the ratings must hold is a question for the rule, not settled
  here; the layout's header states the figures at the rule's condition.
- The reference offset: the crossings follow the target, so a retuned offset moves the whole span (about
  (change in target) / step codes). From the same run's tables, with the ideal search at other offsets (drawn
  leg; schematic in brackets):

  | offset (VDDQ) | pd crossings | pu crossings | pu band | codes pd / pu |
  |---|---|---|---|---|
  | 0 (target 240 ohm) | 2.11..12.10 (1.64..11.38) | 2.17..10.93 (1.59..10.16) | 1.90..11.06 | 2..12 / 2..10 (1..11 / 1..10) |
  | 0.004 | 2.35..12.62 (1.84..11.85) | 2.44..12.01 (2.49..11.12) | 2.22..12.11 | 2..12 / 2..12 |
  | 0.0085 (now) | 2.62..13.22 (2.07..12.42) | 2.64..13.13 (2.69..12.30) | 2.61..13.45 | 2..13 / 2..13 |
  | 0.012 | 2.82..13.73 (2.29..12.88) | 3.61..13.69 (2.92..13.64) | 3.13..14.62 | 2..13 / 3..13 |
  | 0.016 | 3.07..14.33 (2.53..13.44) | 3.83..15.59 (3.15..14.73) | 3.58..15.99 | 3..14 / 3..15 |

  The sizes are centred for 0.0085 VDDQ; an offset much away from it wants the main FETs moved to re-centre the
  span (the spread, and so the unit, does not change). `make leg-range OFFSET=...` reruns the sweep.
- Sign-off of the drawn array on these sizes (`signoff run signoff/pod_legs.toml`, 2026-12-20 05:00 UTC, by hand, on commit c32fe9f's sources, with
  the lock's files copied as .ci/run does): SIGNOFF PASS; drc clean, lvs a match, area 3408.5 um^2, wiring
  512.1 fF; legs_ron_pd_0p5 244.4 / 241.0 / 248.4 ohm and legs_ron_pu_0p5 254.3 / 240.4 / 254.0 ohm at tt / slow
  / fast (each leg searched against the bench 240 ohm with no reference offset); the planted open gate stub
  (tests/faults/pod_legs_open_gate_stub.patch, regenerated for the moved lines and the new y of its stub) is
  caught by lvs.
- Not run here: the ron and slew sign-off benches and the ZQ calibration cases (`make cal-cases`), which call the
  ZQ replica, being redrawn from this leg elsewhere; the lane and the model (their figures in the README are from
  run CI b42df22, on the former legs).

All 49 cases (`make leg-range`, 2026-12-20; the pull-down's and the pull-up's crossing on the schematic and on
the drawn leg, the drawn leg's code and step; the pull-up band on the drawn leg):

| case | pd crossing, schematic / drawn | pd code, drawn | pd step, drawn (ohm) | pu crossing, schematic / drawn | pu code, drawn | pu step, drawn (ohm) | pu band, drawn |
|---|---|---|---|---|---|---|---|
| tt_1.14V_0C | 6.31 / 6.92 | 6 | 11.3 | 7.28 / 7.02 | 7 | 10.0 | 6.95..8.03 |
| tt_1.14V_27C | 6.64 / 7.29 | 7 | 9.0 | 7.24 / 8.10 | 8 | 9.0 | 7.48..8.38 |
| tt_1.14V_95C | 7.90 / 8.63 | 8 | 9.1 | 7.65 / 8.42 | 8 | 9.3 | 8.07..9.02 |
| tt_1.20V_0C | 5.05 / 5.68 | 5 | 11.7 | 6.62 / 6.37 | 6 | 11.4 | 6.05..7.06 |
| tt_1.20V_27C (tt) | 5.44 / 6.03 | 6 | 10.1 | 6.55 / 7.39 | 7 | 9.2 | 6.50..7.43 |
| tt_1.20V_95C | 6.72 / 7.39 | 7 | 8.7 | 6.94 / 7.79 | 7 | 9.7 | 7.26..8.15 |
| tt_1.26V_0C | 4.08 / 4.70 | 4 | 12.9 | 5.83 / 5.58 | 5 | 12.7 | 5.28..6.31 |
| tt_1.26V_27C | 4.48 / 5.06 | 5 | 10.8 | 5.74 / 6.59 | 6 | 10.7 | 5.74..6.65 |
| tt_1.26V_95C | 5.76 / 6.39 | 6 | 10.1 | 6.17 / 6.97 | 6 | 11.3 | 6.45..7.40 |
| ss_1.14V_0C | 9.52 / 10.27 | 10 | 7.7 | 10.80 / 11.68 | 11 | 6.8 | 10.89..11.97 |
| ss_1.14V_27C | 9.92 / 10.69 | 10 | 7.9 | 10.77 / 11.65 | 11 | 7.0 | 11.32..12.46 |
| ss_1.14V_95C (slow) | 11.46 / 12.28 | 12 | 6.6 | 12.30 / 13.13 | 13 | 5.6 | 12.40..13.45 |
| ss_1.20V_0C | 7.80 / 8.54 | 8 | 8.9 | 9.05 / 9.94 | 9 | 8.2 | 9.45..10.58 |
| ss_1.20V_27C | 8.26 / 8.98 | 8 | 9.2 | 10.20 / 9.87 | 9 | 8.4 | 9.85..11.06 |
| ss_1.20V_95C | 9.81 / 10.59 | 10 | 7.5 | 10.58 / 11.45 | 11 | 6.5 | 11.00..12.12 |
| ss_1.26V_0C | 6.49 / 7.12 | 7 | 8.3 | 8.34 / 9.34 | 9 | 7.3 | 8.48..9.47 |
| ss_1.26V_27C | 6.95 / 7.66 | 7 | 8.7 | 8.22 / 9.22 | 9 | 7.6 | 8.87..9.95 |
| ss_1.26V_95C | 8.52 / 9.27 | 9 | 7.6 | 9.85 / 10.74 | 10 | 7.0 | 9.97..11.02 |
| ff_1.14V_0C | 4.02 / 4.62 | 4 | 13.5 | 4.34 / 4.15 | 4 | 15.0 | 3.86..4.69 |
| ff_1.14V_27C | 4.37 / 4.94 | 4 | 13.9 | 4.24 / 4.06 | 4 | 15.3 | 4.01..4.88 |
| ff_1.14V_95C | 5.56 / 6.14 | 6 | 10.6 | 4.52 / 5.19 | 5 | 12.5 | 4.60..5.31 |
| ff_1.20V_0C | 3.15 / 3.72 | 3 | 14.1 | 3.60 / 3.44 | 3 | 17.2 | 3.22..4.02 |
| ff_1.20V_27C | 3.52 / 4.07 | 4 | 12.5 | 3.50 / 4.19 | 4 | 14.0 | 3.52..4.26 |
| ff_1.20V_95C | 4.70 / 5.28 | 5 | 11.4 | 3.79 / 4.49 | 4 | 14.6 | 3.96..4.71 |
| ff_1.26V_0C (fast) | 2.47 / 2.96 | 2 | 17.0 | 2.79 / 2.64 | 2 | 21.7 | 2.61..3.51 |
| ff_1.26V_27C | 2.82 / 3.36 | 3 | 13.3 | 2.69 / 3.44 | 3 | 16.2 | 2.95..3.73 |
| ff_1.26V_95C | 3.98 / 4.58 | 4 | 12.9 | 3.02 / 3.73 | 3 | 17.0 | 3.42..4.19 |
| sf_1.14V_0C | 7.44 / 8.10 | 8 | 9.4 | 5.88 / 6.58 | 6 | 10.9 | 5.87..6.67 |
| sf_1.14V_27C | 7.78 / 8.47 | 8 | 9.6 | 5.84 / 6.54 | 6 | 11.2 | 6.10..6.93 |
| sf_1.14V_95C | 9.07 / 9.79 | 9 | 8.8 | 7.02 / 6.85 | 6 | 11.6 | 6.69..7.55 |
| sf_1.20V_0C | 5.99 / 6.60 | 6 | 11.2 | 4.56 / 5.32 | 5 | 12.1 | 4.98..5.86 |
| sf_1.20V_27C | 6.40 / 6.97 | 6 | 11.5 | 5.41 / 5.25 | 5 | 12.5 | 5.23..6.15 |
| sf_1.20V_95C | 7.73 / 8.42 | 8 | 9.2 | 5.72 / 6.42 | 6 | 10.6 | 5.94..6.77 |
| sf_1.26V_0C | 4.90 / 5.49 | 5 | 11.8 | 3.96 / 4.77 | 4 | 14.1 | 4.36..5.21 |
| sf_1.26V_27C | 5.31 / 5.88 | 5 | 12.2 | 4.83 / 4.68 | 4 | 14.5 | 4.59..5.51 |
| sf_1.26V_95C | 6.65 / 7.26 | 7 | 8.9 | 5.15 / 5.92 | 5 | 12.1 | 5.39..6.13 |
| fs_1.14V_0C | 5.41 / 6.04 | 6 | 10.0 | 8.31 / 9.21 | 9 | 8.3 | 8.23..9.25 |
| fs_1.14V_27C | 5.76 / 6.41 | 6 | 10.3 | 8.25 / 9.15 | 9 | 8.5 | 8.55..9.62 |
| fs_1.14V_95C | 7.04 / 7.78 | 7 | 8.8 | 9.82 / 9.56 | 9 | 8.9 | 9.35..10.36 |
| fs_1.20V_0C | 4.35 / 4.96 | 4 | 12.9 | 7.29 / 6.95 | 6 | 12.8 | 6.91..8.14 |
| fs_1.20V_27C | 4.73 / 5.36 | 5 | 10.9 | 7.20 / 8.12 | 8 | 9.1 | 7.46..8.53 |
| fs_1.20V_95C | 6.01 / 6.68 | 6 | 10.2 | 8.82 / 8.57 | 8 | 9.6 | 8.24..9.32 |
| fs_1.26V_0C | 3.51 / 4.12 | 4 | 11.7 | 6.21 / 7.08 | 7 | 9.1 | 6.20..7.23 |
| fs_1.26V_27C | 3.89 / 4.52 | 4 | 12.1 | 6.11 / 6.98 | 6 | 11.9 | 6.52..7.63 |
| fs_1.26V_95C | 5.18 / 5.83 | 5 | 11.0 | 7.79 / 7.53 | 7 | 10.0 | 7.35..8.47 |
| ss_vdd1.14_vddq1.26_95C | 12.42 / 13.22 | 13 | 6.4 | 10.03 / 10.82 | 10 | 7.0 | 10.13..11.02 |
| ss_vdd1.26_vddq1.14_95C | 7.82 / 8.60 | 8 | 8.1 | 11.71 / 12.65 | 12 | 6.4 | 12.17..13.45 |
| ff_vdd1.14_vddq1.26_0C | 4.58 / 5.14 | 5 | 12.0 | 2.77 / 3.41 | 3 | 15.7 | 2.83..3.51 |
| ff_vdd1.26_vddq1.14_0C | 2.07 / 2.62 | 2 | 15.8 | 4.29 / 4.06 | 4 | 15.0 | 3.74..4.69 |
