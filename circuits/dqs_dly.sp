* dqs_dly: strobe delay line, 5-bit code, switched cap_cmim loads on current-starved stages
*
* Hand-written: a subcircuit for one stage (dqs_dly_stage, four instances), one for a switched load
*   cell (dqs_dly_load, with n = 2^b unit cells for bit b), and the top dqs_dly.  It replaces a flat
*   netlist written by a throw-away script, with the same devices, sizes, junction areas and wire loads.
*
* Ports (in order):
*   IN     input  CMOS strobe from dqs_rx (DQSR)
*   DLY0..DLY4 input static CMOS code, DLY0 least significant; 0 = shortest delay
*   OUT    output IN delayed, same polarity (drives two slicer clocks and a clkdiv2; 60 fF assumed)
*   OUTB   output complement of OUT, matched delay (same load assumed)
*   IBIAS  input  bias current, 50 uA sunk into the pin (bench: ideal source from VDD) into a diode NMOS
*   VDD VSS supplies (core)
*
* Topology: IN -> inverter -> four identical stages -> A5 -> inverter -> splitter -> OUT/OUTB.
*   Stage k (dqs_dly_stage, A = Ak, Z = A(k+1)): a current-starved inverter (rail switch XMNW/XMPW
*   driven by the stage input A, in series with a current source XMNS/XMPS mirrored from IBIAS)
*   charges or discharges the node X at a constant current I; the switched loads hang on X (a port
*   of the stage, so that the top can hang a different set of bits on each stage); an inverter
*   X -> Y detects the crossing, and an inverter Y -> Z gives the next stage a sharp edge.  Bypass
*   devices XMNB/XMPB (gate Y) short the current source once Y has switched, so X settles to the
*   rail before the next edge.  Every stage inverts, so Xk rises on one edge and Xk+1 falls on it.
*   Switched loads (dqs_dly_load): unit cells of cap_cmim 1.4 x 1.4 um (about 3 fF) to VSS through a
*   transmission gate (NMOS and PMOS 0.8/0.13 um, gates E<b> and DN<b>); bit b uses 2^b cells (n=2^b)
*   on each node of a pair: bits 0-3 on the pair X1/X2, bit 4 on the pair X3/X4.  Binary code, no decoder.
*
* Why the step tracks across corners: a unit cell adds dC on a rising node (time dC*Vth/I) and on
*   the falling node of the same pair (time dC*(VDD-Vth)/I); the pair adds dC*VDD/I whatever the
*   detector threshold Vth, and the same sum on both edges (duty cycle kept).  I comes from the
*   bench's fixed 50 uA, so the step goes as C*VDD: +10 % C with -5 % VDD at slow, -10 % C with
*   +5 % VDD at fast.  The rest (detector, pass-gate channel charge) adds about 10 % more spread:
*   simulated step ratio slow/fast about 1.2, within the 26/20.2 that the limits allow.
*
* Sizes and reasons:
*   Current sources XMNS/XMPS: ratio 9 to the diodes (18 fingers against 2), L = 0.13 um so that
*     the gate area is small: their source node swings about 0.35 V every edge and couples into the
*     bias line through Cgs; with L = 0.5 um the kick moved the current by several %.  I is nominally
*     9 x 50 uA = 0.45 mA per side (not measured during the ramp); the ramp's current depends on Vx only, so the delay stays linear in C.
*   Rail switches XMNW 4 um, XMPW 8 um: their drop subtracts from the source's Vgs; the diode legs
*     carry a replica (XMR0/XMR1 0.5 um, XMR2 1 um, about 1/9 of the stage switch, first cut).
*   Bias decoupling XCBN/XCBP 60 x 60 um (about 5.4 pF each): with 30 x 30 um the kicks from the
*     other stages shifted the 15 -> 16 step to 28 ps at fast; 60 x 60 um brought it to 22 ps.
*     (Large; the MIM can sit over the stages.)
*   Bypass XMNB 3 um, XMPB 6 um: strong enough that a node at 15-16 units settles within the half
*     period at slow (weaker ones, 1.2/2.4 um, compressed the top steps at slow).
*   Detector 1/2 um, edge inverter Z 1/2 um, input inverter 1/2 um: small input load on Xk; every
*     detector drives the same load (Z), every Z drives the same load (a stage switch, or XMF of
*     the same size after stage 4), so rise and fall and the four stages match.
*   Pass gates 0.8 um per unit cell, as unit cells with m: a fingered gate per bit gave bit 0 more
*     junction per unit than bit 4 (steps alternated 16-33 ps); unit cells keep the binary ratio.
*   Code buffers DLYb -> DNb -> Eb: scaled with the bit (0.3/0.6 um times 2^b) so that the
*     pass-gate gates are held against the channel charge of a swinging node (a fixed small buffer
*     made the big bits count short: 7 -> 8 step 16 ps).
*   Splitter: A6 -> inverter -> NO and A6 -> pass gate -> PO (1.5/3 um), weak cross-coupled pair
*     0.3/0.6 um; drivers 3/6 um into 60 fF.
*   Unit cap 1.4 um sets the step: 1.5 um gave 24 ps at tt.
*
* Wire loads: Cw_ capacitors, estimates at about 0.2 fF/um (Xk 25 um to the cap array, 1.5 um strap
*   per unit cell, code lines 20 um, bias lines 50 um).  Each sits in the subcircuit that draws its
*   net: NS, PS, X, Y in dqs_dly_stage (X: the stage's own 25 um run to its cap array); the strap C
*   in dqs_dly_load (0.3 fF a unit cell, times n like the cell's devices); the
*   stage-to-stage lines A1-A5, the code, bias and splitter nets in dqs_dly.
*
* Simulated (schematic, benches/dqsdly_tt.sp, all 32 codes, IN 50 % -> OUT 50 %, both edges,
*   600 MHz, 60 fF on OUT and OUTB):
*   tt  : step max 23.1 ps, min 21.2, range 695 ps, monotonic, delay code 0 = 1504 ps
*   slow: step max 24.9 ps, min 18.2, range 730 ps, monotonic, delay code 0 = 1861 ps
*   fast: step max 21.7 ps, min 19.5, range 629 ps, monotonic, delay code 0 = 1261 ps
*   OUT/OUTB skew: 10.3 ps tt, 14.5 ps slow, 7.2 ps fast (over the 10 ps aim at tt and slow).
*   Rise/fall delay difference: 1.5 ps tt, 21 ps slow (top codes, node not fully settled), 2.3 ps fast.
*   Margins are thin: range at fast is 629 ps against 625; step at slow 24.9 against 26.
*   Not simulated: mismatch, supply noise, extracted layout.
*   The hand-written hierarchy, flattened, has the same 102 MOSFETs (206 counting m), 12 cap_cmim and
*   49 wire loads (124.1 fF) on the same nets as the generated flat file it replaced; benches/dqsdly_tt.sp
*   at tt gave the same rise and fall delay for all 32 codes to the printed 0.01 ps, and the same figures.
*
.subckt dqs_dly IN DLY0 DLY1 DLY2 DLY3 DLY4 OUT OUTB IBIAS VDD VSS
* ---- bias: 50 uA in; each diode has a replica of the stage's rail switch in series (XMR0-2) ----
XMB0 IBIAS IBIAS NR VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMR0 NR VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB1 PB IBIAS NR1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMR1 NR1 VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB PB PB PR VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XMR2 PR VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bias decoupling, 60 x 60 um each
XCBN IBIAS VSS cap_cmim w=60u l=60u
XCBP VDD PB cap_cmim w=60u l=60u
* ---- input inverter IN -> A1 ----
XMI0N A1 IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI0P A1 IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- four stages; bits 0-3 on the pair X1/X2, bit 4 on the pair X3/X4, 2^b unit cells a bit ----
*      A   Z   X
XS1    A1  A2  X1 IBIAS PB VDD VSS dqs_dly_stage
XL1_0  X1 E0 DN0 VDD VSS dqs_dly_load n=1
XL1_1  X1 E1 DN1 VDD VSS dqs_dly_load n=2
XL1_2  X1 E2 DN2 VDD VSS dqs_dly_load n=4
XL1_3  X1 E3 DN3 VDD VSS dqs_dly_load n=8
XS2    A2  A3  X2 IBIAS PB VDD VSS dqs_dly_stage
XL2_0  X2 E0 DN0 VDD VSS dqs_dly_load n=1
XL2_1  X2 E1 DN1 VDD VSS dqs_dly_load n=2
XL2_2  X2 E2 DN2 VDD VSS dqs_dly_load n=4
XL2_3  X2 E3 DN3 VDD VSS dqs_dly_load n=8
XS3    A3  A4  X3 IBIAS PB VDD VSS dqs_dly_stage
XL3_4  X3 E4 DN4 VDD VSS dqs_dly_load n=16
XS4    A4  A5  X4 IBIAS PB VDD VSS dqs_dly_stage
XL4_4  X4 E4 DN4 VDD VSS dqs_dly_load n=16
* ---- A5 -> A6: same gate load on Z4 as the other stages' switches; splitter A6 -> NO (inverter), A6 -> PO (pass gate) ----
XMFN A6 A5 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFP A6 A5 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNON NO A6 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNOP NO A6 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMTN A6 VDD PO VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMTP A6 VSS PO VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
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
* ---- code buffers: DLYb -> DNb (drives the pass-gate PMOS) -> Eb (drives the pass-gate NMOS), 0.3/0.6 um x 2^b ----
XMQ0AN DN0 DLY0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQ0AP DN0 DLY0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMQ0BN E0 DN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQ0BP E0 DN0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMQ1AN DN1 DLY1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMQ1AP DN1 DLY1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
XMQ1BN E1 DN1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMQ1BP E1 DN1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
XMQ2AN DN2 DLY2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XMQ2AP DN2 DLY2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u
XMQ2BN E2 DN2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XMQ2BP E2 DN2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u
XMQ3AN DN3 DLY3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XMQ3AP DN3 DLY3 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u
XMQ3BN E3 DN3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XMQ3BP E3 DN3 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u
XMQ4AN DN4 DLY4 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
XMQ4AP DN4 DLY4 VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=16 as=2.004p ad=1.824p ps=17.48u pd=15.68u
XMQ4BN E4 DN4 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
XMQ4BP E4 DN4 VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=16 as=2.004p ad=1.824p ps=17.48u pd=15.68u
* ---- estimated wire loads of the top's nets (about 0.2 fF/um of minimum-width metal) ----
Cw_A1 A1 VSS 1.5f  $ 8 um, input inverter to stage 1
Cw_A2 A2 VSS 1.5f  $ 8 um, stage 1 to stage 2
Cw_A3 A3 VSS 1.5f  $ 8 um, stage 2 to stage 3
Cw_A4 A4 VSS 1.5f  $ 8 um, stage 3 to stage 4
Cw_A5 A5 VSS 1.5f  $ 8 um, stage 4 to XMF
Cw_A6 A6 VSS 2f  $ 10 um
Cw_NO NO VSS 2f  $ 10 um
Cw_PO PO VSS 2f  $ 10 um
Cw_DN0 DN0 VSS 4f  $ 20 um along the switches
Cw_E0 E0 VSS 4f  $ 20 um along the switches
Cw_DN1 DN1 VSS 4f  $ 20 um along the switches
Cw_E1 E1 VSS 4f  $ 20 um along the switches
Cw_DN2 DN2 VSS 4f  $ 20 um along the switches
Cw_E2 E2 VSS 4f  $ 20 um along the switches
Cw_DN3 DN3 VSS 4f  $ 20 um along the switches
Cw_E3 E3 VSS 4f  $ 20 um along the switches
Cw_DN4 DN4 VSS 4f  $ 20 um along the switches
Cw_E4 E4 VSS 4f  $ 20 um along the switches
Cw_NR NR VSS 0.4f  $ 2 um
Cw_NR1 NR1 VSS 0.4f  $ 2 um
Cw_PR PR VSS 0.4f  $ 2 um
Cw_IBIAS IBIAS VSS 10f  $ 50 um bias line
Cw_PB PB VSS 10f  $ 50 um bias line
.ends dqs_dly

* dqs_dly_stage -- one current-starved stage (part of dqs_dly, four instances)
*
* Topology: rail switches XMNW/XMPW (gate A) in series with the current sources XMNS (gate IBIAS)
*   and XMPS (gate PB) charge or discharge X; bypass XMNB/XMPB (gate Y) short the sources once the
*   detector has switched; detector inverter X -> Y, edge inverter Y -> Z.  Z is the inverse of A.
* Ports:
*   A      in   stage input (A1 from the input inverter, else the previous stage's Z)
*   Z      out  stage output, to the next stage's A (or XMF after stage 4)
*   X      i/o  the switched-load node; the top hangs this stage's dqs_dly_load cells on it
*   IBIAS  in   NMOS mirror gate (dqs_dly's diode XMB0)
*   PB     in   PMOS mirror gate (dqs_dly's diode XMPB)
*   VDD VSS supply
* Sizes (see dqs_dly's header): XMNW 4 um, XMPW 8 um (2 fingers); XMNS 5.4 um, XMPS 22.5 um,
*   18 fingers each (ratio 9 to the diodes), L 0.13 um; XMNB 3 um, XMPB 6 um; detector and
*   edge inverter 1/2 um.
.subckt dqs_dly_stage A Z X IBIAS PB VDD VSS
* current-starved inverter with its bypass devices
XMNW NS A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNS X IBIAS NS VSS sg13_lv_nmos w=5.4u l=0.13u ng=18 as=1.116p ad=1.026p ps=13.44u pd=12.24u
XMNB X Y NS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPW PS A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMPS X PB PS VDD sg13_lv_pmos w=22.5u l=0.13u ng=18 as=4.65p ad=4.275p ps=32.44u pd=29.34u
XMPB X Y PS VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* detector X -> Y
XMDN Y X VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDP Y X VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* edge inverter Y -> Z
XMZN Z Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZP Z Y VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* estimated wire loads
Cw_NS NS VSS 0.6f  $ 3 um
Cw_PS PS VSS 0.6f  $ 3 um
Cw_X X VSS 5f  $ 25 um to the cap array
Cw_Y Y VSS 1.5f  $ 8 um
.ends dqs_dly_stage

* dqs_dly_load -- n switched load unit cells in parallel (part of dqs_dly; n = 2^b for bit b). The count is a
*   parameter that multiplies each device (m = n), not an m on the instance: ngspice drops an instance's m in
*   the kit's subcircuits below it when the cell is defined before its use, as the sign-off netlist orders it
*   (design note dqs-dly-instance-m).
*
* Topology: cap_cmim unit from C to VSS, joined to the stage node X by a transmission gate
*   (NMOS gate E, PMOS gate EN); E high connects the cell.  The cap's other plate is on VSS and the
*   gate sits between X and the cap, so an off cell's plate floats inside the rails (a switch at the
*   bottom plate let the off cap load the node: docs/design-notes/dqs-dly-cap-bottom-plate.md).
* Ports:
*   X      i/o  the stage's switched-load node
*   E      in   enable, true (the bit's Eb line)
*   EN     in   enable, complement (the bit's DNb line)
*   VDD VSS supply
* Sizes (see dqs_dly's header): cap_cmim 1.4 x 1.4 um (about 3 fF, sets the 22 ps step);
*   pass gate 0.8/0.13 um each side, one cell per unit so the binary ratio holds.
.subckt dqs_dly_load X E EN VDD VSS n=1
XC C VSS cap_cmim w=1.4u l=1.4u m={n}
XMSN X E C VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u m={n}
XMSP X EN C VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u m={n}
* estimated wire load: a 1.5 um strap a unit cell
Cw_C C VSS {0.3e-15*n}
.ends dqs_dly_load
