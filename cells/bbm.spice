.include vdet.spice

* GATES
* Junction areas and perimeters follow the kit's generators: per finger of
* width f = w/nf, each diffusion strip is f*0.29 um^2 and 2*(f+0.29) um round.

.subckt joitap_bbm_inv a y vddio vss wn=0.42 wp=1 lp=0.5
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width from the instance
xp y a vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ width and length from the instance
.ends joitap_bbm_inv

* Skewed inverters that sense a switch gate line. The low-trip one reports
* an nfet gate off only below about 1 V, the high-trip one a pfet gate off
* only within about 1.2 V of VDDIO.
.subckt joitap_bbm_sense_low a y vddio vss
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10x the pfet's W/L puts the trip near the nfet threshold
xp y a vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, see above
.ends joitap_bbm_sense_low

.subckt joitap_bbm_sense_high a y vddio vss
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, see below
xp y a vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20x the nfet's W/L puts the trip near VDDIO minus the pfet threshold
.ends joitap_bbm_sense_high

.subckt joitap_bbm_nand2 a b y vddio vss
xna y a mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series: twice the inverter nfet
xnb mid b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xna
xpa y a vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the inverter pfet
xpb y b vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpa
.ends joitap_bbm_nand2

.subckt joitap_bbm_nand3 a b c y vddio vss
xna y a m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series: three times the inverter nfet
xnb m1 b m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as xna
xnc m2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as xna
xpa y a vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the inverter pfet
xpb y b vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpa
xpc y c vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpa
.ends joitap_bbm_nand3

.subckt joitap_bbm_nor2 a b y vddio vss
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the inverter nfet
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xna
xpa mid a vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series: twice the inverter pfet
xpb y b mid vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpa
.ends joitap_bbm_nor2

.subckt joitap_bbm_nor3 a b c y vddio vss
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the inverter nfet
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xna
xnc y c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xna
xpa m1 a vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series: three times the inverter pfet
xpb m2 b m1 vddio sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xpa
xpc y c m2 vddio sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xpa
.ends joitap_bbm_nor3

* y = !(a1 & a2 | b)
.subckt joitap_bbm_aoi21 a1 a2 b y vddio vss
xna1 y a1 mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series: twice the inverter nfet
xna2 mid a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xna1
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the inverter nfet
xpa1 top a1 vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with xpb: twice the inverter pfet
xpa2 top a2 vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpa1
xpb y b top vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpa1
.ends joitap_bbm_aoi21

* Sense of a gate line that can rise above VDDIO (gp2 in continuity). The
* nfet passes the line only up to VDDIO less its threshold, and the keeper
* restores the rest while the line reads off, so no gate sees more than VDDIO.
.subckt joitap_bbm_sense_over a y vddio vss
xpass a vddio s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 8x the keeper's W/L, so a falling line wins
xkeep s y vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: only lifts the last threshold
xsense s y vddio vss joitap_bbm_sense_high
.ends joitap_bbm_sense_over

* Weak hold of gp2 in continuity: 60 um of pfet, gate two thresholds above
* VSS, a few hundred nA at most. The COM switch and coupling lift gp2 against
* it once COM passes VDDIO, so it must stay this weak.
.subckt joitap_bbm_hold d g s well
xp1 m1 g s well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ see above
xp2 m2 g m1 well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
xp3 d g m2 well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
.ends joitap_bbm_hold

* Fall assist of gp2 in continuity. A falling COM pulls gp2 down through its
* coupling, and the weak hold can't keep up, so kick pulls a pfet on from
* the well for as long as COM falls. kick is coupled to COM and held between
* the well less two thresholds and gp2 plus one, so the pfet is off while
* COM stands still or rises.
.subckt joitap_bbm_assist gp2 com en well
xck com kick sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 fF, twice the kick node's own load
xen top en well well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on only in continuity, gate two thresholds above VSS there
xpu gp2 kick top well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tens of uA against under 1 uA of coupled current
xhi kick gp2 gp2 well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamps kick at gp2 plus a threshold
xlo1 step step top well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with xlo2, holds kick above the well less two thresholds; fed through xen, so it draws nothing outside continuity
xlo2 kick kick step well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xlo1: the pull-up's gate stays within 2.5 V of its channel
.ends joitap_bbm_assist

