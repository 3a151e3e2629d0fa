set subckt_ports {clk rst_n key3 key2 key1 key0 state1 state0 code1 code0}
set supply_of {VPWR vcore VPB vcore VGND vss VNB vss}

proc fail {message} {
  puts stderr "ctrl_to_spice: error: $message"
  exit 1
}

if {[llength $argv] != 2} {
  puts stderr "usage: tclsh scripts/ctrl_to_spice.tcl NETLIST.v OUTPUT.spice"
  exit 2
}
lassign $argv netlist_path spice_path

if {![info exists ::env(PDK_ROOT)]} {
  fail "PDK_ROOT is not set"
}
set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
set cells_path $::env(PDK_ROOT)/$kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

proc read_text {path} {
  if {[catch {open $path r} channel]} {
    fail "cannot read $path"
  }
  set text [read $channel]
  close $channel
  return $text
}

# CELL PINS
# Continuation lines are folded first so a long .subckt line keeps all its pins.
set cell_text [string map {"\r" ""} [read_text $cells_path]]
regsub -all {\n\+} $cell_text " " cell_text
foreach line [split $cell_text "\n"] {
  if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
    set cell_pins($cell) [regexp -all -inline {\S+} $pins]
  }
}
if {![array size cell_pins]} {
  fail "no .subckt found in $cells_path"
}

