#!/usr/bin/env tclsh

# PARSING

proc fail {message} {
    puts stderr "transition_figures: $message"
    exit 1
}

proc read_table {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} { fail "$path holds fewer than two samples" }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set row_number 1
    foreach line [lrange $lines 1 end] {
        incr row_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            fail "$path line $row_number has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} { fail "$path line $row_number: '$field' is not a number" }
            dict lappend columns $name $field
        }
    }
    set times [dict get $columns time]
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] < [lindex $times [expr {$i - 1}]]} { fail "$path: time runs backwards at sample $i" }
    }
    return $columns
}

proc column {columns name} {
    if {![dict exists $columns $name]} { fail "no column '$name'" }
    return [dict get $columns $name]
}

# SWITCH MARGINS
# A switch is made when its margin is positive: an NMOS gate more than 0.4 V
# above VSS, a PMOS gate more than 0.4 V below VDDIO. A TG is made when either is.

proc margin_nmos {gate} {
    set result {}
    foreach value $gate { lappend result [expr {$value - 0.4}] }
    return $result
}

proc margin_tg {gate_n gate_p supply} {
    set result {}
    foreach n $gate_n p $gate_p vio $supply {
        lappend result [expr {max($n - 0.4, ($vio - 0.4) - $p)}]
    }
    return $result
}

# EDGES
# Returns {make_times break_times}, each crossing interpolated between samples.

proc edges {times margin} {
    set makes {}
    set breaks {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set m0 [lindex $margin [expr {$i - 1}]]
        set m1 [lindex $margin $i]
        if {($m0 > 0) == ($m1 > 0)} continue
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set crossing [expr {$t0 + ($t1 - $t0) * $m0 / ($m0 - $m1)}]
        if {$m1 > 0} { lappend makes $crossing } else { lappend breaks $crossing }
    }
    return [list $makes $breaks]
}

proc made_at {times margin instant} {
    set state [expr {[lindex $margin 0] > 0}]
    foreach t $times m $margin {
        if {$t > $instant} break
        set state [expr {$m > 0}]
    }
    return $state
}

# Gap from the break of 'first' to each make of 'second'. An overlap, where
# 'first' is still made when 'second' makes, counts as a negative gap.
proc pair_gaps {times first second} {
    lassign [edges $times $first] first_makes first_breaks
    lassign [edges $times $second] second_makes second_breaks
    set gaps {}
    foreach make $second_makes {
        if {[made_at $times $first $make]} {
            set release {}
            foreach b $first_breaks { if {$b > $make} { set release $b; break } }
            if {$release eq ""} { set release [lindex $times end] }
            lappend gaps [expr {$make - $release}]
            continue
        }
        set last {}
        foreach b $first_breaks { if {$b <= $make} { set last $b } }
        if {$last ne ""} { lappend gaps [expr {$make - $last}] }
    }
    return $gaps
}

# SETTLING
# From the select edge until the pad stays within 0.1 % of its value 2 us later.

proc settle_time {times pad edge} {
    set target_time [expr {$edge + 2e-6}]
    if {[lindex $times end] < $target_time} { fail "record ends before [format %.3g $target_time] s" }
    set final {}
    foreach t $times v $pad {
        if {$t >= $target_time} { set final $v; break }
    }
    set band [expr {0.001 * abs($final)}]
    set settled $edge
    foreach t $times v $pad {
        if {$t < $edge || $t > $target_time} continue
        if {abs($v - $final) > $band} { set settled $t }
    }
    return [expr {$settled - $edge}]
}

# MAIN

proc main {argv} {
    set path ""
    set settle_edges {}
    foreach {option value} $argv {
        switch -- $option {
            --file { set path $value }
            --settle { set settle_edges [split $value ,] }
            default { fail "unknown option '$option'" }
        }
    }
    if {$path eq ""} { fail "usage: transition_figures.tcl --file RECORD ?--settle T1,T2,...?" }

    set columns [read_table $path]
    set times [column $columns time]
    set supply [column $columns vddio]
    set tg_a [margin_tg [column $columns gn_a] [column $columns gp_a] $supply]
    set tg_b [margin_tg [column $columns gn_b] [column $columns gp_b] $supply]
    set shunt_a [margin_nmos [column $columns sh_a]]
    set shunt_b [margin_nmos [column $columns sh_b]]
    set shunt_pad [margin_nmos [column $columns sh_p]]

    set pairs [list \
        tg_a shunt_a $tg_a $shunt_a \
        tg_a shunt_pad $tg_a $shunt_pad \
        tg_b shunt_b $tg_b $shunt_b \
        tg_b shunt_pad $tg_b $shunt_pad \
        tg_a tg_b $tg_a $tg_b]
    set report {}
    set all_gaps {}
    foreach {name_x name_y x y} $pairs {
        set gaps [concat [pair_gaps $times $x $y] [pair_gaps $times $y $x]]
        if {[llength $gaps] == 0} continue
        set least [tcl::mathfunc::min {*}$gaps]
        lappend report [format "gap_%s_%s_ns = %.4f" $name_x $name_y [expr {$least * 1e9}]]
        lappend all_gaps {*}$gaps
    }
    if {[llength $all_gaps] == 0} { fail "no break-before-make event in $path" }
    lappend report [format "bbm_gap_ns = %.4f" [expr {[tcl::mathfunc::min {*}$all_gaps] * 1e9}]]

    if {[llength $settle_edges] > 0} {
        set pad [column $columns pad]
        set worst 0
        foreach edge $settle_edges {
            if {![string is double -strict $edge]} { fail "settle edge '$edge' is not a number" }
            set worst [expr {max($worst, [settle_time $times $pad $edge])}]
        }
        lappend report [format "settle_ns = %.2f" [expr {$worst * 1e9}]]
    }

    # Figures are printed only once every one of them is computed.
    puts [join $report "\n"]
}

main $argv
