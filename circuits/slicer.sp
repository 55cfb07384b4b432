* slicer: StrongARM comparator + SR latch + output inverters, half-rate read sampler
*
* Topology
*   StrongARM: tail MN0 (gate CLK) -> node T; NMOS input pair MN1 (INP, drain DA) and
*   MN2 (INN, drain DB); cross-coupled NMOS MN3/MN4 (sources DA/DB, drains OA/OB) and
*   cross-coupled PMOS MP1/MP2 to VDD; four PMOS precharge devices (gate CLK) on OA, OB, DA, DB.
*   CLK low: precharge, OA = OB = DA = DB = VDD. CLK high: evaluate; INP > INN pulls OA low.
*   Low-threshold inverters give IA = not OA, IB = not OB (equal loads on OA and OB).
*   SR latch: cross-coupled inverters LQ/LQB, set by an NMOS from IA (pulls LQB low) and reset by
*   an NMOS from IB (pulls LQ low); IA = IB = 0 during the precharge holds the bit.
*   Q = not LQB, QB = not LQ.
*
* Ports
*   INP  in   DQ pad (POD levels, common mode near 0.84 V)
*   INN  in   VREF from vref_dac (high-impedance node: kickback kept small)
*   CLK  in   strobe, 600 MHz; rising edge samples, high = evaluate, low = precharge
*   Q    out  1 when INP > INN at the last rising CLK edge; valid from that edge + tcq until the
*             next rising edge + tcq
*   QB   out  complement of Q
*   VDD, VSS  core supply
*
* Sizes and reasons
*   MN1/MN2  w=8u l=0.4u ng=4: offset. The kit's mismatch parameters give sigma(Vt) =
*            3.9 mV um / sqrt(WL) for sg13_lv_nmos, so this pair (WL = 3.2 um^2) alone gives
*            sigma(dVt) = 3.1 mV (6u/0.35u gave too little margin: design note "slicer: first input pair and latch
*            gave too little offset margin"). Four
*            2 um fingers each, so that the drawn pair is one row A A B B B B A A with every drain
*            column between two fingers of its own device (layout/slicer.py).
*   MN0      w=3u l=0.13u ng=2: tail switch; weaker than the first 8u so the pair integrates
*            long enough to outweigh the latch's imbalance (design note "slicer: SR latch loads on the
*            comparator outputs gave a history-dependent offset").
*   MN3/MN4  w=4u l=0.25u ng=2: the latch NMOS, whose Vt mismatch reaches the input almost one
*            to one. At 4u/0.13u (WL 0.52 um^2, sigma(dVt) 7.7 mV) it alone gave 6.73 mV of the
*            offset's sigma against 3.64 mV from the input pair (32 samples at tt, each pair's
*            mismatch alone); at 0.25u it gives 3.95 mV for 9 ps more tcq (design note
*            "slicer: the layout, the latch pair's length and the offset"). Longer (0.3u, 0.4u)
*            bought nothing more, the pair and the rest then setting the figure.
*   MP1/MP2  w=3u l=0.13u ng=2: latch PMOS, minimum length for fast regeneration; long-channel
*            latch devices left OA/OB near 0.5 V for 300 ps (design note "slicer: directly driven SR
*            latch lost its state on every edge").
*   MP3..MP6 w=1u l=0.13u: precharge, OA/OB/DA/DB back at VDD well within the 833 ps low phase;
*            small to keep the CLK load low.
*   MN11/MP13, MN12/MP14 n 1u / p 0.5u: low switching threshold, so they stay low through the
*            common-mode droop of OA and OB at the start of the evaluation.
*   Set/reset NMOS MN5/MN7 2u, latch inverters n 0.5u / p 1u: the set device beats the keeper PMOS.
*   Output inverters n 1u / p 2u: drive des2's D input (two transmission gates, about 2 fF) and
*            the route (5 fF assumed).
*
* Drawn (layout/slicer.py, signoff/slicer.toml): this schematic has no wire loads; the benches
*   that hold the slicer simulate its extraction (capacitance only), about 0.9 fF on Q and QB,
*   3.3 fF on DA / DB, 3.9 fF on OA / OB, 4.3 fF on LQ / LQB.
*
* Simulated (benches/slicer_tt.sp and slicer_cin.sp by hand on 2026-12-21, schematic / extracted):
*   tcq (CLK rising 50 % to Q 50 %, 5 fF load), Q rising / Q falling:
*     tt:   10 mV 303 / 372 ps (schematic), 313 / 391 ps (extracted); 1 mV 371 / 440, 391 / 453 ps;
*           100 mV 244 / 313, 252 / 333 ps.
*     slow: 10 mV 435 / 531, 455 / 565 ps; 1 mV 536 / 631, 577 / 657 ps.
*     fast: 10 mV 227 / 278, 232 / 288 ps; 1 mV 277 / 328, 288 / 333 ps.
*     Every Q edge from 1 mV up comes within the 833 ps half period at every corner; before the
*     latch NMOS were lengthened (schematic with its wire loads, 2026-12-20 figures) tt 10 mV read
*     317 / 392 ps and slow 456 / 560 ps.
*   Smallest overdrive resolved within the half period (slicer_tt.sp's first six slicers at 3 uV
*     to 1 mV, by hand): schematic 30 uV at tt (494 / 563 ps) and slow (734 / 829 ps), 10 uV not
*     (the former sizes resolved 10 uV at tt, 558 / 632 ps). The extraction reads every overdrive
*     smaller than its own offset (+0.32 mV at tt) with the offset's sign; about that threshold
*     (to the offset search's 0.05 mV) it resolves 30 uV at tt (474 / 721 ps) and 100 uV at slow
*     (783 / 756 ps). An unresolved decision leaves IA = IB = 0, so the SR latch keeps the last bit
*     (no metastable level reaches des2); noise, not simulated, sets the real limit.
*   Hold: a constant +1 mV or -1 mV input keeps Q steady through every edge (every corner, both).
*   1.2 Gb/s PRBS7 (64 bits, 0.48 / 1.2 V through a 350 ps RC), two slicers on opposite strobe
*     phases: 64 of 64 bits right at every corner, schematic and extracted; smallest input margin
*     at the edge 251 to 254 mV.
*   CLK load per slicer (charge drawn on a rising edge / VDD): 12.1 / 13.5 fF at tt (11.6 / 13.1 at
*     slow, 12.8 / 13.8 at fast).
*   INP (INN) small-signal capacitance, precharge / evaluation: 9.3 / 39.8 fF (schematic), 11.9 /
*     40.6 fF (extracted; INN 12.1 / 40.8) at tt.
*   Supply: 79 / 80 uA average from VDD at 600 MHz at tt (73 / 75 at slow, 90 / 92 at fast).
*   Offset from the kit's mismatch, untrimmed (benches/slicer_offset.sp: one slicer a run, INN at
*     0.7 VDDQ, a binary search of INP to 0.05 mV; signoff run signoff/slicer.toml, 2026-12-21,
*     extracted): 32 fixed-seed samples at tt, mean +0.12 mV, sigma 6.0 mV, mean -/+ 3 sigma
*     -17.9 / +18.1 mV (limit +/-30 mV); with no mismatch +0.32 / +0.27 / +0.32 mV at tt / slow /
*     fast (limit +/-3 mV: the drawing's own asymmetry). On the schematic the same 32 samples gave
*     sigma 6.03 mV (-18.2 / +18.0 mV), and before the latch NMOS were lengthened sigma 7.32 mV
*     (-22.5 / +21.4 mV); the 16 samples of signoff/ospod.toml's row slicer_offset had given
*     -24.0 / +25.3 mV on the former sizes (2026-12-19).
*   About 5 CPU seconds an offset run (15 transients of 1.9 ns).
*
.subckt slicer INP INN CLK Q QB VDD VSS
* StrongARM
XMN0 T CLK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMN1 DA INP T VSS sg13_lv_nmos w=8u l=0.4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMN2 DB INN T VSS sg13_lv_nmos w=8u l=0.4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMN3 OA OB DA VSS sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN4 OB OA DB VSS sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMP1 OA OB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMP2 OB OA VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMP3 OA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 OB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5 DA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP6 DB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* low-threshold inverters (strong NMOS, weak PMOS): IA/IB rise only on a clearly falling OA/OB,
* not on the common-mode droop of both at the start of the evaluation; equal loads on OA and OB
XMN11 IA OA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP13 IA OA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN12 IB OB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP14 IB OB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* SR latch: cross-coupled inverters LQ/LQB (MP8/MN6, MP10/MN8), set by MN7 (IA pulls LQB low)
* and reset by MN5 (IB pulls LQ low); IA = IB = 0 (precharge) holds
XMN7 LQB IA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN5 LQ IB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP8 LQ LQB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN6 LQ LQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP10 LQB LQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN8 LQB LQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output inverters
XMN9 Q LQB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP11 Q LQB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN10 QB LQ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP12 QB LQ VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends slicer
