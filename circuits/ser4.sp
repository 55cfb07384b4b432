* ser4: 4:1 latch-mux tree serialiser, 4 x 300 Mb/s -> 1.2 Gb/s (schematic, first cut)
*
* Topology (UI = 833.3 ps; CK = 600 MHz, CKD = 300 MHz from clkdiv2 on the same CK):
*   4:2 stage, on CKD/CKDB. Four static TG latches (TG in, inverter, clocked-inverter keeper):
*   L0 (D0) and L1 (D1) transparent while CKD is high, L2 (D2) and L3 (D3) transparent while
*   CKD is low. Two TG muxes select L0/L1 while CKD is low and L2/L3 while CKD is high, each
*   latch being selected only in the half period it holds. Inverters BE/BO give
*     E = D0 then D2, O = D1 then D3,
*   each bit lasting one CK period and changing just after a CKD edge (that is, after a CK rising
*   edge). The launch time of D0..D3 inside the CKD-high half period does not reach the output.
*   2:1 stage, on CK/CKB. Latch LE (E, transparent while CK is high, E changes then) and latch
*   LO (O, transparent while CK is low, holding across the CK-high half period in which O changes).
*   Two TG muxes, true (mp) and complement (mn), select LE while CK is low and LO while CK is high,
*   so a mux input changes only while its TG is off (each latch is transparent in the half
*   period in which it is not selected); the output edges are set by CK alone. Each mux drives two inverters to Q (true) and QB.
*   Sequence on Q: D0 (CK low), D1 (CK high), D2 (CK low), D3 (CK high), one UI each.
*
* Ports:
*   D0..D3   in   nibble, D0 sent first; launched on CKD rising, stable for one CKD period
*   CK, CKB  in   600 MHz clock and complement (both edges used)
*   CKD, CKDB in  300 MHz from clkdiv2 (driven by the same CK), complement
*   Q, QB    out  1.2 Gb/s serial data and its complement (QB for DQS_C)
*   VDD, VSS      core supply 1.2 V, ground
*
* Sizes (all L = 0.13 um, one finger; NMOS/PMOS in um; PMOS about 0.21 and NMOS 0.40 mA/um at tt):
*   4:2 latch TG 0.5/0.5, inverter 0.5/1.0, keeper 0.3/0.3 stacks: light load on the flip-flops
*     and on CKD; a latch output only drives one mux TG. The keeper is clocked, so the TG
*     never fights it; 0.3 um holds the node over a half CKD period.
*   4:2 mux TGs 0.5/0.5 and buffers BE/BO 0.6/1.2: E and O have a full CK period to settle.
*   2:1 latch TG 0.6/0.6, inverter 0.6/1.2, keeper 0.3/0.3, second inverter J 0.8/1.6: J drives
*     the true mux (mp), the first inverter drives the complement mux (mn); both are settled
*     long before the CK edge that selects them, so their one-inverter offset does not matter.
*   2:1 mux TGs 0.8/0.8: the CK-edge-to-mux-node delay (mux node about 6 fF).
*   Output inverters: 1.1/1.6 then 1.6/4.0 into 25 fF. The PMOS/NMOS ratios were tuned at tt
*     so that Q's rising and falling CK-to-Q delays are equal (a difference of d gives 2d of
*     UI-width error pk-pk): 0.8/1.6 and 1.6/3.2 gave rise 165 ps, fall 143 ps (44 ps pk-pk).
*
* Estimated wire loads (0.2 fF/um): latch nodes and mux nodes 5-7 um (1-1.4 fF), E and O
*   between the stages 10 um (2 fF), CKD/CKDB spines 25 um (5 fF), CK/CKB spines 20 um (4 fF);
*   keeper stack nodes are shared diffusion (no wire). The Q/QB nets to the driver are the lane's.
*
* Timing contract (tt figures):
*   D0..D3 are launched on CKD rising (clkdiv2 puts CKD rising 141 ps after a CK rising edge r).
*   They may change anywhere from CKD rising - 30 ps to CKD rising + 1560 ps, and must be stable
*   otherwise: L2/L3 close on CKD rising and L0/L1 on CKD falling (+1667 ps). The kit flip-flops
*   change them 170-184 ps after CKD rising.
*   Q sends D0 in the CK-low UI that starts at the CK falling edge 1.5 CK periods after r, then
*   D1 (CK high), D2 (CK low), D3 (CK high). Each UI boundary is a CK edge + 155 ps.
*   Latency: CKD rising to the start of D0 on Q is 2.51 ns.
*
* Simulated (schematic):
*   benches/ser4_tt.sp: bench CK/CKB -> clkdiv2 -> ser4; four sg13g2_dfrbpq_1 on CKD launching
*   160 PRBS7 bits (seed 0x7F), of which 156 are compared (the first nibble is a start-up guard);
*   Q and QB on 25 fF each; checked by benches/ser4_check.py.
*     tt:   0 errors on Q and QB in 156 bits. CK edge (0.6 V) to Q crossing: 154.0-154.4 ps
*           rising, 155.1-155.3 ps falling (either CK edge). Single-UI widths 832.1-834.4 ps;
*           UI-width error 2.5 ps pk-pk over 78 intervals; Q-QB crossing skew -1.6 to -0.5 ps.
*           VDD current 54.0 uA average at 1.2 Gb/s PRBS (65 uW; the clock inputs' charge comes
*           from the bench sources and is not in it).
*     slow: 0 errors in 156 bits; 215.3-216.0 ps rising, 216.5-216.9 ps falling; widths
*           831.7-834.5 ps; 3.2 ps pk-pk; skew -3.5 to -1.7 ps; 50.8 uA.
*     fast: 0 errors in 156 bits; 111.7-111.8 ps rising, 115.5-115.6 ps falling; widths
*           829.4-837.1 ps; 7.8 ps pk-pk; skew -4.0 to +3.7 ps; 57.7 uA.
*   benches/ser4_cin_tt.sp (tt, ideal clocks): input capacitance CK 10.2 fF, CKB 10.9 fF,
*     CKD 12.8 fF, CKDB 10.7 fF, D0 6.7 fF (its latch transparent; D1..D3 are alike). CK to Q is
*     154-155 ps at 25 fF and 175-181 ps at 50 fF. Q's 20-80 % edges are 41 ps rising and 47 ps
*     falling at 25 fF.
*   benches/ser4_window_tt.sp (tt, ideal CKD 141 ps after CK, 92 bits a point): D changing at
*     CKD rising -30, 0, +30, +1500 and +1560 ps gives 0 errors; -60 ps gives 18 errors,
*     +1620 ps 14 and +1680 ps 20.
*   Not run: mismatch, supply noise, clock duty-cycle error (any CK duty error goes straight
*   into the UI widths), loads other than 25 and 50 fF.
*
.subckt ser4 D0 D1 D2 D3 CK CKB CKD CKDB Q QB VDD VSS
* ---- 4:2 stage, on CKD/CKDB ----
* L0, L1: D0, D1 latches, transparent while CKD is high (hold while CKD is low)
XMTL0n l0a CKD D0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTL0p l0a CKDB D0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIL0n l0b l0a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIL0p l0b l0a VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKL0p1 kl0p l0b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKL0p2 l0a CKD kl0p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKL0n2 l0a CKDB kl0n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKL0n1 kl0n l0b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTL1n l1a CKD D1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTL1p l1a CKDB D1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIL1n l1b l1a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIL1p l1b l1a VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKL1p1 kl1p l1b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKL1p2 l1a CKD kl1p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKL1n2 l1a CKDB kl1n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKL1n1 kl1n l1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* L2, L3: D2, D3 latches, transparent while CKD is low (hold while CKD is high)
XMTL2n l2a CKDB D2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTL2p l2a CKD D2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIL2n l2b l2a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIL2p l2b l2a VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKL2p1 kl2p l2b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKL2p2 l2a CKDB kl2p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKL2n2 l2a CKD kl2n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKL2n1 kl2n l2b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTL3n l3a CKDB D3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTL3p l3a CKD D3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIL3n l3b l3a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIL3p l3b l3a VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKL3p1 kl3p l3b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKL3p2 l3a CKDB kl3p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKL3n2 l3a CKD kl3n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKL3n1 kl3n l3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 4:2 muxes: xe = not D0 while CKD is low, not D2 while CKD is high; xo likewise D1/D3
XMMXE0n xe CKDB l0b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMXE0p xe CKD l0b VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMXE2n xe CKD l2b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMXE2p xe CKDB l2b VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMXO1n xo CKDB l1b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMXO1p xo CKD l1b VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMXO3n xo CKD l3b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMXO3p xo CKDB l3b VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 4:2 buffers: E = D0 then D2, O = D1 then D3, each changing just after a CKD edge
XMBEn e xe VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMBEp e xe VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMBOn o xo VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMBOp o xo VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* ---- 2:1 stage, on CK/CKB ----
* LE: E latch, transparent while CK is high (E changes then), holds while CK is low
XMTLEn lea CK e VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMTLEp lea CKB e VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMILEn leb lea VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMILEp leb lea VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMKLEp1 klep leb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKLEp2 lea CK klep VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKLEn2 lea CKB klen VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKLEn1 klen leb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJLEn lec leb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMJLEp lec leb VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* LO: O latch, transparent while CK is low, holds while CK is high
XMTLOn loa CKB o VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMTLOp loa CK o VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMILOn lob loa VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMILOp lob loa VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMKLOp1 klop lob VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKLOp2 loa CKB klop VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKLOn2 loa CK klon VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKLOn1 klon lob VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJLOn loc lob VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMJLOp loc lob VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* 2:1 muxes: mp = E while CK is low, O while CK is high; mn is its complement
XMMPEn mp CKB lec VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMMPEp mp CK lec VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMMPOn mp CK loc VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMMPOp mp CKB loc VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMMNEn mn CKB leb VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMMNEp mn CK leb VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMMNOn mn CK lob VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMMNOp mn CKB lob VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* output buffers: two inverters each, Q = mp, QB = mn
XMQAn qpb mp VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMQAp qpb mp VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMQOn Q qpb VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMQOp Q qpb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMQBAn qnb mn VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMQBAp qnb mn VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMQBOn QB qnb VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMQBOp QB qnb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* estimated wire loads (0.2 fF/um); keeper stack nodes (k*) are shared diffusion, no wire
* 5 um latch storage nodes
Cw_l0a l0a VSS 1f
Cw_l1a l1a VSS 1f
Cw_l2a l2a VSS 1f
Cw_l3a l3a VSS 1f
* 7 um latch outputs to the 4:2 mux TGs
Cw_l0b l0b VSS 1.4f
Cw_l1b l1b VSS 1.4f
Cw_l2b l2b VSS 1.4f
Cw_l3b l3b VSS 1.4f
* 5 um 4:2 mux nodes
Cw_xe xe VSS 1f
Cw_xo xo VSS 1f
* 10 um from the 4:2 stage to the 2:1 latches
Cw_e e VSS 2f
Cw_o o VSS 2f
* 5 um 2:1 latch storage nodes
Cw_lea lea VSS 1f
Cw_loa loa VSS 1f
* 7 um 2:1 latch outputs to the keeper, the second inverter and a mux TG
Cw_leb leb VSS 1.4f
Cw_lob lob VSS 1.4f
* 5 um 2:1 latch true outputs to a mux TG
Cw_lec lec VSS 1f
Cw_loc loc VSS 1f
* 5 um 2:1 mux nodes
Cw_mp mp VSS 1f
Cw_mn mn VSS 1f
* 5 um between the output inverters
Cw_qpb qpb VSS 1f
Cw_qnb qnb VSS 1f
* 25 um CKD/CKDB spines in the cell (four latches, two muxes)
Cw_CKD CKD VSS 5f
Cw_CKDB CKDB VSS 5f
* 20 um CK/CKB spines in the cell (two latches, four mux TGs)
Cw_CK CK VSS 4f
Cw_CKB CKB VSS 4f
.ends ser4
