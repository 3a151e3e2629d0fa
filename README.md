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
                                                    joitap_esd: diode to nw_c, diode and clamp from VSS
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

The pad front end tolerates a missing or ramping VDDIO. Each input has an
n-well of its own (nw_a, nw_b), and COM and the pad share nw_c. A VDDIO-valid
detector (vok) gates every make and shunt request, and a keeper powered from
the highest well holds every switch gate off while vok is low. Each input's
well sits at the higher of VDDIO and its pin: a subthreshold comparator of
pin against VDDIO (joitap_handover) hands the well from its VDDIO tie (P1) to
a weak pfet from the pin (P3) once the pin passes VDDIO by 55 to 90 mV, make
before break, so an input may stand above VDDIO, or be live with VDDIO
absent, with its throw open and draw only nanoamps. nw_c stays on VDDIO
while vok is high, because continuity reads the pad's up-diode into VDDIO.

## States

| code | state | throw A | throw B | mid shunts | pad shunt |
|---|---|---|---|---|---|
| 00 | park (reset, locked, VCORE absent) | open | open | both on | on |
| 01 | throw A | closed | open | B on | off |
| 10 | throw B | open | closed | A on | off |
| 11 | continuity | open | open | off | off |

## Results

Every figure below was made by `bash .ci/run` (which runs `make test`) on a
clean clone of commit 344a101, on this 8-core machine with an empty HOME and
the lock beside it, started 2026-12-26 04:45 UTC (run D). The run took
76 min 10 s of wall time and 511 CPU minutes, inside the CI's 120 minutes
but far above the aim of 150 CPU minutes (listed as ci_time).
signoff/core.toml, the drawn core alone, ended in SIGNOFF PASS.
signoff/joitap.toml met 56 of its 68 spec items with every miss listed in
signoff/pending and caught all four planted faults, so it ended in SIGNOFF
OPEN and `make test` passed. The commits after it change only documents.

Run D sweeps on-resistance, DC error and pad leakage with slow transient
ramps, where run C of commit 318093d swept them with .dc, its over-voltage
deck steps finely only across the hand-over, and its start-up deck runs the
settled stretches at reltol 1e-3. Those figures moved by 0.2 % at most,
except the hand-over band, which run C read as 26.5 uA at tt on 0.2 us
steps and run D reads as 7.34 uA at ff_cold_5v5, so that row is now met.

