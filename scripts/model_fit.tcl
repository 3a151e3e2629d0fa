# FIGURES
# A deck marks each figure as "figure NAME = VALUE" so that no other line of
# the ngspice log can be taken for one.

proc figures_read {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^figure\s+(\S+)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path: figure $name reads '$value', not a number"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} { error "$path holds no figure" }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} { error "figure $name is missing" }
    return [dict get $figures $name]
}

# Default of a real parameter of the Verilog-A model
proc model_default {path name} {
    if {![file readable $path]} { error "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp "parameter real $name = (\\S+?)( from|;)" $text -> value] || ![string is double -strict $value]} {
        error "$path has no default for $name"
    }
    return $value
}

# PARAMETERS
# A model bench log holds "name = value" lines; every name asked for must be
# there exactly once and numeric.
proc parameters_read {path names} {
    if {![file readable $path]} { error "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set parameters [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} continue
        if {[lsearch -exact $names $name] < 0} continue
        if {[dict exists $parameters $name]} { error "$path: $name is given twice" }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path: $name reads '$value', not a number"
        }
        dict set parameters $name $value
    }
    foreach name $names {
        if {![dict exists $parameters $name]} { error "$path: $name is missing" }
    }
    return $parameters
}

# CHORD
# Control lines that push and then draw a test current at a node through its
# current source i<node>. Each difference {label plus minus} is read as a
# resistance from plus to minus, and "0" stands for ground.
proc node_voltage {plot node} {
    if {$node eq "0"} { return 0 }
    return "${plot}v($node)"
}

proc chord {name node differences {test_current 10e-6}} {
    set text "alter i$node dc = -$test_current\nop\nset low = \$curplot\nalter i$node dc = $test_current\nop\n"
    foreach {label plus minus} $differences {
        set drawn "([node_voltage {} $plus] - [node_voltage {} $minus])"
        set pushed "([node_voltage {{$low}.} $plus] - [node_voltage {{$low}.} $minus])"
        append text "let result = ($drawn - $pushed) / [expr {2 * $test_current}]\n"
        append text "echo \"figure ${name}_$label = \$&result\"\n"
    }
    return $text
}

# OVERDRIVE
# Same knee as the Verilog-A model: scale is the subthreshold factor times kT/q.

proc overdrive {drive scale} {
    if {$drive / $scale > 40} { return $drive }
    return [expr {$scale * log(1 + exp($drive / $scale))}]
}

