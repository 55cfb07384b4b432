# ospod_byte: timing constraints of the byte's logic, for its run through the kit's stock OpenROAD flow
# (flow/config.mk) and for the judge of the routed result (ospod/flow.py, flow/judge.tcl), which reads this file
# once at the slow and once at the fast corner, one corner loaded at a time.
#
# Clocks (the header of rtl/ospod_byte.sv): clk75, the word clock, and clk300, the nibble clock, come from one
# source with rising edges aligned. They are two clocks on two ports, timed as synchronous: every clk75 <-> clk300
# path is a single-period path of 3.333 ns, which the gearboxes are written for (no exception between them).
# Port budgets count from the mean clock arrival at the registers (the sign-off tool's helper below): the user's
# logic, the serialisers and the deserialisers sit on the same balanced clock as these registers.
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
# comparator's output (two-flop synchroniser in ospod_zq_cal) and the phase detector's bits (two-flop
# synchronisers on clk75 in ospod_byte).
set async_inputs [get_ports {rst_n zq_cmp pd[*]}]
# clk300 domain: the des2 bits (registered on entry in ospod_rx_gearbox) and every nibble to a ser4 (NAME_nib:
# the DQ's and the DBI_n pin's, registered in ospod_tx_gearbox; the strobe's dqs_nib is a constant).
set in300  [get_ports {rx_bits[*]}]
set out300 [get_ports {*_nib[*]}]
# Everything else is clk75 domain: the register bus, the user's words, the codes and enables to the analog
# (a port added to the RTL later lands here until this file says otherwise).
set in75  {}
foreach port [all_inputs] {
    set name [get_full_name $port]
    if {$name in {clk75 clk300 rst_n zq_cmp} || [string match {pd\[*} $name] || [string match {rx_bits\[*} $name]} continue
    lappend in75 $port
}
set out75 {}
foreach port [all_outputs] {
    if {[string match {*_nib\[*} [get_full_name $port]]} continue
    lappend out75 $port
}

# ---------------- port budgets (after clocks and loads, as the helper needs)
set at75  [at_mean_arrival clk75]
set at300 [at_mean_arrival clk300]

# clk75 side: the user's logic and the register master launch from their own registers and capture in them.
# 40 % of the word clock outside at most (5.33 ns), so that a register read, which is combinational from
# reg_addr to reg_rdata, still has 20 % of the period inside. No credit for the outside's clock-to-output or
# hold time: the minimum delays are 0.
set_input_delay  {*}$at75 -max [expr {0.4 * $p75}] $in75
set_input_delay  {*}$at75 -min 0.0                 $in75
set_output_delay {*}$at75 -max [expr {0.4 * $p75}] $out75
set_output_delay {*}$at75 -min 0.0                 $out75

# clk300 side: the des2 outputs arrive 30 % of the nibble period (1.0 ns) after the edge (their clock-to-output
# and the wire to this block); ser4 needs the nibble 30 % of the period before its edge (its setup and the
# wire). Minimum delays 0, as above.
set_input_delay  {*}$at300 -max [expr {0.3 * $p300}] $in300
set_input_delay  {*}$at300 -min 0.0                  $in300
set_output_delay {*}$at300 -max [expr {0.3 * $p300}] $out300
set_output_delay {*}$at300 -min 0.0                  $out300

# ---------------- exceptions
# The asynchronous inputs are synchronised inside by two flops each (above): no timing relation to either
# clock holds at their first flop, whose metastability the second flop resolves, so paths from these ports are
# false. (The reset's release reaches the logic through the synchroniser's second flop, rst_s, whose paths to
# every register's reset pin are timed as recovery and removal in both domains.)
set_false_path -from $async_inputs
