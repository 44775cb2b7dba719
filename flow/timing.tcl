# ---------------------------------------------------------------------------
# timing.tcl        sign-off checks of the flow's final database
# ---------------------------------------------------------------------------
# openroad -no_init -exit flow/timing.tcl, with in the environment
#   CAL_RESULTS  the flow's results folder (6_final.odb, 6_final.spef)
#   CAL_CHECK    slow or fast: time with that corner's Liberty alone;
#                route: count antenna violations and unrouted nets
#   CAL_LIB      the corner's Liberty (slow, fast)
#   CAL_SDC      the flow's SDC (slow, fast)
#   CAL_OUT      file for the results, one "key value" a line
# Any error ends openroad with a non-zero status before CAL_OUT is written.

set results $::env(CAL_RESULTS)
set check   $::env(CAL_CHECK)
set lines   {}

if {$check in {slow fast}} {
    read_liberty $::env(CAL_LIB)
    read_db $results/6_final.odb
    read_sdc $::env(CAL_SDC)
    # the SDC's derates, stated again so the figures never go without them
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    set_propagated_clock [all_clocks]
    read_spef $results/6_final.spef

    report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
    report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
    report_check_types -violators
    check_setup -verbose

    foreach {key side} {setup max hold min} {
        set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
        # no constrained path leaves an infinite slack: that is no figure
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "no $key path timed at $check"
        }
        lappend lines "$key $slack"
    }
} elseif {$check eq "route"} {
    read_db $results/6_final.odb
    set antenna [check_antennas -report_file $::env(CAL_OUT).antenna]
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins > 1 && [$net getWire] eq "NULL"} {
            puts "unrouted: [$net getName]"
            incr unrouted
        }
    }
    if {![[ord::get_db_block] designIsRouted 1]} {
        puts "the router reports the design not fully routed"
        set unrouted [expr {max($unrouted, 1)}]
    }
    lappend lines "antenna $antenna" "unrouted $unrouted"
} else {
    error "CAL_CHECK must be slow, fast or route, not '$check'"
}

set out [open $::env(CAL_OUT) w]
puts $out [join $lines \n]
close $out
