* zq_cmp -- the ZQ comparator: a StrongARM latch, two inverters and a NOR SR latch (ospod)
*
* Used by zq_replica (its comparator, drawn inside it by layout/zq_replica.py); a cell of its own so that the
* model stage can sample its mismatch alone (ospod.char.zq).
*
* Ports: INP INN (inputs), CLK (rising edge decides, low = precharge), Q QB (Q = 1 when INP > INN, held
* through the precharge), VDD VSS.
*
* Topology:
*   OA and OB precharge high while CLK is low; on CLK's rise the tail MN0 lets the input pair MN1/MN2
*   discharge DA/DB and the cross-coupled pair regenerates: the side of the higher input falls (OA when
*   INP > INN). The inverters IA = not OA, IB = not OB (low while precharged) drive a NOR SR latch
*   (QB = NOR(IA, Q), Q = NOR(IB, QB)) that takes the decision and holds it through the next precharge.
*   Q = 1 when INP > INN.
*   Why the inverters: OA and OB must see loads that do not depend on the latch's state. With the SR latch's
*   gates on OA and OB directly (a first cut of NAND2s), the held decision loaded the two sides unequally
*   (each NAND's input capacitance with its output high or low) and moved the threshold by about 6 mV with
*   the previous answer: hysteresis, which the two SWAP states do not cancel (design note "zq: the
*   comparator's decision remembered its last answer").
*   Sizes: the input pair w=4u l=0.5u (2 fingers): no speed is asked of it (a decision every few clk75
*   cycles), and its offset is chopped away by the two SWAP states, so its size only bounds the offset
*   (a few mV) well inside the code range; latch NMOS 2u and PMOS 2u, minimum length; precharge 1u; the
*   inverters NMOS 1u / PMOS 0.5u (low threshold: IA, IB rise only on a clearly falling OA, OB, not on the
*   common-mode droop at the start of the evaluation), one on each of OA and OB (equal loads); the NOR2s
*   at NMOS 0.5u / PMOS 2u.
* Wire loads: none in this cell: it is drawn inside zq_replica, whose extraction carries its wires.
* Simulated: inside zq_replica (ospod.char.zq, ospod.zqrep); alone, its mismatch (ospod.char.zq).
.subckt zq_cmp INP INN CLK Q QB VDD VSS
XMN0 T CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMN1 DA INP T VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN2 DB INN T VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN3 OA OB DA VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMN4 OB OA DB VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMP1 OA OB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 OB OA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 OA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 OB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5 DA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP6 DB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIAN IA OA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIAP IA OA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIBN IB OB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIBP IB OB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NOR SR latch: QB = NOR(IA, Q), Q = NOR(IB, QB); IA (IB) next to the output, as the replica's NOR2s
XMLBN1 QB IA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLBN2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLBP1 QB IA XLB VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLBP2 XLB Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLQN1 Q IB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLQN2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLQP1 Q IB XLQ VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLQP2 XLQ QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends zq_cmp
