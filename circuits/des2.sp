* des2: 1:2 deserialiser at 300 MHz, two static transmission-gate master-slave flip-flops
*
* Topology
*   A shared clock buffer makes CKB = not CLK and CKI = not CKB. Flip-flop A captures D on the
*   rising CLK edge (master open while CLK is low, slave open while CLK is high) and drives Q0;
*   flip-flop B is the same with the clock phases swapped and captures D on the falling CLK
*   edge, driving Q1. Each latch is a transmission gate into an inverter, held by a weak
*   inverter and a transmission gate that closes the loop while the input gate is off.
*   Each output therefore holds its bit for a whole CLK period (3.333 ns) and changes only
*   just after its own edge.
*
* Ports
*   D    in   a slicer's Q, 600 Mb/s (each bit valid 1.667 ns)
*   CLK  in   300 MHz from clkdiv2; its edges fall in the middle of D's valid window
*   Q0   out  D captured on CLK rising, held until the next rising edge + tcq
*   Q1   out  D captured on CLK falling, held until the next falling edge + tcq
*   VDD, VSS  core supply
*
* Sizes and reasons
*   Clock buffers n 1u / p 2u: each drives the eight transmission-gate gates of one phase
*     (about 5 fF with wire) with edges near 40 ps.
*   Input and master-to-slave transmission gates n 0.5u / p 0.5u: low D load (two of them on D),
*     fast enough for a 1.667 ns bit.
*   Master inverters n 0.5u / p 1u: drive the slave gate and the keeper.
*   Output inverters n 1u / p 2u: drive the receive gearbox's flip-flop input, taken as 10 fF.
*   Keepers: inverters n 0.3u / p 0.3u at l = 0.2u and feedback gates n 0.3u / p 0.3u: weak, so
*     the input gate overrides them, strong enough to hold a node for a whole period.
*
* Estimated wire loads (about 0.2 fF/um)
*   CKB, CKI: 15 um each along the two flip-flops, 3 fF each; MA, MB, SA, SB: 3 um, 0.6 fF;
*   MAX, MBX: 4 um, 0.8 fF; keeper nodes 2 um, 0.4 fF; Q0, Q1: 5 um inside the cell, 1 fF.
*
* Simulated (schematic, tt; benches/des2_tt.sp, 10 fF on each output)
*   600 Mb/s PRBS7 D (48 bits), 300 MHz CLK with edges mid-bit: Q0 = bits 0, 2, 4 ..., Q1 = bits
*   1, 3, 5 ..., 46 of 46 bits right; every output change came within 200 ps after its own edge.
*   The same with the clock edges 150 ps after the D edge (setup) and 100 ps before the next D
*   edge (hold): 47 and 46 bits right. Setup and hold were not swept further.
*   Clock to output: 168 ps (Q0 rising, from CLK rising), 199 ps (Q1 falling, from CLK falling).
*   CLK load: 6.0 fF (charge on a rising edge / VDD). D load: two transmission gates, about 2 fF
*   (estimate, not simulated). Supply: 17.7 uA average from VDD with this PRBS.
*
.subckt des2 D CLK Q0 Q1 VDD VSS
* local clock buffers: CKB = not CLK, CKI = not CKB (shared by both flip-flops)
XMCBN CKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCBP CKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCIN CKI CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCIP CKI CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* flip-flop A (Q0, rising edge: master open while CLK is low): master latch, node MA, inverse MAX, keeper MAF
XMAT1N D CKB MA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAT1P D CKI MA VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAI1N MAX MA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAI1P MAX MA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAI2N MAF MAX VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAI2P MAF MAX VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAT2N MAF CKI MA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAT2P MAF CKB MA VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* flip-flop A: slave latch, node SA, output Q0, keeper SAF
XMAT3N MAX CKI SA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAT3P MAX CKB SA VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAI3N Q0 SA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAI3P Q0 SA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAI4N SAF Q0 VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAI4P SAF Q0 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAT4N SAF CKB SA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAT4P SAF CKI SA VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* flip-flop B (Q1, falling edge: master open while CLK is high): master latch, node MB, inverse MBX, keeper MBF
XMBT1N D CKI MB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBT1P D CKB MB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBI1N MBX MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBI1P MBX MB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBI2N MBF MBX VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBI2P MBF MBX VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBT2N MBF CKB MB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBT2P MBF CKI MB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* flip-flop B: slave latch, node SB, output Q1, keeper SBF
XMBT3N MBX CKB SB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBT3P MBX CKI SB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBI3N Q1 SB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBI3P Q1 SB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBI4N SBF Q1 VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBI4P SBF Q1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBT4N SBF CKI SB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBT4P SBF CKB SB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* estimated wire loads (0.2 fF/um)
* clock phases, 15 um each along both flip-flops
Cw_CKB CKB VSS 3f
Cw_CKI CKI VSS 3f
* latch nodes, 3 um each
Cw_MA MA VSS 0.6f
Cw_MB MB VSS 0.6f
Cw_SA SA VSS 0.6f
Cw_SB SB VSS 0.6f
* master outputs to the slave gates, 4 um each
Cw_MAX MAX VSS 0.8f
Cw_MBX MBX VSS 0.8f
* keeper nodes, 2 um each
Cw_MAF MAF VSS 0.4f
Cw_MBF MBF VSS 0.4f
Cw_SAF SAF VSS 0.4f
Cw_SBF SBF VSS 0.4f
* outputs, 5 um each inside the cell (the route to the gearbox is the user's load)
Cw_Q0 Q0 VSS 1f
Cw_Q1 Q1 VSS 1f
.ends des2