* Make delay: y follows a rising edge of a after the delay and a falling edge
* at once, so a request shorter than the delay never reaches the output and
* a drop restarts the full delay. Each stage is starved on its slow edge by
* a long device with its gate on a rail.
.subckt joitap_bbm_delay a y vddio vss
xfp1 n1 a vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset edge
xfn1 n1 a s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only; the starving device sets the current
xsn1 s1 vddio vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starving: about 9 uA at 3.3 V
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF: half the delay with xsn1
xfp2 y n1 s2 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only; the starving device sets the current
xsp2 s2 vss vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starving: matched to xsn1 for the pfet's lower mobility
xfn2 y n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset edge
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as xc1
.ends joitap_bbm_delay

.subckt joitap_bbm c0 c1 vcore vlow vok com gn_a gp_a gp2_a sh_a gn_b gp_b gp2_b sh_b sh_p nw_a nw_b nw_c vddio vss

* VCORE DETECTOR
xdet vcore vlow bias vddio vss joitap_vdet

* ENABLE
* Every make needs VCORE and VDDIO valid. With vok low the shunts are held
* off as well, so the drivers agree with the keeper while VDDIO falls.
xvokn vok vokb vddio vss joitap_bbm_inv wn=0.42 wp=1 $ one gate load
xen vlow vokb en vddio vss joitap_bbm_nor2

* DECODER
xc0n c0 c0b vddio vss joitap_bbm_inv wn=0.42 wp=1 $ decoder load only
xc1n c1 c1b vddio vss joitap_bbm_inv wn=0.42 wp=1 $ decoder load only
xwa c0 c1b en want_an vddio vss joitap_bbm_nand3
xwb c0b c1 en want_bn vddio vss joitap_bbm_nand3
xnone c0 c1 none vddio vss joitap_bbm_nor2
xwp none vlow want_pn vddio vss joitap_bbm_nor2
xwc c0 c1 en cont_n vddio vss joitap_bbm_nand3
xcont cont_n cont vddio vss joitap_bbm_inv wn=0.42 wp=1 $ hold gate switches and the delay
* The gp2 pull-ups let go only a make delay into continuity, so a throw that
* was closed when the code jumped to 11 still opens at once.
xdcont cont cont_late vddio vss joitap_bbm_delay
xicont cont_late cont_late_n vddio vss joitap_bbm_inv wn=0.42 wp=1 $ two gate loads

* GATE LINE SENSING
xsgna gn_a gna_off vddio vss joitap_bbm_sense_low
xsgpa gp_a gpa_on vddio vss joitap_bbm_sense_high
xigpa gpa_on gpa_off vddio vss joitap_bbm_inv wn=0.42 wp=1 $ one gate load
xsgp2a gp2_a gp2a_on vddio vss joitap_bbm_sense_over
xigp2a gp2a_on gp2a_off vddio vss joitap_bbm_inv wn=0.42 wp=1 $ one gate load
xona gna_off gpa_off gp2a_off a_on vddio vss joitap_bbm_nand3
xsgnb gn_b gnb_off vddio vss joitap_bbm_sense_low
xsgpb gp_b gpb_on vddio vss joitap_bbm_sense_high
xigpb gpb_on gpb_off vddio vss joitap_bbm_inv wn=0.42 wp=1 $ one gate load
xsgp2b gp2_b gp2b_on vddio vss joitap_bbm_sense_over
xigp2b gp2b_on gp2b_off vddio vss joitap_bbm_inv wn=0.42 wp=1 $ one gate load
xonb gnb_off gpb_off gp2b_off b_on vddio vss joitap_bbm_nand3
xssa sh_a sha_off vddio vss joitap_bbm_sense_low
xssb sh_b shb_off vddio vss joitap_bbm_sense_low
xssp sh_p shp_off vddio vss joitap_bbm_sense_low
xbla sha_off shp_off block_a vddio vss joitap_bbm_nand2
xblb shb_off shp_off block_b vddio vss joitap_bbm_nand2

