# Gate-to-channel voltage at VDDIO 5.5 V

The row gate_channel_stress holds the largest gate-to-channel voltage of the
core's switches and the gp2 drive at 5.5 V, over the throw changes and over
continuity with +100 uA and -100 uA forced (stress bench). Every gate line is
driven from VSS to VDDIO, so at the 5.5 V corners each switch that is on sits
at exactly 5.5 V by design, and any transient above VDDIO exceeds the row.

Each attempt below is one run of the stress deck at ff_cold_5v5 with the
extracted core and the gate lines written out (`signoff sim` of a copy of
benches/stress.sp that also writes the waveforms), on a scratch copy of the
project with the change named. The circuits of the product were left as in
attempt 1.

| Attempt | Change | Changes (V) | Continuity (V) | What sets the figure |
|---|---|---|---|---|
| 1 | none (product) | 5.621 | 4.340 | gp2 of the open throw 0.12 V above VDDIO while COM rises 5.1 V on the A to B change, against its 3 um pull-up; sh_a and sh_b 52 mV above VDDIO just before they fall |
| 2 | gp2 pull-ups 12 um in place of 3 um | 5.571 | 4.275 | gp2 0.05 to 0.07 V above VDDIO; sh lines unchanged (5.552 V) |
| 3 | as 2, plus 30 fF MIM from sh_a, sh_b and sh_p to VSS | 5.571 | 4.275 | gp2 as in 2; sh lines 5.522 V; gp2's pre-driver gpa_pre 5.535 V |

The same deck gave 5.650 V at ss_cold_5v5 and 5.614 V at ff_hot_5v5 on the
product (attempt 1).

## Analysis

- COM swings up to 5.3 V on every throw change and is coupled to gp2 by the
  85 fF that continuity needs (gp2 must follow a +100 uA edge). The pull-up
  of an open throw's gp2 holds it against that current with its on-resistance,
  so the overshoot falls only in proportion to the pull-up's width: four times
  the width took 0.12 V to 0.05 to 0.07 V.
- An inverter whose input steps lifts its output by its input-to-output
  overlap charge before it turns. On sh_a, sh_b, sh_p and the pre-drivers this
  is 20 to 50 mV for under a nanosecond; 30 fF of load halved it.
- Neither mechanism can be brought to zero by sizing, and at VDDIO 5.5 V
  there is no margin below the row at all. Bringing the figure under 5.5 V
  needs gate drivers on a rail held some 0.2 V below VDDIO at the top of its
  range (a clamped gate supply), a block that the architecture does not hold
  yet. At VDDIO 3.0 V the rail would follow VDDIO, so the on-resistance at
  ss_cold_3v0 would not change.
- The gate against any terminal in either direction (gate_terminal_v) reads
  6.43 V at ff_cold_5v5: the off pfets of a throw at VDDIO see COM and mid a
  diode drop below VSS in continuity. That is the overlap of an off device,
  not a channel, and is printed beside the row.

The row stays listed with the product's figure, 5.65 V at ss_cold_5v5.
