* 100 um of pfet, five 20 um devices with their gates on VSS.
.subckt joitap_vdet_chain d s vddio vss
xp1 m1 vss s vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest binned length: whole blocks set the currents
xp2 m2 vss m1 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
xp3 m3 vss m2 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
xp4 m4 vss m3 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
xp5 d vss m4 vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
.ends joitap_vdet_chain

.subckt joitap_vdet vcore vlow bias vddio vss

* A 36 um nfet gated by VCORE sinks a reference current from sense. Near
* 100 nA that nfet's gate voltage moves little with temperature, so the
* release point follows its process corner and the reference, which is set
* by a poly resistor and does not follow VDDIO. Sense gets 75 to 330 nA
* over the corners (the current rises with temperature and falls with the
* resistor corner) and puts the release between 1.17 and 1.47 V.

* CURRENT REFERENCE
* Mirror ratios use copies of one device. In these models a pfet of twice
* the width gave 1.08 times the current, not twice.
xref1 bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias sits at 0.5 to 0.95 V over the corners; copies elsewhere sink the reference current
xref2 gp bias rs vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8x xref1: 70 to 140 mV across the resistor
xrref1 rs rmid vss sky130_fd_pr__res_high_po_0p35 l=900 $ 1.75 Mohm in all: 50 nA at tt
xrref2 rmid vss vss sky130_fd_pr__res_high_po_0p35 l=900 $ as xrref1
xmir1 gp gp vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long: little change with VDDIO
xmir2 bias gp vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmir1

* START-UP
* With the loop off, bias sits at VSS and the chain lifts st, so xstart pulls
* gp down and sense follows VDDIO while VDDIO is too low for the loop. On a
* fast VDDIO ramp xcst lifts st as well, because at -40 C and VDDIO 3.0 V the
* loop alone takes about 7 us to start. A running loop holds st below 0.3 V.
* The chain stays gated on VSS: gated on gp, it failed to start the loop at
* -40 C.
xstup1 st1 vddio vddio vss joitap_vdet_chain
xstup2 st2 st1 vddio vss joitap_vdet_chain
xstup3 st3 st2 vddio vss joitap_vdet_chain
xstup4 st4 st3 vddio vss joitap_vdet_chain
xstup5 st5 st4 vddio vss joitap_vdet_chain
xstup6 st st5 vddio vss joitap_vdet_chain
xstdn st bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40x xref1's W/L: sinks the whole chain
xcst st vddio sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF: kicks st on a fast VDDIO ramp
xstart gp st vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: leaks little into gp

* SOURCE AND VCORE SINK
xsrc1 sense gp vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two copies of xmir1: 100 nA at tt
xsrc2 sense gp vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsrc1
xdn1 sense vcore dmid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 36 um in all: 100 nA at 1.25 V, tt
xdn2 dmid vcore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdn1

* SENSE AND OUTPUT
xsnn good sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 4x the pfet's W/L: trips about 1 V above VSS
xsnp good sense vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, see above
xcgood good vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 30 fF: holds good low while VDDIO rises below the thresholds
xlown vlow good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both shifters' clr and the decoder
xlowp vlow good vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xlown
xcvlow vlow vddio sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF: several times vlow's load, holds it at VDDIO below the thresholds

.ends joitap_vdet
