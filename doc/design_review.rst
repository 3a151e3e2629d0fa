Design review
=============

The architecture was reviewed before any circuit was drawn. Each reviewer worked
concrete cases through it by arithmetic and from the kit's model cards, without
simulation. We fixed the architecture for every serious case. The table keeps
each case, what we did about it, and the bench or run that covers it now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold_3v0 with the NMOS bodies at VSS and the PMOS wells at VDDIO,
       the NMOS threshold with body effect is 1.47 to 1.57 V and the PMOS
       threshold 1.53 to 1.57 V near mid-scale. Together they exceed 3.0 V,
       so neither device conducts and a gate of practical size reads many kohm.
     - serious
     - The NMOS of each throw sit in an isolated p-well tied to the throw's
       mid node, which the mid shunt grounds while the throw is open. A
       switched PMOS n-well is kept as the fallback.
     - ron bench at every corner, 50 mV steps over the whole range and finer
       steps from 1.2 to 1.9 V
   * - R2
     - The two outputs of a cross-coupled shifter are both high for a few ns at
       every flip. A decode that mixes the true output of one shifter with the
       complement of the other closes both throws for that time on a change
       from continuity to park, where no shunt is on to delay the make.
     - serious
     - The decode uses one wire from each shifter with local inverters, and
       every make waits for an unconditional delay longer than the overlap
       plus skew before the interlock.
     - mux bench check that no throw is made outside its own state; change
       bench runs park to continuity and back
   * - R3
     - The starved delay at ff_cold_5v5 is about a third of typical, and a
       50 % crossing overstates the gap by a third of each edge, so a bench
       reading near 5 ns can hide a real gap near 3 ns.
     - serious
     - Delays are sized for 10 ns at ff_cold_5v5. A switch counts as made
       once its gate is more than 0.4 V from its off rail, and the pairs are
       listed: each TG against its own shunt and the pad shunt, and the two
       TGs against each other.
     - bbm_gap and bbm_gap_mismatch rows, measured by
       scripts/transition_figures.tcl
   * - R4
     - VDDIO up with VCORE at 0 leaves both shifter pull-downs off, so each
       latch settles on mismatch and three of the four codes leave park.
     - serious
     - A VCORE-absent detector in VDDIO forces the decode to park. The startup
       figure counts any time a throw is made while VDDIO is above 1 V, in
       both supply orders, with the controller locked.
     - startup and startup_mismatch rows
   * - R5
     - A key changing from 4'hE to 4'h8 with bits skewed across a clock edge
       shows 4'hA to the synchroniser for one clock and would unlock.
     - serious
     - The key must match on two consecutive synchronised samples, and park
       cycles follow the unlock before the first make.
     - controller smoke test (one-sample key); mux bench wrong key followed
       by the right one; the controller's proof is not built yet
   * - R6
     - In continuity with -100 uA forced, the pad sits a diode below VSS. With
       the NMOS bodies at VSS the off NMOS at COM and the floating mid node
       let about 30 uA flow from each input.
     - serious
     - Every switch stays open in continuity. With the NMOS bodies at the mid
       node, TG2 pulls its mid node and body down with COM, which leaves TG1
       near Vgs = 0.45 V without body bias.
     - mux figure cont_input_ua and the project row
       continuity_input_current (at most 10 uA)
   * - R7
     - The peak current in R_series binds at ff_cold_5v5 with res low, park
       to B with IN_B at 5.3 V: 4.3 mA, or 0.76 mA/um in one 5.73 um leg,
       above the kit's 0.5 mA/um.
     - minor
     - Two legs of 5.73 um in parallel give 0.38 mA/um. The report states its
       window, from the STATE edge over 1 us.
     - stress report, not built yet (listed in signoff/pending)
   * - R8
     - The isolation estimate of 85 dB ignored the source resistance and the
       load of the closed throw on COM.
     - minor
     - Budget corrected to 75 dB, with 0.2 pF off capacitance including the
       wells.
     - iso bench at every corner
   * - R9
     - A startup figure that watches only the NMOS gates misses a TG that
       conducts through its PMOS.
     - minor
     - A TG counts as made when either gate is more than 0.4 V from its off
       rail.
     - startup rows
   * - R10
     - At a 10 MHz controller clock the throw change takes 820 to 920 ns
       before settling margin.
     - minor
     - The clock range is 20 to 50 MHz and the benches run at 20 MHz.
     - change bench at 20 MHz
   * - R11
     - The CPU budget left out the serial build and the model load of each
       ngspice start.
     - minor
     - The clock is stopped between changes, settled tails take coarse steps,
       and each bench's minutes is set to its budget.
     - CI wall time of each landing
   * - R12
     - With VDDIO absent and an input live, the PMOS gates sit at 0 V and
       every TG conducts.
     - minor
     - Outside the specified VDDIO range. Stated in the datasheet's power
       sequence.
     - datasheet, not built yet (listed in signoff/pending)
   * - R13
     - Gates of about 1 mm (R1 unfixed) would give an 8 mA VDDIO spike and
       about 4 nA of COM junction leakage at 125 C.
     - minor
     - Follows from the fix of R1. Spike and leakage are taken from the sized
       devices.
     - change bench figure vddio_peak_ma; leak bench

