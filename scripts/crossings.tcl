#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set out build/crossings
set record doc/crossings.md
set jobs 2
set skipped [dict create]
set reuse 0

foreach argument $argv {
    if {[regexp {^--skip=([^=]+)=(.+)$} $argument -> bench reason]} {
        dict set skipped $bench $reason
    } elseif {[regexp {^--jobs=([1-2])$} $argument -> jobs]} {
    } elseif {$argument eq "--reuse"} {
        set reuse 1
    } else {
        puts stderr "usage: tclsh scripts/crossings.tcl ?--jobs=1|2? ?--reuse? ?--skip=BENCH=REASON ...?"
        exit 2
    }
}

# CROSSINGS
# name process VCORE temperature res cap VDDIO

set crossings {
    {ss_cold_3v0         ss 1.62 -40 high high 3.0}
    {ss_cold_5v5         ss 1.62 -40 high high 5.5}
    {ff_hot_3v0          ff 1.98 125 low  low  3.0}
    {ff_hot_3v0_lowcore  ff 1.62 125 low  low  3.0}
    {ss_rclow_cold_3v0   ss 1.62 -40 low  low  3.0}
    {ss_rclow_hot_3v0    ss 1.62 125 low  low  3.0}
    {ff_rchigh_cold_5v5  ff 1.98 -40 high high 5.5}
    {ff_rchigh_hot_5v5   ff 1.98 125 high high 5.5}
    {sf_cold_5v5         sf 1.62 -40 typ  typ  5.5}
    {sf_hot_5v5          sf 1.62 125 typ  typ  5.5}
    {fs_cold_5v5         fs 1.62 -40 typ  typ  5.5}
    {fs_hot_5v5          fs 1.62 125 typ  typ  5.5}
}

set groups {
    {"Slow and cold at both VDDIO ends" {ss_cold_3v0 ss_cold_5v5}}
    {"Fast and hot at low VDDIO" {ff_hot_3v0 ff_hot_3v0_lowcore}}
    {"Slow transistors, fast passives" {ss_rclow_cold_3v0 ss_rclow_hot_3v0}}
    {"Fast transistors, slow passives" {ff_rchigh_cold_5v5 ff_rchigh_hot_5v5}}
    {"Skewed transistors at VDDIO 5.5 V and VCORE 1.62 V" {sf_cold_5v5 sf_hot_5v5 fs_cold_5v5 fs_hot_5v5}}
}

# BLOCKS
# bench, source configuration, heading, figures shown as name and heading

set blocks {
    {shifter signoff/joitap.toml "Level shifter" {
        shifter_rise_ns "Rise (ns)" shifter_fall_ns "Fall (ns)" shifter_flip "Flip"
        shifter_hold "Hold" shifter_clr "Clear" shifter_flip_vcore_v "Flip back at VCORE (V)"
        shifter_idle_na "Idle (nA)"}}
    {drive signoff/joitap.toml "Break-before-make driver" {
        bbm_gap_ns "Gap (ns)" make_delay_ns "Make delay (ns)" both_on "Both on"
        overlap_events "Overlaps" state_fails "Wrong states" drive_idle_na "Idle (nA)"
        drive_peak_ma "VDDIO peak (mA)"}}
    {ron signoff/joitap.toml "Signal path, on-resistance" {
        ron_max_ohm "Worst (ohm)" ron_a_max_ohm "Throw A (ohm)" ron_b_max_ohm "Throw B (ohm)"
        ron_mid_ohm "Mid-scale (ohm)"}}
    {cont signoff/joitap.toml "Signal path, continuity" {
        cont_settled_ua "Input current (uA)" cont_stress_v "Drive stress (V)" gp2_lag_v "gp2 lag (V)"}}
    {leak signoff/joitap.toml "Signal path, pad leakage" {
        pad_leak_na "Leakage at 125 C (nA)"}}
    {core_ron signoff/core.toml "Drawn core alone" {
        ron_max_ohm "Worst (ohm)" ron_a_max_ohm "Throw A (ohm)" ron_b_max_ohm "Throw B (ohm)"
        ron_mid_ohm "Mid-scale (ohm)"}}
    {vdet signoff/joitap.toml "VCORE-absent detector" {
        flag_release_ns "Flag lost (ns)" release_mv "Release, slow ramp (mV)"
        release_fast_mv "Release, 20 us ramp (mV)" idle_na "Idle (nA)"}}
}

