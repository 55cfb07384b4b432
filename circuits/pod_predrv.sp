* pod_predrv -- pre-driver of the POD driver: per-leg gating of data, leg enable and code (ospod)
*
* Topology (all static CMOS on VDD, sg13_lv devices, l = 0.13u):
*   data tree   D -> I1 -> I2 -> I3 -> I4U -> DU (true D, to the 35 pull-up gates)
*                                  \-> I4D -> DD (true D, to the 35 pull-down gates)
*   legs        seven pod_predrv_pu_leg (XPU0..XPU6) on DU and seven pod_predrv_pd_leg (XPD0..XPD6)
*               on DD, one per driver leg k, each with its own PUEN<k> / PDEN<k> and the shared code.
*   in pod_predrv_pu_leg (leg k; EN = PUEN<k>, CAL<i> = PUCAL<i>):
*     enables   (static, minimum size) UE<i> = AND(EN, CAL<i>) as NAND2 + inverter
*     outputs   G = NAND2(D, EN),  C<i> = NAND2(D, UE<i>)          -> PU<k>G, PU<k>C<i>
*   in pod_predrv_pd_leg (leg k; EN = PDEN<k>, CAL<i> = PDCAL<i>):
*     enables   (static, minimum size) DB<i> = NAND2(EN, CAL<i>) (active low); ENB = NOT EN
*     outputs   G = NOR2(D, ENB),  C<i> = NOR2(D, DB<i>)            -> PD<k>G, PD<k>C<i>
*   So pull-up leg k (gates active low) is on when D = 1 and PUEN<k> = 1, its cal FET i also needs
*   PUCAL<i> = 1; pull-down leg k (gates active high) is on when D = 0 and PDEN<k> = 1, its cal
*   FET i also needs PDCAL<i> = 1. All enables 0 = hi-Z (PU gates at VDD, PD gates at 0).
*   D (DU/DD) drives the transistor next to the output in each NAND2/NOR2 stack, the static enable
*   the one next to the rail.
*
* Ports, in order:
*   D                 in   serial data from the serialiser (CMOS on VDD)
*   PUEN0..PUEN6      in   pull-up leg enables (static)
*   PDEN0..PDEN6      in   pull-down leg enables (static)
*   PUCAL0..PUCAL3    in   pull-up code, bit 0 = smallest cal FET, 1 = that cal FET used (static)
*   PDCAL0..PDCAL3    in   pull-down code, same weights (static)
*   PU0G PU0C0 PU0C1 PU0C2 PU0C3 ... PU6G PU6C0..PU6C3   out  pull-up leg gates, leg by leg, in the
*                          order of pod_leg_pu's ports G CAL0 CAL1 CAL2 CAL3 (active low)
*   PD0G PD0C0 PD0C1 PD0C2 PD0C3 ... PD6G PD6C0..PD6C3   out  pull-down leg gates, same order (active high)
*   VDD VSS           supply
*
* Sizes and reasons (W = width of the leg FET that the output drives: pull-up 4.5/2.5/5/10/20 um,
* pull-down 1.8/1/2/4/8 um for G/C0/C1/C2/C3):
*   NAND2 (pull-up gates): series NMOS 0.3*W each (turn-on edge of the pull-up, the slower one);
*       PMOS 0.6*W each (turn-off edge, faster, so that the pull-up leaves before the pull-down comes).
*   NOR2 (pull-down gates): series PMOS 1.2*W each (turn-on edge); NMOS 0.6*W each (turn-off edge).
*   The output gates scale with their load, so every FET of a leg switches with about the same edge.
*   The turn-on strengths set the DQ slew (rise and fall at 6.0 / 8.2 V/ns at tt, 4.7 / 7.5 V/ns at
*   slow, schematic), with margin kept over the specification's 2.5 V/ns for the loss after
*   extraction that the reference "SSTL Circuit Design" (Step 8) shows. A first cut with weaker
*   turn-off devices let the pull-up start before the pull-down had gone (design note
*   driver-predriver-overlap).
*   Tree: I1 0.6u/1.2u (D input capacitance about 3.6 fF at tt), I2 2u/4u, I3 6u/12u, I4U 16u/32u,
*       I4D 14u/28u (fan-out 3 to 6 per stage; DU carries about 265 um of gate, DD about 212 um).
*   Enable gates: minimum-size (0.3u NMOS, 0.3u/0.5u PMOS): static, not timing-critical.
*   Finger widths of at most 2 um.
*   The file is hand-written. The 70 output gates and 63 enable gates are seven instances of one
*   per-leg subcircuit for each side: pod_predrv_pu_leg (5 output NAND2, 4 enable ANDs) and
*   pod_predrv_pd_leg (5 output NOR2, 4 enable NAND2, 1 inverter), below the top subcircuit.
*
* Estimated wire loads (about 0.2 fF/um of minimum-width metal), each in the subcircuit of its net:
*   pod_predrv: Cw_D1 2 fF, Cw_D2 4 fF, Cw_D3 6 fF, Cw_DU and Cw_DD 40 fF each (about 200 um
*   trunks along the 35 gates of each side).
*   pod_predrv_pu_leg: Cw_UE0..3 1 fF (local enable nets, about 5 um), Cw_UB0..3 0.5 fF (inside
*   each enable AND). pod_predrv_pd_leg: Cw_ENB and Cw_DB0..3 1 fF (local enable nets).
*   The nets from the outputs to the legs are in pod_driver (Cw_PU.., Cw_PD..). The middle nodes of
*   the two-transistor stacks (US<i>, DS<i>, SG, SC<i>) are shared diffusion and get no wire load.
*
* Simulated (schematic; inside pod_driver, benches/slew_7leg.sp and benches/driver_6leg.sp):
*   tt: D to PAD 50 % delay 326 ps rise / 321 ps fall (slew bench); gate edges 20-80 % of about
*     55-65 ps; at D rising the pull-down main gate is below 0.4 V at 1.33 ns and the pull-up main
*     gate below 0.8 V at 1.32 ns (D edge at 1.025 ns): about 10 ps of overlap; at D falling about
*     20 ps. VDDQ current peak 11.3 mA against 10.4 mA of steady current: little crowbar.
*   D input capacitance (charge on one D edge): 3.6 fF tt, 3.4 fF slow, 3.8 fF fast.
*   VDD power in driver_6leg (1.2 Gb/s, 24-bit pattern, six legs): 0.95 mW tt.
*   The hierarchical rewrite, flattened, has the same 584 MOSFETs and 96 wire loads on the same nets
*   as the expanded file it replaced; slew_7leg and driver_6leg at tt gave the same figures.
*
.subckt pod_predrv D PUEN0 PUEN1 PUEN2 PUEN3 PUEN4 PUEN5 PUEN6 PDEN0 PDEN1 PDEN2 PDEN3 PDEN4 PDEN5 PDEN6 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PDCAL0 PDCAL1 PDCAL2 PDCAL3
+ PU0G PU0C0 PU0C1 PU0C2 PU0C3 PU1G PU1C0 PU1C1 PU1C2 PU1C3
+ PU2G PU2C0 PU2C1 PU2C2 PU2C3 PU3G PU3C0 PU3C1 PU3C2 PU3C3
+ PU4G PU4C0 PU4C1 PU4C2 PU4C3 PU5G PU5C0 PU5C1 PU5C2 PU5C3
+ PU6G PU6C0 PU6C1 PU6C2 PU6C3 PD0G PD0C0 PD0C1 PD0C2 PD0C3
+ PD1G PD1C0 PD1C1 PD1C2 PD1C3 PD2G PD2C0 PD2C1 PD2C2 PD2C3
+ PD3G PD3C0 PD3C1 PD3C2 PD3C3 PD4G PD4C0 PD4C1 PD4C2 PD4C3
+ PD5G PD5C0 PD5C1 PD5C2 PD5C3 PD6G PD6C0 PD6C1 PD6C2 PD6C3
+ VDD VSS
* data tree
XMI1N D1 D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI1P D1 D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMI2N D2 D1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2P D2 D1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMI3N D3 D2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMI3P D3 D2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMI4UN DU D3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMI4UP DU D3 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XMI4DN DD D3 VSS VSS sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
XMI4DP DD D3 VDD VDD sg13_lv_pmos w=28u l=0.13u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u
* pull-up legs: D EN CAL0..CAL3 G C0..C3 VDD VSS
XPU0 DU PUEN0 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU0G PU0C0 PU0C1 PU0C2 PU0C3 VDD VSS pod_predrv_pu_leg
XPU1 DU PUEN1 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU1G PU1C0 PU1C1 PU1C2 PU1C3 VDD VSS pod_predrv_pu_leg
XPU2 DU PUEN2 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU2G PU2C0 PU2C1 PU2C2 PU2C3 VDD VSS pod_predrv_pu_leg
XPU3 DU PUEN3 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU3G PU3C0 PU3C1 PU3C2 PU3C3 VDD VSS pod_predrv_pu_leg
XPU4 DU PUEN4 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU4G PU4C0 PU4C1 PU4C2 PU4C3 VDD VSS pod_predrv_pu_leg
XPU5 DU PUEN5 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU5G PU5C0 PU5C1 PU5C2 PU5C3 VDD VSS pod_predrv_pu_leg
XPU6 DU PUEN6 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU6G PU6C0 PU6C1 PU6C2 PU6C3 VDD VSS pod_predrv_pu_leg
* pull-down legs: D EN CAL0..CAL3 G C0..C3 VDD VSS
XPD0 DD PDEN0 PDCAL0 PDCAL1 PDCAL2 PDCAL3 PD0G PD0C0 PD0C1 PD0C2 PD0C3 VDD VSS pod_predrv_pd_leg
XPD1 DD PDEN1 PDCAL0 PDCAL1 PDCAL2 PDCAL3 PD1G PD1C0 PD1C1 PD1C2 PD1C3 VDD VSS pod_predrv_pd_leg
XPD2 DD PDEN2 PDCAL0 PDCAL1 PDCAL2 PDCAL3 PD2G PD2C0 PD2C1 PD2C2 PD2C3 VDD VSS pod_predrv_pd_leg
XPD3 DD PDEN3 PDCAL0 PDCAL1 PDCAL2 PDCAL3 PD3G PD3C0 PD3C1 PD3C2 PD3C3 VDD VSS pod_predrv_pd_leg
XPD4 DD PDEN4 PDCAL0 PDCAL1 PDCAL2 PDCAL3 PD4G PD4C0 PD4C1 PD4C2 PD4C3 VDD VSS pod_predrv_pd_leg
XPD5 DD PDEN5 PDCAL0 PDCAL1 PDCAL2 PDCAL3 PD5G PD5C0 PD5C1 PD5C2 PD5C3 VDD VSS pod_predrv_pd_leg
XPD6 DD PDEN6 PDCAL0 PDCAL1 PDCAL2 PDCAL3 PD6G PD6C0 PD6C1 PD6C2 PD6C3 VDD VSS pod_predrv_pd_leg
* estimated wire loads (0.2 fF/um of minimum-width metal)
Cw_D1 D1 VSS 2f  ; 10 um from the first to the second inverter
Cw_D2 D2 VSS 4f  ; 20 um
Cw_D3 D3 VSS 6f  ; 30 um to the two branch inverters
Cw_DU DU VSS 40f  ; 200 um trunk along the 35 pull-up gates
Cw_DD DD VSS 40f  ; 200 um trunk along the 35 pull-down gates
.ends pod_predrv

