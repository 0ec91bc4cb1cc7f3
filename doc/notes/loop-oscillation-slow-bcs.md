# Loop oscillating at slow with low-sheet passives

## Symptom

At the crossing slow_bcs (ss, 1.08 V, -20 C, bcs resistors and capacitors) `loop_startup` first printed a settling time of 39.3 us, against 15.4 us at the locked slow corner. The bench then took OUT's final value as its mean over 48 to 50 us and the settling time as the last crossing of a 1 % band around that mean, so a figure could come out while OUT was still moving.

With the bench run to 80 us, OUT swings between 0.290 and 0.461 V from 60 to 80 us, with a maximum at 60.63 us and a minimum at 60.79 us, so near 3 MHz, and does not settle. The samples every 5 us from 12 to 80 us lie anywhere between 0.30 and 0.49 V. At the four other crossings and at the three locked corners OUT settles within 1 % by 15.4 us after release at most.

## Fix of the bench

`tb/loop_startup.spice` now runs to 80 us, takes the final value over 78 to 80 us and stops with a message, without a figure, when the last crossing of the 1 % band falls after 76 us. At the locked corners the figures are the same as before to within 0.01 us.

## Cause

Not probed. What is known: the loop's phase margin at slow and -20 C has never been measured, because `stability` finds no operating point there (note on the run-state operating point), and the power-up waveforms at the locked slow corner already ring for about three cycles near 1.4 MHz after the hand-over. The bcs passives lower the rppd and rhigh resistances, so the loop and bias currents rise, and at a best-case corner the MIM capacitances, the Miller capacitor among them, should be smaller (not checked in the kit's models); both would move the loop's poles up. A swing near 3 MHz is above the loop's unity-gain frequency measured elsewhere (0.75 to 1.5 MHz), so a second, local loop (the OTA's output stage, the bias, or the start-up kick into NA) is as likely as the main loop.

## Status

Open, in the pending list as the row `crossings:spec:loop_startup`. Next steps: probe VG, VOTA, N1, the bias's VBP and the start-up device's current at slow_bcs to find which node leads; then measure that loop's margin with the loop broken at the right place.
