* wl_sel: write leveling's quarter-phase select, a 4:1 clock select of the 600 MHz quarter phases (schematic)
*
* What it does: Z follows the input A<k>, k = 2 S1 + S0 (the write leveling setting's wl_ph[1:0], static: it
*   changes only with no write strobe and no write burst on the bus). Two instances in the byte: the DQ's on
*   A0..A3 = CK0, CK90, CK180, CK270 and the strobe's on CK90, CK180, CK270, CK0, both at one select (design note
*   "Write leveling: the write strobe placed against the DRAM's clock"); each drives a dqs_dly's IN.
*
* Ports (in order):
*   A0 A1 A2 A3  in   the four quarter phases (rail-to-rail CMOS clocks from the SoC's last clock buffers)
*   S0 S1        in   the select, static CMOS (the WL register's outputs through ospod_regs)
*   Z            out  the selected phase, same polarity
*   VDD VSS           core supply 1.2 V, ground
*
* Topology: four identical branches onto one node Y, then a two-inverter output buffer:
*   Ak -> input inverter IBk (always on) -> Pk -> tri-state inverter TSk (enabled by ENk / ENBk) -> Y
*   Y -> inverter XO1 -> YB -> inverter XO2 -> Z
*   Every path from an input to Z is the same four inverting stages in the same devices, drawn as copies: the
*   paths differ only by mismatch, where the kit's sg13g2_mux4_1 takes its inputs in pairs through tri-state
*   inverters onto two nodes and then through one of two transmission gates (two paths to each of its two
*   inner nodes).
*   Each phase's load does not depend on the select: a phase only sees the gate of its always-on input
*   inverter IBk (which switches whether its branch is selected or not), never a tri-state stage whose
*   internal nodes float when it is off; with the two instances on the four phases each phase drives one
*   input inverter of each instance, so the four phases carry the same load (no dummy is needed: the input
*   inverters are the dummy loads).
*   The tri-state inverter has its enable devices next to Y and its input devices at the rails: a deselected
*   branch's toggling input reaches only its own stack node, which the off enable device keeps from Y (the
*   enable device's drain-source capacitance, not the input device's gate-drain overlap, couples to Y).
*   Decode: one NAND2 and one inverter a branch (ENBk = NAND(a, b), ENk = not ENBk, a = S0 or S0B, b = S1 or
*   S1B), all four identical, so every branch's enable devices are driven by the same gate through the same
*   wire; S0B and S1B from one inverter each. S0, S0B, S1 and S1B each drive two NAND inputs. Y has no keeper:
*   the select is static, and a keeper would slow one edge against the other.
*
* Sizes (L = 0.13 um everywhere, one finger; set on the bench ospod.wlsel at tt, slow and fast without mismatch):
*   Input inverter IBk 1.5/3.0 um: its gate (4.5 um, about 6 fF) is the phase's load per instance, about three
*     times a kit mux4 input's; it drives the tri-state's two input gates (11 um) and 0.4 fF of wire.
*   Tri-state inverter TSk: input devices 3.0 / 8.0 um at the rails, enable devices 2.0 / 5.0 um next to Y. The
*     enable devices are narrower than the input devices because their drains are Y's load (four pairs, three of
*     them off, an estimated 3-4 fF a pair), the input devices' drains only their own stack node. Y's rising edge
*     comes through two PMOS in series, its falling edge through two NMOS: PMOS 2.5-2.7 times the NMOS here (not
*     the 2 of a lone inverter) balances them. The first cut (all PMOS twice the NMOS: IB 1/2, TS 2/4 and 2/4, XO1 1/2, XO2
*     2/4 um) gave 233 ps rising and 208 ps falling at tt: 25 ps of duty distortion, Y's PMOS stack the slow part
*     (Y rose in 91 ps and fell in 77 ps after P).
*   XO1 1.5/3.0 um on Y, XO2 2.0/5.0 um drives Z: a dqs_dly's IN (its input inverter 2/4 um, about 9 fF with its
*     Miller part) and 5 fF of estimated wire, a fan-out of about 3 for each of XO1 and XO2.
*   Result at tt (schematic, nominal): 211.5 ps rising, 212.7 ps falling from any input (the four paths within
*     0.1 ps), against the kit sg13g2_mux4_1's 191-193 / 220-222 ps on the same bench (29 ps of duty distortion).
*   Mismatch: in the kit's models each device's length varies by 2 nm (sigma) whatever its area, about 1.5 % of
*     a 0.13 um device's current, beside the area-scaled threshold; the path-to-path spread of the select comes
*     mostly from that: twice the widths in the branches (IB 3/6, TS 6/16 and 4/10 um, XO1 3/6, XO2 4/10) left it
*     where it was on 16 samples (4.05 against 3.90 ps mean, ideal bench clocks), so the widths stay at the speed's
*     need. Longer channels did not lower it either (L 0.26 um, widths x 2: 462 / 430 ps, the tt rise spread's
*     |mean| + 3 sigma 11.6 ps against 9.2; design note "Write leveling: the quarter-phase select").
*   Decode gates: minimum (NAND2 0.5/0.5 um per device, inverters 0.5/1.0 um): static.
*   Junctions: each device's source and drain 0.34 um long (AS = AD = 0.34 um x W, PS = PD = 2 (W + 0.34 um)),
*     also at a stack's inner node (the series pair drawn with a contacted diffusion between, conservative).
* Estimated wire loads (0.2 fF/um of minimum-width metal, the four branches side by side): Y 10 um -> 2 fF;
*   Pk 2 um -> 0.4 fF; YB 3 um -> 0.6 fF; Z in the cell 3 um -> 0.6 fF (the route to the delay line is its user's);
*   each enable line 6 um -> 1.2 fF.
*
* Simulated (ospod.wlsel, make wl-sel, by hand on 2026-12-21; schematic; the bench's quadrature clocks squared by
*   kit inverters, two instances, each loaded by a replica of dqs_dly's input and 5 fF of wire; design note "Write
*   leveling: the quarter-phase select" has the kit sg13g2_mux4_1 beside it):
*   without mismatch, rise / fall from any input: tt 211.5 / 212.7 ps, slow 298.0 / 298.0 ps, fast 155.0 / 158.4 ps;
*     the four paths within 0.14 ps; each phase's edge moves by under 0.01 ps with the select; the output's swing
*     with its selected phase stopped under 0.1 mV;
*   16 mismatch samples: the four paths' spread 3.5-4.5 / 4.8-5.7 / 2.6-3.6 ps mean at tt / slow / fast, |mean| +
*     3 sigma 7.6-10 / 11.3-12.8 / 5.4-8.0 ps (the aim of a few ps not met: the kit's length mismatch, above).
*   Also run in ospod.wrlvl (make wrlvl, make wrlvl-switch) and ospod.wldly (make wl-dly-mismatch) at tt.
*   Not run: supply noise, power. Layout: not drawn.
*
.subckt wl_sel A0 A1 A2 A3 S0 S1 Z VDD VSS
* ---- decode: S0B, S1B; ENBk = NAND(a, b), ENk = not ENBk ----
XMS0N S0B S0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS0P S0B S0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1N S1B S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1P S1B S1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD0 S0B S1B EN0 ENB0 VDD VSS wl_sel_dec
XD1 S0 S1B EN1 ENB1 VDD VSS wl_sel_dec
XD2 S0B S1 EN2 ENB2 VDD VSS wl_sel_dec
XD3 S0 S1 EN3 ENB3 VDD VSS wl_sel_dec
* ---- four identical branches onto Y ----
XB0 A0 Y EN0 ENB0 VDD VSS wl_sel_branch
XB1 A1 Y EN1 ENB1 VDD VSS wl_sel_branch
XB2 A2 Y EN2 ENB2 VDD VSS wl_sel_branch
XB3 A3 Y EN3 ENB3 VDD VSS wl_sel_branch
* ---- output buffer Y -> YB -> Z ----
XO1N YB Y VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XO1P YB Y VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XO2N Z YB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XO2P Z YB VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* estimated wire loads
Cw_y Y VSS 2f
Cw_yb YB VSS 0.6f
Cw_z Z VSS 0.6f
.ends wl_sel

* wl_sel_dec -- one branch's enable pair: ENB = NAND(A, B), EN = not ENB (part of wl_sel)
.subckt wl_sel_dec A B EN ENB VDD VSS
XMNA ENB A NX VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNB NX B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA ENB A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB ENB B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN EN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP EN ENB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_en EN VSS 1.2f
Cw_enb ENB VSS 1.2f
.ends wl_sel_dec

* wl_sel_branch -- one input's path onto Y: the always-on input inverter, then the tri-state inverter with its
*   enable devices next to Y (part of wl_sel; sizes in wl_sel's header)
.subckt wl_sel_branch A Y EN ENB VDD VSS
XMIN P A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMIP P A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMTN NN P VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMEN Y EN NN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP NP P VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMEP Y ENB NP VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Cw_p P VSS 0.4f
.ends wl_sel_branch
