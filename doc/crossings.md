# Crossings of the ranges

The locked corners put the slow transistors with low supply and cold, and the fast transistors with high supply and hot. The specification's ranges also allow the other crossings, so each block's shortest bench is run once at the five points below, outside CI, by `make crossings`. The points are the corners of `tb/crossings.toml`, which adds four corners to the sign-off configuration.

| Point | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow | ss | 1.08 V | -20 C | wcs (the locked slow corner) |
| fast_low | ff | 1.08 V | 105 C | bcs |
| slow_hot_high | ss | 1.32 V | 105 C | wcs |
| slow_bcs | ss | 1.08 V | -20 C | bcs |
| fast_wcs | ff | 1.32 V | 105 C | wcs |

## The run

`make crossings` on 2026-12-26 from 04:05 to 04:17 UTC, on the tree of commit 554e8de, whose OTA had an NMOS of 2/0.13 um beside the Miller capacitor's run switch (the repair is now the switch's well tied to its source side, re-run at slow_bcs below), 50 runs of `signoff sim` with `--samples 0`, one core a run, five points side by side. The figures below are copied from the logs in `build/crossings`. The benches that have the core in them (`startup`, `pair`, `loop_startup`, `stability`, `powerup` and `comparator`) simulate the core as extracted by Magic; every other block is its schematic.

## Results

Every row printed by the benches is listed, met or missed. The benches `ready` and `latch` have no row of their own here; their figures are listed beside them. `signoff sim` also prints `supply_current` and `output_typical` at each point, rows that the specification states at tt and 27 C only, so their misses at other points are not listed.

| Bench | Row or figure | slow | fast_low | slow_hot_high | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|
| startup | bias_startup, at most 10 us | 3.98 | 3.09 | 3.45 | 3.56 | 2.97 |
| ready | RDY rise and fall levels, V | 0.909, 0.724 | 0.719, 0.402 | 0.847, 0.592 | 0.934, 0.770 | 0.635, 0.372 |
| ready | tail current at the RDY rise, % of final | 99.4 | 99.8 | 99.9 | 99.1 | 99.7 |
| pair | pair_one_point, within 0.3 C | -0.064 | +0.206 | +0.252 | -0.138 | -0.233 |
| ota | ota_pair_headroom, at least 0.15 V | 0.550 | 0.165 | 0.310 | 0.563 | **0.140, missed** |
| ota | ota_sink_headroom, at least 4.5 UT | 4.72 | 4.62 | 4.82 | 4.72 | 4.71 |
| dac | trim_step_min, at least 105 uV | 108.3 | 176.6 | 169.0 | 109.3 | 182.7 |
| dac | trim_step_max, at most 180 uV | 108.8 | 177.3 | 169.7 | 109.8 | **183.6, missed** |
| dac | trim_range, at least 3.3 mV | 3.323 | 5.512 | 5.224 | 3.347 | 5.745 |
| latch | smallest overdrive decided, uV; delay, ns; hold | 50; 1.79; held | 50; 1.03; held | 50; 0.96; held | 50; 1.80; held | 50; 0.69; held |
| loop_startup | loop_startup, at most 20 us | 15.31 | 1.37 | 5.16 | 4.75 | 3.34 |
| loop_startup | loop_start_leakage, at most 0.7 nA | 5.3e-7 | 0.096 | 0.0015 | 5.8e-7 | 0.085 |
| stability | loop_phase_margin, at least 45 deg | 98.1 | 81.1 | 88.1 | 75.8 | 87.5 |
| powerup | calibration_time, at most 40 us | 32.51 | 28.50 | 30.50 | 29.51 | 30.50 |
| powerup | residual, nominal, within 150 uV | 96.3 | 64.5 | 104.3 | -12.4 | 28.4 |
| powerup | residual span over the last 5 us, at most 9 uV | 0.71 | 0.25 | 1.14 | 0.09 | 1.10 |
| powerup | output, V; uncorrected reading, C | 0.4534; -0.14 | 0.6875; 5.49 | 0.6775; -0.08 | 0.4582; 2.55 | 0.6797; 1.15 |
| comparator | comparator_overdrive, at most 50 uV | 10 | 10 | 10 | **not measured** | 10 |

The comparator row and the power-up's nominal residual come from the tree with `latch_coupling` (design note on the comparator threshold with fast transistors at 1.08 V and 105 C), run on 2026-12-26 by `signoff sim` with the core from its schematic: `comparator` and `powerup` at slow_hot_high, slow_bcs and fast_wcs, `comparator` at the fast corner with VDD at 1.08 V for fast_low, and the `offset_window` run with nothing planted for the fast_low residual. The slow column of both rows is the locked slow corner of the CI run recorded in the README. The latch bench tries 50 uV as its smallest overdrive, so 50 means that every overdrive it tries is decided. The power-up runs are the nominal sample only, so `residual_offset` and `residual_settled`, which hold 20 mismatch samples at the locked corners, are listed here by the nominal figure.

## Misses

Two rows are missed and two are not measured, each at one point. They stand in the pending list as rows of the crossings configuration (`crossings:spec:ROW`), since none of them was mended.

