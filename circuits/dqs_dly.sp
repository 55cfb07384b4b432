* dqs_dly: strobe delay line, 6-bit code, switched cap_cmim loads on current-starved stages
*
* Ports (in order):
*   IN          input  CMOS strobe from dqs_rx (DQSR)
*   DLY0..DLY5  input  static CMOS code, DLY0 least significant; 0 = shortest delay
*   OUT         output IN delayed, same polarity
*   OUTB        output complement of OUT, matched delay
*   IBIAS       input  bias current, 50 uA sunk into the pin (bench: ideal source from VDD) into the diode XMB0
*   VDD VSS     supplies (core)
*   Load assumed on OUT and on OUTB: 60 fF. In the lane (2 DQ) each drives two slicer clocks (12.2 fF each),
*   two clkdiv2 clock inputs (4.9 fF each) and about 20 fF of route: 54 fF; OUT also drives the D pins of the
*   four phase-detector flip-flops of training's delay-line calibration (1.4 fF each): 60 fF. The byte's eight
*   DQ put eight slicer clocks (98 fF) and a longer route on each; a clock buffer after OUT/OUTB is assumed there (not
*   part of this block, which is sized and simulated for 60 fF).
*
* Topology: IN -> inverter -> six identical inverting stages (dqs_dly_stage) -> inverter XMF -> splitter
*   -> OUT/OUTB. Stage k (A = Ak, Z = A(k+1)): the stage input A drives a switch next to the ramp node X
*   (XMNW / XMPW); behind each switch a current source at its rail (XMNS / XMPS, gates on the shared bias
*   lines IBIAS and PB) charges or discharges X at a current I that depends on V(X) only; the switched loads
*   hang on X; the detector inverter X -> Y and the edge inverter Y -> Z give the next stage a sharp edge;
*   the bypass XMNB / XMPB (gate Y) shorts the source once Y has switched, so X reaches the rail before its
*   next ramp. Every stage inverts, so on each strobe edge one node of a pair rises and the other falls.
*   Switched loads (dqs_dly_load): unit cells of cap_cmim 1.15 x 1.15 um (1.3225 um^2, the smallest square over
*   the kit's 1.30 um^2 minimum MIM area, MIM.f; 2.17 fF, and about 1.0 fF of drawn wiring on its C) to VSS
*   through a transmission gate (NMOS 0.3/0.13, PMOS 0.4/0.13 um); n cells in one instance as a count parameter.
*   A code unit is one cell on each node of a pair.
*
* Code: bits 0-2 binary (1, 2, 4 units) on pair 1; bits 3-5 decoded to a thermometer T1..T7
*   (dqs_dly_therm), 8 units a segment, each segment spread over the three pairs (2 or 3 units a node on each,
*   the table at the loads below; pair totals 24 with the binary units, 20 and 19 units a node), so that the
*   three pairs fill together as the code rises. Delay = d0 + (b + 8 t) units, b = code mod 8, t = code div 8.
*   Spread, because a unit weighs more on a light node at slow (the detection lag grows slower than the load):
*   with T1, T2 on pair 1, T3-T5 on pair 2 and T6, T7 on pair 3, the extracted drawing's steps that put the first
*   segment on an empty pair came to 25.5 ps (23 -> 24) and 29.9 ps (47 -> 48) at slow (design note
*   dqs-dly-empty-pair-steps).
*   Monotonic by construction: a step either adds one binary unit inside a segment (1 -> 2 -> 3 units, or
*   bits 0-1 (3 units) handed over to bit 2 (4 units): the 3 units must weigh 33 % too much to turn it) or
*   hands the binary group (7 units) over to one more 8-unit segment (14 % too much); a five-bit binary line
*   hands 15 units over to 16 at its middle code (6.7 %). The segments never turn off as the code rises.
*
* Why the step tracks across corners: a cell on the rising node of a pair adds dC Vth / I, the same cell on
*   the falling node dC (VDD - Vth) / I; the pair adds dC VDD / I whatever the detector threshold Vth, on
*   both edges. I comes from the bench's fixed 50 uA, so the step goes as C VDD (cap_cmim -10 % / +10 % at
*   the best / worst corner, VDD +/-5 %). Mean step of the extracted drawing: 16.4 ps slow, 14.9 tt, 14.4 fast
*   (ratio 1.14, against 26 / 9.9 = 2.6 that the limits allow for 63 steps).
*
* Design targets (reasoned):
*   Step <= 26 ps and range >= 625 ps at every corner with margin: the range is 63 steps, so a step of
*     14-17 ps gives 908-1034 ps (45-65 % over 625, extracted) while the largest single step at slow, 19.5 ps
*     extracted, keeps 6.5 ps under 26 for mismatch.
*   Range >= 1 UI (833 ps) at every corner: then, whatever the insertion delay, the sweep over all codes holds
*     either a whole passing window or a whole failing region (the data edge between two eyes), so training
*     can place the sample on an eye centre by its word alignment (the window's centre, or the failing
*     region's centre plus half a UI). Not met: range >= 1 UI + window (about 1.9 UI), which would need 25 ps
*     steps at fast with 63 codes, so a passing window can be cut by an end of the range (see the strobe path
*     below and the design note dqs-insertion-delay).
*   Per node, ramp + detection + settling must fit in half a strobe period (833 ps) at slow for the top code:
*     six stages, at most 24 units a node (design note dqs-dly-node-settling).
*
* Sizes and reasons:
*   Unit cap 1.15 x 1.15 um (the smallest square the kit's DRC passes: MIM.f's minimum area is 1.30 um^2, which
*     the former 1.14 x 1.14 um, 1.2996 um^2, missed; the step and range grow by the cap's 1.8 %) and
*     transmission gates 0.3/0.4 um: a unit cap lags its node through the gate by C_u R_TG; the smallest cap keeps
*     that lag (and its load-dependent weight) small (design note dqs-dly-nonlinear-loads).
*   Mirror: NMOS diode XMB0 1.67/1.0 um (1.67 um^2); NMOS sources XMNS 11.6/1.0 um, 2 fingers (11.6 um^2,
*     ratio 6.9, about 350 uA); XMB1 2.66/1.0 um feeds the PMOS diode XMPB 4.1/0.5 um (2.05 um^2) with
*     80 uA; PMOS sources XMPS 16.4/0.5 um, 2 fingers (8.2 um^2, ratio 4, about 300 uA). Kit mismatch
*     (3.9 mV um NMOS, 2.2 mV um PMOS, sigma(Vth) = A / sqrt(W L)): 1.1 mV on an NMOS source and 0.8 mV on
*     a PMOS source, about 0.6 % and 0.4 % of current each (against 5.7 % for the five-bit line's 0.6/0.13 um
*     mirror); the diodes (3.0 mV on XMB0, 2.4 mV on XMB1, 1.5 mV on XMPB) move every stage together, a
*     gain error of about 1.5 % (1 sigma) on the step and range. L = 1.0 um NMOS and 0.5 um PMOS for area at a current
*     density that keeps each source's drain junction, which loads its node through the switch, small.
*     No rail-switch replica in the diode legs: the switch is no longer in the source's source (a replica
*     there set the ratio by its own drop and moved the PMOS current by 15 % across corners).
*   Switches XMNW 4/0.13 um (1 finger), XMPW 12/0.13 um (2 fingers): the whole ramp current passes with
*     X at the far rail; a 6 um PMOS switch was in saturation and set the current (design note
*     dqs-dly-switch-limit).
*   Bypass XMNB 2 um, XMPB 8 um (gate Y): pull X to the rail through the switch once detected; the PMOS
*     side is the weak one at slow.
*   Detector 2/4 um, edge inverter 1/2 um: the detector's load (edge inverter and bypass gates, about
*     13 um of gate) is kept small so that its lag on a slow ramp is short; the edge inverter drives the next
*     stage's two switches (16 um of gate); XMF 4/12 um after stage 6 gives stage 6 the same load.
*   Bias decoupling XCBN/XCBP 40 x 40 um (about 2.4 pF each); with the switch next to X, the sources'
*     gate-drain overlap couples the edges into the bias lines (design note dqs-dly-source-cgs).
*   Gate-oxide decoupling XCMN (NMOS, gate on IBIAS) and XCMP (PMOS, gate on PB), 800/2 um each (40 fingers
*     of 20/2 um, 1600 um^2 of gate, about 20 pF in inversion; drawn as two devices of 20 fingers, 1,916 um^2
*     of Activ, in a 49.7 x 45.6 um block under its 40 x 40 um MIM, which covers 70 % of the block): each
*     source's channel charge changes while it ramps (saturation) against while it holds its drain at the rail
*     (triode, no current), so a toggling strobe lifts the lines' mean by about 2 mV during the ramps, and the
*     diodes pull the mean back over some 40 ns; with the MIM alone the strobe path's delay grew by 22 ps (fast)
*     in the first 80 ns after a static strobe. The kick scales as the sources' gate area over the lines'
*     capacitance and does not depend on the diodes' gm (four times the gm settled faster to the same drift), so
*     the lines get eight times more capacitance than the MIM gives: the drift is 1 ps (fast and slow) in the
*     first 80 ns and 2.6 ps (fast) in 360 ns, the lines' time constant about 130 ns (design note "Strobe path:
*     the delay drifts for about 40 ns after the strobe starts"). L = 2 um keeps the channel's own RC under
*     0.2 ns. The gate leakage (the lines move 0.3 mV at fast) is inside the diodes' current. The bias must
*     therefore be up about 0.6 us before the first read after power-up; idle keeps it on.
*   Code buffers 0.5/1 um (binary), decoder gates 0.6/1.2 um and stacks doubled or tripled: static lines,
*     each holding at most 32 transmission-gate gates.
*   Splitter A8 -> inverter -> NO and A8 -> pass gate -> PO (1.5/3 um), weak cross-coupled pair 0.3/0.6 um;
*     drivers 3/6 um into 60 fF.
*   Device count: 237 MOSFETs (96 of them transmission gates with a count parameter, 48 in the decoder,
*     2 gate-oxide capacitors), 50 cap_cmim. Drawn (layout/dqs_dly.py) and extracted by sign-off: 494 MOSFETs
*     (one a finger: 252 transmission gates, 80 gate-oxide fingers) and 128 cap_cmim, which the project's extraction
*     (make extract, layout/merge_fingers.py) makes 237 instances again, the fingers of each as one with m.
*     The five-bit line had 102.
*
* Wire loads: none here. The block is drawn (layout/dqs_dly.py, signoff/dqs_dly.toml) and its extraction gives
*   them; sign-off's LVS takes no ideal element in a drawn cell. (The former estimates were 5 fF on each X and
*   0.3 fF a unit cell; the drawing gives 21-24 fF on X and about 1.0 fF a unit.)
*
* Simulated (benches/dqsdly.sp, the sign-off bench: all 64 codes, IN 50 % -> OUT 50 %, both edges, 600 MHz, 50 ps
*   input edges, 60 fF on OUT and OUTB). The extracted drawing (signoff run signoff/dqs_dly.toml, bench dly,
*   2026-12-21, drawing of commit 58a22c5; design note "dqs_dly: the drawn delay line" has the schematic beside it):
*   tt  : step max 17.19 ps, min 11.75 ps, range 937.6 ps, monotonic; code 0 1808 ps (rise), code 63 2749 ps;
*         rise-fall difference at most 14.1 ps; OUT/OUTB skew at most 11.6 ps
*   slow: step max 19.48 ps, min 11.04 ps, range 1033.7 ps, monotonic; code 0 2443 ps, code 63 3510 ps;
*         rise-fall at most 19.5 ps; skew at most 16.2 ps
*   fast: step max 16.99 ps, range 907.8 ps, monotonic; code 0 1440 ps
*   The largest steps are where bit 0 turns on (a one-unit group carries its plate's ends, 0.55 fF, on 3.2 fF:
*   x0 -> x1 codes, 17.2 ps at tt) and at slow the handovers to a new segment (39 -> 40, 7 -> 8: 19.4-19.5 ps);
*   the smallest where bits 0-1 hand over to bit 2 (x3 -> x4: two groups' ends out, one in).
*   The drawing's wiring lengthens code 0 by 300 ps at tt and 440 ps at slow over the schematic with its former
*   estimates (1507 and 2002 ps): the strobe path below was worked out on those and is not redone here.
*   Strobe path (dqs_rx, benches/dqsrx_tt.sp, mean of its edges, plus code 0; an eye centre lies 417 + k x 833 ps
*   after the strobe's crossing at the pad; wires between the blocks not included; worked out before the gate-oxide
*   decoupling, which lengthens code 0 by 2-7 ps and the range by 2-3 %):
*   tt  : dqs_rx 186 ps + code 0 1509 ps = 1695 ps, to 2610 ps at code 63; k = 2 (2083 ps) at code 26.9
*   slow: dqs_rx 244 ps + 2006 ps = 2250 ps, to 3300 ps; k = 2 167 ps before code 0, k = 3 (2916 ps) at
*         code 40.0
*   fast: dqs_rx 152 ps + 1212 ps = 1363 ps, to 2239 ps; k = 1 113 ps before code 0, k = 2 at code 52.0
*   So k differs by corner (2, 3, 2) and the logic must choose it by word alignment. A 0.9 UI passing window
*   about that centre lies inside the range at tt (13 ps to spare) and slow (9 ps), not at fast, where its
*   late 219 ps fall past code 63; there the failing region about 1667 ps (code 22) is whole. Training
*   (rtl/ospod_train.sv) therefore first measures half a UI in codes against the 600 MHz quarter phases (four
*   kit flip-flops sample OUT on ck0/90/180/270: at least two same-direction crossings lie in any 834 ps) and
*   centres on a whole failing region plus or minus it when no passing window lies inside the range (design
*   note "Training: half a UI in delay codes from the quarter clock phases"). The four flip-flops' D pins
*   (1.4 fF each, the kit's Liberty) are part of the 60 fF on OUT: in the lane 20 fF of route, two slicer
*   clocks, two clkdiv2 inputs and the four D pins come to about 60 fF.
*   Mismatch (signoff/dqs_dly.toml's rows dly_step_mismatch and dly_monotonic_mismatch: the extraction at slow
*   under sign-off's 8 fixed-seed sample headers, every kit mismatch section, MOS and MIM among them): step max
*   19.6-25.6 ps (worst 25.56, sample 8, at 7 -> 8 on the falling edge: the first segment's units land on the two
*   empty pairs), mean 21.6, sigma 2.0 ps over the 8; range 1004-1051 ps; monotonic in all 8 (smallest step 9.2
*   ps); rise-fall difference up to 50.5 ps (sample 1) against 19.5 ps without mismatch. Eight samples bound no
*   tail: mean + 3 sigma, 27.7 ps, lies over the 26 ps row (design note "dqs_dly: the drawn delay line").
*   Not simulated: supply noise, the lane's own wire loads between blocks.
*
.subckt dqs_dly IN DLY0 DLY1 DLY2 DLY3 DLY4 DLY5 OUT OUTB IBIAS VDD VSS
* ---- bias: 50 uA into the NMOS diode XMB0; XMB1 (1.6x) feeds the PMOS diode XMPB with 80 uA ----
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1.67u l=1u ng=1 as=0.5678p ad=0.5678p ps=4.02u pd=4.02u
XMB1 PB IBIAS VSS VSS sg13_lv_nmos w=2.66u l=1u ng=1 as=0.9044p ad=0.9044p ps=6u pd=6u
XMPB PB PB VDD VDD sg13_lv_pmos w=4.1u l=0.5u ng=1 as=1.394p ad=1.394p ps=8.88u pd=8.88u
* bias decoupling, 40 x 40 um each (about 2.4 pF)
XCBN IBIAS VSS cap_cmim w=40u l=40u
XCBP VDD PB cap_cmim w=40u l=40u
* gate-oxide decoupling, 1600 um^2 of gate each (about 20 pF in inversion): holds the bias lines against the
* sources' channel charge from the first strobe edge on (design note "Strobe path: the delay drifts ...")
XCMN VSS IBIAS VSS VSS sg13_lv_nmos w=800u l=2u ng=40 as=158p ad=152p ps=851u pd=830.4u
XCMP VDD PB VDD VDD sg13_lv_pmos w=800u l=2u ng=40 as=158p ad=152p ps=851u pd=830.4u
* ---- input inverter IN -> A1 ----
XMI0N A1 IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI0P A1 IN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ---- six inverting stages, three pairs: (X1, X2), (X3, X4), (X5, X6) ----
*    A   Z   X
XS1 A1 A2 X1 IBIAS PB VDD VSS dqs_dly_stage
XS2 A2 A3 X2 IBIAS PB VDD VSS dqs_dly_stage
XS3 A3 A4 X3 IBIAS PB VDD VSS dqs_dly_stage
XS4 A4 A5 X4 IBIAS PB VDD VSS dqs_dly_stage
XS5 A5 A6 X5 IBIAS PB VDD VSS dqs_dly_stage
XS6 A6 A7 X6 IBIAS PB VDD VSS dqs_dly_stage
* ---- loads: bits 0-2 binary (1, 2, 4 unit cells) on pair 1 ----
XL1_b0 X1 E0 DN0 VDD VSS dqs_dly_load n=1
XL1_b1 X1 E1 DN1 VDD VSS dqs_dly_load n=2
XL1_b2 X1 E2 DN2 VDD VSS dqs_dly_load n=4
XL2_b0 X2 E0 DN0 VDD VSS dqs_dly_load n=1
XL2_b1 X2 E1 DN1 VDD VSS dqs_dly_load n=2
XL2_b2 X2 E2 DN2 VDD VSS dqs_dly_load n=4
* ---- thermometer segments T1-T7, 8 unit cells on each node, spread over the three pairs (pair 1 / 2 / 3):
*      T1 2/3/3, T2 2/3/3, T3 3/3/2, T4 2/3/3, T5 2/3/3, T6 3/2/3, T7 3/3/2 (pair totals 17, 20, 19 units a node; pair 1
*      also holds the 7 binary units) ----
XL1_t1 X1 T1 T1B VDD VSS dqs_dly_load n=2
XL2_t1 X2 T1 T1B VDD VSS dqs_dly_load n=2
XL3_t1 X3 T1 T1B VDD VSS dqs_dly_load n=3
XL4_t1 X4 T1 T1B VDD VSS dqs_dly_load n=3
XL5_t1 X5 T1 T1B VDD VSS dqs_dly_load n=3
XL6_t1 X6 T1 T1B VDD VSS dqs_dly_load n=3
XL1_t2 X1 T2 T2B VDD VSS dqs_dly_load n=2
XL2_t2 X2 T2 T2B VDD VSS dqs_dly_load n=2
XL3_t2 X3 T2 T2B VDD VSS dqs_dly_load n=3
XL4_t2 X4 T2 T2B VDD VSS dqs_dly_load n=3
XL5_t2 X5 T2 T2B VDD VSS dqs_dly_load n=3
XL6_t2 X6 T2 T2B VDD VSS dqs_dly_load n=3
XL1_t3 X1 T3 T3B VDD VSS dqs_dly_load n=3
XL2_t3 X2 T3 T3B VDD VSS dqs_dly_load n=3
XL3_t3 X3 T3 T3B VDD VSS dqs_dly_load n=3
XL4_t3 X4 T3 T3B VDD VSS dqs_dly_load n=3
XL5_t3 X5 T3 T3B VDD VSS dqs_dly_load n=2
XL6_t3 X6 T3 T3B VDD VSS dqs_dly_load n=2
XL1_t4 X1 T4 T4B VDD VSS dqs_dly_load n=2
XL2_t4 X2 T4 T4B VDD VSS dqs_dly_load n=2
XL3_t4 X3 T4 T4B VDD VSS dqs_dly_load n=3
XL4_t4 X4 T4 T4B VDD VSS dqs_dly_load n=3
XL5_t4 X5 T4 T4B VDD VSS dqs_dly_load n=3
XL6_t4 X6 T4 T4B VDD VSS dqs_dly_load n=3
XL1_t5 X1 T5 T5B VDD VSS dqs_dly_load n=2
XL2_t5 X2 T5 T5B VDD VSS dqs_dly_load n=2
XL3_t5 X3 T5 T5B VDD VSS dqs_dly_load n=3
XL4_t5 X4 T5 T5B VDD VSS dqs_dly_load n=3
XL5_t5 X5 T5 T5B VDD VSS dqs_dly_load n=3
XL6_t5 X6 T5 T5B VDD VSS dqs_dly_load n=3
XL1_t6 X1 T6 T6B VDD VSS dqs_dly_load n=3
XL2_t6 X2 T6 T6B VDD VSS dqs_dly_load n=3
XL3_t6 X3 T6 T6B VDD VSS dqs_dly_load n=2
XL4_t6 X4 T6 T6B VDD VSS dqs_dly_load n=2
XL5_t6 X5 T6 T6B VDD VSS dqs_dly_load n=3
XL6_t6 X6 T6 T6B VDD VSS dqs_dly_load n=3
XL1_t7 X1 T7 T7B VDD VSS dqs_dly_load n=3
XL2_t7 X2 T7 T7B VDD VSS dqs_dly_load n=3
XL3_t7 X3 T7 T7B VDD VSS dqs_dly_load n=3
XL4_t7 X4 T7 T7B VDD VSS dqs_dly_load n=3
XL5_t7 X5 T7 T7B VDD VSS dqs_dly_load n=2
XL6_t7 X6 T7 T7B VDD VSS dqs_dly_load n=2
* ---- A7 -> A8: the same gate load on stage 6's Z as a stage's switches; splitter A8 -> NO (inverter), A8 -> PO (pass gate) ----
XMFN A8 A7 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFP A8 A7 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMNON NO A8 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNOP NO A8 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMTN A8 VDD PO VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMTP A8 VSS PO VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* weak cross-coupled pair NO/PO
XMK1N PO NO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK1P PO NO VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMK2N NO PO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK2P NO PO VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* ---- output drivers ----
XMON OUT NO VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMOP OUT NO VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMOBN OUTB PO VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMOBP OUTB PO VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* ---- binary code buffers: DLYb -> DNb (drives the pass-gate PMOS) -> Eb (drives the pass-gate NMOS) ----
XMQ0AN DN0 DLY0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQ0AP DN0 DLY0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ0BN E0 DN0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQ0BP E0 DN0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1AN DN1 DLY1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQ1AP DN1 DLY1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1BN E1 DN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQ1BP E1 DN1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ2AN DN2 DLY2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQ2AP DN2 DLY2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ2BN E2 DN2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQ2BP E2 DN2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- thermometer decoder of bits 3-5 (dqs_dly_therm) ----
XTD DLY3 DLY4 DLY5 T1 T2 T3 T4 T5 T6 T7 T1B T2B T3B T4B T5B T6B T7B VDD VSS dqs_dly_therm
.ends dqs_dly

* dqs_dly_stage -- one current-starved stage (part of dqs_dly, six instances)
*
* Topology: switch XMNW (gate A) from X to NS, NMOS current source XMNS from NS to VSS (gate NB); switch
*   XMPW (gate A) from X to PS, PMOS source XMPS from PS to VDD (gate PB); bypass XMNB / XMPB (gate Y) short
*   each source once the detector has switched; detector inverter X -> Y, edge inverter Y -> Z. Z is the
*   inverse of A. With its switch off a source pulls its own drain node to its rail, which is where X starts
*   the next ramp on that side; the charge the node shares with X is the same at every code.
* Ports:
*   A      in   stage input (A1 from the input inverter, else the previous stage's Z)
*   Z      out  stage output, to the next stage's A (or XMF after stage 6)
*   X      i/o  the switched-load node; the top hangs this stage's dqs_dly_load cells on it
*   NB     in   NMOS mirror gate (dqs_dly's IBIAS, diode XMB0)
*   PB     in   PMOS mirror gate (dqs_dly's diode XMPB)
*   VDD VSS supply
* Sizes (see dqs_dly's header): XMNS 11.6/1.0 um, XMPS 16.4/0.5 um (2 fingers each); XMNW 4 um (1 finger),
*   XMPW 12 um (2 fingers); XMNB 2 um, XMPB 8 um; detector 2/4 um; edge inverter 1/2 um.
.subckt dqs_dly_stage A Z X NB PB VDD VSS
XMNS NS NB VSS VSS sg13_lv_nmos w=11.6u l=1u ng=2 as=3.944p ad=2.204p ps=24.56u pd=12.36u
XMNW X A NS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB NS Y VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS PS PB VDD VDD sg13_lv_pmos w=16.4u l=0.5u ng=2 as=5.576p ad=3.116p ps=34.16u pd=17.16u
XMPW X A PS VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMPB PS Y VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDN Y X VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP Y X VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMZN Z Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZP Z Y VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dqs_dly_stage

* dqs_dly_load -- n switched load unit cells in parallel (part of dqs_dly). The count is a parameter that
*   multiplies each device (m = n), not an m on the instance: ngspice drops an instance's m in the kit's
*   subcircuits below it when the cell is defined before its use, as the sign-off netlist orders it
*   (design note dqs-dly-instance-m).
*
* Topology: cap_cmim unit from C to VSS, joined to the stage node X by a transmission gate
*   (NMOS gate E, PMOS gate EN); E high connects the cell.  The gate sits between X and the cap, so an off
*   cell's plate floats inside the rails (design note dqs-dly-cap-bottom-plate).
* Ports:
*   X      i/o  the stage's switched-load node
*   E      in   enable, true (a binary bit's Eb or a segment's Tj line)
*   EN     in   enable, complement (DNb or TjB)
*   VDD VSS supply
* Sizes (see dqs_dly's header): cap_cmim 1.15 x 1.15 um (2.17 fF; drawn, about 1.0 fF of wiring on C a unit); transmission gate
*   NMOS 0.3/0.13 um, PMOS 0.4/0.13 um, one a unit cell so that every bit and segment has the same
*   junction per unit.
.subckt dqs_dly_load X E EN VDD VSS n=1
XC C VSS cap_cmim w=1.15u l=1.15u m={n}
XMSN X E C VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m={n}
XMSP X EN C VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m={n}
.ends dqs_dly_load

* dqs_dly_therm -- thermometer decoder of dqs_dly's bits 3-5 (part of dqs_dly)
*
* Function: with c = 4 B5 + 2 B4 + B3, Tj = 1 for j <= c (j = 1..7), TjB = not Tj. Static CMOS:
*   T1B = NOR3(B5, B4, B3), T2B = NOR2(B5, B4), T3B = AOI21(B4 B3, B5), T4B = not B5,
*   T5B = OAI21(B4 + B3, B5), T6B = NAND2(B5, B4), T7B = NAND3(B5, B4, B3); Tj = not TjB.
* Ports: B3 B4 B5 in (dqs_dly's DLY3-DLY5), T1..T7 out (segment NMOS gates), T1B..T7B out (PMOS gates),
*   VDD VSS.
* Sizes: NMOS 0.6 um, PMOS 1.2 um, doubled in a stack of two and tripled in a stack of three (the NOR
*   stacks' PMOS 2.4 um); output inverters 0.6/1.2 um. Each line holds 32 gate fingers (0.3 or 0.4 um)
*   and its wire; the lines are static.
* Wire loads: none here (the drawing's extraction gives them).
.subckt dqs_dly_therm B3 B4 B5 T1 T2 T3 T4 T5 T6 T7 T1B T2B T3B T4B T5B T6B T7B VDD VSS
XM1P1 P11 B5 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM1P2 P12 B4 P11 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM1P3 T1B B3 P12 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM1N1 T1B B5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM1N2 T1B B4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM1N3 T1B B3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2P1 P21 B5 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM2P2 T2B B4 P21 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM2N1 T2B B5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2N2 T2B B4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM3P1 P31 B5 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM3P2 T3B B4 P31 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM3P3 T3B B3 P31 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM3N1 T3B B5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM3N2 T3B B4 N31 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM3N3 N31 B3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM4P T4B B5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM4N T4B B5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM5P1 T5B B5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM5P2 T5B B4 P51 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM5P3 P51 B3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM5N1 T5B B5 N51 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM5N2 N51 B4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM5N3 N51 B3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM6P1 T6B B5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM6P2 T6B B4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM6N1 T6B B5 N61 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM6N2 N61 B4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM7P1 T7B B5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM7P2 T7B B4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM7P3 T7B B3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM7N1 T7B B5 N71 VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XM7N2 N71 B4 N72 VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XM7N3 N72 B3 VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMI1N T1 T1B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI1P T1 T1B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMI2N T2 T2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI2P T2 T2B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMI3N T3 T3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI3P T3 T3B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMI4N T4 T4B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI4P T4 T4B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMI5N T5 T5B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI5P T5 T5B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMI6N T6 T6B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI6P T6 T6B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMI7N T7 T7B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI7P T7 T7B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends dqs_dly_therm
