# Operating point of the run-state benches

## Symptom

The `stability` and `psrr` benches run the sensor loop in its run state with the logic's outputs held static. At several corner and temperature points their DC operating point came out with OUT below 1 mV, the loop's zero-current state, and the benches stopped as designed without a figure. Which points failed changed with small edits elsewhere (the strength of the DAC pre-charge sink, the nodesets), so it is a matter of which solution the solver reaches, not of a missing solution. The `loop_startup` bench, a transient from VG at VDD, also stayed in the zero-current state at tt and slow. A transient at tt showed why: with no kick, VG crept down by only 6 mV/us, the rate at which the first stage's offset current charges the Miller capacitor, and OUT was still at 0.07 mV after 40 us.

## Attempts

- Nodesets on VG, VOTA and OUT, and `noopiter`: all nine points of `stability` converged with the first pre-charge sink, and some failed again once the sink changed.
- Nodesets on internal nodes of the harness: ngspice ignores a nodeset on a subcircuit node that is written before the instance, and accepts it after the instance, but the solution still fell into the zero-current state.
- `gminsteps=0`, more source steps, `gmin=1e-10` and plain Newton first: no change.
- One more DAC unit (1 nA) into NA, so that the loop has no zero-current state: the slow loop start-up still failed, and the typical point moved to a wrong state (OUT at 0.79 V). Reverted.
- A start-up path of the loop's own (`loop_start`, see the note on the loop start-up). `loop_startup` now leaves the zero-current state at every corner and at -20, 27 and 105 C within 4.1 to 7.1 us. With it, `stability` gives 52.1, 53.1 and 54.4 degrees at tt (-20, 27, 105 C), 56.2 degrees at slow, 105 C, and 49.1, 49.4 and 50.6 degrees at fast, and no point lands in the zero-current state.

## Loop broken at DC

The closed loop with the extracted core still needs the transient fallback at tt, 27 C, although AZ now has its DC path (xoffa). The `stability` and `psrr` benches therefore break the loop at DC only:

- The OTA output reaches the handover input through 1 F, and the mirror gates are set through 1 GH from two sources in series (`vbase` and `vfine`). Both are transparent from 10 Hz up, so the AC analyses see the closed loop.
- The gate level is searched by three DC sweeps of `vfine` (2 mV steps over VDD - 0.8 V to VDD - 0.2 V, then 10 uV, then 50 nV steps), each continued from its first point, and a linear interpolation on the last one. A DC sweep is used in place of a bisection of single operating points because each fresh operating point costs about 5 s and fails now and then, while a continued sweep point costs about 25 ms.
- The sweep limits are constants and the base is moved with `alter vbase dc = vector`, because a value passed through a shell variable keeps six digits and the crossing needs about 20 nV (VOTA moves 57 mV per uV of VG at tt, 27 C).
- Each operating point rests on gmin stepping. Source stepping and the transient fallback are off (`optran 1 1 0 0 0 0`). They were first left on with the fallback cut to 1 ns, so that a point only the fallback reached was a half-charged state that failed the checks. No measured point ever reached them, and at slow, 27 C the sweep then spent about a minute on each of 18 such points (21 minutes of one core in a sign-off run); with both off, that point stops after 16 s, and the five measured points give the same margins to 0.001 degree.

The checks after the search are OUT above 0.25 V, abs(NB - NA) below 5 mV, abs(VOTA - VG) below 10 mV, and VG within 1 uV of the source that sets it. The last holds only for a DC solution, because during the fallback the 1 GH carries no current. At tt, 27 C the search ends with VOTA - VG = -0.09 mV and NB - NA = -0.04 mV.

### Findings on the solver

- Plain Newton ends in NaN at tt, 27 C even with VG forced and every one of the 164 circuit nodes given a nodeset at its converged value. The first iteration starts the devices from their junction defaults, not from the nodesets. Taking out the latch, `ready`, the divider and `loop_start` does not change it.
- Dynamic gmin stepping from scratch converges at most forced-VG points at tt, 27 C (23 of 23 in one scan, 43 of 45 in another). The failures are scattered and depend on the history of the run.
- At tt, -20 C, `rshunt=1e9`, `gminfactor=2` and `klu` did not help, and source stepping alone failed at tt, 27 C as well. `gmin=1e-10` converged every point at tt, 27 C but not at -20 C, and it would load the OTA output, so it is not used.
- Where the cut fallback stops on a time step too small, it names `xbias.pa` as the trouble node. The beta multiplier is the suspect, but it was not traced further.

