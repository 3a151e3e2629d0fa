* Junction areas and perimeters follow the kit's generators: per finger of
* width f = w/nf, each diffusion strip is f*0.29 um^2 and 2*(f+0.29) um round.

* 100 um of pfet, five 20 um devices in series with one gate and one well.
.subckt joitap_vok_chain d g s w
xp1 m1 g s w sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest binned length
xp2 m2 g m1 w sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
xp3 m3 g m2 w sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
xp4 m4 g m3 w sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
xp5 d g m4 w sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
.ends joitap_vok_chain

* 40 um of pfet and of nfet, two 20 um devices in series. The stack and the
* comparator's pull-up use copies of the same pfet, so that they mirror.
.subckt joitap_vok_p40 d g s w
xp1 m g s w sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: the stack's current density sets the trip
xp2 d g m w sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xp1
.ends joitap_vok_p40

.subckt joitap_vok_n40 d g s b
xn1 m g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as joitap_vok_p40
xn2 d g m b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn1
.ends joitap_vok_n40

.subckt joitap_vok vok vddio vss gn

* vok is high once VDDIO carries a current I through a diode-connected pfet
* and a diode-connected nfet in series (the stack), I being set by a
* resistor-set reference that does not follow VDDIO. The stack's devices
* run near moderate inversion, where the fall of their thresholds with
* temperature is largely made up by the reference's current, which rises
* with temperature; the trip follows the sum of one nfet and one pfet gate
* voltage. Rising trip 2.35 to 2.58 V, falling trip 0.12 to 0.21 V lower,
* over the five corners on a 10 ms ramp. The detector draws 88 to 206 nA
* while vok is high, all of it in the reference, the stack and the
* comparator. A fast path pulls vok low when VDDIO falls by about a pfet
* threshold within a microsecond, faster than the reference can follow.

* CURRENT REFERENCE
* A subthreshold loop: I = n*Ut*ln(8)/R, about 21 nA at tt. nfet ratios use
* widths (the nfet models scale with width), pfet ratios use copies (the
* pfet models do not, below 1.3 V of gate drive). xref2's drain is kept
* small: on a falling VDDIO, gp must follow VDDIO, and every fF from gp to
* VSS takes current from the loop (the loop lost most of its current on a
* 20 us fall with xref2 at 32/4).
xref1 gn gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the unit; l=8 for little drain-induced lowering at 5.5 V and for matching
xref2 gp gn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8x xref1: about 100 mV across the resistor
xrref1 rs r1 vss sky130_fd_pr__res_high_po_0p35 l=1000 $ 3.7 Mohm in all
xrref2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=1000 $ as xrref1
xrref3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=1000 $ as xrref1
xrref4 r3 vss vss sky130_fd_pr__res_high_po_0p35 l=1000 $ as xrref1
xmir1 gp gp vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long: little change with VDDIO
xmir2 gn gp vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmir1
xcgp gp vddio sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF: gp follows VDDIO on ramps, so the mirrors keep their gate voltage

* START-UP
* While vok is low, 200 um of pfet lifts st, unless the running loop holds
* it down through xstdn (40x the unit's W/L, several times the chain's
* current up to 3 V). A high st pulls gp down to start the loop and holds
* c, so vok stays low until the loop runs. With vok high the chain is cut
* off and draws nothing. xcst lifts st on a fast VDDIO ramp. The chain's
* gates sit on VSS, not on vok: 84 um^2 of gate on vok held vok near VDDIO
* below 0.8 V.
xstsw st0 vok vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small: one gate load on vok
xstup1 st1 vss st0 vddio joitap_vok_chain
xstup2 st vss st1 vddio joitap_vok_chain
xstdn st gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sinks the chain's current: 40x the unit
xstart gp st vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a kick: leaks little into gp once st is low
xstc c st vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds c low until the loop runs
xcst st vddio sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF: lifts st on a fast ramp

* STACK
* VDDIO -> pfet diode -> x -> nfet diode -> y -> sink. The sink limits the
* stack to 3I while vok is low and to 1.2I while it is high: little static
* current, and on a falling VDDIO the stack leaves its limit early (with a
* limit of 2I, vok fell only at 1.66 V on a 20 us fall at ff, 125 C).
xp1 x x vddio vddio joitap_vok_p40
xn1 x x y vss joitap_vok_n40
xsnk1 y gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1.2I: the limit while vok is high, above the 0.8I falling threshold
xsnksw y cb snk3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while vok is low
xsnk3 snk3 gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=8 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 1.8I more: 3I while vok is low, above the 1.4I rising threshold

* COMPARATOR
* Two copies of the stack's pfet source twice the stack's current into c;
* xcn1 and xcn3 sink 2.8I while vok is low and 1.6I while it is high. vok
* rises once the stack carries 1.4I and falls once it carries less than
* 0.8I. That ratio of 1.75 gives 0.12 to 0.21 V of hysteresis over the
* corners; a ratio of 9 gave 0.75 V. The thresholds are set by width on
* xref1's length, as the nfet models scale with width.
xcp1 c x vddio vddio joitap_vok_p40
xcp2 c x vddio vddio joitap_vok_p40
xcn1 c gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=8 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 1.6I: sets the falling trip
xcnsw c cb cn3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while vok is low
xcn3 cn3 gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1.2I more: sets the rising trip

* FAST FALL
* h follows VDDIO through 100 um of pfet with its gates on VSS (about 2 us
* with xch). When VDDIO falls faster than h can follow, by about a pfet
* threshold, xpf lifts f and xfal pulls c low at once: on a 1 us fall the
* loop and the stack cannot follow, and vok would stay high down to 0 V.
* On a 20 us fall from 5.5 V at 125 C it acts too, at about 2.4 V; elsewhere
* h lags by less than a threshold and the comparator acts alone. Nothing flows while VDDIO is steady. The wells of the chain and of
* xpf are on h, which may stand above VDDIO. A quick dip of VDDIO also
* trips it: 0.5 V in 100 ns at ff, 125 C (0.3 V does not), 0.8 V at tt,
* 1.3 V at ss, -40 C (1.0 V does not).
xph h vss vddio h joitap_vok_chain
xch h vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 400 fF
xpf1 f vddio h h sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two copies: pfet widths do not scale
xpf2 f vddio h h sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpf1
xfd f gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xref1: holds f low against leakage, and sets how far VDDIO must fall
xfal c f vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ many times the comparator's current

* OUTPUT
* The first inverter trips near VDDIO less a pfet threshold, so cb stays at
* VDDIO while c is low even below the devices' thresholds. cb drives the
* hysteresis switches above.
xi1n cb c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, see above
xi1p cb c vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, see above
xi2n vok cb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 30 fF of gate load: edges of a few ns
xi2p vok cb vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xi2n
xcvok vok vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF: holds vok low while VDDIO rises below the thresholds

.ends joitap_vok