* pod_predrv_pu_leg -- the gates of one pull-up leg (part of pod_predrv, seven instances)
*
* Topology: four enable ANDs UE<i> = AND(EN, CAL<i>), each a minimum NAND2 (UB<i>, stack node US<i>)
* and a minimum inverter; five output NAND2s: G = NAND2(D, EN), C<i> = NAND2(D, UE<i>), D on the
* NMOS next to the output (stack nodes SG, SC<i>), the static input next to VSS.
* Ports:
*   D        in   true data (DU of the tree)
*   EN       in   this leg's enable PUEN<k> (static)
*   CAL0..3  in   pull-up code PUCAL0..3 (static)
*   G C0..C3 out  to pod_leg_pu G, CAL0..CAL3 (active low)
*   VDD VSS  supply
* Sizes (see pod_predrv's header): each output NAND2 has series NMOS 0.3*W and parallel PMOS 0.6*W
* for the width W of the pull-up FET it drives: G 1.35u/2.7u (W 4.5u), C0 0.75u/1.5u (2.5u),
* C1 1.5u/3u (5u), C2 3u/6u (10u), C3 6u/12u (20u); fingers of at most 2 um. Enable gates minimum.
.subckt pod_predrv_pu_leg D EN CAL0 CAL1 CAL2 CAL3 G C0 C1 C2 C3 VDD VSS
* enable ANDs, UE<i> = AND(EN, CAL<i>)
XMUA0N UB0 EN US0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUB0N US0 CAL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUA0P UB0 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUB0P UB0 CAL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUI0N UE0 UB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUI0P UE0 UB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUA1N UB1 EN US1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUB1N US1 CAL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUA1P UB1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUB1P UB1 CAL1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUI1N UE1 UB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUI1P UE1 UB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUA2N UB2 EN US2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUB2N US2 CAL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUA2P UB2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUB2P UB2 CAL2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUI2N UE2 UB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUI2P UE2 UB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUA3N UB3 EN US3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUB3N US3 CAL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUA3P UB3 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUB3P UB3 CAL3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUI3N UE3 UB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUI3P UE3 UB3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* G = NAND2(D, EN), for the 4.5u main PMOS
XMGNA G D SG VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMGNB SG EN VSS VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMGPA G D VDD VDD sg13_lv_pmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.513p ps=6.76u pd=3.46u
XMGPB G EN VDD VDD sg13_lv_pmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.513p ps=6.76u pd=3.46u
* C0 = NAND2(D, UE0), for the 2.5u cal PMOS
XMC0NA C0 D SC0 VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMC0NB SC0 UE0 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMC0PA C0 D VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMC0PB C0 UE0 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* C1 = NAND2(D, UE1), for the 5u cal PMOS
XMC1NA C1 D SC1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMC1NB SC1 UE1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMC1PA C1 D VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMC1PB C1 UE1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* C2 = NAND2(D, UE2), for the 10u cal PMOS
XMC2NA C2 D SC2 VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMC2NB SC2 UE2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMC2PA C2 D VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMC2PB C2 UE2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
* C3 = NAND2(D, UE3), for the 20u cal PMOS
XMC3NA C3 D SC3 VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMC3NB SC3 UE3 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMC3PA C3 D VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMC3PB C3 UE3 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
* estimated wire loads (0.2 fF/um of minimum-width metal)
Cw_UB0 UB0 VSS 0.5f  ; 2 um inside the enable AND
Cw_UB1 UB1 VSS 0.5f  ; 2 um inside the enable AND
Cw_UB2 UB2 VSS 0.5f  ; 2 um inside the enable AND
Cw_UB3 UB3 VSS 0.5f  ; 2 um inside the enable AND
Cw_UE0 UE0 VSS 1f  ; 5 um local enable net
Cw_UE1 UE1 VSS 1f  ; 5 um local enable net
Cw_UE2 UE2 VSS 1f  ; 5 um local enable net
Cw_UE3 UE3 VSS 1f  ; 5 um local enable net
.ends pod_predrv_pu_leg

* pod_predrv_pd_leg -- the gates of one pull-down leg (part of pod_predrv, seven instances)
*
* Topology: enable inverter ENB = NOT EN and four enable NAND2s DB<i> = NAND2(EN, CAL<i>) (active
* low, stack node DS<i>), all minimum size; five output NOR2s: G = NOR2(D, ENB), C<i> = NOR2(D, DB<i>),
* D on the PMOS next to the output (stack nodes SG, SC<i>), the static input next to VDD.
* Ports:
*   D        in   true data (DD of the tree)
*   EN       in   this leg's enable PDEN<k> (static)
*   CAL0..3  in   pull-down code PDCAL0..3 (static)
*   G C0..C3 out  to pod_leg_pd G, CAL0..CAL3 (active high)
*   VDD VSS  supply
* Sizes (see pod_predrv's header): each output NOR2 has series PMOS 1.2*W and parallel NMOS 0.6*W
* for the width W of the pull-down FET it drives: G 2.15u/1.1u (W 1.8u), C0 1.2u/0.6u (1u),
* C1 2.4u/1.2u (2u), C2 4.8u/2.4u (4u), C3 9.6u/4.8u (8u); fingers of at most 2 um. Enable gates minimum.
.subckt pod_predrv_pd_leg D EN CAL0 CAL1 CAL2 CAL3 G C0 C1 C2 C3 VDD VSS
* enable inverter and NAND2s, DB<i> = NAND2(EN, CAL<i>)
XMEBN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEBP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDA0N DB0 EN DS0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDB0N DS0 CAL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDA0P DB0 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDB0P DB0 CAL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDA1N DB1 EN DS1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDB1N DS1 CAL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDA1P DB1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDB1P DB1 CAL1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDA2N DB2 EN DS2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDB2N DS2 CAL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDA2P DB2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDB2P DB2 CAL2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDA3N DB3 EN DS3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDB3N DS3 CAL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDA3P DB3 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDB3P DB3 CAL3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* G = NOR2(D, ENB), for the 1.8u main NMOS
XMGPA G D SG VDD sg13_lv_pmos w=2.15u l=0.13u ng=2 as=0.731p ad=0.4085p ps=5.66u pd=2.91u
XMGPB SG ENB VDD VDD sg13_lv_pmos w=2.15u l=0.13u ng=2 as=0.731p ad=0.4085p ps=5.66u pd=2.91u
XMGNA G D VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMGNB G ENB VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
* C0 = NOR2(D, DB0), for the 1u cal NMOS
XMC0PA C0 D SC0 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMC0PB SC0 DB0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMC0NA C0 D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC0NB C0 DB0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* C1 = NOR2(D, DB1), for the 2u cal NMOS
XMC1PA C1 D SC1 VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
XMC1PB SC1 DB1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
XMC1NA C1 D VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMC1NB C1 DB1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* C2 = NOR2(D, DB2), for the 4u cal NMOS
XMC2PA C2 D SC2 VDD sg13_lv_pmos w=4.8u l=0.13u ng=3 as=1.152p ad=1.152p ps=7.84u pd=7.84u
XMC2PB SC2 DB2 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=3 as=1.152p ad=1.152p ps=7.84u pd=7.84u
XMC2NA C2 D VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
XMC2NB C2 DB2 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
* C3 = NOR2(D, DB3), for the 8u cal NMOS
XMC3PA C3 D SC3 VDD sg13_lv_pmos w=9.6u l=0.13u ng=5 as=2.112p ad=2.112p ps=13.72u pd=13.72u
XMC3PB SC3 DB3 VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=5 as=2.112p ad=2.112p ps=13.72u pd=13.72u
XMC3NA C3 D VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=3 as=1.152p ad=1.152p ps=7.84u pd=7.84u
XMC3NB C3 DB3 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=3 as=1.152p ad=1.152p ps=7.84u pd=7.84u
* estimated wire loads (0.2 fF/um of minimum-width metal)
Cw_ENB ENB VSS 1f  ; 5 um local enable net
Cw_DB0 DB0 VSS 1f  ; 5 um local enable net
Cw_DB1 DB1 VSS 1f  ; 5 um local enable net
Cw_DB2 DB2 VSS 1f  ; 5 um local enable net
Cw_DB3 DB3 VSS 1f  ; 5 um local enable net
.ends pod_predrv_pd_leg
