* pod_predrv -- pre-driver of the POD driver: per-leg gating of data, leg enable and code (ospod)
*
* Topology (static CMOS, sg13_lv devices, l = 0.13u):
*   data tree   D -> I1 -> I2 -> I3 -> I4D -> DD (true D, to the 35 pull-down gates)
*                                \-> I4U -> DU (true D, to the 35 pull-up gates); all on VDD
*   legs        seven pod_predrv_pu_leg (XPU0..XPU6, on VDDQ) on DU and seven pod_predrv_pd_leg
*               (XPD0..XPD6, on VDD) on DD, one per driver leg k.
*   in pod_predrv_pu_leg (leg k; EN = PUEN<k>, CAL<i> = PUCAL<i>), on VDDQ:
*     G = NAND2(D, EN),  C<i> = NAND3(D, EN, CAL<i>)                       -> PU<k>G, PU<k>C<i>
*   in pod_predrv_pd_leg (leg k; ENB = NOT PDEN<k>, CB<i> = NOT PDCAL<i>, inverted once in the top cell), on VDD:
*     G = NOR2(D, ENB),  C<i> = NOR3(D, ENB, CB<i>)                        -> PD<k>G, PD<k>C<i>
*   So pull-up leg k (gates active low) is on when D = 1 and PUEN<k> = 1, its cal FET i also needs
*   PUCAL<i> = 1; pull-down leg k (gates active high) is on when D = 0 and PDEN<k> = 1, its cal
*   FET i also needs PDCAL<i> = 1. All enables 0 = hi-Z (PU gates at VDDQ, PD gates at 0).
*   D (DU/DD) drives the transistor next to the output in each stack, the static inputs those next to
*   the rail.
*
* Split supplies (VDD and VDDQ each 1.2 V +/-5 %, independently): the pull-up legs' sources sit on VDDQ,
*   so their gates must swing to VDDQ, or an off leg sees |Vgs| = VDDQ - VDD (up to 0.12 V) and
*   leaks (24 times more at VDD 1.14 / VDDQ 1.26 at tt in the first cut, whose gates came from VDD).
*   The 35 pull-up gate drivers (pod_predrv_pu_leg) are therefore on VDDQ, so every pull-up gate swings
*   0..VDDQ; the supply boundary is at their inputs. Their inputs (DU and the static PUEN, PUCAL) stay
*   VDD levels: no shifter is used, because the largest difference, 0.12 V, is far below the PMOS
*   threshold, so an input high at VDD under VDDQ leaves the PMOS it drives at |Vgs| <= 0.12 V
*   (subthreshold), and only where that gate's output is low (an enabled leg driving high) does it
*   draw current. The static inputs' PMOS are of minimum size (they only hold a disabled gate high).
*   Putting the boundary here and not at the tree's last inverter keeps one stage on VDDQ in the
*   pull-up path against none in the pull-down path: with I4U on VDDQ too, the two paths' delays moved
*   apart with the supplies, the pull-down left well before the pull-up came at VDD 1.26 / VDDQ 1.14 and
*   the pad dwelt at VDDQ/2 (rise slew 3.8 V/ns at tt against 6.9 matched); with the boundary at the
*   gates, 8.0 V/ns (design note driver-split-supplies). A cross-coupled shifter in the data path would
*   add delay and edge asymmetry at 1.2 Gb/s for no gain at these supplies.
*
* Ports, in order:
*   D                 in   serial data from the serialiser (CMOS on VDD)
*   PUEN0..PUEN6      in   pull-up leg enables (static, VDD levels)
*   PDEN0..PDEN6      in   pull-down leg enables (static)
*   PUCAL0..PUCAL3    in   pull-up code, bit 0 = smallest cal FET, 1 = that cal FET used (static)
*   PDCAL0..PDCAL3    in   pull-down code, same weights (static)
*   PU0G PU0C0 PU0C1 PU0C2 PU0C3 ... PU6G PU6C0..PU6C3   out  pull-up leg gates, leg by leg, in the
*                          order of pod_leg_pu's ports G CAL0 CAL1 CAL2 CAL3 (active low, 0..VDDQ)
*   PD0G PD0C0 PD0C1 PD0C2 PD0C3 ... PD6G PD6C0..PD6C3   out  pull-down leg gates, same order (active high, 0..VDD)
*   VDD VDDQ VSS      supply (VDDQ is new in this issue: the pull-up gate drivers)
*
* Sizes and reasons (W = width of the leg FET that the output drives: pull-up 12/1.76/3.52/7.04/14.08 um,
* pull-down 5.8/0.68/1.36/2.72/5.44 um for G/C0/C1/C2/C3):
*   Each output gate keeps the turn-on and turn-off strengths of the first cut (design note
*   driver-predriver-overlap): pull-up NAND: NMOS stack as strong as two in series of 0.3*W (D NMOS
*   0.3*W next to the output and static NMOS 0.6*W each in the NAND3; D 0.2*W and EN 0.6*W in the
*   NAND2), D PMOS 0.6*W (the turn-off edge, faster, so that the pull-up leaves before the pull-down
*   comes). Pull-down NOR: PMOS stack as strong as two in series of 1.2*W (D PMOS 1.2*W and static
*   PMOS 2.4*W each in the NOR3; D 0.8*W and ENB 2.4*W in the NOR2), D NMOS 0.6*W (turn-off). The
*   static devices are wide where they are in the switching path (they are on and carry the edge's
*   current) and minimum (0.3u) where they only hold a disabled gate; they load no data net.
*   The turn-on strengths set the DQ slew, with margin over the specification's 2.5 V/ns for the loss
*   after extraction that the reference "SSTL Circuit Design" (Step 8) shows.
*   Tree (as in the first cut): I1 0.6u/1.2u, I2 2u/4u, I3 6u/12u, I4U 16u/32u, I4D 14u/28u (fan-out 3 to 6 a stage).
*   Static inversions ENB<k>, CB<i>: minimum inverters (0.3u/0.5u), not timing-critical.
*   Finger widths of at most 2 um.
*
* Transistor count: 424 (10 tree, 22 static inverters, 7 x 28 pull-up gates, 7 x 28 pull-down gates),
*   against 584 in the first cut, whose 294 enable-gating transistors (per leg four AND / NAND gates
*   combining EN with each CAL bit, and an inverter) are now folded into three-input output gates.
*   Four drivers in the lane's write deck: 2336 before, 1696 now.
*
* Estimated wire loads (about 0.2 fF/um of minimum-width metal), each in the subcircuit of its net:
*   pod_predrv: Cw_D1 2 fF, Cw_D2 4 fF, Cw_D3 6 fF, Cw_DU and Cw_DD 40 fF each (about 200 um
*   trunks along the 35 gates of each side); Cw_ENB0..6 1 fF (local), Cw_CB0..3 8 fF (along the seven
*   pull-down legs). The nets from the outputs to the legs are in pod_driver (Cw_PU.., Cw_PD..). The
*   middle nodes of the stacks (SG, SA<i>, SB<i>) are shared diffusion and get no wire load.
*
* Simulated: see pod_driver's header (benches/slew_7leg.sp, driver_6leg.sp, driver_odt.sp,
*   driver_split.sp) for the figures of the driver as a whole.
*
.subckt pod_predrv D PUEN0 PUEN1 PUEN2 PUEN3 PUEN4 PUEN5 PUEN6 PDEN0 PDEN1 PDEN2 PDEN3 PDEN4 PDEN5 PDEN6 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PDCAL0 PDCAL1 PDCAL2 PDCAL3
+ PU0G PU0C0 PU0C1 PU0C2 PU0C3 PU1G PU1C0 PU1C1 PU1C2 PU1C3
+ PU2G PU2C0 PU2C1 PU2C2 PU2C3 PU3G PU3C0 PU3C1 PU3C2 PU3C3
+ PU4G PU4C0 PU4C1 PU4C2 PU4C3 PU5G PU5C0 PU5C1 PU5C2 PU5C3
+ PU6G PU6C0 PU6C1 PU6C2 PU6C3 PD0G PD0C0 PD0C1 PD0C2 PD0C3
+ PD1G PD1C0 PD1C1 PD1C2 PD1C3 PD2G PD2C0 PD2C1 PD2C2 PD2C3
+ PD3G PD3C0 PD3C1 PD3C2 PD3C3 PD4G PD4C0 PD4C1 PD4C2 PD4C3
+ PD5G PD5C0 PD5C1 PD5C2 PD5C3 PD6G PD6C0 PD6C1 PD6C2 PD6C3
+ VDD VDDQ VSS
* data tree, all on VDD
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
* static inversions for the pull-down side (VDD): ENB<k> = NOT PDEN<k>, CB<i> = NOT PDCAL<i>
XMEB0N ENB0 PDEN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEB0P ENB0 PDEN0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEB1N ENB1 PDEN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEB1P ENB1 PDEN1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEB2N ENB2 PDEN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEB2P ENB2 PDEN2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEB3N ENB3 PDEN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEB3P ENB3 PDEN3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEB4N ENB4 PDEN4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEB4P ENB4 PDEN4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEB5N ENB5 PDEN5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEB5P ENB5 PDEN5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEB6N ENB6 PDEN6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEB6P ENB6 PDEN6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCB0N CB0 PDCAL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCB0P CB0 PDCAL0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCB1N CB1 PDCAL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCB1P CB1 PDCAL1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCB2N CB2 PDCAL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCB2P CB2 PDCAL2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCB3N CB3 PDCAL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCB3P CB3 PDCAL3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pull-up legs (on VDDQ): D EN CAL0..CAL3 G C0..C3 VDDQ VSS
XPU0 DU PUEN0 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU0G PU0C0 PU0C1 PU0C2 PU0C3 VDDQ VSS pod_predrv_pu_leg
XPU1 DU PUEN1 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU1G PU1C0 PU1C1 PU1C2 PU1C3 VDDQ VSS pod_predrv_pu_leg
XPU2 DU PUEN2 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU2G PU2C0 PU2C1 PU2C2 PU2C3 VDDQ VSS pod_predrv_pu_leg
XPU3 DU PUEN3 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU3G PU3C0 PU3C1 PU3C2 PU3C3 VDDQ VSS pod_predrv_pu_leg
XPU4 DU PUEN4 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU4G PU4C0 PU4C1 PU4C2 PU4C3 VDDQ VSS pod_predrv_pu_leg
XPU5 DU PUEN5 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU5G PU5C0 PU5C1 PU5C2 PU5C3 VDDQ VSS pod_predrv_pu_leg
XPU6 DU PUEN6 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU6G PU6C0 PU6C1 PU6C2 PU6C3 VDDQ VSS pod_predrv_pu_leg
* pull-down legs (on VDD): D ENB CB0..CB3 G C0..C3 VDD VSS
XPD0 DD ENB0 CB0 CB1 CB2 CB3 PD0G PD0C0 PD0C1 PD0C2 PD0C3 VDD VSS pod_predrv_pd_leg
XPD1 DD ENB1 CB0 CB1 CB2 CB3 PD1G PD1C0 PD1C1 PD1C2 PD1C3 VDD VSS pod_predrv_pd_leg
XPD2 DD ENB2 CB0 CB1 CB2 CB3 PD2G PD2C0 PD2C1 PD2C2 PD2C3 VDD VSS pod_predrv_pd_leg
XPD3 DD ENB3 CB0 CB1 CB2 CB3 PD3G PD3C0 PD3C1 PD3C2 PD3C3 VDD VSS pod_predrv_pd_leg
XPD4 DD ENB4 CB0 CB1 CB2 CB3 PD4G PD4C0 PD4C1 PD4C2 PD4C3 VDD VSS pod_predrv_pd_leg
XPD5 DD ENB5 CB0 CB1 CB2 CB3 PD5G PD5C0 PD5C1 PD5C2 PD5C3 VDD VSS pod_predrv_pd_leg
XPD6 DD ENB6 CB0 CB1 CB2 CB3 PD6G PD6C0 PD6C1 PD6C2 PD6C3 VDD VSS pod_predrv_pd_leg
* estimated wire loads (0.2 fF/um of minimum-width metal)
Cw_D1 D1 VSS 2f  ; 10 um from the first to the second inverter
Cw_D2 D2 VSS 4f  ; 20 um
Cw_D3 D3 VSS 6f  ; 30 um to the two branch inverters
Cw_DU DU VSS 40f  ; 200 um trunk along the 35 pull-up gates
Cw_DD DD VSS 40f  ; 200 um trunk along the 35 pull-down gates
Cw_ENB0 ENB0 VSS 1f  ; 5 um, to one pull-down leg's five gates
Cw_ENB1 ENB1 VSS 1f  ; 5 um, to one pull-down leg's five gates
Cw_ENB2 ENB2 VSS 1f  ; 5 um, to one pull-down leg's five gates
Cw_ENB3 ENB3 VSS 1f  ; 5 um, to one pull-down leg's five gates
Cw_ENB4 ENB4 VSS 1f  ; 5 um, to one pull-down leg's five gates
Cw_ENB5 ENB5 VSS 1f  ; 5 um, to one pull-down leg's five gates
Cw_ENB6 ENB6 VSS 1f  ; 5 um, to one pull-down leg's five gates
Cw_CB0 CB0 VSS 8f  ; 40 um, along the seven pull-down legs
Cw_CB1 CB1 VSS 8f  ; 40 um, along the seven pull-down legs
Cw_CB2 CB2 VSS 8f  ; 40 um, along the seven pull-down legs
Cw_CB3 CB3 VSS 8f  ; 40 um, along the seven pull-down legs
.ends pod_predrv

