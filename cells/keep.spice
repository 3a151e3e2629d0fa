* Junction areas and perimeters follow the kit's generators: per finger of
* width f = w/nf, each diffusion strip is f*0.29 um^2 and 2*(f+0.29) um round.

* Hold of one pfet gate line at its well while vok is low. Long, so that in
* continuity, with gp2 lifted above nw_c and vok at VDDIO, it takes little
* from the gp2 drive.
.subckt joitap_keep_up line nw vok
xp line vok nw nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a leakage hold: the drivers agree with it while vok is low
.ends joitap_keep_up

* Hold of one nfet gate line at VSS while hold is high.
.subckt joitap_keep_down line hold vss
xn line hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a leakage hold, as joitap_keep_up
.ends joitap_keep_down

.subckt joitap_keep vok hold gn_a gp_a gp2_a sh_a gn_b gp_b gp2_b sh_b sh_p nw_a nw_b nw_c vss vddio

* SUPPLY FROM THE HIGHEST WELL
* Each diode-connected nfet conducts only from its well to top, so no well
* feeds another; top sits a threshold below the highest well.
xda nw_a nw_a top vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charges top and the hold gates only
xdb nw_b nw_b top vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xda
xdc nw_c nw_c top vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xda
* top carries only junctions and gate loads; when vok falls and a well
* jumps by volts, a bench with 20 us steps left it at 6.8 V, above every
* well that feeds it, and with 2 us steps at 6.5 V (pdown bench,
* ss_cold_5v5, VDDIO ramps of 10 ms). With 0.1 pF of its own it read no
* higher than its wells in the clean-clone run.
xctop top vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pF, against the junctions and gate loads of the node (not extracted)

* HOLD SIGNAL
* hold is top while vok is low and VSS while it is high. Its pull-up is a
* latch in the top domain, because top follows the highest well and stands
* above VDDIO whenever an input does: a pull-up with its gate on vok drew
* 0.34 uA from a 5.5 V input at 125 C with VDDIO at 3.0 V. vokt is vok
* carried into the top domain. xhs passes a low vok into it while VDDIO is
* up, and a high vok leaves xhs off once vokt stands at top, so nothing
* flows in either state.
xhn hold vok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ beats xhp fourfold as vok rises
xhp hold vokt top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, see xhn
xhq vokt hold top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than xhp, so hold wins as top first rises
xhr vokt hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds vokt low with VDDIO absent
xhs vokt vddio vok vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ beats xhq as vok falls
* With every node at 0 V and a pin rising with VDDIO absent, both sides of
* the latch start together; hold is coupled to top and vokt to VSS, so the
* latch comes up holding.
xchold hold top sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 30 fF, several times the node's gate load
xcvokt vokt vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as xchold

* With VDDIO at 0 V nothing drives vok, and leakage from the wells lifted it
* to 0.5 V with the pad at 5.1 V (pdown bench, ss_cold_5v5), half-way to the
* threshold of P1's gate driver, whose turning on would tie a well to VDDIO.
* hold pulls vok down while it is low; vok's own driver overrides it easily.
xvk vok hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long: by W/L about 20 times weaker than vok's driver

* PFET GATE LINES AT THEIR WELLS
xkpa gp_a nw_a vok joitap_keep_up
xkpb gp_b nw_b vok joitap_keep_up
xkp2a gp2_a nw_c vok joitap_keep_up
xkp2b gp2_b nw_c vok joitap_keep_up

* NFET GATE LINES AT VSS
xkna gn_a hold vss joitap_keep_down
xknb gn_b hold vss joitap_keep_down
xksa sh_a hold vss joitap_keep_down
xksb sh_b hold vss joitap_keep_down
xksp sh_p hold vss joitap_keep_down

.ends joitap_keep
