# Joitap

Joitap is a two-throw analog test multiplexer with its pad front end, on
SKY130, for power-management chips. A production tester reads internal nodes,
such as the reference and a scaled battery sense, at one shared pad. A 1.8 V
controller takes a 4-bit unlock key and a 2-bit state, and the signal path is
built from 5 V devices that hold from VDDIO 3.0 to 5.5 V, VCORE 1.62 to
1.98 V and -40 to 125 C.

```
 CLK RST_N KEY[3:0] STATE[1:0]          VCORE | VDDIO
        |                                     |
  +------------+ code[1:0]  +----------+ c0,c1  +------------------+ gn gp gp2 sh (a, b)
  | joitap_ctrl|----------->| 2 x      |------->| joitap_bbm       |----------------+
  | (hd cells) |            | joitap_ls|<-vlow--| decode + BBM     | sh_p           |
  +------------+            +----------+        | VCORE-absent     |<-- COM         |
                                                +------------------+                v
 IN_A --[TG1a]--ma--[TG2a]--+                    +-------------------- joitap_core -+
         shunt a: ma to VSS |                    | 2 x joitap_throw, pad shunt,     |
 IN_B --[TG1b]--mb--[TG2b]--+-- COM --[R_series]-- PAD --+-- pad shunt to VSS       |
         shunt b: mb to VSS                      +-------|--------------------------+
                                                    joitap_esd: diode to VDDIO, diode from VSS
```

Each throw is a reflective series-shunt T. The NMOS of both transmission gates
of a throw sit in one isolated p-well that is tied to the throw's mid node, so
the bodies follow the signal while the throw is closed and the mid shunt
grounds them while it is open. This keeps the NMOS threshold near its
zero-bias value at mid-scale, where at ss_cold_3v0 neither device would
conduct with its body at a rail. The 2-bit code is decoded after the level
shifters, from one wire of each, so no code, shifter glitch or power-up value
can close both throws.

TG2's PMOS faces COM, which a tester drives a diode drop above VDDIO in
continuity. It has a gate line of its own, gp2, driven like TG1's gp in every
other state. In continuity a weak PMOS chain holds gp2 at VDDIO, and a PMOS
from COM with its gate on VDDIO, biased exactly as TG2's PMOS, lifts gp2 with
COM once COM passes VDDIO, so TG2 cannot turn on whatever the tester does.
The p-well diodes and the vertical NPN of each n+ drain in an isolated p-well
are not extracted, so they sit in the top cell on the core's ports com,
mid_a and mid_b.

## States

| code | state | throw A | throw B | mid shunts | pad shunt |
|---|---|---|---|---|---|
| 00 | park (reset, locked, VCORE absent) | open | open | both on | on |
| 01 | throw A | closed | open | B on | off |
| 10 | throw B | open | closed | A on | off |
| 11 | continuity | open | open | off | off |

## Results

Every figure below was made by `bash .ci/run` (which runs `make test`) on a
clean clone of commit f609257 on this 8-core machine, started at 04:45 UTC.
joitap_core is simulated from its extracted layout (capacitance only); the
controller, shifters, driver, ESD cell and the junction devices of the top
are schematic, although signoff words every row of this kind-models
configuration "on the schematic". Rows run at the five corners of the
specification (tt, ss_cold_3v0, ss_cold_5v5, ff_cold_5v5, ff_hot_5v5) and
with 8 fixed-seed mismatch samples where a row asks for them.
signoff/core.toml, the drawn core alone, ended in SIGNOFF PASS.

