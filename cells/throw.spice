.subckt joitap_throw in com mid gn gp gp2 sh nw nw_c vss

* Junction areas follow the kit's generators: with finger width f = w/nf, each
* diffusion strip is f*0.29 um^2 and 2*(f+0.29) um round. The drain (nf/2
* strips) faces the outer terminal, the source (nf/2+1 strips) faces mid.

* TG1's pfet sits in the input's own well nw and TG2's in nw_c, the well of
* COM and the pad, so that with VDDIO absent each p+ faces a well that
* follows its own pin. The nfets sit in one isolated p-well tied to mid, in
* a deep n-well on nw. Its junction to the deep n-well and the vertical npn
* of each n+ in it are not extracted, so they are placed beside the core in
* the top cell.

* INPUT GATE
xn1 in gn mid mid sky130_fd_pr__nfet_g5v0d10v5 w=42 l=0.7 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 $ l=0.7 quarters its off current at 125 C and 5 V against l=0.5, w restores the ron
xp1 in gp mid nw sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ sets the peak near 2 V at ss_cold_3v0: with xn1 about 225 ohm there, 380 allowed

* OUTPUT GATE
* The pfet has a gate line of its own, so that it can be held off while COM
* rises above VDDIO in continuity.
xn2 com gn mid mid sky130_fd_pr__nfet_g5v0d10v5 w=42 l=0.7 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 $ as xn1, so the throw is symmetric
xp2 com gp2 mid nw_c sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ as xp1

* MID SHUNT
xsh mid sh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 440 ohm worst, 1 kohm allowed; small junction on mid

.ends joitap_throw
