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
*   XR1  rppd w=18u l=8.3u: 0.46 square, about 124 ohm at typical (heads included), so that the
*        resistor carries about half of the 240 ohm. That keeps the leg linear (0.2/0.5/0.8 VDDQ
*        ratios 0.89/1.03/1.30 at typical) while leaving the FET share large enough to be calibrated
*        over the resistor's own +/-10 % spread. Width: the design bound of 0.3 mA per um of rppd
*        width (the project's bound; no figure for rppd current density was found in the kit's text
*        files on this machine) at about 5.4 mA, above the largest leg current found (see below).
*   XMM  main NMOS w=1.8u (2 fingers of 0.9u) l=0.13u: small, so that code 0 lies far above 240 ohm
*        at the fast corner and the typical code falls near the middle of 0..15.
*   XMC0..3 w=1u/2u/4u/8u (1/2/4/8 fingers of 1.0u) l=0.13u: unit finger 1.0u for ratio matching;
*        the unit sets the step (7-9 % of 240 ohm at typical, up to 12 % at the fast corner) and all four on
*        reach about 214 ohm at the slow corner, leaving room for the extracted wire resistance.
*   Minimum length everywhere: smallest gate and drain capacitance for a given conductance.
*
* Estimated wire loads:
*   Cw_X: 6 fF, the strap from the resistor head to the five drains (about 20 um of 1.5 um-wide metal).
*
* Simulated (schematic; benches/ron_leg.sp, gate and codes at VDD, DQ forced):
*   tt (27 degC, 1.2 V): RON at 0.5 VDDQ from code 0 to 15: 990 648 488 397 338 298 269 247 230
*     217 207 198 191 185 180 176 ohm. Typical fixed code PDCAL = 7: 212.6 / 246.9 / 313.1 ohm at
*     0.2 / 0.5 / 0.8 VDDQ (0.89 / 1.03 / 1.30 of 240; limits 0.6-1.1, 0.9-1.1, 0.9-1.4).
*   slow (ss, 1.14 V, 95 degC, rppd wcs): code 0 1422 ohm, code 15 214 ohm; closest code 12:
*     210.9 / 238.3 / 297.0 ohm (0.88 / 0.99 / 1.24).
*   fast (ff, 1.26 V, 0 degC, rppd bcs): code 0 759 ohm, code 15 154 ohm; closest code 5:
*     211.5 / 243.9 / 302.5 ohm (0.88 / 1.02 / 1.26).
*   So the codes used run from 5 (fast) through 7 (tt) to 12 (slow), with three codes spare at the
*   slow end for the extracted wire resistance. Steps at 0.5 VDDQ to the codes below / above the used
*   one: 22 / 17 ohm tt, 12 / 9 ohm slow, 29 / 21 ohm fast (12 % / 9 % of 240 ohm: the coarsest).
*   rppd current with the whole VDDQ across the leg at the fixed code: 3.3 mA tt, 3.3 mA slow,
*   3.6 mA fast, i.e. at most 0.20 mA/um, inside the 0.3 mA/um bound. At code 15 (not a calibrated
*   state) it reaches 5.6 mA tt and 7.3 mA fast (0.31 and 0.40 mA/um): over the bound; see the
*   design note driver-rppd-density.
*
.subckt pod_leg_pd DQ G CAL0 CAL1 CAL2 CAL3 VSS
XR1 DQ X VSS rppd w=18u l=8.3u b=0
XMM X G VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u
XMC0 X CAL0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC1 X CAL1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMC2 X CAL2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMC3 X CAL3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
* estimated wire load (see header)
Cw_X X VSS 6f
.ends pod_leg_pd
