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
*   MN1/MN2  w=8u l=0.4u ng=2: offset. The kit's mismatch parameters give sigma(Vt) =
*            3.9 mV um / sqrt(WL) for sg13_lv_nmos, so this pair (WL = 3.2 um^2) alone gives
*            sigma(dVt) = 3.1 mV; with the latch's share the total was 5.3 mV (below). 6u/0.35u
*            gave too little margin (docs/design-notes/slicer-offset-area.md).
*   MN0      w=3u l=0.13u ng=2: tail switch; weaker than the first 8u so the pair integrates
*            long enough to outweigh the latch's imbalance (slicer-latch-load-offset.md).
*   MN3/MN4  w=4u l=0.13u ng=2, MP1/MP2 w=3u l=0.13u: latch, minimum length for fast regeneration;
*            long-channel latch devices left OA/OB near 0.5 V for 300 ps (slicer-latch-glitch.md).
*   MP3..MP6 w=1u l=0.13u: precharge, OA/OB/DA/DB back at VDD well within the 833 ps low phase;
*            small to keep the CLK load low.
*   MN11/MP13, MN12/MP14 n 1u / p 0.5u: low switching threshold, so they stay low through the
*            common-mode droop of OA and OB at the start of the evaluation.
*   Set/reset NMOS MN5/MN7 2u, latch inverters n 0.5u / p 1u: the set device beats the keeper PMOS.
*   Output inverters n 1u / p 2u: drive des2's D input (two transmission gates, about 2 fF) and
*            the route (5 fF assumed).
*
* Estimated wire loads (about 0.2 fF/um): T, DA, DB 1 fF (5 um); OA, OB 1.5 fF (7 um, to the
*   inverters); IA, IB 0.6 fF (3 um); LQ, LQB 1 fF; Q, QB 1 fF inside the cell (the route to des2
*   is the user's load).
*
* Simulated (schematic, tt unless said; benches/slicer_tt.sp, slicer_cin.sp, slicer_offset.sp)
*   tcq (CLK rising 50 % to Q 50 %, 5 fF load), Q rising / Q falling:
*     10 mV overdrive 317 / 392 ps; 100 mV 255 / 330 ps; 1 mV 391 / 466 ps; 10 uV 558 / 632 ps.
*     Every overdrive from 10 uV up resolved within the 833 ps half period; 1 uV did not toggle
*     (noiseless simulation: below about 10 uV the figure is the simulator's, and noise, not
*     simulated, sets the real limit).
*   Hold: a constant +1 mV or -1 mV input keeps Q steady through every edge.
*   1.2 Gb/s PRBS7 (64 bits, 0.48 / 1.2 V through a 350 ps RC), two slicers on opposite strobe
*     phases: 64 of 64 bits right, smallest input margin at the edge 253 mV.
*   CLK load: 12.2 fF per slicer (charge drawn on a rising edge / VDD).
*   INP (and INN) small-signal capacitance: 9.9 fF in precharge, 40 fF in evaluation.
*   Supply: 82 uA average from VDD at 600 MHz (about 0.16 pJ per decision).
*   Offset from the kit's mismatch, untrimmed (sign-off's bench `slicer`, benches/slicer_offset.sp: one
*     slicer a run, INN at 0.7 VDDQ, a binary search of INP to 0.05 mV; `signoff sim` with 16 samples,
*     sign-off's mismatch sections and seeds 1..16, tt, 2026-12-19): offsets -14.2 .. +10.9 mV, mean
*     +0.62 mV, sigma 8.22 mV, mean -/+ 3 sigma -24.0 / +25.3 mV (the specification's limit is
*     +/-30 mV: met, with 4.7 mV to spare). 5 to 8 CPU seconds a sample on this shared machine.
*     The model's short run (ospod.char.rx.slicer_offset, four slicers in one deck a seed, the
*     header's mos_*_mismatch section), seeds 1 and 2: mean +0.51 / +0.44 / +0.71 mV, sigma 4.13 /
*     4.14 / 4.22 mV at tt / slow / fast (each corner's own VDD and 0.7 VDDQ); seeds 1..4 at tt: mean
*     -0.11 mV, sigma 5.74 mV. About 25 CPU seconds a seed (docs/design-notes/slicer-offset-bench.md
*     on why the short run's sigma is below the 16 samples').
*     An earlier ramp bench (16 slicers in one deck, mos_tt_mismatch, seed 1, 0.4 mV a decision)
*     had given sigma 5.3 mV, mean -/+ 3 sigma -15.8 / +16.1 mV; it was replaced by the bench above.
*   Slow and fast corners, one quick look with the same bench (stimulus not rescaled to VDDQ):
*     slow: tcq at 10 mV 456 / 560 ps, at 100 mV 362 / 463 ps, 1 mV resolved, 10 uV not; CLK load
*     11.6 fF; 74 uA; PRBS7 64 of 64 right; hold steady.
*     fast: tcq at 10 mV 234 / 288 ps, at 100 mV 191 / 246 ps, 10 uV resolved; CLK load 12.8 fF;
*     92 uA; PRBS7 64 of 64 right; hold steady. The sign-off offset row is at tt only (its 16 samples
*     are at the typical corner); the model's short run at slow and fast: see the design note above.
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
