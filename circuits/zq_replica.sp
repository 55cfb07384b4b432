* zq_replica -- ZQ calibration front end: replica legs, VDDQ/2 reference and a chopped clocked comparator (ospod)
*
* Topology:
*   ZQ (the core side of the ZQ pin's pad_esd; on the board a precision 240 ohm goes from the pin to VDDQ, a
*     bench element) -- replica pull-down leg XPDZ (pod_leg_pd, code PDCAL) to VSS.
*   Node M: replica pull-up leg XPU (pod_leg_pu, code PUCAL) from VDDQ, and a second replica pull-down
*     leg XPDR (pod_leg_pd, the same code PDCAL) to VSS. XPDR is the "calibrated pull-down replica" that the
*     pull-up is matched against: a copy of XPDZ with the same code, because the bench 240 ohm can't be
*     switched off the pin without a switch in series with the leg whose resistance is being measured
*     (design note "zq: the pull-up can't be matched against the pull-down on the ZQ pin"). M is a port (ZM)
*     so that the replica's bench can hold it at 0.5 VDDQ and measure the pull-up leg; the byte leaves it open.
*   The three legs are drawn as the array's legs are (layout/zq_replica.py draws them with layout/pod_legs.py's
*     leg), each with a strap stub, so that a replica leg carries the wiring that an array leg carries.
*   Leg gates, as pod_predrv drives them: two branch enables, BPD = EN and not PHASE (the ZQ branch, XPDZ) and
*     BPU = EN and PHASE (the inner branch, XPDR and XPU), gate every gate of their legs, the main FETs' and the
*     calibration FETs': pull-down gates NOR2(not BPx, not PDCAL<i>) on VDD (high = on), pull-up gates
*     NAND2(BPU, PUCAL<i>) on VDDQ (low = on; swinging to VDDQ as in pod_predrv, so that an off pull-up leaks
*     as the array's does at split supplies). With EN low every leg is off whatever the codes: the kept codes
*     draw nothing, and neither the pin's 240 ohm nor the VDDQ-to-VSS branch through XPU and XPDR conducts.
*   Reference: an rppd ladder VDDQ -- XRA1 -- VH -- XRB -- VL -- XRA2 -- LF -- foot switch XMLF (gate EN) -- VSS,
*     VH and VL a little above and below VDDQ/2 (decoupled by cap_cmim XCH, XCL): off with EN low.
*   Input selection, two levels of transmission gates: PHASE 0: (A, B) = (Z, VL); PHASE 1: (A, B) = (VH, M);
*     then SWAP 0: (INP, INN) = (A, B), SWAP 1: (INP, INN) = (B, A).
*   Comparator zq_cmp (circuits/zq_cmp.sp: a StrongARM with a NOR SR latch behind two inverters), clocked on
*     CLK by the logic; its output goes through a transmission-gate mux that takes QB instead of Q when SWAP = 1, and an inverter, to CMP.
*     So CMP means the same in both SWAP states: PHASE 0: CMP = 1 when V(Z) > VL (the pull-down replica above
*     its target); PHASE 1: CMP = 1 when V(M) < VH (the pull-up replica above its target): "code up" (docs/
*     interfaces.md). The comparator's own offset enters with opposite signs in the two SWAP states, and the
*     logic's search runs once in each and takes the code between (ospod_zq_cal): the offset cancels, to first
*     order. The reference's built-in offset (VH, VL about VDDQ/2) does not change sign with SWAP.
*
* Ports:
*   ZQ              inout  the ZQ pin's core side (the pad and its ESD, pad_esd, are outside this block)
*   ZM              inout  node M, the pull-up replica's pad side, for the replica's bench; open in the byte
*   PUCAL0..PUCAL3  in     pull-up code from the logic, 1 = calibration FET used (static CMOS on VDD)
*   PDCAL0..PDCAL3  in     pull-down code, same weights
*   PHASE           in     0 = pull-down against the bench 240 ohm, 1 = pull-up against the pull-down replica
*   SWAP            in     0 / 1 = the comparator's inputs in one order / exchanged (CMP's sense is kept)
*   EN              in     1 = calibrating (the logic's calibration busy flag); 0 = every leg gate off and the
*                          ladder's foot switch open: the replica draws only leakage
*   CLK             in     comparator clock from the logic: rising edge decides, low = precharge
*   CMP             out    1 = the replica under calibration is above its target resistance (code up);
*                          valid after the CLK rising edge, held until the next one
*   VDD VDDQ VSS    supply core, POD supply, ground
*
* Sizes and reasons:
*   Legs: the array's leg cells, pod_leg_pd and pod_leg_pu, unchanged (their headers give the sizes).
*   Reference taps set apart: VL = VDDQ/2 - 0.002 VDDQ (about 2.4 mV under; the phase 0 target about 238 ohm)
*     and VH = VDDQ/2 + 0.0085 VDDQ (about 10 mV over; the phase 1 target about 0.966 x the pull-down replica's
*     found value). The chopped search's code between is free of the comparator's own offset where the crossing
*     lies in the lower half of its code; these taps put the tt crossings there and keep the mismatch rows and
*     the locked corners' codes (2..13) inside their bounds (design note "zq: mismatch moved the tt codes by one
*     step; the reference's taps set apart"; the model carries VDDQ - VH - VL as tap_shift_v).
*   XRA1 rppd w=2u l=76.56u (VDDQ to VH), XRB rppd w=2u l=1.37u (VH to VL, about 0.0105 VDDQ), XRA2 rppd w=2u
*     l=77.33u (VL to LF, the foot switch's on-resistance included): w = 2 um, the process specification's
*     recommended width for precision rppd (section 2.8); about 59 uA at tt.
*   XMLF NMOS w=20u (10 fingers of 2u) l=0.13u: the ladder's foot switch, on with EN; at 59 uA its
*     on-resistance (tens of ohm against the ladder's 20.4 kohm) lifts VH and VL together by about a
*     millivolt, the same in both SWAP states (XRA2's length counts it).
*   XCH, XCL cap_cmim 20u x 20u (about 0.6 pF): hold VH and VL against the comparator's kickback; with the
*     ladder (about 5 kohm seen from each tap) they settle within about 50 ns of EN, inside the logic's first
*     settle wait (ZQ_SETTLE, 16 clk75 cycles = 213 ns at reset).
*   XCIP, XCIN cap_cmim 10u x 10u (about 150 fF), one on each comparator input: they share the input pair's
*     kickback, alike on both sides (design note "zq: the comparator's kickback through two transmission gates
*     moved its threshold by 17 mV").
*   Transmission gates NMOS 1u / PMOS 2u: about 5 kohm at mid-rail each, two in series into the comparator's
*     input: settled well inside a 75 MHz logic clock.
*   Gate logic: NMOS 0.5u / PMOS 1u (NAND2: NMOS 1u each in the stack; NOR2: PMOS 2u each), static: they
*     drive the legs' gates at DC only.
*     The ZQ branch's enable has no inverter of its own: XPDZ's main gate GZ = not BDB is its own inverter
*     and its NOR2s take BDB. (An inverter BD = not BDB, XMDIN / XMDIP, drove nothing and was removed.)
*
* Wire loads: none in this cell. The block is drawn (layout/zq_replica.py), and its extraction carries its
*   wires (signoff/zq_replica.toml: wire resistance included).
*
* Simulated: see the replica's own bench (ospod.zqrep, sign-off bench zqrep of signoff/zq_replica.toml) and
*   the model's replica tables (ospod.char.legs.zq).
*
.subckt zq_replica ZQ ZM PUCAL0 PUCAL1 PUCAL2 PUCAL3 PDCAL0 PDCAL1 PDCAL2 PDCAL3 PHASE SWAP EN CLK CMP VDD VDDQ VSS
* replica legs
XPDZ ZQ GZ GZC0 GZC1 GZC2 GZC3 VSS pod_leg_pd
XPDR ZM GR GRC0 GRC1 GRC2 GRC3 VSS pod_leg_pd
XPU ZM GU GUC0 GUC1 GUC2 GUC3 VDDQ VSS pod_leg_pu
* PHASE and SWAP buffered: PHB = not PHASE, PHT = PHASE; SWB = not SWAP, SWT = SWAP (VDD)
XMPBN PHB PHASE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPBP PHB PHASE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPTN PHT PHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPTP PHT PHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSBN SWB SWAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSBP SWB SWAP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSTN SWT SWB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSTP SWT SWB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* branch enables: BDB = NAND2(EN, PHB) (the ZQ branch); BUB = NAND2(EN, PHT), BU = not BUB
XMDAN BDB EN XDN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDBN XDN PHB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDAP BDB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDBP BDB PHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUAN BUB EN XUN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUBN XUN PHT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUAP BUB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUBP BUB PHT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUIN BU BUB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUIP BU BUB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pull-down code complements CB<i> = not PDCAL<i> (VDD)
XMB0N CB0 PDCAL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB0P CB0 PDCAL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1N CB1 PDCAL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB1P CB1 PDCAL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2N CB2 PDCAL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2P CB2 PDCAL2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB3N CB3 PDCAL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB3P CB3 PDCAL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* XPDZ's gates: main GZ = not BDB; calibration GZC<i> = NOR2(BDB, CB<i>) (VDD, high = on)
XMGZN GZ BDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGZP GZ BDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPZ0 GZC0 BDB CB0 VDD VSS zq_nor2
XPZ1 GZC1 BDB CB1 VDD VSS zq_nor2
XPZ2 GZC2 BDB CB2 VDD VSS zq_nor2
XPZ3 GZC3 BDB CB3 VDD VSS zq_nor2
* XPDR's gates: main GR = BU; calibration GRC<i> = NOR2(BUB, CB<i>)
XMGRN GR BUB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGRP GR BUB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR0 GRC0 BUB CB0 VDD VSS zq_nor2
XPR1 GRC1 BUB CB1 VDD VSS zq_nor2
XPR2 GRC2 BUB CB2 VDD VSS zq_nor2
XPR3 GRC3 BUB CB3 VDD VSS zq_nor2
* XPU's gates, on VDDQ (low = on): main GU = not BU; calibration GUC<i> = NAND2(BU, PUCAL<i>)
XMGUN GU BU VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGUP GU BU VDDQ VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPU0 GUC0 BU PUCAL0 VDDQ VSS zq_nand2
XPU1 GUC1 BU PUCAL1 VDDQ VSS zq_nand2
XPU2 GUC2 BU PUCAL2 VDDQ VSS zq_nand2
XPU3 GUC3 BU PUCAL3 VDDQ VSS zq_nand2
* reference ladder (rppd) with its foot switch, and its decoupling (cap_cmim)
XRA1 VDDQ VH VSS rppd w=2u l=76.56u b=0
XRB VH VL VSS rppd w=2u l=1.37u b=0
XRA2 VL LF VSS rppd w=2u l=77.33u b=0
XMLF LF EN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XCH VH VSS cap_cmim w=20u l=20u
XCL VL VSS cap_cmim w=20u l=20u
* input selection, level 1 (PHASE): A = Z (PHASE 0) or VH (PHASE 1); B = VL (PHASE 0) or M (PHASE 1)
XTA0 ZQ A PHB PHT VDD VSS zq_tg
XTA1 VH A PHT PHB VDD VSS zq_tg
XTB0 VL B PHB PHT VDD VSS zq_tg
XTB1 ZM B PHT PHB VDD VSS zq_tg
* level 2 (SWAP): (INP, INN) = (A, B) with SWAP 0, (B, A) with SWAP 1
XTP0 A INP SWB SWT VDD VSS zq_tg
XTP1 B INP SWT SWB VDD VSS zq_tg
XTN0 B INN SWB SWT VDD VSS zq_tg
XTN1 A INN SWT SWB VDD VSS zq_tg
* the comparator's inputs held by cap_cmim against its kickback (both alike)
XCIP INP VSS cap_cmim w=10u l=10u
XCIN INN VSS cap_cmim w=10u l=10u
* comparator, and its output in CMP's sense: CMPB = QB (SWAP 0) or Q (SWAP 1), CMP = not CMPB
XCMP INP INN CLK Q QB VDD VSS zq_cmp
XTQ0 QB CMPB SWB SWT VDD VSS zq_tg
XTQ1 Q CMPB SWT SWB VDD VSS zq_tg
XMON CMP CMPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOP CMP CMPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends zq_replica

* zq_nand2 -- Y = NAND(A, B) on the supply S (VDD, or VDDQ for the pull-up leg's gates); A next to the output
.subckt zq_nand2 Y A B S VSS
XMNA Y A XN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB XN B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA Y A S S sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB Y B S S sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends zq_nand2

* zq_nor2 -- Y = NOR(A, B) on the supply S; A next to the output
.subckt zq_nor2 Y A B S VSS
XMNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA Y A XP S sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB XP B S S sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends zq_nor2

* zq_tg -- transmission gate between X and Y: on when EN = 1 (NMOS gate EN, PMOS gate ENB)
.subckt zq_tg X Y EN ENB VDD VSS
XMN X EN Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP X ENB Y VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends zq_tg
