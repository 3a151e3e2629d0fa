set subckt_ports {clk rst_n key[3] key[2] key[1] key[0] state[1] state[0] code[1] code[0]}
set supply_of {VPWR vcore VPB vcore VGND vss VNB vss}

proc fail {message} {
  puts stderr "ctrl_cdl: error: $message"
  exit 1
}

foreach name {PDK_ROOT CTRL_NETLIST CTRL_CDL} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
set cells $::env(PDK_ROOT)/$kit/libs.ref/sky130_fd_sc_hd
set cell_spice $cells/spice/sky130_fd_sc_hd.spice
foreach path [list $::env(CTRL_NETLIST) $cell_spice] {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
}

# READ
read_lef $cells/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $cells/lef/sky130_fd_sc_hd.lef
read_liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $::env(CTRL_NETLIST)
link_design joitap_ctrl
set block [ord::get_db_block]

# SUPPLIES
foreach {pin net} $supply_of {
  set type [expr {$net eq "vcore" ? "-power" : "-ground"}]
  add_global_connection -net $net -inst_pattern .* -pin_pattern ^$pin\$ $type
}
global_connect

# PORT ORDER
# write_cdl lists the ports in the block's terminal order, which the link
# leaves sorted by name. New terminals are made in the subcircuit's order
# under temporary names before the old ones go, because a freed terminal's
# slot is reused and would scramble the order.
set ports [concat $subckt_ports vcore vss]
set old_bterms [$block getBTerms]
foreach bterm $old_bterms {
  if {[$bterm getName] ni $ports} {
    fail "port [$bterm getName] is not in the subcircuit"
  }
}
set new_bterms {}
foreach port $ports {
  set bterm [$block findBTerm $port]
  if {$bterm ne "NULL"} {
    set net [$bterm getNet]
    set direction [$bterm getIoType]
  } else {
    set net [$block findNet $port]
    set direction INOUT
    if {$net eq "NULL"} {
      fail "no port or net $port"
    }
  }
  set new_bterm [odb::dbBTerm_create $net new_$port]
  $new_bterm setIoType $direction
  lappend new_bterms $new_bterm $port
}
foreach bterm $old_bterms {
  odb::dbBTerm_destroy $bterm
}
foreach {bterm port} $new_bterms {
  $bterm rename $port
}
set written [lmap bterm [$block getBTerms] {$bterm getName}]
if {[join $written] ne [join $ports]} {
  fail "port order is [join $written]"
}

# Every pin must be on a net, or write_cdl gives it a dangling node.
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm getNet] eq "NULL"} {
      fail "pin [[$iterm getMTerm] getName] of [$inst getName] is not connected"
    }
  }
}

write_cdl -masters $cell_spice $::env(CTRL_CDL)
