* GATES
* Junction areas and perimeters follow the kit's generators: per finger of
* width f = w/nf, each diffusion strip is f*0.29 um^2 and 2*(f+0.29) um round.

.subckt joitap_bbm_inv a y vddio vss wn=0.42 wp=1
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width from the instance
xp y a vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ width from the instance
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

* Five 20 um pfets in series, gates on VSS; tap is two devices below s.
.subckt joitap_bbm_pullup d s tap vddio vss
xp1 m1 vss s vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest binned length: 100 um a block sets the detector's current
xp2 tap vss m1 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
xp3 m3 vss tap vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
xp4 m4 vss m3 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
xp5 d vss m4 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
.ends joitap_bbm_pullup

.subckt joitap_bbm c0 c1 vcore vlow gn_a gp_a sh_a gn_b gp_b sh_b sh_p vddio vss

* VCORE DETECTOR
* A 500 um pfet chain sources about 60 nA into sense; a 35 um nfet gated by
* VCORE sinks it once VCORE passes about 1.15 V. The nfet's current near that
* point barely moves with temperature, and the sense inverter trips about
* 1.2 V below VDDIO, where the chain is out of saturation and its current
* grows with VDDIO only linearly.
xpu1 sense p1 unused1 vddio vss joitap_bbm_pullup
xpu2 p1 p2 unused2 vddio vss joitap_bbm_pullup
xpu3 p2 p3 unused3 vddio vss joitap_bbm_pullup
xpu4 p3 p4 unused4 vddio vss joitap_bbm_pullup
xpu5 p4 vddio tap vddio vss joitap_bbm_pullup
xhys tap good vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch: shorts 40 um of the chain while VCORE is absent, for hysteresis
xdn1 sense vcore dmid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 35 um in all: trips near the zero-temperature-coefficient bias
xdn2 dmid vcore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdn1
* The chain alone can't follow a fast VDDIO ramp, so the coupling capacitor
* carries sense up with VDDIO and park holds while VCORE is absent.
xcup sense vddio sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF: several times the sense node's own load
xsnp good sense vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20x the nfet's W/L: trips about 1.2 V below VDDIO
xsnn good sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, see above
xlow good vlow vddio vss joitap_bbm_inv wn=0.84 wp=2 $ drives both shifters' clr and the decoder
xok vlow vok vddio vss joitap_bbm_inv wn=0.42 wp=1 $ decoder load only

* DECODER
xc0n c0 c0b vddio vss joitap_bbm_inv wn=0.42 wp=1 $ decoder load only
xc1n c1 c1b vddio vss joitap_bbm_inv wn=0.42 wp=1 $ decoder load only
xwa c0 c1b vok want_an vddio vss joitap_bbm_nand3
xwb c0b c1 vok want_bn vddio vss joitap_bbm_nand3
xnone c0 c1 none vddio vss joitap_bbm_nor2
xwp none vlow want_pn vddio vss joitap_bbm_nor2

* GATE LINE SENSING
xsgna gn_a gna_off vddio vss joitap_bbm_sense_low
xsgpa gp_a gpa_on vddio vss joitap_bbm_sense_high
xigpa gpa_on gpa_off vddio vss joitap_bbm_inv wn=0.42 wp=1 $ one gate load
xona gna_off gpa_off a_on vddio vss joitap_bbm_nand2
xsgnb gn_b gnb_off vddio vss joitap_bbm_sense_low
xsgpb gp_b gpb_on vddio vss joitap_bbm_sense_high
xigpb gpb_on gpb_off vddio vss joitap_bbm_inv wn=0.42 wp=1 $ one gate load
xonb gnb_off gpb_off b_on vddio vss joitap_bbm_nand2
xssa sh_a sha_off vddio vss joitap_bbm_sense_low
xssb sh_b shb_off vddio vss joitap_bbm_sense_low
xssp sh_p shp_off vddio vss joitap_bbm_sense_low
xbla sha_off shp_off block_a vddio vss joitap_bbm_nand2
xblb shb_off shp_off block_b vddio vss joitap_bbm_nand2

* REQUESTS
xra want_an block_a b_on req_a vddio vss joitap_bbm_nor3
xrb want_bn block_b a_on req_b vddio vss joitap_bbm_nor3
xrsa c0 vok a_on req_sa vddio vss joitap_bbm_aoi21
xrsb c1 vok b_on req_sb vddio vss joitap_bbm_aoi21
xrsp want_pn a_on b_on req_sp vddio vss joitap_bbm_nor3

* MAKE DELAYS
xda req_a del_a vddio vss joitap_bbm_delay
xdb req_b del_b vddio vss joitap_bbm_delay
xdsa req_sa del_sa vddio vss joitap_bbm_delay
xdsb req_sb del_sb vddio vss joitap_bbm_delay
xdsp req_sp del_sp vddio vss joitap_bbm_delay
xma req_a del_a make_an vddio vss joitap_bbm_nand2
xmb req_b del_b make_bn vddio vss joitap_bbm_nand2
xmsa req_sa del_sa make_san vddio vss joitap_bbm_nand2
xmsb req_sb del_sb make_sbn vddio vss joitap_bbm_nand2
xmsp req_sp del_sp make_spn vddio vss joitap_bbm_nand2

* GATE DRIVERS
* On a fast VDDIO ramp the make lines lag VDDIO and would turn on the nfet
* gate drivers' pfets, so they are coupled to VDDIO too.
xcma make_an vddio sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 30 fF: twice the node's gate load
xcmb make_bn vddio sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as xcma
xgna make_an gn_a vddio vss joitap_bbm_inv wn=1 wp=2 $ 0.3 pF in about 3 ns at 3.3 V, 1 mA at 5.5 V cold
xpra make_an gpa_pre vddio vss joitap_bbm_inv wn=0.84 wp=2 $ fan-out 2: a sharp driver input keeps its crowbar current short
xgpa gpa_pre gp_a vddio vss joitap_bbm_inv wn=1.5 wp=3 $ 0.7 pF in about 4 ns at 3.3 V, 1.4 mA at 5.5 V cold
xgnb make_bn gn_b vddio vss joitap_bbm_inv wn=1 wp=2 $ as xgna
xprb make_bn gpb_pre vddio vss joitap_bbm_inv wn=0.84 wp=2 $ as xpra
xgpb gpb_pre gp_b vddio vss joitap_bbm_inv wn=1.5 wp=3 $ as xgpa
* Below the pfet threshold, 1.1 V at ss and cold, no driver can lift a pfet
* gate line, so each one is coupled to VDDIO to stay within 0.4 V of a rising
* VDDIO while VCORE is absent.
xcpa gp_a vddio sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF: with the throw's own coupling, 0.2 V behind at 1 V
xcpb gp_b vddio sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xcpa
xsha make_san sh_a vddio vss joitap_bbm_inv wn=0.5 wp=1 $ 0.05 pF in about 2 ns at 3.3 V
xshb make_sbn sh_b vddio vss joitap_bbm_inv wn=0.5 wp=1 $ as xsha
xshp make_spn sh_p vddio vss joitap_bbm_inv wn=0.84 wp=2 $ 0.1 pF in about 2 ns at 3.3 V

.ends joitap_bbm
