.subckt joitap_esd pad nw_c vss

* The kit gives these diodes a series resistance of 600e-12 or 981e-12 ohm
* divided by the area in um^2. Such a branch (about 1e11 S) hides every nA at the
* pad in ngspice's rounding, so rs_int is set to zero as the kit's esd variants do.

* PAD TO NW_C
* nw_c sits at VDDIO while VDDIO is valid and follows COM while it is absent,
* so the pad reads a diode drop to VDDIO in continuity and feeds nothing into
* an absent VDDIO.
xup pad nw_c sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=58 rs_int=0 $ one 4 um x 25 um stripe: its leakage goes with the perimeter, 2.8 nA at 125 C

* VSS TO PAD
xdown vss pad sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=50 rs_int=0 $ 4 um x 25 um, as the up diode: 1.5 nA at 125 C and 5.5 V, ff

* PAD CLAMP
* A grounded-gate nfet for positive strikes. No ESD rating is claimed for
* it. Its length is set by the pad's leakage at 125 C, not by snapback, and
* the down diode was cut to 100 um^2 to pay for it.
xclamp pad vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 0.36 nA at 125 C and 5.5 V, ff

.ends joitap_esd
