# Joitap datasheet

Joitap is a two-throw analog test multiplexer with its pad front end, on
SKY130, for power-management chips. A production tester unlocks it with a
key and then reads one of two internal nodes (IN_A, IN_B), such as the
reference and a scaled battery sense, at one shared pad. The signal path is
passive: two reflective series-shunt throws, a 200 ohm poly series resistor
and dual diodes at the pad. A 1.8 V controller selects the state, and a
break-before-make driver in the VDDIO domain decodes it, so no code,
glitch or power-up value of the control path can close both throws.

Supplies are VDDIO 3.0 to 5.5 V and VCORE 1.62 to 1.98 V, from -40 to 125 C.
Errors are untrimmed.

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

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDIO | supply | | 3.0 to 5.5 V, the signal path, level shifters, decode and drivers |
| VCORE | supply | | 1.62 to 1.98 V, the controller |
| VSS | ground | | common ground and substrate |
| PAD | analog | VDDIO | test pad, 10 pF and 10 Mohm of tester load assumed; its up-diode goes to nw_c, so it may be driven with VDDIO absent |
| IN_A, IN_B | analog | VDDIO | internal nodes, 0.2 V to VDDIO - 0.2 V, source impedance 1 kohm assumed; each has a well of its own, so it may be live at up to 5.5 V with VDDIO absent, or above VDDIO while its throw is open |
| CLK | input | VCORE | controller clock, 20 to 50 MHz; it may stop while a state is held |
| RST_N | input | VCORE | asynchronous reset, active low, forces park |
| KEY[3:0] | input | VCORE | unlock key, 4'hA |
| STATE[1:0] | input | VCORE | requested state, taken only while unlocked |

## States

| STATE | State | Throw A | Throw B | Mid shunts | Pad shunt | PAD reads |
|---|---|---|---|---|---|---|
| 00 | park | open | open | both on | on | VSS |
| 01 | throw A | closed | open | B on | off | IN_A |
| 10 | throw B | open | closed | A on | off | IN_B |
| 11 | continuity | open | open | off | off | the pad diodes under a forced current |

Park also holds during reset, while the controller is locked and while
VCORE is absent.

## Tester's entry sequence

KEY and STATE are synchronised by two flops each and taken only after two
equal samples, so a bit skew caught across one clock edge is never acted on.
Every change passes through six clock cycles of park (PARK_CYCLES). The
edges below count rising CLK edges after KEY or STATE have settled.

| Step | Tester action | Controller response | 20 MHz | 50 MHz |
|---|---|---|---|---|
| 1 | power both supplies in either order, RST_N low | park | | |
| 2 | release RST_N once both supplies are valid | park | | |
| 3 | KEY = 4'hA and STATE = target, together | unlock on the 4th edge, throw made on the 10th | 500 ns | 200 ns |
| 4 | STATE = new throw | park on the 5th edge, new throw made on the 11th | 550 ns | 220 ns |
| 5 | STATE = 11 from a throw | park on the 5th edge, continuity on the 11th | 550 ns | 220 ns |
| 6 | STATE = 00 from a throw or continuity | park on the 5th edge | 250 ns | 100 ns |
| 7 | STATE = a throw or 11 from settled park | made on the 5th edge | 250 ns | 100 ns |
| 8 | KEY other than 4'hA | park on the 5th edge, locked | 250 ns | 100 ns |

The times are edge counts times the clock period. The level shifters and
the break-before-make driver then take about 55 ns from the controller's code
edge to the make at ss_cold_3v0 (53 to 58 ns in a change bench run at that
corner), and the pad settles through the throw, R_series and 10 pF. From
the STATE edge to the pad within 0.1 % of its final value we measured 717 ns
at 20 MHz and 388 ns at 50 MHz, worst over the corners (rows settling and
settling_50mhz). The edge counts were read from an Icarus simulation of
rtl/joitap_ctrl.sv with the inputs applied between edges. The clock may stop
once the pad has settled, and the state holds without it.

## Power sequence

