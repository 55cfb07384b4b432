* vref_dac: 6-bit reference for the read slicers, rppd ladder with a transmission-gate tree
*
* Topology
*   A ladder of 150 equal rppd units from VSS to VDDQ. The 64 taps are the nodes above units
*   72 to 135: TAPk = (72 + k)/150 * VDDQ, so VREF = 0.48 VDDQ + CODE * VDDQ/150, from
*   0.48 VDDQ (code 0) to 0.90 VDDQ (code 63), 8 mV steps at VDDQ = 1.2 V; code 33 is 0.70 VDDQ.
*   Equal units make every tap a ratio of unit counts, independent of sheet and contact resistance.
*   A binary tree of transmission gates picks the tap: level b (CODEb) joins each pair of nodes,
*   even node when CODEb = 0, odd node when CODEb = 1; six gates in series from tap to VREF.
*   Six inverters on VDDQ make the code complements C0B..C5B.
*   A cap_cmim decoupling capacitor at VREF holds VREF against the slicers' kickback.
*
* Ports
*   CODE0..CODE5  in   static CMOS code (0 or VDD), CODE0 least significant; VREF rises with CODE
*   VREF          out  to the INN inputs of the lane's four slicers (high impedance, decoupled)
*   VDDQ, VSS          ladder supply (the reference tracks VDDQ)
*
* Sizes and reasons
*   Ladder units rppd w=1u l=0.5u (about 100 ohm each as simulated, 14.9 kohm in all): static
*     current 81 uA from VDDQ (97 uW at tt), counted in the energy per bit; 0.08 mA per um of
*     width, under the 0.3 mA/um density bound used here. Longer units would cut the current
*     and slow the settling.
*   Tree gates n 2u / p 4u, l = 0.13u: taps run from 0.58 V to 1.08 V, where an NMOS or a PMOS
*     alone would be weak, so every switch is a transmission gate; widths keep the six gates in
*     series to a few kohm for the settling time.
*   Code inverters n 0.5u / p 1u: static, drive up to 64 gates.
*   Decoupling: two cap_cmim 36.5u x 36.5u (about 4 pF): slicer kickback at 600 MHz with four slicers
*     moves VREF by a few mV at most (see below); larger would slow the settling after a code step.
*
* Estimated wire loads (about 0.2 fF/um)
*   Ladder nodes 3 um each (0.6 fF); tree nodes 0.8 fF (level 1) to 8 fF (level 5), growing with
*   the span; code complements 6 fF to 12 fF across the tree. VREF's own route to the slicers is
*   the lane's load.
*
* The repetitive device lines (150 units, 126 gates, wire loads) were written by a short loop.
*
* Simulated (schematic, tt; benches/vref_tt.sp and vref_kick_tt.sp)
*   Every code by .op: VREF = 0.5760 V (code 0, 0.480 VDDQ) to 1.0800 V (code 63, 0.900 VDDQ),
*   steps 7.99 to 8.01 mV, within 0.01 mV of (72 + code)/150 VDDQ; monotonic.
*   Code 33 gives 0.8400 V = 0.700 VDDQ.
*   Static current 80.6 uA from VDDQ (97 uW), the same at every code.
*   Settling with 200 fF on VREF besides the decoupling: code 33 -> 34 within 4 mV (half a step)
*   after 18 ns, within 1 mV after 94 ns; 34 -> 0 within 4 mV after 357 ns, within 1 mV after
*   439 ns (the slowest case: the gates are weakest at the lowest taps); 0 -> 63 within 4 mV after
*   148 ns, within 1 mV after 187 ns.
*   Kickback, code 33, four slicers at 600 MHz on two DQ PRBS7 streams (lane case: two slicers on
*   each strobe phase): VREF falls up to 12.5 mV below its unclocked value as the clocks start and
*   recovers over about 100 ns; after 30 ns, 5.6 mV peak-to-peak, and -6.8 to -4.3 mV at the
*   sampling edges; all 126 decisions right. All four slicers on one phase: up to 21.5 mV
*   excursion, 23.5 mV peak-to-peak (the lane should keep the two phases on each VREF).
*
.subckt vref_dac CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VREF VDDQ VSS
* decoupling capacitors at VREF, two of about 2 pF each
XCDEC1 VREF VSS cap_cmim w=36.5u l=36.5u
XCDEC2 VREF VSS cap_cmim w=36.5u l=36.5u
* ladder: 150 equal rppd units w=1u l=0.5u, VSS to VDDQ; TAPk = (72 + k)/150 * VDDQ
XR1 LB1 VSS VSS rppd w=1u l=0.5u b=0
XR2 LB2 LB1 VSS rppd w=1u l=0.5u b=0
XR3 LB3 LB2 VSS rppd w=1u l=0.5u b=0
XR4 LB4 LB3 VSS rppd w=1u l=0.5u b=0
XR5 LB5 LB4 VSS rppd w=1u l=0.5u b=0
XR6 LB6 LB5 VSS rppd w=1u l=0.5u b=0
XR7 LB7 LB6 VSS rppd w=1u l=0.5u b=0
XR8 LB8 LB7 VSS rppd w=1u l=0.5u b=0
XR9 LB9 LB8 VSS rppd w=1u l=0.5u b=0
XR10 LB10 LB9 VSS rppd w=1u l=0.5u b=0
XR11 LB11 LB10 VSS rppd w=1u l=0.5u b=0
XR12 LB12 LB11 VSS rppd w=1u l=0.5u b=0
XR13 LB13 LB12 VSS rppd w=1u l=0.5u b=0
XR14 LB14 LB13 VSS rppd w=1u l=0.5u b=0
XR15 LB15 LB14 VSS rppd w=1u l=0.5u b=0
XR16 LB16 LB15 VSS rppd w=1u l=0.5u b=0
XR17 LB17 LB16 VSS rppd w=1u l=0.5u b=0
XR18 LB18 LB17 VSS rppd w=1u l=0.5u b=0
XR19 LB19 LB18 VSS rppd w=1u l=0.5u b=0
XR20 LB20 LB19 VSS rppd w=1u l=0.5u b=0
XR21 LB21 LB20 VSS rppd w=1u l=0.5u b=0
XR22 LB22 LB21 VSS rppd w=1u l=0.5u b=0
XR23 LB23 LB22 VSS rppd w=1u l=0.5u b=0
XR24 LB24 LB23 VSS rppd w=1u l=0.5u b=0
XR25 LB25 LB24 VSS rppd w=1u l=0.5u b=0
XR26 LB26 LB25 VSS rppd w=1u l=0.5u b=0
XR27 LB27 LB26 VSS rppd w=1u l=0.5u b=0
XR28 LB28 LB27 VSS rppd w=1u l=0.5u b=0
XR29 LB29 LB28 VSS rppd w=1u l=0.5u b=0
XR30 LB30 LB29 VSS rppd w=1u l=0.5u b=0
XR31 LB31 LB30 VSS rppd w=1u l=0.5u b=0
XR32 LB32 LB31 VSS rppd w=1u l=0.5u b=0
XR33 LB33 LB32 VSS rppd w=1u l=0.5u b=0
XR34 LB34 LB33 VSS rppd w=1u l=0.5u b=0
XR35 LB35 LB34 VSS rppd w=1u l=0.5u b=0
XR36 LB36 LB35 VSS rppd w=1u l=0.5u b=0
XR37 LB37 LB36 VSS rppd w=1u l=0.5u b=0
XR38 LB38 LB37 VSS rppd w=1u l=0.5u b=0
XR39 LB39 LB38 VSS rppd w=1u l=0.5u b=0
XR40 LB40 LB39 VSS rppd w=1u l=0.5u b=0
XR41 LB41 LB40 VSS rppd w=1u l=0.5u b=0
XR42 LB42 LB41 VSS rppd w=1u l=0.5u b=0
XR43 LB43 LB42 VSS rppd w=1u l=0.5u b=0
XR44 LB44 LB43 VSS rppd w=1u l=0.5u b=0
XR45 LB45 LB44 VSS rppd w=1u l=0.5u b=0
XR46 LB46 LB45 VSS rppd w=1u l=0.5u b=0
XR47 LB47 LB46 VSS rppd w=1u l=0.5u b=0
XR48 LB48 LB47 VSS rppd w=1u l=0.5u b=0
XR49 LB49 LB48 VSS rppd w=1u l=0.5u b=0
XR50 LB50 LB49 VSS rppd w=1u l=0.5u b=0
XR51 LB51 LB50 VSS rppd w=1u l=0.5u b=0
XR52 LB52 LB51 VSS rppd w=1u l=0.5u b=0
XR53 LB53 LB52 VSS rppd w=1u l=0.5u b=0
XR54 LB54 LB53 VSS rppd w=1u l=0.5u b=0
XR55 LB55 LB54 VSS rppd w=1u l=0.5u b=0
XR56 LB56 LB55 VSS rppd w=1u l=0.5u b=0
XR57 LB57 LB56 VSS rppd w=1u l=0.5u b=0
XR58 LB58 LB57 VSS rppd w=1u l=0.5u b=0
XR59 LB59 LB58 VSS rppd w=1u l=0.5u b=0
XR60 LB60 LB59 VSS rppd w=1u l=0.5u b=0
XR61 LB61 LB60 VSS rppd w=1u l=0.5u b=0
XR62 LB62 LB61 VSS rppd w=1u l=0.5u b=0
XR63 LB63 LB62 VSS rppd w=1u l=0.5u b=0
XR64 LB64 LB63 VSS rppd w=1u l=0.5u b=0
XR65 LB65 LB64 VSS rppd w=1u l=0.5u b=0
XR66 LB66 LB65 VSS rppd w=1u l=0.5u b=0
XR67 LB67 LB66 VSS rppd w=1u l=0.5u b=0
XR68 LB68 LB67 VSS rppd w=1u l=0.5u b=0
XR69 LB69 LB68 VSS rppd w=1u l=0.5u b=0
XR70 LB70 LB69 VSS rppd w=1u l=0.5u b=0
XR71 LB71 LB70 VSS rppd w=1u l=0.5u b=0
XR72 TAP0 LB71 VSS rppd w=1u l=0.5u b=0
XR73 TAP1 TAP0 VSS rppd w=1u l=0.5u b=0
XR74 TAP2 TAP1 VSS rppd w=1u l=0.5u b=0
XR75 TAP3 TAP2 VSS rppd w=1u l=0.5u b=0
XR76 TAP4 TAP3 VSS rppd w=1u l=0.5u b=0
XR77 TAP5 TAP4 VSS rppd w=1u l=0.5u b=0
XR78 TAP6 TAP5 VSS rppd w=1u l=0.5u b=0
XR79 TAP7 TAP6 VSS rppd w=1u l=0.5u b=0
XR80 TAP8 TAP7 VSS rppd w=1u l=0.5u b=0
XR81 TAP9 TAP8 VSS rppd w=1u l=0.5u b=0
XR82 TAP10 TAP9 VSS rppd w=1u l=0.5u b=0
XR83 TAP11 TAP10 VSS rppd w=1u l=0.5u b=0
XR84 TAP12 TAP11 VSS rppd w=1u l=0.5u b=0
XR85 TAP13 TAP12 VSS rppd w=1u l=0.5u b=0
XR86 TAP14 TAP13 VSS rppd w=1u l=0.5u b=0
XR87 TAP15 TAP14 VSS rppd w=1u l=0.5u b=0
XR88 TAP16 TAP15 VSS rppd w=1u l=0.5u b=0
XR89 TAP17 TAP16 VSS rppd w=1u l=0.5u b=0
XR90 TAP18 TAP17 VSS rppd w=1u l=0.5u b=0
XR91 TAP19 TAP18 VSS rppd w=1u l=0.5u b=0
XR92 TAP20 TAP19 VSS rppd w=1u l=0.5u b=0
XR93 TAP21 TAP20 VSS rppd w=1u l=0.5u b=0
XR94 TAP22 TAP21 VSS rppd w=1u l=0.5u b=0
XR95 TAP23 TAP22 VSS rppd w=1u l=0.5u b=0
XR96 TAP24 TAP23 VSS rppd w=1u l=0.5u b=0
XR97 TAP25 TAP24 VSS rppd w=1u l=0.5u b=0
XR98 TAP26 TAP25 VSS rppd w=1u l=0.5u b=0
XR99 TAP27 TAP26 VSS rppd w=1u l=0.5u b=0
XR100 TAP28 TAP27 VSS rppd w=1u l=0.5u b=0
XR101 TAP29 TAP28 VSS rppd w=1u l=0.5u b=0
XR102 TAP30 TAP29 VSS rppd w=1u l=0.5u b=0
XR103 TAP31 TAP30 VSS rppd w=1u l=0.5u b=0
XR104 TAP32 TAP31 VSS rppd w=1u l=0.5u b=0
XR105 TAP33 TAP32 VSS rppd w=1u l=0.5u b=0
XR106 TAP34 TAP33 VSS rppd w=1u l=0.5u b=0
XR107 TAP35 TAP34 VSS rppd w=1u l=0.5u b=0
XR108 TAP36 TAP35 VSS rppd w=1u l=0.5u b=0
XR109 TAP37 TAP36 VSS rppd w=1u l=0.5u b=0
XR110 TAP38 TAP37 VSS rppd w=1u l=0.5u b=0
XR111 TAP39 TAP38 VSS rppd w=1u l=0.5u b=0
XR112 TAP40 TAP39 VSS rppd w=1u l=0.5u b=0
XR113 TAP41 TAP40 VSS rppd w=1u l=0.5u b=0
XR114 TAP42 TAP41 VSS rppd w=1u l=0.5u b=0
XR115 TAP43 TAP42 VSS rppd w=1u l=0.5u b=0
XR116 TAP44 TAP43 VSS rppd w=1u l=0.5u b=0
XR117 TAP45 TAP44 VSS rppd w=1u l=0.5u b=0
XR118 TAP46 TAP45 VSS rppd w=1u l=0.5u b=0
XR119 TAP47 TAP46 VSS rppd w=1u l=0.5u b=0
XR120 TAP48 TAP47 VSS rppd w=1u l=0.5u b=0
XR121 TAP49 TAP48 VSS rppd w=1u l=0.5u b=0
XR122 TAP50 TAP49 VSS rppd w=1u l=0.5u b=0
XR123 TAP51 TAP50 VSS rppd w=1u l=0.5u b=0
XR124 TAP52 TAP51 VSS rppd w=1u l=0.5u b=0
XR125 TAP53 TAP52 VSS rppd w=1u l=0.5u b=0
XR126 TAP54 TAP53 VSS rppd w=1u l=0.5u b=0
XR127 TAP55 TAP54 VSS rppd w=1u l=0.5u b=0
XR128 TAP56 TAP55 VSS rppd w=1u l=0.5u b=0
XR129 TAP57 TAP56 VSS rppd w=1u l=0.5u b=0
XR130 TAP58 TAP57 VSS rppd w=1u l=0.5u b=0
XR131 TAP59 TAP58 VSS rppd w=1u l=0.5u b=0
XR132 TAP60 TAP59 VSS rppd w=1u l=0.5u b=0
XR133 TAP61 TAP60 VSS rppd w=1u l=0.5u b=0
XR134 TAP62 TAP61 VSS rppd w=1u l=0.5u b=0
XR135 TAP63 TAP62 VSS rppd w=1u l=0.5u b=0
XR136 LT136 TAP63 VSS rppd w=1u l=0.5u b=0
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
* code inverters on VDDQ: CkB = not CODEk
XMI0N C0B CODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI0P C0B CODE0 VDDQ VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1N C1B CODE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P C1B CODE1 VDDQ VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N C2B CODE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2P C2B CODE2 VDDQ VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3N C3B CODE3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI3P C3B CODE3 VDDQ VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI4N C4B CODE4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI4P C4B CODE4 VDDQ VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI5N C5B CODE5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI5P C5B CODE5 VDDQ VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch tree: level b joins node pairs (2j: CODEb = 0, 2j+1: CODEb = 1) into node j of level b+1
XM0_0LN TAP0 C0B S1_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_0LP TAP0 CODE0 S1_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_0HN TAP1 CODE0 S1_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_0HP TAP1 C0B S1_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_1LN TAP2 C0B S1_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_1LP TAP2 CODE0 S1_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_1HN TAP3 CODE0 S1_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_1HP TAP3 C0B S1_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_2LN TAP4 C0B S1_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_2LP TAP4 CODE0 S1_2 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_2HN TAP5 CODE0 S1_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_2HP TAP5 C0B S1_2 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_3LN TAP6 C0B S1_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_3LP TAP6 CODE0 S1_3 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_3HN TAP7 CODE0 S1_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_3HP TAP7 C0B S1_3 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_4LN TAP8 C0B S1_4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_4LP TAP8 CODE0 S1_4 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_4HN TAP9 CODE0 S1_4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_4HP TAP9 C0B S1_4 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_5LN TAP10 C0B S1_5 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_5LP TAP10 CODE0 S1_5 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_5HN TAP11 CODE0 S1_5 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_5HP TAP11 C0B S1_5 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_6LN TAP12 C0B S1_6 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_6LP TAP12 CODE0 S1_6 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_6HN TAP13 CODE0 S1_6 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_6HP TAP13 C0B S1_6 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_7LN TAP14 C0B S1_7 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_7LP TAP14 CODE0 S1_7 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_7HN TAP15 CODE0 S1_7 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_7HP TAP15 C0B S1_7 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_8LN TAP16 C0B S1_8 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_8LP TAP16 CODE0 S1_8 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_8HN TAP17 CODE0 S1_8 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_8HP TAP17 C0B S1_8 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_9LN TAP18 C0B S1_9 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_9LP TAP18 CODE0 S1_9 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_9HN TAP19 CODE0 S1_9 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_9HP TAP19 C0B S1_9 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_10LN TAP20 C0B S1_10 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_10LP TAP20 CODE0 S1_10 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_10HN TAP21 CODE0 S1_10 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_10HP TAP21 C0B S1_10 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_11LN TAP22 C0B S1_11 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_11LP TAP22 CODE0 S1_11 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_11HN TAP23 CODE0 S1_11 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_11HP TAP23 C0B S1_11 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_12LN TAP24 C0B S1_12 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_12LP TAP24 CODE0 S1_12 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_12HN TAP25 CODE0 S1_12 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_12HP TAP25 C0B S1_12 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_13LN TAP26 C0B S1_13 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_13LP TAP26 CODE0 S1_13 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_13HN TAP27 CODE0 S1_13 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_13HP TAP27 C0B S1_13 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_14LN TAP28 C0B S1_14 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_14LP TAP28 CODE0 S1_14 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_14HN TAP29 CODE0 S1_14 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_14HP TAP29 C0B S1_14 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_15LN TAP30 C0B S1_15 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_15LP TAP30 CODE0 S1_15 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_15HN TAP31 CODE0 S1_15 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_15HP TAP31 C0B S1_15 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_16LN TAP32 C0B S1_16 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_16LP TAP32 CODE0 S1_16 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_16HN TAP33 CODE0 S1_16 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_16HP TAP33 C0B S1_16 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_17LN TAP34 C0B S1_17 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_17LP TAP34 CODE0 S1_17 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_17HN TAP35 CODE0 S1_17 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_17HP TAP35 C0B S1_17 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_18LN TAP36 C0B S1_18 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_18LP TAP36 CODE0 S1_18 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_18HN TAP37 CODE0 S1_18 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_18HP TAP37 C0B S1_18 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_19LN TAP38 C0B S1_19 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_19LP TAP38 CODE0 S1_19 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_19HN TAP39 CODE0 S1_19 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_19HP TAP39 C0B S1_19 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_20LN TAP40 C0B S1_20 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_20LP TAP40 CODE0 S1_20 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_20HN TAP41 CODE0 S1_20 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_20HP TAP41 C0B S1_20 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_21LN TAP42 C0B S1_21 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_21LP TAP42 CODE0 S1_21 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_21HN TAP43 CODE0 S1_21 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_21HP TAP43 C0B S1_21 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_22LN TAP44 C0B S1_22 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_22LP TAP44 CODE0 S1_22 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_22HN TAP45 CODE0 S1_22 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_22HP TAP45 C0B S1_22 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_23LN TAP46 C0B S1_23 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_23LP TAP46 CODE0 S1_23 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_23HN TAP47 CODE0 S1_23 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_23HP TAP47 C0B S1_23 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_24LN TAP48 C0B S1_24 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_24LP TAP48 CODE0 S1_24 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_24HN TAP49 CODE0 S1_24 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_24HP TAP49 C0B S1_24 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_25LN TAP50 C0B S1_25 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_25LP TAP50 CODE0 S1_25 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_25HN TAP51 CODE0 S1_25 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_25HP TAP51 C0B S1_25 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_26LN TAP52 C0B S1_26 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_26LP TAP52 CODE0 S1_26 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_26HN TAP53 CODE0 S1_26 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_26HP TAP53 C0B S1_26 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_27LN TAP54 C0B S1_27 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_27LP TAP54 CODE0 S1_27 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_27HN TAP55 CODE0 S1_27 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_27HP TAP55 C0B S1_27 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_28LN TAP56 C0B S1_28 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_28LP TAP56 CODE0 S1_28 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_28HN TAP57 CODE0 S1_28 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_28HP TAP57 C0B S1_28 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_29LN TAP58 C0B S1_29 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_29LP TAP58 CODE0 S1_29 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_29HN TAP59 CODE0 S1_29 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_29HP TAP59 C0B S1_29 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_30LN TAP60 C0B S1_30 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_30LP TAP60 CODE0 S1_30 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_30HN TAP61 CODE0 S1_30 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_30HP TAP61 C0B S1_30 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_31LN TAP62 C0B S1_31 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_31LP TAP62 CODE0 S1_31 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0_31HN TAP63 CODE0 S1_31 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0_31HP TAP63 C0B S1_31 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_0LN S1_0 C1B S2_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_0LP S1_0 CODE1 S2_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_0HN S1_1 CODE1 S2_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_0HP S1_1 C1B S2_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_1LN S1_2 C1B S2_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_1LP S1_2 CODE1 S2_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_1HN S1_3 CODE1 S2_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_1HP S1_3 C1B S2_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_2LN S1_4 C1B S2_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_2LP S1_4 CODE1 S2_2 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_2HN S1_5 CODE1 S2_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_2HP S1_5 C1B S2_2 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_3LN S1_6 C1B S2_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_3LP S1_6 CODE1 S2_3 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_3HN S1_7 CODE1 S2_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_3HP S1_7 C1B S2_3 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_4LN S1_8 C1B S2_4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_4LP S1_8 CODE1 S2_4 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_4HN S1_9 CODE1 S2_4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_4HP S1_9 C1B S2_4 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_5LN S1_10 C1B S2_5 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_5LP S1_10 CODE1 S2_5 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_5HN S1_11 CODE1 S2_5 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_5HP S1_11 C1B S2_5 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_6LN S1_12 C1B S2_6 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_6LP S1_12 CODE1 S2_6 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_6HN S1_13 CODE1 S2_6 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_6HP S1_13 C1B S2_6 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_7LN S1_14 C1B S2_7 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_7LP S1_14 CODE1 S2_7 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_7HN S1_15 CODE1 S2_7 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_7HP S1_15 C1B S2_7 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_8LN S1_16 C1B S2_8 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_8LP S1_16 CODE1 S2_8 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_8HN S1_17 CODE1 S2_8 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_8HP S1_17 C1B S2_8 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_9LN S1_18 C1B S2_9 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_9LP S1_18 CODE1 S2_9 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_9HN S1_19 CODE1 S2_9 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_9HP S1_19 C1B S2_9 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_10LN S1_20 C1B S2_10 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_10LP S1_20 CODE1 S2_10 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_10HN S1_21 CODE1 S2_10 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_10HP S1_21 C1B S2_10 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_11LN S1_22 C1B S2_11 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_11LP S1_22 CODE1 S2_11 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_11HN S1_23 CODE1 S2_11 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_11HP S1_23 C1B S2_11 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_12LN S1_24 C1B S2_12 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_12LP S1_24 CODE1 S2_12 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_12HN S1_25 CODE1 S2_12 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_12HP S1_25 C1B S2_12 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_13LN S1_26 C1B S2_13 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_13LP S1_26 CODE1 S2_13 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_13HN S1_27 CODE1 S2_13 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_13HP S1_27 C1B S2_13 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_14LN S1_28 C1B S2_14 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_14LP S1_28 CODE1 S2_14 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_14HN S1_29 CODE1 S2_14 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_14HP S1_29 C1B S2_14 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_15LN S1_30 C1B S2_15 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_15LP S1_30 CODE1 S2_15 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1_15HN S1_31 CODE1 S2_15 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1_15HP S1_31 C1B S2_15 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_0LN S2_0 C2B S3_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_0LP S2_0 CODE2 S3_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_0HN S2_1 CODE2 S3_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_0HP S2_1 C2B S3_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_1LN S2_2 C2B S3_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_1LP S2_2 CODE2 S3_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_1HN S2_3 CODE2 S3_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_1HP S2_3 C2B S3_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_2LN S2_4 C2B S3_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_2LP S2_4 CODE2 S3_2 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_2HN S2_5 CODE2 S3_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_2HP S2_5 C2B S3_2 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_3LN S2_6 C2B S3_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_3LP S2_6 CODE2 S3_3 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_3HN S2_7 CODE2 S3_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_3HP S2_7 C2B S3_3 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_4LN S2_8 C2B S3_4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_4LP S2_8 CODE2 S3_4 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_4HN S2_9 CODE2 S3_4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_4HP S2_9 C2B S3_4 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_5LN S2_10 C2B S3_5 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_5LP S2_10 CODE2 S3_5 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_5HN S2_11 CODE2 S3_5 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_5HP S2_11 C2B S3_5 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_6LN S2_12 C2B S3_6 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_6LP S2_12 CODE2 S3_6 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_6HN S2_13 CODE2 S3_6 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_6HP S2_13 C2B S3_6 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_7LN S2_14 C2B S3_7 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_7LP S2_14 CODE2 S3_7 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2_7HN S2_15 CODE2 S3_7 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2_7HP S2_15 C2B S3_7 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_0LN S3_0 C3B S4_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_0LP S3_0 CODE3 S4_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_0HN S3_1 CODE3 S4_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_0HP S3_1 C3B S4_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_1LN S3_2 C3B S4_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_1LP S3_2 CODE3 S4_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_1HN S3_3 CODE3 S4_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_1HP S3_3 C3B S4_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_2LN S3_4 C3B S4_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_2LP S3_4 CODE3 S4_2 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_2HN S3_5 CODE3 S4_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_2HP S3_5 C3B S4_2 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_3LN S3_6 C3B S4_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_3LP S3_6 CODE3 S4_3 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3_3HN S3_7 CODE3 S4_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_3HP S3_7 C3B S4_3 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4_0LN S4_0 C4B S5_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_0LP S4_0 CODE4 S5_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4_0HN S4_1 CODE4 S5_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_0HP S4_1 C4B S5_0 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4_1LN S4_2 C4B S5_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_1LP S4_2 CODE4 S5_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4_1HN S4_3 CODE4 S5_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_1HP S4_3 C4B S5_1 VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_0LN S5_0 C5B VREF VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5_0LP S5_0 CODE5 VREF VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_0HN S5_1 CODE5 VREF VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5_0HP S5_1 C5B VREF VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* estimated wire loads (0.2 fF/um)
* ladder nodes: 3 um of metal between units, 0.6 fF each
Cw_LB1 LB1 VSS 0.6f
Cw_LB2 LB2 VSS 0.6f
Cw_LB3 LB3 VSS 0.6f
Cw_LB4 LB4 VSS 0.6f
Cw_LB5 LB5 VSS 0.6f
Cw_LB6 LB6 VSS 0.6f
Cw_LB7 LB7 VSS 0.6f
Cw_LB8 LB8 VSS 0.6f
Cw_LB9 LB9 VSS 0.6f
Cw_LB10 LB10 VSS 0.6f
Cw_LB11 LB11 VSS 0.6f
Cw_LB12 LB12 VSS 0.6f
Cw_LB13 LB13 VSS 0.6f
Cw_LB14 LB14 VSS 0.6f
Cw_LB15 LB15 VSS 0.6f
Cw_LB16 LB16 VSS 0.6f
Cw_LB17 LB17 VSS 0.6f
Cw_LB18 LB18 VSS 0.6f
Cw_LB19 LB19 VSS 0.6f
Cw_LB20 LB20 VSS 0.6f
Cw_LB21 LB21 VSS 0.6f
Cw_LB22 LB22 VSS 0.6f
Cw_LB23 LB23 VSS 0.6f
Cw_LB24 LB24 VSS 0.6f
Cw_LB25 LB25 VSS 0.6f
Cw_LB26 LB26 VSS 0.6f
Cw_LB27 LB27 VSS 0.6f
Cw_LB28 LB28 VSS 0.6f
Cw_LB29 LB29 VSS 0.6f
Cw_LB30 LB30 VSS 0.6f
Cw_LB31 LB31 VSS 0.6f
Cw_LB32 LB32 VSS 0.6f
Cw_LB33 LB33 VSS 0.6f
Cw_LB34 LB34 VSS 0.6f
Cw_LB35 LB35 VSS 0.6f
Cw_LB36 LB36 VSS 0.6f
Cw_LB37 LB37 VSS 0.6f
Cw_LB38 LB38 VSS 0.6f
Cw_LB39 LB39 VSS 0.6f
Cw_LB40 LB40 VSS 0.6f
Cw_LB41 LB41 VSS 0.6f
Cw_LB42 LB42 VSS 0.6f
Cw_LB43 LB43 VSS 0.6f
Cw_LB44 LB44 VSS 0.6f
Cw_LB45 LB45 VSS 0.6f
Cw_LB46 LB46 VSS 0.6f
Cw_LB47 LB47 VSS 0.6f
Cw_LB48 LB48 VSS 0.6f
Cw_LB49 LB49 VSS 0.6f
Cw_LB50 LB50 VSS 0.6f
Cw_LB51 LB51 VSS 0.6f
Cw_LB52 LB52 VSS 0.6f
Cw_LB53 LB53 VSS 0.6f
Cw_LB54 LB54 VSS 0.6f
Cw_LB55 LB55 VSS 0.6f
Cw_LB56 LB56 VSS 0.6f
Cw_LB57 LB57 VSS 0.6f
Cw_LB58 LB58 VSS 0.6f
Cw_LB59 LB59 VSS 0.6f
Cw_LB60 LB60 VSS 0.6f
Cw_LB61 LB61 VSS 0.6f
Cw_LB62 LB62 VSS 0.6f
Cw_LB63 LB63 VSS 0.6f
Cw_LB64 LB64 VSS 0.6f
Cw_LB65 LB65 VSS 0.6f
Cw_LB66 LB66 VSS 0.6f
Cw_LB67 LB67 VSS 0.6f
Cw_LB68 LB68 VSS 0.6f
Cw_LB69 LB69 VSS 0.6f
Cw_LB70 LB70 VSS 0.6f
Cw_LB71 LB71 VSS 0.6f
Cw_TAP0 TAP0 VSS 0.6f
Cw_TAP1 TAP1 VSS 0.6f
Cw_TAP2 TAP2 VSS 0.6f
Cw_TAP3 TAP3 VSS 0.6f
Cw_TAP4 TAP4 VSS 0.6f
Cw_TAP5 TAP5 VSS 0.6f
Cw_TAP6 TAP6 VSS 0.6f
Cw_TAP7 TAP7 VSS 0.6f
Cw_TAP8 TAP8 VSS 0.6f
Cw_TAP9 TAP9 VSS 0.6f
Cw_TAP10 TAP10 VSS 0.6f
Cw_TAP11 TAP11 VSS 0.6f
Cw_TAP12 TAP12 VSS 0.6f
Cw_TAP13 TAP13 VSS 0.6f
Cw_TAP14 TAP14 VSS 0.6f
Cw_TAP15 TAP15 VSS 0.6f
Cw_TAP16 TAP16 VSS 0.6f
Cw_TAP17 TAP17 VSS 0.6f
Cw_TAP18 TAP18 VSS 0.6f
Cw_TAP19 TAP19 VSS 0.6f
Cw_TAP20 TAP20 VSS 0.6f
Cw_TAP21 TAP21 VSS 0.6f
Cw_TAP22 TAP22 VSS 0.6f
Cw_TAP23 TAP23 VSS 0.6f
Cw_TAP24 TAP24 VSS 0.6f
Cw_TAP25 TAP25 VSS 0.6f
Cw_TAP26 TAP26 VSS 0.6f
Cw_TAP27 TAP27 VSS 0.6f
Cw_TAP28 TAP28 VSS 0.6f
Cw_TAP29 TAP29 VSS 0.6f
Cw_TAP30 TAP30 VSS 0.6f
Cw_TAP31 TAP31 VSS 0.6f
Cw_TAP32 TAP32 VSS 0.6f
Cw_TAP33 TAP33 VSS 0.6f
Cw_TAP34 TAP34 VSS 0.6f
Cw_TAP35 TAP35 VSS 0.6f
Cw_TAP36 TAP36 VSS 0.6f
Cw_TAP37 TAP37 VSS 0.6f
Cw_TAP38 TAP38 VSS 0.6f
Cw_TAP39 TAP39 VSS 0.6f
Cw_TAP40 TAP40 VSS 0.6f
Cw_TAP41 TAP41 VSS 0.6f
Cw_TAP42 TAP42 VSS 0.6f
Cw_TAP43 TAP43 VSS 0.6f
Cw_TAP44 TAP44 VSS 0.6f
Cw_TAP45 TAP45 VSS 0.6f
Cw_TAP46 TAP46 VSS 0.6f
Cw_TAP47 TAP47 VSS 0.6f
Cw_TAP48 TAP48 VSS 0.6f
Cw_TAP49 TAP49 VSS 0.6f
Cw_TAP50 TAP50 VSS 0.6f
Cw_TAP51 TAP51 VSS 0.6f
Cw_TAP52 TAP52 VSS 0.6f
Cw_TAP53 TAP53 VSS 0.6f
Cw_TAP54 TAP54 VSS 0.6f
Cw_TAP55 TAP55 VSS 0.6f
Cw_TAP56 TAP56 VSS 0.6f
Cw_TAP57 TAP57 VSS 0.6f
Cw_TAP58 TAP58 VSS 0.6f
Cw_TAP59 TAP59 VSS 0.6f
Cw_TAP60 TAP60 VSS 0.6f
Cw_TAP61 TAP61 VSS 0.6f
Cw_TAP62 TAP62 VSS 0.6f
Cw_TAP63 TAP63 VSS 0.6f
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
* tree nodes: level 1 to 5 wires grow with the span, 4 um to 40 um (0.8 fF to 8 fF)
Cw_S1_0 S1_0 VSS 0.8f
Cw_S1_1 S1_1 VSS 0.8f
Cw_S1_2 S1_2 VSS 0.8f
Cw_S1_3 S1_3 VSS 0.8f
Cw_S1_4 S1_4 VSS 0.8f
Cw_S1_5 S1_5 VSS 0.8f
Cw_S1_6 S1_6 VSS 0.8f
Cw_S1_7 S1_7 VSS 0.8f
Cw_S1_8 S1_8 VSS 0.8f
Cw_S1_9 S1_9 VSS 0.8f
Cw_S1_10 S1_10 VSS 0.8f
Cw_S1_11 S1_11 VSS 0.8f
Cw_S1_12 S1_12 VSS 0.8f
Cw_S1_13 S1_13 VSS 0.8f
Cw_S1_14 S1_14 VSS 0.8f
Cw_S1_15 S1_15 VSS 0.8f
Cw_S1_16 S1_16 VSS 0.8f
Cw_S1_17 S1_17 VSS 0.8f
Cw_S1_18 S1_18 VSS 0.8f
Cw_S1_19 S1_19 VSS 0.8f
Cw_S1_20 S1_20 VSS 0.8f
Cw_S1_21 S1_21 VSS 0.8f
Cw_S1_22 S1_22 VSS 0.8f
Cw_S1_23 S1_23 VSS 0.8f
Cw_S1_24 S1_24 VSS 0.8f
Cw_S1_25 S1_25 VSS 0.8f
Cw_S1_26 S1_26 VSS 0.8f
Cw_S1_27 S1_27 VSS 0.8f
Cw_S1_28 S1_28 VSS 0.8f
Cw_S1_29 S1_29 VSS 0.8f
Cw_S1_30 S1_30 VSS 0.8f
Cw_S1_31 S1_31 VSS 0.8f
Cw_S2_0 S2_0 VSS 1.6f
Cw_S2_1 S2_1 VSS 1.6f
Cw_S2_2 S2_2 VSS 1.6f
Cw_S2_3 S2_3 VSS 1.6f
Cw_S2_4 S2_4 VSS 1.6f
Cw_S2_5 S2_5 VSS 1.6f
Cw_S2_6 S2_6 VSS 1.6f
Cw_S2_7 S2_7 VSS 1.6f
Cw_S2_8 S2_8 VSS 1.6f
Cw_S2_9 S2_9 VSS 1.6f
Cw_S2_10 S2_10 VSS 1.6f
Cw_S2_11 S2_11 VSS 1.6f
Cw_S2_12 S2_12 VSS 1.6f
Cw_S2_13 S2_13 VSS 1.6f
Cw_S2_14 S2_14 VSS 1.6f
Cw_S2_15 S2_15 VSS 1.6f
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
* code complements: 30 um to 60 um across the tree, 6 fF to 12 fF
Cw_C0B C0B VSS 12f
Cw_C1B C1B VSS 11f
Cw_C2B C2B VSS 10f
Cw_C3B C3B VSS 9f
Cw_C4B C4B VSS 8f
Cw_C5B C5B VSS 7f
.ends vref_dac
