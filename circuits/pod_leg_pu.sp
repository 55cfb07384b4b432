* pod_leg_pu -- one 240 ohm pull-up leg of the POD driver (ospod)
*
* Topology: mirror of pod_leg_pd. DQ -- rppd XR1 -- node X -- main PMOS XMM (gate G) -- VDDQ,
* with four binary-weighted calibration PMOS XMC0..XMC3 (gates CAL0..CAL3) from X to VDDQ in
* parallel with the main FET. Gates are active low. Code 0 (all CAL high) is the main FET alone,
* the highest resistance; code 15 (all CAL low) the lowest.
*
* Ports:
*   DQ    inout  pad side of the leg
*   G     in     main FET gate from the pre-driver, low = leg on (already gated with data and enable);
*                its high level must be VDDQ (pod_predrv drives it from VDDQ), or an off leg leaks
*   CAL0  in     calibration FET gate, weight 1 (smallest), low = on; CAL1 weight 2, CAL2 4, CAL3 8
*   VDDQ  supply POD supply; PMOS sources and bodies
*   VSS   supply ground; the resistor's substrate terminal (and the wire load's return)
*
* Sizes and reasons:
*   XR1  rppd w=9.2u l=4.11u: the same resistor as the pull-down leg (about 124 ohm at typical), for
*        the same reasons. Width from the kit's ratings (SG13G2 Process Specification, sections 2.8
*        and 2.15) at this leg's largest current, 7.95 mA (fast corner, code 15, the whole VDDQ
*        across; schematic): contacts at 0.3 mA each need 26.5, and the head's row has 27 (8.1 mA): the
*        contacts bind; rppd at 1.2 mA/um needs 6.6 um; Metal1 at 1 mA/um 8.0 um. 9.2 um holds all three.
*        Its third (substrate) terminal goes to VSS: the resistor lies over the p-substrate, which is
*        VSS (design note driver-pu-resistor-body).
*   XMM  main PMOS w=9.6u (6 fingers of 1.6u) l=0.13u, and
*   XMC0..3 w=2.14u/4.28u/8.56u/17.12u (1/2/4/8 fingers of the 2.14u unit) l=0.13u: sized as in
*        pod_leg_pd for the same cases (`make leg-range`, on the drawn leg), with one more spread to cover:
*        this leg's target is the pull-down replica at the code its own search found, which lies anywhere
*        in the pull-down's step above 232 ohm (up to 17 ohm at the fast end), so the pull-up's crossing
*        moves by up to a code with the pull-down's landing. The unit spreads the PMOS's corners (the gate
*        swings 0..VDDQ, so the split cases follow VDDQ) together with that band over 10.8 codes: for any
*        pull-down landing inside its step the drawn leg's crossing stays inside 2.61..13.45, and in the
*        cases as they land inside 2.64..13.13. A 2.0u unit (main 6 x 1.82u, with a 0.795u pull-down unit)
*        gave 2.15 at the fast corner, where the pull-down lands at the top of its step (the same sweep on
*        that drawing, run by hand on 2026-12-20). Steps at the target,
*        drawn leg, 0.5 VDDQ: 5.6 ohm slow, 9.2 tt, 21.7 fast (they were 4.9 / 7.9 / 14.7 with the 12u main
*        FET and the 1.76u unit, whose crossings ran from 2.3 to 14.5: code 14 at ss 95 degC, VDD = VDDQ
*        1.14 V). The fast step grows more than the unit because the main FET is a smaller share of the
*        conductance at the fast end (4.5 of 7.1 units against 6.8 of 9.1). Contacts: four to a 1.6u
*        column, six to a 2.14u one, at most 0.15 mA each at the rule's largest current. Minimum length
*        everywhere; FET width in all 41.7 um (38.4 before).
*
* Wire loads: none in this cell. The leg is drawn as part of pod_legs (the leg array's layout), whose
*   extraction carries its wires; the earlier estimate (6 fF on X, the strap from the resistor head to the
*   five drains, about 30 um of 1.5 um-wide metal) left with it, as a drawn block's estimates do. X is a
*   low-impedance node (the FETs to the rail, the resistor to DQ).
*
* Simulated (`make leg-range`, run by hand on 2026-12-20 on these sources: one leg of pod_legs, DQ forced,
* gate at 0, codes at 0 (on) or VDDQ (off), the ideal search, target 0.96657 x the pull-down at its code):
*   RON at 0.5 VDDQ, codes 0..15, schematic:
*     tt   427 364 321 290 267 250 235 224 215 207 200 194 189 185 181 178 ohm
*     slow 574 483 422 377 344 318 297 280 266 255 245 237 229 223 218 213 ohm
*     fast 321 278 248 227 211 199 190 182 176 170 166 162 158 155 153 150 ohm
*   and the drawn leg (leg 6 of the extracted array):
*     tt   435 371 327 295 272 254 240 228 219 211 204 198 193 189 185 181 ohm
*     slow 582 490 428 382 349 322 301 284 271 259 249 240 233 227 221 216 ohm
*     fast 329 284 254 232 217 204 194 186 180 174 170 166 162 159 156 154 ohm
*   The crossing, the code the search ends at (against the pull-down at its code), the step there, this leg
*   at that code at 0.2 / 0.5 / 0.8 VDDQ (limits 216-336 / 216-264 / 144-264 ohm), and the mismatch
*   (RON_pu - RON_pd) / 240 at 0.5 VDDQ against pod_leg_pd at its code:
*     tt   drawn 7.39, code 7:  255.2 / 228.1 / 213.3 ohm, step 9.2, -1.7 %; schematic 6.55, code 6: 267.4 / 235.4 / 217.7, -0.7 %
*     slow drawn 13.13, code 13: 249.2 / 226.7 / 214.6 ohm, step 5.6, -3.0 %; schematic 12.30, code 12: 254.6 / 229.4 / 215.7, -2.5 %
*     fast drawn 2.64, code 2:  296.3 / 254.0 / 230.1 ohm, step 21.7, +2.3 %; schematic 2.79, code 2: 289.9 / 248.2 / 224.4, +3.6 %
*   Over all 49 cases the drawn leg's crossing runs from 2.64 (ff 1.26 V 0 degC) to 13.13 (ss 1.14 V 95
*   degC), the schematic's from 2.69 (ff 1.26 V 27 degC) to 12.30 (ss 1.14 V 95 degC); every RON inside its row.
*   Current with the whole VDDQ across the leg at code 15, schematic: 6.16 mA tt, 4.60 mA slow, 7.95 mA fast
*   (0.86 mA/um of rppd width; 26.5 contacts' worth at 0.3 mA: the resistor's width is set here); drawn:
*   6.04 / 4.53 / 7.77 mA.
*
.subckt pod_leg_pu DQ G CAL0 CAL1 CAL2 CAL3 VDDQ VSS
XR1 DQ X VSS rppd w=9.2u l=4.11u b=0
XMM X G VDDQ VDDQ sg13_lv_pmos w=9.6u l=0.13u ng=6 as=2.304p ad=1.824p ps=15.68u pd=11.88u
XMC0 X CAL0 VDDQ VDDQ sg13_lv_pmos w=2.14u l=0.13u ng=1 as=0.7276p ad=0.7276p ps=4.96u pd=4.96u
XMC1 X CAL1 VDDQ VDDQ sg13_lv_pmos w=4.28u l=0.13u ng=2 as=1.4552p ad=0.8132p ps=9.92u pd=5.04u
XMC2 X CAL2 VDDQ VDDQ sg13_lv_pmos w=8.56u l=0.13u ng=4 as=2.2684p ad=1.6264p ps=14.96u pd=10.08u
XMC3 X CAL3 VDDQ VDDQ sg13_lv_pmos w=17.12u l=0.13u ng=8 as=3.8948p ad=3.2528p ps=25.04u pd=20.16u
.ends pod_leg_pu
