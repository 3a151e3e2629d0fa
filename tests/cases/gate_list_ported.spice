* Own test input for tests/gate_list.test.tcl: a cell that stands extracted,
* whose only device sits on its ports.
.subckt gate_list_cell a g vss
xn a g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends gate_list_cell

.subckt gate_list_top p q g1 g2 vss
xp p g2 q q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xin p g1 vss gate_list_cell
.ends gate_list_top
