#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts flow_figures.tcl]
set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]
set passed 0
set failed 0

proc run_script {arguments} {
    global script
    set status [catch {exec tclsh $script {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return ""
}

proc expect_figure {label arguments name expected} {
    global passed failed
    lassign [run_script $arguments] status output
    set value [figure $output $name]
    if {$status == 0 && [string is double -strict $value] && abs($value - $expected) <= 1e-9} {
        incr passed
    } else {
        incr failed
        puts "FAIL $label: $name = '$value', expected $expected (status $status)\n$output"
    }
}

proc expect_error {label arguments} {
    global passed failed
    lassign [run_script $arguments] status output
    if {$status != 0 && ![regexp -line {^(setup_slack_ns|hold_slack_ns|violations) = } $output]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $label: expected an error, got status $status\n$output"
    }
}

set clean $cases/route_drc_clean.rpt
set drc8 $fixtures/route_drc_8.rpt
set set_a [list $cases/flow_slow_a.txt $cases/flow_fast_a.txt]
set set_b [list $cases/flow_slow_b.txt $cases/flow_fast_b.txt]

# WORST SLACK IN BOTH ORDERS
# Set a has its least setup slack at slow and least hold slack at fast, set b
# the other way round, and each is given in both file orders.
foreach {label files} [list \
        "a" $set_a "a reversed" [lreverse $set_a] \
        "b" $set_b "b reversed" [lreverse $set_b]] {
    set expected [dict get {a {12.5 0.05} b {11.25 -0.1}} [lindex $label 0]]
    expect_figure "setup, set $label" [list --corners {slow fast} $clean {*}$files] setup_slack_ns [lindex $expected 0]
    expect_figure "hold, set $label" [list --corners {slow fast} $clean {*}$files] hold_slack_ns [lindex $expected 1]
}

# VIOLATIONS
# The router report of a run stopped after its first pass lists 8 violations.
expect_figure "clean route, antenna only" [list --corners {slow fast} $clean {*}$set_a] violations 2
expect_figure "router report" [list --corners {slow fast} $drc8 {*}$set_b] drc_violations 8
expect_figure "router and antenna" [list --corners {slow fast} $drc8 {*}$set_a] violations 10

# BAD INPUT
expect_error "no router report" [list --corners {slow fast} $cases/no_such_report.rpt {*}$set_a]
expect_error "garbled router report" [list --corners {slow fast} $cases/route_drc_garbled.rpt {*}$set_a]
expect_error "no timing file" [list --corners {slow fast} $clean $cases/flow_slow_a.txt $cases/no_such_timing.txt]
expect_error "corner not timed" [list --corners {slow fast} $clean $cases/flow_slow_a.txt]
expect_error "corner timed twice" [list --corners {slow fast} $clean {*}$set_a $cases/flow_fast_b.txt]
expect_error "corner not listed" [list --corners {slow} $clean {*}$set_a]
expect_error "garbled slack" [list --corners {slow fast} $clean $cases/flow_slow_a.txt $cases/flow_garbled_slack.txt]
expect_error "no hold slack" [list --corners {slow fast} $clean $cases/flow_slow_a.txt $cases/flow_no_hold.txt]
expect_error "unknown figure" [list --corners {slow fast} $clean $cases/flow_slow_a.txt $cases/flow_unknown_key.txt]
expect_error "no corner list" [list $clean {*}$set_a]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
