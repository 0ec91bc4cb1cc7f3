# Trim step span

## Design

The trim step is a mirror ratio of the bias current, in the calibration state and in run. IREF feeds a PMOS diode of 43 fingers (0.5 um / 10 um), a two-finger copy of it feeds a cascoded NMOS mirror of ratio 1:2, and that current feeds the unit gate line PU through a diode of 47 unit fingers. Every unit cell is one such finger, so a unit carries IREF · 4 / (43 · 47), which is 1.98 nA per uA of IREF. In the testbench the OTA pair runs at IREF on each side, so the input-referred step is

LSB = 2 · (I_unit / I_side) / (gm/ID of the pair)

and follows n · kT/q wherever the mirror ratio holds.

The transfer was measured with the `dac` testbench (calibration state, CAL high, OTA input select in run, unity-gain feedback to VMID). The steps are the smallest and largest of the 63 adjacent differences, and the range is the smaller of the offsets at codes 0 and 63.

| Corner | Temperature | step_min | step_max | range |
|---|---|---|---|---|
| tt | -20 C | 109.66 uV | 110.23 uV | 3.377 mV |
| tt | 27 C | 130.82 uV | 131.37 uV | 4.034 mV |
| tt | 105 C | 171.36 uV | 172.05 uV | 5.316 mV |
| fast | -20 C | 111.16 uV | 111.76 uV | 3.435 mV |
| fast | 27 C | 132.90 uV | 133.45 uV | 4.111 mV |
| fast | 105 C | 178.24 uV | 179.32 uV | 5.575 mV |
| slow | -20 C | 108.31 uV | 108.85 uV | 3.323 mV |
| slow | 27 C | 129.25 uV | 129.96 uV | 3.970 mV |
| slow | 105 C | 167.85 uV | 168.53 uV | 5.177 mV |

These come from `signoff sim signoff/weaktherm.toml dac --corner C --at temp=-20,27,105 --samples 0 -j 1` for each corner C. The bench has no core, so the figures are the same with and without `--schematic`.

## Irregular steps

### Symptom

With the PTAT bias on rhigh and the OTA nodesets in the bench, the steps were no longer regular: 101.0 to 144.4 uV at tt and -20 C, 158.7 to 200.0 uV at tt and 105 C, and a smallest step of 49.5 uV at fast and -20 C, while tt at 27 C read a clean 141.4 to 142.1 uV. The first figure was reproduced with `signoff sim signoff/weaktherm.toml dac --corner tt --at temp=-20 --samples 0 -j 1` (101.00 and 144.35 uV).

### Cause

The design was not at fault. No device of the DAC or the bench left saturation, and the PTAT bias and the nodesets only moved the operating point. Two solver effects made the error:

- The offset is read as NA - NB, from nodes near 0.2 V, and equals VOUT - VMID with VOUT near 0.6 V. At the project's reltol of 3e-4 an operating point may stop up to about 100 uV from the solution. The deck that the tool wrote for that point, run by ngspice with reltol 1e-6 added, gave 121.71 to 122.50 uV.
- Even at 1e-6, a direct Newton solve that started from the previous code's solution sometimes stopped early. At fast and 27 C codes 54 and 55 were solved with PU 33 uV away from the solution that a second solve of the same code gave, which put +3.0 and -3.0 uV on the neighbouring steps (131.0 to 136.9 uV). When the direct solve and every stepping method failed, ngspice fell back to the transient operating point. That ends before PU has settled (in one case the PU diode carried 39 nA against the 67 nA that its NMOS mirror delivered), and the steps came out at hundreds of uV of either sign.

A DC sweep of the code, with the bits as B sources of the swept voltage, was tried in place of the loop. It solved most points by gmin stepping as well and still fell back to the transient operating point at one point of fast and 27 C (89.4 to 177.4 uV), so it was not kept. Tightening vntol to 1 nV made tt and fast at 27 C fall back to the transient point 13 and 26 times.

### Fix

The bench solves every code at reltol 1e-6 with `noopiter`, so that each code goes through dynamic gmin stepping and ends on the nominal circuit, and with itl1 = 400, so that the stepping does not give up. Without itl1 one code at slow and 27 C still failed the stepping. With the fix, no code at any of the nine points reached source stepping or the transient operating point (at fast, up to seven codes a point finished by true gmin stepping after the dynamic one), and the steps within each point spread by less than 1.1 uV.

## Spread of the mirror ratio

With the bench at reltol 1e-6, the span was 112.8 uV (fast, -20 C) to 186.7 uV (slow, 105 C), a ratio of 1.655 (the same `signoff sim` commands as above). Each figure was split into the mirror ratio and the pair's gm/ID with a copy of the bench with 0 V current probes, solved at code 31. The gm/ID column is 2 · I_unit / (LSB · I_side).

