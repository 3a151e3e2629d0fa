# Gate-to-channel voltage in power-down

The row pdown_gate_stress holds the largest gate-to-channel voltage of every
MOSFET of the analog part at 5.5 V over the pdown bench: VDDIO held at 0 V or
open with PAD and the inputs driven anywhere from 0 to 5.5 V, VDDIO ramped
from 0 V to the corner's value and back in 1 us and in 10 ms with a pin at
the top of the signal range, and VDDIO falling from 3.0 V with a throw
closed. The lines that compute it are generated from the netlists
(benches/gate_stress.inc, `make gate-list`).

Each attempt below is a run of the pdown deck (`signoff sim` at the corners
named), on the product as it stood then.

| Attempt | Change | Figure (V) | What sets the figure |
|---|---|---|---|
| 1 | held levels as 10 us linear ramps | 5.5006 (tt) | P2 of nw_a: IN_A 0.6 mV above its 5.5 V source just after the ramp stops, while the gate lines and wells settle |
| 2 | held levels approach 5.5 V with a 5 us time constant | 5.5 (tt), 5.5004 (ss_cold_3v0) | at ss_cold_3v0 the second P2 of nw_a at the corner of a 2 ms input sweep |
| 3 | the 10 ms ramps and the fall in steps of at most 2 us, and 0.1 pF on the keeper's supply | 5.65 (ss_cold_5v5), 6.14 (ff_cold_5v5), 6.23 (ff_hot_5v5) | before this, the keeper's hold pfet read 6.5 to 6.8 V, a solver artefact (its supply read above every well that feeds it); now the 1 us VDDIO ramps with a pin at 5.3 V set it, on P1's gate driver of nw_c (ff corners) and on the VCORE-absent detector's input stage (ss_cold_5v5) |

## Analysis

- With VDDIO absent, a pin at 5.5 V stands across every gate that is held at
  VSS or at VDDIO and faces that pin: P2 and the second P2 of its well,
  TG1's nfet with gn at VSS, the keeper's holds. These sit at the limit by
  construction, and anything that lifts a pin above its source, such as the
  wells and gate lines settling after the pin stops, exceeds it by
  fractions of a millivolt.
- The 1 us ramps move VDDIO by 5.5 V in 1 us. The figure there, 0.15 to
  0.73 V over the limit, has not been traced to the node that moves; the
  same devices stay within 5.5 V on the 10 ms ramps (5.50 to 5.55 V).

Neither part is shown out of reach here: the row stays listed in
signoff/pending with its figures, and no mend is built yet.
