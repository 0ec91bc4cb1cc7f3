# Operating point of the run-state benches

## Symptom

The `stability` and `psrr` benches run the sensor loop in its run state with the logic's outputs held static (`tb/sensor_loop.spice`, mid-scale trim, CAL low). The loop, the beta multiplier and `ready` each have a zero-current or latched state, and ngspice's DC operating point often landed in one of them or failed. Which points failed changed with small edits elsewhere, so it was a matter of which solution the solver reached, not of a missing solution.

The zero-current state itself is mended in the circuit by the loop's own start-up path (note on the loop start-up), so `loop_startup` leaves it at every corner. The solver problem stayed: plain Newton ends in NaN even with every node given a nodeset at its converged value, and gmin stepping converged at some gate levels and not at others.

## What was tried first

Up to the sign-off run of commit d26eedf both benches broke the loop at DC only (1 F from the OTA output, 1 GH from a source to the mirror gates) and searched the gate level with three continued DC sweeps, with source stepping and the transient fallback switched off. That gave five of nine phase margins and the rejection at fast alone. At tt and slow below 105 C the first or the final sweep point needed the transient fallback, and the bench stopped. These were tried on top and did not help:

- the bias broken at DC as well, with its diode node swept for zero inductor current
- the OTA output held at the gate level through 1 GH for the final point
- nodesets on RDY and the inner nodes of `ready`
- a first sweep starting where the nodesets put the gate, going both ways
- scans and bisections of single forced-gate operating points
- `gmin=1e-10`, `gminfactor=2`, `rshunt=1e9`, KLU, more source steps

## Point from a power-up

The gate search and the DC break are gone. The loop is closed at DC, and the run-state point is taken from a power-up with `optran 0 0 0 20n 60u 0` before `op` and each `ac`. optran runs a 60 us transient that starts from zero with the sources at their values, so every start-up path acts as it does on silicon, and it leaves the circuit's state at 60 us as the operating point. That point is the transient's end, not a DC solution: a node behind a long time constant stays where the transient left it (the case `test_operating_point_off_the_power_up_refused` shows it).

A transient end is only the run-state point if the loop has settled, and an oscillating loop ends anywhere. So `tb/run_state.spice`, which both benches include, first runs an ordinary transient of a power-up and refuses the point unless, over its last 10 us:

| Check | Limit |
|---|---|
| OUT | above 0.25 V (not the zero-current state) |
| OUT, peak to peak | below 0.1 mV |
| NB - NA, every sample | within ±0.2 mV |
| Start-up kick into NA | below 0.7 nA, the leakage row's limit |
| RDY | above 0.9 VDD |
| op against the transient's end, OUT, NA and NB | within 0.2 mV |

CAL is tied low by the harness. Each condition is written as the one that must hold, with the refusal in its `else` branch, because ngspice takes an expression that cannot be evaluated (a measure that failed, a missing vector) as false.

The ordinary transient ramps VDD and EN in 100 ns from a solved zero state. A supply step with `uic` stops on a time step too small at the initial time point, while optran's own transient starts from the state its skipped iteration leaves. optran evaluates the sources' waveforms at time zero, so both ramps are made flat at VDD (`alter @vsupply[pwl]`) before the first `op`. The two power-ups differ only in the supply edge, and the agreement check shows that both end on the same point.

## Why signoff's note on the transient fallback is harmless here

signoff notes every run of these benches as resting on an operating point from ngspice's transient fallback, and advises treating such AC figures as unmeasured, because a fallback point may float. Here the transient is the deliberate power-up, and the checks above show for each run that the loop it ends in is settled, regulated, out of its start-up and in the run state, and that the point handed to the AC analysis agrees with it. A run that fails any of them stops without a figure.

A small-signal margin cannot see a large-signal oscillation of the start-up path, so `loop_startup` stays the gate for settling, at every corner and crossing.

None of the `model` decks breaks the sensor loop the same way. They close the core loop with an ideal amplifier or servo the OTA alone, so they keep their own points.

## Results

From the run of `.ci/run` on a clean clone of commit c3511b8 (2026-12-26), extracted core. Every point passed the checks. Phase margin, with the crossover frequency:

| Corner | -20 C | 27 C | 105 C |
|---|---|---|---|
| tt | 83.1 deg, 0.64 MHz | 83.9 deg, 0.74 MHz | 85.6 deg, 0.98 MHz |
| slow | 86.2 deg, 0.45 MHz | 88.0 deg, 0.53 MHz | 89.7 deg, 0.70 MHz |
| fast | 80.0 deg, 0.98 MHz | 80.5 deg, 1.15 MHz | 82.1 deg, 1.52 MHz |

The run-state checks read at most 25 uV of OUT ripple (fast, 105 C), NB - NA between -115 and -12 uV, a kick of at most 0.10 nA, and at most 1.1 uV between the op and the transient's end. Before the Miller switch's well was tied to NZ (design note on the loop oscillating at slow with low-sheet passives), the same bench gave 84.7 deg at tt, 27 C and 109.8 deg at slow, -20 C.

Supply rejection, switch open (closed):

| Corner | 1 MHz | 10 MHz | ε(VG) at 1 MHz | abs(1 + T) at 1 MHz |
|---|---|---|---|---|
| tt, 27 C | 27.2 (34.7) dB | 27.4 (34.7) dB | 0.67 % | 1.16 |
| slow, -20 C | 22.2 (30.0) dB | 28.4 (31.5) dB | 1.23 % | 1.02 |
| fast, 105 C | 30.4 (37.4) dB | 26.0 (34.1) dB | 0.62 % | 1.71 |

The rejection is now measured at every corner and missed at every corner (note on supply rejection). With the switch as first built, slow gave 25.0 dB at 1 MHz.

## Cost

In the clean-clone run of c3511b8 a stability point cost 104 s of one core on average (one transient, one `op` and two `ac` runs, each repeating the 60 us power-up), 15.6 core-minutes for the nine points against about 5 before. A `psrr` corner cost 159 s (one transient, one `op` and three `ac` runs), 7.9 core-minutes for the three against about 1.6.
