proc fail {message} {
  puts stderr "flow_figures: error: $message"
  exit 1
}

proc read_text {path} {
  if {[catch {open $path r} channel]} {
    fail "cannot read $path"
  }
  set text [read $channel]
  close $channel
  return $text
}

if {[llength $argv] < 4 || [lindex $argv 0] ne "--corners"} {
  puts stderr "usage: tclsh scripts/flow_figures.tcl --corners LIST ROUTE_DRC_REPORT TIMING_FILE..."
  exit 2
}
set timing_paths [lassign $argv -> expected_corners drc_path]
if {![llength $expected_corners]} {
  fail "no corner listed"
}

# ROUTER DRC
# An empty report is a clean route. Every other line must belong to a listed
# violation, so a report in a format this script does not know fails.
set drc_count 0
set line_number 0
foreach line [split [read_text $drc_path] "\n"] {
  incr line_number
  if {[regexp {^violation type: \S} $line]} {
    incr drc_count
  } elseif {[regexp {^\s+\S} $line]} {
    if {$drc_count == 0} {
      fail "$drc_path line $line_number: detail before any violation"
    }
  } elseif {[string trim $line] ne ""} {
    fail "$drc_path line $line_number: cannot parse '$line'"
  }
}

# CORNER TIMING
set keys {corner setup_slack_ns hold_slack_ns antenna_violations}
set corners {}
set setup {}
set hold {}
set antenna 0
foreach path $timing_paths {
  array unset value
  set line_number 0
  foreach line [split [read_text $path] "\n"] {
    incr line_number
    if {[string trim $line] eq ""} {
      continue
    }
    if {![regexp {^(\w+) = (\S+)$} $line -> key text]} {
      fail "$path line $line_number: cannot parse '$line'"
    }
    if {$key ni $keys} {
      fail "$path line $line_number: unknown figure $key"
    }
    if {[info exists value($key)]} {
      fail "$path line $line_number: $key given twice"
    }
    set value($key) $text
  }
  foreach key $keys {
    if {![info exists value($key)]} {
      fail "$path: no $key"
    }
  }
  if {$value(corner) in $corners} {
    fail "$path: corner $value(corner) timed twice"
  }
  lappend corners $value(corner)
  foreach key {setup_slack_ns hold_slack_ns} {
    if {![string is double -strict $value($key)]} {
      fail "$path: $key is '$value($key)', not a number"
    }
  }
  if {![string is integer -strict $value(antenna_violations)] || $value(antenna_violations) < 0} {
    fail "$path: antenna_violations is '$value(antenna_violations)', not a count"
  }

  if {$setup eq "" || $value(setup_slack_ns) < $setup} {
    set setup $value(setup_slack_ns)
  }
  if {$hold eq "" || $value(hold_slack_ns) < $hold} {
    set hold $value(hold_slack_ns)
  }
  set antenna [expr {max($antenna, $value(antenna_violations))}]
}

foreach corner $expected_corners {
  if {$corner ni $corners} {
    fail "corner $corner was not timed"
  }
}
foreach corner $corners {
  if {$corner ni $expected_corners} {
    fail "corner $corner is not one of $expected_corners"
  }
}

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "drc_violations = $drc_count"
puts "antenna_violations = $antenna"
puts "violations = [expr {$drc_count + $antenna}]"