- VDDIO and VCORE may come up in either order. RST_N should be held low
  until both are valid. The VCORE-absent detector holds the decode in park
  while VCORE is below 1.25 to 1.50 V (over the corners, slow ramp),
  whatever the controller's outputs are, and clears both level shifters.
  No throw was closed at any instant of either power-up order, power-down
  or a VCORE dropout (startup bench, rows startup and startup_mismatch).
- With VCORE up and VDDIO still at 0 V, VCORE draws 0.8 nA (ss_cold_3v0),
  1.1 nA (tt) and 90 nA (ff_hot_5v5) once settled, and at most 0.14 uA
  while it rises (startup bench, run R, five corners).
  No VCORE node reaches a source or drain in the VDDIO domain.
- The VDDIO-valid detector asserts vok when VDDIO passes 2.35 to 2.58 V
  and releases it 0.12 to 0.21 V lower (vok bench, run R, 10 ms
  ramps). While vok is low every make and shunt request is off, and a
  keeper holds every switch gate off at its well or at VSS.
- PAD and the inputs may be driven anywhere from 0 to 5.5 V while VDDIO is
  absent (held at 0 V or open), ramping or partly up, with VCORE absent or
  up. An input may also stand above a valid VDDIO while its throw is open.
  What each pin then draws is given under Power-down below.
- Park needs VDDIO. With VDDIO absent the shunts are off too, so the pad is
  not shunted and follows whatever drives it.

## Power-down

Each pin has a well of its own. nw_c holds TG2's pfets, the gp2 drive and
the pad's up-diode. P1 ties it to VDDIO while vok is high, because
continuity reads the up-diode into VDDIO, and it follows COM while vok is
low. Each input's well (nw_a, nw_b) sits at the higher of VDDIO and its
pin:

- While vok is high and the pin is not above VDDIO, P1 holds the well at
  VDDIO, so on-resistance, thresholds and continuity are as with a well on
  VDDIO.
- Once the pin passes VDDIO by 50 to 100 mV, a comparator in the well
  (joitap_handover) opens P1 and a weak pfet from the pin, P3, holds the
  well at the pin. The trip is 55 mV at -40 C, 70 mV at 27 C and 90 mV at
  125 C, with about 25 mV of hysteresis, by arithmetic from the sizes. No
  run prints the trip itself.
- P1 and P3 hand over make-before-break. During the overlap the pin's
  excess over VDDIO drives a few uA through P3 and P1 into VDDIO.
- While VDDIO is absent, or partly up with vok low, each well follows its
  own pin through P2 (gate on VDDIO) and a second follower, whose gate sits
  a pfet threshold below VDDIO while VDDIO is partly up and near VSS while
  it is absent.

A pad above a valid VDDIO conducts through its up-diode into VDDIO, as in
continuity. That is over-voltage and is left to the tester. An input above
VDDIO is tolerated only while its throw is open. With its throw closed an
input must stay within the signal range, because the pad would otherwise
stand above VDDIO as well.

The table gives what each pin draws, as the largest reading over the five
corners, from run C (the hand-over band from run D). The limits are those
of the power-down rows: 1 uA into PAD, 0.1 uA from each input, 1 uA into
VDDIO and 2 uA from VCORE, and 10 uA from an input in the hand-over band
and at any instant of a 10 ms VDDIO ramp.