Second review
-------------

A second reading of the architecture, again without simulation, found three
more cases. Each was checked against the circuits as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss_cold_5v5 with throw A closed, VCORE drops to 0 while VDDIO
       stays up. The shifter latch keeps c0 = 1, and when VCORE returns the
       detector releases park before the weak pull-downs can flip the latch,
       so the decoder sees 01 and closes A although the controller is reset.
     - serious
     - The detector's output (vlow) also clears both shifter latches to 0, so
       they hold park when it releases. A latched shifter now flips back at
       0.71 to 1.08 V of VCORE, below every release threshold.
     - startup bench: VCORE dropout and return from throw A and from throw B,
       counted in closed_ns (0 ns at every corner and in 8 samples)
   * - S2
     - At a 50 MHz controller clock two clocks of park last 40 ns, shorter
       than the pad shunt's make, so the pad is never discharged between
       throws and the next throw closes onto a charged pad.
     - serious
     - PARK_CYCLES is 6: 120 ns at 50 MHz against a make delay of 18 to 58 ns
       over the corners (drive bench), and 300 ns at 20 MHz within the
       settling budget. One change run at 50 MHz and ss_cold_3v0, outside
       CI, held the pad shunt made for 68 ns and the pad at -5 mV when the
       next throw made.
     - change_50mhz in signoff/pending, until a 50 MHz run is part of CI
   * - S3
     - Park to B at 5.5 V with IN_B at 5.3 V: the mid node rises above COM
       for a few ns, and COM's n+, the isolated p-well and the deep n-well
       form a vertical NPN that no MOSFET or diode model holds. With gain it
       could drive several times the rated current into R_series.
     - serious
     - The change bench carries six of the kit's 1 um x 1 um vertical NPN per
       throw (TG2's 6.1 um^2 of n+ at COM), collector at VDDIO, base at the
       mid node, emitter at COM, and prints their peak collector current. It
       conducts at most 0.55 mA (ss_cold_5v5, on the change from B back to
       A), while the input current peaks at 3.7 to 3.9 mA at 5.5 V on the
       change to B, so TG2 is not made to close ahead of TG1.
     - change bench figure npn_peak_ma; the current report, not built yet
       (listed in signoff/pending)

Review of the continuity drive
------------------------------

The second revision gave TG2's pfet a gate line of its own (gp2) and moved
the junction devices that extraction cannot see into the top cell. One more
reading of that revision, with short ngspice checks on copies of the cells,
found six cases. A drive that tracks the higher of VDDIO and COM with a
cross-coupled pair was rejected on V1 to V3 before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - B to A with IN_B at VDDIO - 0.2 V: a gp2 fed from a tracking well
       stalls near 2 V at ss_cold_3v0 while the shunts make, and no
       interlock or bench sees it.
     - serious
     - gp2 has the same pull-up and pull-down as gp, driven hard to VDDIO in
       every state but continuity. The interlock senses gp2 through a pass
       nfet and keeper, so its gates never see COM above VDDIO, and every
       bench counts TG2's pfet as made when gp2 is more than 0.4 V below the
       higher of VDDIO and COM.
     - change and change50 benches (bbm_gap rows), startup rows, drive bench
   * - V2
     - Continuity with the pad held at VDDIO at 125 C: a floating gate and
       well sag under leakage and TG2 turns on.
     - serious
     - The n-well stays at VDDIO. In continuity a 60 um pfet chain with its
       gate at VCORE holds gp2 at VDDIO, and a 10 um pfet from COM with its
       gate on VDDIO lifts gp2 with COM once COM passes VDDIO. That pfet has
       TG2's own bias, so it conducts whenever TG2 would. About 50 fF from
       COM to gp2 carries fast edges, and a fall assist holds gp2 at VDDIO
       while COM falls.
     - leak bench top point; cont bench (settled operating points and a
       1 ms hold); mux figure cont_input_ua
   * - V3
     - VDDIO 5.5 V, continuity: a pfet with its gate on COM or a pull-up with
       its gate at 0 V sees 6.0 to 6.4 V from gate to channel.
     - serious
     - No gp2 device has a gate on COM; the gates that face COM or gp2 sit at
       VDDIO, VCORE or the decoder's levels, and the pull-up lets go of gp2
       in continuity.
     - mux figure drive_stress_v and the row continuity_drive_stress;
       cont bench figure cont_stress_v
   * - V4
     - The npn's emitter is COM, which was no port of the core, so an
       extracted netlist drops it silently; the npn at TG1's n+ was missing.
     - serious
     - com, mid_a and mid_b are labelled ports of the drawn core. The top
       holds the p-well diodes and six kit npn units at each drawn n+ drain,
       at COM and at each input. No deck names a net inside the core.
     - LVS of the core (core configuration); change figure npn_peak_ma
   * - V5
     - A make at the top of the range pumps a tracking well above VDDIO and
       raises the on-resistance.
     - minor
     - Removed by V2: the n-well stays at VDDIO.
     - ron bench
   * - V6
     - A sagging tracking well of the open throw raises the DC error.
     - minor
     - Removed by V2.
     - dcerr bench

Review of version 1 as built
----------------------------

A reading of the built circuits, benches and documents, with short
single-corner ngspice checks on copies of the cells, found five cases. Two
of them (X1, X2) are faults that no bench of version 1 read, because every
bench drove both supplies from ideal sources and printed no supply or pin
current while a supply was missing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - VCORE up with VDDIO at 0 V: the gp2 hold gate's pfet had its source on
       VCORE and its n-well on VDDIO, a forward-biased junction that drew
       2.2 mA at tt from VCORE into VDDIO and lifted an open VDDIO to 0.7 to
       1.4 V.
     - serious
     - The hold gate is made in VDDIO: two pfet diode drops below VDDIO in
       continuity, set by copies of the VCORE-absent detector's reference
       current. No VCORE node reaches a source or drain in VDDIO.
     - startup figures vcore_first_peak_ua and vcore_first_ua, row
       startup_vcore_current; pdown figure pdown_vcore_ua
   * - X2
     - VDDIO at 0 V, IN_B at 3.0 V through 1 kohm: 1.9 mA from IN_B, most of
       it through TG1's pfet drain junction into an n-well at VDDIO, and an
       open VDDIO lifted to 2.0 V. No gate drive can remove a junction path.
     - serious
     - A well of its own for each pin, a VDDIO-valid detector and a keeper
       (see the review of the plan for version 2 below).
     - power-down decks (pdown_held, pdown_sweep and the others) and their rows
   * - X3
     - A make after park charges the discharged 10 pF pad from the input: at
       ss_cold_5v5 IN_B at 5.3 V dips by 3.86 V and recovers in 125 ns.
     - minor
     - To be measured and published with the change benches' figures.
     - not covered yet (listed in signoff/pending)
   * - X4
     - On a 3 us VCORE fall at sf_cold_5v5 the VCORE-absent flag returns
       0.32 us late, and 10 of 30 mismatch samples release park below 1.0 V
       for up to 480 ns.
     - serious
     - A faster falling path in the detector, within the static budget.
     - not covered yet (listed in signoff/pending)
   * - X5
     - The gate-to-channel figure of 5.65 V comes from the 85 fF COM-to-gp2
       capacitor, which only continuity needs, and from kicks of 20 to 50 mV
       on the sh and pre-driver lines.
     - minor
     - Switch the capacitor in only in continuity and bound the kicks, with
       the four throws.
     - stress bench, row gate_channel_stress (listed in signoff/pending)

The lateral pnp at TG2's p+ in continuity was refuted: the forward current
into the n-wells at COM is 0.5 to 2.1 uA in all at +100 uA, so even an
alpha of 1 would put at most about 2 uA into an input, against 10 uA.

Review of the plan for version 2
--------------------------------

The plan for power-down tolerance was read for mode changes and limits
first, by arithmetic and single-device operating points, before any of it
was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - One shared well bus lifted through pfets whose gates sit on VDDIO:
       with VDDIO at 0 V, IN_A at 3.0 V and PAD at 0 V, the pad's pfet
       conducts from the bus into the pad, 0.49 mA from IN_A at tt.
     - serious
     - Each pin has a well of its own (nw_a, nw_b, and nw_c for COM and the
       pad), followed through that pin's P2 only. No device joins two pins
       or two wells. The keeper's supply comes from the highest well through
       diode-connected nfets, which conduct one way.
     - pdown_held and pdown_sweep decks, one pin high while another is low
   * - W2
     - The gp2 drive's COM switch, its gate on VDDIO, is on in power-down and
       ties gp2 to a low COM while the keeper holds gp2 high: 39 uA from
       IN_B. The hold chain and the fall assist are further paths.
     - serious
     - Every device of the gp2 drive sits in nw_c and takes its high level
       from it, and the COM switch's gate is on nw_c, which is VDDIO while
       vok is high and COM's own level while it is low. The gp drivers take
       their high level from their own wells, so no pfet whose source is
       VDDIO reaches a gate line.
     - pdown_held and pdown_sweep decks
   * - W3
     - With the up-diode on a well held by P1, +100 uA lifts the well above
       VDDIO by I x R(P1), and every gate held at VSS that faces it exceeds
       5.5 V at VDDIO 5.5 V.
     - serious
     - P1 of nw_c is 48 um wide, and its gate stops a pfet threshold above
       VSS, so its gate stays within 5.5 V of the lifted well.
     - cont figure well_lift_mv and row continuity_well_lift; cont figure
       cont_stress_v; mux row continuity_drive_stress
   * - W4
     - A gate rail 0.1 V below VDDIO must supply about 8.4 pC in about 4 ns
       at each change, which needs 84 pF of reservoir.
     - serious
     - The gate rail was dropped. The gate-to-channel row is mended where
       its figure comes from, with the four throws.
     - stress bench (row gate_channel_stress, listed in signoff/pending)
   * - W5
     - VDDIO falling from 3.0 V with throw A closed at 2.8 V: vok falls near
       2.5 V while the drivers still hold throw A closed, and the keeper
       loses against them, a path of 0.1 to 0.2 mA a line.
     - serious
     - vok gates the decode as vlow does: with vok low every make request is
       off and every shunt driver's last gate is held off, so the drivers
       agree with the keeper.
     - pdown_ramp deck, VDDIO falling from a closed throw

Review of the power-down front end as built
-------------------------------------------

The wells, keeper, VDDIO-valid detector, the drivers' isolation and the pdown
bench were read as built, and each case was settled with a short ngspice deck
at one corner on unmodified copies of the cells (schematic, typical passives,
no mismatch). The plan's own power-down cases (VDDIO at 0 V or open, VCORE at
0 V or up, pins from 0 to 5.5 V, one pin high and another low) passed in such
decks at tt, ss, ff, sf and fs, with at most 14 nA from any pin, 2 nA into
VDDIO and 78 pA from VCORE while VDDIO was at 0 V, which closes X1 and X2.
Five cases failed. The architecture was fixed for each, and no requirement
was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - VDDIO held partly up with vok low, PAD high and the inputs lower. The
       well under PAD lifts the keeper's supply and hold to about 4 V, and
       the hold-gated sink on vg2 (0.42/20) overpowers xg2s and the diode
       xg2d, so vg2 falls to 0.22 V instead of a threshold below VDDIO. The
       second P2 of each lower well then conducts, and VDDIO feeds the lower
       inputs through P1's junction and channel. At tt with VDDIO at 2.0 V,
       PAD at 5.3 V, IN_A at 1.0 V and IN_B at 0 V, 0.18 uA flowed into each
       input and 1.9 uA from VDDIO (0.31 uA at ff, 125 C). A 5.5 V to 4.5 V
       brown-out that trips vok put 3.0 uA into a held IN_B. The cell's
       comment had ruled this out by arithmetic, and no pdown case held VDDIO
       in that band.
     - serious
     - The pull-down of vg2 is a copy of the VDDIO-valid detector's
       reference at I/2 (xg2r, on the detector's bias gn) behind a switch on
       hold (xg2n), so vg2 goes no further below VDDIO than xg2d's threshold
       at a few tens of nA. With VDDIO absent the reference is off.
     - pdown_band deck (VDDIO held at 1.6, 2.0 and 2.4 V, PAD at 5.5 V,
       inputs at 1 V and 0 V), rows pdown_band_input_current and
       pdown_band_vddio_current; the brown-out case of the pdown_ramp deck
   * - P2
     - The 6.23 V of gate-to-channel voltage listed for the 1 us VDDIO ramps
       at ff_hot_5v5 was one time point on P1's gate driver of nw_c (xgn)
       just after VDDIO reached 5.5 V. Trapezoidal integration rang across
       vok's 14 ns edge (vok at 5.70 V, P1's gate at -0.49 V). A 2 ns step
       bound read 5.5001 V there, and gear at 50 ns read under 5.5 V over
       the whole case.
     - minor
     - The ramps are integrated with gear.
     - pdown_ramp deck, row pdown_ramp_gate_stress (missed, see below)
   * - P3
     - An input above a VDDIO that vok reads as valid. P1 tied the input's
       well to VDDIO whenever vok was high while P2, its gate on VDDIO, tied
       the same well to the pin. The pin then fed VDDIO through P2 and P1,
       and TG1's drain junction was forward-biased. At tt with VDDIO at
       2.8 V and IN_A at 5.3 V through 1 kohm, in park, 1.10 mA flowed from
       IN_A, 0.74 mA of it into VDDIO. Every power-up of a chip whose
       battery sense comes up first crosses this band for milliseconds. The
       pdown bench masked the case as over-voltage, and its switch count at
       ff_cold_5v5 was the tail of that mask.
     - serious
     - Each input well has a hand-over (joitap_handover, see Q1). P1 holds
       the well at VDDIO only while vok is high and the pin is not above
       VDDIO, and a pfet from the pin (P3) holds it above that, so the well
       sits at the higher of VDDIO and the pin. nw_c keeps its tie to VDDIO
       while vok is high, because continuity reads the up-diode into VDDIO.
       No deck masks an input above VDDIO.
     - pdown_over deck, rows pdown_over_input_current,
       pdown_over_vddio_current and pdown_over_switches_on; pdown_ramp deck,
       row pdown_ramp_open_input_current (IN_A at 5.3 V over 10 ms ramps)
   * - P4
     - The open/short test with every supply at 0 V and -100 uA forced out
       of PAD. The pad sits 0.48 V below VSS, the mid nodes follow it to
       -0.36 V, and TG1's nfet, its gate at 0 V, sees 0.36 V of drive. Each
       input at 0 V gave 0.34 uA, and an input at 5.5 V gave 0.97 uA
       (ff, 125 C).
     - minor
     - Measured and stated in the datasheet, and judged at 10 uA (Q4).
     - pdown_short deck, row pdown_short_input_current
   * - P5
     - The same test with +100 uA forced into PAD and the inputs at 0 V.
       The up-diode's well floats with the pad, so no diode reaches a rail.
       At tt the pad climbed to 7.56 V and the forced current went into the
       inputs, 50 uA each. Up to 7.0 V the inputs took under 3 nA. Most
       production flows run this test first.
     - serious
     - No clamp fits (Q3). The datasheet gives the test's rule, PAD's
       absolute maximum with VDDIO absent (6.0 V) and the mechanism near
       7.5 V, from the pad-force sweep.
     - pdown_short deck, forcing +100 uA with the tester clamped at 6.0 V,
       rows pdown_short_input_current and pdown_short_gate_stress; the
       pad-force sweep outside CI; the datasheet's section on the test

