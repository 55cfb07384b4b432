* gate_retimer: the strobe gate's retimer (dqs_gate onto one of eight quarter phases of 600 MHz, gate_ph) and the
* gate-training sampler (GATE's rising edge takes dqs_rx's DQSU), of kit standard cells (schematic, first cut)
*
* Ports (in order):
*   DQS_GATE  in   ospod_gate's dqs_gate, a clk300 register of the logic (rd_req delayed by the coarse position)
*   CLK300    in   the logic's nibble clock (300 MHz), rising edges aligned with every other rising edge of CK0
*   CK0 CK90 CK180 CK270  in  the 600 MHz quadrature clocks (the bench's, as `make wrlvl` makes them)
*   PH0 PH1 PH2  in  ospod_gate's gate_ph[2:0] (a clk75 register, static while a read is in flight)
*   DQSU      in   dqs_rx's output before its gate (the sampler's D)
*   GATE      out  dqs_rx's GATE: dqs_gate, retimed, late by a fixed latency + gate_ph x 416.75 ps
*   GSAMP     out  the sampler's Q (ospod_gate's gsamp; asynchronous, synchronised on clk75 in the logic)
*   VDD VSS        core supply, ground
*
* Topology:
*   XS1 (sg13g2_dfrbpq_1 on CLK300) takes dqs_gate at the clk300 edge after the one that launched it: the
*   logic's flow times dqs_gate as a clk300 output with 30 % of the period outside (flow/ospod_byte.sdc: the
*   output delay 1.0 ns), so dqs_gate may settle anywhere up to 2.33 ns after its launching edge. Any flop on a
*   600 MHz phase samples twice in a clk300 period (1.667 ns apart) and one of its two edges always falls in
*   that 2.33-ns span: no quarter phase can take dqs_gate itself with margin at every arrival that the flow
*   allows. This first stage is the circuit of the block's own (the "second retiming stage"): it holds the gate
*   in a 300 MHz register aligned with the quadrature clocks, stable for a whole clk300 period from its own
*   clock-to-output on.
*   From Q1 two chains of half-period transfers (each a kit flop on a phase 180 degrees after its source's):
*     even phases  F0 on CK180 (Q1 -> first CK180 edge, 833 ps after the clk300 edge), F2 on CK0, F4 on CK180,
*                  F6 on CK0 (each from the one before it)
*     odd phases   F1 on CK270 (Q1 -> first CK270 edge, 1250 ps after the clk300 edge), F3 on CK90, F5 on CK270,
*                  F7 on CK90
*   so F_k's output changes at the clk300 edge + 833 ps + k x 416.75 ps + its clock-to-output. A quarter-period
*   transfer (417 ps) would leave no margin at slow (a kit flop's clock-to-output and setup there, 231.6 + 179.9 ps
*   on the bench's aperture run, are 5.5 ps short of it before any clock skew); a half period leaves about
*   400 ps; the hold side has a half period and more in every transfer but S1's (a clk300 register to a clk300
*   register, as inside the logic).
*   The select: two sg13g2_mux4_1 (F0..F3 and F4..F7 on PH0, PH1) and an sg13g2_mux2_2 on PH2 (GATE). A data
*   multiplexer behind the flops rather than a clock multiplexer in front of one flop: gate_ph changes only while
*   no read is in flight, so the data path sees no select change in use, and a clock multiplexer would add its
*   own glitch when the select does change with the clocks running. Every path takes one mux4 input and one
*   mux2 input, so the phases' delays differ only by the cells' input-to-input differences.
*   The sampler XSMP (sg13g2_dfrbpq_1) is clocked by GATE, D = DQSU: at each opening it takes the strobe's state
*   at GATE's rising edge (0 in the preamble, 1 once the strobe's first rising edge has passed the receiver).
*   Equal loads: F6 and F7 end their chains, so each drives a dummy kit flop's D (XD6, XD7, clocks tied low by
*   XTIEL: no switching of their own) and the wire of a chain link, as F0 .. F5 drive the next flop: without them
*   F6 and F7 switched about 15 ps sooner than the others at tt, and PH 6 came 401 ps after PH 5 instead of 417
*   (the first run, 2026-12-21).
*   Resets: every flop's RESET_B is tied high by XTIE: dqs_gate is low while the logic is in reset, and the chain
*   holds nothing but delayed copies of it, so with the clocks running it flushes within two clk300 periods.
*
* Sizes (kit cells; no sizes of the block's own):
*   dfrbpq_1 for every flop: each drives one kit input and a short wire (under 10 fF); the kit's smallest flop.
*   mux4_1 for the first select level (its X drives one mux2 input), mux2_2 for the last: GATE carries dqs_rx's
*   GATE pin (the gate latch's two NOR inputs and an inverter, a few fF by estimate), the sampler's clock pin and
*   the wire to the receiver (20 fF in the bench, estimated): GATE's 20-80 % edges 88 / 78 ps at tt, 118 / 108 ps
*   at slow, 67 / 61 ps at fast (rising / falling, the runs below).
*   Junction areas: in the kit cells' own netlists (sg13g2_stdcell.spice gives AS/AD/PS/PD for every device).
*
* Estimated wire loads (0.2 fF/um of minimum-width metal, a compact block of fifteen cells about 45 x 15 um):
*   the dummies' D: as a chain link, 2 fF (in Cw_f6, Cw_f7); the low tie to their clocks 1 fF;
*   each phase's clock in the block to its two flops: 20 um -> 4 fF (CLK300 to one flop: 10 um -> 2 fF);
*   Q1 to F0 and F1: 15 um -> 3 fF; each chain link: 10 um -> 2 fF; each F_k to its mux4 input: 15 um -> 3 fF;
*   the mux4 outputs to the mux2: 10 um -> 2 fF; PH0, PH1 to the two mux4s: 20 um -> 4 fF, PH2 10 um -> 2 fF;
*   GATE inside the block to the sampler: 5 um -> 1 fF; DQSU in the block 5 um -> 1 fF; the tie net 2 fF.
*   The wires outside (dqs_gate from the logic, GATE to dqs_rx, DQSU from dqs_rx) are the deck's.
*
* Simulated (schematic; ospod/gate_retimer.py, `make gate-retimer CORNER=...`, 2026-12-21, tt / slow / fast): GATE
*   rises 4677.9 / 4886.2 / 4543.1 ps after the clk300 edge that launched dqs_gate at gate_ph 0, its fall's
*   latency 47 / 69 / 27 ps longer than its rise's; 410.5 to 418.3 ps a phase step; setup margin at least 526.9 /
*   398.8 / 610.5 ps, hold margin at least 222.8 / 312.9 / 165.4 ps (S1, on the bench's logic flop); the sampler
*   reads 1 where DQSU rose at least 95.7 / 138.2 / 69.8 ps before GATE's edge, 0 otherwise; 150 / 133 / 170 uW.
*   Every figure per phase, the latency against the logic bench's model and what was not run: design note
*   "Gate retimer and sampler on transistors".
*
.subckt gate_retimer DQS_GATE CLK300 CK0 CK90 CK180 CK270 PH0 PH1 PH2 DQSU GATE GSAMP VDD VSS
XTIE rb VDD VSS sg13g2_tiehi
Cw_rb rb VSS 2f
XTIEL lo VDD VSS sg13g2_tielo
Cw_lo lo VSS 1f
* the second retiming stage: dqs_gate on the next clk300 edge
XS1 q1 CLK300 DQS_GATE rb VDD VSS sg13g2_dfrbpq_1
Cw_q1 q1 VSS 3f
* even chain: CK180 -> CK0 -> CK180 -> CK0
XF0 f0 CK180 q1 rb VDD VSS sg13g2_dfrbpq_1
XF2 f2 CK0 f0 rb VDD VSS sg13g2_dfrbpq_1
XF4 f4 CK180 f2 rb VDD VSS sg13g2_dfrbpq_1
XF6 f6 CK0 f4 rb VDD VSS sg13g2_dfrbpq_1
* odd chain: CK270 -> CK90 -> CK270 -> CK90
XF1 f1 CK270 q1 rb VDD VSS sg13g2_dfrbpq_1
XF3 f3 CK90 f1 rb VDD VSS sg13g2_dfrbpq_1
XF5 f5 CK270 f3 rb VDD VSS sg13g2_dfrbpq_1
XF7 f7 CK90 f5 rb VDD VSS sg13g2_dfrbpq_1
* the chains' ends: dummy loads equal to a next flop's D (clock tied low, output open)
XD6 d6 lo f6 rb VDD VSS sg13g2_dfrbpq_1
XD7 d7 lo f7 rb VDD VSS sg13g2_dfrbpq_1
* each F_k: its chain link (or its dummy's) and its mux input (2 + 3 fF)
Cw_f0 f0 VSS 5f
Cw_f1 f1 VSS 5f
Cw_f2 f2 VSS 5f
Cw_f3 f3 VSS 5f
Cw_f4 f4 VSS 5f
Cw_f5 f5 VSS 5f
Cw_f6 f6 VSS 5f
Cw_f7 f7 VSS 5f
Cw_ck0 CK0 VSS 4f
Cw_ck90 CK90 VSS 4f
Cw_ck180 CK180 VSS 4f
Cw_ck270 CK270 VSS 4f
Cw_clk300 CLK300 VSS 2f
* the select: gate_ph[1:0] in each half, gate_ph[2] between them
XMA ma f0 f1 f2 f3 PH0 PH1 VDD VSS sg13g2_mux4_1
XMB mb f4 f5 f6 f7 PH0 PH1 VDD VSS sg13g2_mux4_1
Cw_ma ma VSS 2f
Cw_mb mb VSS 2f
Cw_ph0 PH0 VSS 4f
Cw_ph1 PH1 VSS 4f
Cw_ph2 PH2 VSS 2f
XMG GATE ma mb PH2 VDD VSS sg13g2_mux2_2
Cw_gate GATE VSS 1f
* the gate-training sampler
XSMP GSAMP GATE DQSU rb VDD VSS sg13g2_dfrbpq_1
Cw_dqsu DQSU VSS 1f
.ends gate_retimer
