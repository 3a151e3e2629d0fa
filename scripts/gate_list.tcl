#!/usr/bin/env tclsh
# Writes the ngspice lines that find the largest gate-to-channel voltage of every MOSFET in a cell.

set usage {usage: tclsh scripts/gate_list.tcl --netlist "FILE ..." --top CELL --nets "NET ..." ?--instance NAME? ?--extracted "CELL ..."? --out FILE}
set options [dict create --netlist "" --top "" --nets "" --instance xpath --extracted "" --out ""]
if {[llength $argv] % 2} { puts stderr $usage; exit 2 }
foreach {option value} $argv {
    if {![dict exists $options $option]} { puts stderr $usage; exit 2 }
    dict set options $option $value
}
foreach option {--netlist --top --nets --out} {
    if {[dict get $options $option] eq ""} { puts stderr $usage; exit 2 }
}

proc fail {message} {
    puts stderr "gate_list: $message"
    exit 1
}

# READING
# Cells go in ::ports(CELL) and ::instances(CELL), each instance as
# {name nodes cell}. A MOSFET is an instance of an undefined cell whose name
# holds nfet or pfet, or an m line; other kit devices are skipped.
set included {}

proc read_netlist {path} {
    set path [file normalize $path]
    if {$path in $::included} return
    lappend ::included $path
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        regsub {\s[$;].*} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} { fail "$path: continuation with nothing to continue" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cell ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .include - .inc {
                set name [string trim [lindex [regexp -all -inline {\S+} $line] 1] {"'}]
                read_netlist [file join [file dirname $path] $name]
            }
            .subckt {
                if {$cell ne ""} { fail "$path: .subckt [lindex $words 1] inside $cell" }
                set cell [lindex $words 1]
                if {[info exists ::ports($cell)]} { fail "$path: $cell defined twice" }
                set ::ports($cell) [nodes [lrange $words 2 end]]
                set ::instances($cell) {}
            }
            .ends {
                if {$cell eq ""} { fail "$path: .ends with no .subckt" }
                set cell ""
            }
            x* {
                if {$cell eq ""} continue
                set connections [nodes [lrange $words 1 end]]
                if {[llength $connections] < 2} { fail "$path: $line" }
                lappend ::instances($cell) [list [lindex $words 0] [lrange $connections 0 end-1] [lindex $connections end]]
            }
            m* {
                if {$cell eq ""} continue
                set connections [nodes [lrange $words 1 end]]
                if {[llength $connections] != 5} { fail "$path: $line" }
                lappend ::instances($cell) [list [lindex $words 0] [lrange $connections 0 3] [lindex $connections 4]]
            }
        }
    }
    if {$cell ne ""} { fail "$path: $cell has no .ends" }
}

# Words up to the first parameter
proc nodes {words} {
    set result {}
    foreach word $words {
        if {[string first = $word] >= 0} break
        lappend result $word
    }
    return $result
}

# FLATTENING
# Nets are named as ngspice names them: a port by its parent's net, any
# other net by the instance path. Below an extracted cell every terminal
# must be one of that cell's ports, since its inner nets are renamed.
set devices {}

proc walk {cell path nets extracted} {
    foreach instance $::instances($cell) {
        lassign $instance name nodes child
        set names {}
        foreach node $nodes {
            if {$node in {0 gnd}} {
                lappend names 0
            } elseif {[dict exists $nets $node]} {
                lappend names [dict get $nets $node]
            } else {
                lappend names $path.$node
            }
        }

        if {[info exists ::ports($child)]} {
            if {[llength $names] != [llength $::ports($child)]} {
                fail "$path.$name: [llength $names] nodes for the [llength $::ports($child)] ports of $child"
            }
            set inside $extracted
            if {$inside eq "" && $child in $::extracted_cells} {
                set inside $path.$name
                set ::extracted_cell($inside) $child
            }
            walk $child $path.$name [dict create {*}[join [lmap port $::ports($child) net $names {list $port $net}]]] $inside
            continue
        }

        if {[string match *nfet* $child] || [string match *nmos* $child]} {
            set type n
        } elseif {[string match *pfet* $child] || [string match *pmos* $child]} {
            set type p
        } elseif {[string match sky130_fd_pr__* $child]} {
            continue
        } else {
            fail "$path.$name: unknown cell $child"
        }
        if {[llength $names] != 4} { fail "$path.$name: a MOSFET needs four nodes" }
        if {$extracted ne ""} {
            foreach net $names {
                if {[string match $extracted.* $net]} {
                    fail "$path.$name: net $net is inside $extracted, which is replaced by its layout"
                }
            }
        }
        # A device below an extracted cell is named CELL/INSTANCE from the
        # schematic, not by a path that the extracted netlist lacks.
        set label $path.$name
        if {$extracted ne ""} {
            set label "$::extracted_cell($extracted)/[string range $label [expr {[string length $extracted] + 1}] end]"
        }
        lappend ::devices [list $label $type {*}$names]
    }
}

