set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

rename figure figure_lookup
proc figure {figures name} {
    if {[catch {figure_lookup $figures $name} value]} { fail $value }
    return $value
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

# CORNER
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set work [setting SIGNOFF_DIR]
set corner [setting SIGNOFF_CORNER]
set vddio [setting SIGNOFF_VDDIO]
set temp [setting SIGNOFF_TEMP]
foreach path [list $header $netlist] {
    if {![file readable $path]} { fail "cannot read $path" }
}
if {![string is double -strict $vddio] || $vddio < 1.0} { fail "SIGNOFF_VDDIO is '$vddio'" }
if {![string is double -strict $temp]} { fail "SIGNOFF_TEMP is '$temp'" }

set levels [list 0.2 [expr {$vddio / 4}] [expr {3 * $vddio / 4}] [expr {$vddio - 0.2}]]
set middle [expr {$vddio / 2}]
lassign $levels low quarter three_quarter top

# JUNCTIONS
# The p-well junctions and vertical npns live beside the core in the analog
# top, so the decks take their lines from there to see the same leakage and
# capacitance at COM and mid as the whole mux.
proc junction_lines {} {
    global root
    set channel [open [file join $root cells joitap.spice] r]
    set lines {}
    set inside 0
    foreach line [split [read $channel] "\n"] {
        if {[string match ".subckt joitap_analog *" $line]} { set inside 1 }
        if {[string match ".ends joitap_analog*" $line]} { set inside 0 }
        if {$inside && [regexp {^x(pw|q)\S+\s} $line]} { lappend lines $line }
    }
    close $channel
    if {[llength $lines] != 26} { fail "found [llength $lines] junction devices in cells/joitap.spice, expected 26" }
    return [join $lines "\n"]
}

# NGSPICE
proc simulate {name deck} {
    global work
    set path [file join $work $name.sp]
    set log [file join $work $name.log]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        fail "ngspice on $name.sp: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    # A failed operating point falls back to a transient one without an error.
    foreach pattern {{singular matrix} {Timestep too small} {iteration limit reached} {simulation(s) aborted}
            {doAnalyses: } {Transient op started}} {
        if {[string first $pattern $text] >= 0} { fail "$name.sp: '$pattern' in $log" }
    }
    if {[catch {figures_read $log} figures]} { fail $figures }
    return $figures
}

proc deck_start {title} {
    global header netlist
    return "$title\n.include $header\n.include $netlist\n.subckt model_junctions in_a in_b com mid_a mid_b nw_a nw_b vss\n[junction_lines]\n.ends model_junctions\n\nvvddio vddio 0 {vddio}\nvvcore vcore 0 {vdd}\nrvcore vcore 0 1meg\n"
}

# Gate levels of one throw: closed, NMOS only, PMOS only or open, with the
# gate voltages given.
proc gates {throw gn gp sh} {
    return "alter vgn_$throw dc = $gn\nalter vgp_$throw dc = $gp\nalter vgp2_$throw dc = $gp\nalter vsh_$throw dc = $sh\n"
}

# TRANSISTORS: ON-RESISTANCE
set deck [deck_start "Joitap core model extraction, on-resistance of the drawn core"]
append deck {
vgn_a gn_a 0 0
vgp_a gp_a 0 0
vgp2_a gp2_a 0 0
vsh_a sh_a 0 0
vgn_b gn_b 0 0
vgp_b gp_b 0 0
vgp2_b gp2_b 0 0
vsh_b sh_b 0 0
vsh_p sh_p 0 0
xcore in_a in_b pad com mid_a mid_b gn_a gp_a gp2_a sh_a gn_b gp_b gp2_b sh_b sh_p vddio vddio vddio 0 joitap_core
xjunctions in_a in_b com mid_a mid_b vddio vddio 0 model_junctions
vin_a in_a 0 1
vin_b in_b 0 1
ipad pad 0 0
imid_a mid_a 0 0

.control
set num_threads=1
op
echo "figure vddio = $&v(vddio)"
}

foreach {throw other} {a b b a} {
    append deck "\n* THROW [string toupper $throw] CLOSED\n"
    append deck [gates $other 0 $vddio $vddio] "alter vin_$other dc = $middle\n"
    append deck [gates $throw $vddio 0 0]
    set index 0
    foreach level [linsert $levels 2 $middle] {
        incr index
        append deck "alter vin_$throw dc = $level\n"
        append deck [chord closed_${throw}_$index pad [list path in_$throw pad throw in_$throw com series com pad]]
    }
    append deck "alter vin_$throw dc = $middle\n"
}

# The near-threshold points take 0.1 uA. At 10 uA their chord would swing the
# channel far from the small-signal point.
append deck "\n* NMOS ALONE\n"
append deck [gates b 0 $vddio $vddio]
set index 0
foreach level [lrange $levels 0 2] {
    incr index
    set gate [expr {$low + $vddio - $level}]
    append deck "alter vin_a dc = $low\n" [gates a $gate $vddio 0]
    append deck [chord nmos_$index pad [list throw in_a com] [expr {$index == 3 ? 1e-7 : 1e-5}]]
}

append deck "\n* PMOS ALONE\n"
set index 0
foreach level [lrange $levels 1 3] {
    incr index
    set gate [expr {$top - $level}]
    append deck "alter vin_a dc = $top\n" [gates a 0 $gate 0]
    append deck [chord pmos_$index pad [list throw in_a com] [expr {$index == 1 ? 1e-7 : 1e-5}]]
}
append deck "alter vin_a dc = $three_quarter\n" [gates a 0 0 0]
append deck [chord pmos_body pad [list throw in_a com]]

append deck "\n* MID SHUNT\n"
append deck [gates a 0 $vddio $vddio] "alter vin_a dc = $middle\n"
append deck [chord shunt mid_a [list mid 0 mid_a]]
append deck ".endc\n.end\n"

set resistance [simulate core_ron $deck]
if {abs([figure $resistance vddio] - $vddio) > 1e-3} {
    fail "the header sets VDDIO to [figure $resistance vddio] V against SIGNOFF_VDDIO $vddio V"
}

# TRANSISTORS: OFF CAPACITANCE AND LEAKAGE
# Every node the model has is held by a source through a tie resistor, so that
# a node can be freed for the leakage sweep by raising its tie.
set frequency 1e6
set deck [deck_start "Joitap core model extraction, off capacitance and leakage of the drawn core"]
append deck "
vgn_a gn_a 0 0
vgp_a gp_a 0 $vddio
vgp2_a gp2_a 0 $vddio
vsh_a sh_a 0 $vddio
vgn_b gn_b 0 0
vgp_b gp_b 0 $vddio
vgp2_b gp2_b 0 $vddio
vsh_b sh_b 0 $vddio
vsh_p sh_p 0 0
xcore in_a in_b pad com mid_a mid_b gn_a gp_a gp2_a sh_a gn_b gp_b gp2_b sh_b sh_p vddio vddio vddio 0 joitap_core
xjunctions in_a in_b com mid_a mid_b vddio vddio 0 model_junctions
vin_a in_a 0 dc $middle ac 0
vin_b in_b 0 dc $middle ac 0
vcom com_force 0 dc $middle ac 0
rcom com_force com 1m
vpad pad_force 0 dc $middle
rpad pad_force pad 1g
vmid_a mid_a_force 0 dc 0
rmid_a mid_a_force mid_a 1m
vmid_b mid_b_force 0 dc 0
rmid_b mid_b_force mid_b 1m

.control
set num_threads=1

* INPUT OF AN OPEN THROW
alter vin_a acmag = 1
ac lin 1 $frequency $frequency
let input = -imag(i(vin_a))/[expr {2 * 3.141592653589793 * $frequency}]
let coupling = imag(i(vmid_a))/[expr {2 * 3.141592653589793 * $frequency}]
echo \"figure cin = \$&input\"
echo \"figure cds = \$&coupling\"
alter vin_a acmag = 0

* COM WITH BOTH THROWS OPEN
alter vcom acmag = 1
ac lin 1 $frequency $frequency
let common = -imag(i(vcom))/[expr {2 * 3.141592653589793 * $frequency}]
echo \"figure ccom_both = \$&common\"
alter vcom acmag = 0

* PAD LEAKAGE IN CONTINUITY
[gates a 0 $vddio 0][gates b 0 $vddio 0]alter rcom = 1t
alter rmid_a = 1t
alter rmid_b = 1t
alter rpad = 1m
"
set index 0
foreach level $levels {
    incr index
    append deck "alter vin_a dc = $level\nalter vin_b dc = $level\n"
    append deck "dc vpad 0 $vddio [expr {$vddio / 20}]\n"
    append deck "let result = vecmax(abs(i(vpad)))\necho \"figure leak_$index = \$&result\"\n"
    append deck "let result = length(i(vpad))\necho \"figure leak_points_$index = \$&result\"\n"
}
append deck ".endc\n.end\n"
set off [simulate core_off $deck]
foreach index {1 2 3 4} {
    if {[figure $off leak_points_$index] != 21} { fail "leakage sweep $index holds [figure $off leak_points_$index] points of 21" }
}

# FIT
# The fixed shape constants are the model's own defaults.
set source [file join $root models joitap_core.va]
if {[catch {model_default $source slope} slope] || [catch {model_default $source phi} phi]} {
    fail "models/joitap_core.va: $slope $phi"
}
set scale [expr {$slope * [thermal_voltage $temp]}]

# Both gates of a throw carry the same drive, so one gate is half the throw.
set nmos_points {}
foreach index {1 2 3} level [lrange $levels 0 2] {
    lappend nmos_points [list [expr {$vddio - $level}] [expr {[figure $resistance nmos_${index}_throw] / 2}]]
}
set pmos_points {}
foreach index {1 2 3} level [lrange $levels 1 3] {
    lappend pmos_points [list $level [expr {$vddio - $top}] [expr {[figure $resistance pmos_${index}_throw] / 2}]]
}
lappend pmos_points [list $three_quarter $quarter [expr {[figure $resistance pmos_body_throw] / 2}]]

if {[catch {fit_gate $nmos_points $scale} nmos]} { fail "NMOS fit: $nmos" }
if {[catch {fit_pmos $pmos_points $phi $scale} pmos]} { fail "PMOS fit: $pmos" }
lassign $nmos kn theta_n vtn
lassign $pmos kp theta_p vtp gamma_p

set series {}
foreach index {1 2 4 5} { lappend series [figure $resistance closed_a_${index}_series] }
set rs [expr {[tcl::mathop::+ {*}$series] / 4.0}]
set leak [worst_of [lmap index {1 2 3 4} {figure $off leak_$index}]]

set parameters [dict create \
    kn $kn vtn $vtn theta_n $theta_n kp $kp vtp $vtp theta_p $theta_p gamma_p $gamma_p \
    cin [figure $off cin] ccom [expr {[figure $off ccom_both] / 2}] cds [figure $off cds] \
    rmid [figure $resistance shunt_mid]]
foreach name {cin ccom cds rmid} {
    if {[dict get $parameters $name] <= 0} { fail "$name reads [dict get $parameters $name]" }
}
if {$rs <= 0 || $leak < 0} { fail "R_series $rs ohm, leakage $leak A" }

# MODEL
set osdi [file join $work joitap_core.osdi]
if {[catch {exec openvaf $source -o $osdi 2>@1} message] || ![file exists $osdi]} {
    fail "openvaf: $message"
}

set cards {}
foreach {name value} $parameters { append cards " $name=$value" }
set deck "Joitap core model, on-resistance of the Verilog-A model\n"
append deck ".param vddio=$vddio\n.temp $temp\n"
append deck ".model throw_closed joitap_throw closed=1$cards\n"
append deck ".model throw_open joitap_throw closed=0$cards\n"
append deck ".model pad_path joitap_pad rs=$rs gleak=[expr {$leak / $vddio}]\n"
append deck {
vvddio vddio 0 {vddio}
nthrow_a in_a com vddio 0 throw_closed
nthrow_b in_b com vddio 0 throw_open
npad com pad 0 pad_path
}
append deck "vin_a in_a 0 $middle\nvin_b in_b 0 $middle\nipad pad 0 0\n\n.control\npre_osdi $osdi\nset num_threads=1\n"
set index 0
foreach level [linsert $levels 2 $middle] {
    incr index
    append deck "alter vin_a dc = $level\n" [chord model_$index pad [list path in_a pad]]
}
append deck ".endc\n.end\n"
set model [simulate model_ron $deck]

# FIGURES
set fit_errors {}
foreach index {1 2 4 5} {
    lappend fit_errors [worst_error_pct [figure $model model_${index}_path] \
        [list [figure $resistance closed_a_${index}_path] [figure $resistance closed_b_${index}_path]]]
}
set middle_a [figure $resistance closed_a_3_path]
set middle_b [figure $resistance closed_b_3_path]
set middle_model [figure $model model_3_path]

puts "ron_error_pct = [format %.3f [worst_error_pct $middle_model [list $middle_a $middle_b]]]"
puts "ron_fit_error_pct = [format %.3f [worst_of $fit_errors]]"
puts "ron_mid_model_ohm = [format %.2f $middle_model]"
puts "ron_mid_a_ohm = [format %.2f $middle_a]"
puts "ron_mid_b_ohm = [format %.2f $middle_b]"
puts "ron_max_model_ohm = [format %.2f [worst_of [lmap index {1 2 3 4 5} {figure $model model_${index}_path}]]]"
puts "vddio_v = $vddio"
puts "temp_c = $temp"
puts "kn_ms_per_v = [format %.4g [expr {$kn * 1e3}]]"
puts "vtn_v = [format %.4f $vtn]"
puts "theta_n_per_v = [format %.4f $theta_n]"
puts "kp_ms_per_v = [format %.4g [expr {$kp * 1e3}]]"
puts "vtp_v = [format %.4f $vtp]"
puts "theta_p_per_v = [format %.4f $theta_p]"
puts "gamma_p_sqrt_v = [format %.4f $gamma_p]"
puts "rs_ohm = [format %.2f $rs]"
puts "rmid_ohm = [format %.2f [dict get $parameters rmid]]"
puts "cin_ff = [format %.2f [expr {[dict get $parameters cin] * 1e15}]]"
puts "ccom_ff = [format %.2f [expr {[dict get $parameters ccom] * 1e15}]]"
puts "cds_ff = [format %.2f [expr {[dict get $parameters cds] * 1e15}]]"
puts "pad_leak_na = [format %.4g [expr {$leak * 1e9}]]"
