.subckt joitap_esd pad vddio vss

* The kit gives these diodes a series resistance of 600e-12 or 981e-12 ohm
* divided by the area in um^2. Such a branch (about 1e11 S) hides every nA at the
* pad in ngspice's rounding, so rs_int is set to zero as the kit's esd variants do.

* PAD TO VDDIO
xup pad vddio sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=58 rs_int=0 $ one 4 um x 25 um stripe: its leakage goes with the perimeter, 2.8 nA at 125 C

* VSS TO PAD
xdown vss pad sky130_fd_pr__diode_pw2nd_05v5 area=150 perim=62 rs_int=0 $ 6 um x 25 um: larger, so the pad sits nearer VSS at -100 uA; 3.5 nA at 125 C

.ends joitap_esd