* pod_predrv_pu_leg -- the gates of one pull-up leg (part of pod_predrv, seven instances), on VDDQ
*
* Topology: G = NAND2(D, EN); C<i> = NAND3(D, EN, CAL<i>); D on the NMOS next to the output (stack
* nodes SG, SA<i>, SB<i>), the static inputs next to VSS. Outputs swing 0..VDDQ.
* Ports:
*   D        in   true data (DU of the tree, VDD levels)
*   EN       in   this leg's enable PUEN<k> (static, VDD levels)
*   CAL0..3  in   pull-up code PUCAL0..3 (static, VDD levels)
*   G C0..C3 out  to pod_leg_pu G, CAL0..CAL3 (active low)
*   VDDQ VSS supply
* Sizes: see pod_predrv's header.
.subckt pod_predrv_pu_leg D EN CAL0 CAL1 CAL2 CAL3 G C0 C1 C2 C3 VDDQ VSS
* G = NAND2(D, EN), for the 12.0u main PMOS: D NMOS 0.2*W next to G, EN NMOS 0.6*W, D PMOS 0.6*W, EN PMOS minimum
XMGND G D SG VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
XMGNE SG EN VSS VSS sg13_lv_nmos w=7.2u l=0.13u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
XMGPD G D VDDQ VDDQ sg13_lv_pmos w=7.2u l=0.13u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
XMGPE G EN VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C0 = NAND3(D, EN, CAL0), for the 1.76u cal PMOS: D NMOS 0.3*W, EN and CAL NMOS 0.6*W, D PMOS 0.6*W, EN and CAL PMOS minimum
XMC0ND C0 D SA0 VSS sg13_lv_nmos w=0.53u l=0.13u ng=1 as=0.1802p ad=0.1802p ps=1.74u pd=1.74u
XMC0NE SA0 EN SB0 VSS sg13_lv_nmos w=1.06u l=0.13u ng=1 as=0.3604p ad=0.3604p ps=2.8u pd=2.8u
XMC0NC SB0 CAL0 VSS VSS sg13_lv_nmos w=1.06u l=0.13u ng=1 as=0.3604p ad=0.3604p ps=2.8u pd=2.8u
XMC0PD C0 D VDDQ VDDQ sg13_lv_pmos w=1.06u l=0.13u ng=1 as=0.3604p ad=0.3604p ps=2.8u pd=2.8u
XMC0PE C0 EN VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC0PC C0 CAL0 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C1 = NAND3(D, EN, CAL1), for the 3.52u cal PMOS: D NMOS 0.3*W, EN and CAL NMOS 0.6*W, D PMOS 0.6*W, EN and CAL PMOS minimum
XMC1ND C1 D SA1 VSS sg13_lv_nmos w=1.06u l=0.13u ng=1 as=0.3604p ad=0.3604p ps=2.8u pd=2.8u
XMC1NE SA1 EN SB1 VSS sg13_lv_nmos w=2.11u l=0.13u ng=2 as=0.7174p ad=0.4009p ps=5.58u pd=2.87u
XMC1NC SB1 CAL1 VSS VSS sg13_lv_nmos w=2.11u l=0.13u ng=2 as=0.7174p ad=0.4009p ps=5.58u pd=2.87u
XMC1PD C1 D VDDQ VDDQ sg13_lv_pmos w=2.11u l=0.13u ng=2 as=0.7174p ad=0.4009p ps=5.58u pd=2.87u
XMC1PE C1 EN VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC1PC C1 CAL1 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C2 = NAND3(D, EN, CAL2), for the 7.04u cal PMOS: D NMOS 0.3*W, EN and CAL NMOS 0.6*W, D PMOS 0.6*W, EN and CAL PMOS minimum
XMC2ND C2 D SA2 VSS sg13_lv_nmos w=2.11u l=0.13u ng=2 as=0.7174p ad=0.4009p ps=5.58u pd=2.87u
XMC2NE SA2 EN SB2 VSS sg13_lv_nmos w=4.22u l=0.13u ng=3 as=1.0128p ad=1.0128p ps=7.0667u pd=7.0667u
XMC2NC SB2 CAL2 VSS VSS sg13_lv_nmos w=4.22u l=0.13u ng=3 as=1.0128p ad=1.0128p ps=7.0667u pd=7.0667u
XMC2PD C2 D VDDQ VDDQ sg13_lv_pmos w=4.22u l=0.13u ng=3 as=1.0128p ad=1.0128p ps=7.0667u pd=7.0667u
XMC2PE C2 EN VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC2PC C2 CAL2 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C3 = NAND3(D, EN, CAL3), for the 14.08u cal PMOS: D NMOS 0.3*W, EN and CAL NMOS 0.6*W, D PMOS 0.6*W, EN and CAL PMOS minimum
XMC3ND C3 D SA3 VSS sg13_lv_nmos w=4.22u l=0.13u ng=3 as=1.0128p ad=1.0128p ps=7.0667u pd=7.0667u
XMC3NE SA3 EN SB3 VSS sg13_lv_nmos w=8.45u l=0.13u ng=5 as=1.859p ad=1.859p ps=12.34u pd=12.34u
XMC3NC SB3 CAL3 VSS VSS sg13_lv_nmos w=8.45u l=0.13u ng=5 as=1.859p ad=1.859p ps=12.34u pd=12.34u
XMC3PD C3 D VDDQ VDDQ sg13_lv_pmos w=8.45u l=0.13u ng=5 as=1.859p ad=1.859p ps=12.34u pd=12.34u
XMC3PE C3 EN VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC3PC C3 CAL3 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pod_predrv_pu_leg

