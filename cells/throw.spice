.subckt joitap_throw in com gn gp sh vddio vss

* Junction areas follow the kit's generators: with finger width f = w/nf, each
* diffusion strip is f*0.29 um^2 and 2*(f+0.29) um round. The drain (nf/2
* strips) faces the outer terminal, the source (nf/2+1 strips) faces mid.

* INPUT GATE
xn1 in gn mid mid sky130_fd_pr__nfet_g5v0d10v5 w=42 l=0.7 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 $ l=0.7 quarters its off current at 125 C and 5 V against l=0.5, w restores the ron
xp1 in gp mid vddio sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ sets the peak near 2 V at ss_cold_3v0: with xn1 about 225 ohm there, 380 allowed

* OUTPUT GATE
xn2 com gn mid mid sky130_fd_pr__nfet_g5v0d10v5 w=42 l=0.7 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 $ as xn1, so the throw is symmetric
xp2 com gp mid vddio sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ as xp1

* MID SHUNT
xsh mid sh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 440 ohm worst, 1 kohm allowed; small junction on mid

* ISOLATED P-WELL
* Both nfets share one p-well of about 20 um x 10.5 um (210 um^2, 61 um round) in a
* deep n-well at VDDIO. The kit's pw2dn has a series resistance of 900e-12/area
* ohm, which leaves a 1e11 S branch on mid that swamps every other conductance
* there in double precision (ron off by 5x, uA of false current). So its area is
* entered as 1e-6 um^2 and the bottom is carried by the perimeter, 2*210+61 um:
* jsw is half of js per unit, so leakage is kept and capacitance overstated.
xpw mid vddio sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=481 $ the p-well under xn1 and xn2, entered as above

* WIRE LOADS
* Estimated wire loads, to be removed once the throw is drawn.
cmid mid vss 15f
cgn gn vss 20f
cgp gp vss 30f
csh sh vss 5f

.ends joitap_throw
