.include throw.spice

.subckt joitap_core in_a in_b pad com mid_a mid_b gn_a gp_a gp2_a sh_a gn_b gp_b gp2_b sh_b sh_p nw_a nw_b nw_c vss

* THROWS
xthrow_a in_a com mid_a gn_a gp_a gp2_a sh_a nw_a nw_c vss joitap_throw
xthrow_b in_b com mid_b gn_b gp_b gp2_b sh_b nw_b nw_c vss joitap_throw

* SERIES RESISTOR
xrs0 com pad vss sky130_fd_pr__res_high_po w=5.73 l=5.8 $ 400 ohm a leg with its head, 444 at res high and cold
xrs1 com pad vss sky130_fd_pr__res_high_po w=5.73 l=5.8 $ second leg: 200 ohm together, and 0.38 mA/um at the 4.3 mA peak

* PAD SHUNT
* Drain (the middle strip, w/nf*0.29 um^2) at the pad, source (two strips) at VSS.
xpsh pad sh_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 520 ohm (10 pF in 5.2 ns); its channel charge on opening steps the pad by about 6 mV at 5.5 V; l=1 cuts its off current at 125 C sevenfold

.ends joitap_core