* pod_predrv_pd_leg -- the gates of one pull-down leg (part of pod_predrv, seven instances), on VDD
*
* Topology: G = NOR2(D, ENB); C<i> = NOR3(D, ENB, CB<i>); D on the PMOS next to the output (stack
* nodes SG, SA<i>, SB<i>), the static inputs next to VDD.
* Ports:
*   D        in   true data (DD of the tree)
*   ENB      in   this leg's enable, inverted (NOT PDEN<k>, static)
*   CB0..3   in   pull-down code, inverted (NOT PDCAL0..3, static)
*   G C0..C3 out  to pod_leg_pd G, CAL0..CAL3 (active high)
*   VDD VSS  supply
* Sizes: see pod_predrv's header.
.subckt pod_predrv_pd_leg D ENB CB0 CB1 CB2 CB3 G C0 C1 C2 C3 VDD VSS
* G = NOR2(D, ENB), for the 5.8u main NMOS: D PMOS 0.8*W next to G, ENB PMOS 2.4*W, D NMOS 0.6*W, ENB NMOS minimum
XMGPD G D SG VDD sg13_lv_pmos w=4.64u l=0.13u ng=3 as=1.1136p ad=1.1136p ps=7.6267u pd=7.6267u
XMGPE SG ENB VDD VDD sg13_lv_pmos w=13.92u l=0.13u ng=7 as=2.9431p ad=2.9431p ps=18.8686u pd=18.8686u
XMGND G D VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=2 as=1.1832p ad=0.6612p ps=8.32u pd=4.24u
XMGNE G ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C0 = NOR3(D, ENB, CB0), for the 0.68u cal NMOS: D PMOS 1.2*W, ENB and CB PMOS 2.4*W, D NMOS 0.6*W, ENB and CB NMOS minimum
XMC0PD C0 D SA0 VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 as=0.2788p ad=0.2788p ps=2.32u pd=2.32u
XMC0PE SA0 ENB SB0 VDD sg13_lv_pmos w=1.63u l=0.13u ng=1 as=0.5542p ad=0.5542p ps=3.94u pd=3.94u
XMC0PC SB0 CB0 VDD VDD sg13_lv_pmos w=1.63u l=0.13u ng=1 as=0.5542p ad=0.5542p ps=3.94u pd=3.94u
XMC0ND C0 D VSS VSS sg13_lv_nmos w=0.41u l=0.13u ng=1 as=0.1394p ad=0.1394p ps=1.5u pd=1.5u
XMC0NE C0 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC0NC C0 CB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C1 = NOR3(D, ENB, CB1), for the 1.36u cal NMOS: D PMOS 1.2*W, ENB and CB PMOS 2.4*W, D NMOS 0.6*W, ENB and CB NMOS minimum
XMC1PD C1 D SA1 VDD sg13_lv_pmos w=1.63u l=0.13u ng=1 as=0.5542p ad=0.5542p ps=3.94u pd=3.94u
XMC1PE SA1 ENB SB1 VDD sg13_lv_pmos w=3.26u l=0.13u ng=2 as=1.1084p ad=0.6194p ps=7.88u pd=4.02u
XMC1PC SB1 CB1 VDD VDD sg13_lv_pmos w=3.26u l=0.13u ng=2 as=1.1084p ad=0.6194p ps=7.88u pd=4.02u
XMC1ND C1 D VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.2788p ad=0.2788p ps=2.32u pd=2.32u
XMC1NE C1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC1NC C1 CB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C2 = NOR3(D, ENB, CB2), for the 2.72u cal NMOS: D PMOS 1.2*W, ENB and CB PMOS 2.4*W, D NMOS 0.6*W, ENB and CB NMOS minimum
XMC2PD C2 D SA2 VDD sg13_lv_pmos w=3.26u l=0.13u ng=2 as=1.1084p ad=0.6194p ps=7.88u pd=4.02u
XMC2PE SA2 ENB SB2 VDD sg13_lv_pmos w=6.53u l=0.13u ng=4 as=1.7305p ad=1.2407p ps=11.915u pd=8.05u
XMC2PC SB2 CB2 VDD VDD sg13_lv_pmos w=6.53u l=0.13u ng=4 as=1.7305p ad=1.2407p ps=11.915u pd=8.05u
XMC2ND C2 D VSS VSS sg13_lv_nmos w=1.63u l=0.13u ng=1 as=0.5542p ad=0.5542p ps=3.94u pd=3.94u
XMC2NE C2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC2NC C2 CB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C3 = NOR3(D, ENB, CB3), for the 5.44u cal NMOS: D PMOS 1.2*W, ENB and CB PMOS 2.4*W, D NMOS 0.6*W, ENB and CB NMOS minimum
XMC3PD C3 D SA3 VDD sg13_lv_pmos w=6.53u l=0.13u ng=4 as=1.7305p ad=1.2407p ps=11.915u pd=8.05u
XMC3PE SA3 ENB SB3 VDD sg13_lv_pmos w=13.06u l=0.13u ng=7 as=2.7613p ad=2.7613p ps=17.8857u pd=17.8857u
XMC3PC SB3 CB3 VDD VDD sg13_lv_pmos w=13.06u l=0.13u ng=7 as=2.7613p ad=2.7613p ps=17.8857u pd=17.8857u
XMC3ND C3 D VSS VSS sg13_lv_nmos w=3.26u l=0.13u ng=2 as=1.1084p ad=0.6194p ps=7.88u pd=4.02u
XMC3NE C3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC3NC C3 CB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pod_predrv_pd_leg
