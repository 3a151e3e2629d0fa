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
     - pdown bench and its six rows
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
     - pdown bench, one pin high while another is low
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
     - pdown bench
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
     - pdown bench, VDDIO falling from a closed throw
