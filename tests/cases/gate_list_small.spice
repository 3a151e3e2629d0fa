.subckt gate_list_inner a g vss
xn a g mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 $ source on the inner net
r1 a mid 1k
.ends gate_list_inner

.subckt gate_list_top p q g1 g2 vss
xp p g2 q q
+ sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xin p g1 vss gate_list_inner

* SKIPPED DEVICES
xres q vss vss sky130_fd_pr__res_high_po w=1 l=1
cload q vss 1p
.ends gate_list_top
