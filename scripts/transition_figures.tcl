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
# above VSS, a PMOS gate more than 0.4 V below VDDIO. TG2's PMOS faces COM,
# so its gate is held against the higher of VDDIO and COM. A throw is made
# when any of its gates is.

proc margin_nmos {gate} {
    set result {}
    foreach value $gate { lappend result [expr {$value - 0.4}] }
    return $result
}

proc margin_throw {gate_n gate_p gate_p2 supply com} {
    set result {}
    foreach n $gate_n p $gate_p p2 $gate_p2 vio $supply c $com {
        lappend result [expr {max($n - 0.4, ($vio - 0.4) - $p, (max($vio, $c) - 0.4) - $p2)}]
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

# PAD AT EACH MAKE
# The pad voltage at the instant each throw makes; after park it should sit
# at VSS.

proc sample_at {times values instant} {
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t $times v $values {
        if {$t >= $instant} {
            if {$t == $previous_t} { return $v }
            return [expr {$previous_v + ($v - $previous_v) * ($instant - $previous_t) / ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $previous_v
}

proc pad_at_makes {times pad margins} {
    set worst {}
    foreach margin $margins {
        lassign [edges $times $margin] makes breaks
        foreach make $makes {
            set value [expr {abs([sample_at $times $pad $make])}]
            if {$worst eq "" || $value > $worst} { set worst $value }
        }
    }
    return $worst
}

# PAD KICK AT EACH MAKE
# How far the pad falls below its value at the make within the next 5 ns,
# before it follows the input: the net charge of the throw's gate swing on
# the pad. A rise can't be told from the signal, so only a fall is read.

proc pad_kicks {times pad margins} {
    set window 5e-9
    set worst {}
    foreach margin $margins {
        lassign [edges $times $margin] makes breaks
        foreach make $makes {
            set start [sample_at $times $pad $make]
            set end [expr {$make + $window}]
            set low [sample_at $times $pad $end]
            foreach t $times v $pad {
                if {$t > $make && $t < $end && $v < $low} { set low $v }
            }
            set kick [expr {max($start - $low, 0.0)}]
            if {$worst eq "" || $kick > $worst} { set worst $kick }
        }
    }
    return $worst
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
    set pad_makes 0
    while {[llength $argv] > 0} {
        set argv [lassign $argv option]
        switch -- $option {
            --file { set argv [lassign $argv path] }
            --settle { set argv [lassign $argv value]; set settle_edges [split $value ,] }
            --pad-at-makes { set pad_makes 1 }
            default { fail "unknown option '$option'" }
        }
    }
    if {$path eq ""} { fail "usage: transition_figures.tcl --file RECORD ?--settle T1,T2,...? ?--pad-at-makes?" }

    set columns [read_table $path]
    set times [column $columns time]
    set supply [column $columns vddio]
    set com [column $columns com]
    set tg_a [margin_throw [column $columns gn_a] [column $columns gp_a] [column $columns gp2_a] $supply $com]
    set tg_b [margin_throw [column $columns gn_b] [column $columns gp_b] [column $columns gp2_b] $supply $com]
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

    if {$pad_makes} {
        set pad_make [pad_at_makes $times [column $columns pad] [list $tg_a $tg_b]]
        if {$pad_make eq ""} { fail "no throw makes in $path" }
        lappend report [format "pad_make_mv = %.3f" [expr {$pad_make * 1e3}]]
        set pad_kick [pad_kicks $times [column $columns pad] [list $tg_a $tg_b]]
        lappend report [format "pad_kick_mv = %.3f" [expr {$pad_kick * 1e3}]]
    }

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
