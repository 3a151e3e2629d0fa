* 100 um of pfet, five 20 um devices with their gates on VSS.
.subckt joitap_vdet_chain d s vddio vss
xp1 m1 vss s vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest binned length: whole blocks set the currents
xp2 m2 vss m1 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
xp3 m3 vss m2 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
xp4 m4 vss m3 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
xp5 d vss m4 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
.ends joitap_vdet_chain

.subckt joitap_vdet vcore vlow vddio vss

* A 200 um pfet chain sources 50 to 150 nA into sense through a cascode, and
* a 36 um nfet gated by VCORE sinks it once VCORE passes 1.2 to 1.6 V over
* the corners. The cascode's gate sits two diode drops below VDDIO, so the
* chain's foot stays 0.4 to 1 V below VDDIO: the chain runs out of
* saturation, as it did when it drove sense itself, but its 0.6 pF of gate
* no longer loads sense. Sense carries a few fF and follows a falling VCORE
* within about 0.3 us.

* CHAIN AND CASCODE
xsrc1 tap vddio vddio vss joitap_vdet_chain
xsrc2 foot tap vddio vss joitap_vdet_chain
xcas sense bias foot vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeps the load on sense to a few fF

* CASCODE BIAS
* Below the pfet threshold nothing conducts here, so the capacitor holds
* bias near VSS and the cascode open while VDDIO rises from zero.
xdia1 drop1 drop1 vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide: its drop moves little with the sink's current
xdia2 bias bias drop1 vddio sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdia1
xsink1 sink1 bias vddio vss joitap_vdet_chain
xsink2 sink2 sink1 vddio vss joitap_vdet_chain
xsink3 vss sink2 vddio vss joitap_vdet_chain
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF: several times the diodes' capacitance to VDDIO

* VCORE SINK
xdn1 sense vcore dmid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 36 um in all: threshold 1.2 V at tt, 1.59 V at ss_cold_5v5
xdn2 dmid vcore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdn1

* RAMP KICK
* The chain's tap lags a fast VDDIO ramp by volts and sits within 0.5 V of
* VDDIO once settled, so this pfet lifts sense only while VDDIO is rising.
xkick sense tap vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: off in DC, leaks under 1 nA at 125 C

* SENSE AND OUTPUT
xsnn good sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 4x the pfet's W/L: trips about 1 V above VSS
xsnp good sense vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, see above
xcgood good vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 30 fF: holds good low while VDDIO rises below the thresholds
xlown vlow good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both shifters' clr and the decoder
xlowp vlow good vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xlown
xcvlow vlow vddio sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF: several times vlow's load, holds it at VDDIO below the thresholds

.ends joitap_vdet
