* pod_legs -- the POD driver's leg array: seven pull-up and seven pull-down 240 ohm legs on one DQ (ospod)
*
* Topology: seven pod_leg_pu (XLU0..6) and seven pod_leg_pd (XLD0..6), all on DQ, exactly as the legs of
* pod_driver (circuits/pod_driver.sp). This is the drawn block (layout/pod_legs.py); the pre-driver stays
* apart. The legs are subcircuits of their own files (pod_leg_pu.sp, pod_leg_pd.sp), which the deck includes.
* No wire loads: a drawn block loses its estimates, and the extraction of the layout carries its wires.
*
* Ports, in order (the gates in the order of pod_predrv's outputs):
*   DQ                  inout   the legs' common pad side: the strap's pad end
*   PU<k>G              in      pull-up leg k's main FET gate, low = on (from pod_predrv, on VDDQ), k = 0..6
*   PU<k>C0..PU<k>C3    in      pull-up leg k's calibration FET gates, weights 1, 2, 4, 8, low = on
*   PD<k>G              in      pull-down leg k's main FET gate, high = on
*   PD<k>C0..PD<k>C3    in      pull-down leg k's calibration FET gates, high = on
*   VDDQ                supply  pull-up sources and NWell
*   VSS                 supply  pull-down sources, the p-substrate under the resistors and NMOS
*
* What the layout carries (layout/pod_legs.py, its header has the figures and their sources):
*   The DQ strap: TopMetal1, 5.0 um wide, along the middle between the two rows of legs; the pad end is its
*   middle, a TopMetal2 landing on 2 x 4 TopVia2, labelled DQ. The legs of a side sit on a comb of pitch
*   17 um symmetric about the pad end, leg 0 at the middle, legs 1 and 2 one pitch to either side, 3 and 4
*   two, 5 and 6 three; each leg's strap resistance to the pad end is at most about 0.18 ohm (0.21 at the
*   highest sheet resistance), under 0.1 % of a leg. Strap, VDDQ and VSS (TopMetal1 5.0 um) are each rated
*   75 mA against 56 mA (seven legs at about 8 mA). The gates are Metal2 stubs at the block's outer edges.
*
* Measured (layout; `signoff run signoff/pod_legs.toml --only drc`, then `--only lvs` and `--only pex`, run
* 2026-12-19 by hand on build/gds/pod_legs.gds from layout/pod_legs.py):
*   drc: no violation of the kit's KLayout deck (main and extra rules; density and antennas not run).
*   lvs: 84 devices and 73 ports match (14 rppd, 70 FETs; the fingers merged by gate).
*   Area 3374.6 um^2 (121.04 x 27.88 um). Wiring 500.2 fF in all ("rc": 2850 resistors), of which, summed
*   by hand from that run's netlist: DQ 54.4 fF (the estimate on pod_driver's DQ was 40 fF); each X node
*   18.0 fF in a pull-down leg and 28.0 fF in a pull-up leg (the legs' former estimates were 5 and 6 fF);
*   a gate 1.1 to 1.7 fF. Wire resistance from the DQ label to each resistor's DQ head 1.873 ohm (leg 0)
*   to 2.051 ohm (legs 5 and 6).
* After the legs' FETs were resized for the code range (`signoff run signoff/pod_legs.toml`, 2026-12-20, by
* hand: SIGNOFF PASS): drc clean, lvs a match, area 3408.5 um^2 (121.04 x 28.16 um: the pull-up unit finger,
* 2.14 um, is the tallest now), wiring 512.1 fF in all (2926 resistors); the per-net figures above were not
* summed again (the strap and the resistor heads were not moved). The rows, each leg searched against the
* bench 240 ohm: pull-down 244.4 / 241.0 / 248.4 ohm and pull-up 254.3 / 240.4 / 254.0 ohm at tt / slow /
* fast (the leg farthest from 240 ohm); the seven legs of a side within 0.38 ohm of each other at one code.
* After the layout repairs (design note "pod_legs: the leg array's layout repairs": the NMOS fingers drawn apart,
* double guard rings, dummy resistors XRD0..3; `signoff run signoff/pod_legs.toml`, 2026-12-21, by hand): drc
* clean, lvs 88 devices and 73 ports, area 4921.3 um^2 (145.6 x 33.8 um), wiring 650.8 fF (2888 resistors), DQ's
* 55.8 fF; the extraction holds 249 devices (231 MOS, 18 rppd; 294 before). Rows: pull-down 244.2 / 248.4 / 248.9
* ohm and pull-up 254.2 / 240.4 / 254.0 ohm at tt / slow / fast.
*
.subckt pod_legs DQ
+ PU0G PU0C0 PU0C1 PU0C2 PU0C3 PU1G PU1C0 PU1C1 PU1C2 PU1C3
+ PU2G PU2C0 PU2C1 PU2C2 PU2C3 PU3G PU3C0 PU3C1 PU3C2 PU3C3
+ PU4G PU4C0 PU4C1 PU4C2 PU4C3 PU5G PU5C0 PU5C1 PU5C2 PU5C3
+ PU6G PU6C0 PU6C1 PU6C2 PU6C3 PD0G PD0C0 PD0C1 PD0C2 PD0C3
+ PD1G PD1C0 PD1C1 PD1C2 PD1C3 PD2G PD2C0 PD2C1 PD2C2 PD2C3
+ PD3G PD3C0 PD3C1 PD3C2 PD3C3 PD4G PD4C0 PD4C1 PD4C2 PD4C3
+ PD5G PD5C0 PD5C1 PD5C2 PD5C3 PD6G PD6C0 PD6C1 PD6C2 PD6C3
+ VDDQ VSS
XLU0 DQ PU0G PU0C0 PU0C1 PU0C2 PU0C3 VDDQ VSS pod_leg_pu
XLU1 DQ PU1G PU1C0 PU1C1 PU1C2 PU1C3 VDDQ VSS pod_leg_pu
XLU2 DQ PU2G PU2C0 PU2C1 PU2C2 PU2C3 VDDQ VSS pod_leg_pu
XLU3 DQ PU3G PU3C0 PU3C1 PU3C2 PU3C3 VDDQ VSS pod_leg_pu
XLU4 DQ PU4G PU4C0 PU4C1 PU4C2 PU4C3 VDDQ VSS pod_leg_pu
XLU5 DQ PU5G PU5C0 PU5C1 PU5C2 PU5C3 VDDQ VSS pod_leg_pu
XLU6 DQ PU6G PU6C0 PU6C1 PU6C2 PU6C3 VDDQ VSS pod_leg_pu
XLD0 DQ PD0G PD0C0 PD0C1 PD0C2 PD0C3 VSS pod_leg_pd
XLD1 DQ PD1G PD1C0 PD1C1 PD1C2 PD1C3 VSS pod_leg_pd
XLD2 DQ PD2G PD2C0 PD2C1 PD2C2 PD2C3 VSS pod_leg_pd
XLD3 DQ PD3G PD3C0 PD3C1 PD3C2 PD3C3 VSS pod_leg_pd
XLD4 DQ PD4G PD4C0 PD4C1 PD4C2 PD4C3 VSS pod_leg_pd
XLD5 DQ PD5G PD5C0 PD5C1 PD5C2 PD5C3 VSS pod_leg_pd
XLD6 DQ PD6G PD6C0 PD6C1 PD6C2 PD6C3 VSS pod_leg_pd
* The dummy resistors at both ends of each resistor row (the legs' rppd, every terminal on VSS).
XRD0 VSS VSS VSS rppd w=9.2u l=4.11u b=0
XRD1 VSS VSS VSS rppd w=9.2u l=4.11u b=0
XRD2 VSS VSS VSS rppd w=9.2u l=4.11u b=0
XRD3 VSS VSS VSS rppd w=9.2u l=4.11u b=0
.ends pod_legs