joitap_core is simulated from its extracted layout (capacitance only); the
controller runs as kit cells from the netlist that OpenROAD's write_cdl
writes, and the shifters, driver, wells, hand-overs, keeper, detectors, ESD
cell and the junction devices of the top are schematic. signoff words every
row of this kind-models configuration "on the schematic" all the same. Rows
run at the five corners of the specification (tt, ss_cold_3v0, ss_cold_5v5,
ff_cold_5v5, ff_hot_5v5) and with 8 fixed-seed mismatch samples where a row
asks for them. The model, controller and flow rows are judged once. A row
with "not measured" lost one or more corners to a deck that stopped; its
figures are those of the corners that ran.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mux through every state, failed checks, typical corner | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Whole mux through every state, failed checks | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| On-path resistance, internal node to pad, signal 0.2 V to VDDIO - 0.2 V, either throw | at most 1200 | 672.1 | ohm | ss_cold_3v0 | 317.88 | 672.1 | met on the schematic |
| Isolation, off throw to pad, 10 MHz, 1 kohm source | at least 60 | 99.177 | dB | ss_cold_3v0 | 99.177 | 100.65 | met on the schematic |
| -3 dB bandwidth, 1 kohm source, 10 pF pad load | at least 3 | 9.5645 | MHz | ss_cold_3v0 | 9.5645 | 11.268 | met on the schematic |
| DC transfer error, 1 kohm source, 10 Mohm load and off-throw leakage included | at most 3 | 0.74373 | mV | ff_hot_5v5 | 0.41063 | 0.74373 | met on the schematic |
| Break-before-make gap in a whole-mux throw change, controller gates acting | at least 5 | 13.284 | ns | ff_cold_5v5 | 13.284 | 48.971 | met on the schematic |
| Break-before-make gap, mismatch samples at the fastest corner | at least 5 | 13.111 | ns | ff_cold_5v5 sample 1 | 13.111 | 13.396 | met on the schematic |
| Pad within 0.1 % of its final value after a throw change, from the select edge | at most 1000 | 717.06 | ns | ss_cold_3v0 | 657.99 | 717.06 | met on the schematic |
| Static current, VDDIO plus VCORE, test mode, clock stopped | at most 2 | 0.38587 | uA | tt | 0.38587 | 0.38587 | met on the schematic |
| Off-state pad leakage at 125 C | at most 10 | 9.936 | nA | ff_cold_5v5 temp=125 | 4.8283 | 9.936 | met on the schematic (stretch) |
| Time with any throw closed during power-up in either supply order, controller locked | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Time with any throw closed during power-up in either supply order, mismatch samples | at most 0 | 0 | ns | tt sample 1 | 0 | 0 | met on the schematic |
| Verilog-A model against the transistors, mid-scale on-resistance | at most 10 | 3.41 | % | ss_cold_3v0 | 1.284 | 3.41 | met |
| Controller self-checking bench, failed checks | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Controller reset test in Icarus, outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Controller proof, input sequences that reach both-on | at most 0 | 0 | traces | tt | 0 | 0 | met |
| Controller after routing, worst setup slack over slow and fast corners | at least 0 | 13.305 | ns | tt | 13.305 | 13.305 | met |
| Controller after routing, worst hold slack over slow and fast corners | at least 0 | 0.0935 | ns | tt | 0.0935 | 0.0935 | met |
| Controller after routing, router and antenna violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Current drawn from IN_A or IN_B while a tester forces +100 uA and -100 uA in continuity, stepped in 10 ns and held 1 us, IN_A at 1.2 V, IN_B at VDDIO - 1.0 V, whole mux | at most 10 | 0.74121 | uA | ff_hot_5v5 | 0.47859 | 0.74121 | met on the schematic |
| Current drawn from IN_A or IN_B with +100 uA or -100 uA forced in continuity, settled (operating points and a 1 ms hold) | at most 10 | 0.91973 | uA | ff_hot_5v5 | 0.012929 | 0.91973 | met on the schematic |
| Rise of nw_c above VDDIO while +100 uA is forced in continuity, settled | at most 20 | 17.306 | mV | ss_cold_3v0 | 8.4656 | 17.306 | met on the schematic |
| Largest gate-to-channel voltage of any device of the gp2 drive while +100 uA and -100 uA are forced in continuity, whole mux | at most 5.5 | 5.4998 | V | ff_hot_5v5 | 3.0072 | 5.4998 | met on the schematic |
| Break-before-make gap in a whole-mux throw change at the 50 MHz controller clock | at least 5 | 13.293 | ns | ff_cold_5v5 | 13.293 | 48.935 | met on the schematic |
| Pad within 0.1 % of its final value after a throw change at the 50 MHz controller clock, from the select edge | at most 1000 | 387.73 | ns | ss_cold_3v0 | 331.38 | 387.73 | met on the schematic |
| Pad voltage when each throw makes after park, 50 MHz controller clock | at most 10 | 5.669 | mV | ff_cold_5v5 | 4.088 | 5.669 | met on the schematic |
| Time the VCORE-absent flag is released while VCORE is below 1.0 V, over both power-up orders, power-down and VCORE dropouts, whole mux | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Throws that fail to pass their input after power-up and after each VCORE dropout, whole mux | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Current from VCORE while it is up and VDDIO is still at 0 V, settled, whole mux | at most 2 | 0.089512 | uA | ff_hot_5v5 | 0.00077805 | 0.089512 | met on the schematic |
| Time the VCORE-absent flag is released while VCORE is below 1.0 V, VDDIO ramps of 1 us, 20 us and 10 ms, detector block | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| VCORE at which the VCORE-absent flag releases on a slow VCORE ramp, detector block | at most 1620 | 1470.9 | mV | ff_hot_5v5 | 1249.6 | 1470.9 | met on the schematic |
| Time vok is high with VDDIO below 1.5 V or low while VDDIO is held, VDDIO ramps of 1 us, 20 us and 10 ms, detector block | at most 0 | 0 | ns | tt | 0 | 0 | met |
| vok edges beyond one rise and one fall on each VDDIO ramp, detector block (a missing edge is negative) | at least 0, at most 0 | 0 | edges | tt | 0 | 0 | met |
| VDDIO at which vok rises on a 10 ms ramp, detector block | at least 2000, at most 2850 | 2580.6 | mV | ss_cold_5v5 | 2349.1 | 2580.6 | met |
| VDDIO at which vok falls on a 10 ms ramp, detector block | at least 1900 | 2141.2 | mV | ff_hot_5v5 | 2141.2 | 2454.4 | met |
| Rising less falling trip of vok, detector block | at least 100, at most 400 | 124.09 | mV | ss_cold_3v0 | 124.09 | 207.85 | met |
| VDDIO-valid detector current from VDDIO, held at its value, settled transient | at most 600 | 205.97 | nA | ff_hot_5v5 | 87.738 | 205.97 | met |
| Current into PAD, VDDIO held at 0 V or open, VCORE at 0 V or its value, each pin held at 0 V, 5.5 V or open, at the end of a hold | at most 1 | 0.023407 | uA | ff_hot_5v5 | 0.0056584 | 0.023407 | met on the schematic |
| Current from IN_A or IN_B, VDDIO held at 0 V or open, VCORE at 0 V or its value, each pin held at 0 V, 5.5 V or open, at the end of a hold | at most 0.1 | 0.014642 | uA | ff_hot_5v5 | 0.0053297 | 0.014642 | met on the schematic |
| Current fed into VDDIO held at 0 V by the pins over the held cases, at the end of a hold | at most 1 | 0.0045895 | uA | ff_hot_5v5 | 0.0010988 | 0.0045895 | met on the schematic |
| Current through VCORE at 0 V or its value over the held cases with VDDIO absent, at the end of a hold | at most 2 | 0.00014413 | uA | ff_hot_5v5 | 5.67e-05 | 0.00014413 | met on the schematic |
| Series switches whose gate-to-source voltage passes its threshold at any instant of the held cases, operating points included | at most 0 | 2 | switches | ff_cold_5v5 | 0 | 2 | missed on the schematic |
| Largest gate-to-channel voltage of any device of the analog part over the held cases | at most 5.5 | 5.5 | V | tt | 5.5 | 5.5 | met on the schematic |
| Current into PAD, VDDIO held at 0 V or open, VCORE at 0 V or its value, PAD and the inputs swept from 0 to 5.5 V alone, together and one against the others at 0 V or open, largest over each sweep | at most 1 |  | uA |  |  |  | not measured |
| Current from IN_A or IN_B over the same sweeps, largest over each sweep | at most 0.1 |  | uA |  |  |  | not measured |
| Current fed into VDDIO held at 0 V by the pins over the sweeps | at most 1 |  | uA |  |  |  | not measured |
| Current through VCORE at 0 V or its value over the sweeps with VDDIO absent | at most 2 |  | uA |  |  |  | not measured |
| Series switches whose gate-to-source voltage passes its threshold at any instant of the sweeps | at most 0 |  | switches |  |  |  | not measured |
| Largest gate-to-channel voltage of any device of the analog part over the sweeps | at most 5.5 |  | V |  |  |  | not measured |
| Largest current from IN_A or IN_B, both throws open, at any instant of VDDIO ramps of 10 ms up to its value and back, with PAD or IN_A at VDDIO - 0.2 V or IN_A at 5.3 V | at most 10 |  | uA |  |  |  | not measured |
| Series switches whose gate-to-source voltage passes its threshold at any instant of VDDIO ramps of 1 us and 10 ms with a pin held, or from 1 us after vok falls while VDDIO falls from 3.0 V or drops from 5.5 to 4.5 V with throw A closed | at most 0 |  | switches |  |  |  | not measured |
| Largest gate-to-channel voltage of any device of the analog part over the VDDIO ramps, the fall and the brown-out, integrated with gear | at most 5.5 |  | V |  |  |  | not measured |
| Current into PAD, VDDIO held at 1.6, 2.0 and 2.4 V with VCORE up, PAD at 5.5 V, one input at 1 V and the other at 0 V, at the end of a hold | at most 1 | 0.016754 | uA | ff_hot_5v5 | 0.0019521 | 0.016754 | met on the schematic |
| Current from IN_A or IN_B with VDDIO partly up over the same cases, at the end of a hold | at most 0.1 | 0.0059925 | uA | ff_hot_5v5 | 0.00019521 | 0.0059925 | met on the schematic |
| Current through VDDIO, either way, with VDDIO partly up over the same cases, at the end of a hold | at most 1 | 0 | uA | tt | 0 | 0 | met on the schematic |
| Current through VCORE with VDDIO partly up over the same cases, at the end of a hold | at most 2 | 0.00010849 | uA | ff_hot_5v5 | 2.754e-05 | 0.00010849 | met on the schematic |
| Series switches whose gate-to-source voltage passes its threshold at any instant with VDDIO partly up | at most 0 | 0 | switches | tt | 0 | 0 | met on the schematic |
| Largest gate-to-channel voltage of any device of the analog part with VDDIO partly up | at most 5.5 | 5.4994 | V | ff_cold_5v5 | 5.4989 | 5.4994 | met on the schematic |
| Current from an input at least 1 V above VDDIO held at 3.0 or 4.5 V, throws open in park, over a slow sweep and at the end of a hold at 5.5 V | at most 0.1 | 0.038934 | uA | ff_hot_5v5 | 0.017 | 0.038934 | met on the schematic |
| Largest current from an input swept up and down between VDDIO - 0.4 V and VDDIO + 1 V, VDDIO held at 3.0 or 4.5 V, throws open in park | at most 10 | 7.3388 | uA | ff_cold_5v5 | 3.2484 | 7.3388 | met on the schematic |
| Current fed into VDDIO held at 3.0 or 4.5 V while an input stands at or above it | at most 1 | 0 | uA | tt | 0 | 0 | met on the schematic |
| Series switches whose gate-to-source voltage passes its threshold at any instant with an input above a valid VDDIO in park | at most 0 | 0 | switches | tt | 0 | 0 | met on the schematic |
| Largest gate-to-channel voltage of any device of the analog part with an input above a valid VDDIO | at most 5.5 | 5.4998 | V | ff_cold_5v5 | 5.4996 | 5.4998 | met on the schematic |
| Current from IN_A or IN_B at 0 V or 5.5 V while the tester forces -100 uA out of PAD, or +100 uA clamped at 6.0 V, every supply at 0 V | at most 10 | 0.9947 | uA | ff_hot_5v5 | 0.022754 | 0.9947 | met on the schematic |
| Series switches whose gate-to-source voltage passes its threshold at any instant of the open/short test with every supply at 0 V | at most 0 | 0 | switches | tt | 0 | 0 | met on the schematic |
| Largest gate-to-channel voltage of any device of the analog part over the open/short test with every supply at 0 V | at most 5.5 | 6.0226 | V | tt | 6.0015 | 6.0226 | missed on the schematic |
| Peak current in R_series per um of width over each throw change, from the STATE edge over 1 us (res_high_po rating) | at most 0.5 | 0.34051 | mA/um | ff_cold_5v5 | 0.15237 | 0.34051 | met on the schematic |
| Largest gate-to-channel voltage of the core's switches and the gp2 drive over throw changes and over continuity with +100 uA and -100 uA forced | at most 5.5 | 5.6159 | V | ss_cold_5v5 | 3.3878 | 5.6159 | missed on the schematic |

