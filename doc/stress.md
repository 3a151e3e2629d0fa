# Electrical stress

This note is made by scripts/stress_report.tcl from the stress bench's runs in the clean-clone sign-off run of commit be5d7ca (`bash .ci/run`, 2026-12-24, started 08:29 UTC, extracted core). Do not edit it by hand.

The stress bench (benches/stress.sp) runs the whole mux with the controller acting at 50 MHz: park to B, B to A, A to B, B to continuity and continuity to park, with IN_A at 0.2 V and IN_B at VDDIO - 0.2 V through 1 kohm each, so that every make swings the 10 pF pad across the whole range. In continuity the tester forces +100 uA and then -100 uA at the pad. Each change is judged over 1 us from its STATE edge.

## R_series current

R_series is two res_high_po legs of 5.73 um, 11.46 um of width together. Its current is read from a copy of the two legs held at the voltages of COM and PAD, since the extracted core has no node inside R_series. The kit allows 0.5 mA/um and prefers 0.1 mA/um (SkyWater SKY130 PDK documentation, Device Details, P+ poly precision resistors). The peak is held to 0.5 mA/um by the row rseries_peak_current. The RMS of the worst change is printed against the preferred 0.1 mA/um, and the DC is the mean over the same window.

| Corner | Peak (mA) | Peak (mA/um) | DC (mA/um) | RMS (mA) | RMS (mA/um) |
|---|---|---|---|---|---|
| tt | 1.935 | 0.1688 | 0.002793 | 0.1775 | 0.01549 |
| ss_cold_3v0 | 1.74 | 0.1518 | 0.002534 | 0.1583 | 0.01381 |
| ss_cold_5v5 | 3.594 | 0.3136 | 0.004771 | 0.3154 | 0.02753 |
| ff_cold_5v5 | 3.867 | 0.3374 | 0.004741 | 0.3251 | 0.02837 |
| ff_hot_5v5 | 3.461 | 0.302 | 0.004744 | 0.3136 | 0.02736 |

The worst peak is 0.3374 mA/um at ff_cold_5v5, within the kit's maximum. The worst RMS is 0.02837 mA/um at ff_cold_5v5, within the preferred 0.1 mA/um.

## Supply and parasitic bipolar current

The VDDIO figures are the largest peak and the largest charge drawn over one change window. The NPN figure is the largest collector current of the vertical npn stacks at the n+ drains in the isolated p-wells (six kit units at each drain, one read and scaled).

| Corner | VDDIO peak (mA) | VDDIO charge (pC) | NPN collector (mA) |
|---|---|---|---|
| tt | 1.166 | 9.968 | 0.2028 |
| ss_cold_3v0 | 1.09 | 8.792 | 0.2001 |
| ss_cold_5v5 | 2.912 | 20.84 | 0.4715 |
| ff_cold_5v5 | 3.217 | 17.72 | 0.3904 |
| ff_hot_5v5 | 2.401 | 20.48 | 0.2433 |

## Gate voltage

Gate to channel is an nfet's gate against the lower of its terminals and a pfet's against the higher, which bounds the channel whenever one forms. It covers the core's switches (both gates of each throw, the mid shunts and the pad shunt) and every device of the gp2 drive. The row gate_channel_stress holds it at 5.5 V (SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V FETs). Gate to any terminal takes the gate against both terminals in both directions, and so also counts an off device whose gate sits above its drain. The devices of the shifters, the decode, the detector and the controller were not read one by one.

| Corner | Changes (V) | Continuity (V) | Gate to any terminal (V) |
|---|---|---|---|
| tt | 3.377 | 2.43 | 4.07 |
| ss_cold_3v0 | 3.387 | 2.792 | 3.928 |
| ss_cold_5v5 | 5.65 | 4.628 | 6.428 |
| ff_cold_5v5 | 5.621 | 4.34 | 6.427 |
| ff_hot_5v5 | 5.614 | 4.007 | 5.998 |

The worst gate to channel is 5.65 V over the changes (ss_cold_5v5) and 4.628 V in continuity (ss_cold_5v5). The worst gate to any terminal is 6.428 V at ss_cold_5v5.

The gate to channel therefore misses the 5.5 V of the row. At VDDIO 5.5 V every switch that is on sits at that rating by design, so any line coupled above VDDIO exceeds it; doc/attempts/gate_channel_stress.md records what sets the figure and three attempts at it.