- `ota_pair_headroom` at fast_wcs, 0.140 V (0.158 V at the locked fast corner). The same point gives the lowest NA at the end of the `ready` bench (0.260 V against 0.299 V at fast_low) and the lowest leg current in `pair` (2.41 uA against 2.98 uA at fast_low), so the input common mode is the likely cause; this was read from the logs and not probed further. The fold level referred to the tail is where the fast corner was mended (design note on the OTA pair's headroom).
- `trim_step_max` at fast_wcs, 183.6 uV. Over the five points the step spans 108.3 to 183.6 uV, a ratio of 1.70 against the 1.71 that the two step limits allow, and `trim_range` at slow, -20 C (3.323 mV against 3.3 mV) leaves no room to scale the step down. A narrower span needs a step that tracks the pair's gm over the passives as well as over the transistors (design note on the trim step span).
- `comparator_overdrive` at slow_bcs is not measured: the bench's operating points end in NaN there, for the balance and, with nodesets for the comparator stage, for two of its eight trials (design note on the comparator threshold with fast transistors at 1.08 V and 105 C). The power-up at the same point calibrates in 29.51 us with a residual of -12.4 uV and a span of 0.09 uV.
- `handover_settled_at_done` at fast_low with the temperature set to -20 C (ff, 1.08 V, -20 C, bcs passives) is not measured: the transient stops at 0.40 us with a time step too small (section on the power-up cases at fast_low). Not traced.

## The loop at slow_bcs

In the run of 2026-12-25 the loop oscillated at slow_bcs (ss, 1.08 V, -20 C, bcs passives): OUT swung between 0.290 and 0.461 V near 3.4 MHz in `loop_startup`, and the whole power-up oscillated there after the hand-over. The Miller capacitor's run switch, a PMOS whose source sits one VSG below VDD, had no overdrive there, so the Miller branch opened. An NMOS beside it, which made it a transmission gate, was the repair in this run (design note on the loop oscillating at slow with low-sheet passives). In this run the loop settles there in 4.75 us with 75.8 degrees of margin, and the power-up calibrates in 29.51 us with a residual of 97.3 uV and a span of 0.09 uV over its last 5 us. The NMOS made whole-circuit runs stop on a time step too small, so the switch's n-well is now tied to NZ instead. With that switch, `stability` and `loop_startup` re-run there on 2026-12-26 give 78.1 degrees and 4.73 us, and `powerup` calibrates in 29.51 us with a residual of 97.3 uV, OUT at 0.4582 V and a span of 0.09 uV. The same re-run of `stability` and `loop_startup` at the other crossings of the table gives 81.3 degrees and 1.37 us at fast_low, 87.7 degrees and 5.16 us at slow_hot_high and 87.4 degrees and 3.33 us at fast_wcs; the slow point is the locked slow corner, which CI runs. The other benches were not re-run with the well-tied switch, except `comparator` and `powerup` with `latch_coupling` as listed under the table, where the residual at slow_bcs became -12.4 uV. The case is held at that point by the locked rows `loop_startup`, `loop_phase_margin`, `calibration_time` and `residual_offset` and the own row `residual_settled`, which the crossings configuration includes.

## The power-up cases at fast_low

`signoff sim tb/crossings.toml powerup_cases --corner fast_low --samples 0 -j 8` on the tree of commit 4c37988 on 2026-12-27, with the core extracted by Magic, ran every case of `powerup_cases` at fast_low (ff, 1.08 V, 105 C, bcs passives). `make crossings` does not run this bench, so this run is the only source of the section. The figures are copied from its log.

| Row | Case | Code | Figure |
|---|---|---|---|
| en_tied_fast_ramp_residual | EN tied, 1 us ramp | 31 | 64.5 uV, met |
| en_tied_slow_ramp_residual | EN tied, 100 us ramp | 32 | -112.2 uV, met |
| en_pulse_residual | EN low for 2 us during the search | 31 | 64.5 uV, met |
| supply_dip_residual | VDD to 0.6 V for 5 us after DONE | 31 | 64.5 uV, met |
| wait_dip_residual | VDD to 0.8 V for 5 us during the wait | 32 | -112.2 uV, met |
| search_dip_residual | VDD to 0.8 V for 5 us during the search | 31 | 64.5 uV, met |
| planted_offset_residual | ±2.5 mV planted, 100 us ramp | 46, 17 | -76.1 and +28.6 uV, met |
| planted_offset_code_shift_up, _down | the same | | +14 and -15 codes, met |
| handover_settled_at_done | OUT at DONE against its settled value, 105 C | 31 | 14.7 uV, met |
| handover_settled_at_done | the same, -20 C | | not measured: time step too small at 0.40 us |

The offset at this point lies near the boundary of codes 31 and 32, so the history of the power-up decides between them: OUT settles at 0.68744 V after the 1 us ramp and at 0.68572 V after the 100 us ramp, 1.72 mV or 0.95 C apart. On the 100 us ramp to 1.08 V DONE rises at 91.5 us, while VDD is still rising, and OUT is then 1.09 mV (0.6 C) from its final level.
