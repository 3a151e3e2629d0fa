* Fixture of the power-down decks. Each deck sets the waveforms, the pins and
* the supplies from .control.

.include ../cells/joitap.spice

* SUPPLIES
* VDDIO is held through rvio_sw = 1 ohm, or left open with rvio_sw at
* 1 Gohm so that the 1 Mohm load alone holds it. Every source of a
* transient starts at 0 V, so that its initial operating point is the
* trivial one and no transient depends on the analyses before it.
vvddio vio_src 0 dc 0 pwl(0 0 1 0)
rvio_sw vio_src vddio 1
rvio_load vddio 0 1meg
vvcore vcore 0 dc 0 pwl(0 0 1 0)

* CORNER VALUES FOR THE CONTROL SECTION
vcorner_vdd corner_vdd 0 {vdd}
vcorner_vddio corner_vddio 0 {vddio}

* CODE
vk0 k0_src 0 dc 0 pwl(0 0 1 0)
rk0 k0_src k0 100
vk1 k1_src 0 dc 0 pwl(0 0 1 0)
rk1 k1_src k1 100

* PINS
* Each source is the level times its gain through rsrc, 1 kohm, or 1 Gohm
* for an open pin. Every pin carries 10 pF of board capacitance (the pad
* also 10 Mohm) ahead of its ammeter, so that the ammeter reads the chip's
* own current. Without that capacitance an open input stops ngspice's
* transients with a timestep too small.
vlevel level 0 dc 0 pwl(0 0 1 0)
esrc_p src_p 0 level 0 1
rsrc_p src_p pad_ext 1k
cpad pad_ext 0 10p
rpad pad_ext 0 10meg
vam_p pad_ext pad 0
esrc_a src_a 0 level 0 1
rsrc_a src_a ext_a 1k
cin_a ext_a 0 10p
vam_a ext_a in_a 0
esrc_b src_b 0 level 0 1
rsrc_b src_b ext_b 1k
cin_b ext_b 0 10p
vam_b ext_b in_b 0

* TESTER FORCE
* A current source with the tester's compliance. It drives force_i, in uA,
* into the pad until the pad reaches force_v (-force_v for a negative
* force) and then holds it there through 10 ohm. It is off until a deck
* sets force_i, and that deck opens the pad's own source.
vforce_i force_i 0 dc 0 pwl(0 0 1 0)
vforce_v force_v 0 dc 6
bforce 0 pad_ext i = v(force_i) > 0 ? min(v(force_i) * 1e-6, (v(force_v) - v(pad_ext)) / 10) : max(v(force_i) * 1e-6, (-v(force_v) - v(pad_ext)) / 10)

* DEVICE UNDER TEST
xpath k0 k1 vddio vcore 0 pad in_a in_b joitap_analog

* CONVERGENCE AID
* A pfet gate line whose well is low floats with every device on it off,
* and operating points then fail at random levels. 1 Tohm to VSS on each
* settles them. It draws at most 5.5 pA and pulls towards on, never in the
* keeper's favour.
rfloat_gp_a xpath.gp_a 0 1e12
rfloat_gp_b xpath.gp_b 0 1e12
rfloat_gp2_a xpath.gp2_a 0 1e12
rfloat_gp2_b xpath.gp2_b 0 1e12

* THRESHOLD DEVICES
* One finger of each series switch, nfet 7/0.7 and pfet 5/0.5, at
* |Vds| = 0.1 V. The threshold is the gate voltage at 100 nA x W/L = 1 uA,
* read from a ramp of the gate.
vtgate tgate 0 dc 0 pwl(0 0 30u 3)
vtdn tdn 0 0.1
xtn tdn tgate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.7 ad=2.03 as=2.03 pd=14.58 ps=14.58
etgatep tgatep 0 tgate 0 -1
vtdp tdp 0 -0.1
xtp tdp tgatep 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
