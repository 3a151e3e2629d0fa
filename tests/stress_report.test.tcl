#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases/stress
set scratch [file join /tmp stress_report_test_[pid]]
file mkdir $scratch
set passed 0
set failed 0

proc check {ok what} {
    if {$ok} { incr ::passed } else { incr ::failed; puts "FAIL: $what" }
}

proc report {folder corners} {
    set out [file join $::scratch [file tail $folder].md]
    file delete $out
    set status [catch {exec tclsh scripts/stress_report.tcl --runs $folder --run "test case" \
        --corners $corners --out $out 2>@1} message]
    set text ""
    if {[file exists $out]} {
        set handle [open $out]
        set text [read $handle]
        close $handle
    }
    return [list $status $text]
}

# WORST PICKED IN BOTH ORDERS
foreach order {high_first high_last} corner {c1 c2} {
    lassign [report $cases/$order {c1 c2}] status text
    check [expr {$status == 0}] "$order: ran"
    check [string match "*worst peak is 0.35 mA/um at $corner, within*" $text] "$order: peak 0.35 at $corner"
    check [string match "*worst RMS is 0.02 mA/um at $corner, within*" $text] "$order: RMS at $corner"
    check [string match "*4.9 V in continuity ($corner)*" $text] "$order: continuity 4.9 V at $corner"
    check [string match "*| $corner | 4.011 | 0.35 | 0.0026 | 0.2292 | 0.02 |*" $text] "$order: R_series row of $corner"
}

# PER WIDTH, NOT PER LEG
lassign [report $cases/high_first {c1 c2}] status text
check [expr {![string match "*0.7 mA/um*" $text] && ![string match "*0.175 mA/um*" $text]}] "peak per um not scaled by two"

# BAD INPUTS
lassign [report $cases/missing {c1}] status text
check [expr {$status != 0 && $text eq ""}] "missing figure fails"
lassign [report $cases/garbled {c1}] status text
check [expr {$status != 0 && $text eq ""}] "garbled figure fails"
lassign [report $cases/high_first {c1 c3}] status text
check [expr {$status != 0 && $text eq ""}] "missing corner fails"
set status [catch {exec tclsh scripts/stress_report.tcl --runs $cases/high_first 2>@1}]
check [expr {$status != 0}] "missing option fails"

file delete -force $scratch
puts "stress_report: $passed passed, $failed failed"
exit [expr {$failed > 0}]
