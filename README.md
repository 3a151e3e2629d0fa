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
  +------------+ code[1:0]  +----------+ c0,c1  +------------------+ gn_a gp_a sh_a
  | joitap_ctrl|----------->| 2 x      |------->| joitap_bbm       |----------------+
  | (hd cells) |            | joitap_ls|<-vlow--| decode + BBM     | gn_b gp_b sh_b |
  +------------+            +----------+        | VCORE-absent     | sh_p           |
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

## States

| code | state | throw A | throw B | mid shunts | pad shunt |
|---|---|---|---|---|---|
| 00 | park (reset, locked, VCORE absent) | open | open | both on | on |
| 01 | throw A | closed | open | B on | off |
| 10 | throw B | open | closed | A on | off |
| 11 | continuity | open | open | off | off |

## Results

RESULTS_TABLE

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
ngspice, Yosys, Icarus Verilog and the sky130A kit under PDK_ROOT.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| rtl/ | the controller, SystemVerilog |
| benches/ | ngspice decks, one for each bench of signoff/joitap.toml |
| scripts/ | synthesis, netlist conversion and the transition measurement |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | the project's own tests; cases/ holds their inputs |
| doc/ | the design review table and the design failure notes |