proc voltage {net} {
    if {$net eq "0"} { return 0 }
    return v($net)
}

# Nested max or min of the distinct terminals
proc extreme {function nets} {
    set nets [lsort -unique $nets]
    set result [voltage [lindex $nets 0]]
    foreach net [lrange $nets 1 end] {
        set result "$function\($result, [voltage $net])"
    }
    return $result
}

# MAIN
set netlists [dict get $options --netlist]
set top [string tolower [dict get $options --top]]
set instance [string tolower [dict get $options --instance]]
set extracted_cells [string tolower [dict get $options --extracted]]
foreach netlist $netlists { read_netlist $netlist }
foreach cell [list $top {*}$extracted_cells] {
    if {![info exists ports($cell)]} { fail "no cell $cell in $netlists" }
}
set top_nets [string tolower [dict get $options --nets]]
if {[llength $top_nets] != [llength $ports($top)]} {
    fail "[llength $top_nets] nets for the [llength $ports($top)] ports of $top"
}
set nets [dict create]
foreach port $ports($top) net $top_nets {
    dict set nets $port [expr {$net in {0 gnd} ? 0 : $net}]
}
walk $top $instance $nets ""
if {[llength $devices] == 0} { fail "no MOSFET in $top" }

# An nfet's gate against the lowest of drain, source and body, a pfet's
# highest terminal against its gate. Devices with the same nets share a line.
set expressions [dict create]
set saved {}
foreach device $devices {
    lassign $device name type drain gate source body
    if {$type eq "n"} {
        set expression "[voltage $gate] - [extreme min [list $drain $source $body]]"
    } else {
        set expression "[extreme max [list $drain $source $body]] - [voltage $gate]"
    }
    if {![dict exists $expressions $expression]} { dict set expressions $expression $name }
    foreach net [list $drain $gate $source $body] {
        if {$net ne "0" && "v($net)" ni $saved} { lappend saved v($net) }
    }
}

# A plot that holds every vector makes each lookup slow, so the deck saves
# only these nets (and its own) by including the list once with gate_list set.
set lines {}
lappend lines "* Generated by scripts/gate_list.tcl (make gate-list); do not edit."
lappend lines "* [llength $devices] MOSFETs of $top as $instance, [dict size $expressions] distinct."
lappend lines "* With gate_list set, saves the nets it needs. Otherwise sets gate_stress_v,"
lappend lines "* the largest gate-to-channel voltage where the vector gate_mask of the"
lappend lines "* current plot is 1, and gate_stress_device, the first device of the largest."
lappend lines "* A device inside an extracted cell is named CELL/INSTANCE, from its schematic."
lappend lines "if \$?gate_list"
for {set index 0} {$index < [llength $saved]} {incr index 8} {
    lappend lines "  save [lrange $saved $index [expr {$index + 7}]]"
}
lappend lines "else"
lappend lines "  let gate_stress_v = -1e3"
lappend lines "  set gate_stress_device = none"
dict for {expression name} $expressions {
    lappend lines "  let gate_one = vecmax(($expression) * gate_mask)"
    lappend lines "  if gate_one gt gate_stress_v"
    lappend lines "    let gate_stress_v = gate_one"
    lappend lines "    set gate_stress_device = $name"
    lappend lines "  end"
}
lappend lines "end"

set out [dict get $options --out]
if {[catch {open $out w} channel]} { fail "cannot write $out" }
puts $channel [join $lines \n]
close $channel
