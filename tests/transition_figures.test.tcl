#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts transition_figures.tcl]
set cases [file join $root tests cases]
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

proc expect_figure {label arguments name expected tolerance} {
    global passed failed
    lassign [run_script $arguments] status output
    set value [figure $output $name]
    if {$status == 0 && $value ne "" && abs($value - $expected) <= $tolerance} {
        incr passed
    } else {
        incr failed
        puts "FAIL $label: $name = '$value', expected $expected (status $status)\n$output"
    }
}

proc expect_error {label arguments} {
    global passed failed
    lassign [run_script $arguments] status output
    if {$status != 0 && ![regexp -line {^bbm_gap_ns = } $output]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $label: expected an error, got status $status\n$output"
    }
}

# KNOWN GAPS
expect_figure "gap on throw a" [list --file $cases/gaps_a12_b7.txt] gap_tg_a_shunt_a_ns 12.0 0.01
expect_figure "gap on throw b" [list --file $cases/gaps_a12_b7.txt] gap_tg_b_shunt_b_ns 7.0 0.01
expect_figure "PMOS gate alone" [list --file $cases/gaps_pmos.txt] bbm_gap_ns 10.0 0.01

# WORST IN BOTH ORDERS
expect_figure "least gap, b smaller" [list --file $cases/gaps_a12_b7.txt] bbm_gap_ns 7.0 0.01
expect_figure "least gap, a smaller" [list --file $cases/gaps_a7_b12.txt] bbm_gap_ns 7.0 0.01

# OVERLAP IS NEGATIVE
expect_figure "overlap" [list --file $cases/gaps_overlap.txt] bbm_gap_ns -5.0 0.01

# TG2'S PFET AGAINST COM
# gp2 held at VDDIO while COM rises 0.8 V above it counts as made; gp2 that
# follows COM does not.
expect_figure "gp2 behind COM" [list --file $cases/gp2_lag.txt] gap_tg_b_shunt_b_ns 7.0 0.01
expect_figure "gp2 with COM" [list --file $cases/gp2_follow.txt] bbm_gap_ns 12.0 0.01

# PAD AT EACH MAKE
# -7 mV at the first make and 4 mV at the second, then 4 mV and 7 mV: the
# worst magnitude either way, read between samples.
expect_figure "pad at make, worst first" [list --file $cases/pad_make_a7.txt --pad-at-makes] pad_make_mv 7.0 0.01
expect_figure "pad at make, worst last" [list --file $cases/pad_make_b7.txt --pad-at-makes] pad_make_mv 7.0 0.01

# PAD KICK AT EACH MAKE
# The pad falls 6 mV within 2 ns of one make and 3 mV after the other, in
# both orders; a record with no fall after its makes reads zero.
expect_figure "pad kick, larger first" [list --file $cases/pad_kick_a6_b3.txt --pad-at-makes] pad_kick_mv 6.0 0.01
expect_figure "pad kick, larger last" [list --file $cases/pad_kick_a3_b6.txt --pad-at-makes] pad_kick_mv 6.0 0.01
expect_figure "pad at make beside a kick" [list --file $cases/pad_kick_a6_b3.txt --pad-at-makes] pad_make_mv 7.0 0.01
expect_figure "no kick" [list --file $cases/pad_make_b7.txt --pad-at-makes] pad_kick_mv 0.0 0.01

# SETTLING
expect_figure "settling" [list --file $cases/settle_300ns.txt --settle 0] settle_ns 300.0 0.01

# BAD INPUT
expect_error "missing file" [list --file $cases/no_such_record.txt]
expect_error "garbled number" [list --file $cases/garbled_number.txt]
expect_error "missing column" [list --file $cases/missing_column.txt]
expect_error "no event" [list --file $cases/no_event.txt]
expect_error "record too short to settle" [list --file $cases/gaps_a12_b7.txt --settle 0]
expect_error "no record named" [list --settle 0]
expect_error "no throw makes" [list --file $cases/gaps_overlap.txt --pad-at-makes]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