The same reading found these cases sound. With VDDIO open, every pin at 5.5 V
and k0 high at ff, 125 C, VDDIO rose to 1.3 mV, PAD drew 9.6 nA and the
inputs 4.0 nA, and no device was half on. With the controller running
(k0 at 1.98 V) and VDDIO at 0 V, VCORE drew 60 pA, gn_a sat at 0 V and gp_a
at its well. Continuity at +100 uA, ss, -40 C and VDDIO 3.0 V, started from
a latched guess, settled in the normal state with nw_c 16.8 mV above VDDIO.
Continuity pad leakage at ff, 125 C and VDDIO 5.5 V read 6.46 to 8.85 nA. A
5.5 V to 4.5 V brown-out in 100 ns tripped vok's fast path at 4.65 V and
released throw A within 3 ns. Apart from vg2 and hold (P1), no keeper, tie
or driver device joined two wells or two pins.

Review of the revision for P1 to P5
-----------------------------------

The revision's plan was read against the built cells, limits and mode changes
first, with four scratch decks of a few copied devices at tt and -40, 27 and
125 C (the wells' junctions to substrate left out). Four cases failed. The
architecture was fixed for each, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - P3's fix as first planned opened an input well's P1 once its pin
       stood above VDDIO and left the well to P2. From VDDIO to VDDIO plus a
       pfet threshold (0.75 V at 125 C, 1.0 V at -40 C) neither P2 conducts.
       With P1 closed in that band, TG1's drain junction conducts: 0.16 uA
       at VDDIO + 0.3 V, 1.2 uA at + 0.4 V, 7.5 uA at + 0.5 V and 109 uA at
       + 0.7 V (125 C). With P1 open, the well hangs on that junction 0.68 V
       below the pin, and TG1, its gate on the well, passes 3.1 to 12.2 uA
       into its shunted mid node at -40 C. The switch-over has to lie
       between VDDIO - 0.2 V and about VDDIO + 0.25 V, which no device
       threshold sets.
     - serious
     - joitap_handover compares the pin with VDDIO in a subthreshold
       common-gate pair (xsen against four copies of xref, biased from the
       detector's reference). It trips 55 to 90 mV above VDDIO from -40 to
       125 C (by arithmetic) and releases about 25 mV lower. Its logic runs
       from the well, with a first inverter of l = 20. P1 and P3 hand over
       make-before-break: P3 lets go only once P1's gate is low or vok is
       low, and P1 lets go only once P3's gate is low. xclamp holds the
       comparator's gate within a pfet threshold of VDDIO, and the leakage
       of an off nfet (xleak) holds its output low with VDDIO absent and the
       pin low.
     - pdown_over deck, inputs swept from VDDIO - 0.4 V to 5.5 V and back at
       VDDIO 3.0 and 4.5 V, with gear and 0.1 us steps, rows
       pdown_over_handover_current and pdown_over_input_current; pdown_ramp
       deck, row pdown_ramp_open_input_current (missed, see below)
   * - Q2
     - Once an input well follows its pin above a valid VDDIO, the keeper's
       supply (top) follows the highest well less an nfet threshold, and the
       hold inverter's pull-up, its gate on vok, conducts from it: input,
       P2, well, top, xhp, xhn, VSS. With VDDIO at 3.0 V and the input at
       5.5 V, top stood at 3.74 V and 0.34 uA flowed at 125 C. With VDDIO at
       2.5 V and vok high, 1.64 uA flowed.
     - serious
     - The pull-up of hold is a latch in the top domain. vokt carries vok
       into that domain and is set by xhs, an nfet from vok with its gate on
       VDDIO. A low vok passes while VDDIO is up, and a high vok leaves xhs
       off once vokt stands at top, so neither state draws static current.
       Coupling capacitors on hold and vokt bring the latch up holding when
       a pin rises with VDDIO absent.
     - pdown_over deck, rows pdown_over_input_current and
       pdown_over_vddio_current
   * - Q3
     - P5's clamp cannot be built. It would have to pass at most about 1 uA
       at continuity's 6.43 V at 125 C, at least 100 uA by about 7.0 V, and
       tens of pA at 5.3 V against a pad leakage margin of 0.06 nA. The
       kit's diodes break down above 11.7 V and its 5 V FETs carry
       bvs = 12.6 V, so the onset near 7.5 V is no modelled avalanche. A
       stack of the pad's diode would need about 24 diodes and 22 V at
       100 uA when cold.
     - serious
     - No clamp. The datasheet gives the test's rule and PAD's absolute
       maximum with VDDIO absent, 6.0 V, backed by the pad-force sweep at
       ff, 125 C and ss, -40 C, and names the mechanism from that sweep.
     - pdown_short deck; pad-force sweep outside CI; the datasheet's
       section on the test
   * - Q4
     - P4's 0.34 uA from each input, and the forced 100 uA itself, break
       the power-down limits (0.1 uA an input, 1 uA into PAD) that a pdown
       deck would apply.
     - minor
     - The open/short deck is judged as continuity is, at most 10 uA from
       each input, and prints the down-diode reading (pad_v).
     - pdown_short_input_current at 10 uA

The same reading confirmed these points. P1 closed with its pin at up to
VDDIO + 0.2 V draws 17 nA at 125 C, so the top of the signal range is safe
with P1 closed. nw_c needs its tie to VDDIO, and the tie holds (0.928 V at
100 uA and -40 C, as continuity's VDDIO + 0.93 V). The band rule for vg2 is
consistent. With four throws no device ties two wells, since vg2 is a shared
gate net and the keeper's diodes conduct one way. The gp sense nfet and TG1
sit at the 5.5 V rating with a 5.5 V pin above VDDIO, so both belong in the
gate-stress list.

The clean-clone run of commit 318093d leaves these rows of the two
reviews unmet, each listed in signoff/pending:

- pdown_over_handover_current (Q1) reads 26.5 uA at tt and 10.3 uA at
  ff_hot_5v5 against 10 uA, where the well is handed back from the pin to
  VDDIO at 4.5 V, on 0.2 us steps. Scratch runs of the same crossing with
  20 ns steps read 5.1 and 4.1 uA, so the step bound sets part of it.
- pdown_ramp_open_input_current (Q1, P3) reads 0.79 uA at tt and 253 uA at
  ff_hot_5v5 with IN_A at 5.3 V over the 10 ms VDDIO ramps, as vok rises
  and the mid shunts ground their floating p-wells, whose junction to the
  deep n-well pulls the input's well. The ramp deck stopped with a
  timestep too small at ss_cold_3v0, ss_cold_5v5 and ff_cold_5v5.
- pdown_ramp_gate_stress (P2) reads 6.32 V at ff_hot_5v5 and 5.54 V at tt,
  on driver nodes kicked above VDDIO as vok rises on the 1 us ramps.
- pdown_short_gate_stress (P5, Q3) reads 6.00 to 6.02 V, as a pad clamped
  at 6.0 V must.
- pdown_sweep rows give no figure at ff_cold_5v5, where the pad sweeps
  stopped with a timestep too small, and its gate row reads 5.5008 to
  5.5014 V at the other corners but tt.
- pdown_held_switches_on reads 2 at ff_cold_5v5, TG2's pfets for an
  instant while every pin rises to 5.5 V together with VDDIO open.
