#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "ctrl_proof_count: $message"
    exit 1
}

if {[llength $argv] == 0} { fail "no task folders given" }

# STATUS OF EACH TASK
# Only PASS and FAIL are decided. UNKNOWN, TIMEOUT, ERROR, an empty or an
# unread status stop the count, so that no figure is printed.
set failing 0
foreach dir $argv {
    set path [file join $dir status]
    if {![file readable $path]} { fail "$dir has no status, the proof did not run" }
    set channel [open $path r]
    set line [string trim [gets $channel]]
    close $channel

    switch -- [lindex $line 0] {
        PASS {}
        FAIL {
            incr failing
            puts stderr "ctrl_proof_count: [file tail $dir] fails"
        }
        default { fail "[file tail $dir] is undecided ($line)" }
    }
}

puts "both_on_traces = $failing"
