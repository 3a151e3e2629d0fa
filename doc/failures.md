# Design failures

Each entry gives what failed, why, and what was done about it.

## Continuity with +100 uA forced draws current through TG2's PMOS

With every switch open and +100 uA forced, the pad rises 0.75 V above VDDIO
(the pd2nw diode's drop at 100 uA). COM follows it through R_series, so TG2's
PMOS sees its gate at VDDIO and its source 0.75 V above it, with the source to
n-well junction forward biased as well. It conducts into the floating mid node,
which rises until the p-well of TG1's NMOS (tied to mid) forward biases into
the n+ diffusion at IN. At tt about 30 uA flows into IN_A and 26 uA into IN_B,
so half of the forced current misses the pad diode (mux bench, tt).

The -100 uA case that the review worked through holds: there the pad sits
0.64 V below VSS and the inputs carry about 0.1 uA.

Attempts so far, in a block deck of the core and the ESD cell at tt with the
gate lines at their continuity levels:

| up diode area | pad above VDDIO | current into IN_A |
|---|---|---|
| 100 um^2 | 0.74 V | 26 uA |
| 400 um^2 | 0.72 V | 21 uA |
| 1000 um^2 | 0.70 V | 15 uA |
| 3000 um^2 | 0.67 V | 9.5 uA |

A larger up diode only moves the pad by the diode's slope, and costs pad
capacitance and hot leakage, so it was not adopted. A gate and n-well that
track the higher of VDDIO and COM through a cross-coupled pair were rejected
on review before they were built: the pair floats where COM is near VDDIO,
stalls the opening of a throw at the top of the range, and puts 6 V across
gate oxide.

The fix gives TG2's PMOS a gate line of its own, gp2, with the same driver
as gp in every state but continuity. In continuity the pull-ups let go (a
make delay after the code arrives), a 60 um PMOS chain with its gate at
VCORE holds gp2 at VDDIO, and a PMOS from COM with its gate on VDDIO lifts
gp2 with COM once COM passes VDDIO. That PMOS has TG2's own bias, so it
conducts whenever TG2 would, and the weak hold lets it win. In the cont
bench (operating points and a 1 ms hold, both polarities, inputs at 0.2 V
and VDDIO - 0.2 V) the inputs now carry 8 nA at ss_cold_3v0 to 0.84 uA at
ff_hot_5v5, against 15.6 to 75.5 uA before, and gp2 stays within 0.13 V of
COM. The first COM switch (w = 20 um, l = 0.5 um) raised the pad leakage at
ff_hot_5v5 from 9.49 to 10.55 nA at 0 V on the pad; w = 10 um, l = 1 um
gives 9.67 nA and still holds gp2 within 0.13 V of COM at ss_cold_5v5.

## Whole-mux benches ran out of time

The first mux run did not finish in 5 minutes. A free-running 20 MHz clock
source gated by a kit AND cell still forced four breakpoints every period, so
ngspice took steps of about 2 ns through every held state (15,000 points in the
first 30 us of the startup bench). The clock is now a series of burst sources,
each with a fixed number of pulses, and the decks run with KLU, which cut the
mux bench from over 5 minutes to about 1 minute at tt.

## The kit's junction diodes swamp small currents

The kit gives pw2dn, pd2nw and pw2nd a series resistance of 900e-12,
600e-12 and 981e-12 ohm divided by the area in um^2. At the areas of the
isolated p-well and the pad diodes this leaves a branch of about 1e11 S, which
hides every small conductance on the node in double-precision rounding. A
first throw read 73 ohm where about 365 ohm was right, KCL was off by 18 uA,
and the pad looked like a 7 uA/V load. The pad diodes now take the kit's own
rs_int = 0, as its ESD variants do. The p-well diode has no such parameter, so
its bottom area goes into the perimeter (area 1e-6 um^2, perimeter 481 um).
The sidewall leakage per um is about half the bottom's per um^2 and the
capacitance about equal, so leakage is kept and capacitance is overstated.

## Pad shunt and continuity leakage at 125 C

At l = 0.5 um the pad shunt alone leaked 14.8 nA at ff_hot_5v5, and the whole
pad in continuity 16.3 nA: TG1's NMOS leaks about 4 nA a throw with the
floating mid node near 0 V and 5.2 V across it. The pad shunt went to
l = 1 um (1.0 nA), the TG NMOS to l = 0.7 um, and the diode perimeters were
trimmed. The leak bench now reads 9.5 nA at ff_hot_5v5, against the 10 nA
stretch limit.

## VCORE detector threshold moved with VDDIO

A saturated PMOS pull-up tripping at VDDIO/2 moved the threshold up by 0.34 V
from 3.3 V to 5.5 V, to 1.68 V at ss_cold_5v5, above the lowest VCORE. The
pull-up current grows with the square of VDDIO. The sense inverter now trips
about 1.2 V below VDDIO, where the long PMOS chain is out of saturation, and
the VCORE NMOS is biased near its zero-temperature-coefficient point. A stack
of an NMOS threshold and a diode was tried first and spread from 0.82 to
1.61 V over the corners, because the two temperature coefficients add.

## Shifter leakage at 125 C

The 1.8 V input inverter at l = 0.15 um leaked 327 nA from VCORE at
ff_hot_5v5. At l = 0.5 um it leaks 12 nA.

## Break-before-make gap at ff_cold_5v5

The first make delay gave 8.1 ns of gap at ff_cold_5v5, and 10.8 ns once the
gp coupling capacitors were added, since gp then reaches VDDIO - 0.4 V later
after its sense trips. Longer starving devices give 12.6 ns (drive bench).

## PMOS gate lines lagged VDDIO at power-up

Below the 5 V PMOS threshold (1.1 V at ss and cold) no driver can lift a gp
line, so it lagged a rising VDDIO by up to 1 V and a TG counted as made for
890 ns with grounded loads, 64 ns with the real core. Each gp line now has
0.2 pF of MIM to VDDIO. On a 1 us ramp the make lines also lagged and let the
gn drivers' PMOS lift gn to 0.41 V for 19 ns at ss_cold_5v5; 30 fF to VDDIO
on each make line holds them.

With the estimated grounded 0.5 pF loads of the drive bench, a throw still
counts as made for up to 846 ns while VDDIO is between 1.0 and 1.2 V, because
the load couples to VSS. With the real core, whose PMOS gates also couple to
VDDIO, the startup bench reads 0 ns. The drawn core must keep that coupling.

## Controller flops misread at ff_cold_5v5 with the default tolerance

In the first run of every corner the change bench at ff_cold_5v5 never left
park for throw B, and settling read 1150 ns. The controller's code went from
10 to 11 on a falling clock edge and then to park, which the RTL cannot do. The
same deck gave a third sequence without KLU. With reltol = 1e-3 ngspice took
0.4 ns steps through the clock's falling edge and mis-solved the flops' slave
nodes at -40 C. Every deck now runs with reltol = 1e-4 (and KLU), which gives
the right sequence at about the same run time at that corner.

## VCORE-absent flag on a fast VDDIO ramp

The startup bench ramps VDDIO at 0.27 V/us with VCORE at 0. At ff_hot_5v5 the
flag (vlow) falls while VDDIO passes about 2.8 V and returns only when the ramp
stops, about 10 us later: the 60 nA chain and the coupling capacitor do not
carry the sense node up fast enough against the VCORE NMOS's leakage at
125 C. No throw is made (closed_ns 0), because the flag had already cleared
both shifter latches and the decode holds park from code 00. On the same ramp
at ss_cold_5v5 the flag releases only once VCORE has reached 1.62 V, which the
startup figure release_mv reads as 1620 mV. Slower ramps (10 ms) give release
thresholds from 1.13 to 1.45 V over the corners (detector check outside the
corner runs).

The same load made the flag return 6 to 9 us after VCORE passed 1.0 V on a
3 us VCORE dropout; in the startup bench RST_N hid it. The detector now feeds
sense from a 200 um chain through a cascode whose gate
sits two diode drops below VDDIO, so the chain's 0.6 pF of gate no longer
loads sense, and a small pfet from the chain's lagging tap lifts sense while
VDDIO is still rising. Capacitors hold good low and vlow at VDDIO while VDDIO
is below the thresholds. The detector bench (VDDIO ramps of 1 us, 20 us and
10 ms with VCORE at 0, then VCORE ramps and dropouts) reads no release while
VCORE is below 1.0 V at all five corners, and slow-ramp release thresholds
from 1.20 V (tt) to 1.59 V (ss_cold_5v5). The margins are thin: 15 mV at tt
on a 3 us fall, and 27 mV under 1.62 V at ss_cold_5v5, since the threshold
still moves 0.38 V with VDDIO and 0.25 V with temperature; mismatch was not
run on the detector bench. The cascode bias costs current: the
detector draws 79 nA at tt and 385 nA at ff_cold_5v5, against about 60 nA
before.

## VCORE detector threshold at the crossings

At the crossings of the ranges the detector released at 0.98 V at ff_hot_3v0,
at 1.05 V at ss_rclow_hot_3v0, and only at the top of the 20 us VCORE ramp at
ss_cold_5v5 and fs_cold_5v5, because its pull-up current tripled from VDDIO
3.0 to 5.5 V. At fs_cold_5v5 the flag also dropped from VDDIO 1.0 to 1.27 V on
the 10 ms ramp: a VCORE fall after VDDIO had gone left sense at -0.47 V, and
the cascode bias sat too close to VDDIO to lift it. Sense is now fed from a
self-biased reference set by a poly resistor, with a start-up chain that also
holds sense at VDDIO while VDDIO is low. The slow-ramp release spans 1.18 to
1.47 V over the corners and crossings, and no case drops the flag below 1.0 V.
The hold margin on a 3 us VCORE fall is thin at sf_cold_5v5, where the flag
returns at 1.004 V, and with 30 mismatch samples 10 lose the flag for up to
480 ns there. The detector draws 190 to 720 nA.

## A direct change to continuity left a throw closed

With the gp2 pull-ups released as soon as the decoder saw code 11, a change
from 01 straight to 11 (which the drive bench makes, although the controller
always parks first) left gp2 of throw A at VSS, held up only by the weak
hold: TG2 stayed made for microseconds and the drive bench counted two
wrong states at ff_cold_5v5. The release now waits for a make delay, so the
pull-up opens the throw first. The drive bench reads no wrong state.

## Whole-mux runs doubled in time with the buffers' supply moved

Moving the tester's input buffers into a shared include put the 1.8 V
supply of those buffers after the controller in the netlist. ngspice then
took 10,100 Newton iterations for the first microsecond of the mux bench
against 5,400 before, on the same circuit with the same operating point, and
the mux bench ran past its 15 minutes at tt. The supply is defined again
ahead of the circuit in each deck, which restores 5,400.

## gp2 fell behind a fast COM edge

The gp2 drive first copied gp's 0.2 pF coupling capacitor to VDDIO. A forced
+100 uA takes the 10 pF pad from VDDIO to 0.77 to 0.93 V above it in about
50 ns, and the COM switch, whose gate sits at VDDIO, conducts only near the
top of that edge. gp2 then stood 0.5 V (tt) to 0.6 V (ss_cold_5v5) below COM
for about 80 ns, so the mux bench counted TG2 as made in continuity. A COM
switch four times wider and a stack of two 40 um devices changed this by
less than 0.1 V, and raised the pad leakage at 125 C. gp2 now has no
capacitor to VDDIO and about 50 fF to COM, which lifts it with the edge
(0.08 to 0.25 V behind at tt and ss_cold_5v5). Without its capacitor to
VDDIO, though, gp2 sat halfway between VDDIO and COM while VDDIO rose below
the thresholds, and the startup bench counted TG2 as made for 242 ns at
ss_cold_3v0 and 251 ns at ss_cold_5v5 (the first full run of this change).
The 0.2 pF to VDDIO is back, and the coupling to COM grew to 85 fF to keep
the edge at ss_cold_3v0.

That coupling pulled gp2 1.2 V below VDDIO when the force reversed to
-100 uA and COM fell by 4.7 to 7.2 V, faster than the weak hold can refill
it, and its hold gate at VCORE is weakest at low VDDIO. A fall assist now
turns on a pfet from VDDIO while COM falls: its gate is coupled to COM and
clamped between VDDIO less two thresholds and gp2 plus one. With a first
clamp at VCORE less a threshold the assist's gate came 5.52 V from its
channel at ss_cold_5v5 (cont bench), so the lower clamp was moved up to
VDDIO less two thresholds (4.68 V).

## Pad step when the pad shunt opens at 50 MHz

At the 50 MHz clock the pad stood 11.6 mV below VSS when a throw made after
park (change50 bench, ff_cold_5v5 and ff_hot_5v5; 11.2 mV at ss_cold_5v5),
against 10 mV. The pad shunt was 16 um wide, and its channel and overlap
charge went onto the 10 pF pad when it opened at 5.5 V of gate swing. The
shunt is now 8 um (nf 2, l 1), 520 ohm, which still discharges the pad in
5.2 ns against 120 ns of park. change50 at ff_cold_5v5 then read 5.68 mV
(`signoff sim signoff/joitap.toml change50 --corner ff_cold_5v5`, extracted core).

## VCORE fed VDDIO through the gp2 hold gate

The pfet that put the gp2 hold gate at VCORE in continuity had its source on
VCORE and its n-well on VDDIO. With VCORE up and VDDIO at 0 V, which the
datasheet allowed, that source was a forward-biased junction: 2.2 mA at tt
from VCORE into VDDIO in a check of that device alone, enough to lift an
open VDDIO to 0.7 to 1.4 V and to trigger latch-up. No bench saw it, because
the startup bench drove both supplies from ideal sources and read no VCORE
current. The hold gate is now made in VDDIO (two pfet diode drops below
VDDIO in continuity, pulled down by copies of the VCORE-absent detector's
reference), and the startup bench prints the VCORE current while VDDIO is
still at 0 V (row startup_vcore_current).

## A live input fed an absent VDDIO

With VDDIO at 0 V and IN_B at 3.0 V through 1 kohm, version 1 drew 1.9 mA
from IN_B, 1.46 mA of it through TG1's pfet drain junction into its n-well,
which sat on VDDIO. The rest went through the channels, whose gates sat at
0 V, and one input lifted an open VDDIO to 2.0 V. No gate drive removes a
junction path, so each pin now has a well of its own (nw_a, nw_b, nw_c),
tied to VDDIO while vok is high and following its pin while VDDIO is
absent, and a keeper holds every gate line off (pdown bench).

## P1 of nw_c was stressed by the continuity current

The first cut drove P1's gate to VSS. In continuity +100 uA flows from the
pad diode through P1 of nw_c into VDDIO and lifts nw_c 12 to 19 mV above
VDDIO, so at VDDIO 5.5 V P1's gate stood 5.51 to 5.52 V from its drain
(cont bench, ss_cold_5v5, ff_cold_5v5 and ff_hot_5v5). P1's gate now stops
a pfet threshold above VSS. The weaker drive lifted nw_c by 21 to 23 mV at
3.0 and 3.3 V, so P1 of nw_c went from 30 um to 48 um: 17.3 mV at
ss_cold_3v0, where the lift is largest.

## The VDDIO-valid detector's first cuts

The detector compares the current that VDDIO pushes through a pfet diode
and an nfet diode in series with a copy of its own resistor-set reference
(vok bench). Its first cuts failed in these ways, each found on the vok
bench at one corner and mended:

- With the start-up chain's gates on vok, 84 um^2 of gate coupled vok up to
  0.6 of VDDIO below 0.8 V. The chain's gates now sit on VSS behind one
  small switch on vok.
- A capacitor kick alone started the reference only near 3 V at ss and
  -40 C, since its mirror gate carries 0.85 pF. A start-up chain was added,
  first 40 um long, which beat its sink at cold above 2.3 V so that the
  reference oscillated; it is 200 um now, with a sink of 40 units.
- At ff, 125 C and 5.5 V the current was four times that at tt, from drain
  lowering of 1 um current units and a limiter that left the first inverter
  half on. The units are 8 um long now and the limiter is gone.
- On a 1 us VDDIO fall vok stayed high down to 0 V, because the nA-level
  reference cannot follow. A hold node that lags VDDIO by about 2 us now
  pulls the comparator low when VDDIO falls a pfet threshold below it.
- On a 20 us fall at ss_cold_5v5 vok fell only at 1.0 V, as the mirror
  gate's capacitance to VSS drew the loop's current. xref2 was cut to
  16/8 um and the mirror gate got 100 fF to VDDIO.
- A comparator ratio of 9 gave 0.75 V of hysteresis; it is 1.75 now, for
  124 to 208 mV.

## P1's gate driver latched with P1 off

P1's gate is pulled low by an nfet on vok and lifted to the well by a pfet
on vok while vok is low. That pfet also conducts whenever the well stands a
threshold above vok, as it does in continuity with +100 uA forced into the
pad: with both devices near the same strength, the pfet lifted P1's gate,
P1 let go, the well rose further and the pair held a second operating
point with the pad at 8.3 V and 37.8 uA from an input (cont bench,
ss_cold_3v0, in the clean-clone run of the first power-down cut). The nfet
and its pfet to VSS are now 2 um and 4 um wide and the lifting pfet is
0.42/8 um, so the pull-down wins by far: pad 3.945 V and nw_c 3.017 V in an
operating point of the continuity deck at ss_cold_3v0.

## gp lines dragged by a mid shunt that makes at 5.3 V

Each TG1 pfet gate line carries 0.2 pF so that it follows its well while
VDDIO is absent. With the first power-down cut, the break-before-make gap
read -3483 ns at ss_cold_5v5, ff_cold_5v5 and ff_hot_5v5 (change bench, in
the clean-clone run of that cut): when a mid shunt made at 5.3 V, mid fell
in about 2 ns, and TG1's and TG2's gate-to-drain capacitance and the deep
n-well's junction at mid pulled the open throw's gp line 0.41 V below
VDDIO for 0.3 ns, past the 0.4 V at which a switch counts as made; gn went
0.95 V below VSS. The capacitor was tried on VDDIO (0.38 V, met by 20 mV,
but then a gp line is held at 0 V with VDDIO and TG1's pfet turned on by a
10 us input edge with VDDIO absent), on the input (the input, which carries
no capacitance of its own in the benches, was kicked by the break and gp
with it) and on the well with 1 pF decoupling the well (0.41 V still). The
mid shunts' pull-up is now 0.42/2 um, so mid falls over about 10 ns, and
the capacitor is on the well: 21.9 ns at ss_cold_5v5 and 13.3 ns at
ff_cold_5v5 (change bench, single runs at those corners).

## vok floated with VDDIO absent

With VDDIO at 0 V nothing drives vok, and leakage from the wells lifted it
to 0.5 V with the pad at 5.1 V (pdown bench, ss_cold_5v5), half-way to the
threshold of P1's gate driver, whose turning on would tie a well to VDDIO.
The keeper's hold signal now pulls vok to VSS through a 0.42/8 um nfet.

## A well tied by nothing while VDDIO is partly up

P2 has its gate on VDDIO, so it conducts only once its pin stands a pfet
threshold above VDDIO. With VDDIO falling from 3.0 V, IN_A at 2.8 V and vok
already low, no device held nw_a: it sank 0.66 V below IN_A, TG1's pfet
conducted with its body forward-biased, mid rose above its deep n-well and
the pdown bench's transient stopped there at every tolerance tried
(ss_cold_5v5). Each well now has a second follower, xp2b, whose gate sits a
pfet threshold below VDDIO while the keeper's hold is high, at VDDIO while
vok is high and at VSS with VDDIO absent; the fall then ran at every
corner.

## The keeper's supply read above every well

When vok falls and a well jumps by volts, the keeper's supply node (top),
which carried only junctions and gate loads, read 6.8 V with 20 us steps
and 6.5 V with 2 us steps, above every well that feeds it, while the same
circuit read 3.6 V with other steps (pdown bench, ss_cold_5v5, VDDIO ramps
of 10 ms). top now has 0.1 pF of its own, and the 10 ms ramps and the fall
take steps of at most 2 us.

## vg2 pulled to 0.22 V while VDDIO was partly up

The second follower of each well, xp2b, has its gate on vg2, which must sit a
pfet threshold below VDDIO while vok is low and VDDIO is up. Its pull-down was
a 0.42/20 nfet with its gate on hold. With VDDIO at 2.0 V and PAD at 5.3 V,
the well under PAD lifted the keeper's supply and hold to about 4 V, and that
nfet then overpowered xg2s and the diode xg2d and pulled vg2 to 0.22 V. The
lower wells' xp2b turned on, and VDDIO fed the lower inputs through P1's
junction and channel, 0.18 uA into each input and 1.9 uA from VDDIO at tt with
IN_A at 1.0 V and IN_B at 0 V (single-corner check deck of the design review).
The cell's comment had argued by arithmetic that no lower pin could be fed.
The pull-down is now a copy of the VDDIO-valid detector's reference at I/2
behind a switch on hold, so it cannot take vg2 further down than xg2d's
threshold at a few tens of nA. The same case then read 0.8 nA into each input
(scratch run, tt, typical passives, not in CI), and the pdown_band deck reads
at most 6.0 nA from an input at ff_hot_5v5 (clean-clone run of commit
318093d).

## An input above a valid VDDIO fed VDDIO

While vok was high, P1 tied each input well to VDDIO, and P2, whose gate is on
VDDIO, tied the same well to its pin once the pin stood a threshold above
VDDIO. An input above VDDIO then fed VDDIO through P2 and P1 and
forward-biased TG1's drain junction. At tt with VDDIO at 2.8 V and IN_A at
5.3 V through 1 kohm, 1.10 mA flowed from IN_A, 0.74 mA of it into VDDIO
(check deck of the design review). A chip whose battery sense comes up first
crosses this band at every power-up. The pdown bench had masked the case as
over-voltage. Opening P1 at a bare threshold would have left a band of 0.75 to
1.0 V above VDDIO where neither P1 nor P2 held the well. Each input well now
has a hand-over (joitap_handover), in which a comparator of pin against VDDIO
hands the well from P1 to a weak pfet from the pin (P3) once the pin passes
VDDIO by 50 to 100 mV. Once the well followed its pin, the keeper's hold
pull-up, its gate on vok, drew 0.34 uA from a 5.5 V input at 125 C, so that
pull-up is now a latch in the keeper's supply domain. The held case then read
19 nA from IN_A, and 35 nA at ff, 125 C with VDDIO at 3.0 V and IN_A at 5.5 V
(scratch runs). In the clean-clone run of commit 318093d the pdown_over
deck reads at most 38.9 nA from an input 1 V or more above VDDIO
(ff_hot_5v5). The 10 ms VDDIO ramps of the pdown_ramp deck with IN_A at
5.3 V still draw 253 uA at ff_hot_5v5 in that run, against 10 uA, as vok rises: the mid shunts then ground their
isolated p-wells, which had floated a diode drop above VSS, and the p-well's
junction to the deep n-well pulls the input's well down, so the input
supplies a few hundred fC within tens of ns. That row is listed as open.

## The unpowered open/short test finds no diode for +100 uA

With every supply at 0 V, the pad's up-diode goes to nw_c, which follows COM,
so a forced +100 uA finds no diode to a rail. The pad climbed to 7.56 V at tt
and the current went into the inputs, about 50 uA each (check deck of the
design review). The pad-force sweep (on the cells before the input wells'
hand-over) names the mechanism. Above 6.6 V at ff, 125 C and at ss, -40 C,
TG2's pfet turns on. Its gate gp2 is held at nw_c, which follows COM only
through long weak P2 devices, and impact ionisation in TG2 pulls nw_c and gp2
below COM, which turns it on harder. The current runs from COM through TG2 and
mid into each input through a forward-biased junction, and no modelled
junction breakdown is involved. No clamp fits between continuity's highest
level and 7 V within the pad's leakage budget, so none was built. The
datasheet gives the rule for the test and PAD's absolute maximum with VDDIO
absent, 6.0 V, and the pdown_short deck forces +100 uA with the tester clamped
there.

## The hand-over's comparator output hung at mid-rail with VDDIO absent

The first hand-over drew 4.7 uA from a 5.5 V input with VDDIO at 0 V (scratch
run, tt, typical passives, not in CI). The junctions on the comparator's gate
g lifted it with the well and turned xsen off, and its output d, left to
leakage, decayed through mid-rail for milliseconds while the first inverter
conducted. A pfet (xclamp) now holds g within a pfet threshold of VDDIO, so
with VDDIO absent xsen follows the pin and the well follows it through P3. An
off nfet's leakage (xleak) holds d low when the pin is low as well.

## The hand-over's first inverter sank the well

The comparator moves d with a few nA, so d lingers between the rails for
microseconds. With the first inverter at l = 4, its crossing current, drawn
from the pin through P3, sank the well 0.3 V below the pin, and TG1's drain
junction carried 7 uA at the hand-over (scratch run, tt, VDDIO 4.5 V). The
inverter is now l = 20, about 1 uA at mid-rail.

## A gap in the hand-over let the well drop

P1 first let go before P3 took over. In that gap the gate drivers pulled the
well 0.6 V below the pin, and 30 uA flowed from the pin at ff_hot_5v5 with
VDDIO at 4.5 V (scratch run, 20 ns steps). A first make-before-break made
each gate wait for the other's, and the power-down decks then stopped with
a timestep too small at several corners. The order now comes from delay: a
second signal, over2, follows the comparator's output two long inverters
later, P3 is on while either is high and P1 is off only while both are.
The largest reading was then at the trip back to VDDIO, where the well
still sagged 0.55 to 0.6 V below VDDIO for some ns, with 7.8 uA from the
pin at tt and 35 uA at ff_hot_5v5 (VDDIO 4.5 V, scratch runs with 20 ns
steps). The cause was the crossing current of the well's logic, whose
inputs move slowly, drawn through P3. With every gate after the first
inverter at l = 8, the same runs read 5.1 uA at tt and 4.1 uA at
ff_hot_5v5 (1.8 uA at ff_hot_5v5 with VDDIO at 3.0 V), and the well stays
within 0.43 V of VDDIO.

## P1's gate pulled up the wrong way

In the delay-ordered hand-over, P1's series pull-ups first had their gates
on over and over2 instead of their complements, so with the pin in the
signal range they fought the pull-down and held P1's gate at 1.49 V. The
whole mux bench read 8.28 uA of static current at tt against 2 uA (a
signoff sim run of the mux bench); the cause was a static 4 uA through
each hand-over. With the gates on over_n and over_n2 the same scratch
circuit draws 0.38 uA from VDDIO at tt.

## A capacitor on the input well stopped the transients

A 0.5 pF MIM capacitor on the input well, meant to hold it through the
hand-over, made the held power-down transients stop with a timestep too small
(scratch runs). It was dropped.

## The over-voltage deck read the hand-over with coarse steps

With 10 us trapezoidal steps across the hand-over, the pdown_over deck read
90 uA from the input where 0.2 us steps with gear read 2.8 uA (ff_hot_5v5,
VDDIO 4.5 V, scratch runs). The comparator switches within a few ns, far
inside one such step. Steps of 0.2 us with gear still read 26.5 uA at tt
with VDDIO at 4.5 V, where 20 ns steps read 5.1 uA. The deck now runs gear
and puts a PWL corner every 0.25 us across each crossing, which holds the
steps there under 0.14 us (56 ns on average) and reads 3.2 uA at that case,
while the settled stretches take steps of up to 5 us.

## The sign-off run passed the CI's time limit

The clean-clone run of commit b62e0c2 took 129 min 34 s of wall time on 8
cores and 828 CPU minutes, over the CI's 120 minutes. signoff's .spiceinit
selects ngspice's HSPICE compatibility mode, and in it a .dc sweep of the
analog path fell back to gmin stepping at nearly every point, about 480
Newton iterations a point at tt against about 20 without the mode (scratch
runs). The ron, dcerr and leak decks swept with .dc, so ron took 440 to
1190 s a corner, and the two planted faults that ron catches reran it at
five corners each. The over-voltage deck bounded every step at 0.2 us over
3.3 ms transients. The three sweeps are now slow transient ramps, read on
the sweep's grid with linearize, which reproduce the .dc figures to 0.2 %
at about 10 s a corner. The over-voltage deck puts step combs across the
hand-over only, and the start-up deck runs its settled stretches at
reltol 1e-3. The clean-clone run of commit 344a101 took 76 min 10 s and
511 CPU minutes. The throw-change decks are now about half of the
simulation and are not shortened (see signoff/pending).
