* pod_leg_pu -- one 240 ohm pull-up leg of the POD driver (ospod)
*
* Topology: mirror of pod_leg_pd. DQ -- rppd XR1 -- node X -- main PMOS XMM (gate G) -- VDDQ,
* with four binary-weighted calibration PMOS XMC0..XMC3 (gates CAL0..CAL3) from X to VDDQ in
* parallel with the main FET. Gates are active low. Code 0 (all CAL high) is the main FET alone,
* the highest resistance; code 15 (all CAL low) the lowest.
*
* Ports:
*   DQ    inout  pad side of the leg
*   G     in     main FET gate from the pre-driver, low = leg on (already gated with data and enable)
*   CAL0  in     calibration FET gate, weight 1 (smallest), low = on; CAL1 weight 2, CAL2 4, CAL3 8
*   VDDQ  supply POD supply; PMOS sources and bodies
*   VSS   supply ground; the resistor's substrate terminal (and the wire load's return)
*
* Sizes and reasons:
*   XR1  rppd w=18u l=8.3u: the same resistor as the pull-down leg (about 124 ohm at typical), for
*        the same reasons (linearity, calibration range, 0.3 mA/um design bound at about 5.4 mA).
*        Its third (substrate) terminal goes to VSS: the resistor lies over the p-substrate, which is
*        VSS (design note driver-pu-resistor-body; the leg had no VSS port before and tied it to VDDQ).
*   XMM  main PMOS w=4.5u (2 fingers of 2.25u) l=0.13u: about 2.5 times the NMOS width, for the PMOS's
*        lower mobility; small, so that code 0 is far above 240 ohm at the fast corner and the
*        typical code falls near the middle of 0..15.
*   XMC0..3 w=2.5u/5u/10u/20u (1/2/4/8 fingers of 2.5u) l=0.13u: unit finger 2.5u; step 6-8 % of
*        240 ohm at typical, up to 13 % at the fast corner; all four on reach about 213 ohm at the slow corner.
*   Minimum length everywhere: smallest gate and drain capacitance for a given conductance.
*
* Estimated wire loads:
*   Cw_X: 6 fF, the strap from the resistor head to the five drains (about 30 um of 1.5 um-wide metal),
*   returned to VSS like every wire load (it went to VDDQ while the leg had no VSS port).
*
* Simulated (schematic; benches/ron_leg.sp, gate and codes at VDD/0, DQ forced):
*   tt (27 degC, 1.2 V): RON at 0.5 VDDQ from code 0 to 15: 840 564 435 361 313 281 257 239 225
*     214 205 198 192 186 182 178 ohm. Typical fixed code PUCAL = 7: 272.6 / 239.1 / 220.6 ohm at
*     0.2 / 0.5 / 0.8 VDDQ (1.14 / 1.00 / 0.92 of 240; limits 0.9-1.4, 0.9-1.1, 0.6-1.1).
*     Mismatch (RON_pu - RON_pd)/240 at 0.5 VDDQ with the pull-down at code 7: -3.2 %.
*   slow (ss, 1.14 V, 95 degC, rppd wcs): code 0 1162 ohm, code 15 213 ohm; closest code 11:
*     273.6 / 242.4 / 225.6 ohm (1.14 / 1.01 / 0.94); mismatch against pull-down code 12: +1.7 %.
*   fast (ff, 1.26 V, 0 degC, rppd bcs): code 0 612 ohm, code 15 150 ohm; closest code 4:
*     281.7 / 242.5 / 220.2 ohm (1.17 / 1.01 / 0.92); mismatch against pull-down code 5: -0.5 %.
*   Steps at 0.5 VDDQ to the codes below / above the used one: 18 / 14 ohm tt, 11 / 9 ohm slow,
*   32 / 22 ohm fast (13 % / 9 % of 240 ohm: the coarsest).
*   rppd current with the whole VDDQ across the leg at the fixed code: 4.0 mA tt, 3.8 mA slow,
*   4.0 mA fast (at most 0.22 mA/um, inside the 0.3 mA/um bound); at code 15, 6.2 mA tt and 8.0 mA
*   fast (0.34 / 0.44 mA/um): over the bound, see the design note driver-rppd-density.
*
.subckt pod_leg_pu DQ G CAL0 CAL1 CAL2 CAL3 VDDQ VSS
XR1 DQ X VSS rppd w=18u l=8.3u b=0
XMM X G VDDQ VDDQ sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XMC0 X CAL0 VDDQ VDDQ sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMC1 X CAL1 VDDQ VDDQ sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMC2 X CAL2 VDDQ VDDQ sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMC3 X CAL3 VDDQ VDDQ sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
* estimated wire load (see header)
Cw_X X VSS 6f
.ends pod_leg_pu
