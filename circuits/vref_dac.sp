* vref_dac: 6-bit reference for the read slicers, rppd ladder with a transmission-gate tree
*
* Topology
*   A ladder of 150 equal rppd units from VSS to VDDQ. The 64 taps are the nodes above units
*   72 to 135: TAPk = (72 + k)/150 * VDDQ, so VREF = 0.48 VDDQ + CODE * VDDQ/150, from
*   0.48 VDDQ (code 0) to 0.90 VDDQ (code 63), 8 mV steps at VDDQ = 1.2 V; code 33 is 0.70 VDDQ.
*   Equal units make every tap a ratio of unit counts, independent of sheet and contact resistance.
*   A binary tree of transmission gates picks the tap: level b (CODEb) joins each pair of nodes,
*   even node when CODEb = 0, odd node when CODEb = 1; six gates in series from tap to VREF.
*   Level shifting: the code comes from the VDD domain (the logic's register), the ladder and tree
*   sit on VDDQ, and the two supplies move independently (5 % either way each). Six level shifters
*   (vref_dac_ls, one a bit, at the DAC's code inputs) turn each VDD-level CODEb into VDDQ-level
*   drives CbT (true) and CbB (complement), and the tree's gates see only these. Driven straight from
*   CODEb (the first cut), a PMOS switch of the tree was held off by its gate at VDD against taps up
*   to 0.9 VDDQ: 6 mV of headroom at VDD 1.14 / VDDQ 1.26; from CbT it is 0.1 VDDQ
*   (docs/design-notes/vref-split-supply.md).
*   A cap_cmim decoupling capacitor at VREF holds VREF against the slicers' kickback.
*
* Hierarchy (the file is hand-written; the subcircuits below vref_dac are its own, used only here)
*   vref_dac_str8  eight ladder units in series, BOT to TOP. Nine instances XB0..XB8 make the 72
*                  units from VSS to TAP0 (boundary nodes LB8, LB16, .., LB64; the node above
*                  unit n is LBn, as in the ladder's unit count).
*   vref_dac_seg8  one segment of the tapped part: eight ladder units from its tap T0 (port BOT,
*                  TAP(8s)) up to the next segment's T0 (port TOP), its taps T0..T7, and the
*                  8:1 tree of levels 0 to 2 (C0T..C2T and C0B..C2B) from T0..T7 to its port OUT.
*                  Eight instances XS0..XS7 on the string between TAP0 and LT136, segment s
*                  giving TAP(8s)..TAP(8s+7) to S3_s.
*   vref_dac       the bottom string, the eight segments, the 14 units from LT136 to VDDQ written
*                  out (units 137 to 150; 14 is no multiple of 8), the top 8:1 tree (levels 3 to 5,
*                  C3T..C5T, C3B..C5B) from S3_0..S3_7 to VREF, the six level shifters and the
*                  decoupling.
*   vref_dac_ls    one code bit's level shifter, VDD level to VDDQ level (six instances XL0..XL5).
*   Every one of the 150 ladder units is the same rppd w=1u l=0.5u device, so the tap ratios stay
*   exact (a single long resistor for the bottom or top string would carry its contact
*   resistance once instead of 72 or 14 times, and would move every tap).
*
* Ports
*   CODE0..CODE5  in   static CMOS code from the VDD domain (0 or VDD), CODE0 least significant;
*                      VREF rises with CODE. Each pin is one level shifter's pass NMOS (a drain, about
*                      1 fF), not a gate: the driver must sink the shifter's weak keeper on a falling bit.
*   EN            in   enable, static CMOS from the VDD domain (the logic's vref_en): 1 = on; 0 (idle) opens
*                      the ladder at its foot (XMEN), so that it draws no current and VREF rises to VDDQ
*   VREF          out  to the INN inputs of the lane's four slicers (high impedance, decoupled)
*   VDDQ, VSS          ladder, tree and level-shifter supply (the reference tracks VDDQ); no VDD pin
*
* Sizes and reasons
*   Ladder units rppd w=1u l=0.5u (about 200 ohm each as simulated, 29.8 kohm in all): static
*     current 40.3 uA from VDDQ (48 uW at tt), counted in the energy per bit; 0.04 mA per um of
*     width, under the 0.3 mA/um density bound used here. Longer units would cut the current
*     and slow the settling. (Until 2026-12-19 this header gave 81 uA and 97 uW: the bench
*     vref_tt's current, which is that of its two DACs.)
*   Enable XMEN NMOS 20u / 0.13u (4 fingers), in series at the ladder's foot: about 16 ohm at tt
*     against 29.8 kohm, so it lifts the taps by at most 0.65 mV (code 0, tt), a twelfth of a step,
*     the same in training and mission. At the foot its gate needs only VDD levels (no level
*     shifter); at the top it would need VDDQ-level drive. Off, the ladder and the tree float up to
*     VDDQ through the top units, so VREF sits at VDDQ in idle and an exit starts from there.
*   Tree gates n 2u / p 4u, l = 0.13u: taps run from 0.58 V to 1.08 V, where an NMOS or a PMOS
*     alone would be weak, so every switch is a transmission gate; widths keep the six gates in
*     series to a few kohm for the settling time.
*   Level shifter (vref_dac_ls): pass NMOS 1u / 0.13u, gate at VDDQ, passes a 0 fully and a 1 up to
*     about VDDQ - Vtn (0.6 V or more at every corner and split); first inverter n 1u / p 0.3u, a
*     low switching threshold, so that this partial 1 turns it; keeper PMOS 0.3u / 0.5u, weak, so
*     the pass NMOS pulls X down against it on a falling bit; output inverters n 0.5u / p 1u (the
*     old code inverters' size), each driving up to 32 tree gates, static. Static current none but
*     leakage: the pass NMOS sees VDDQ - VDD (at most 0.12 V) between gate and source, sub-threshold.
*   Decoupling: two cap_cmim 36.5u x 36.5u (about 4 pF): slicer kickback at 600 MHz with four slicers
*     moves VREF by a few mV at most (see below); larger would slow the settling after a code step.
*
* Estimated wire loads (about 0.2 fF/um), each in the subcircuit where its net lives: a net inside
* one instance there, a net that joins instances in the subcircuit that joins them
*   Ladder nodes 3 um each (0.6 fF): vref_dac_str8 its 7 inner nodes, vref_dac_seg8 its taps
*   T1..T7, vref_dac the boundary nodes LB8..LB64, TAP0, TAP8, .., TAP56 and LT136..LT149.
*   Tree nodes 0.8 fF (level 1) to 8 fF (level 5), growing with the span: S1 0.8 fF and S2 1.6 fF
*   in vref_dac_seg8; S3 3 fF, S4 5 fF, S5 8 fF in vref_dac. Code complements 6 fF to 12 fF
*   across the tree, in vref_dac, and the true codes C0T..C5T beside them, the same 6 fF to 12 fF.
*   In vref_dac_ls: X and XB 2 um each, 0.4 fF. VREF's own route to the slicers is the lane's load.
*
* Simulated (schematic; benches/vref_tt.sp and vref_kick_tt.sp through benches/rx_check.py vref and
* split, 2026-12-19, with the level shifters; tt = tt, 27 degC, VDD = VDDQ = 1.2 V unless said)
*   Wake-up from idle (EN low long enough for VREF to reach VDDQ, then high; VREF loaded by a byte's
*   sixteen slicer inputs, 0.82 pF by estimate; ospod.char.idle, the sign-off bench model's idle step,
*   at the codes trained at each corner, run by hand 2026-12-19): within 4 mV (half a step) of the
*   final VREF 283 ns (tt, code 32), 357 ns (slow, code 33), 225 ns (fast, code 31); within 100 mV 77,
*   91 and 65 ns. The exit's count of word clocks follows from this in the model (idle_exit_word_clocks).
*   Every code by .op at tt (before the enable): VREF = 0.5760 V (code 0, 0.480 VDDQ) to 1.0800 V (code 63, 0.900 VDDQ),
*   steps 7.99 to 8.01 mV, within 0.01 mV of (72 + code)/150 VDDQ; monotonic.
*   Code 33 gives 0.8400 V = 0.700 VDDQ.
*   Static current 80.6 uA from VDDQ (97 uW) for the bench's two DACs (40.3 uA each), the same at
*   every code; the code drivers give less than 0.01 nA. With the enable: code 0 at 0.57665 V (+0.65 mV).
*   Settling at tt with 200 fF on VREF besides the decoupling: code 33 -> 34 within 4 mV (half a
*   step) after 16 ns, within 1 mV after 91 ns; 34 -> 0 within 4 mV after 357 ns, within 1 mV
*   after 440 ns (the slowest case: the gates are weakest at the lowest taps); 0 -> 63 within 4 mV
*   after 150 ns, within 1 mV after 188 ns. These times are to VREF at the end of each step's
*   window; for 34 -> 0 that end value (820 ns) is still 1.1 mV above code 0's DC VREF (tail time
*   constant about 90 ns). Before the level shifters (direct drive): 18 / 94, 357 / 439 and
*   148 / 187 ns; to the DC value, 34 -> 0 was within 4 mV after 379 ns and within 1 mV after
*   about 505 ns (extrapolated, past the bench's 500 ns window; not run again).
*   Split supplies at tt's process and temperature (`make vref-split`; docs/design-notes/
*   vref-split-supply.md has the table and every code's error): VDD 1.14 / VDDQ 1.26 and VDD 1.26 /
*   VDDQ 1.14 keep every code within 0.01 mV of (72 + code)/150 VDDQ, as the matched 1.14, 1.2 and
*   1.26 V do; VDDQ current 84.657 and 76.594 uA, equal to the matched cases of the same VDDQ;
*   settling to 1 mV 91 / 410 / 182 ns and 92 / 464 / 196 ns (33 -> 34 / 34 -> 0 / 0 -> 63), the
*   same as the matched cases of the same VDDQ. Slow and fast corners at both splits, DC only (64
*   codes): within 0.03 mV. One level shifter with 0.26 pF on each output: 0.70 to 1.51 ns from
*   CODE to CbT at tt, slow and fast, both splits and 1.2 V; static VDDQ current 0.12 to 0.52 nA.
*   Kickback at tt, code 33, four slicers at 600 MHz on two DQ PRBS7 streams (lane case: two slicers
*   on each strobe phase): VREF falls up to 12.5 mV below its unclocked value as the clocks start
*   and recovers over about 100 ns; after 30 ns, 5.6 mV peak-to-peak, and -6.7 to -4.3 mV at the
*   sampling edges; all 126 decisions right. All four slicers on one phase: up to 21.5 mV
*   excursion, 23.5 mV peak-to-peak (the lane should keep the two phases on each VREF). Not run at
*   the slow and fast corners or at split supplies.
*   The model's characterisation (ospod.char.rx.vref, a DC sweep of the codes) gives the same
*   VREF as the .op loop to the printed digits at tt; at slow 0.54723 / 0.79802 / 1.02601 V and at
*   fast 0.60479 / 0.88198 / 1.13399 V for codes 0 / 33 / 63.
*
.subckt vref_dac CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN VREF VDDQ VSS
* enable: the ladder's foot to VSS (XMEN, gate EN at VDD level); EN low in idle opens the ladder
XMEN LB0 EN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=33.66u pd=22.62u
Cw_LB0 LB0 VSS 1f
* decoupling capacitors at VREF, two of about 2 pF each
XCDEC1 VREF VSS cap_cmim w=36.5u l=36.5u
XCDEC2 VREF VSS cap_cmim w=36.5u l=36.5u
* code level shifters (vref_dac_ls), VDD-level CODEk to VDDQ-level CkT (true) and CkB (complement)
XL0 CODE0 C0T C0B VDDQ VSS vref_dac_ls
XL1 CODE1 C1T C1B VDDQ VSS vref_dac_ls
XL2 CODE2 C2T C2B VDDQ VSS vref_dac_ls
XL3 CODE3 C3T C3B VDDQ VSS vref_dac_ls
XL4 CODE4 C4T C4B VDDQ VSS vref_dac_ls
XL5 CODE5 C5T C5B VDDQ VSS vref_dac_ls
* ladder, bottom: units 1 to 72, LB0 (the enable's drain) to TAP0, nine strings of eight
XB0 LB0 LB8 VSS vref_dac_str8
XB1 LB8 LB16 VSS vref_dac_str8
XB2 LB16 LB24 VSS vref_dac_str8
XB3 LB24 LB32 VSS vref_dac_str8
XB4 LB32 LB40 VSS vref_dac_str8
XB5 LB40 LB48 VSS vref_dac_str8
XB6 LB48 LB56 VSS vref_dac_str8
XB7 LB56 LB64 VSS vref_dac_str8
XB8 LB64 TAP0 VSS vref_dac_str8
* ladder, tapped part: units 73 to 136, eight segments of eight taps and their 8:1 trees
*                  BOT   TOP   OUT  (code bits 0..2 and complements)
XS0 TAP0 TAP8 S3_0 C0T C1T C2T C0B C1B C2B VDDQ VSS vref_dac_seg8
XS1 TAP8 TAP16 S3_1 C0T C1T C2T C0B C1B C2B VDDQ VSS vref_dac_seg8
XS2 TAP16 TAP24 S3_2 C0T C1T C2T C0B C1B C2B VDDQ VSS vref_dac_seg8
XS3 TAP24 TAP32 S3_3 C0T C1T C2T C0B C1B C2B VDDQ VSS vref_dac_seg8
XS4 TAP32 TAP40 S3_4 C0T C1T C2T C0B C1B C2B VDDQ VSS vref_dac_seg8
XS5 TAP40 TAP48 S3_5 C0T C1T C2T C0B C1B C2B VDDQ VSS vref_dac_seg8
XS6 TAP48 TAP56 S3_6 C0T C1T C2T C0B C1B C2B VDDQ VSS vref_dac_seg8
XS7 TAP56 LT136 S3_7 C0T C1T C2T C0B C1B C2B VDDQ VSS vref_dac_seg8
* ladder, top: units 137 to 150, LT136 to VDDQ (LTn is the node above unit n)
XR137 LT137 LT136 VSS rppd w=1u l=0.5u b=0
XR138 LT138 LT137 VSS rppd w=1u l=0.5u b=0
XR139 LT139 LT138 VSS rppd w=1u l=0.5u b=0
XR140 LT140 LT139 VSS rppd w=1u l=0.5u b=0
XR141 LT141 LT140 VSS rppd w=1u l=0.5u b=0
XR142 LT142 LT141 VSS rppd w=1u l=0.5u b=0
XR143 LT143 LT142 VSS rppd w=1u l=0.5u b=0
XR144 LT144 LT143 VSS rppd w=1u l=0.5u b=0
XR145 LT145 LT144 VSS rppd w=1u l=0.5u b=0
XR146 LT146 LT145 VSS rppd w=1u l=0.5u b=0
XR147 LT147 LT146 VSS rppd w=1u l=0.5u b=0
XR148 LT148 LT147 VSS rppd w=1u l=0.5u b=0
XR149 LT149 LT148 VSS rppd w=1u l=0.5u b=0
XR150 VDDQ LT149 VSS rppd w=1u l=0.5u b=0
* top tree, levels 3 to 5: level b joins node pairs (2j: CODEb = 0, 2j+1: CODEb = 1) into node j
* of level b+1; S3_s is segment s's output
XM3_0LN S3_0 C3B S4_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_0LP S3_0 C3T S4_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_0HN S3_1 C3T S4_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_0HP S3_1 C3B S4_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_1LN S3_2 C3B S4_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_1LP S3_2 C3T S4_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_1HN S3_3 C3T S4_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_1HP S3_3 C3B S4_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_2LN S3_4 C3B S4_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_2LP S3_4 C3T S4_2 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_2HN S3_5 C3T S4_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_2HP S3_5 C3B S4_2 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_3LN S3_6 C3B S4_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_3LP S3_6 C3T S4_3 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_3HN S3_7 C3T S4_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_3HP S3_7 C3B S4_3 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4_0LN S4_0 C4B S5_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_0LP S4_0 C4T S5_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4_0HN S4_1 C4T S5_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_0HP S4_1 C4B S5_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4_1LN S4_2 C4B S5_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_1LP S4_2 C4T S5_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4_1HN S4_3 C4T S5_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_1HP S4_3 C4B S5_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_0LN S5_0 C5B VREF VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5_0LP S5_0 C5T VREF VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_0HN S5_1 C5T VREF VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5_0HP S5_1 C5B VREF VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* estimated wire loads (0.2 fF/um)
* ladder nodes between the strings and segments: 3 um of metal each, 0.6 fF
Cw_LB8 LB8 VSS 0.6f
Cw_LB16 LB16 VSS 0.6f
Cw_LB24 LB24 VSS 0.6f
Cw_LB32 LB32 VSS 0.6f
Cw_LB40 LB40 VSS 0.6f
Cw_LB48 LB48 VSS 0.6f
Cw_LB56 LB56 VSS 0.6f
Cw_LB64 LB64 VSS 0.6f
Cw_TAP0 TAP0 VSS 0.6f
Cw_TAP8 TAP8 VSS 0.6f
Cw_TAP16 TAP16 VSS 0.6f
Cw_TAP24 TAP24 VSS 0.6f
Cw_TAP32 TAP32 VSS 0.6f
Cw_TAP40 TAP40 VSS 0.6f
Cw_TAP48 TAP48 VSS 0.6f
Cw_TAP56 TAP56 VSS 0.6f
* ladder nodes of the top string, 0.6 fF each
Cw_LT136 LT136 VSS 0.6f
Cw_LT137 LT137 VSS 0.6f
Cw_LT138 LT138 VSS 0.6f
Cw_LT139 LT139 VSS 0.6f
Cw_LT140 LT140 VSS 0.6f
Cw_LT141 LT141 VSS 0.6f
Cw_LT142 LT142 VSS 0.6f
Cw_LT143 LT143 VSS 0.6f
Cw_LT144 LT144 VSS 0.6f
Cw_LT145 LT145 VSS 0.6f
Cw_LT146 LT146 VSS 0.6f
Cw_LT147 LT147 VSS 0.6f
Cw_LT148 LT148 VSS 0.6f
Cw_LT149 LT149 VSS 0.6f
* tree nodes of levels 3 to 5: from the segments' outputs across the tapped part, 15 um to 40 um
Cw_S3_0 S3_0 VSS 3.0f
Cw_S3_1 S3_1 VSS 3.0f
Cw_S3_2 S3_2 VSS 3.0f
Cw_S3_3 S3_3 VSS 3.0f
Cw_S3_4 S3_4 VSS 3.0f
Cw_S3_5 S3_5 VSS 3.0f
Cw_S3_6 S3_6 VSS 3.0f
Cw_S3_7 S3_7 VSS 3.0f
Cw_S4_0 S4_0 VSS 5.0f
Cw_S4_1 S4_1 VSS 5.0f
Cw_S4_2 S4_2 VSS 5.0f
Cw_S4_3 S4_3 VSS 5.0f
Cw_S5_0 S5_0 VSS 8.0f
Cw_S5_1 S5_1 VSS 8.0f
* code complements: 30 um to 60 um across the tree, 6 fF to 12 fF (C0B..C2B run through all
* eight segments)
Cw_C0B C0B VSS 12f
Cw_C1B C1B VSS 11f
Cw_C2B C2B VSS 10f
Cw_C3B C3B VSS 9f
Cw_C4B C4B VSS 8f
Cw_C5B C5B VSS 7f
* true codes: the same routes beside the complements, 6 fF to 12 fF
Cw_C0T C0T VSS 12f
Cw_C1T C1T VSS 11f
Cw_C2T C2T VSS 10f
Cw_C3T C3T VSS 9f
Cw_C4T C4T VSS 8f
Cw_C5T C5T VSS 7f
.ends vref_dac

* vref_dac_str8: eight ladder units in series from BOT to TOP, inner nodes N1..N7 (the node above
* unit i of the string is Ni). The same rppd w=1u l=0.5u unit as everywhere in the ladder.
* Ports: BOT, TOP (ladder), VSS (substrate of the units, wire loads).
.subckt vref_dac_str8 BOT TOP VSS
XR1 N1 BOT VSS rppd w=1u l=0.5u b=0
XR2 N2 N1 VSS rppd w=1u l=0.5u b=0
XR3 N3 N2 VSS rppd w=1u l=0.5u b=0
XR4 N4 N3 VSS rppd w=1u l=0.5u b=0
XR5 N5 N4 VSS rppd w=1u l=0.5u b=0
XR6 N6 N5 VSS rppd w=1u l=0.5u b=0
XR7 N7 N6 VSS rppd w=1u l=0.5u b=0
XR8 TOP N7 VSS rppd w=1u l=0.5u b=0
* estimated wire loads: inner ladder nodes, 3 um of metal each, 0.6 fF
Cw_N1 N1 VSS 0.6f
Cw_N2 N2 VSS 0.6f
Cw_N3 N3 VSS 0.6f
Cw_N4 N4 VSS 0.6f
Cw_N5 N5 VSS 0.6f
Cw_N6 N6 VSS 0.6f
Cw_N7 N7 VSS 0.6f
.ends vref_dac_str8

* vref_dac_seg8: one segment of the tapped ladder, eight units with their eight taps and the 8:1
* tree of levels 0 to 2.
*   Ladder: BOT = T0, units up through T1..T7 to TOP (the next segment's T0, or LT136 above the
*   last segment); the segment taps T0..T7, not TOP.
*   Tree: level 0 joins (T2i, T2i+1) into S1_i on CODE0, level 1 (S1_2i, S1_2i+1) into S2_i on
*   CODE1, level 2 (S2_0, S2_1) into OUT on CODE2; the even node passes when the bit is 0, the odd
*   node when it is 1. Each switch is a transmission gate, n 2u / p 4u, l = 0.13u (sizes and
*   reasons in vref_dac's header): L side NMOS gate CkB, PMOS gate CkT; H side NMOS gate CkT,
*   PMOS gate CkB.
* Ports: BOT TOP (ladder), OUT (to the top tree, S3_s), C0T..C2T and C0B..C2B (VDDQ-level code bits and
*   complements from vref_dac's level shifters), VDDQ (PMOS bodies), VSS.
.subckt vref_dac_seg8 BOT TOP OUT C0T C1T C2T C0B C1B C2B VDDQ VSS
* ladder units, T0 = BOT
XR1 T1 BOT VSS rppd w=1u l=0.5u b=0
XR2 T2 T1 VSS rppd w=1u l=0.5u b=0
XR3 T3 T2 VSS rppd w=1u l=0.5u b=0
XR4 T4 T3 VSS rppd w=1u l=0.5u b=0
XR5 T5 T4 VSS rppd w=1u l=0.5u b=0
XR6 T6 T5 VSS rppd w=1u l=0.5u b=0
XR7 T7 T6 VSS rppd w=1u l=0.5u b=0
XR8 TOP T7 VSS rppd w=1u l=0.5u b=0
* level 0 (CODE0): taps to S1_0..S1_3
XM0_0LN BOT C0B S1_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_0LP BOT C0T S1_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_0HN T1 C0T S1_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_0HP T1 C0B S1_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_1LN T2 C0B S1_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_1LP T2 C0T S1_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_1HN T3 C0T S1_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_1HP T3 C0B S1_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_2LN T4 C0B S1_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_2LP T4 C0T S1_2 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_2HN T5 C0T S1_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_2HP T5 C0B S1_2 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_3LN T6 C0B S1_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_3LP T6 C0T S1_3 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_3HN T7 C0T S1_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_3HP T7 C0B S1_3 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* level 1 (CODE1): S1 to S2_0, S2_1
XM1_0LN S1_0 C1B S2_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_0LP S1_0 C1T S2_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_0HN S1_1 C1T S2_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_0HP S1_1 C1B S2_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_1LN S1_2 C1B S2_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_1LP S1_2 C1T S2_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_1HN S1_3 C1T S2_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_1HP S1_3 C1B S2_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* level 2 (CODE2): S2 to OUT
XM2_0LN S2_0 C2B OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_0LP S2_0 C2T OUT VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_0HN S2_1 C2T OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_0HP S2_1 C2B OUT VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* estimated wire loads (0.2 fF/um)
* taps T1..T7 inside the segment: 3 um of metal each, 0.6 fF (T0 = BOT is loaded in vref_dac)
Cw_T1 T1 VSS 0.6f
Cw_T2 T2 VSS 0.6f
Cw_T3 T3 VSS 0.6f
Cw_T4 T4 VSS 0.6f
Cw_T5 T5 VSS 0.6f
Cw_T6 T6 VSS 0.6f
Cw_T7 T7 VSS 0.6f
* tree nodes: level 1 about 4 um (0.8 fF), level 2 about 8 um (1.6 fF)
Cw_S1_0 S1_0 VSS 0.8f
Cw_S1_1 S1_1 VSS 0.8f
Cw_S1_2 S1_2 VSS 0.8f
Cw_S1_3 S1_3 VSS 0.8f
Cw_S2_0 S2_0 VSS 1.6f
Cw_S2_1 S2_1 VSS 1.6f
.ends vref_dac_seg8

* vref_dac_ls: one code bit's level shifter from the VDD domain to VDDQ (pass NMOS and half latch).
*   MNP, gate at VDDQ, passes IN (0 or VDD) to X: a 0 fully, a 1 up to about VDDQ - Vtn; the
*   low-threshold inverter MN1/MP1 turns XB low, which turns on the keeper MPK and lifts X to VDDQ.
*   Falling IN pulls X down through MNP against the weak keeper. MN2/MP2 give OUTT = IN at VDDQ
*   level, MN3/MP3 OUTB its complement.
* Ports: IN (code bit from the VDD-domain register, 0 or VDD), OUTT, OUTB (0 or VDDQ), VDDQ, VSS.
.subckt vref_dac_ls IN OUTT OUTB VDDQ VSS
XMNP X VDDQ IN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPK X XB VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 XB X VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 XB X VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 OUTT XB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 OUTT XB VDDQ VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 OUTB OUTT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3 OUTB OUTT VDDQ VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* estimated wire loads: X and XB, 2 um each inside the shifter
Cw_X X VSS 0.4f
Cw_XB XB VSS 0.4f
.ends vref_dac_ls
