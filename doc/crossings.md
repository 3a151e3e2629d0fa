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
- This record comes from `tclsh scripts/crossings.tcl --reuse --jobs=1`.
  It read back the 84 runs kept by earlier calls of the same script.
- We ran them from 2026-12-24 06:36 UTC over 45 minutes, two at a time with one ngspice thread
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
| ss_cold_3v0 | 48.92 | 59.46 | 0 | 0 | 0 | 58.33 | 0.7239 | met |
| ss_cold_5v5 | 22.02 | 28.25 | 0 | 0 | 0 | 321.9 | 2.541 | met |
| ff_hot_3v0 | 46.83 | 56.16 | 0 | 0 | 0 | 100.2 | 0.7112 | met |
| ff_hot_3v0_lowcore | 46.83 | 56.24 | 0 | 0 | 0 | 100.4 | 0.732 | met |
| ss_rclow_cold_3v0 | 38.09 | 47.01 | 0 | 0 | 0 | 58.27 | 0.7633 | met |
| ss_rclow_hot_3v0 | 64.47 | 76.06 | 0 | 0 | 0 | 55.49 | 0.634 | met |
| ff_rchigh_cold_5v5 | 17.13 | 22.6 | 0 | 0 | 0 | 400 | 2.585 | met |
| ff_rchigh_hot_5v5 | 31.75 | 38.85 | 0 | 0 | 0 | 344.9 | 2.041 | met |
| sf_cold_5v5 | 16.73 | 22.5 | 0 | 0 | 0 | 342.1 | 2.562 | met |
| sf_hot_5v5 | 31.02 | 38.31 | 0 | 0 | 0 | 425.6 | 2 | met |
| fs_cold_5v5 | 17.28 | 22.72 | 0 | 0 | 0 | 369.8 | 2.555 | met |
| fs_hot_5v5 | 31.79 | 38.91 | 0 | 0 | 0 | 254.6 | 2.001 | met |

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
| ss_cold_3v0 | 0 | 1218 | 1393 | 53.88 | met |
| ss_cold_5v5 | 0 | 1593 | 1620 | 308.2 | missed, release_fast_mv 1620 (below 1620) |
| ff_hot_3v0 | 9178 | 984.7 | 1094 | 53.69 | missed, row detector_ramps missed at 9178 ns (at most 0), flag_release_ns 9178 (at most 0) |
| ff_hot_3v0_lowcore | 12216 | 983.7 | 1078 | 53.97 | missed, row detector_ramps missed at 1.222e+04 ns (at most 0), flag_release_ns 12216 (at most 0) |
| ss_rclow_cold_3v0 | 0 | 1216 | 1387 | 53.72 | met |
| ss_rclow_hot_3v0 | 1856 | 1046 | 1160 | 40.32 | missed, row detector_ramps missed at 1856 ns (at most 0), flag_release_ns 1856 (at most 0) |
| ff_rchigh_cold_5v5 | 0 | 1492 | 1546 | 385.3 | met |
| ff_rchigh_hot_5v5 | 0 | 1248 | 1334 | 246.4 | met |
| sf_cold_5v5 | 0 | 1473 | 1523 | 330.2 | met |
| sf_hot_5v5 | 0 | 1233 | 1313 | 239 | met |
| fs_cold_5v5 | 531750 | 1606 | 1620 | 357.8 | missed, row detector_ramps missed at 531750 ns (at most 0), flag_release_ns 531750 (at most 0), release_fast_mv 1620 (below 1620) |
| fs_hot_5v5 | 0 | 1352 | 1430 | 223.6 | met |

The verdicts hold these runs to the following rows and bars.

- the row detector_ramps
- the row detector_threshold
- `flag_release_ns` at most 0 (the flag holds while VCORE is absent)
- `release_mv` below 1620 (the flag releases below the lowest VCORE on the slow ramp)
- `release_fast_mv` below 1620 (the flag releases below the lowest VCORE on the 20 us ramp)

## Misses and failed runs

- leak at sf_cold_5v5, row pad_leakage missed at 13.49 nA (at most 10), a stretch row
- leak at sf_hot_5v5, row pad_leakage missed at 13.49 nA (at most 10), a stretch row
- vdet at ss_cold_5v5, release_fast_mv 1620 (below 1620)
- vdet at ff_hot_3v0, row detector_ramps missed at 9178 ns (at most 0)
- vdet at ff_hot_3v0, flag_release_ns 9178 (at most 0)
- vdet at ff_hot_3v0_lowcore, row detector_ramps missed at 1.222e+04 ns (at most 0)
- vdet at ff_hot_3v0_lowcore, flag_release_ns 12216 (at most 0)
- vdet at ss_rclow_hot_3v0, row detector_ramps missed at 1856 ns (at most 0)
- vdet at ss_rclow_hot_3v0, flag_release_ns 1856 (at most 0)
- vdet at fs_cold_5v5, row detector_ramps missed at 531750 ns (at most 0)
- vdet at fs_cold_5v5, flag_release_ns 531750 (at most 0)
- vdet at fs_cold_5v5, release_fast_mv 1620 (below 1620)

## Not run

Every bench listed above ran at every crossing.
