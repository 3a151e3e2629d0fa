# Electrical stress

This note is made by scripts/stress_report.tcl from the clean-clone sign-off run of commit e8be6a6 (`bash .ci/run`, 2026-12-25, started 02:25 UTC, extracted core). Do not edit it by hand.

The stress bench (benches/stress.sp) runs the whole mux with the controller acting at 50 MHz: park to B, B to A, A to B, B to continuity and continuity to park, with IN_A at 0.2 V and IN_B at VDDIO - 0.2 V through 1 kohm each, so that every make swings the 10 pF pad across the whole range. In continuity the tester forces +100 uA and then -100 uA at the pad. Each change is judged over 1 us from its STATE edge.

## R_series current

R_series is two res_high_po legs of 5.73 um, 11.46 um of width together. Its current is read from a copy of the two legs held at the voltages of COM and PAD, since the extracted core has no node inside R_series. The kit allows 0.5 mA/um and prefers 0.1 mA/um (SkyWater SKY130 PDK documentation, Device Details, P+ poly precision resistors). The peak is held to 0.5 mA/um by the row rseries_peak_current. The RMS of the worst change is printed against the preferred 0.1 mA/um, and the DC is the mean over the same window.

| Corner | Peak (mA) | Peak (mA/um) | DC (mA/um) | RMS (mA) | RMS (mA/um) |
|---|---|---|---|---|---|
| tt | 1.94 | 0.1693 | 0.002783 | 0.1772 | 0.01547 |
| ss_cold_3v0 | 1.747 | 0.1525 | 0.002523 | 0.158 | 0.01379 |
| ss_cold_5v5 | 3.613 | 0.3152 | 0.004755 | 0.3152 | 0.0275 |
| ff_cold_5v5 | 3.902 | 0.3405 | 0.004731 | 0.3249 | 0.02835 |
| ff_hot_5v5 | 3.479 | 0.3035 | 0.004733 | 0.3133 | 0.02734 |

The worst peak is 0.3405 mA/um at ff_cold_5v5, within the kit's maximum. The worst RMS is 0.02835 mA/um at ff_cold_5v5, within the preferred 0.1 mA/um.

## Supply and parasitic bipolar current

The VDDIO figures are the largest peak and the largest charge drawn over one change window. The NPN figure is the largest collector current of the vertical npn stacks at the n+ drains in the isolated p-wells (six kit units at each drain, one read and scaled).

| Corner | VDDIO peak (mA) | VDDIO charge (pC) | NPN collector (mA) |
|---|---|---|---|
| tt | 1.043 | 10.16 | 0.1043 |
| ss_cold_3v0 | 0.9054 | 8.932 | 0.1096 |
| ss_cold_5v5 | 2.83 | 21.13 | 0.2724 |
| ff_cold_5v5 | 3.17 | 17.97 | 0.2153 |
| ff_hot_5v5 | 2.365 | 20.7 | 0.1439 |

## Gate voltage

Gate to channel is an nfet's gate against the lower of its terminals and a pfet's against the higher, which bounds the channel whenever one forms. It covers the core's switches (both gates of each throw, the mid shunts and the pad shunt) and every device of the gp2 drive. The row gate_channel_stress holds it at 5.5 V (SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V FETs). Gate to any terminal takes the gate against both terminals in both directions, and so also counts an off device whose gate sits above its drain. The devices of the shifters, the decode, the detector and the controller were not read one by one.

| Corner | Changes (V) | Continuity (V) | Gate to any terminal (V) |
|---|---|---|---|
| tt | 3.394 | 2.988 | 4.086 |
| ss_cold_3v0 | 3.388 | 2.977 | 3.946 |
| ss_cold_5v5 | 5.616 | 4.873 | 6.437 |
| ff_cold_5v5 | 5.6 | 4.983 | 6.435 |
| ff_hot_5v5 | 5.584 | 5.5 | 6.001 |

The worst gate to channel is 5.616 V over the changes (ss_cold_5v5) and 5.5 V in continuity (ff_hot_5v5). The worst gate to any terminal is 6.437 V at ss_cold_5v5.

The gate to channel therefore misses the 5.5 V of the row. At VDDIO 5.5 V every switch that is on sits at that rating by design, so any line coupled above VDDIO exceeds it; doc/attempts/gate_channel_stress.md records what sets the figure and three attempts at it.
