set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh scripts/model_records.tcl RUN OUT (RUN holds spec/model/CORNER/command.log)"
}

if {[llength $argv] != 2} usage
lassign $argv run out
set logs [lsort [glob -nocomplain -directory [file join $run spec model] */command.log]]
if {[llength $logs] == 0} { fail "no model bench log under [file join $run spec model]" }
file mkdir $out

set names {vddio_v temp_c kn_ms_per_v vtn_v theta_n_per_v kp_ms_per_v vtp_v theta_p_per_v
    gamma_p_sqrt_v rs_ohm rmid_ohm cin_ff ccom_ff cds_ff pad_leak_na}

# MODEL
set osdi [file join [file normalize $out] joitap_core.osdi]
if {[catch {exec openvaf [file join $root models joitap_core.va] -o $osdi 2>@1} message] || ![file exists $osdi]} {
    fail "openvaf: $message"
}

proc simulate {path deck} {
    set channel [open $path.sp w]
    puts $channel $deck
    close $channel
    if {[catch {exec ngspice -b $path.sp > $path.log 2>@1} message]} { fail "ngspice on $path.sp: $message" }
    if {[catch {figures_read $path.log} figures]} { fail $figures }
    return $figures
}

proc read_columns {path count} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path r]
    set rows {}
    foreach line [split [string trim [read $channel]] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} { fail "$path: '$line' has [llength $fields] fields, expected $count" }
        foreach field $fields {
            if {![string is double -strict $field]} { fail "$path: '$field' is not a number" }
        }
        lappend rows $fields
    }
    close $channel
    return $rows
}

