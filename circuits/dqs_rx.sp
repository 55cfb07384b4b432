* dqs_rx: differential strobe receiver, POD levels (DQS_T/DQS_C) to a CMOS strobe DQSR, with the strobe gate EN
*
* Ports (in order):
*   DQS_T DQS_C input  complementary POD strobe at the pad side (low about 0.4*VDDQ, high VDDQ,
*               common mode about 0.84 V at tt, +/-0.7 V differential)
*   IBIAS       input  bias current, 50 uA sunk into the pin (bench: ideal source from VDD)
*   EN          input  strobe gate, static CMOS (0 or VDD) from the logic: high = receiver on; low = tail
*               current off and DQSR held low (the logic opens it for a read, before the preamble)
*   DQSR        output CMOS, rises when DQS_T - DQS_C goes positive; drives dqs_dly IN
*   VDD VSS     supplies (core)
*
* Topology: NMOS differential pair (XM1 on DQS_T, XM2 on DQS_C) with a tail mirrored x4 from the
*   50 uA diode XMB0 (200 uA); PMOS diode loads XML1/XML2; D1 is mirrored up onto node O (XMO1),
*   D2 is mirrored down onto O through XMO2 -> XMN3 -> XMN4; O -> two inverters -> DQSR.
*   Pull-up and pull-down of O come from opposite halves, so both edges are driven by mirrored
*   current (the usual single mirror load would give one slow edge).
*   Strobe gate: the tail's source goes to VSS through XMTS (gate EN), and the diode's through a copy of
*   it (XMRS, gate VDD, a quarter of its width as the diode is a quarter of the tail) so that the x4 ratio
*   holds with the switch's drop. With EN low the tail carries no current, ENB (inverter XMEN/XMEP) turns
*   on XMOD, which holds O low, and DQSR sits at VSS. In idle, ODT holds both pins at VDDQ (zero input):
*   a receiver without the gate would leave DQSR undefined; with EN low it stays low.
*   No hysteresis: with EN high the receiver is meant to see a driven strobe (the logic opens the gate for a
*   read only); a zero input with EN high is outside its use.
*
* Sizes and reasons:
*   Tail XMT 4/0.5 um (4 fingers against the 1/0.5 um diode): 200 uA, L = 0.5 um for a tail that
*     holds at a source node of about 0.35 V; XCB 10 x 10 um cap_cmim steadies the bias line.
*   Tail switch XMTS 4/0.13 um (2 fingers): about 25 mV at 200 uA, so the tail keeps its headroom;
*     replica XMRS 1/0.13 um in the diode leg.
*   Pair 4/0.13 um: Vgs about 0.5 V at 100 uA, so the tail keeps about 0.3 V at a 0.84 V common mode
*     (0.8 V at slow).
*   Loads and output mirror PMOS 2/0.13 um: diode drop about 0.6 V, leaves the pair in saturation.
*   XMN4 1.25 um against XMN3 1 um: the pull-down path has one more mirror and was 20 ps slower
*     (1.0 um: fall 20 ps late; 1.5 um: rise 21 ps late); 1.25 um balances the edges.  The offset this
*     makes at the input is a few mV, negligible against the 7 V/ns differential edge.
*   Gate: ENB inverter 0.5/1 um, XMOD 0.5/0.13 um (it only holds O; the mirrors are off when it acts).
*   Output inverters 0.5/1 um then 1.5/3 um: drive the dqs_dly input inverter (2/4 um, about 6 fF) and wire.
*
* Wire loads: Cw_ capacitors, 5 um per internal node, 20 um of bias line, 3 um on the tail switch node,
*   2 um on the diode's switch node, 5 um on ENB, at about 0.2 fF/um.
*
* Simulated (schematic, benches/dqsrx_tt.sp: ideal complementary 600 MHz POD-level sources with
*   200 ps edges, IBIAS 50 uA, 10 fF on DQSR; delay from the differential zero crossing to DQSR 50 %):
*   tt  : rise 187.2 ps, fall 185.2 ps, duty-cycle distortion 2.1 ps, duty 49.88 %, 374 uW
*   slow: rise 245.5 ps, fall 242.6 ps, DCD 3.0 ps, duty 49.82 %, 291 uW
*   fast: rise 154.3 ps, fall 149.1 ps, DCD 5.2 ps, duty 49.69 %, 441 uW
*   Gate (same bench): both pins at VDDQ with EN low: DQSR at most 0.2 uV above VSS, supply current
*   50.0 uA at every corner (the bench's own bias into the diode; the tail is off). EN rising 0.68 ns
*   before a strobe edge: DQSR still below 6 uV before EN, and that first edge comes out 10.6 ps (tt),
*   11.6 ps (slow), 10.1 ps (fast) later than in steady state (197.8 / 257.2 / 164.4 ps).
*   The tail switch added 3-6 ps to the delays of the receiver without it (184 / 240 / 149 ps).
*   Not simulated: the channel's real edges, input common-mode range, mismatch offset, extracted layout.
.subckt dqs_rx DQS_T DQS_C IBIAS EN DQSR VDD VSS
* ---- bias: 50 uA diode (with a replica XMRS of the tail switch), x4 tail gated by EN (XMTS) ----
XMB0 IBIAS IBIAS BS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRS BS VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT TAIL IBIAS TS VSS sg13_lv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMTS TS EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XCB IBIAS VSS cap_cmim w=10u l=10u
* ---- input pair and PMOS diode loads ----
XM1 D1 DQS_T TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM2 D2 DQS_C TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XML1 D1 D1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XML2 D2 D2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* ---- differential to single-ended: D1 mirrored up onto O, D2 mirrored (via N3) down onto O ----
XMO1 O D1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMO2 N3 D2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMN3 N3 N3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 O N3 VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
* ---- strobe gate: ENB = not EN; with EN low, XMOD holds O (and so DQSR) low ----
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOD O ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- CMOS output: O -> OB -> DQSR ----
XMI1N OB O VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P OB O VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N DQSR OB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMI2P DQSR OB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* ---- estimated wire loads (about 0.2 fF/um of minimum-width metal) ----
Cw_TAIL TAIL VSS 1f  $ 5 um
Cw_D1 D1 VSS 1f  $ 5 um
Cw_D2 D2 VSS 1f  $ 5 um
Cw_N3 N3 VSS 1f  $ 5 um
Cw_O O VSS 1f  $ 5 um
Cw_OB OB VSS 1f  $ 5 um
Cw_IBIAS IBIAS VSS 4f  $ 20 um bias line
Cw_TS TS VSS 0.6f  $ 3 um
Cw_BS BS VSS 0.4f  $ 2 um
Cw_ENB ENB VSS 1f  $ 5 um
.ends dqs_rx
