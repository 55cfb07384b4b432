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
*        VDDQ across it at the fast corner with every calibration FET on (code 15): 7.1 mA here,
*        7.8 mA in the pull-up leg, which has the same resistor. Rppd 1.2 mA per um of width: 6.5 um;
*        contacts 0.3 mA each: 26 contacts in the head's row at a 0.34 um pitch (Cnt.a 0.16 + Cnt.b
*        0.18), about 9 um; Metal1 1 mA per um on the head: 7.8 um. 9.2 um holds all three (27
*        contacts, 8.1 mA). The length follows the width, to keep about 124 ohm. The former 18 um
*        was sized from the project's own 0.3 mA/um bound (design note driver-rppd-density).
*   XMM  main NMOS w=5.8u (4 fingers of 1.45u) l=0.13u, and
*   XMC0..3 w=0.68u/1.36u/2.72u/5.44u (1/2/4/8 fingers of 0.68u) l=0.13u: sized together so that the
*        code the logic's one-sided search finds lies inside 1..14 at every corner with the finest
*        step the 16 codes allow. The search keeps a bit while the replica is above its target, so it
*        ends at the last code above the target and the error is up to one step: the step at the
*        target resistance is Rfet^2 x (unit conductance), and the code span between the fast and the
*        slow corner (FET conductance about 1.8x apart, resistor +/-10 %) fixes the unit. The main FET
*        carries most of the conductance (fast corner crossing near code 1.5), the units spread the
*        rest over about 10.5 codes to the slow corner's crossing near code 12: step about 6 ohm
*        slow, 10 ohm tt, 15 ohm fast (it was 29 ohm at fast, with the crossing at code 5). The
*        ZQ comparator's reference sits a fraction of a step below VDDQ/2 (zq_replica) so the
*        found code lands near 240 ohm. Unit finger 0.68u for ratio matching. Minimum length
*        everywhere: smallest gate and drain capacitance for a given conductance. The FET width
*        in all, 16.0 um, is about that of the first cut (16.8 um).
*
* Wire loads: none in this cell. The leg is drawn as part of pod_legs (the leg array's layout), whose
*   extraction carries its wires; the earlier estimate (5 fF on X, the strap from the resistor head to the
*   five drains, about 20 um of 1.5 um-wide metal) left with it, as a drawn block's estimates do. X is a
*   low-impedance node (the FETs to the rail, the resistor to DQ), and the ZQ replica's own (schematic)
*   instances of this cell are judged at DC.
*
* Simulated (schematic; ospod.char.legs.measure, gate and codes at VDD, DQ forced; run 2026-12-19 by hand
* at the three locked corners, `python -m ospod.ron ron --corner C` with the codes from the logic's search):
*   RON at 0.5 VDDQ, codes 0..15:
*     tt   327 301 281 264 250 238 228 219 212 206 200 195 191 187 183 180 ohm
*     slow 448 409 378 352 331 312 297 283 271 261 252 244 237 231 225 220 ohm
*     fast 267 248 232 220 210 201 193 187 182 177 173 169 166 163 160 158 ohm
*   The code the ZQ search ends at on zq_replica (target about 234 ohm, zq_replica's header), and this
*   leg there at 0.2 / 0.5 / 0.8 VDDQ (limits 144-264 / 216-264 / 216-336 ohm):
*     tt   code 5:  207.3 / 237.9 / 298.4 ohm (0.86 / 0.99 / 1.24 of 240); steps 11.8 below, 10.0 above
*     slow code 12: 209.8 / 237.1 / 295.5 ohm (0.87 / 0.99 / 1.23); steps 7.0 / 6.3
*     fast code 1:  214.5 / 247.8 / 308.3 ohm (0.89 / 1.03 / 1.28); steps 19.1 / 15.3
*   Room left for extracted wire resistance: at slow code 15 is 220 ohm, 14 ohm under the target; at
*   fast code 0 is 267 ohm (the search never ends at 0 or 15 at these corners).
*   Current with the whole VDDQ across the leg (benches/ron_leg.sp): code 15 5.4 mA tt, 3.7 mA slow,
*   7.0 mA fast (0.76 mA/um of rppd width; 24 contacts' worth at 0.3 mA).
*
.subckt pod_leg_pd DQ G CAL0 CAL1 CAL2 CAL3 VSS
XR1 DQ X VSS rppd w=9.2u l=4.11u b=0
XMM X G VSS VSS sg13_lv_nmos w=5.8u l=0.13u ng=4 as=1.537p ad=1.102p ps=10.82u pd=7.32u
XMC0 X CAL0 VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XMC1 X CAL1 VSS VSS sg13_lv_nmos w=1.36u l=0.13u ng=2 as=0.4624p ad=0.2584p ps=4.08u pd=2.12u
XMC2 X CAL2 VSS VSS sg13_lv_nmos w=2.72u l=0.13u ng=4 as=0.7208p ad=0.5168p ps=6.2u pd=4.24u
XMC3 X CAL3 VSS VSS sg13_lv_nmos w=5.44u l=0.13u ng=8 as=1.2376p ad=1.0336p ps=10.44u pd=8.48u
.ends pod_leg_pd
