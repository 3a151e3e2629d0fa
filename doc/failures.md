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
capacitance and hot leakage, so it was not adopted. The fix has to keep TG2's
PMOS off while COM is above VDDIO, for example by a gate and n-well that
track the higher of VDDIO and COM, which the power-down-tolerant pad needs too.
Until then the row continuity_input_current stays open in signoff/pending.

## Whole-mux benches ran out of time

The first mux run did not finish in 5 minutes. A free-running 20 MHz clock
source gated by a kit AND cell still forced four breakpoints every period, so
ngspice took steps of about 2 ns through every held state (15,000 points in the
first 30 us of the startup bench). The clock is now a series of burst sources,
each with a fixed number of pulses, and the decks run with KLU, which cut the
mux bench from over 5 minutes to about 1 minute at tt.