* REQUESTS
xra want_an block_a b_on req_a vddio vss joitap_bbm_nor3
xrb want_bn block_b a_on req_b vddio vss joitap_bbm_nor3
xrsa c0 en a_on req_sa vddio vss joitap_bbm_aoi21
xrsb c1 en b_on req_sb vddio vss joitap_bbm_aoi21
xrsp want_pn a_on b_on req_sp vddio vss joitap_bbm_nor3

* MAKE DELAYS
xda req_a del_a vddio vss joitap_bbm_delay
xdb req_b del_b vddio vss joitap_bbm_delay
xdsa req_sa del_sa vddio vss joitap_bbm_delay
xdsb req_sb del_sb vddio vss joitap_bbm_delay
xdsp req_sp del_sp vddio vss joitap_bbm_delay
xma req_a del_a make_an vddio vss joitap_bbm_nand2
xmb req_b del_b make_bn vddio vss joitap_bbm_nand2
xmsa req_sa del_sa vok make_san vddio vss joitap_bbm_nand3
xmsb req_sb del_sb vok make_sbn vddio vss joitap_bbm_nand3
xmsp req_sp del_sp vok make_spn vddio vss joitap_bbm_nand3

* GATE DRIVERS
* The pfet gate lines' drivers take their high level from the wells, so with
* VDDIO absent their pfets hold each line at its well and no line feeds VDDIO.
* On a fast VDDIO ramp the make lines lag VDDIO and would turn on the nfet
* gate drivers' pfets, so they are coupled to VDDIO too.
xcma make_an vddio sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 30 fF: twice the node's gate load
xcmb make_bn vddio sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as xcma
xgna make_an gn_a vddio vss joitap_bbm_inv wn=1 wp=2 $ 0.3 pF in about 3 ns at 3.3 V, 1 mA at 5.5 V cold
xpra make_an gpa_pre vddio vss joitap_bbm_inv wn=0.84 wp=2 $ fan-out 2: a sharp driver input keeps its crowbar current short
xgpa gpa_pre gp_a nw_a vss joitap_bbm_inv wn=1.5 wp=3 $ 0.7 pF in about 4 ns at 3.3 V, 1.4 mA at 5.5 V cold
xgnb make_bn gn_b vddio vss joitap_bbm_inv wn=1 wp=2 $ as xgna
xprb make_bn gpb_pre vddio vss joitap_bbm_inv wn=0.84 wp=2 $ as xpra
xgpb gpb_pre gp_b nw_b vss joitap_bbm_inv wn=1.5 wp=3 $ as xgpa
* Below the pfet threshold no driver or hold can lift a pfet gate line, so
* each one is coupled to its well, which follows its input through P2 and
* TG1's drain junction while VDDIO is absent. Coupled to VDDIO instead, a
* line held at 0 V with VDDIO let TG1's pfet reach 1.46 V of gate drive on a
* 10 us input edge to 5.5 V (tt); coupled to the input, it followed an input
* that a throw's break kicks (the inputs carry no capacitance of their own).
xcpa gp_a nw_a sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF: with the throw's own coupling, 0.2 V behind at 1 V
xcpb gp_b nw_b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xcpa
* TG2 PFET GATE LINES
* gp2 follows gp in every state but continuity. There its pull-up and
* pull-down are both off, the weak hold keeps it at nw_c, and a pfet from
* COM with its gate on nw_c takes it up with COM once COM rises above nw_c.
* That pfet sees COM's own bias, so it conducts whenever TG2's pfet would,
* and it lifts gp2 out of TG2's reach. Every device on gp2 or COM has its
* gate within 5.5 V of its channel at COM = VDDIO + 0.93 V or -0.75 V.
* A forced +100 uA takes COM above VDDIO in about 50 ns, faster than the
* switch alone can follow, so gp2 is also coupled to COM. Its capacitor to
* nw_c keeps that coupling to about a third, and the fall assist keeps gp2
* at nw_c while a forced -100 uA takes COM back down. Every device of the
* gp2 drive sits in nw_c and takes its high level from it, which is VDDIO
* while vok is high and COM's own level while VDDIO is absent.