That run is not green. The dcerr bench timed out at ss_cold_5v5 after its
5 minutes (the DC sweep steps through gmin at every point at -40 C and
5.5 V since the npn units sit on the mid nodes), so the DC transfer error row
reads "not measured" below; the other four corners gave 0.41 to 0.74 mV.
The bench's budget is now 15 minutes, like ron's. Rerun alone at
ss_cold_5v5 on the idle machine (`signoff sim`, commit 5b8d138), dcerr read
0.725 mV in 3 min 38 s; the whole run has not been repeated since. The
run's wall time was over 45 minutes, above the CI's aim of 30 minutes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mux through every state, failed checks, typical corner | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Whole mux through every state, failed checks | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| On-path resistance, internal node to pad, signal 0.2 V to VDDIO - 0.2 V, either throw | at most 1200 | 671.07 | ohm | ss_cold_3v0 | 317.77 | 671.07 | met on the schematic |
| Isolation, off throw to pad, 10 MHz, 1 kohm source | at least 60 | 98.669 | dB | ss_cold_3v0 | 98.669 | 100.05 | met on the schematic |
| -3 dB bandwidth, 1 kohm source, 10 pF pad load | at least 3 | 9.5302 | MHz | ss_cold_3v0 | 9.5302 | 11.252 | met on the schematic |
| DC transfer error, 1 kohm source, 10 Mohm load and off-throw leakage included | at most 3 |  | mV |  |  |  | not measured |
| Break-before-make gap in a whole-mux throw change, controller gates acting | at least 5 | 13.482 | ns | ff_cold_5v5 | 13.482 | 49.187 | met on the schematic |
| Break-before-make gap, mismatch samples at the fastest corner | at least 5 | 13.401 | ns | ff_cold_5v5 sample 7 | 13.401 | 13.543 | met on the schematic |
| Pad within 0.1 % of its final value after a throw change, from the select edge | at most 1000 | 717.06 | ns | ss_cold_3v0 | 662.14 | 717.06 | met on the schematic |
| Static current, VDDIO plus VCORE, test mode, clock stopped | at most 2 | 0.081156 | uA | tt | 0.081156 | 0.081156 | met on the schematic |
| Off-state pad leakage at 125 C | at most 10 | 9.9352 | nA | ff_cold_5v5 temp=125 | 4.822 | 9.9352 | met on the schematic (stretch) |
| Time with any throw closed during power-up in either supply order, controller locked | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Time with any throw closed during power-up in either supply order, mismatch samples | at most 0 | 0 | ns | tt sample 1 | 0 | 0 | met on the schematic |
| Verilog-A model against the transistors, mid-scale on-resistance | at most 10 |  | % |  |  |  | not measured |
| Controller self-checking bench, failed checks | at most 0 |  | checks |  |  |  | not measured |
| Controller reset test in Icarus, outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Controller proof, input sequences that reach both-on | at most 0 |  | traces |  |  |  | not measured |
| Controller after routing, worst setup slack over slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Controller after routing, worst hold slack over slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Controller after routing, router and antenna violations | at most 0 |  | violations |  |  |  | not measured |
| Current drawn from IN_A or IN_B while a tester forces +100 uA and -100 uA in continuity | at most 10 | 0.69527 | uA | ff_hot_5v5 | 0.49815 | 0.69527 | met on the schematic |
| Current drawn from IN_A or IN_B with +100 uA or -100 uA forced in continuity, settled (operating points and a 1 ms hold) | at most 10 | 1.6964 | uA | ff_hot_5v5 | 0.008977 | 1.6964 | met on the schematic |
| Largest gate-to-channel voltage of any device of the gp2 drive while +100 uA and -100 uA are forced in continuity, whole mux | at most 5.5 | 4.6549 | V | ss_cold_5v5 | 2.4304 | 4.6549 | met on the schematic |
| Break-before-make gap in a whole-mux throw change at the 50 MHz controller clock | at least 5 | 13.492 | ns | ff_cold_5v5 | 13.492 | 49.163 | met on the schematic |
| Pad within 0.1 % of its final value after a throw change at the 50 MHz controller clock, from the select edge | at most 1000 | 389 | ns | ss_cold_3v0 | 331.39 | 389 | met on the schematic |
| Pad voltage when each throw makes after park, 50 MHz controller clock | at most 10 | 11.558 | mV | ff_hot_5v5 | 6.758 | 11.558 | missed on the schematic |
| Time the VCORE-absent flag is released while VCORE is below 1.0 V, over both power-up orders, power-down and VCORE dropouts, whole mux | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Throws that fail to pass their input after power-up and after each VCORE dropout, whole mux | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Time the VCORE-absent flag is released while VCORE is below 1.0 V, VDDIO ramps of 1 us, 20 us and 10 ms, detector block | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| VCORE at which the VCORE-absent flag releases on a slow VCORE ramp, detector block | at most 1620 | 1592.9 | mV | ss_cold_5v5 | 1199.6 | 1592.9 | met on the schematic |

