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
- This record comes from `tclsh scripts/crossings.tcl --reuse --jobs=2`.
  It read back 36 runs kept by earlier calls of the same script and ran
  48 again.
- We ran them from 2026-12-24 06:36 UTC over 194 minutes, two at a time with one ngspice thread
  each, on a machine with 8 cores that other simulations shared.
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
| ss_cold_3v0 | 48.92 | 59.46 | 0 | 0 | 0 | 194.2 | 0.7233 | met |
| ss_cold_5v5 | 22.02 | 28.25 | 0 | 0 | 0 | 380.7 | 2.541 | met |
| ff_hot_3v0 | 46.83 | 56.16 | 0 | 0 | 0 | 385.8 | 0.7115 | met |
| ff_hot_3v0_lowcore | 46.83 | 56.23 | 0 | 0 | 0 | 391.2 | 0.7321 | met |
| ss_rclow_cold_3v0 | 38.09 | 47.01 | 0 | 0 | 0 | 242.2 | 0.7641 | met |
| ss_rclow_hot_3v0 | 64.47 | 76.06 | 0 | 0 | 0 | 339.6 | 0.6343 | met |
| ff_rchigh_cold_5v5 | 17.13 | 22.6 | 0 | 0 | 0 | 513.6 | 2.586 | met |
| ff_rchigh_hot_5v5 | 31.75 | 38.85 | 0 | 0 | 0 | 657.7 | 2.041 | met |
| sf_cold_5v5 | 16.73 | 22.5 | 0 | 0 | 0 | 396.9 | 2.562 | met |
| sf_hot_5v5 | 31.01 | 38.31 | 0 | 0 | 0 | 627.7 | 2.001 | met |
| fs_cold_5v5 | 17.28 | 22.72 | 0 | 0 | 0 | 433.7 | 2.555 | met |
| fs_hot_5v5 | 31.79 | 38.91 | 0 | 0 | 0 | 457.4 | 2 | met |

The verdicts hold these runs to the following rows and bars.

- `bbm_gap_ns` at least 5 (the bar of the row bbm_gap, which reads the whole mux)
- `make_delay_ns` below 120 (a make fits in the 120 ns of park at the 50 MHz clock)
- `both_on` at most 0 (both throws are never made together)
- `overlap_events` at most 0 (no switch makes onto one that it must not overlap)
- `state_fails` at most 0 (every code settles in its state of the state table)

## Signal path, on-resistance (ron)

| Crossing | Worst (ohm) | Throw A (ohm) | Throw B (ohm) | Mid-scale (ohm) | Verdict |
|---|---|---|---|---|---|
| ss_cold_3v0 | 671.1 | 671.1 | 671.1 | 531.4 | met |
| ss_cold_5v5 | 387.9 | 387.9 | 387.9 | 316.9 | met |
| ff_hot_3v0 | 579.1 | 579.1 | 579.1 | 501.9 | met |
| ff_hot_3v0_lowcore | 579.1 | 579.1 | 579.1 | 501.9 | met |
| ss_rclow_cold_3v0 | 616.2 | 616.2 | 616.2 | 476.6 | met |
| ss_rclow_hot_3v0 | 671.1 | 671.1 | 671.1 | 573.7 | met |
| ff_rchigh_cold_5v5 | 372.8 | 372.8 | 372.8 | 309 | met |
| ff_rchigh_hot_5v5 | 454.7 | 454.7 | 454.7 | 384.8 | met |
| sf_cold_5v5 | 355.1 | 355.1 | 355.1 | 285.6 | met |
| sf_hot_5v5 | 438.3 | 438.3 | 438.3 | 362.1 | met |
| fs_cold_5v5 | 351.6 | 351.6 | 351.6 | 286.6 | met |
| fs_hot_5v5 | 434.8 | 434.8 | 434.8 | 364.6 | met |

The verdicts hold these runs to the following rows and bars.

- the row ron

## Signal path, continuity (cont)

