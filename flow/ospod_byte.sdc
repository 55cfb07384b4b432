# ospod_byte: timing constraints of the byte's logic, for its run through the kit's stock OpenROAD flow
# (flow/config.mk) and for the judge of the routed result (ospod/flow.py, flow/judge.tcl), which reads this file
# once at the slow and once at the fast corner, one corner loaded at a time.
#
# Clocks (the header of rtl/ospod_byte.sv): clk75, the word clock, and clk300, the nibble clock, come from one
# source with rising edges aligned. They are two clocks on two ports, timed as synchronous: every clk75 <-> clk300
# path is a single-period path of 3.333 ns, which the gearboxes are written for (no exception between them).
# Port budgets count from the mean clock arrival at the registers (the sign-off tool's helper below): the user's
# logic sits on the same balanced clock as these registers. The write serialisers do not: their 300 MHz clock CKD
# (port ckd) is a divider of the clock that write leveling places, at any phase against clk300; it clocks the write
# FIFO's read side and output register (rtl/ospod_tx_fifo.sv), which drive the nine write lanes' nibbles, and the
# ser4s take them on the same clock (their budget below counts from ckd). The write FIFO's crossing from clk300 into
# ckd is ordered by the FIFO's latency fixed at its start, not by a clock relation (exceptions below). The read
# dividers' clocks rck_r and rck_f (the strobe's domain, 300 MHz from the delayed strobe) are two more clocks,
# asynchronous to all the others: they clock the deserialisers and the read FIFO's write side
# (rtl/ospod_rx_fifo.sv), whose crossing into clk300 is ordered by the FIFO's fixed read latency (exceptions below).
# Once the tree is built (::clock_tree_built = 1, set by flow/post_cts.tcl and by the judge), the clocks are
# propagated and the port delays take a register near the mean arrival as their reference pin.

source /opt/signoff/sdc.tcl

# ---------------- clocks
# 300 MHz nibble clock; the word clock is exactly four of its periods (13.332 ns, 1 ps under 75 MHz, so that the
# two waveforms repeat on a common edge and no cross-domain path is judged on a rounding error).
set p300 3.333
set p75  [expr {4 * $p300}]
create_clock -name clk300 -period $p300 [get_ports clk300]
create_clock -name clk75  -period $p75  [get_ports clk75]
# the read dividers' clocks: the same frequency as clk300 (one source, through the DRAM), any phase
create_clock -name rck_r -period $p300 [get_ports rck_r]
create_clock -name rck_f -period $p300 [get_ports rck_f]
# the DQ lanes' and DBI_n's serialiser clock CKD: the same frequency as clk300 (one source), any phase
create_clock -name ckd -period $p300 [get_ports ckd]