The datasheet (doc/datasheet.md) takes its power-down figures from run C
and its hand-over band from run D; its other electrical figures and the
stress report (doc/stress.md) are from the earlier run of commit e8be6a6 and
say so.

## Layout

joitap_core (both throws, R_series and the pad shunt) is drawn by
layout/core.tcl from the kit's device generators: 65.4 um x 37.7 um,
2466 um^2. The two throws are mirror images about the COM strap, and each
isolated p-well sits in its own deep n-well ring. signoff/core.toml signs it
off on its own (DRC, LVS, extraction and its on-path resistance at tt,
ss_cold_3v0 and ff_hot_5v5), and doc/core.png, made by `make core-png`, shows
it.

## Known limits

- The VCORE-absent detector releases park at 1.25 V (tt) to 1.47 V
  (ff_hot_5v5) of VCORE on a slow ramp, and at 1.18 to 1.47 V over the
  crossings of the ranges. Its flag returns only 4 mV above 1.0 V on a 3 us
  VCORE fall at sf_cold_5v5, and in 30 mismatch samples at that crossing
  (not a locked corner) 10 let it go for up to 480 ns. It draws 190 to
  720 nA from VDDIO.
- The pad leakage at 125 C reads 13.5 nA at the sf crossings, above the
  10 nA of its stretch row (doc/crossings.md).
