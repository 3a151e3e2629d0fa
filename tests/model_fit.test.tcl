#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc check {label condition detail} {
    global passed failed
    if {$condition} {
        incr passed
    } else {
        incr failed
        puts "FAIL $label: $detail"
    }
}

proc near {label value expected tolerance} {
    check $label [expr {abs($value - $expected) <= $tolerance}] "got $value, expected $expected +- $tolerance"
}

proc must_fail {label script} {
    check $label [catch {uplevel 1 $script}] "returned without an error"
}

# Per-gate resistance of the model's equation, for known parameters
proc gate_resistance {k theta threshold drive scale} {
    set u [overdrive [expr {$drive - $threshold}] $scale]
    return [expr {(1 + $theta * $u) / ($k * $u)}]
}

set scale [expr {1.5 * [thermal_voltage 27]}]

# FIGURES FROM A LOG
set figures [figures_read [file join $cases model_figures.txt]]
near "vddio read" [figure $figures vddio] 3.3 1e-9
near "resistance read" [figure $figures closed_a_3_path] 447.627 1e-9
near "capacitance read with its exponent" [figure $figures cds] 4.029e-14 1e-20
check "only marked lines" [expr {[dict size $figures] == 4}] "read [dict size $figures] figures"

# PARAMETERS FROM A MODEL BENCH LOG
set names {vddio_v rs_ohm cds_ff gamma_p_sqrt_v}
set parameters [parameters_read [file join $cases model_bench_tt.log] $names]
near "VDDIO from the log" [dict get $parameters vddio_v] 3.3 1e-9
near "R_series from the log" [dict get $parameters rs_ohm] 200.64 1e-9
near "coupling from the log" [dict get $parameters cds_ff] 40.29 1e-9
near "model default" [model_default [file join $root models joitap_core.va] phi] 0.8 1e-9

# NMOS KNOWN ANSWER
# Three points at the drives of a 3.3 V throw: 3.1, 2.475 and 0.825 V.
set points [lmap drive {3.1 2.475 0.825} {list $drive [gate_resistance 9.4e-3 0.24 0.82 $drive $scale]}]
lassign [fit_gate $points $scale] k theta threshold
near "NMOS k" $k 9.4e-3 0.05e-3
near "NMOS theta" $theta 0.24 0.005
near "NMOS threshold" $threshold 0.82 0.005

# A threshold below zero must come out with its sign.
set points [lmap drive {2.0 1.0 0.3} {list $drive [gate_resistance 5e-3 0.1 -0.2 $drive $scale]}]
near "negative threshold" [lindex [fit_gate $points $scale] 2] -0.2 0.005

# PMOS KNOWN ANSWER
set points {}
foreach {vsg vsb} {0.825 0.2 2.475 0.2 3.1 0.2 2.475 0.825} {
    set drive [expr {$vsg - [body_term $vsb 0.77 0.8]}]
    lappend points [list $vsg $vsb [gate_resistance 5.5e-3 0.23 0.86 $drive $scale]]
}
lassign [fit_pmos $points 0.8 $scale] k theta threshold gamma
near "PMOS k" $k 5.5e-3 0.05e-3
near "PMOS threshold" $threshold 0.86 0.01
near "PMOS body factor" $gamma 0.77 0.02

# WORST IN BOTH ORDERS
near "worst error, larger reference second" [worst_error_pct 100 {95 120}] [expr {100.0 * 20 / 120}] 1e-9
near "worst error, larger reference first" [worst_error_pct 100 {120 95}] [expr {100.0 * 20 / 120}] 1e-9
near "worst error, model above" [worst_error_pct 110 {100 105}] 10.0 1e-9
near "worst error, model above, swapped" [worst_error_pct 110 {105 100}] 10.0 1e-9
near "error below reference is positive" [error_pct 90 100] 10.0 1e-9
near "worst leakage, last largest" [worst_of {3.0e-10 3.2e-10 3.7e-10}] 3.7e-10 1e-20
near "worst leakage, first largest" [worst_of {3.7e-10 3.2e-10 3.0e-10}] 3.7e-10 1e-20

# CHORD ON KNOWN RESISTORS
# 1 kohm from a source to the pad, 2.2 kohm from mid to ground
set deck "Chord test\nvin in 0 1\nr1 in pad 1k\nipad pad 0 0\nr2 mid 0 2.2k\nimid mid 0 0\n.control\n"
append deck [chord known pad {series in pad}]
append deck [chord known mid {shunt 0 mid} 1e-7]
append deck ".endc\n.end\n"
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_fit_test_[pid]]
file mkdir $work
set channel [open [file join $work chord.sp] w]
puts $channel $deck
close $channel
if {[catch {exec ngspice -b [file join $work chord.sp] > [file join $work chord.log] 2>@1} message]} {
    check "chord deck runs" 0 $message
} else {
    set figures [figures_read [file join $work chord.log]]
    near "chord through the series resistor" [figure $figures known_series] 1000.0 0.01
    near "chord through the shunt resistor" [figure $figures known_shunt] 2200.0 0.01
}
file delete -force $work

# MISSING OR GARBLED INPUT
must_fail "missing log" { figures_read [file join $cases model_absent.txt] }
must_fail "figure not evaluated" { figures_read [file join $cases model_garbled.txt] }
must_fail "figure not a number" { figures_read [file join $cases model_nan.txt] }
must_fail "log without figures" { figures_read [file join $cases model_no_figure.txt] }
must_fail "figure absent from a log" { figure [figures_read [file join $cases model_figures.txt]] closed_b_3_path }
must_fail "parameter log missing" { parameters_read [file join $cases model_bench_absent.log] $names }
must_fail "parameter garbled" { parameters_read [file join $cases model_bench_garbled.log] $names }
must_fail "parameter missing" { parameters_read [file join $cases model_bench_missing.log] $names }
must_fail "parameter given twice" { parameters_read [file join $cases model_bench_twice.log] $names }
must_fail "model default missing" { model_default [file join $root models joitap_core.va] nosuch }
must_fail "gate fit on two points" { fit_gate {{3.1 72.3} {2.475 90.0}} $scale }
must_fail "gate fit on a garbled point" { fit_gate {{3.1 72.3} {2.475 abc} {0.825 3700}} $scale }
must_fail "gate fit on a negative resistance" { fit_gate {{3.1 72.3} {2.475 -90.0} {0.825 3700}} $scale }
must_fail "PMOS fit on three points" { fit_pmos {{0.825 0.2 1e5} {2.475 0.2 160} {3.1 0.2 126}} 0.8 $scale }
must_fail "error against zero" { error_pct 450 0 }
must_fail "error against a garbled value" { error_pct 450 n/a }
must_fail "worst of nothing" { worst_of {} }

puts "model_fit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