| Case | Conditions | PAD | Each input | Into VDDIO | VCORE | Deck |
|---|---|---|---|---|---|---|
| VDDIO absent, pins held | VDDIO at 0 V or open, VCORE at 0 V or up, each pin at 0 V, 5.5 V or open, end of the hold | 23.4 nA (ff_hot_5v5) | 14.6 nA (ff_hot_5v5) | 4.6 nA (ff_hot_5v5) | 0.14 nA (ff_hot_5v5) | pdown_held |
| VDDIO absent, pins swept | same supplies, pins swept from 0 to 5.5 V in 2 ms, alone, together or against the others at 0 V or open, largest over the sweep | 28.0 nA (ff_hot_5v5) | 35.3 nA (ff_hot_5v5) | 22.3 nA (ff_hot_5v5) | 0.85 nA (tt) | pdown_sweep, four corners |
| VDDIO partly up | VDDIO held at 1.6, 2.0 or 2.4 V with vok low, VCORE up, PAD at 5.5 V, one input at 1 V and the other at 0 V, end of a 300 us hold | 16.8 nA (ff_hot_5v5) | 6.0 nA (ff_hot_5v5) | none fed | 0.11 nA (ff_hot_5v5) | pdown_band |
| Input above a valid VDDIO | VDDIO held at 3.0 or 4.5 V, park, input 1 V or more above VDDIO up to 5.5 V, swept at 2 V/ms and held | | 38.9 nA (ff_hot_5v5) | none fed | | pdown_over |
| Hand-over band | same, input between VDDIO - 0.4 V and VDDIO + 1 V, swept up and down | | 7.34 uA (ff_cold_5v5, run D) | | | pdown_over |
| VDDIO ramps of 10 ms | VDDIO from 0 V to the corner's value and back, VCORE up, park, IN_A at VDDIO - 0.2 V or at 5.3 V | | 253 uA (ff_hot_5v5), missed | | | pdown_ramp, two corners |

- No series switch passed its threshold at any instant of any case that
  ran, except TG2's pfets at ff_cold_5v5 for an instant while all three
  pins rose together to 5.5 V with VDDIO open, both terminals of each
  moving together (row pdown_held_switches_on, not traced).
- An open VDDIO rose to at most 0.39 V while every pin rose to 5.5 V
  together (ff_cold_5v5, pdown_held) and then settled to microvolts.
- With VDDIO absent, a pin at 5.5 V stands across every gate held at VSS
  or VDDIO that faces it, so 5.5 V is the pins' absolute maximum in
  power-down. The held, band and over decks read 5.50 V at most, and the
  sweep deck 5.5008 to 5.5014 V, where the wells settling after a sweep
  lift a pin a fraction of a millivolt above its source.
- VDDIO held at 2.4 V was already above vok's trip at ff_hot_5v5, so there
  the pad at 5.5 V conducted into VDDIO through its up-diode, as in
  continuity. The band deck prints that case and leaves it out of its pad
  and VDDIO figures.
- In the hand-over band the input's current is a spike of a few ns where
  the well is handed back from the pin to VDDIO. The over deck holds its
  steps under 0.14 us across each crossing and, in run D, reads 3.25 uA at
  tt, 5.57 uA at the ss corners, 7.34 uA at ff_cold_5v5 and 5.67 uA at
  ff_hot_5v5 with VDDIO at 4.5 V, and at most 2.36 uA with VDDIO at 3.0 V.
  The reading depends on where the steps land on the spike: scratch runs at
  ff_cold_5v5 with the step corners shifted read 7.2 to 7.9 uA.
- On the 10 ms ramps with IN_A at 5.3 V the open throws drew 0.79 uA at tt
  and 253 uA at ff_hot_5v5, where vok rises with VDDIO near 2.35 V: the mid
  shunts then ground their isolated p-wells, which had floated a diode
  drop above VSS, and the p-well's junction to the deep n-well pulls the
  input's well, so the input supplies a few hundred fC within tens of ns.
  The deck reads that peak on 2 us steps; a scratch run at ff_cold_5v5
  with 100 ns steps read 29 uA. The ramp deck stopped with a timestep too
  small at ss_cold_3v0, ss_cold_5v5 and ff_cold_5v5 and gave no figure
  there.
- With PAD held at VDDIO - 0.2 V over the same ramps, the pad stands above
  a valid VDDIO on the way down. The inputs then took up to 23 uA near
  vok's fall at tt, a case that the ramp deck prints and keeps out of its
  row.
- On a VDDIO fall from 3.0 V in 10 ms with throw A closed on IN_A at 2.8 V,
  vok fell with VDDIO at 2.14 V (ff_hot_5v5) to 2.30 V (tt) and every make
  was released with it. IN_B drew at most 0.4 nA at the end.
