proc fail {message} {
  puts stderr "flow_timing: error: $message"
  exit 1
}

foreach name {RESULTS_DIR FLOW_CORNER FLOW_TIMING_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
set corner $::env(FLOW_CORNER)
set liberty_key [string toupper $corner]_LIB_FILES
if {![info exists ::env($liberty_key)] || $::env($liberty_key) eq ""} {
  fail "corner $corner has no $liberty_key"
}

# LOAD
foreach file {6_final.odb 6_final.sdc 6_final.spef} {
  if {![file readable $::env(RESULTS_DIR)/$file]} {
    fail "no $::env(RESULTS_DIR)/$file"
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
foreach liberty $::env($liberty_key) {
  read_liberty $liberty
}
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# SLACK
# worst_slack gives a huge number when nothing is constrained, which must not
# pass as a wide margin.
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    fail "no constrained path at corner $corner (worst slack $slack)"
  }
}

# ANTENNA
set antenna [check_antennas]
if {![string is integer -strict $antenna]} {
  fail "check_antennas returned '$antenna'"
}

set channel [open $::env(FLOW_TIMING_OUT) w]
puts $channel "corner = $corner"
puts $channel [format "setup_slack_ns = %.4f" $setup]
puts $channel [format "hold_slack_ns = %.4f" $hold]
puts $channel "antenna_violations = $antenna"
close $channel
