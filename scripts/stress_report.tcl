#!/usr/bin/env tclsh
# Writes doc/stress.md from the stress bench's runs of one signoff run.

set usage "usage: tclsh scripts/stress_report.tcl --runs DIR --run TEXT ?--corners LIST? ?--out FILE?"
set runs ""
set run_text ""
set corners {tt ss_cold_3v0 ss_cold_5v5 ff_cold_5v5 ff_hot_5v5}
set out doc/stress.md
foreach {option value} $argv {
    switch -- $option {
        --runs    { set runs $value }
        --run     { set run_text $value }
        --corners { set corners $value }
        --out     { set out $value }
        default   { puts stderr $usage; exit 2 }
    }
}
if {$runs eq "" || $run_text eq "" || [llength $argv] % 2} {
    puts stderr $usage
    exit 2
}

# FIGURES
set names {
    rseries_peak_ma rseries_peak_ma_per_um rseries_dc_ma_per_um rseries_rms_ma
    rseries_rms_ma_per_um vddio_peak_ma vddio_charge_pc npn_peak_ma
    gate_channel_change_v gate_channel_cont_v gate_terminal_v
}

proc fail {message} {
    puts stderr "stress_report: $message"
    exit 1
}

# A run's log holds ngspice's print lines, "name = number".
proc read_run {file names} {
    if {![file readable $file]} { fail "no run log $file" }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name ni $names} continue
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                fail "$file: $name is not a number: $value"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} { fail "$file: no figure $name" }
    }
    return $values
}

set table [dict create]
foreach corner $corners {
    dict set table $corner [read_run [file join $runs $corner run.log] $names]
}

# WORST OVER THE CORNERS
set worst [dict create]
foreach name $names {
    set best ""
    foreach corner $corners {
        set value [dict get $table $corner $name]
        if {$best eq "" || $value > [lindex $best 0]} { set best [list $value $corner] }
    }
    dict set worst $name $best
}

proc show {value} { return [format %.4g $value] }

# REPORT
set lines {}
lappend lines "# Electrical stress" ""
lappend lines "This note is made by scripts/stress_report.tcl from $run_text. Do not edit it by hand." ""
lappend lines "The stress bench (benches/stress.sp) runs the whole mux with the controller acting at 50 MHz: park to B, B to A, A to B, B to continuity and continuity to park, with IN_A at 0.2 V and IN_B at VDDIO - 0.2 V through 1 kohm each, so that every make swings the 10 pF pad across the whole range. In continuity the tester forces +100 uA and then -100 uA at the pad. Each change is judged over 1 us from its STATE edge." ""
lappend lines "## R_series current" ""
lappend lines "R_series is two res_high_po legs of 5.73 um, 11.46 um of width together. Its current is read from a copy of the two legs held at the voltages of COM and PAD, since the extracted core has no node inside R_series. The kit allows 0.5 mA/um and prefers 0.1 mA/um (SkyWater SKY130 PDK documentation, Device Details, P+ poly precision resistors). The peak is held to 0.5 mA/um by the row rseries_peak_current. The RMS of the worst change is printed against the preferred 0.1 mA/um, and the DC is the mean over the same window." ""
lappend lines "| Corner | Peak (mA) | Peak (mA/um) | DC (mA/um) | RMS (mA) | RMS (mA/um) |"
lappend lines "|---|---|---|---|---|---|"
foreach corner $corners {
    set row "| $corner"
    foreach name {rseries_peak_ma rseries_peak_ma_per_um rseries_dc_ma_per_um rseries_rms_ma rseries_rms_ma_per_um} {
        append row " | [show [dict get $table $corner $name]]"
    }
    lappend lines "$row |"
}
lassign [dict get $worst rseries_peak_ma_per_um] peak peak_corner
lassign [dict get $worst rseries_rms_ma_per_um] rms rms_corner
lappend lines ""
set verdict [expr {$peak <= 0.5 ? "within" : "above"}]
set preferred [expr {$rms <= 0.1 ? "within" : "above"}]
lappend lines "The worst peak is [show $peak] mA/um at $peak_corner, $verdict the kit's maximum. The worst RMS is [show $rms] mA/um at $rms_corner, $preferred the preferred 0.1 mA/um." ""

lappend lines "## Supply and parasitic bipolar current" ""
lappend lines "The VDDIO figures are the largest peak and the largest charge drawn over one change window. The NPN figure is the largest collector current of the vertical npn stacks at the n+ drains in the isolated p-wells (six kit units at each drain, one read and scaled)." ""
lappend lines "| Corner | VDDIO peak (mA) | VDDIO charge (pC) | NPN collector (mA) |"
lappend lines "|---|---|---|---|"
foreach corner $corners {
    set row "| $corner"
    foreach name {vddio_peak_ma vddio_charge_pc npn_peak_ma} {
        append row " | [show [dict get $table $corner $name]]"
    }
    lappend lines "$row |"
}
lappend lines ""

lappend lines "## Gate voltage" ""
lappend lines "Gate to channel is an nfet's gate against the lower of its terminals and a pfet's against the higher, which bounds the channel whenever one forms. It covers the core's switches (both gates of each throw, the mid shunts and the pad shunt) and every device of the gp2 drive. The row gate_channel_stress holds it at 5.5 V (SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V FETs). Gate to any terminal takes the gate against both terminals in both directions, and so also counts an off device whose gate sits above its drain. The devices of the shifters, the decode, the detector and the controller were not read one by one." ""
lappend lines "| Corner | Changes (V) | Continuity (V) | Gate to any terminal (V) |"
lappend lines "|---|---|---|---|"
foreach corner $corners {
    set row "| $corner"
    foreach name {gate_channel_change_v gate_channel_cont_v gate_terminal_v} {
        append row " | [show [dict get $table $corner $name]]"
    }
    lappend lines "$row |"
}
lassign [dict get $worst gate_channel_cont_v] cont cont_corner
lassign [dict get $worst gate_channel_change_v] change change_corner
lassign [dict get $worst gate_terminal_v] any any_corner
lappend lines ""
lappend lines "The worst gate to channel is [show $change] V over the changes ($change_corner) and [show $cont] V in continuity ($cont_corner). The worst gate to any terminal is [show $any] V at $any_corner."
set bar_verdict [expr {max($change, $cont) <= 5.5 ? "meets" : "misses"}]
lappend lines "" "The gate to channel therefore $bar_verdict the 5.5 V of the row. At VDDIO 5.5 V every switch that is on sits at that rating by design, so any line coupled above VDDIO exceeds it; doc/attempts/gate_channel_stress.md records what sets the figure and three attempts at it."

set handle [open $out w]
puts $handle [join $lines \n]
close $handle
puts "stress_report: wrote $out from [llength $corners] corners"