# BLOCK CHECKS
# The shifter, the driver and the detector have no row of their own, so their
# figures are held to the bars that the design review and the rows set.
# bench figure relation bar words

set checks {
    {shifter shifter_flip    min   1 "the shifter flips both ways"}
    {shifter shifter_hold    min   1 "the latch holds its state with VCORE gone"}
    {shifter shifter_clr     min   1 "the latch clears on the detector's flag"}
    {shifter shifter_flip_vcore_v below 1.13
        "a latched shifter flips back before the detector releases, whose lowest release on a slow ramp is 1.13 V"}
    {drive bbm_gap_ns        min   5 "the bar of the row bbm_gap, which reads the whole mux"}
    {drive make_delay_ns     below 120 "a make fits in the 120 ns of park at the 50 MHz clock"}
    {drive both_on           max   0 "both throws are never made together"}
    {drive overlap_events    max   0 "no switch makes onto one that it must not overlap"}
    {drive state_fails       max   0 "every code settles in its state of the state table"}
    {cont cont_stress_v      max 5.5 "the bar of the row continuity_drive_stress, which reads the whole mux"}
    {vdet flag_release_ns    max   0 "the flag holds while VCORE is absent"}
    {vdet release_mv         below 1620 "the flag releases below the lowest VCORE on the slow ramp"}
    {vdet release_fast_mv    below 1620 "the flag releases below the lowest VCORE on the 20 us ramp"}
}

# CONFIGURATIONS

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc corner_names {path} {
    set names {}
    set in_corner 0
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^\s*include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend names {*}[corner_names $included]
        } elseif {[regexp {^\s*\[} $line]} {
            set in_corner [regexp {^\s*\[\[corner\]\]} $line]
        } elseif {$in_corner && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

proc stretch_rows {path} {
    set names {}
    set in_spec 0
    set name ""
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^\s*include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend names {*}[stretch_rows $included]
        } elseif {[regexp {^\s*\[} $line]} {
            set in_spec [regexp {^\s*\[\[spec\]\]} $line]
        } elseif {$in_spec && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
        } elseif {$in_spec && [regexp {^\s*stretch\s*=\s*true} $line]} {
            lappend names $name
        }
    }
    return $names
}

proc write_config {source target} {
    global crossings
    set known [corner_names $source]
    set channel [open $target w]
    puts $channel "# Built by scripts/crossings.tcl from $source, with the crossings of the ranges."
    puts $channel "include = \"$source\""
    foreach crossing $crossings {
        lassign $crossing name process vdd temp res cap vddio
        if {$name in $known} { continue }
        puts $channel ""
        puts $channel "\[\[corner\]\]"
        puts $channel "name = \"$name\""
        puts $channel "process = \"$process\""
        puts $channel "vdd = $vdd"
        puts $channel "temp = $temp"
        puts $channel "res = \"$res\""
        puts $channel "cap = \"$cap\""
        puts $channel "params = {vddio = $vddio}"
    }
    close $channel
    if {[catch {exec signoff validate $target 2>@1} message]} {
        puts stderr "crossings: $target does not validate: $message"
        exit 2
    }
}

file mkdir $out
set configs [dict create]
set stretch {}
foreach block $blocks {
    lassign $block bench source
    if {[dict exists $skipped $bench] || [dict exists $configs $source]} { continue }
    set target $out/[file rootname [file tail $source]]_crossings.toml
    lappend stretch {*}[stretch_rows $source]
    write_config $source $target
    dict set configs $source $target
}

# RUNS
# With --reuse, a run whose printed lines were kept by an earlier call is read
# back rather than run again, so that a record can be rebuilt after an
# interrupted call. A run with no status file counts as having exited 0; one
# that printed no figure, or exited non-zero with no missed row, is a failed
# run.

set queue {}
set kept {}
foreach block $blocks {
    lassign $block bench source
    if {[dict exists $skipped $bench]} { continue }
    foreach crossing $crossings {
        set corner [lindex $crossing 0]
        if {$reuse && [file exists $out/runs/$bench/$corner.out]} {
            lappend kept [list $bench $corner]
        } else {
            lappend queue [list [dict get $configs $source] $bench $corner]
        }
    }
}

# A fault in a handler would leave vwait waiting for ever.
proc bgerror {message} {
    puts stderr "crossings: $message\n$::errorInfo"
    exit 2
}

set running 0
set results [dict create]
set started [clock seconds]

# Two runs at a time at most, each on one core.
proc start_runs {} {
    global queue running jobs out
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue run]
        lassign $run config bench corner
        set folder $out/runs/$bench/$corner
        file delete -force $folder $folder.out $folder.status
        file mkdir [file dirname $folder]
        set command [list signoff sim $config $bench --corner $corner -j 1 --out $folder]
        set channel [open |[concat $command {2>@1}] r]
        fconfigure $channel -blocking 0 -buffering line
        fileevent $channel readable [list collect $channel $bench $corner $folder]
        set ::printed($bench,$corner) ""
        incr running
        puts "started $bench at $corner"
    }
}