- At VDDIO 5.5 V every switch that is on sits at the 5.5 V gate rating, and
  gate lines coupled above VDDIO on a throw change exceed it by up to 0.15 V
  for a few nanoseconds (row gate_channel_stress, listed in signoff/pending,
  with three attempts in doc/attempts/). The mend planned with the four
  throws switches the COM-to-gp2 coupling in only in continuity.
- An input may stand above VDDIO, or be live with VDDIO absent or partly
  up, with its throw open, and then draws tens of nanoamps at most once
  settled. Where the comparator hands the well back from the pin to VDDIO
  at 4.5 V the input draws a spike of a few ns, 7.34 uA at ff_cold_5v5 in
  run D against the 10 uA limit (7.2 to 7.9 uA in scratch runs there with
  the step corners shifted). As vok
  rises on a 10 ms VDDIO ramp with an input at 5.3 V the mid shunts ground
  their floating p-wells and the input supplies a few hundred fC within
  tens of ns (253 uA on the ramp deck's 2 us steps at ff_hot_5v5, 29 uA
  in a scratch run with 100 ns steps at ff_cold_5v5), a row listed in
  signoff/pending. A pad above a valid VDDIO conducts into VDDIO through
  its up-diode, as in continuity, and is left to the tester.
- With VDDIO absent a pin at 5.5 V stands across every gate held at VSS
  that faces it, so those devices sit at the 5.5 V rating, and the wells
  settling after a sweep lift a pin a fraction of a millivolt above its
  source (5.5008 to 5.5014 V). On the 1 us VDDIO ramps driver nodes are
  kicked above VDDIO for about 0.5 ns as vok rises (6.32 V at ff_hot_5v5).
  Both rows are listed.
