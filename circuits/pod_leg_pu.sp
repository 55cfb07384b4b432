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
*        and 2.15) at this leg's largest current, 7.8 mA (fast corner, code 15, the whole VDDQ
*        across): contacts at 0.3 mA each need 26 in the head's row, about 9 um; rppd at 1.2 mA/um
*        6.5 um; Metal1 at 1 mA/um 7.8 um. 9.2 um holds all three (27 contacts, 8.1 mA).
*        Its third (substrate) terminal goes to VSS: the resistor lies over the p-substrate, which is
*        VSS (design note driver-pu-resistor-body).
*   XMM  main PMOS w=12u (6 fingers of 2u) l=0.13u, and
*   XMC0..3 w=1.76u/3.52u/7.04u/14.08u (1/2/4/8 fingers of 1.76u) l=0.13u: sized as in pod_leg_pd
*        (the PMOS has its own corner spread): the fast corner's crossing of the calibration target
*        near code 1.5, the slow corner's near code 12, so that the logic's one-sided search never
*        ends at 0 or 15 and the step at the target is as fine as 16 codes allow (about 6 ohm slow,
*        10 ohm tt, 18 ohm fast; it was 32 ohm at fast). Minimum length everywhere.
*
* Wire loads: none in this cell. The leg is drawn as part of pod_legs (the leg array's layout), whose
*   extraction carries its wires; the earlier estimate (6 fF on X, the strap from the resistor head to the
*   five drains, about 30 um of 1.5 um-wide metal) left with it, as a drawn block's estimates do. X is a
*   low-impedance node (the FETs to the rail, the resistor to DQ), and the ZQ replica's own (schematic)
*   instances of this cell are judged at DC.
*
* Simulated (schematic; ospod.char.legs.measure, gate at 0, codes at 0 (on) or VDDQ (off), DQ forced; run
* 2026-12-19 by hand at the three locked corners, `python -m ospod.ron ron --corner C`):
*   RON at 0.5 VDDQ, codes 0..15:
*     tt   359 324 297 276 260 246 235 225 217 210 204 199 194 190 186 183 ohm
*     slow 477 426 387 357 332 312 296 282 270 260 251 243 236 230 225 220 ohm
*     fast 275 250 232 218 206 197 189 183 177 173 168 165 162 159 156 154 ohm
*   The code the ZQ search ends at (against the replica pull-down at its own code), and this leg there at
*   0.2 / 0.5 / 0.8 VDDQ (limits 216-336 / 216-264 / 144-264 ohm), mismatch (RON_pu - RON_pd) / 240 at
*   0.5 VDDQ against pod_leg_pd at its code:
*     tt   code 6:  266.4 / 234.7 / 217.2 ohm (1.11 / 0.98 / 0.91 of 240); mismatch -1.3 %; steps 11.3 / 9.5
*     slow code 12: 265.0 / 236.4 / 220.9 ohm (1.10 / 0.99 / 0.92); mismatch -0.3 %; steps 6.8 / 6.0
*     fast code 1:  292.6 / 250.2 / 226.0 ohm (1.22 / 1.04 / 0.94); mismatch +1.0 %; steps 24.3 / 18.3
*   Current with the whole VDDQ across the leg (benches/ron_leg.sp): code 15 5.9 mA tt, 4.4 mA slow,
*   7.7 mA fast (0.84 mA/um of rppd width; 26 contacts at 0.3 mA: the resistor's width is set here).
*
.subckt pod_leg_pu DQ G CAL0 CAL1 CAL2 CAL3 VDDQ VSS
XR1 DQ X VSS rppd w=9.2u l=4.11u b=0
XMM X G VDDQ VDDQ sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMC0 X CAL0 VDDQ VDDQ sg13_lv_pmos w=1.76u l=0.13u ng=1 as=0.5984p ad=0.5984p ps=4.2u pd=4.2u
XMC1 X CAL1 VDDQ VDDQ sg13_lv_pmos w=3.52u l=0.13u ng=2 as=1.1968p ad=0.6688p ps=8.4u pd=4.28u
XMC2 X CAL2 VDDQ VDDQ sg13_lv_pmos w=7.04u l=0.13u ng=4 as=1.8656p ad=1.3376p ps=12.68u pd=8.56u
XMC3 X CAL3 VDDQ VDDQ sg13_lv_pmos w=14.08u l=0.13u ng=8 as=3.2032p ad=2.6752p ps=21.24u pd=17.12u
.ends pod_leg_pu