* HOLD GATE
* In continuity the hold gate sits two pfet diode drops below VDDIO, or near
* VSS where VDDIO is too low for them, so the hold chain's gates stay within
* 5.5 V of gp2 at COM = 6.43 V. It is made in VDDIO, not taken from VCORE,
* because a VCORE source in a VDDIO n-well feeds VDDIO whenever VCORE is up
* first. Four copies of the detector's reference sink set its current, 0.15
* to 0.65 uA in continuity only, and pull it down in about 1 us.
xhga hold_g cont vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold gate at VDDIO: hold off
xhs1 hold_m hold_m vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first diode drop
xhs2 hold_g hold_g hold_m vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second diode drop, with body effect
xhgb hold_g cont hold_s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only; the copies below set the current
xhk1 hold_s bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the detector's xref1
xhk2 hold_s bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xhk1
xhk3 hold_s bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xhk1
xhk4 hold_s bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xhk1

* GP2 DRIVE
xpua make_an cont_late_n pu2_a vddio vss joitap_bbm_nand2
xp2ua gp2_a pu2_a nw_c nw_c sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xgpa's pfet
xp2da gp2_a gpa_pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xgpa's nfet
xp2ha gp2_a hold_g nw_c nw_c joitap_bbm_hold
xcb2a com gp2_a sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ about 85 fF: with xcp2a, a third of a fast COM edge reaches gp2; the drivers hold it against a throw change
xp2fa gp2_a com hold_g nw_c joitap_bbm_assist
xcp2a gp2_a nw_c sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF: gp2 stays within 0.4 V of a rising nw_c while no driver conducts
xp2sa gp2_a nw_c com nw_c sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds gp2 within 0.21 V of COM at +100 uA settled (cont bench); l=1 keeps its leakage at 125 C off the pad
xpub make_bn cont_late_n pu2_b vddio vss joitap_bbm_nand2
xp2ub gp2_b pu2_b nw_c nw_c sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xp2ua
xp2db gp2_b gpb_pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xp2da
xp2hb gp2_b hold_g nw_c nw_c joitap_bbm_hold
xcb2b com gp2_b sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ as xcb2a
xp2fb gp2_b com hold_g nw_c joitap_bbm_assist
xcp2b gp2_b nw_c sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xcp2a
xp2sb gp2_b nw_c com nw_c sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xp2sa

* SHUNT DRIVERS
* A mid shunt that makes at 5.3 V pulls mid down by 5.3 V, and TG1's and
* TG2's gate-to-drain capacitance pull the open throw's gp line with it:
* with a 2 ns edge gp came 0.41 V below VDDIO (0.38 V with its coupling
* capacitor on VDDIO), past the 0.4 V at which a switch counts as made, and
* gn 0.95 V below VSS (change bench, ss_cold_5v5). A pull-up of about a tenth of the
* strength slows the make (edge estimated from the sizes, not measured); the
* shunt's on-resistance and its release are as before, and the gap was then
* 21.9 ns at ss_cold_5v5 and 13.3 ns at ff_cold_5v5.
xsha make_san sh_a vddio vss joitap_bbm_inv wn=0.5 wp=0.42 lp=2 $ 0.05 pF in about 10 ns at 3.3 V, estimated from the sizes
xshb make_sbn sh_b vddio vss joitap_bbm_inv wn=0.5 wp=0.42 lp=2 $ as xsha
xshp make_spn sh_p vddio vss joitap_bbm_inv wn=0.84 wp=2 $ 0.1 pF in about 2 ns at 3.3 V

.ends joitap_bbm
