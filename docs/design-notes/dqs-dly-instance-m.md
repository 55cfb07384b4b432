# dqs_dly: binary load weights lost under the sign-off netlist

**Seen.** In the lane at tt the strobe moved by 199 ps between delay codes 17 and 18, where the block's
bench gives 23 ps. Run on the sign-off command's netlist of the block, the 32 codes were not monotonic:
the weights of bits 0 to 4 came out 23, 34, 56, 98 and 182 ps instead of 23, 46, 92, 184 and 368 ps.

**Cause.** The load cell dqs_dly_load was instanced with `m = 2^b`. ngspice applies an instance's m to
the kit subcircuits inside the cell (cap_cmim, sg13_lv_nmos, sg13_lv_pmos) only when the cell's
`.subckt` comes after its use in the netlist. The block's own file has the top first, so its bench was
right; the sign-off netlist puts each subcircuit before its users, and then only the plain wire-load
capacitor was multiplied. A two-line check (an RC with a cell of a cap_cmim and m = 4) gave a 4x delay
with the cell defined after its use and almost none with it defined before.

**Fix.** The cell takes its count as a parameter, `n`, and multiplies each device with it (`m = {n}` on
the cap_cmim and both switches, `{0.3e-15*n}` on the strap's wire load). Codes 15, 16 and 17 now give
1842.6, 1864.1 and 1886.9 ps with the cell before and after its use alike, as the block's bench gives.
No other block puts an m on an instance of its own subcircuits.
