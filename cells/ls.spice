.subckt joitap_ls in clr out vcore vddio vss

* Junction areas and perimeters follow the kit's generators: per finger of
* width f = w/nf, each diffusion strip is f*0.29 um^2 and 2*(f+0.29) um round.

* INPUT COMPLEMENT
xinn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one pull-down gate in about 0.5 ns; l=0.5 cuts the off current at 125 C
xinp inb in vcore vcore sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for equal edges; long as xinn

* PULL-DOWNS
xpda qb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=0.5 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96 $ 40x the latch W/L: 7x its current at VDDIO/2 with a 1.62 V gate against 5.5 V, ss cold
xpdb q inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=0.5 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96 $ as xpda
xclr q clr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ full VDDIO gate: 4x the latch W/L is ample

* LATCH
xlta qb q vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow so the pull-downs win
xltb q qb vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xlta

* OUTPUT
xoutn out qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the decoder's input gates in about 1 ns
xoutp out qb vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges

.ends joitap_ls
