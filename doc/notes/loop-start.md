# Loop start-up in the run state

## Design

The sensor loop has a zero-current state with VG at VDD and NA = NB = 0. During calibration the loop is started by VBP, but after the hand-over nothing left that state, so `loop_start` gives the loop a start-up path of its own. It senses the mirror current with a small PMOS on VG, compares it with a fraction of the bias current, and while the loop current is low it injects a small current into NA alone. NA then sits above NB, so the OTA itself slews VG down at its full tail current.

| Device | Size | Role |
|---|---|---|
| xsp | 0.5/5 um PMOS, gate on VG | 1/40 of a mirror leg at its density, 50 nA at 2 uA, 2.5 um² of gate on VG |
| xrp, xrn, xjn | 0.5/16 um PMOS from IB, 0.5/4 um NMOS mirror | reference of about 4 nA at 27 C, pulls J low |
| xip | 0.5/4 um PMOS from IB | kick current, 16 nA at 27 C |
| xis | 0.15/2 um PMOS, gate on J | switch into NA, off with J near VDD |

IB is IBN3, the bias of `ready`. The comparison trips below a tenth of the run current at 27 C. The bias current rises about twice as fast with temperature as the loop current, so the trip moves to about a quarter of the run current at 105 C. The block draws about 15 nA at tt, 27 C, because the kick source carries no current once xis is off.

## Results

`loop_startup` now ramps the supply, holds VG at VDD with a bench switch until 10 us, and measures from the release. The figures below come from `signoff sim signoff/weaktherm.toml loop_startup --corner tt,slow,fast --at temp=-20,27,105`, run with the OTA as it stood at the end of this work. An earlier OTA gave 4.1 to 7.1 us at the same points.

| Corner | -20 C | 27 C | 105 C |
|---|---|---|---|
| tt | 7.45 us | 4.60 us | 1.89 us |
| slow | 15.34 us | 10.73 us | 5.81 us |
| fast | 2.09 us | 1.64 us | 1.16 us |

Kick leakage into NA with the loop running:

| Corner | -20 C | 27 C | 105 C |
|---|---|---|---|
| tt | 0.008 pA | 0.19 pA | 9.5 pA |
| slow | below 0.001 pA | 0.019 pA | 1.5 pA |
| fast | 0.22 pA | 3.3 pA | 100 pA |

The leakage bound is 0.7 nA (0.05 C at fast, 105 C), so the worst point keeps a factor of 7. The power-up at slow, nominal, gave the same t_cal_us (32.50 us), residual and output with and without the block.

At slow, -20 C the kick holds NA 70 to 86 mV above NB from the release on, yet the OTA output needs about 3 us to leave VDD, and OUT then overshoots to 0.92 V and settles with a tail of about 4 us (0.488 V at 18 us, 0.456 V at 26 us, 0.452 V final). Doubling or quadrupling the kick current changed the settling time by less than 1 ns, so the 15.3 us is set by the OTA's slew from the rail and its slow settling, not by the start-up.

## What failed

- A pull-down on VG, switched by the same sense, did nothing useful. VG is the output of the Miller integrator, so the second stage cancels any current put onto VG and VG only creeps at the rate set by the first stage's offset current into the Miller capacitor (about 6 mV/us at tt). The kick therefore goes into the OTA input.
- A reference of 16 nA (a third of the run current at 27 C) left J only 135 mV below VDD at fast, 105 C. The sense and the reference then differed by 1.4 times, and xis leaked 1.43 nA into NA, twice the bound. A 4 nA reference brings J to 25 mV below VDD and the leakage to 0.10 nA.

## Observations

- While VG is held at VDD, the fall of VCASP at bias start couples NA and NB down to -0.3 to -0.5 V through the cascodes, and nothing with current restores them. At -0.5 V the OTA input devices see about 1 V across their gate oxide and draw about 28 nA of gate current each, and the NA select switch of the OTA turns on, so NA and NB are tied together. A transient that starts from NA = NB = -0.5 V with VG at 0.957 V leaves that state at tt, slow and fast alike (the loop settles by 12 us, 15 us and 11 us).
- The DC solver can still return that state for the closed loop. The operating point of the AC benches is covered in the note on the run-state operating point.