- A VDDIO drop from 5.5 V to 4.5 V in 100 ns with throw A closed on IN_A
  at 5.3 V brought vok down with VDDIO at 4.57 to 4.93 V and back about
  1.0 to 1.6 us later. IN_B drew at most 1.3 nA at the end.
- Over the 1 us VDDIO ramps the largest gate-to-channel voltage is 6.32 V
  at ff_hot_5v5 and 5.54 V at tt, on driver nodes kicked above VDDIO for
  about 0.5 ns as vok rises (row pdown_ramp_gate_stress, not mended).

## Open/short test with every supply at 0 V

With every supply at 0 V, PAD has its down-diode to VSS but no diode to a
rail above it, because its up-diode goes to nw_c, which floats with the
pad. The tester's open/short test must follow this rule:

- Force -100 uA out of PAD. The pad then reads the down-diode, as in the
  table below. The mid nodes follow the pad below VSS and give TG1's nfet
  some gate drive, so each input carries up to 0.99 uA (ff_hot_5v5, inputs
  at 5.5 V), against the 10 uA that continuity allows.
- Force +100 uA only with the tester's clamp at 6.0 V or less. The forced
  current finds no diode, so the pad stands at the clamp and the reading
  tells nothing about the pin. With the clamp at 6.0 V the inputs carried
  at most 7.7 nA (ff_hot_5v5).

| Corner | PAD at -100 uA, inputs at 0 V | PAD at -100 uA, inputs at 5.5 V | Largest input current |
|---|---|---|---|
| tt | -0.649 V | -0.644 V | 0.28 uA |
| ss_cold_3v0, ss_cold_5v5 | -0.745 V | -0.735 V | 0.023 uA |
| ff_cold_5v5 | -0.736 V | -0.716 V | 0.098 uA |
| ff_hot_5v5 | -0.476 V | -0.476 V | 0.99 uA |

The readings are from the pdown_short deck in run C; its figure pad_v is
the lower of the two readings. The tester's force comes up over 10 us in
the deck.

