# Crossings of the specification's ranges

Joitap's five locked corners hold slow and cold at both VDDIO ends and fast at both
temperatures at VDDIO 5.5 V. The ranges also allow fast and hot at low supply, passives
that move against the transistors, and the skewed processes that set the level
shifter's flip. We ran each block's shortest bench once at each of these crossings,
outside CI, before counting the corners as closed.

## Crossings

The two slow and cold crossings are the locked corners ss_cold_3v0 and ss_cold_5v5, rerun
here so that every crossing comes from the same script. The skewed processes take typical
passives, which the kit offers.

| Group | Crossing | Process | VCORE (V) | VDDIO (V) | Temperature (C) | Res and cap |
|---|---|---|---|---|---|---|
| Slow and cold at both VDDIO ends | ss_cold_3v0 | ss | 1.62 | 3.0 | -40 | high |
| Slow and cold at both VDDIO ends | ss_cold_5v5 | ss | 1.62 | 5.5 | -40 | high |
| Fast and hot at low VDDIO | ff_hot_3v0 | ff | 1.98 | 3.0 | 125 | low |
| Fast and hot at low VDDIO | ff_hot_3v0_lowcore | ff | 1.62 | 3.0 | 125 | low |
| Slow transistors, fast passives | ss_rclow_cold_3v0 | ss | 1.62 | 3.0 | -40 | low |
| Slow transistors, fast passives | ss_rclow_hot_3v0 | ss | 1.62 | 3.0 | 125 | low |
| Fast transistors, slow passives | ff_rchigh_cold_5v5 | ff | 1.98 | 5.5 | -40 | high |
| Fast transistors, slow passives | ff_rchigh_hot_5v5 | ff | 1.98 | 5.5 | 125 | high |
| Skewed transistors at VDDIO 5.5 V and VCORE 1.62 V | sf_cold_5v5 | sf | 1.62 | 5.5 | -40 | typ |
| Skewed transistors at VDDIO 5.5 V and VCORE 1.62 V | sf_hot_5v5 | sf | 1.62 | 5.5 | 125 | typ |
| Skewed transistors at VDDIO 5.5 V and VCORE 1.62 V | fs_cold_5v5 | fs | 1.62 | 5.5 | -40 | typ |
| Skewed transistors at VDDIO 5.5 V and VCORE 1.62 V | fs_hot_5v5 | fs | 1.62 | 5.5 | 125 | typ |

## How we ran them

- `make crossings` runs `tclsh scripts/crossings.tcl`. The script writes
  build/crossings/joitap_crossings.toml and build/crossings/core_crossings.toml, each of
  which includes its configuration under signoff/ and adds the crossings as corners,
  and checks them with `signoff validate`.
- Each figure below comes from one run,
  `signoff sim build/crossings/CONFIG_crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/runs/BENCH/CROSSING`.
  Its printed lines are kept in build/crossings/runs/BENCH/CROSSING.out and its ngspice log
  under that folder.
- The leak bench runs at 125 C at every crossing, as the row pad_leakage asks, so a cold
  crossing's leakage is that of its hot twin.
- This record comes from `tclsh scripts/crossings.tcl --reuse --skip=vdet=REASON`.
  It read back the 72 runs kept by earlier calls of the same script.
- We ran them from 2026-12-24 02:14 UTC over 42 minutes, two at a time with one ngspice thread
  each, on a machine with 8 cores that other simulations shared.
- Other work changed cells while these runs took place. In 12 runs a
  subcircuit differs from the one that the last run of it simulated, and the column
  Older cells names it. Those figures stand for the earlier cells, and the runs must be
  repeated on the settled cells.
- A row's verdict is the one that signoff printed for the run. The level shifter, the
  driver and the detector have no rows, so we held their figures to the bars listed
  under each table.

## Level shifter (shifter)