set summary {}
foreach log $logs {
    set corner [file tail [file dirname $log]]
    if {[catch {parameters_read $log $names} parameters]} { fail $parameters }
    dict with parameters {}
    set folder [file join [file normalize $out] $corner]
    file mkdir $folder
    set top [expr {$vddio_v - 0.2}]
    set middle [expr {$vddio_v / 2}]

    set cards "kn=[expr {$kn_ms_per_v * 1e-3}] vtn=$vtn_v theta_n=$theta_n_per_v"
    append cards " kp=[expr {$kp_ms_per_v * 1e-3}] vtp=$vtp_v theta_p=$theta_p_per_v gamma_p=$gamma_p_sqrt_v"
    append cards " rmid=$rmid_ohm cin=[expr {$cin_ff * 1e-15}] ccom=[expr {$ccom_ff * 1e-15}] cds=[expr {$cds_ff * 1e-15}]"
    set models ".model throw_closed joitap_throw closed=1 $cards\n.model throw_open joitap_throw closed=0 $cards\n"
    append models ".model pad_path joitap_pad rs=$rs_ohm gleak=[expr {$pad_leak_na * 1e-9 / $vddio_v}]\n"

    # ON-RESISTANCE AGAINST SIGNAL
    set deck "Joitap core model, on-resistance against signal\n.temp $temp_c\n$models"
    append deck "vvddio vddio 0 $vddio_v
vin_a in_a 0 $middle
vin_b in_b 0 $middle
nthrow_a in_a com vddio 0 throw_closed
nthrow_b in_b com vddio 0 throw_open
npad com pad 0 pad_path
ipad pad 0 0

.control
pre_osdi $osdi
set num_threads=1
alter ipad dc = -10u
dc vin_a 0.2 $top 1m
set low = \$curplot
alter ipad dc = 10u
dc vin_a 0.2 $top 1m
let ron = ((v(in_a) - v(pad)) - ({\$low}.v(in_a) - {\$low}.v(pad))) / 20u
let count = length(ron)
echo \"figure points = \$&count\"
wrdata $folder/ron.txt ron
.endc
.end
"
    set figures [simulate [file join $folder ron] $deck]
    set expected [expr {round(($top - 0.2) / 1e-3) + 1}]
    if {[figure $figures points] != $expected} { fail "$corner: ron sweep holds [figure $figures points] points of $expected" }

    # INSERTION LOSS AND ISOLATION
    # 1 kohm sources and 10 pF || 10 Mohm at the pad, both inputs at mid-scale.
    # Isolation drives the open throw A with throw B closed and its source at
    # AC ground.
    set points ""
    foreach {record throw_a throw_b sign} {insertion throw_closed throw_open "" isolation throw_open throw_closed -} {
        set deck "Joitap core model, $record against frequency\n.temp $temp_c\n$models"
        append deck "vvddio vddio 0 $vddio_v
vsrc_a src_a 0 dc $middle ac 1
rsrc_a src_a in_a 1k
vsrc_b src_b 0 dc $middle ac 0
rsrc_b src_b in_b 1k
nthrow_a in_a com vddio 0 $throw_a
nthrow_b in_b com vddio 0 $throw_b
npad com pad 0 pad_path
cpad pad 0 10p
rpad pad 0 10meg

.control
pre_osdi $osdi
set num_threads=1
ac dec 50 1k 100meg
let loss = ${sign}db(v(pad))
let count = length(loss)
echo \"figure points = \$&count\"
wrdata $folder/$record.txt loss
.endc
.end
"
        set figures [simulate [file join $folder $record] $deck]
        if {$points eq ""} { set points [figure $figures points] }
        if {[figure $figures points] != $points} { fail "$corner: the $record sweep holds [figure $figures points] points of $points" }
    }

    # SUMMARY
    set ron_rows [read_columns [file join $folder ron.txt] 2]
    set insertion_rows [read_columns [file join $folder insertion.txt] 2]
    set isolation_rows [read_columns [file join $folder isolation.txt] 2]
    if {[llength $ron_rows] != $expected || [llength $insertion_rows] != $points || [llength $isolation_rows] != $points} {
        fail "$corner: a record file is short"
    }

    set values [lmap row $ron_rows {lindex $row 1}]
    set worst [worst_of $values]
    set least [tcl::mathfunc::min {*}$values]
    set worst_at [lindex $ron_rows [lsearch -exact $values $worst] 0]

    set channel [open [file join $folder frequency.txt] w]
    puts $channel "frequency_hz insertion_db isolation_db"
    set reference [lindex $insertion_rows 0 1]
    set corner_frequency ""
    set isolation_10mhz ""
    foreach row $insertion_rows other $isolation_rows {
        lassign $row frequency insertion
        lassign $other frequency_check isolation
        if {abs($frequency - $frequency_check) > 1e-6 * $frequency} { fail "$corner: frequency grids differ" }
        puts $channel "$frequency $insertion $isolation"
        if {$corner_frequency eq "" && $insertion < $reference - 3.0} {
            set previous [lindex $insertion_rows [expr {[lsearch -exact $insertion_rows $row] - 1}]]
            lassign $previous frequency_low insertion_low
            set fraction [expr {($reference - 3.0 - $insertion_low) / ($insertion - $insertion_low)}]
            set corner_frequency [expr {exp(log($frequency_low) + $fraction * (log($frequency) - log($frequency_low)))}]
        }
        if {$isolation_10mhz eq "" && $frequency >= 10e6 * (1 - 1e-9)} { set isolation_10mhz $isolation }
    }
    close $channel
    file delete [file join $folder insertion.txt] [file join $folder isolation.txt]
    if {$isolation_10mhz eq ""} { fail "$corner: the sweep does not reach 10 MHz" }
    set bandwidth [expr {$corner_frequency eq "" ? "above 100" : [format %.2f [expr {$corner_frequency / 1e6}]]}]

    set line [format "| %s | %.1f | %.1f | %.3f | %.1f | %.1f | %s |" $corner $least $worst $worst_at \
        [expr {$worst - $least}] $isolation_10mhz $bandwidth]
    lappend summary $line
    puts [format "%s: ron %.1f to %.1f ohm, worst at %.3f V, isolation at 10 MHz %.1f dB, -3 dB at %s MHz" \
        $corner $least $worst $worst_at $isolation_10mhz $bandwidth]
}

set channel [open [file join $out summary.md] w]
puts $channel "Model records from the model bench run in [file normalize $run]\n"
puts $channel "| corner | ron least (ohm) | ron worst (ohm) | worst at (V) | flatness (ohm) | isolation at 10 MHz (dB) | -3 dB (MHz) |"
puts $channel "|---|---|---|---|---|---|---|"
puts $channel [join $summary "\n"]
close $channel
puts "records of [llength $logs] corners from [file normalize $run] in [file normalize $out]"
