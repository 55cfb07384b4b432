* pod_leg_pd -- one 240 ohm pull-down leg of the POD driver (ospod)
*
* Topology: DQ -- rppd XR1 -- node X -- main NMOS XMM (gate G) -- VSS, with four
* binary-weighted calibration NMOS XMC0..XMC3 (gates CAL0..CAL3) from X to VSS in
* parallel with the main FET. Code 0 (all CAL low) is the main FET alone, the highest
* resistance; code 15 is all four calibration FETs on, the lowest.
*
* Ports:
*   DQ    inout  pad side of the leg
*   G     in     main FET gate from the pre-driver, high = leg on (already gated with data and enable)
*   CAL0  in     calibration FET gate, weight 1 (smallest), high = on; CAL1 weight 2, CAL2 4, CAL3 8
*   VSS   supply ground; NMOS bodies and the resistor's substrate terminal
*
* Sizes and reasons:
*   XR1  rppd w=9.2u l=4.11u: 0.45 square, about 124 ohm at typical (heads included), so that the
*        resistor carries about half of the 240 ohm: the leg stays linear (0.2/0.5/0.8 VDDQ ratios
*        about 0.87/1.00/1.25) and the FET share is large enough to be calibrated over the
*        resistor's own +/-10 % spread. Width from the kit's current ratings (SG13G2 Process
*        Specification, sections 2.8 and 2.15) at the largest current a leg can carry, the whole
*        VDDQ across it at the fast corner with every calibration FET on (code 15): 7.37 mA here,
*        7.95 mA in the pull-up leg, which has the same resistor. Rppd 1.2 mA per um of width: 6.6 um;
*        contacts 0.3 mA each: 26.5 contacts' worth, 27 in the head's row at a 0.34 um pitch (Cnt.a 0.16 +
*        Cnt.b 0.18), about 9 um; Metal1 1 mA per um on the head: 8.0 um. 9.2 um holds all three (27
*        contacts, 8.1 mA: the contacts bind, at 7.95 of 8.1 mA in the pull-up leg). The length follows
*        the width, to keep about 124 ohm. The former 18 um was sized from the project's own 0.3 mA/um
*        bound (design note driver-rppd-density).
*   XMM  main NMOS w=5.2u (4 fingers of 1.30u) l=0.13u, and
*   XMC0..3 w=0.8u/1.5u/3.0u/6.0u (one 0.8u finger; 1/2/4 fingers of 1.5u) l=0.13u: sized together so that the
*        code the ZQ search ends at lies inside 2..13, and its crossing of the target inside 2.5..13.5,
*        in every case of `make leg-range` (the 45 calibration cases, process tt ss ff sf fs x VDD = VDDQ
*        1.14/1.2/1.26 V x 0/27/95 degC, and VDD 1.14 / VDDQ 1.26 and 1.26 / 1.14 at the slow and the fast
*        end), on the drawn leg, which a replica leg equals; with the finest step that span allows. The
*        search keeps a bit while the replica is above its target, so it ends at the last code above the
*        target and the error is up to one step; the step at the target is about Rfet^2 x (unit
*        conductance), the same at any code. The FET conductance that the target needs spreads about
*        2.15 times between the strongest case (ff, 0 degC, bcs, VDD 1.26 / VDDQ 1.14: the gate at 1.26 V
*        and the least voltage across) and the weakest (ss, 95 degC, wcs, VDD 1.14 / VDDQ 1.26), the
*        resistor's corners included; in units of the calibration finger that is 9.2 to 19.8, so the unit
*        spreads it over 10.6 codes and the main FET (6.6 units) puts the strongest case at 2.6: a 0.8u
*        unit fits the drawn leg's crossings inside 2.5..13.5 with room at both ends (2.62 and 13.22), a
*        smaller one widens the span (the drawn leg's wiring adds 5 to 11 ohm, which moves a crossing up
*        by about 0.5 code at the fast end and 0.8 at the slow; widths on a 10 nm grid). Steps
*        at the target, drawn leg, 0.5 VDDQ: 6.6 ohm slow, 10.1 tt, 17.0 fast (they were 5.7 / 8.9 / 13.2
*        with the 5.8u main FET and the 0.68u unit, whose crossings ran from 2.2 to 14.8: the search ended
*        at code 14 at ss, VDD 1.14 / VDDQ 1.26, 95 degC). The finger widths follow the PCell's contacts, one
*        column of 0.16 um contacts at a 0.34 um pitch along a finger: a 1.32u finger has four (1.30u three), a
*        1.5u four, a 0.8u two. The fingers are drawn apart (layout/pod_legs.py: each finger its own source and
*        drain column), so that a column carries one finger's current; at the rule's condition (fast, the
*        whole VDDQ across the leg, each FET at the code where its current is largest) a contact carries at
*        most 0.24 mA in XMM and 0.21 mA in XMC0..3 (0.3 mA rated). XMM was 4 x 1.32u (four contacts a
*        column, which two fingers shared): the split fingers' extra contacts took 1 to 3 ohm out of the
*        drawn leg, and 4 x 1.30u puts its crossings back within 0.2 code of the former drawing's (design
*        note "pod_legs: the leg array's layout repairs"). The calibration weights 2, 4 and 8 were
*        2, 4 and 8 fingers of 0.8u, whose inner columns (shared by two fingers, two contacts) carried 0.34 mA
*        a contact at code 15 and up to 0.42 mA at their own worst codes; now 1, 2 and 4 fingers of 1.5u. A
*        1.5u finger conducts as two 0.8u fingers at tt (the narrow-width effect: one 1.6u finger conducts 7 %
*        more than two 0.8u fingers at tt, 6 % at fast, 8 % at slow; 1.5u gives 0.999 / 0.987 / 1.005 of
*        them at tt / fast / slow, Vgs = VDD, Vds 0.1 to 0.5 V, a scratch deck on the kit's models,
*        2026-12-21), so the steps stay and the remaining error moves the crossings away from the range's ends
*        (weaker units at fast, where the crossing is lowest, stronger at slow, where it is highest). The
*        weight-1 finger stays 0.8u (at tt a 1.5u finger conducts 2.00 times it). Minimum length everywhere:
*        smallest gate and drain capacitance for a given conductance. as/ad/ps/pd: 0.34u of diffusion a
*        side a finger (each finger its own source and drain).
*        FET width in all 16.5 um (17.28 before the split fingers).
*
* Wire loads: none in this cell. The leg is drawn as part of pod_legs (the leg array's layout), whose
*   extraction carries its wires; the earlier estimate (5 fF on X, the strap from the resistor head to the
*   five drains, about 20 um of 1.5 um-wide metal) left with it, as a drawn block's estimates do. X is a
*   low-impedance node (the FETs to the rail, the resistor to DQ).
*
* Simulated (`make leg-range`, run by hand on 2026-12-20 on the sources before the layout repairs, main 4 x 1.32u
* and calibration 1/2/4/8 fingers of 0.8u with shared columns: one leg of pod_legs, DQ forced, gate and codes at
* VDD, the ideal search with the reference 0.0085 VDDQ below VDDQ/2, target 232.0 ohm):
*   RON at 0.5 VDDQ, codes 0..15, schematic:
*     tt   356 319 291 269 251 237 225 216 208 201 195 190 185 181 178 175 ohm
*     slow 491 436 394 360 333 311 293 277 264 253 244 235 228 222 216 211 ohm
*     fast 288 260 240 223 211 200 192 185 179 173 169 165 162 159 156 154 ohm
*   and the drawn leg (leg 6 of the extracted array):
*     tt   367 329 299 277 259 244 232 222 214 207 201 195 191 187 183 180 ohm
*     slow 502 445 402 368 341 318 299 283 271 259 250 241 234 227 222 216 ohm
*     fast 299 270 248 231 219 208 199 191 185 180 175 171 167 164 161 159 ohm
*   The crossing of the target, the code the search ends at, the step there, and this leg at that code at
*   0.2 / 0.5 / 0.8 VDDQ (limits 144-264 / 216-264 / 216-336 ohm):
*     tt   drawn 6.03, code 6:  206.6 / 232.3 / 285.5 ohm, step 10.1; schematic 5.44, code 5: 206.8 / 237.0 / 297.0
*     slow drawn 12.28, code 12: 210.3 / 233.8 / 286.2 ohm, step 6.6; schematic 11.46, code 11: 208.8 / 235.3 / 292.4
*     fast drawn 2.96, code 2:  217.9 / 248.4 / 305.7 ohm, step 17.0; schematic 2.47, code 2: 209.2 / 239.6 / 295.7
*   Over all 49 cases the drawn leg's crossing runs from 2.62 (ff, 0 degC, VDD 1.26 / VDDQ 1.14) to 13.22
*   (ss, 95 degC, VDD 1.14 / VDDQ 1.26), the schematic's from 2.07 to 12.42 (the same cases; codes 2 to 12),
*   every RON inside its row (design note "driver: the legs' code range over supply, temperature and process").
*   Current with the whole VDDQ across the leg at code 15, schematic: 5.73 mA tt, 3.98 mA slow, 7.37 mA fast
*   (0.80 mA/um of rppd width; 24.6 contacts' worth at 0.3 mA); drawn: 5.57 / 3.90 / 7.13 mA.
* On these sources and the repaired drawing (`make leg-range`'s commands by hand, 2026-12-21, the Makefile's taps
* 0.002 / 0.0085 VDDQ, target 238.1 ohm): the drawn leg's crossings 2.25 to 12.19 (the former drawing at the same
* taps 2.23 to 12.36; at the 0.0085 tap above, 2.64 to 13.04 against 2.62 to 13.22), codes 2 to 12; schematic
* 1.86 to 11.66. Current at code 15, whole VDDQ across, schematic fast: 7.32 mA (design note "pod_legs: the leg
* array's layout repairs").
*
.subckt pod_leg_pd DQ G CAL0 CAL1 CAL2 CAL3 VSS
XR1 DQ X VSS rppd w=9.2u l=4.11u b=0
XMM X G VSS VSS sg13_lv_nmos w=5.2u l=0.13u ng=4 as=1.768p ad=1.768p ps=13.12u pd=13.12u
XMC0 X CAL0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMC1 X CAL1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMC2 X CAL2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
XMC3 X CAL3 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=2.04p ad=2.04p ps=14.72u pd=14.72u
.ends pod_leg_pd
