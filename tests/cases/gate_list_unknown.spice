.subckt gate_list_top p q g1 g2 vss
xp p g2 q q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xin p g1 vss gate_list_missing
.ends gate_list_top
