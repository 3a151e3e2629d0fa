* Junction areas and perimeters follow the kit's generators: per finger of
* width f = w/nf, each diffusion strip is f*0.29 um^2 and 2*(f+0.29) um round.

* Hand-over of an input's well between VDDIO and its own pin. P1 (in the
* well tie) holds the well at VDDIO while vok is high and the pin is not
* above VDDIO; once the pin passes VDDIO by 50 to 100 mV, P1 lets go and P3
* ties the well to the pin, so TG1's drain junction never conducts. A bare
* threshold, as P2's gate on VDDIO gives, leaves a band of 0.75 to 1.0 V
* above VDDIO where neither holds the well.
.subckt joitap_handover pin nw p1g vok bias vddio vss

* COMPARATOR
* A common-gate pair in subthreshold. xref (four copies) carries I/2 from
* VDDIO and sets g; xsen, one copy, carries an eighth of xref's current
* with the pin at VDDIO. The sink on d takes I, so d rises once xsen
* carries eight times that, n*Ut*ln(8) above VDDIO: 55 mV at -40 C, 70 mV
* at 27 C and 90 mV at 125 C (by arithmetic). Over the pin, xhys drops the
* sink to I/2 and the release comes about 25 mV lower. Both pfets sit in
* the well, whose step from VDDIO to the pin at the hand-over helps xsen
* and weakens xref, so the edge is clean.
xref1 g g vddio nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies, as pfet widths do not scale below 1.3 V of drive
xref2 g g vddio nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xref1
xref3 g g vddio nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xref1
xref4 g g vddio nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xref1
xrefs g bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I/2 from the VDDIO-valid detector's reference
* With VDDIO absent, the junctions on g would lift it with the well and turn
* xsen off, and d, left to its leakage, decayed through mid-rail for
* milliseconds while the first inverter drew 4.7 uA from a 5.5 V pin (tt).
* xclamp holds g within a pfet threshold of VDDIO, so xsen then follows the
* pin and the well follows it through P3. While VDDIO is up, g stands below
* VDDIO and xclamp is off.
xclamp vss vddio g nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leakage only
xsen d g pin nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one copy of xref1: all it draws from the pin is the sink's I/2 to I
xsnk1 d bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I/2
* With VDDIO absent and the pin low, xsen and the sinks are all off; an off
* nfet's leakage keeps d low there, far below I elsewhere.
xleak d vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: its leakage alone holds d
xsnk2 d bias hys vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I/2 more while the pin is not over VDDIO
xhys hys over_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only

* LOGIC IN THE WELL
* Powered from the well, which is VDDIO below the hand-over and the pin
* above it, so every level here is full swing wherever the well stands.
* d moves at the comparator's few nA and lingers between the rails for
* microseconds, so the first inverter is long: with l=4 its crossing current,
* drawn from the pin through P3, sank the well 0.3 V below the pin and
* forward-biased TG1's drain (7 uA from the pin at VDDIO 4.5 V, tt). Every
* later gate of the well's logic is l=8 for the same reason: with l=1 and 4
* the slow edges drew 35 uA through the well at ff_hot_5v5.
xi1n over_n d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA at mid-rail, see above
xi1p over_n d nw nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xi1n
xi2n over over_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xi1n
xi2p over over_n nw nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xi2n

* HAND-OVER ORDER
* over2 follows over two long inverters later. P3 is on while either is
* high and P1 is off only while both are, so P3 makes before P1 breaks as
* the pin rises past VDDIO and P1 makes before P3 breaks as it falls back,
* and some device always holds the well. A gap of a few ns let the gate
* drivers pull the well 0.6 V below the pin, and TG1's drain junction then
* carried 30 uA from the pin (VDDIO 4.5 V, ff_hot_5v5). The overlap passes
* (pin - VDDIO) over P3's 30 to 150 kohm, a few uA.
xi3n over_n2 over vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage
xi3p over_n2 over nw nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xi3n
xi4n over2 over_n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xi3n
xi4p over2 over_n2 nw nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xi3n

* P1 GATE
* P1 is on while vok is high and over or over2 is low. Its gate stops a
* pfet threshold above VSS, so it stays within 5.5 V of the well, and it
* moves slowly, because its swing couples into the well and P1 must follow
* it. With the pin over VDDIO the pull-ups are on and the stack is open, so
* nothing flows from the pin.
xgo p1g over_n gm vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, see above
xgo2 p1g over_n2 gm vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xgo
xgn gm vok p1l vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1 on only while vok is high
xgl p1l vss vss p1l sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a pfet to VSS sets the low level
xgp p1g vok nw nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ P1 off while vok is low
xgq p1g over_n gq nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ P1 off while over and over2 are high
xgq2 gq over_n2 nw nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xgq

* P3, PIN TO WELL
* Weak on purpose: it carries only the well's leakage and its charge as the
* pin moves.
xp3g p3g over p3m nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ P3 off while over and over2 are low
xp3h p3m over2 nw nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp3g
xp3n p3g over p3l vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ P3 on while over or over2 is high
xp3n2 p3g over2 p3l vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp3n
xp3l p3l vss vss p3l sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low level a pfet threshold above VSS, so P3 stays within 5.5 V of a 5.5 V pin
xp3 nw p3g pin nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 30 kohm at 5.5 V and 150 kohm at 3.0 V, ss, -40 C (estimated from the sizes)

.ends joitap_handover
