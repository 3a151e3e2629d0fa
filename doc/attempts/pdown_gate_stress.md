# Gate-to-channel voltage in power-down

The power-down decks each hold the largest gate-to-channel voltage of every
MOSFET of the analog part at 5.5 V (rows pdown_held_gate_stress,
pdown_sweep_gate_stress, pdown_ramp_gate_stress, pdown_band_gate_stress,
pdown_over_gate_stress and pdown_short_gate_stress). The lines that compute
it are generated from the netlists (benches/gate_stress.inc, `make
gate-list`). Before the decks were split, one bench held all the cases and
one row, pdown_gate_stress.

Each attempt below is a run of the power-down bench or decks on the product
as it stood then.

| Attempt | Change | Figure (V) | What sets the figure |
|---|---|---|---|
| 1 | held levels as 10 us linear ramps | 5.5006 (tt) | P2 of nw_a: IN_A 0.6 mV above its 5.5 V source just after the ramp stops, while the gate lines and wells settle |
| 2 | held levels approach 5.5 V with a 5 us time constant | 5.5 (tt), 5.5004 (ss_cold_3v0) | at ss_cold_3v0 the second P2 of nw_a at the corner of a 2 ms input sweep |
| 3 | the 10 ms ramps and the fall in steps of at most 2 us, and 0.1 pF on the keeper's supply | 5.65 (ss_cold_5v5), 6.14 (ff_cold_5v5), 6.23 (ff_hot_5v5) | the 1 us VDDIO ramps, on P1's gate driver of nw_c |
| 4 | the cases split into six decks; the ramps integrated with gear; the input wells' hand-over | ramp deck 6.32 (ff_hot_5v5), 5.54 (tt); sweep deck 5.5008 to 5.5014; short deck 6.00 to 6.02; held, band and over decks 5.50 at most (clean-clone run of commit 318093d) | see below |

## Analysis

- The 6.23 V of attempt 3 was trapezoidal ringing across vok's few-ns edge;
  gear reads under 5.5 V on the same device.
- On the 1 us VDDIO ramps at the 5.5 V corners, nodes of the VDDIO-domain
  driver (the shunt-sense outputs that feed the NAND gates xbla and xblb)
  are kicked above VDDIO for about 0.5 ns as vok rises in a fraction of a
  ns. Gear at 50 ns and at 2 ns steps both show it, so it is taken as real.
  It is not mended.
- With VDDIO absent, a pin at 5.5 V stands across every gate held at VSS
  or VDDIO that faces it, so those devices sit at the limit by
  construction, and the wells and gate lines settling after a 2 ms sweep
  lift a pin above its source by a fraction of a millivolt.
- A pad clamped at 6.0 V for the unpowered open/short test stands 6.0 V
  across the gates held at VSS that face it, so that row cannot meet
  5.5 V while the datasheet's absolute maximum is 6.0 V.

None of these is shown out of reach here: the rows stay listed in
signoff/pending with their figures.