# Jitter of the clock source: 100 ps on setup, 50 ps on hold, on both clocks and between them.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------- the 5 % derate of the specification, on cell and net delays, clock and data paths
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------- drive and load at the ports
# Every input, clocks too, is driven by a kit buffer of drive 4 (a clock buffer or a register's output buffer
# next to the block); every output sees 10 fF (a short wire and a few kit gate inputs: ser4's and the code
# decoders' inputs, the user's registers).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---------------- port groups
# Asynchronous inputs: the reset (released through the two-flop synchroniser on clk75 inside), the ZQ
# comparator's output (two-flop synchroniser in ospod_zq_cal), the phase detector's bits (two-flop
# synchronisers on clk75 in ospod_byte) and gsamp, the gate-training sampler (a kit flip-flop on the analog side
# clocked by the retimed gate GATE's rising edge, D = dqs_rx DQSU: asynchronous to both clocks, two-flop
# synchroniser on clk75 in ospod_gate).
set async_inputs [get_ports {rst_n zq_cmp gsamp pd[*]}]
# The strobe's domain: the des2 bits, the rise des2's (rx_bits[4i], [4i+1]) on rck_r and the fall des2's
# ([4i+2], [4i+3]) on rck_f, taken by the read FIFO's write side; the DBI_n pin's (rx_dbi[3:0], the FIFO's ninth
# lane) in the same layout and on the same clocks, constrained as a DQ's. ckd domain: the nine write lanes' nibbles to
# their ser4s (tx_nib, dbi_nib: the write FIFO's output register on ckd). clk300 domain: the strobe
# gate's two clk300 registers of ospod_gate: dqs_gate (to the analog retimer, kit flip-flops on the quarter phases of
# 600 MHz that take it from the next clk300 edge on, and a kit multiplexer on gate_ph: dqs_rx GATE) and div_rn (the
# read dividers' active-low reset, clkdiv2 RN: released a clk300 cycle after dqs_gate rises, at least 3.19 ns
# before the first strobe edge reaches the dividers (the retimer's latency of a clk300 cycle and a quarter and
# more, the gate's lead on the edge and the delay line), and asserted four clk300 cycles after dqs_gate falls,
# 1.68 ns after the last strobe edge has passed the delay line and the divider at the latest case, slow, delay
# code 63, fine phase 7 and the strobe's drift: rtl/ospod_gate.sv's header).
# Both are held to the nibbles' budget, so that their arrival stays a fixed fraction of the period from the edge
# these windows count from.
set rx_rise {}
set rx_fall {}
foreach port [get_ports {rx_bits[*] rx_dbi[*]}] {
    if {![regexp {\[(\d+)\]$} [get_full_name $port] -> bit]} { error "rx_bits: an unnumbered port [get_full_name $port]" }
    if {$bit % 4 < 2} { lappend rx_rise $port } else { lappend rx_fall $port }
}
if {[llength $rx_rise] != 18 || [llength $rx_fall] != 18} { error "rx_bits, rx_dbi: [llength $rx_rise] rise and [llength $rx_fall] fall bits" }
set outckd [get_ports {tx_nib[*] dbi_nib[*]}]
if {[llength $outckd] != 36} { error "tx_nib, dbi_nib: [llength $outckd] ports" }
set out300 [get_ports {dqs_gate div_rn}]
# Everything else is clk75 domain: the register bus, the user's words, the codes and enables to the analog, and
# ospod_gate's clk75 registers rd_req (the byte's reads, to the controller's command path) and gate_ph[2:0] (the
# gate's fine phase, the retimer's multiplexer select: static while a read is in flight, so its clk75 budget is
# generous) (a port added to the RTL later lands here until this file says otherwise). Write leveling's wl_ph and wl_dly and write centring's wl_dq_dly are
# static codes from a clk75 register (ospod_regs), changed with the write path quiet, as dly_code and the driver's
# codes: they take the clk75 output budget below. So does the strobe's dqs_nib: one of two constants chosen by the
# slip's parity (a clk75 register) through a 2:1 choice, a static code that changes only with no write strobe on the
# bus (ospod_regs' wl_quiet), so that the strobe's ser4 takes it at whatever phase its clock has.
set in75  {}
foreach port [all_inputs] {
    set name [get_full_name $port]
    if {$name in {clk75 clk300 rck_r rck_f ckd rst_n zq_cmp gsamp} || [string match {pd\[*} $name] || [string match {rx_bits\[*} $name]
        || [string match {rx_dbi\[*} $name]} continue
    lappend in75 $port
}
set out75 {}
foreach port [all_outputs] {
    set name [get_full_name $port]
    if {[string match {tx_nib\[*} $name] || [string match {dbi_nib\[*} $name] || $name in {dqs_gate div_rn}} continue
    lappend out75 $port
}

# ---------------- port budgets (after clocks and loads, as the helper needs)
set at75  [at_mean_arrival clk75]
set at300 [at_mean_arrival clk300]
set atr   [at_mean_arrival rck_r]
set atf   [at_mean_arrival rck_f]
set atk   [at_mean_arrival ckd]

# clk75 side: the user's logic and the register master launch from their own registers and capture in them.
# 40 % of the word clock outside at most (5.33 ns), so that a register read, which is combinational from
# reg_addr to reg_rdata, still has 20 % of the period inside. No credit for the outside's clock-to-output or
# hold time: the minimum delays are 0.
set_input_delay  {*}$at75 -max [expr {0.4 * $p75}] $in75
set_input_delay  {*}$at75 -min 0.0                 $in75
set_output_delay {*}$at75 -max [expr {0.4 * $p75}] $out75
set_output_delay {*}$at75 -min 0.0                 $out75

# Strobe side: the des2 outputs arrive 30 % of the period (1.0 ns) after their clock's edge (their clock-to-output
# and the wire to this block), the des2s on the same balanced tree of their divider's clock as the FIFO's write
# side. ckd side: ser4 needs the nibble 30 % of the period before its CKD edge (its setup and the wire), its
# nibble register on the same clock as the write FIFO's output register. clk300 side: the strobe gate's two
# registers, held to the same fraction of the period. Minimum delays 0, as above.
set_input_delay  {*}$atr -max [expr {0.3 * $p300}] $rx_rise
set_input_delay  {*}$atr -min 0.0                  $rx_rise
set_input_delay  {*}$atf -max [expr {0.3 * $p300}] $rx_fall
set_input_delay  {*}$atf -min 0.0                  $rx_fall
set_output_delay {*}$at300 -max [expr {0.3 * $p300}] $out300
set_output_delay {*}$at300 -min 0.0                  $out300
set_output_delay {*}$atk -max [expr {0.3 * $p300}] $outckd
set_output_delay {*}$atk -min 0.0                  $outckd

# ---------------- exceptions
# The asynchronous inputs are synchronised inside by two flops each (above): no timing relation to either
# clock holds at their first flop, whose metastability the second flop resolves, so paths from these ports are
# false. (The reset's release reaches the logic through the synchroniser's second flop, rst_s, whose paths to
# every register's reset pin are timed as recovery and removal in both domains.)
set_false_path -from $async_inputs

# The read FIFO's crossing from the strobe's domain into clk300 (rtl/ospod_rx_fifo.sv): an entry is written at
# least the FIFO's window margin before its read, whatever the strobe's phase, so no clock relation holds between
# rck_r / rck_f and clk300. What the window assumes is timed instead: from an entry's flip-flop (its clock pin) to
# the read side's output register, through the read mux, at most 1.3 ns of data path (clock latencies left out:
# the window counts from the entry's write edge); no hold relation (the entry is stable for three clk300 periods
# around its read). The write pointers' asynchronous reset (ospod_gate's fifo_rn, a clk300 register equal to
# div_rn) is released at least 3.19 ns before the first write edge of a burst and asserted at least 1.68 ns after
# the last (rtl/ospod_gate.sv's header): no clock relation to the strobe clocks (false below).
# Nothing else crosses (the gate into the FIFO's read side is a clk300 register).
set strobe_clocks [get_clocks {rck_r rck_f}]
set_max_delay 1.3 -ignore_clock_latency -from $strobe_clocks -to [get_clocks clk300]
# The burst's last pairs are read from the des2 outputs themselves (rx_bits into the read side's output register,
# READ_LAT + 1 cycles after the gate's close): they settled at least 4.8 ns before that edge and hold 3.39 ns past
# it (rtl/ospod_rx_fifo.sv), so 3.0 ns from the port (the 1.0 ns input delay of the des2s and wire included) is the
# budget of that path, a more specific exception than the one above.
set_max_delay 3.0 -ignore_clock_latency -from [get_ports {rx_bits[*] rx_dbi[*]}] -to [get_clocks clk300]
set_false_path -hold -from $strobe_clocks -to [get_clocks clk300]
set_false_path -from [get_clocks {clk75 clk300}] -to $strobe_clocks
set_false_path -from $strobe_clocks -to [get_clocks clk75]

# The write FIFO's crossing from clk300 into ckd (rtl/ospod_tx_fifo.sv): an entry is read 1.5 to 2.5 clk300 periods
# after it was written (and the drift it holds on either side), whatever CKD's phase, so no clock relation holds
# between clk300 and ckd. What the window assumes is timed instead: from an entry's flip-flop (its clock pin) to
# the output register on ckd, through the read mux, at most 1.3 ns of data path (clock latencies left out: the
# window counts from the entry's write edge); no hold relation (the entry is stable for more than a clk300 period
# around its read). The restart's release (rs_n, the only register on clk300's falling edge with a path into ckd)
# reaches the synchroniser's two flops at their asynchronous resets: no relation to ckd holds at the first flop,
# whose metastability the second resolves (false below; from the second flop on, the release is a ckd path).
# Nothing else crosses: nothing on ckd drives a register of another clock, and no other clock drives one on ckd
# (false both ways, so that the declaration of ckd as asynchronous holds whatever the netlist's names).
set_max_delay 1.3 -ignore_clock_latency -from [get_clocks clk300] -to [get_clocks ckd]
set_false_path -hold -from [get_clocks clk300] -to [get_clocks ckd]
set_false_path -fall_from [get_clocks clk300] -to [get_clocks ckd]
set_false_path -from [get_clocks {clk75 rck_r rck_f}] -to [get_clocks ckd]
set_false_path -from [get_clocks ckd] -to [get_clocks {clk75 clk300 rck_r rck_f}]
