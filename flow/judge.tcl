# The judge of ospod_byte's routed layout at one corner (run by ospod/flow.py: openroad -no_init -exit judge.tcl).
# One corner is loaded: that corner's Liberty alone. The routed database is extracted with the flow's OpenRCX
# rules, its resistances and capacitances scaled to the corner (OSPOD_RC_SCALE: above 1 at slow, below 1 at fast),
# and timed against the project's SDC (flow/ospod_byte.sdc: clocks propagated through the built tree, port budgets
# at the mean clock arrival, the 5 % derate). Prints 'judge NAME = VALUE' lines, which ospod/flow.py parses;
# any error exits non-zero.
#
# Environment: OSPOD_CORNER, OSPOD_LIB, OSPOD_ODB, OSPOD_SDC, OSPOD_RCX_RULES, OSPOD_RC_SCALE, OSPOD_SPEF (written),
# OSPOD_REPORT (the worst paths, written).

proc judge_fail {message} {
    puts "judge error: $message"
    exit 1
}

foreach name {OSPOD_CORNER OSPOD_LIB OSPOD_ODB OSPOD_SDC OSPOD_RCX_RULES OSPOD_RC_SCALE OSPOD_SPEF OSPOD_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { judge_fail "$name is not set" }
}
foreach name {OSPOD_LIB OSPOD_ODB OSPOD_SDC OSPOD_RCX_RULES} {
    if {![file readable $::env($name)]} { judge_fail "$name: no readable file $::env($name)" }
}
set scale $::env(OSPOD_RC_SCALE)
if {![string is double -strict $scale] || $scale <= 0} { judge_fail "OSPOD_RC_SCALE is not a positive number: $scale" }

if {[catch {
    read_liberty $::env(OSPOD_LIB)
    read_db $::env(OSPOD_ODB)

    # Parasitics of the routed wires at this corner.
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(OSPOD_RCX_RULES)
    adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
    write_spef $::env(OSPOD_SPEF)
    read_spef $::env(OSPOD_SPEF)

    # The project's constraints on the built tree. The SPEF is read again after the SDC's loads
    # (a load set after the SPEF is timed wrongly until the SPEF is read again).
    set ::clock_tree_built 1
    source $::env(OSPOD_SDC)
    read_spef $::env(OSPOD_SPEF)
} message]} {
    judge_fail "loading the design at $::env(OSPOD_CORNER): $message"
}

if {[catch {
    set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
    set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]

    # Cells: every instance but the fillers; area: their footprints.
    set block [[[ord::get_db] getChip] getBlock]
    set dbu [[[ord::get_db] getTech] getDbUnitsPerMicron]
    set cells 0
    set area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master isFiller]} continue
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
    }

    set report [open $::env(OSPOD_REPORT) w]
    puts $report "ospod_byte at $::env(OSPOD_CORNER): worst setup and hold paths (RC scale $scale)"
    close $report
    report_checks -path_delay max -format full_clock_expanded -fields {fanout cap slew} -digits 3 \
        -group_path_count 3 >> $::env(OSPOD_REPORT)
    report_checks -path_delay min -format full_clock_expanded -fields {fanout cap slew} -digits 3 \
        -group_path_count 3 >> $::env(OSPOD_REPORT)
} message]} {
    judge_fail "timing at $::env(OSPOD_CORNER): $message"
}

puts "judge corner = $::env(OSPOD_CORNER)"
puts [format "judge setup_slack_ns = %.4f" $setup]
puts [format "judge hold_slack_ns = %.4f" $hold]
puts "judge cells = $cells"
puts [format "judge area_um2 = %.1f" $area]
