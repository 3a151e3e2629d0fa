* Start of a power-down deck's .control section. A deck may change the solver
* options after it.

set num_threads=1

* SOLVER
* With VDDIO absent, whole stacks of the logic float at nanoamps, and
* Newton steps jitter there until ngspice stops with a timestep too small.
* A 1 nA current tolerance (1 % of the tightest limit), reltol 1e-3 and
* gmin 1e-11 (under 0.1 nA a junction at 5.5 V) let the transients finish,
* and vntol 0.1 mV keeps nodes at nanovolts from setting the timestep.
* Tighter settings (0.1 nA, 1 uV, gmin 1e-12) stalled the input sweeps at
* ff_hot_5v5 in steps of a few ns. Transients start from 0 V everywhere
* (uic), which is exact since every source starts there.
option abstol=1e-9 reltol=1e-3 vntol=1e-4 gmin=1e-11

* The input wells' hand-over leaves a handful of nodes with every device
* off while its pin is low and VDDIO is absent. With them, the unpowered
* open/short test and the ramps stopped with a timestep too small at tt.
* 1 Tohm from every node to VSS lets them finish; it adds at most 5.5 pA a
* node, under 3 nA in all, to the currents read.
option rshunt=1e12

* SAVED VECTORS
set gate_list
.include $ROOT/benches/gate_stress.inc
unset gate_list
save v(level) v(pad) v(in_a) v(in_b) v(vddio) v(vcore) v(tgate) v(corner_vdd) v(corner_vddio)
save v(pad_ext) v(ext_a) v(ext_b)
save i(vam_p) i(vam_a) i(vam_b) i(vvddio) i(vvcore) i(vtdn) i(vtdp)
save v(xpath.vok) v(xpath.com) v(xpath.mid_a) v(xpath.mid_b) v(xpath.gn_a) v(xpath.gn_b)
save v(xpath.gp_a) v(xpath.gp_b) v(xpath.gp2_a) v(xpath.gp2_b) v(xpath.nw_a) v(xpath.nw_b) v(xpath.nw_c)

* THRESHOLDS
* A transient of 30 us ramps the threshold devices' gate to 3 V with every
* other source at 0 V. Under ngspice's hsa mode each point of a dc sweep
* costs as much as an operating point, and the same reading as a 5 mV dc
* sweep took a minute a corner. At 0.1 V/us the gate capacitance adds
* under a nanoamp to the 1 uA read.
destroy all
tran 0.1u 30u 0 0.1u uic
let vdd_corner = v(corner_vdd)[0]
let vio_corner = v(corner_vddio)[0]
set vdd_corner = "$&vdd_corner"
set vio_corner = "$&vio_corner"
let log_n = ln(abs(i(vtdn)) + 1e-18)
let log_p = ln(abs(i(vtdp)) + 1e-18)
let vtn = -1
let vtp = -1
meas tran vtn find v(tgate) when log_n=-13.8155
meas tran vtp find v(tgate) when log_p=-13.8155
set vtn = "$&vtn"
set vtp = "$&vtp"
set threshold_ok = 1
if (vtn lt 0.2) or (vtp lt 0.2)
  set threshold_ok = 0
  echo "error: threshold ramp failed"
end
echo "switch thresholds at 1 uA: nfet $vtn V, pfet $vtp V"

* RUNNING RESULTS
set failures = 0
set transients = 0
set worst_pad = 0
set worst_in = 0
set worst_vddio = 0
set worst_vcore = 0
set open_vddio = 0
set worst_gate = -1e3
set worst_gate_device = none
set worst_gate_case = none
foreach name n1_a n2_a p1_a p2_a n1_b n2_b p1_b p2_b
  set sw_$name = 0
end