PAD's absolute maximum with VDDIO absent is 6.0 V. The pad-force sweep
(outside CI, on the cells before the input wells' hand-over) forces +100 uA
with a compliance that rises towards 8 V. The highest PAD
level at which every input still takes leakage only is 6.6 V at ff, 125 C
(14 nA) and at ss, -40 C (1.5 nA), in 0.1 V steps. Above it TG2's pfet turns
on in a regenerative loop. Its gate gp2 is held at nw_c, which follows COM
only through long weak P2 devices, and impact ionisation of 17 to 33 uA per
throw pulls nw_c and gp2 0.45 to 0.83 V below COM, which turns TG2 on
harder. The current then runs from COM through TG2 and mid into each input
through a forward-biased junction, about 50 uA each. No modelled junction
breakdown is involved. The device currents behind this were read by an earlier version of the pad-force deck, which probed devices inside the core on the schematic; the deck now reads only the core's ports (pad, inputs, COM, nw_c, mid_a and gp2_a), because such names vanish in the extracted netlist. Once in that state, with 100 uA forced, the pad holds
at 6.73 V at ff, 125 C and 6.32 V at ss, -40 C. At tt a transient sweep
stops at 7.62 V, and the latched state holds the pad at 6.06 V.

A pad clamped at 6.0 V puts 6.0 V across the gates held at VSS that face
nw_c. The pdown_short deck reads 6.00 to 6.02 V there (P1's gate driver of
nw_c, run C), against the 5.5 V gate rating of the 5 V devices, so its row
pdown_short_gate_stress is missed by construction. The 6.0 V is a stress
limit for the duration of the test, not an operating level. In operation
PAD stays within 0 to 5.5 V whether VDDIO is up or not.

## Electrical characteristics

Every figure in this table is from run R (see the end of this note). "Extracted"
means that joitap_core was simulated from its extracted layout, with the
controller as kit cells and the shifters, driver, detector, ESD cell and the
junction devices of the top as schematic. The worst is taken over the five
corners (tt, ss_cold_3v0, ss_cold_5v5, ff_cold_5v5, ff_hot_5v5), at 125 C for
leakage, and over 8 mismatch samples where stated.

| Parameter | Conditions | Worst | Over the corners | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| On-path resistance, IN to PAD | 0.2 V to VDDIO - 0.2 V, either throw | 671 | 318 to 671 | at most 1200 | ohm | extracted |
| On-resistance flatness | worst less least over the range | 322 (ss_cold_3v0) | 71 to 322 | | ohm | extracted |
| Isolation, off throw to PAD | 10 MHz, 1 kohm source | 99.2 | 99.2 to 100.7 | at least 60 | dB | extracted |
| -3 dB bandwidth | 1 kohm source, 10 pF pad load | 9.56 | 9.56 to 11.27 | at least 3 | MHz | extracted |
| DC transfer error | 1 kohm source, 10 Mohm load, off-throw leakage | 0.74 | 0.41 to 0.74 | at most 3 | mV | extracted |
| Break-before-make gap | whole mux, 20 MHz | 13.28 | 13.28 to 48.97 | at least 5 | ns | extracted |
| Break-before-make gap | 8 mismatch samples, ff_cold_5v5 | 13.11 | 13.11 to 13.39 | at least 5 | ns | extracted |
| Break-before-make gap | whole mux, 50 MHz | 13.29 | 13.29 to 48.94 | at least 5 | ns | extracted |
| Settling to 0.1 % from the STATE edge | 20 MHz | 717 | 658 to 717 | at most 1000 | ns | extracted |
| Settling to 0.1 % from the STATE edge | 50 MHz | 388 | 331 to 388 | at most 1000 | ns | extracted |
| Static current, VDDIO plus VCORE | tt, clock stopped, held state | 0.364 | | at most 2 | uA | extracted |
| Off-state pad leakage | 125 C | 9.94 | 4.83 to 9.94 | at most 10 (stretch) | nA | extracted |
| Time with a throw closed at power-up | either order, locked, with 8 samples | 0 | 0 | 0 | ns | extracted |
| Input current in continuity | +100 uA and -100 uA stepped in 10 ns and held 1 us, IN_A at 1.2 V, IN_B at VDDIO - 1.0 V, whole mux | 0.74 | 0.48 to 0.74 | at most 10 | uA | extracted |
| Input current in continuity, settled | operating points and a 1 ms hold | 0.92 | 0.01 to 0.92 | at most 10 | uA | extracted |
| Pad at each make after park | 50 MHz | 5.67 | 4.12 to 5.67 | at most 10 | mV | extracted |
| VCORE at which park is released | slow VCORE ramp, detector bench | 1471 | 1250 to 1471 | at most 1620 | mV | schematic |
| Flag released below VCORE 1.0 V | ramps and dropouts, whole mux and detector | 0 | 0 | 0 | ns | extracted, schematic |
| Peak R_series current | each throw change, 1 us from STATE | 0.340 | 0.152 to 0.340 | at most 0.5 | mA/um | extracted |
| Gate to channel, core switches and gp2 drive | changes and continuity | 5.62 | 3.39 to 5.62 | at most 5.5 (missed) | V | extracted |
| Gate to channel, gp2 drive | continuity with +-100 uA forced, whole mux | 5.50 | 3.01 to 5.50 | at most 5.5 | V | extracted |
| Rise of nw_c above VDDIO | +100 uA forced in continuity, settled | 17.3 | 8.5 to 17.3 | at most 20 | mV | extracted |
| VCORE current, VDDIO at 0 V | VCORE up first, settled, whole mux | 0.090 | 0.001 to 0.090 | at most 2 | uA | extracted |
| VDDIO at which vok rises, falls | 10 ms ramps, detector block | 2.58, 2.14 | 2.35 to 2.58, 2.14 to 2.45 | 2.0 to 2.85, at least 1.9 | V | schematic |
| vok hysteresis | rising less falling trip | 124 | 124 to 208 | 100 to 400 | mV | schematic |
| vok glitches and extra edges | VDDIO ramps of 1 us, 20 us, 10 ms | 0 | 0 | 0 | | schematic |
| VDDIO-valid detector current | VDDIO held, settled | 206 | 88 to 206 | at most 600 | nA | schematic |
| Model error, mid-scale on-resistance | against the extracted core | 3.41 | 1.28 to 3.41 | at most 10 | % | model |
| Controller checks, unknown outputs, both-on traces | bench, reset test, proof | 0, 0, 0 | | 0 | | RTL |
| Controller setup and hold slack | routed, slow and fast, 5 % derate, 50 MHz | 13.30 and 0.094 | | at least 0 | ns | routed |
| Controller routing violations | router and antenna | 0 | | 0 | | routed |

A force that ramps over microseconds draws more from an input at the low
end of the signal range, while the pad passes VDDIO, than either continuity
row gives.

The gate-to-channel row of the changes and continuity is not met at the
5.5 V corners. The electrical stress report gives the stress figures by
corner, and the notes of attempts give what was tried. The power-down rows of
run R came from the single pdown bench, before the input wells' hand-over,
and are replaced by the figures of run C under Power-down. With the
hand-over, run C read 0.386 uA of static current at tt, VDDIO plus VCORE
(mux bench), against 2 uA.

## Test engineer's figures

These figures and the curves below are from run S, the sign-off run of
version 1, before the wells, keeper and VDDIO-valid detector were added,
and were not read again from run R.

| Figure | Conditions | Worst | Over the corners | Unit | Source |
|---|---|---|---|---|---|
| Charge onto the pad when the pad shunt opens | 10 pF pad, from park, 20 and 50 MHz | -0.057 (ff_cold_5v5) | -0.033 to -0.057 | pC | extracted |
| Charge onto the pad when a throw makes | fall of the pad within 5 ns of the make, times 10 pF | -0.080 (ss_cold_3v0) | -0.004 to -0.080 | pC | extracted |
| On-resistance flatness | worst less least, 0.2 V to VDDIO - 0.2 V | 322 (ss_cold_3v0) | 71 to 322 | ohm | extracted |
| Ron x Coff of a throw | mid-scale, gates only, Coff = cds/2 | 6.35 (ss_cold_3v0) | 1.50 to 6.35 | ps | model |
| VDDIO current peak over a change | stress bench, 50 MHz | 3.22 (ff_cold_5v5) | 1.09 to 3.22 | mA | extracted |
| VDDIO charge over a change | 1 us from STATE | 20.8 (ss_cold_5v5) | 8.8 to 20.8 | pC | extracted |
| Vertical NPN collector current | largest, at an n+ drain in an isolated p-well | 0.47 (ss_cold_5v5) | 0.20 to 0.47 | mA | extracted |

- Both charges pull the pad below VSS. The first is the pad shunt's channel
  and overlap charge (pad at the make, 10 pF times pad_make_mv of the change
  and change50 benches). The second is the net charge of a throw's gate swing,
  read as the pad's fall within 5 ns of the make (pad_kick_mv). A rise of the
  pad at the make can't be told from the signal, so that figure is a lower
  bound on the charge.
- The throw's figure of merit is its on-resistance at mid-scale without
  R_series, (ron_mid_model_ohm - rs_ohm), times the series off capacitance of
  its two gates, cds/2, from the model bench's parameters. This is the figure
  that an SOI switch design optimises (RF Switch Design, Major Qualifying
  Project, Worcester Polytechnic Institute, section 4.1.4). By corner it is 5.09 ps (tt), 6.35 ps (ss_cold_3v0), 1.95 ps
  (ss_cold_5v5), 1.50 ps (ff_cold_5v5) and 2.54 ps (ff_hot_5v5).
- The on-resistance peaks near the crossover of the NMOS and the PMOS, at
  2.0 V at ss_cold_3v0 and 2.5 V at tt, as the on-resistance curve shows.

## Curves

On-resistance from IN to PAD against signal, at each corner, from the
Verilog-A model fitted to the extracted core (run S):

![On-resistance against signal](ron.png)

One throw change at tt, A (IN_A at 0.2 V) to B (IN_B at VDDIO - 0.2 V),
from the STATE edge, 20 MHz clock (run S, extracted core):

![Throw change](change.png)

Insertion loss of a closed throw and isolation of an open throw against
frequency, 1 kohm sources and 10 pF at the pad, from the model
(run S). The model lacks the coupling of COM to TG2's gate line, so
its isolation reads about 13 dB better at 10 MHz than the transistors
(98.7 dB, row isolation).

![Insertion loss and isolation](frequency.png)

The drawn core, 65.4 um x 37.7 um:

![joitap_core](core.png)

## Pad protection

The pad has a diode_pd2nw_05v5 of 4 um x 25 um to nw_c, the well that sits
at VDDIO while VDDIO is valid and follows COM while it is absent, so a
forced +100 uA in continuity still reads a diode drop above VDDIO and lifts
nw_c by at most 20 mV (row continuity_well_lift). A diode_pw2nd_05v5 of
4 um x 25 um from VSS and a grounded-gate nfet (20 um x 2 um) sit between
the pad and VSS, behind R_series from the throws (two res_high_po legs of
5.73 um x 5.8 um in parallel, 200 ohm). With VDDIO absent the up-diode
follows the pad, so the pad has no diode to a rail above it (see the
open/short test). No ESD rating is simulated or claimed.

## How the figures were made

- Run R is `bash .ci/run` on a clean clone of commit e8be6a6, on this 8-core
  machine with an empty HOME, started 2026-12-25 02:25 UTC, 77 min 31 s of
  wall time. Its spec check for signoff/joitap.toml was OPEN (every miss
  listed in signoff/pending), its faults check failed on two planted faults
  (see the README), and signoff/core.toml ended in SIGNOFF PASS. The
  electrical table is from its spec/table.md, the power sequence's
  figures from its startup and vok bench logs.
- Run S is `bash .ci/run` on a clean clone of commit be5d7ca, on this 8-core
  machine, started 2026-12-24 08:29 UTC, 33 min 53 s of wall time. It ended in
  SIGNOFF OPEN for signoff/joitap.toml (every miss listed in signoff/pending)
  and SIGNOFF PASS for signoff/core.toml. The test engineer's figures were
  read from its bench logs.
- The plots come from `make datasheet-plots DATASHEET_RUN=...` pointed at
  run S: the on-resistance and frequency curves from the model with the
  parameters that run S's model bench fitted (`make model-records`), the
  change from run S's change bench at tt.
- Run D is `bash .ci/run` on a clean clone of commit 344a101, on this
  8-core machine with an empty HOME and the lock beside it, started
  2026-12-26 04:45 UTC, 76 min 10 s of wall time. It ended in SIGNOFF OPEN
  for signoff/joitap.toml (every miss listed in signoff/pending) and
  SIGNOFF PASS for signoff/core.toml. It sweeps on-resistance, DC error and
  pad leakage with slow transient ramps rather than .dc and read 672 ohm,
  0.74 mV and 9.94 nA, within 0.2 % of the table's figures.
- Run C is `bash .ci/run` on a clean clone of commit 318093d, on this
  8-core machine with an empty HOME and the lock beside it,
  started 2026-12-25 10:47 UTC. Its power-down figures come from the
  pdown deck logs of signoff/joitap.toml, at the five corners. Three of its
  decks stopped with a timestep too small at some corners and printed no
  figures there: pdown_sweep at ff_cold_5v5 and pdown_ramp at ss_cold_3v0,
  ss_cold_5v5 and ff_cold_5v5.
- The pad-force sweep is `make pad-force`, outside CI, at ff_hot_5v5 and
  ss_cold_3v0, with a transient sweep at tt. It ran on the cells before the
  input wells' hand-over, which differ from these only there.
- The edge counts of the entry sequence are from an Icarus simulation of the
  RTL, not from a sign-off run.

