.include vok.spice
.include handover.spice

* Junction areas and perimeters follow the kit's generators: per finger of
* width f = w/nf, each diffusion strip is f*0.29 um^2 and 2*(f+0.29) um round.

* One well: P1 ties it to VDDIO while its gate, p1g, is low, P2 lets it
* follow its own pin while VDDIO is absent. The well must follow its pin
* through P2's channel, not a junction, or the pfets facing that pin are
* left a diode drop short of off.
.subckt joitap_well_tie pin nw p1g vg2 vddio vss wp1=20 nf1=4
xp1 nw p1g vddio nw sky130_fd_pr__pfet_g5v0d10v5 w={wp1} l=0.5 nf={nf1} ad={wp1*0.29/2} as={wp1/nf1*0.29*(nf1/2+1)} pd={(wp1/nf1+0.29)*nf1} ps={2*(wp1/nf1+0.29)*(nf1/2+1)} $ width from the instance
xp2 nw vddio pin nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries the well's leakage only; long, so its off current at 125 C stays off the pin
xp2b nw vg2 pin nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp2; covers the band where VDDIO is partly up, see joitap_well
.ends joitap_well_tie

* P1's gate for nw_c, which stays on VDDIO while vok is high: continuity
* reads the pad's up-diode into VDDIO through it. P1's gate swings between
* nw_c and a pfet threshold above VSS, so with vok low P1 is off whichever
* of VDDIO and the well is higher, and with vok high its gate stays within
* 5.5 V of a well that a forced +100 uA lifts above VDDIO 5.5 V.
* xgp turns on whenever the well stands a threshold above vok, as with a
* forced current in continuity, so xgn must win against it by far: if xgp
* could lift P1's gate, P1 would let go, the well would rise further and the
* pair would latch with P1 off (found as a second operating point, pad at
* 8.3 V with +100 uA, at ss_cold_3v0).
.subckt joitap_well_gate p1g nw vok vss
xgn p1g vok p1l vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1 on while vok is high; wide, see above
xgl p1l vss vss p1l sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a pfet to VSS, so P1's gate stops a threshold above VSS; wide, as xgn
xgp p1g vok nw nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ P1 off while vok is low; long and weak, see above
.ends joitap_well_gate

.subckt joitap_well in_a in_b com nw_a nw_b nw_c vok hold vddio vss

* VDDIO-VALID DETECTOR
xvok vok vddio vss bias joitap_vok

* GATE OF THE BAND FOLLOWERS
* P2, its gate on VDDIO, conducts only once its pin stands a threshold above
* VDDIO. With VDDIO falling from 3.0 V and IN_A at 2.8 V, nw_a sank 0.66 V
* below IN_A once vok fell, TG1's pfet conducted with its body
* forward-biased, and mid rose above its deep n-well (pdown bench,
* ss_cold_5v5). Each well has a second P2 (xp2b) whose gate, vg2, is VDDIO
* while vok is high and a pfet threshold below VDDIO while hold is high.
* The pull-down that sets that threshold is a copy of the detector's
* reference, so vg2 never goes further below VDDIO than xg2d's threshold at
* a few tens of nA. A sink of 0.42/20 with its gate on hold pulled vg2 to
* 0.22 V with VDDIO at 2.0 V, and a pad at 5.3 V then fed VDDIO into the
* lower inputs through each lower well's xp2b. With VDDIO absent the
* reference is off, and the junctions on vg2 hold it within a diode drop of
* VSS.
xg2s vg2 hold vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vg2 at VDDIO while hold is low
xg2d vg2 vg2 vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode: vg2 a threshold below VDDIO while hold is high
xg2n vg2 hold g2m vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only; off while vok is high
xg2r g2m bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I/2 of the detector's reference

* INPUT WELLS
* P1 of an input well feeds the gp driver's rising edges. It holds the
* well at VDDIO only while the pin is not over VDDIO; above that the
* hand-over ties the well to the pin.
xtie_a in_a nw_a p1g_a vg2 vddio vss joitap_well_tie wp1=20 nf1=4
xhand_a in_a nw_a p1g_a vok bias vddio vss joitap_handover
xtie_b in_b nw_b p1g_b vg2 vddio vss joitap_well_tie wp1=20 nf1=4
xhand_b in_b nw_b p1g_b vok bias vddio vss joitap_handover

* PAD AND COM WELL
* nw_c takes the pad's up-diode, so +100 uA in continuity flows through its
* P1: 48 um lifts it by under 20 mV at every corner, so that its gate and the
* others that face it stay within 5.5 V at VDDIO 5.5 V.
xtie_c com nw_c p1g_c vg2 vddio vss joitap_well_tie wp1=48 nf1=8
xgate_c p1g_c nw_c vok vss joitap_well_gate

.ends joitap_well