- The tester's open/short test with every supply at 0 V finds no diode for
  +100 uA, so the tester must clamp the pad at its absolute maximum with
  VDDIO absent, 6.0 V (datasheet). At that clamp the gates that face the
  pad stand 6.0 V from their channels, above their 5.5 V rating, which is a
  stress for the duration of the test.
- The power-down decks stop with a timestep too small in some cases at
  some corners (the pad sweeps at ff_cold_5v5, the VDDIO ramps and fall at
  ss_cold_3v0, ss_cold_5v5 and ff_cold_5v5), so their rows are listed as
  not measured there.
- The power-down decks read the wells, keeper, hand-over and detectors as
  schematic; their layout is not drawn.

The lateral PNP at TG2's p+ in continuity, listed here before, was checked
and refuted in the review of version 1 as built (doc/design_review.rst): the
forward current into the n-wells at COM is 0.5 to 2.1 uA in all at +100 uA,
so even an alpha of 1 puts at most about 2 uA into an input, against 10 uA.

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
| `make pad-force` | the tester's +100 uA force on an unpowered part, swept towards 8 V at ff_hot_5v5 and ss_cold_3v0 (the datasheet's absolute maximum of PAD) |

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one block a file, hand-written SPICE (joitap_handover, the input wells' hand-over, is included by the well block) |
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