# TOKENS
# Each token is {kind text line}; kind is id, number, constant, end or the punctuation itself.
proc tokenize {text} {
  set tokens {}
  set line 1
  set position 0
  set length [string length $text]
  while {$position < $length} {
    set rest [string range $text $position end]
    if {[regexp {^\s+} $rest space]} {
      incr line [regexp -all {\n} $space]
      incr position [string length $space]
    } elseif {[regexp {^//[^\n]*} $rest comment]} {
      incr position [string length $comment]
    } elseif {[string match "/\\**" $rest]} {
      set close [string first "*/" $text [expr {$position + 2}]]
      if {$close < 0} {
        fail "line $line: unterminated comment"
      }
      incr line [regexp -all {\n} [string range $text $position $close]]
      set position [expr {$close + 2}]
    } elseif {[regexp {^\\(\S+)} $rest match name]} {
      lappend tokens [list id $name $line]
      incr position [string length $match]
    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest word]} {
      lappend tokens [list id $word $line]
      incr position [string length $word]
    } elseif {[regexp {^[0-9]*'[sS]?[bodhBODH][0-9a-fA-FxXzZ_?]+} $rest constant]} {
      lappend tokens [list constant $constant $line]
      incr position [string length $constant]
    } elseif {[regexp {^[0-9]+} $rest number]} {
      lappend tokens [list number $number $line]
      incr position [string length $number]
    } elseif {[string first [string index $rest 0] "()\[\],;.:="] >= 0} {
      set mark [string index $rest 0]
      lappend tokens [list $mark $mark $line]
      incr position
    } else {
      regexp {^[^\n]{0,20}} $rest snippet
      fail "line $line: cannot parse near '$snippet'"
    }
  }
  lappend tokens [list end {} $line]
  return $tokens
}

set tokens [tokenize [read_text $netlist_path]]
set cursor 0

proc peek {} {
  global tokens cursor
  return [lindex $tokens $cursor]
}

proc take {} {
  global tokens cursor
  set token [lindex $tokens $cursor]
  incr cursor
  return $token
}

proc expect {kind} {
  lassign [take] found text line
  if {$found ne $kind} {
    fail "line $line: expected '$kind', found '$text'"
  }
  return $text
}

proc expect_word {word} {
  lassign [take] kind text line
  if {$kind ne "id" || $text ne $word} {
    fail "line $line: expected '$word', found '$text'"
  }
}

proc take_range {} {
  if {[lindex [peek] 0] ne "\["} {
    return {}
  }
  take
  set left [expect number]
  expect :
  set right [expect number]
  expect \]
  return [list $left $right]
}

proc range_bits {range} {
  if {$range eq {}} {
    return {{}}
  }
  lassign $range left right
  set step [expr {$left >= $right ? -1 : 1}]
  set bits {}
  for {set bit $left} {$bit != $right + $step} {incr bit $step} {
    lappend bits $bit
  }
  return $bits
}

# NETLIST
expect_word module
set module_name [expect id]
set header_ports {}
expect (
while {[lindex [peek] 0] ne ")"} {
  lappend header_ports [expect id]
  if {[lindex [peek] 0] eq ","} {
    take
  }
}
expect )
expect \;

set net_order {}
set instances {}
while {1} {
  lassign [take] kind text line
  if {$kind eq "id" && $text eq "endmodule"} {
    break
  }
  if {$kind eq "id" && $text in {input output inout wire}} {
    set range [take_range]
    while {1} {
      set name [expect id]
      if {[info exists net_range($name)]} {
        if {$net_range($name) ne $range} {
          fail "line $line: $name declared twice with different ranges"
        }
      } else {
        set net_range($name) $range
        lappend net_order $name
      }
      if {$text ne "wire"} {
        set port_direction($name) $text
      }
      if {[lindex [peek] 0] ne ","} {
        break
      }
      take
    }
    expect \;
    continue
  }
  if {$kind eq "id" && $text eq "assign"} {
    fail "line $line: assign statements are not supported, buffer or tie them in synthesis"
  }
  if {$kind ne "id"} {
    fail "line $line: unexpected '$text'"
  }

  set cell $text
  set instance [expect id]
  if {![info exists cell_pins($cell)]} {
    fail "line $line: cell $cell of instance $instance is not in $cells_path"
  }
  set connections {}
  expect (
  while {[lindex [peek] 0] ne ")"} {
    expect .
    set pin [expect id]
    expect (
    lassign [peek] net_kind net_name net_line
    if {$net_kind ne "id"} {
      fail "line $net_line: pin $pin of $instance is connected to '$net_name', only nets and net bits can be mapped"
    }
    take
    set bit {}
    if {[lindex [peek] 0] eq "\["} {
      take
      set bit [expect number]
      expect \]
    }
    expect )
    if {[dict exists $connections $pin]} {
      fail "line $line: pin $pin of $instance is connected twice"
    }
    dict set connections $pin [list $net_name $bit $net_line]
    if {[lindex [peek] 0] eq ","} {
      take
    }
  }
  expect )
  expect \;
  lappend instances [list $cell $instance $connections $line]
}
if {[lindex [peek] 0] ne "end"} {
  lassign [peek] kind text line
  fail "line $line: unexpected '$text' after endmodule"
}

# NODE NAMES
# SPICE folds case and takes 0 and gnd as ground, so names are compared in
# lower case against those and the supplies.
set used_nodes {0 gnd vcore vss}
set used_instances {}

proc legal_name {name} {
  regsub -all {[^A-Za-z0-9_]} $name _ name
  return $name
}

proc claim {space candidate} {
  upvar #0 $space used
  set name $candidate
  set suffix 0
  while {[string tolower $name] in $used} {
    set name ${candidate}_[incr suffix]
  }
  lappend used [string tolower $name]
  return $name
}

if {$module_name ne "joitap_ctrl"} {
  fail "module is $module_name, expected joitap_ctrl"
}
set port_nodes {}
foreach port $header_ports {
  if {![info exists port_direction($port)]} {
    fail "port $port has no direction"
  }
  foreach bit [range_bits $net_range($port)] {
    set node [legal_name $port$bit]
    if {[string tolower $node] in $used_nodes} {
      fail "port node $node clashes with another port, ground or a supply"
    }
    lappend used_nodes [string tolower $node]
    set node_of($port,$bit) $node
    lappend port_nodes $node
  }
}
if {$port_nodes ne $subckt_ports} {
  fail "ports of $module_name are {$port_nodes}, the subcircuit needs {$subckt_ports}"
}

foreach net $net_order {
  foreach bit [range_bits $net_range($net)] {
    if {![info exists node_of($net,$bit)]} {
      set node_of($net,$bit) [claim used_nodes [legal_name $net$bit]]
    }
  }
}

proc node_for {net bit line} {
  global net_range node_of
  if {![info exists net_range($net)]} {
    fail "line $line: net $net is not declared"
  }
  set range $net_range($net)
  if {$bit eq {}} {
    if {$range ne {} && [lindex $range 0] != [lindex $range 1]} {
      fail "line $line: bus $net is connected whole to a single pin"
    }
    set bit [lindex $range 0]
  } elseif {$range eq {}} {
    fail "line $line: bit select on scalar net $net"
  }
  if {![info exists node_of($net,$bit)]} {
    fail "line $line: bit $bit is outside the range of $net"
  }
  return $node_of($net,$bit)
}

# INSTANCES
set lines {}
foreach entry $instances {
  lassign $entry cell instance connections line
  set nodes {}
  foreach pin $cell_pins($cell) {
    if {[dict exists $connections $pin]} {
      lassign [dict get $connections $pin] net bit net_line
      lappend nodes [node_for $net $bit $net_line]
      dict unset connections $pin
    } elseif {[dict exists $supply_of $pin]} {
      lappend nodes [dict get $supply_of $pin]
    } else {
      fail "line $line: pin $pin of $instance ($cell) is not connected"
    }
  }
  if {[dict size $connections]} {
    fail "line $line: $cell has no pin [join [dict keys $connections] {, }] used by $instance"
  }
  lappend lines "[claim used_instances X[legal_name $instance]] [join $nodes] $cell"
}
if {![llength $lines]} {
  fail "no cell instances in $netlist_path"
}

# OUTPUT
set temporary $spice_path.partial
set channel [open $temporary w]
puts $channel "* Generated by scripts/ctrl_to_spice.tcl from $netlist_path"
puts $channel ""
puts $channel ".subckt $module_name [join $port_nodes] vcore vss"
puts $channel [join $lines "\n"]
puts $channel ".ends $module_name"
close $channel
file rename -force $temporary $spice_path