| Crossing | Input current (uA) | Drive stress (V) | gp2 lag (V) | Verdict |
|---|---|---|---|---|
| ss_cold_3v0 | 0.009592 | 2.797 | 0.075 | met |
| ss_cold_5v5 | 0.03072 | 4.683 | 0.1239 | met |
| ff_hot_3v0 | 0.5628 | 1.983 | 0.08793 | met |
| ff_hot_3v0_lowcore | 0.5628 | 1.925 | 0.1013 | met |
| ss_rclow_cold_3v0 | 0.01239 | 2.73 | 0.07498 | met |
| ss_rclow_hot_3v0 | 0.1343 | 2.183 | 0.1799 | met |
| ff_rchigh_cold_5v5 | 0.1235 | 4.339 | 0.1061 | met |
| ff_rchigh_hot_5v5 | 1.685 | 4.022 | 0.2118 | met |
| sf_cold_5v5 | 0.3062 | 4.586 | 0.2317 | met |
| sf_hot_5v5 | 3.114 | 4.422 | 0.4379 | met |
| fs_cold_5v5 | 0.1189 | 4.707 | 0.09661 | met |
| fs_hot_5v5 | 0.9377 | 4.35 | 0.1317 | met |

The verdicts hold these runs to the following rows and bars.

- the row continuity_input_current_settled
- `cont_stress_v` at most 5.5 (the bar of the row continuity_drive_stress, which reads the whole mux)

## Signal path, pad leakage (leak)

| Crossing | Leakage at 125 C (nA) | Verdict |
|---|---|---|
| ss_cold_3v0 | 4.822 | met |
| ss_cold_5v5 | 6.441 | met |
| ff_hot_3v0 | 7.183 | met |
| ff_hot_3v0_lowcore | 7.184 | met |
| ss_rclow_cold_3v0 | 4.83 | met |
| ss_rclow_hot_3v0 | 4.83 | met |
| ff_rchigh_cold_5v5 | 9.924 | met |
| ff_rchigh_hot_5v5 | 9.924 | met |
| sf_cold_5v5 | 13.49 | missed, row pad_leakage missed at 13.49 nA (at most 10), a stretch row |
| sf_hot_5v5 | 13.49 | missed, row pad_leakage missed at 13.49 nA (at most 10), a stretch row |
| fs_cold_5v5 | 7.289 | met |
| fs_hot_5v5 | 7.289 | met |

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

## VCORE-absent detector (vdet)

| Crossing | Flag lost (ns) | Release, slow ramp (mV) | Release, 20 us ramp (mV) | Idle (nA) | Verdict |
|---|---|---|---|---|---|
| ss_cold_3v0 | 0 | 1266 | 1316 | 189.5 | met |
| ss_cold_5v5 | 0 | 1300 | 1365 | 367 | met |
| ff_hot_3v0 | 0 | 1274 | 1324 | 339.3 | met |
| ff_hot_3v0_lowcore | 0 | 1274 | 1316 | 344.7 | met |
| ss_rclow_cold_3v0 | 0 | 1321 | 1367 | 237.6 | met |
| ss_rclow_hot_3v0 | 0 | 1424 | 1475 | 324.4 | met |
| ff_rchigh_cold_5v5 | 0 | 1250 | 1289 | 498.9 | met |
| ff_rchigh_hot_5v5 | 0 | 1361 | 1391 | 559.3 | met |
| sf_cold_5v5 | 0 | 1176 | 1240 | 385.1 | met |
| sf_hot_5v5 | 0 | 1247 | 1318 | 441.1 | met |
| fs_cold_5v5 | 0 | 1340 | 1400 | 421.7 | met |
| fs_hot_5v5 | 0 | 1424 | 1491 | 426.4 | met |

The verdicts hold these runs to the following rows and bars.

- the row detector_ramps
- the row detector_threshold
- `flag_release_ns` at most 0 (the flag holds while VCORE is absent)
- `release_mv` below 1620 (the flag releases below the lowest VCORE on the slow ramp)
- `release_fast_mv` below 1620 (the flag releases below the lowest VCORE on the 20 us ramp)

## Misses and failed runs

- leak at sf_cold_5v5, row pad_leakage missed at 13.49 nA (at most 10), a stretch row
- leak at sf_hot_5v5, row pad_leakage missed at 13.49 nA (at most 10), a stretch row

## Not run

Every bench listed above ran at every crossing.
