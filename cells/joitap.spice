.subckt joitap vddio vcore vss pad in_a in_b clk rst_n key3 key2 key1 key0 state1 state0

* TEST-MODE CONTROLLER
xctrl clk rst_n key3 key2 key1 key0 state1 state0 code1 code0 vcore vss joitap_ctrl

* LEVEL SHIFTERS
xls0 code0 vlow c0 vcore vddio vss joitap_ls
xls1 code1 vlow c1 vcore vddio vss joitap_ls

* DECODE AND BREAK-BEFORE-MAKE
xbbm c0 c1 vcore vlow gn_a gp_a sh_a gn_b gp_b sh_b sh_p vddio vss joitap_bbm

* SIGNAL PATH
xcore in_a in_b pad gn_a gp_a sh_a gn_b gp_b sh_b sh_p vddio vss joitap_core
xesd pad vddio vss joitap_esd

.ends joitap
