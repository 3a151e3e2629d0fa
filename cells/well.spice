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
.subckt joitap_well_tie pin nw vok vddio vss wp1=20 nf1=4
xp1 nw p1g vddio nw sky130_fd_pr__pfet_g5v0d10v5 w={wp1} l=0.5 nf={nf1} ad={wp1*0.29/2} as={wp1/nf1*0.29*(nf1/2+1)} pd={(wp1/nf1+0.29)*nf1} ps={2*(wp1/nf1+0.29)*(nf1/2+1)} $ width from the instance
xp2 nw vddio pin nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries the well's leakage only; long, so its off current at 125 C stays off the pin
xgn p1g vok p1l vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ P1 on while vok is high; its gate is a few tens of fF
xgl p1l vss vss p1l sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a pfet to VSS, so P1's gate stops a threshold above VSS
xgp p1g vok nw nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ P1 off while vok is low
.ends joitap_well_tie

.subckt joitap_well in_a in_b com nw_a nw_b nw_c vok vddio vss

* VDDIO-VALID DETECTOR
xvok vok vddio vss joitap_vok

* WELLS
* nw_c takes the pad's up-diode, so +100 uA in continuity flows through its
* P1: 48 um lifts it by under 20 mV at every corner, so that its gate and the
* others that face it stay within 5.5 V at VDDIO 5.5 V. The input wells'
* P1 feed the gp drivers' rising edges.
xtie_a in_a nw_a vok vddio vss joitap_well_tie wp1=20 nf1=4
xtie_b in_b nw_b vok vddio vss joitap_well_tie wp1=20 nf1=4
xtie_c com nw_c vok vddio vss joitap_well_tie wp1=48 nf1=8

.ends joitap_well