| Corner, temperature | 1000 · I_unit / I_side | NMOS mirror output / (2 · input) | gm/ID of the pair | n_eff = 1 / (gm/ID · UT) |
|---|---|---|---|---|
| fast, -20 C | 2.076 | 1.009 | 36.7 /V | 1.25 |
| fast, 105 C | 2.075 | 1.025 | 23.3 /V | 1.32 |
| tt, -20 C | 2.262 | 1.103 | 37.1 /V | 1.24 |
| tt, 27 C | 2.190 | 1.075 | 30.9 /V | 1.25 |
| tt, 105 C | 2.125 | 1.051 | 23.7 /V | 1.30 |
| slow, -20 C | 2.474 | 1.210 | 37.4 /V | 1.23 |
| slow, 105 C | 2.221 | 1.100 | 23.9 /V | 1.29 |

The slope factor changes little from corner to corner. The corner spread came from the 1:2 NMOS mirror, whose output was a single 2 um finger against the 1 um diode. The two widths sit at different thresholds (the narrow-width effect), and in weak inversion that difference is an exponential ratio error, largest at the slow corner and in the cold. The PMOS stages, whose fingers all have one width, stayed within 2.1% of their ratio.

The output device and its cascode are now two fingers of the diode's width. With the old finger counts that brought the steps at -20 C from 112.8 to 132.8 uV over the corners to 109.3 to 112.7 uV (the bench deck run directly by ngspice with each corner's model sections, as the sign-off tool writes them). The span stayed at 1.650, because the steps at 105 C had been spread the other way. Within a corner the steps now rise by 1.56 to 1.61 from -20 to 105 C against 1.494 for kT/q alone, since the pair's n_eff grows from 1.23 to 1.32 with temperature as the PTAT current takes it towards moderate inversion. At fast and 105 C the pair also has only 0.158 V of VSD.

## Centring

The range row binds before the smallest step does. The top side of the range is about 30.6 LSB, because the half-LSB cell moves the transfer by half a step in calibration, so 3.3 mV asks for an LSB of about 107.8 uV at slow and -20 C. The step was therefore centred between trim_step_max and trim_range rather than between the two step rows. Centring between the step rows alone (1.76% each side) would leave the range at 3.28 mV.

The scale was set by finger counts: 43 in the diode, two in its copy and 47 in the unit diode, against 20, one and 50 before. The margins left are:

| Row | Worst point | Figure | Limit | Margin |
|---|---|---|---|---|
| trim_step_max | fast, 105 C | 179.32 uV | 180 uV | 0.38% |
| trim_range | slow, -20 C | 3.323 mV | 3.3 mV | 0.71% |
| trim_step_min | slow, -20 C | 108.31 uV | 105 uV | 3.2% |

The margins are small, and the steps will move with the pair's operating point (a change of the fold level at fast and 105 C, for example). An intermediate choice of 21 and 48 fingers left 179.47 uV (0.30%) and 3.330 mV (0.89%). The unit current fell by about 6%, so PU settles slightly slower after RDY. The power-up benches were not re-run with these counts.

## Narrowing the span

The span is now set by the temperature law of the pair's gm/ID, not by the DAC. A step made from a small replica of the input pair, biased at the pair's current density with a fixed voltage across its inputs, would follow gm rather than ID and would cancel the growth of n_eff. That was not built or simulated here. A replica of this kind needs its own input voltage (a fraction of the bias block's PTAT voltage on rhigh would make the step follow kT/q alone), and its mismatch enters every step.

## Mismatch

The carry from code 31 to 32 stays positive in every sample. The smallest and largest steps of the whole transfer over the same samples are given beside it, because unit mismatch spreads every step and not only the carry. The sign-off tool runs the tt samples at 27 C and the fast samples at 105 C.

| Corner, temperature (20 samples) | step_31_32 | sigma | smallest step | largest step |
|---|---|---|---|---|
| tt, 27 C | 91.99 to 187.81 uV | 26.8 uV | 91.99 uV | 190.41 uV |
| fast, 105 C | 139.17 to 241.14 uV | 27.0 uV | 139.17 uV | 241.14 uV |

These come from `signoff sim signoff/weaktherm.toml dac --corner C --samples 20 -j 2` for C = tt and fast. The carry step's sigma is 0.20 LSB at tt and 0.15 LSB at fast, so zero lies 4.9 sigma (tt) and 6.6 sigma (fast) below its mean. The step rows are judged without mismatch. With mismatch the largest step passes 180 uV in every fast sample at 105 C, which the nominal margin of 0.38% cannot absorb. That is differential nonlinearity of the unit array and is left for the error budget.
