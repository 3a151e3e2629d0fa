#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts ctrl_proof_count.tcl]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc run_count {folders} {
    global script
    set status [catch {exec tclsh $script {*}$folders 2>@1} output]
    return [list $status $output]
}

proc expect_count {label folders expected} {
    global passed failed
    lassign [run_count $folders] status output
    if {$status == 0 && [regexp -line {^both_on_traces = (\d+)$} $output -> value] && $value == $expected} {
        incr passed
    } else {
        incr failed
        puts "FAIL $label: expected both_on_traces = $expected (status $status)\n$output"
    }
}

proc expect_error {label folders} {
    global passed failed
    lassign [run_count $folders] status output
    if {$status != 0 && ![regexp -line {^both_on_traces = } $output]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $label: expected an error, got status $status\n$output"
    }
}

set pass $cases/proof_pass
set fail $cases/proof_fail

# DECIDED PROOFS
expect_count "all pass" [list $pass $pass $pass] 0
expect_count "one fails, last" [list $pass $pass $fail] 1
expect_count "one fails, first" [list $fail $pass $pass] 1
expect_count "two fail" [list $fail $pass $fail] 2

# UNDECIDED, CRASHED OR MISSING
expect_error "unknown" [list $pass $cases/proof_unknown]
expect_error "error after a failure" [list $fail $cases/proof_error]
expect_error "garbled status" [list $cases/proof_garbled]
expect_error "empty status" [list $cases/proof_empty $pass]
expect_error "no status" [list $pass $cases/proof_missing]
expect_error "no folders" [list]

puts "ctrl_proof_count: $passed passed, $failed failed"
exit [expr {$failed != 0}]
