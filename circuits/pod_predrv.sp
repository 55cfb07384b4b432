* pod_predrv -- pre-driver of the POD driver: per-leg gating of data, leg enable and code (ospod)
*
* Topology (static CMOS, sg13_lv devices, l = 0.13u):
*   data tree   D -> I1 -> I2 -> I3 -> I4D -> DD (true D, to the seven pull-down gate drivers)
*                                \-> I4U -> DU (true D, to the seven pull-up gate drivers); all on VDD
*   legs        seven pod_predrv_pu_leg (XPU0..XPU6, on VDDQ) on DU and seven pod_predrv_pd_leg
*               (XPD0..XPD6, on VDD) on DD, one per driver leg k.
*   in pod_predrv_pu_leg (leg k; EN = PUEN<k>, CAL<i> = PUCAL<i>), on VDDQ, one shared NMOS stack:
*     G = NAND2(D, EN) through the stack G - D - SG - EN - VSS; C<i> = G passed by an NMOS switch that CAL<i>
*     turns on, so C<i> = NAND3(D, EN, CAL<i>); each output has its own PMOS from D, EN (and CAL<i>), which
*     pull it up and hold a disabled output at VDDQ.                     -> PU<k>G, PU<k>C<i>
*   in pod_predrv_pd_leg (leg k; ENB = NOT PDEN<k>, CB<i> = NOT PDCAL<i>, inverted once in the top cell), on VDD,
*     the dual: G = NOR2(D, ENB) through the PMOS stack VDD - ENB - SG - D - G; C<i> = G passed by a PMOS switch
*     that CB<i> = 0 turns on, so C<i> = NOR3(D, ENB, CB<i>); each output has its own NMOS from D, ENB (and
*     CB<i>).                                                             -> PD<k>G, PD<k>C<i>
*   So pull-up leg k (gates active low) is on when D = 1 and PUEN<k> = 1, its cal FET i also needs
*   PUCAL<i> = 1; pull-down leg k (gates active high) is on when D = 0 and PDEN<k> = 1, its cal FET i also
*   needs PDCAL<i> = 1. All enables 0 = hi-Z (PU gates at VDDQ, PD gates at 0).
*   Why one stack a leg: a leg's five gates switch together (one D), so the data and enable devices of the
*   five NAND3 / NOR3 stacks of the first static-gating cut are one pair sized for their sum; only the code
*   switch stays per output. 20 transistors a leg instead of 28; the outputs keep full levels (a disabled
*   or uncoded output is held by its own PMOS to VDDQ, or NMOS to VSS).
*
* Break-before-make: NOT built (pending: predrv-break-before-make). Five sensed interlocks were simulated
*   (the pull-up's turn-on gated by the pull-down's sensed main gate and the reverse, at the branches DU / DD
*   and leg by leg; design note predrv-layout): each removed the overlap but left the pad at VDDQ/2 for two
*   gate delays between the sides, which the 0.4-0.6 VDDQ slew into 25 ohm to VDDQ/2 pays in full (1.5 to
*   3.0 V/ns rising at tt on the schematic, against 10.7 without the interlock). What overlap is left is held
*   under the shoot-through row by sizing (turn-off stronger than turn-on, and the pull-down branch's rising edge
*   ahead of the pull-up branch's, below): extracted on the repaired leg array, 1.49 / 1.25 / 1.79 % of a UI's
*   charge at tt / slow / fast (the row allows 2 %), of which about 0.3 % is the displacement current
*   through the other side's drain junctions that a break-before-make driver also carries (0.32 % in the
*   interlocked attempts, schematic).
*
* Split supplies (VDD and VDDQ each 1.2 V +/-5 %, independently): the pull-up legs' sources sit on VDDQ,
*   so their gates must swing to VDDQ, or an off leg sees |Vgs| = VDDQ - VDD (up to 0.12 V) and
*   leaks (24 times more at VDD 1.14 / VDDQ 1.26 at tt in the first cut, whose gates came from VDD).
*   The pull-up gate drivers (pod_predrv_pu_leg) are therefore on VDDQ, so every pull-up gate swings
*   0..VDDQ; the supply boundary is at their inputs. Their inputs (DU and the static PUEN, PUCAL) stay
*   VDD levels: no shifter is used, because the largest difference, 0.12 V, is far below the PMOS
*   threshold, so an input high at VDD under VDDQ leaves the PMOS it drives at |Vgs| <= 0.12 V
*   (subthreshold), and only where that gate's output is low (an enabled leg driving high) does it
*   draw current. The static inputs' PMOS are of minimum size (they only hold a disabled gate high).
*   Putting the boundary here and not at the tree's last inverter keeps one stage on VDDQ in the
*   pull-up path against none in the pull-down path (design note driver-split-supplies).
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
*   VDD VDDQ VSS      supply
*
* Sizes and reasons (W = width of the leg FET that an output drives, as the legs are now drawn: pull-up
* 9.6/2.14/4.28/8.56/17.12 um, sum 41.7 um; pull-down 5.28/0.8/1.6/3.2/6.4 um, sum 17.28 um, for G/C0..C3):
*   pull-up: stack D NMOS 0.25 x 41.7, EN NMOS 0.5 x 41.7 (one in series of 0.167 x the sum), the switch
*     NMOS 0.6 x W (C<i>'s path 0.13 x W; the NAND3 of a stack an output had 0.15 x W); the D PMOS 0.9 x W of its
*     output (the turn-off edge); EN and CAL PMOS minimum (0.3u: they only hold a disabled output).
*   pull-down: stack D PMOS 0.9 x 17.28, ENB PMOS 1.8 x 17.28 (0.6 x the sum), the switch PMOS 2.4 x W (C<i>'s
*     path 0.48 x W; the NOR3 had 0.6 x W); the D NMOS 1.0 x W (turn-off); ENB and CB NMOS minimum.
*   Turn-off stronger than turn-on (0.9 and 1.0 x W against 0.13 and 0.48 x W): a side's gates must cross
*     two thirds of the swing to turn it off and one third to turn the other side on, so the leaving side
*     gets the stronger device; set on the extraction for the shoot-through row (0.6 x W both, the strengths
*     of the first cut, gave 2.45 % at tt and 2.77 % at fast, extracted; design note predrv-layout).
*   The turn-on strengths set the DQ slew, with margin over the specification's 2.5 V/ns (the lowest,
*     extracted: 2.95 V/ns falling at slow, 3.41 rising).
*   Tree: I1 0.6u/1.2u, I2 3u/6u, I3 12u/24u, I4U 24u/72u, I4D 20u/88.2u. The branches' PMOS are three times
*     their NMOS or more: the rising DU (the pull-up's turn-on, the pad's rising edge) carries the larger load
*     (the pull-up gates' D devices and about 170 fF of drawn wire) and set the duty distortion at slow (32.4 ps
*     with 48u; 0.9 ps with 72u, extracted); the rising DD (the pull-down's turn-off) is made faster still, so
*     that on the pad's rising edge the pull-down leaves before the pull-up arrives: with I4D's PMOS at 60u
*     the rising edge's shoot-through read 2.317 % at fast on the repaired leg array (the row allows 2 %); at
*     88.2u (18 fingers of 4.9 um, the tree block's column width) see the design note predrv-layout, last
*     section (the larger D3 load also slows DU a little: less rising slew, more duty distortion).
*   Static inversions ENB<k>, CB<i>: minimum inverters (0.3u/0.5u), not timing-critical.
*   Finger widths of at most 4 um (fewer fingers: Magic's extraction gives one device a finger), but I4D's PMOS:
*     4.9 um, so that its 18 fingers fit the tree block's column as I4U's do.
*
* Transistor count: 312 (10 tree, 22 static inverters, 7 x 20 pull-up gates, 7 x 20 pull-down gates),
*   against 424 with a stack an output (and 584 in the first cut). Four drivers in the lane's write deck:
*   1248 instead of 1696.
*
* Wire loads: none. The cell is drawn (layout/pod_predrv.py) and its extraction carries its wires; its outputs
*   end on the places of the leg array's gate pins, so pod_driver's 5 fF estimates on the 70 nets between the
*   two blocks are gone too.
*
* Simulated: the sign-off bench predrv (ospod/predrv.py: the extracted pre-driver driving the extracted leg
*   array, seven legs into 25 ohm to VDDQ/2 at DQ with no pad, data from the kit cell sg13g2_buf_2, codes from the
*   bench's own search on the array); the figures, per corner, and the split supplies are in the design note
*   predrv-layout. The driver as a whole (pod_driver's benches): see pod_driver's header.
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
* data tree, on VDD: D1 = NOT D, D2 = D, D3 = NOT D, DU = DD = D (the two branches)
XMI1N D1 D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI1P D1 D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMI2N D2 D1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMI2P D2 D1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMI3N D3 D2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMI3P D3 D2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMI4UN DU D3 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMI4UP DU D3 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
XMI4DN DD D3 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
XMI4DP DD D3 VDD VDD sg13_lv_pmos w=88.2u l=0.13u ng=18 as=18.23p ad=16.76p ps=105.44u pd=95.04u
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
* leg k: pod_predrv_pu_leg on DU (its five gates on VDDQ) and pod_predrv_pd_leg on DD (its five gates on VDD)
XPU0 DU PUEN0 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU0G PU0C0 PU0C1 PU0C2 PU0C3 VDDQ VSS pod_predrv_pu_leg
XPD0 DD ENB0 CB0 CB1 CB2 CB3 PD0G PD0C0 PD0C1 PD0C2 PD0C3 VDD VSS pod_predrv_pd_leg
XPU1 DU PUEN1 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU1G PU1C0 PU1C1 PU1C2 PU1C3 VDDQ VSS pod_predrv_pu_leg
XPD1 DD ENB1 CB0 CB1 CB2 CB3 PD1G PD1C0 PD1C1 PD1C2 PD1C3 VDD VSS pod_predrv_pd_leg
XPU2 DU PUEN2 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU2G PU2C0 PU2C1 PU2C2 PU2C3 VDDQ VSS pod_predrv_pu_leg
XPD2 DD ENB2 CB0 CB1 CB2 CB3 PD2G PD2C0 PD2C1 PD2C2 PD2C3 VDD VSS pod_predrv_pd_leg
XPU3 DU PUEN3 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU3G PU3C0 PU3C1 PU3C2 PU3C3 VDDQ VSS pod_predrv_pu_leg
XPD3 DD ENB3 CB0 CB1 CB2 CB3 PD3G PD3C0 PD3C1 PD3C2 PD3C3 VDD VSS pod_predrv_pd_leg
XPU4 DU PUEN4 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU4G PU4C0 PU4C1 PU4C2 PU4C3 VDDQ VSS pod_predrv_pu_leg
XPD4 DD ENB4 CB0 CB1 CB2 CB3 PD4G PD4C0 PD4C1 PD4C2 PD4C3 VDD VSS pod_predrv_pd_leg
XPU5 DU PUEN5 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU5G PU5C0 PU5C1 PU5C2 PU5C3 VDDQ VSS pod_predrv_pu_leg
XPD5 DD ENB5 CB0 CB1 CB2 CB3 PD5G PD5C0 PD5C1 PD5C2 PD5C3 VDD VSS pod_predrv_pd_leg
XPU6 DU PUEN6 PUCAL0 PUCAL1 PUCAL2 PUCAL3 PU6G PU6C0 PU6C1 PU6C2 PU6C3 VDDQ VSS pod_predrv_pu_leg
XPD6 DD ENB6 CB0 CB1 CB2 CB3 PD6G PD6C0 PD6C1 PD6C2 PD6C3 VDD VSS pod_predrv_pd_leg
.ends pod_predrv

.subckt pod_predrv_pu_leg D EN CAL0 CAL1 CAL2 CAL3 G C0 C1 C2 C3 VDDQ VSS
* the five gates on VDDQ: the shared NMOS stack (G - D - SG - EN - VSS), G's PMOS
XMND G D SG VSS sg13_lv_nmos w=10.44u l=0.13u ng=3 as=2.506p ad=2.506p ps=15.36u pd=15.36u
XMNE SG EN VSS VSS sg13_lv_nmos w=20.88u l=0.13u ng=6 as=5.011p ad=3.967p ps=30.72u pd=23.16u
XMGPD G D VDDQ VDDQ sg13_lv_pmos w=8.64u l=0.13u ng=3 as=2.074p ad=2.074p ps=12.96u pd=12.96u
XMGPE G EN VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C0: the switch from G (CAL0); the D, EN and CAL0 PMOS
XMC0NC C0 CAL0 G VSS sg13_lv_nmos w=1.29u l=0.13u ng=1 as=0.4386p ad=0.4386p ps=3.26u pd=3.26u
XMC0PD C0 D VDDQ VDDQ sg13_lv_pmos w=1.93u l=0.13u ng=1 as=0.6562p ad=0.6562p ps=4.54u pd=4.54u
XMC0PE C0 EN VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC0PC C0 CAL0 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C1: the switch from G (CAL1); the D, EN and CAL1 PMOS
XMC1NC C1 CAL1 G VSS sg13_lv_nmos w=2.57u l=0.13u ng=1 as=0.8738p ad=0.8738p ps=5.82u pd=5.82u
XMC1PD C1 D VDDQ VDDQ sg13_lv_pmos w=3.86u l=0.13u ng=1 as=1.312p ad=1.312p ps=8.4u pd=8.4u
XMC1PE C1 EN VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC1PC C1 CAL1 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C2: the switch from G (CAL2); the D, EN and CAL2 PMOS
XMC2NC C2 CAL2 G VSS sg13_lv_nmos w=5.14u l=0.13u ng=2 as=1.748p ad=0.9766p ps=11.64u pd=5.9u
XMC2PD C2 D VDDQ VDDQ sg13_lv_pmos w=7.72u l=0.13u ng=2 as=2.625p ad=1.467p ps=16.8u pd=8.48u
XMC2PE C2 EN VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC2PC C2 CAL2 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C3: the switch from G (CAL3); the D, EN and CAL3 PMOS
XMC3NC C3 CAL3 G VSS sg13_lv_nmos w=10.29u l=0.13u ng=3 as=2.47p ad=2.47p ps=15.16u pd=15.16u
XMC3PD C3 D VDDQ VDDQ sg13_lv_pmos w=15.44u l=0.13u ng=4 as=4.092p ad=2.934p ps=25.28u pd=16.96u
XMC3PE C3 EN VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC3PC C3 CAL3 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pod_predrv_pu_leg

.subckt pod_predrv_pd_leg D ENB CB0 CB1 CB2 CB3 G C0 C1 C2 C3 VDD VSS
* the five gates on VDD: the shared PMOS stack (G - D - SG - ENB - VDD), G's NMOS
XMPD G D SG VDD sg13_lv_pmos w=15.56u l=0.13u ng=4 as=4.123p ad=2.956p ps=25.46u pd=17.08u
XMPE SG ENB VDD VDD sg13_lv_pmos w=31.12u l=0.13u ng=8 as=7.08p ad=5.913p ps=42.54u pd=34.16u
XMGND G D VSS VSS sg13_lv_nmos w=5.28u l=0.13u ng=2 as=1.795p ad=1.003p ps=11.92u pd=6.04u
XMGNE G ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C0: the switch from G (CB0); the D, ENB and CB0 NMOS
XMC0PC C0 CB0 G VDD sg13_lv_pmos w=1.92u l=0.13u ng=1 as=0.6528p ad=0.6528p ps=4.52u pd=4.52u
XMC0ND C0 D VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMC0NE C0 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC0NC C0 CB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C1: the switch from G (CB1); the D, ENB and CB1 NMOS
XMC1PC C1 CB1 G VDD sg13_lv_pmos w=3.84u l=0.13u ng=1 as=1.306p ad=1.306p ps=8.36u pd=8.36u
XMC1ND C1 D VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMC1NE C1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC1NC C1 CB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C2: the switch from G (CB2); the D, ENB and CB2 NMOS
XMC2PC C2 CB2 G VDD sg13_lv_pmos w=7.68u l=0.13u ng=2 as=2.611p ad=1.459p ps=16.72u pd=8.44u
XMC2ND C2 D VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMC2NE C2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC2NC C2 CB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* C3: the switch from G (CB3); the D, ENB and CB3 NMOS
XMC3PC C3 CB3 G VDD sg13_lv_pmos w=15.36u l=0.13u ng=4 as=4.07p ad=2.918p ps=25.16u pd=16.88u
XMC3ND C3 D VSS VSS sg13_lv_nmos w=6.4u l=0.13u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u
XMC3NE C3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC3NC C3 CB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pod_predrv_pd_leg