proc thermal_voltage {celsius} {
    return [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
}

# GATE FIT
# A gate's resistance is r = a/u + b with u its overdrive, so k = 1/a and
# theta = b/a. For a trial threshold, a and b follow from weighted least
# squares on relative error. The threshold is found by a scan and a golden
# section on the worst-fitting trial.

proc gate_line {points threshold scale} {
    set s11 0.0; set s12 0.0; set s22 0.0; set t1 0.0; set t2 0.0
    foreach point $points {
        lassign $point drive resistance
        set x [expr {1.0 / [overdrive [expr {$drive - $threshold}] $scale]}]
        set w [expr {1.0 / ($resistance * $resistance)}]
        set s11 [expr {$s11 + $w * $x * $x}]
        set s12 [expr {$s12 + $w * $x}]
        set s22 [expr {$s22 + $w}]
        set t1 [expr {$t1 + $w * $x * $resistance}]
        set t2 [expr {$t2 + $w * $resistance}]
    }
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    if {abs($det) < 1e-30 * $s11 * $s22} { error "gate fit: the points do not fix a slope" }
    set a [expr {($t1 * $s22 - $t2 * $s12) / $det}]
    set b [expr {($s11 * $t2 - $s12 * $t1) / $det}]

    # No negative series term: refit the slope alone then.
    if {$b < 0} {
        set b 0.0
        set a [expr {$t1 / $s11}]
    }

    set residual 0.0
    foreach point $points {
        lassign $point drive resistance
        set model [expr {$a / [overdrive [expr {$drive - $threshold}] $scale] + $b}]
        set residual [expr {$residual + pow(($model - $resistance) / $resistance, 2)}]
    }
    return [list $a $b $residual]
}

proc golden {function low high steps} {
    set best_x $low
    set best_y [{*}$function $low]
    for {set i 1} {$i <= $steps} {incr i} {
        set x [expr {$low + ($high - $low) * $i / double($steps)}]
        set y [{*}$function $x]
        if {$y < $best_y} { set best_x $x; set best_y $y }
    }
    set step [expr {($high - $low) / double($steps)}]
    set left [expr {max($low, $best_x - $step)}]
    set right [expr {min($high, $best_x + $step)}]
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    for {set i 0} {$i < 60} {incr i} {
        set x1 [expr {$right - $ratio * ($right - $left)}]
        set x2 [expr {$left + $ratio * ($right - $left)}]
        if {[{*}$function $x1] < [{*}$function $x2]} {
            set right $x2
        } else {
            set left $x1
        }
    }
    return [expr {($left + $right) / 2}]
}

proc gate_residual {points scale threshold} {
    return [lindex [gate_line $points $threshold $scale] 2]
}

# Points are {drive resistance}: the gate drive (Vgs, or Vsg less the body
# term) and the resistance of one gate. Returns {k theta threshold residual}.
proc fit_gate {points scale} {
    if {[llength $points] < 3} { error "gate fit needs three points, got [llength $points]" }
    foreach point $points {
        if {[llength $point] != 2} { error "gate fit: '$point' is not a drive and a resistance" }
        lassign $point drive resistance
        if {![string is double -strict $drive] || ![string is double -strict $resistance]} {
            error "gate fit: '$point' is not numeric"
        }
        if {$resistance <= 0} { error "gate fit: resistance $resistance at drive $drive" }
    }
    set drives [lmap point $points {lindex $point 0}]
    set top [tcl::mathfunc::max {*}$drives]
    set bottom [tcl::mathfunc::min {*}$drives]

    # Keep every point within a volt below threshold: deeper than that its
    # overdrive underflows and the trial is no fit anyway.
    set high [expr {min($top - 0.05, $bottom + 1.0)}]
    set threshold [golden [list gate_residual $points $scale] -1.0 $high 200]
    lassign [gate_line $points $threshold $scale] a b residual
    if {$a <= 0} { error "gate fit: conductance slope is not positive" }
    return [list [expr {1.0 / $a}] [expr {$b / $a}] $threshold $residual]
}

# PMOS FIT
# Points are {vsg vsb resistance}. The body factor is scanned; each trial
# folds the body term into the drive and fits the gate as above.

proc body_term {vsb gamma phi} {
    return [expr {$gamma * (sqrt($phi + $vsb) - sqrt($phi))}]
}

proc pmos_drives {points gamma phi} {
    set result {}
    foreach point $points {
        lassign $point vsg vsb resistance
        lappend result [list [expr {$vsg - [body_term $vsb $gamma $phi]}] $resistance]
    }
    return $result
}

proc pmos_residual {points phi scale gamma} {
    return [lindex [fit_gate [pmos_drives $points $gamma $phi] $scale] 3]
}

proc fit_pmos {points phi scale} {
    if {[llength $points] < 4} { error "PMOS fit needs four points, got [llength $points]" }
    foreach point $points {
        if {[llength $point] != 3} { error "PMOS fit: '$point' is not vsg, vsb and a resistance" }
    }
    set gamma [golden [list pmos_residual $points $phi $scale] 0.0 2.0 40]
    lassign [fit_gate [pmos_drives $points $gamma $phi] $scale] k theta threshold residual
    return [list $k $theta $threshold $gamma $residual]
}

# ERRORS

proc error_pct {model reference} {
    if {![string is double -strict $model] || ![string is double -strict $reference]} {
        error "error_pct: '$model' against '$reference' is not numeric"
    }
    if {$reference <= 0} { error "error_pct: reference $reference is not positive" }
    return [expr {100.0 * abs($model - $reference) / $reference}]
}

# Largest error of the model against each reference in turn.
proc worst_error_pct {model references} {
    if {[llength $references] == 0} { error "worst_error_pct: no reference" }
    set worst -1
    foreach reference $references {
        set worst [expr {max($worst, [error_pct $model $reference])}]
    }
    return $worst
}

proc worst_of {values} {
    if {[llength $values] == 0} { error "worst_of: no value" }
    foreach value $values {
        if {![string is double -strict $value]} { error "worst_of: '$value' is not numeric" }
    }
    return [tcl::mathfunc::max {*}$values]
}
