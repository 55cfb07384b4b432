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

# What the constraints leave untimed: the clocks defined, and check_setup's counts of register clock pins that no
# clock reaches (unclocked), of endpoints with no timed path (unconstrained), of combinational loops, of
# registers with more than one clock and of generated clocks that don't trace to their master. An unconstrained
# endpoint whose every startpoint is one of the SDC's asynchronous inputs (its list async_inputs, whose paths it
# declares false: the first stage of a two-flop synchroniser) is counted apart (async_endpoints, for the record).
# ospod/flow.py fails a judge with no clock, with any of the other counts above 0, or with an infinite worst
# slack (nothing timed).
if {[catch {
    set clocks [llength [all_clocks]]
    set async_ends {}
    if {[info exists ::async_inputs]} {
        set async_names {}
        foreach port $::async_inputs { lappend async_names [get_full_name $port] }
        foreach pin [get_fanout -from $::async_inputs -endpoints_only -flat] {
            set only_async 1
            foreach start [get_fanin -to $pin -startpoints_only -flat] {
                if {[lsearch -exact $async_names [get_full_name $start]] < 0} { set only_async 0 }
            }
            if {$only_async} { lappend async_ends [get_full_name $pin] }
        }
    }
    sta::redirect_string_begin
    check_setup -verbose -no_clock -unconstrained_endpoints -loops -multiple_clock -generated_clocks
    set setup_report [sta::redirect_string_end]
    array set untimed {unclocked 0 unconstrained 0 loops 0 multiple_clock 0 generated_clocks 0}
    array set listed {unclocked {} unconstrained {} loops {} multiple_clock {} generated_clocks {}}
    set kind ""
    foreach line [split $setup_report "\n"] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^Warning: There (?:is|are) (\d+) unclocked register/latch pins?\.$} $line -> n]} {
            set kind unclocked
        } elseif {[regexp {^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.$} $line -> n]} {
            set kind unconstrained
        } elseif {[regexp {^Warning: There (?:is|are) (\d+) combinational loops? in the design\.$} $line -> n]} {
            set kind loops
        } elseif {[regexp {^Warning: There (?:is|are) (\d+) pins? clocked by more than one clock\.$} $line -> n]} {
            set kind multiple_clock
        } elseif {[regexp {^Warning: There (?:is|are) (\d+) generated clocks? that (?:is|are) not connected to a clock source\.$} $line -> n]} {
            set kind generated_clocks
        } elseif {$kind ne "" && [regexp {^\s+(\S.*)$} $line -> name]} {
            lappend listed($kind) [string trim $name]
            continue
        } else {
            judge_fail "check_setup at $::env(OSPOD_CORNER): unparsed line: $line"
        }
        set untimed($kind) $n
    }
    set async_endpoints 0
    foreach kind [array names untimed] {
        if {$kind ne "loops" && [llength $listed($kind)] != $untimed($kind)} {
            judge_fail "check_setup at $::env(OSPOD_CORNER): $untimed($kind) $kind counted, [llength $listed($kind)] listed"
        }
    }
    foreach name $listed(unconstrained) {
        if {[lsearch -exact $async_ends $name] >= 0} { incr async_endpoints }
    }
    set untimed(unconstrained) [expr {$untimed(unconstrained) - $async_endpoints}]

    # Slew and capacitance limits (the Liberty's and the SDC's): the violations' counts and the worst slack over
    # limit (1 = no use of the limit, below 0 a violation). A limit of 1e30 or more means no limit is set, and
    # the check could not run: ospod/flow.py fails it. (The fanout count, sta::max_fanout_violation_count,
    # crashes this OpenROAD build with signal 11 in CheckFanouts::check: not read.)
    set slew_violations [sta::max_slew_violation_count]
    set cap_violations [sta::max_capacitance_violation_count]
    set slew_limit [sta::max_slew_check_limit]
    set cap_limit [sta::max_capacitance_check_limit]
    set slew_ratio [expr {$slew_limit < 1e30 ? [sta::max_slew_check_slack_limit] : "none"}]
    set cap_ratio [expr {$cap_limit < 1e30 ? [sta::max_capacitance_check_slack_limit] : "none"}]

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
puts "judge clocks = $clocks"
puts "judge async_endpoints = $async_endpoints"
foreach kind {unclocked unconstrained loops multiple_clock generated_clocks} {
    puts "judge untimed_$kind = $untimed($kind)"
}
puts "judge max_slew_violations = $slew_violations"
puts "judge max_cap_violations = $cap_violations"
puts "judge max_slew_slack_ratio = $slew_ratio"
puts "judge max_cap_slack_ratio = $cap_ratio"