proc collect {channel bench corner folder} {
    global running queue results
    while {[gets $channel line] >= 0} { append ::printed($bench,$corner) $line "\n" }
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set output $::printed($bench,$corner)
    set file [open $folder.out w]
    puts -nonewline $file $output
    close $file
    set file [open $folder.status w]
    puts $file $status
    close $file
    dict set results $bench $corner [parse_run $bench $corner $status $output]
    dict set results $bench $corner cells [run_cells $folder $bench]
    puts "finished $bench at $corner: [dict get $results $bench $corner state]"
    incr running -1
    start_runs
    if {$running == 0 && [llength $queue] == 0} { set ::finished 1 }
}

# PARSING
# signoff sim prints a line of figures per run and a line per row that the
# figures meet or miss.

proc parse_run {bench corner status output} {
    set figures [dict create]
    set rows {}
    set problem ""
    foreach line [split $output "\n"] {
        if {[regexp "^$bench ${corner}(?: \\S+)*: (.*)\$" $line -> body]} {
            set pairs [regexp -all -inline {(\w+)=(\S+?)(?:,|$)} $body]
            if {[llength $pairs] > 0 && ![string match "ngspice:*" $body]} {
                foreach {all name value} $pairs { dict set figures $name $value }
            } else {
                set problem $body
            }
        } elseif {[regexp {^row (\S+), (met|missed)[^:]*: (\S+) (\S+) \(([^)]*)\)} $line -> row verdict value unit limit]} {
            lappend rows [list $row $verdict $value $unit $limit]
        } elseif {[regexp {^row (\S+), ([^:]*)} $line -> row verdict]} {
            lappend rows [list $row $verdict "" "" ""]
        }
    }
    # signoff sim exits 1 when a row misses, so that alone is no failed run.
    set missed 0
    foreach row $rows { if {[lindex $row 1] eq "missed"} { set missed 1 } }
    if {[dict size $figures] == 0 || ($status != 0 && !$missed)} {
        if {$problem eq ""} {
            set problem "signoff sim exited with status $status and printed no figure"
        }
        return [dict create state failed problem $problem figures $figures rows $rows]
    }
    return [dict create state ran problem "" figures $figures rows $rows]
}

# SIMULATED CELLS
# Each run keeps the subcircuits that signoff gave it. Other work may change a
# cell while the runs go on, so each run's subcircuits are compared with those
# of the last run that simulated them.

