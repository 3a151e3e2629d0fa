.subckt joitap_analog k0 k1 vddio vcore vss pad in_a in_b

* LEVEL SHIFTERS
xls0 k0 vlow c0 vcore vddio vss joitap_ls
xls1 k1 vlow c1 vcore vddio vss joitap_ls

* DECODE AND BREAK-BEFORE-MAKE
xbbm c0 c1 vcore vlow vok com gn_a gp_a gp2_a sh_a gn_b gp_b gp2_b sh_b sh_p nw_a nw_b nw_c vddio vss joitap_bbm

* WELLS AND POWER-DOWN HOLD
xwell in_a in_b com nw_a nw_b nw_c vok hold vddio vss joitap_well
xkeep vok hold gn_a gp_a gp2_a sh_a gn_b gp_b gp2_b sh_b sh_p nw_a nw_b nw_c vss vddio joitap_keep

* SIGNAL PATH
xcore in_a in_b pad com mid_a mid_b gn_a gp_a gp2_a sh_a gn_b gp_b gp2_b sh_b sh_p nw_a nw_b nw_c vss joitap_core
xesd pad nw_c vss joitap_esd

* ISOLATED P-WELL JUNCTIONS
* Extraction makes no device of these, so they sit here on the core's ports.
* The kit's pw2dn has a series resistance of 900e-12/area ohm, which leaves a
* 1e11 S branch on mid that swamps every other conductance there in double
* precision. So its area is entered as 1e-6 um^2 and the bottom is carried by
* the perimeter: jsw is half of js per unit, so leakage is kept and
* capacitance overstated. The drawn p-well inside each deep n-well ring is
* 14.76 um x 10.47 um (154.5 um^2, 50.5 um round): perimeter 2*154.5 + 50.5 um.
xpwa mid_a nw_a sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=359.5 $ throw a's p-well, entered as above
xpwb mid_b nw_b sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=359.5 $ as xpwa

* VERTICAL NPN
* Each nfet's n+ drain, the isolated p-well and the deep n-well form a
* vertical npn that no MOSFET model holds. The kit's 1 um x 1 um npn is the
* same stack; six units match each drawn drain's 6.09 um^2 (three strips of
* 7 um x 0.29 um), at COM for TG2 and at the input for TG1. The n+ at mid is
* tied to the p-well and forms none.
xqca1 nw_a mid_a com vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqca2 nw_a mid_a com vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqca3 nw_a mid_a com vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqca4 nw_a mid_a com vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqca5 nw_a mid_a com vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqca6 nw_a mid_a com vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqia1 nw_a mid_a in_a vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqia2 nw_a mid_a in_a vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqia3 nw_a mid_a in_a vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqia4 nw_a mid_a in_a vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqia5 nw_a mid_a in_a vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqia6 nw_a mid_a in_a vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqcb1 nw_b mid_b com vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqcb2 nw_b mid_b com vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqcb3 nw_b mid_b com vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqcb4 nw_b mid_b com vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqcb5 nw_b mid_b com vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqcb6 nw_b mid_b com vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqib1 nw_b mid_b in_b vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqib2 nw_b mid_b in_b vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqib3 nw_b mid_b in_b vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqib4 nw_b mid_b in_b vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqib5 nw_b mid_b in_b vss sky130_fd_pr__npn_05v5_W1p00L1p00
xqib6 nw_b mid_b in_b vss sky130_fd_pr__npn_05v5_W1p00L1p00

.ends joitap_analog

.subckt joitap vddio vcore vss pad in_a in_b clk rst_n key3 key2 key1 key0 state1 state0

* TEST-MODE CONTROLLER
xctrl clk rst_n key3 key2 key1 key0 state1 state0 code1 code0 vcore vss joitap_ctrl

* ANALOG PART
xana code0 code1 vddio vcore vss pad in_a in_b joitap_analog

.ends joitap