## Layout

joitap_core (both throws, R_series and the pad shunt) is drawn by
layout/core.tcl from the kit's device generators: 62.4 um x 39.7 um,
2477 um^2. The two throws are mirror images about the COM strap, and each
isolated p-well sits in its own deep n-well ring. signoff/core.toml signs it
off on its own (DRC, LVS, extraction and its on-path resistance at tt,
ss_cold_3v0 and ff_hot_5v5), and doc/core.png, made by `make core-png`, shows
it.

## Known limits

- In continuity with +100 uA forced, COM sits 0.5 to 0.93 V above VDDIO, so
  the p+ of TG2's PMOS at COM is forward biased into its n-well. Its channel
  stays off, but the lateral PNP from that p+ to the p+ at mid is in no
  model of the kit and is not simulated.
- The VCORE-absent flag releases at 1.20 V (tt) to 1.59 V (ss_cold_5v5) of
  VCORE on a slow ramp, 27 mV under the lowest valid VCORE at ss_cold_5v5.
  On a 3 us VCORE fall at tt it returns at 1.015 V, 15 mV above the 1.0 V
  that the detector rows hold. Mismatch of the detector is not simulated on
  its own bench.
- At VDDIO 5.5 V every switch that is on sits at the 5.5 V gate rating, and
  gate lines coupled above VDDIO on a throw change exceed it by up to 0.15 V
  for a few nanoseconds (row gate_channel_stress, listed in signoff/pending,
  with three attempts in doc/attempts/). A gate supply clamped below VDDIO
  at the top of the range is the mend.
- With VDDIO absent and an input live, the PMOS gates sit at 0 V and every
  transmission gate conducts. VDDIO must be up before any input is driven.

## Running it

Two commands set up and run everything on a fresh machine, from the
repository's root:

| command | what it does |
|---|---|
| `bash scripts/setup.sh && make sim` | the main job: the whole mux through every state at the typical corner, every analog block as transistors and the controller as kit cells |
| `bash scripts/setup.sh && make test` | build, the project's own tests, `signoff run` on every configuration in signoff/, then the open items |

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of this repository. It runs the benches at every corner
and with mismatch, and holds each figure to the specification. Only a final
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which `make test` prints. It also needs
ngspice, OpenVAF, Yosys, Icarus Verilog, SymbiYosys with Yices, OpenROAD
with its flow scripts under FLOW_HOME, Magic, Netgen, KLayout and the sky130A
kit under PDK_ROOT.

Records too long for CI are make targets, run by hand:

| target | what it does |
|---|---|
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges (doc/crossings.md) |
| `make model-records` | on-resistance in 1 mV steps and the frequency response from the Verilog-A model, at every corner (doc/model.md) |
| `make datasheet-plots` | the datasheet's plots from a sign-off run (needs matplotlib) |
| `make core-png` | the picture of the drawn core |

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| layout/ | the Magic script that draws joitap_core |
| rtl/ | the controller, SystemVerilog |
| models/ | the Verilog-A model of the core |
| flow/ | the OpenROAD flow's configuration and constraints for the controller |
| benches/ | ngspice decks, one for each bench, and the parts they share (.inc) |
| scripts/ | synthesis and netlisting, the model bench and its fit, the flow's figures, the transition measurement, the stress report, the crossings runs and the pictures |
| mk/ | make targets by topic, included by the Makefile |
| signoff/ | the configurations, the locked limits and the open items |
| tests/ | the project's own tests; ctrl/ holds the controller's benches and proof, cases/ and fixtures/ their inputs, faults/ the planted faults |
| doc/ | the datasheet, the stress report, the model, the design review, the design failure notes, the crossings record, the attempts at unmet rows and the pictures |