proc run_cells {folder bench} {
    set cells [dict create]
    foreach path [glob -nocomplain $folder/spec/$bench/*/cells.spice] {
        set name ""
        foreach line [split [read_text $path] "\n"] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                dict set cells $name $line
            } elseif {$name ne ""} {
                dict append cells $name "\n" $line
                if {[regexp -nocase {^\s*\.ends} $line]} { set name "" }
            }
            set started [file mtime [file join [file dirname $path] run.sp]]
        }
    }
    return [list [expr {[info exists started] ? $started : 0}] $cells]
}

proc number {value} {
    if {![string is double -strict $value]} { return $value }
    if {$value == round($value) && abs($value) < 1e6} { return [expr {round($value)}] }
    return [format %.4g $value]
}

# VERDICTS

proc verdicts {bench result} {
    global checks
    set misses {}
    set judged 0
    foreach row [dict get $result rows] {
        lassign $row name verdict value unit limit
        incr judged
        if {$verdict ne "met"} {
            set words "row $name missed at [number $value] $unit ($limit)"
            if {$name in $::stretch} { append words ", a stretch row" }
            lappend misses $words
        }
    }
    foreach check $checks {
        lassign $check check_bench figure relation bar words
        if {$check_bench ne $bench} { continue }
        incr judged
        set figures [dict get $result figures]
        if {![dict exists $figures $figure]} {
            lappend misses "$figure not printed"
            continue
        }
        set value [dict get $figures $figure]
        switch $relation {
            min   { set held [expr {$value >= $bar}] }
            max   { set held [expr {$value <= $bar}] }
            below { set held [expr {$value < $bar}] }
        }
        if {!$held} {
            set sense [dict get {min "at least" max "at most" below "below"} $relation]
            lappend misses "$figure [number $value] ($sense $bar)"
        }
    }
    return [list $judged $misses]
}

foreach run $kept {
    lassign $run bench corner
    set folder $out/runs/$bench/$corner
    set status 0
    if {[file exists $folder.status]} { set status [string trim [read_text $folder.status]] }
    set started [expr {min($started, [file mtime $folder.out])}]
    dict set results $bench $corner [parse_run $bench $corner $status [read_text $folder.out]]
    dict set results $bench $corner cells [run_cells $folder $bench]
    puts "kept $bench at $corner: [dict get $results $bench $corner state]"
}

set finished 0
start_runs
if {[llength $queue] > 0 || $running > 0} { vwait finished }
set minutes [expr {([clock seconds] - $started + 30) / 60}]

# LAST VERSION OF EACH CELL

set latest [dict create]
dict for {bench runs} $results {
    dict for {corner result} $runs {
        lassign [dict get $result cells] when cells
        dict for {name text} $cells {
            if {![dict exists $latest $name] || [lindex [dict get $latest $name] 0] <= $when} {
                dict set latest $name [list $when $text]
            }
        }
    }
}
set stale_runs 0
dict for {bench runs} $results {
    dict for {corner result} $runs {
        set older {}
        dict for {name text} [lindex [dict get $result cells] 1] {
            if {[lindex [dict get $latest $name] 1] ne $text} { lappend older $name }
        }
        dict set results $bench $corner older $older
        if {[llength $older] > 0} { incr stale_runs }
    }
}

# RECORD

proc cell {text} { return [string map {| /} $text] }

set cores [exec nproc]
set date [clock format $started -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set lines {}
set failures 0
set all_misses {}

lappend lines "# Crossings of the specification's ranges" ""
lappend lines "Joitap's five locked corners hold slow and cold at both VDDIO ends and fast at both"
lappend lines "temperatures at VDDIO 5.5 V. The ranges also allow fast and hot at low supply, passives"
lappend lines "that move against the transistors, and the skewed processes that set the level"
lappend lines "shifter's flip. We ran each block's shortest bench once at each of these crossings,"
lappend lines "outside CI, before counting the corners as closed." ""

lappend lines "## Crossings" ""
lappend lines "The two slow and cold crossings are the locked corners ss_cold_3v0 and ss_cold_5v5, rerun"
lappend lines "here so that every crossing comes from the same script. The skewed processes take typical"
lappend lines "passives, which the kit offers." ""
lappend lines "| Group | Crossing | Process | VCORE (V) | VDDIO (V) | Temperature (C) | Res and cap |"
lappend lines "|---|---|---|---|---|---|---|"
foreach group $groups {
    lassign $group words members
    foreach crossing $crossings {
        lassign $crossing name process vdd temp res cap vddio
        if {$name ni $members} { continue }
        lappend lines "| $words | $name | $process | $vdd | $vddio | $temp | $res |"
    }
}
lappend lines ""

lappend lines "## How we ran them" ""
lappend lines "- `make crossings` runs `tclsh scripts/crossings.tcl`. The script writes"
lappend lines "  build/crossings/joitap_crossings.toml and build/crossings/core_crossings.toml, each of"
lappend lines "  which includes its configuration under signoff/ and adds the crossings as corners,"
lappend lines "  and checks them with `signoff validate`."
lappend lines "- Each figure below comes from one run,"
lappend lines "  `signoff sim build/crossings/CONFIG_crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/runs/BENCH/CROSSING`."
lappend lines "  Its printed lines are kept in build/crossings/runs/BENCH/CROSSING.out and its ngspice log"
lappend lines "  under that folder."
lappend lines "- The leak bench runs at 125 C at every crossing, as the row pad_leakage asks, so a cold"
lappend lines "  crossing's leakage is that of its hot twin."
set call "tclsh scripts/crossings.tcl"
foreach argument $argv { append call " " [regsub {^(--skip=[^=]+)=.*$} $argument {\1=REASON}] }
lappend lines "- This record comes from `$call`."
if {[llength $kept] > 0} {
    set fresh [expr {[llength $crossings] * ([llength $blocks] - [dict size $skipped]) - [llength $kept]}]
    if {$fresh == 0} {
        lappend lines "  It read back the [llength $kept] runs kept by earlier calls of the same script."
    } else {
        lappend lines "  It read back [llength $kept] runs kept by earlier calls of the same script and ran"
        lappend lines "  $fresh again."
    }
}
lappend lines "- We ran them from $date over $minutes minutes, two at a time with one ngspice thread"
lappend lines "  each, on a machine with $cores cores that other simulations shared."
if {$stale_runs > 0} {
    lappend lines "- Other work changed cells while these runs took place. In $stale_runs runs a"
    lappend lines "  subcircuit differs from the one that the last run of it simulated, and the column"
    lappend lines "  Older cells names it. Those figures stand for the earlier cells, and the runs must be"
    lappend lines "  repeated on the settled cells."
}
lappend lines "- A row's verdict is the one that signoff printed for the run. The level shifter, the"
lappend lines "  driver and the detector have no rows, so we held their figures to the bars listed"
lappend lines "  under each table." ""

foreach block $blocks {
    lassign $block bench source heading shown
    if {[dict exists $skipped $bench]} { continue }
    lappend lines "## $heading ($bench)" ""
    set header "| Crossing |"
    set rule "|---|"
    foreach {figure words} $shown {
        append header " $words |"
        append rule "---|"
    }
    set flagged 0
    dict for {corner result} [dict get $results $bench] {
        if {[llength [dict get $result older]] > 0} { set flagged 1 }
    }
    if {$flagged} {
        append header " Older cells |"
        append rule "---|"
    }
    lappend lines "$header Verdict |" "$rule---|"
    set rows_seen {}
    foreach crossing $crossings {
        set corner [lindex $crossing 0]
        set result [dict get $results $bench $corner]
        set line "| $corner |"
        foreach {figure words} $shown {
            set value "-"
            if {[dict exists $result figures $figure]} {
                set value [number [dict get $result figures $figure]]
            }
            append line " $value |"
        }
        if {$flagged} {
            set older [join [dict get $result older] ", "]
            append line " [expr {$older eq "" ? "-" : $older}] |"
        }
        if {[dict get $result state] eq "failed"} {
            incr failures
            set verdict "failed to run, [cell [dict get $result problem]]"
            lappend all_misses "$bench at $corner failed to run, [dict get $result problem]"
        } else {
            lassign [verdicts $bench $result] judged misses
            foreach row [dict get $result rows] {
                if {[lindex $row 0] ni $rows_seen} { lappend rows_seen [lindex $row 0] }
            }
            if {$judged == 0} {
                set verdict "no row or bar"
            } elseif {[llength $misses] == 0} {
                set verdict "met"
            } else {
                set verdict "missed, [cell [join $misses {, }]]"
                foreach miss $misses { lappend all_misses "$bench at $corner, $miss" }
            }
        }
        lappend lines "$line $verdict |"
    }
    lappend lines ""
    set bars {}
    foreach row $rows_seen {
        if {$row in $stretch} {
            lappend bars "the row $row, a stretch row that is printed and gates nothing"
        } else {
            lappend bars "the row $row"
        }
    }
    foreach check $checks {
        lassign $check check_bench figure relation bar words
        if {$check_bench ne $bench} { continue }
        set sense [dict get {min "at least" max "at most" below "below"} $relation]
        lappend bars "`$figure` $sense $bar ($words)"
    }
    if {[llength $bars] > 0} {
        lappend lines "The verdicts hold these runs to the following rows and bars." ""
        foreach bar $bars { lappend lines "- $bar" }
        lappend lines ""
    }
}

lappend lines "## Misses and failed runs" ""
if {[llength $all_misses] == 0} {
    lappend lines "Every run printed its figures, and every figure met its row or bar." ""
} else {
    foreach miss $all_misses { lappend lines "- $miss" }
    lappend lines ""
}

lappend lines "## Not run" ""
if {[dict size $skipped] == 0} {
    lappend lines "Every bench listed above ran at every crossing." ""
} else {
    dict for {bench reason} $skipped {
        lappend lines "- The $bench bench was left out of this run. $reason"
    }
    lappend lines ""
}

set file [open $record w]
puts -nonewline $file [join $lines "\n"]
close $file
puts "wrote $record"

if {$failures > 0} {
    puts stderr "crossings: $failures runs printed no figure; see $record"
    exit 1
}