| Crossing | Rise (ns) | Fall (ns) | Flip | Hold | Clear | Flip back at VCORE (V) | Idle (nA) | Verdict |
|---|---|---|---|---|---|---|---|---|
| ss_cold_3v0 | 0.4656 | 1.967 | 1 | 1 | 1 | 1.073 | 0.01381 | met |
| ss_cold_5v5 | 0.4395 | 1.567 | 1 | 1 | 1 | 1.076 | 0.02515 | met |
| ff_hot_3v0 | 0.2193 | 1.533 | 1 | 1 | 1 | 0.6988 | 5.302 | met |
| ff_hot_3v0_lowcore | 0.3302 | 1.704 | 1 | 1 | 1 | 0.6911 | 5.3 | met |
| ss_rclow_cold_3v0 | 0.4656 | 1.967 | 1 | 1 | 1 | 1.073 | 0.01381 | met |
| ss_rclow_hot_3v0 | 0.4428 | 2.096 | 1 | 1 | 1 | 0.7932 | 1.078 | met |
| ff_rchigh_cold_5v5 | 0.228 | 0.9944 | 1 | 1 | 1 | 1.045 | 0.02957 | met |
| ff_rchigh_hot_5v5 | 0.2096 | 1.091 | 1 | 1 | 1 | 0.7072 | 12.01 | met |
| sf_cold_5v5 | 0.3282 | 1.531 | 1 | 1 | 1 | 1.106 | 0.02795 | met |
| sf_hot_5v5 | 0.2934 | 1.412 | 1 | 1 | 1 | 0.743 | 24.47 | met |
| fs_cold_5v5 | 0.4666 | 1.404 | 1 | 1 | 1 | 1.078 | 0.02561 | met |
| fs_hot_5v5 | 0.4359 | 1.405 | 1 | 1 | 1 | 0.8536 | 1.289 | met |

The verdicts hold these runs to the following rows and bars.

