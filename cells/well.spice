.include vok.spice

* Junction areas and perimeters follow the kit's generators: per finger of
* width f = w/nf, each diffusion strip is f*0.29 um^2 and 2*(f+0.29) um round.

* One well: P1 ties it to VDDIO while vok is high, P2 lets it follow its own
* pin while VDDIO is absent. The well must follow its pin through P2's
* channel, not a junction, or the pfets facing that pin are left a diode
* drop short of off. P1's gate swings between the well and a pfet threshold
* above VSS, so with vok low P1 is off whichever of VDDIO and the well is
* higher, and with vok high its gate stays within 5.5 V of a well that a
* forced +100 uA lifts above VDDIO 5.5 V.
.subckt joitap_well_tie pin nw vok vg2 vddio vss wp1=20 nf1=4
xp1 nw p1g vddio nw sky130_fd_pr__pfet_g5v0d10v5 w={wp1} l=0.5 nf={nf1} ad={wp1*0.29/2} as={wp1/nf1*0.29*(nf1/2+1)} pd={(wp1/nf1+0.29)*nf1} ps={2*(wp1/nf1+0.29)*(nf1/2+1)} $ width from the instance
xp2 nw vddio pin nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries the well's leakage only; long, so its off current at 125 C stays off the pin
xp2b nw vg2 pin nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp2; covers the band where VDDIO is partly up, see joitap_well
* xgp turns on whenever the well stands a threshold above vok, as with a
* forced current in continuity, so xgn must win against it by far: if xgp
* could lift P1's gate, P1 would let go, the well would rise further and the
* pair would latch with P1 off (found as a second operating point, pad at
* 8.3 V with +100 uA, at ss_cold_3v0).
xgn p1g vok p1l vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1 on while vok is high; wide, see above
xgl p1l vss vss p1l sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a pfet to VSS, so P1's gate stops a threshold above VSS; wide, as xgn
xgp p1g vok nw nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ P1 off while vok is low; long and weak, see above
.ends joitap_well_tie

.subckt joitap_well in_a in_b com nw_a nw_b nw_c vok hold vddio vss

* VDDIO-VALID DETECTOR
xvok vok vddio vss joitap_vok

* GATE OF THE BAND FOLLOWERS
* P2, its gate on VDDIO, conducts only once its pin stands a threshold above
* VDDIO. While VDDIO is partly up and vok low, a pin less than a threshold
* above VDDIO leaves its well tied by nothing: with VDDIO falling from
* 3.0 V and IN_A at 2.8 V, nw_a sank 0.66 V below IN_A once vok fell, TG1's
* pfet conducted with its body forward-biased, and mid rose above its deep
* n-well (pdown bench, ss_cold_5v5). Each well has a second P2 (xp2b) whose
* gate, vg2, is VDDIO while vok is high and a pfet threshold below VDDIO
* while hold is high (vok low and some well up), or VSS with VDDIO absent.
* By arithmetic, not a run of its own: a well that P1's junction holds at
* VDDIO less a diode drop stands that drop, 0.45 to 0.6 V, short of turning
* xp2b on, so no pin below VDDIO is fed from it.
xg2s vg2 hold vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vg2 at VDDIO while hold is low
xg2d vg2 vg2 vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode: vg2 a threshold below VDDIO while hold is high
xg2n vg2 hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so its current through xg2d, which flows only while vok is low, stays small (not measured on its own)

* WELLS
* nw_c takes the pad's up-diode, so +100 uA in continuity flows through its
* P1: 48 um lifts it by under 20 mV at every corner, so that its gate and the
* others that face it stay within 5.5 V at VDDIO 5.5 V. The input wells'
* P1 feed the gp drivers' rising edges.
xtie_a in_a nw_a vok vg2 vddio vss joitap_well_tie wp1=20 nf1=4
xtie_b in_b nw_b vok vg2 vddio vss joitap_well_tie wp1=20 nf1=4
xtie_c com nw_c vok vg2 vddio vss joitap_well_tie wp1=48 nf1=8

.ends joitap_well