## Results

`signoff sim signoff/weaktherm.toml stability --corner tt --at temp=27,105` and `--corner fast --at temp=-20,27,105` with the bench as it stands, extracted core, OTA as in the supply note's attempt 9. The other points are from `--corner tt --at temp=-20` and `--corner slow --at temp=27,105` with the same bench. The slow, -20 C point was run only with an earlier version whose first sweep started at VDD - 0.95 V, and `psrr` at slow, -20 C with the bench as it stands fails at its first point in the same way:

| Corner | -20 C | 27 C | 105 C |
|---|---|---|---|
| tt | not measured, fallback in the search | 84.7 deg | 86.5 deg |
| slow | not measured, fallback in the search | not measured, fallback in the search | 96.6 deg |
| fast | 80.2 deg | 80.8 deg | 82.4 deg |

Every figure in the table comes from operating points found by gmin stepping, with no transient fallback anywhere in the run. At tt, -20 C continued points of the first sweep need the fallback. At slow (1.08 V), -20 C and 27 C already the first point of the first sweep fails, and a scan of single forced-VG points at slow, 27 C converged at 0.60 V but not at 0.55 V or 0.65 V. In each case the bench stops on its checks, as intended.

The figures are far above the 49 to 54 degrees of the first start-up work because the Miller capacitor has since been doubled (attempt 6 in the note on supply rejection).

### Four further attempts, not kept

- Bias broken at DC as well: the bias block's diode node VN set through 1 GH from a source, swept in 1 mV steps for zero inductor current before the gate search. A scan of single forced-VG points at slow, 27 C then converged at five of five points (against one of three without it), with the inductor carrying a few fA. In the bench the four sweeps now passed at tt, -20 C and at slow, 27 C, but the final operating point at the crossing still needed the fallback there, and also at tt, 27 C and fast, 105 C, which had passed before. Fast at -20 and 27 C and tt at 105 C gave the same margins as in the table.
- As above, with the OTA output also held at the gate level through 1 GH for the final point and the AC runs (1 TOhm in series during the search). tt at 27 C and at -20 C both still needed the fallback at the final point.

- RDY and the inner nodes of `ready` given nodesets at their run-state levels in the harness. Working on copies of the slow, -20 C run folder, gmin and source stepping of a single operating point at VG = VDD - 0.5 V failed with all blocks in, and converged with either `ready` or `loop_start` taken out, and with both in once RDY had its nodesets. In the bench, though, the points at tt, -20 and 27 C and slow, -20 and 27 C still failed, as did `psrr` at tt and slow.
- The first sweep started at VG = VDD - 0.5 V, where the nodesets put it, going up and then down. At slow, -20 C a single `op` at that point converged while a `dc` sweep whose first point is the same failed gmin and source stepping, on the same deck, so the sweep's first point does not gain from the nodesets as the operating point does. Scans of fresh operating points at gate levels 20 mV apart failed gmin stepping at the second level at slow, -20 C, and at the first or second at tt, -20 C and slow, 27 C (each scan was stopped there), so a bisection of single operating points is no way round either.

All four were taken out again, so the benches are as described above, except that each search now stops one point short of its sweep's end, so that a sweep with no crossing is reported as such. Before, it stopped on an index out of range (tt, 27 C in the second sweep). The failures at the final point move between corners from one change of the deck to the next, so they are a matter of where gmin stepping happens to land, not of a missing solution.

## Status

Open at tt and slow, -20 and 27 C. The zero-current state is mended in the circuit. In the sign-off run of commit 584404f `stability` finds the run-state point at five of nine points (tt and slow at 105 C, fast at all three temperatures, 80.2 to 96.6 degrees) and `psrr` at fast only. Where gmin stepping fails the benches stop instead of measuring, within a minute. The cold points need an operating point at the crossing that gmin stepping reaches every time. Breaking the bias at DC makes the sweeps pass at those points but not the final point, and ngspice starts every AC analysis from a fresh operating point, so a solution found by continuation cannot be handed to it. The ringing seen after the hand-over at slow, -20 C (about three cycles near 1.4 to 3.3 MHz) cannot be tied to a phase margin until that point is measured.