- `shifter_flip` at least 1 (the shifter flips both ways)
- `shifter_hold` at least 1 (the latch holds its state with VCORE gone)
- `shifter_clr` at least 1 (the latch clears on the detector's flag)
- `shifter_flip_vcore_v` below 1.13 (a latched shifter flips back before the detector releases, whose lowest release on a slow ramp is 1.13 V)

## Break-before-make driver (drive)

| Crossing | Gap (ns) | Make delay (ns) | Both on | Overlaps | Wrong states | Idle (nA) | VDDIO peak (mA) | Verdict |
|---|---|---|---|---|---|---|---|---|
| ss_cold_3v0 | 48.33 | 57.82 | 0 | 0 | 0 | 57.49 | 0.845 | met |
| ss_cold_5v5 | 22.57 | 28.04 | 0 | 0 | 0 | 314.3 | 2.82 | met |
| ff_hot_3v0 | 46.24 | 54.68 | 0 | 0 | 0 | 90.74 | 0.815 | met |
| ff_hot_3v0_lowcore | 46.24 | 54.79 | 0 | 0 | 0 | 91.07 | 0.8267 | met |
| ss_rclow_cold_3v0 | 37.63 | 45.73 | 0 | 0 | 0 | 57.46 | 0.8759 | met |
| ss_rclow_hot_3v0 | 63.7 | 74.22 | 0 | 0 | 0 | 48.71 | 0.727 | met |
| ff_rchigh_cold_5v5 | 17.43 | 22.47 | 0 | 0 | 0 | 398.5 | 2.901 | met |
| ff_rchigh_hot_5v5 | 31.97 | 38.43 | 0 | 0 | 0 | 330.7 | 2.28 | met |
| sf_cold_5v5 | 17.17 | 22.39 | 0 | 0 | 0 | 335.5 | 2.801 | met |
| sf_hot_5v5 | 31.5 | 38.05 | 0 | 0 | 0 | 413.1 | 2.213 | met |
| fs_cold_5v5 | 17.37 | 22.32 | 0 | 0 | 0 | 367.9 | 2.788 | met |
| fs_hot_5v5 | 31.39 | 37.81 | 0 | 0 | 0 | 242.2 | 2.197 | met |

The verdicts hold these runs to the following rows and bars.

- `bbm_gap_ns` at least 5 (the bar of the row bbm_gap, which reads the whole mux)
- `make_delay_ns` below 120 (a make fits in the 120 ns of park at the 50 MHz clock)
- `both_on` at most 0 (both throws are never made together)
- `overlap_events` at most 0 (no switch makes onto one that it must not overlap)
- `state_fails` at most 0 (every code settles in its state of the state table)

## Signal path, on-resistance (ron)

| Crossing | Worst (ohm) | Throw A (ohm) | Throw B (ohm) | Mid-scale (ohm) | Older cells | Verdict |
|---|---|---|---|---|---|---|
| ss_cold_3v0 | 671.1 | 671.1 | 671.1 | 531.4 | joitap_bbm_hold, joitap_bbm | met |
| ss_cold_5v5 | - | - | - | - | joitap_bbm_hold, joitap_bbm | failed to run, ngspice had not finished after 5 minutes (patience = 3 triples every time-out); see build/crossings/runs/ron/ss_cold_5v5/spec/ron/ss_cold_5v5/run.log |
| ff_hot_3v0 | 579.2 | 579.2 | 579.2 | 501.9 | joitap_bbm_hold, joitap_bbm | met |
| ff_hot_3v0_lowcore | 579.2 | 579.2 | 579.2 | 501.9 | joitap_bbm_hold, joitap_bbm | met |
| ss_rclow_cold_3v0 | 616.2 | 616.2 | 616.2 | 476.6 | joitap_bbm_hold, joitap_bbm | met |
| ss_rclow_hot_3v0 | 671.1 | 671.1 | 671.1 | 573.7 | joitap_bbm_hold, joitap_bbm | met |
| ff_rchigh_cold_5v5 | 372.8 | 372.8 | 372.8 | 309 | joitap_bbm_hold, joitap_bbm | met |
| ff_rchigh_hot_5v5 | 454.7 | 454.7 | 454.7 | 384.8 | joitap_bbm_hold, joitap_bbm | met |
| sf_cold_5v5 | 355.2 | 355.2 | 355.2 | 285.6 | joitap_bbm_hold, joitap_bbm | met |
| sf_hot_5v5 | 438.3 | 438.3 | 438.3 | 362.1 | joitap_bbm_hold, joitap_bbm | met |
| fs_cold_5v5 | - | - | - | - | joitap_bbm_hold, joitap_bbm | failed to run, ngspice had not finished after 5 minutes (patience = 3 triples every time-out); see build/crossings/runs/ron/fs_cold_5v5/spec/ron/fs_cold_5v5/run.log |
| fs_hot_5v5 | - | - | - | - | joitap_bbm_hold, joitap_bbm | failed to run, ngspice had not finished after 5 minutes (patience = 3 triples every time-out); see build/crossings/runs/ron/fs_hot_5v5/spec/ron/fs_hot_5v5/run.log |

The verdicts hold these runs to the following rows and bars.

- the row ron

## Signal path, continuity (cont)

| Crossing | Input current (uA) | Drive stress (V) | gp2 lag (V) | Verdict |
|---|---|---|---|---|
| ss_cold_3v0 | 0.01652 | 2.242 | 0.06509 | met |
| ss_cold_5v5 | 0.02065 | 4.987 | 0.08389 | met |
| ff_hot_3v0 | 0.5405 | 1.983 | 0.07289 | met |
| ff_hot_3v0_lowcore | 0.5405 | 1.859 | 0.07843 | met |
| ss_rclow_cold_3v0 | 0.01058 | 2.243 | 0.06509 | met |
| ss_rclow_hot_3v0 | 0.1305 | 1.901 | 0.1132 | met |
| ff_rchigh_cold_5v5 | 0.08575 | 4.353 | 0.09278 | met |
| ff_rchigh_hot_5v5 | 0.8589 | 4.009 | 0.1164 | met |
| sf_cold_5v5 | 0.1842 | 4.918 | 0.1155 | met |
| sf_hot_5v5 | 1.795 | 4.415 | 0.3903 | met |
| fs_cold_5v5 | 0.109 | 4.716 | 0.08836 | met |
| fs_hot_5v5 | 0.5588 | 4.336 | 0.08852 | met |

The verdicts hold these runs to the following rows and bars.

- the row continuity_input_current_settled
- `cont_stress_v` at most 5.5 (the bar of the row continuity_drive_stress, which reads the whole mux)

## Signal path, pad leakage (leak)

| Crossing | Leakage at 125 C (nA) | Verdict |
|---|---|---|
| ss_cold_3v0 | 4.822 | met |
| ss_cold_5v5 | 6.439 | met |
| ff_hot_3v0 | 7.181 | met |
| ff_hot_3v0_lowcore | 7.183 | met |
| ss_rclow_cold_3v0 | 4.83 | met |
| ss_rclow_hot_3v0 | 4.83 | met |
| ff_rchigh_cold_5v5 | 9.909 | met |
| ff_rchigh_hot_5v5 | 9.909 | met |
| sf_cold_5v5 | 13.47 | missed, row pad_leakage missed at 13.47 nA (at most 10), a stretch row |
| sf_hot_5v5 | 13.47 | missed, row pad_leakage missed at 13.47 nA (at most 10), a stretch row |
| fs_cold_5v5 | 7.463 | met |
| fs_hot_5v5 | 7.463 | met |

The verdicts hold these runs to the following rows and bars.

- the row pad_leakage, a stretch row that is printed and gates nothing

## Drawn core alone (core_ron)

| Crossing | Worst (ohm) | Throw A (ohm) | Throw B (ohm) | Mid-scale (ohm) | Verdict |
|---|---|---|---|---|---|
| ss_cold_3v0 | 671.1 | 671.1 | 671.1 | 531.4 | met |
| ss_cold_5v5 | 387.9 | 387.9 | 387.9 | 316.9 | met |
| ff_hot_3v0 | 579.2 | 579.2 | 579.2 | 501.9 | met |
| ff_hot_3v0_lowcore | 579.2 | 579.2 | 579.2 | 501.9 | met |
| ss_rclow_cold_3v0 | 616.2 | 616.2 | 616.2 | 476.6 | met |
| ss_rclow_hot_3v0 | 671.1 | 671.1 | 671.1 | 573.7 | met |
| ff_rchigh_cold_5v5 | 372.8 | 372.8 | 372.8 | 309 | met |
| ff_rchigh_hot_5v5 | 454.7 | 454.7 | 454.7 | 384.8 | met |
| sf_cold_5v5 | 355.2 | 355.2 | 355.2 | 285.6 | met |
| sf_hot_5v5 | 438.3 | 438.3 | 438.3 | 362.1 | met |
| fs_cold_5v5 | 351.6 | 351.6 | 351.6 | 286.7 | met |
| fs_hot_5v5 | 434.8 | 434.8 | 434.8 | 364.7 | met |

The verdicts hold these runs to the following rows and bars.

- the row core_ron

## Misses and failed runs

- ron at ss_cold_5v5 failed to run, ngspice had not finished after 5 minutes (patience = 3 triples every time-out); see build/crossings/runs/ron/ss_cold_5v5/spec/ron/ss_cold_5v5/run.log
- ron at fs_cold_5v5 failed to run, ngspice had not finished after 5 minutes (patience = 3 triples every time-out); see build/crossings/runs/ron/fs_cold_5v5/spec/ron/fs_cold_5v5/run.log
- ron at fs_hot_5v5 failed to run, ngspice had not finished after 5 minutes (patience = 3 triples every time-out); see build/crossings/runs/ron/fs_hot_5v5/spec/ron/fs_hot_5v5/run.log
- leak at sf_cold_5v5, row pad_leakage missed at 13.47 nA (at most 10), a stretch row
- leak at sf_hot_5v5, row pad_leakage missed at 13.47 nA (at most 10), a stretch row

## Not run

- The vdet bench was left out of this run. The detector's bench and cell were being reworked while these runs took place, and the cell last changed at 02:28 UTC, so figures from it would not describe the detector that will be signed off.
