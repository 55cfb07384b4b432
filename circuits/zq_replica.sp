* zq_replica -- ZQ calibration front end: replica legs, VDDQ/2 reference and a clocked comparator (ospod)
*
* Topology:
*   ZQ pin -- pad_esd XPAD (PAD = ZQ, CORE = Z) -- node Z -- replica pull-down leg XPDZ (pod_leg_pd,
*     code PDCAL) to VSS. On the board a precision 240 ohm goes from ZQ to VDDQ (a bench element).
*   Node M: replica pull-up leg XPU (pod_leg_pu, code PUCAL) from VDDQ, and a second replica
*     pull-down leg XPDR (pod_leg_pd, the same code PDCAL) to VSS. XPDR is the "calibrated pull-down
*     replica" that the pull-up is matched against: it is a copy of XPDZ with the same code, because
*     the bench 240 ohm can't be switched off the pin without a switch in series with the leg whose
*     resistance is being measured (a pass gate small enough to fit adds tens of ohms at mid-rail).
*   Reference: an rppd ladder VDDQ -- XRA1 -- VH -- XRB -- VL -- XRA2 -- VSS, VH and VL a little
*     above and below VDDQ/2 (decoupled by cap_cmim XCH, XCL).
*   Comparator: the slicer cell (StrongARM and SR latch) XCMP, clocked on CLK by the logic; CMP = its Q.
*   Input swap with PHASE (transmission gates): PHASE 0: INP = Z, INN = VL; PHASE 1: INP = VH, INN = M.
*     PHASE 0: CMP = 1 when V(Z) > VL, i.e. the pull-down replica is above its target; PHASE 1: CMP = 1
*     when V(M) < VH, i.e. the pull-up replica is above its target. So CMP = 1 means "code up" in
*     both phases (docs/interfaces.md).
*   Leg gates, as a pre-driver would tie them: PHASE 0 with EN turns XPDZ's main FET on (gate PHZ), PHASE 1
*     XPDR's (gate PHD) and XPU's (gate PHQ, low): only the branch being compared draws current
*     (about 2.5 mA). The pull-up's gates swing to VDDQ (inverters on VDDQ), as in pod_predrv, so the
*     replica leaks like the array does; the pull-down gates are VDD levels, as in the array.
*
* Ports:
*   ZQ              inout  the ZQ pin (to the board's 240 ohm to VDDQ)
*   PUCAL0..PUCAL3  in     pull-up code from the logic, 1 = calibration FET used (static CMOS on VDD)
*   PDCAL0..PDCAL3  in     pull-down code, same weights
*   PHASE           in     0 = pull-down against the bench 240 ohm, 1 = pull-up against the pull-down replica
*   EN              in     1 = calibrating (static CMOS on VDD, the logic's calibration busy flag); 0 holds
*                          the ZQ branch's main FET (XPDZ) off, so that the pin's 240 ohm draws nothing
*                          outside a calibration (about 2.5 mA, 3 mW, before this pin: PHASE 0 alone turned it on)
*   CLK             in     comparator clock from the logic: rising edge decides, low = precharge
*   CMP             out    1 = the replica under calibration is above its target resistance (code up);
*                          valid after the CLK rising edge, held until the next one
*   VDD VDDQ VSS    supply core, POD supply, ground
*
* Sizes and reasons:
*   Reference offset: VH - VDDQ/2 = VDDQ/2 - VL = 0.0085 VDDQ (about 10 mV), so the phase 0 target is
*     232 ohm instead of 240 and the phase 1 target 0.967 x the pull-down replica. Reason: the logic's
*     search keeps a bit while CMP = 1, so it ends at the last code above the target, between the
*     target and one step above it (steps about 6 ohm slow to 15-18 ohm fast at the target). A target
*     about half the fast corner's step below 240 ohm centres the error of the found code:
*     232..248 ohm instead of 240..256 ohm, with the same shift on the pull-up side.
*     The phase-1 reference goes the other way (above VDDQ/2) because there the node falls as the
*     pull-up's resistance rises; with the inputs swapped by PHASE, the comparator sees the same
*     sign of offset in both phases, so one figure (cmp_offset_v of ospod.char.legs.zq) describes both.
*   XRA1, XRA2 rppd w=2u l=76.7u (about 10 kohm), XRB rppd w=2u l=2.38u (about 344 ohm): w = 2 um, the process
*     specification's recommended width for precision rppd (section 2.8); about 59 uA from VDDQ.
*   XCH, XCL cap_cmim 20u x 20u (about 0.6 pF): holds VH and VL against the comparator's kickback.
*   Transmission gates NMOS 1u / PMOS 2u: about 5 kohm at mid-rail, into about 40 fF of comparator
*     input: settled well inside a 75 MHz logic clock.
*   PHASE inverters (PHB, PHD on VDD, PHQ on VDDQ) and the pull-up code inverters (PUB0..3 on VDDQ):
*     NMOS 0.5u / PMOS 1u, static.
*
* Estimated wire loads (about 0.2 fF/um): Cw_Z 10 fF (the ZQ strap from the pad to the leg),
*   Cw_M 5 fF, Cw_VH Cw_VL 4 fF (ladder taps to the gates), Cw_INP Cw_INN 3 fF, Cw_PHB Cw_PHD
*   Cw_PHQ 4 fF (to the legs and gates), Cw_PUB0..3 2 fF, Cw_CMPB 1 fF.
*
* Simulated (schematic; its own bench `python -m ospod.char.legs --corner C` (make zq), which runs
* ospod.char.legs.zq: DC at every code in each phase, a transient sweep of the codes 0..15 with one CLK
* edge each, and a slow ramp for the threshold; run 2026-12-19 04:05-04:10 UTC by hand at the three
* locked corners, about 36 CPU seconds a corner):
*   Decision threshold, as an offset from VDDQ/2 in the PHASE 0 sense (the ladder's -0.0085 VDDQ and the
*   comparator's own): -7.71 mV tt, -7.24 mV slow, -6.66 mV fast; PHASE 0 target 233.9 / 234.0 / 235.0 ohm.
*   At every code of both phases, at every corner, the transient decision agreed with the DC crossing of
*   the target (zq_flip_errors = 0): CMP = 1 exactly for the codes whose replica lies above its target.
*   The logic's search on those answers ends at (replica at its balance point):
*     tt   PDCAL 5 (237.4 ohm; code 6 225.8), PUCAL 6 (233.2 ohm against a target of 231.4; code 7 220.9)
*     slow PDCAL 12 (236.5; code 13 229.3),   PUCAL 12 (235.6 against 230.6; code 13 228.0)
*     fast PDCAL 1 (249.2; code 2 231.1),     PUCAL 1 (252.6 against 244.0; code 2 228.0)
*   These are the codes that the logic (ospod.rtl.find_zq, ospod_zq_cal on the model) found at each
*   corner in the sign-off benches ron and slew (ospod/ron.py).
*   Settling of the comparator's input after a code change, to 0.5 mV: at most 0.99 / 1.23 / 0.53 ns.
*   Supply: about 2.5 mA through the branch on (only with EN high: a calibration), 59 uA in the ladder (always:
*   the reference is not switched, so that no switch's drop moves VH and VL; 71 uW at tt, counted in idle).
*   EN (added 2026-12-19 for idle): before it, PHASE 0 alone turned XPDZ on, so the pin's 240 ohm drew about
*   2.5 mA (3 mW) outside every calibration; the replica's bench runs with EN high, so the figures above hold.
*
.subckt zq_replica ZQ PUCAL0 PUCAL1 PUCAL2 PUCAL3 PDCAL0 PDCAL1 PDCAL2 PDCAL3 PHASE EN CLK CMP VDD VDDQ VSS
* pin, replica legs
XPAD ZQ Z VDDQ VSS pad_esd
XPDZ Z PHZ PDCAL0 PDCAL1 PDCAL2 PDCAL3 VSS pod_leg_pd
XPDR M PHD PDCAL0 PDCAL1 PDCAL2 PDCAL3 VSS pod_leg_pd
XPU M PHQ PUB0 PUB1 PUB2 PUB3 VDDQ VSS pod_leg_pu
* PHASE: PHB = not PHASE, PHD = PHASE (VDD); PHQ = not PHASE on VDDQ (the pull-up's main gate)
XMPBN PHB PHASE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPBP PHB PHASE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDN PHD PHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDP PHD PHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPQN PHQ PHD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQP PHQ PHD VDDQ VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* enable: PHZ = EN and PHB (a NAND2 to PHZB, then an inverter), XPDZ's main gate: the ZQ branch is off
* outside a calibration
XMZAN PHZB EN XZN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZBN XZN PHB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZAP PHZB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZBP PHZB PHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZIN PHZ PHZB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMZIP PHZ PHZB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_PHZB PHZB VSS 1f
Cw_PHZ PHZ VSS 4f
* pull-up code inverters on VDDQ: PUB<i> low = calibration FET i on
XMU0N PUB0 PUCAL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU0P PUB0 PUCAL0 VDDQ VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU1N PUB1 PUCAL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU1P PUB1 PUCAL1 VDDQ VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2N PUB2 PUCAL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU2P PUB2 PUCAL2 VDDQ VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3N PUB3 PUCAL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU3P PUB3 PUCAL3 VDDQ VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reference ladder (rppd) and its decoupling (cap_cmim)
XRA1 VDDQ VH VSS rppd w=2u l=76.7u b=0
XRB VH VL VSS rppd w=2u l=2.38u b=0
XRA2 VL VSS VSS rppd w=2u l=76.7u b=0
XCH VH VSS cap_cmim w=20u l=20u
XCL VL VSS cap_cmim w=20u l=20u
* input swap: PHASE 0: INP = Z, INN = VL; PHASE 1: INP = VH, INN = M
XMT0N Z PHB INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT0P Z PHD INP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT1N VH PHD INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT1P VH PHB INP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2N VL PHB INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2P VL PHD INN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT3N M PHD INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT3P M PHB INN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* comparator
XCMP INP INN CLK CMP CMPB VDD VSS slicer
* estimated wire loads (0.2 fF/um)
Cw_Z Z VSS 10f  ; ZQ strap from the pad to the leg, about 50 um
Cw_M M VSS 5f  ; between the two inner replica legs, about 25 um
Cw_VH VH VSS 4f  ; ladder tap to the gates, about 20 um
Cw_VL VL VSS 4f  ; ladder tap to the gates, about 20 um
Cw_INP INP VSS 3f  ; gates to the comparator, about 15 um
Cw_INN INN VSS 3f  ; gates to the comparator, about 15 um
Cw_PHB PHB VSS 4f  ; to a leg and four gates, about 20 um
Cw_PHD PHD VSS 4f  ; to a leg, an inverter and four gates, about 20 um
Cw_PHQ PHQ VSS 4f  ; to the pull-up leg, about 20 um
Cw_PUB0 PUB0 VSS 2f  ; to the pull-up leg, about 10 um
Cw_PUB1 PUB1 VSS 2f  ; to the pull-up leg, about 10 um
Cw_PUB2 PUB2 VSS 2f  ; to the pull-up leg, about 10 um
Cw_PUB3 PUB3 VSS 2f  ; to the pull-up leg, about 10 um
Cw_CMPB CMPB VSS 1f  ; unused complement output, 5 um
.ends zq_replica
