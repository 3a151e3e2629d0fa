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

The figures of this change come from `bash .ci/run` on a clean clone of
commit f609257; its table is added here when that run ends. Until then the
per-bench figures are in doc/failures.md and signoff/pending.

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
- When the pad shunt opens at VDDIO 5.5 V its charge steps the 10 pF pad
  11 to 12 mV below VSS, and the pad is still there when the next throw
  makes (row pad_at_make_50mhz, listed in signoff/pending).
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
ngspice, Yosys, Icarus Verilog, Magic, Netgen, KLayout and the sky130A kit
under PDK_ROOT. `make crossings` reruns the shortest bench of each block at
the crossings of the specification's ranges, outside CI (doc/crossings.md).

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| layout/ | the Magic script that draws joitap_core |
| rtl/ | the controller, SystemVerilog |
| benches/ | ngspice decks, one for each bench, and the parts they share (.inc) |
| scripts/ | synthesis, netlist conversion, the transition measurement, the crossings runs and the core's picture |
| signoff/ | the configurations, the locked limits and the open items |
| tests/ | the project's own tests; cases/ holds their inputs, faults/ the planted faults |
| doc/ | the design review table, the design failure notes, the crossings record and the core's picture |
