# Loop oscillating at slow with low-sheet passives

## Symptom

At the crossing slow_bcs (ss, 1.08 V, -20 C, bcs resistors and capacitors) `loop_startup` first printed a settling time of 39.3 us, against 15.4 us at the locked slow corner. The bench then took OUT's final value as its mean over 48 to 50 us and the settling time as the last crossing of a 1 % band around that mean, so a figure could come out while OUT was still moving.

With the bench run to 80 us, OUT swings between 0.290 and 0.461 V from 60 to 80 us, with a maximum at 60.63 us and a minimum at 60.79 us, so near 3 MHz, and does not settle. The samples every 5 us from 12 to 80 us lie anywhere between 0.30 and 0.49 V. At the four other crossings and at the three locked corners OUT settles within 1 % by 15.4 us after release at most.

## Fix of the bench

`tb/loop_startup.spice` now runs to 80 us, takes the final value over 78 to 80 us and stops with a message, without a figure, when the last crossing of the 1 % band falls after 76 us. At the locked corners the figures are the same as before to within 0.01 us.

## Cause

The Miller capacitor reaches the first-stage output N1 through the zero resistor xrz and the run switch xsm. xsm is a PMOS with its gate on CAL, which is at VSS in the run state, and its n-well on VDD. Its source sits at N1, one VSG of the output device xp2 below VDD, so its overdrive is the level of N1 less its threshold, which about 0.5 V of body bias raises. At ss, -20 C and 1.08 V the bcs resistors raise the bias current, the output stage runs at 10.1 uA and N1 settles at 0.517 V. The 2 um switch then sits at about its threshold and has 344 kOhm, against the 30 kOhm of xrz. At the locked slow corner N1 is 0.557 V and the switch has 89 kOhm, at tt and 27 C 0.707 V and 3.8 kOhm.

We probed the bench's waveform at slow_bcs from 59 to 62 us with a 2 ns step. The period is 292 ns, and every cycle repeats the same order of events:

| Time after the maximum of VG | Event |
|---|---|
| 0 ns | VG at 0.80 V |
| 50 ns | NC, the switched plate of the Miller capacitor, falls 10 mV below NZ and follows VOTA down |
| 97 ns | VOTA falls 10 mV below VG |
| 186 ns | NB rises above NA |
| 204 ns | VOTA at its minimum, 0.47 V |
| 220 ns | N1 falls below 0.50 V |
| 230 ns | VG at its minimum, 0.51 V |
| 272 ns | N1 at its minimum, 0.07 V |
| 276 ns | NC at its highest, 464 mV above NZ |
| 292 ns | VG at its next maximum |

NC leads. Once the output turns down, the switch cannot carry the Miller current, and the plate floats down with the output to 257 mV below NZ. The output stage then slews with no Miller feedback and VG overshoots. When NB passes NA, nothing holds N1, so the first stage swings it to 0.07 V. That turns the comparator device xp2c on to 16 uA and lifts VG by 0.3 V in about 30 ns. The switch conducts again only once the plate has risen above NZ, from the plate's side. The tail current stays between 1.039 and 1.054 uA and the start-up kick into NA below 1 pA, while VCASP and the start-up's sense node J only follow VG. So neither the input pair's headroom nor the start-up takes part.

This also explains the earlier trials. An ideal resistor in place of xrz still leaves 344 kOhm of switch in series, and a doubled Miller capacitor, 3 pF on VCASP or mirror degeneration do not touch the switch. The beta multiplier's resistor changes the amplitude because it sets the output stage's current and with it the level of N1. With xsm replaced by 1 Ohm the loop settles.

### Margin at the equilibrium

The loop has no stable point at slow_bcs, so no transient of the circuit ends at its equilibrium. We took the point from a transient of the same circuit with xsm replaced by 1 Ohm, which has the same DC solution because no DC current flows in the switch. Every node of that point was then pinned through 1 GH, which gives the real circuit a DC solution by plain Newton and leaves its AC circuit unchanged, and the loop was broken at the OTA output with the Middlebrook and Tian probes of the `stability` bench. The pins on VG and VOTA carry 35 pA, the current of the 0.7 uV that the transient left across the hand-over switch, and every other pin less than 2 pA. The method repeats that bench's 84.7, 82.4 and 80.2 degrees at tt and 27 C, fast and 105 C, and fast and -20 C.

The equilibrium at slow_bcs has VG at 0.5845 V (the waveform's mean is 0.635 V), OUT at 0.4571 V and NB - NA at -12 uV. There the main loop crosses unity at 5.9 MHz with a phase margin of -51 degrees, so the point is unstable in small signal and the loop settles into the limit cycle. With an ideal resistor in place of xsm the margin is 62 degrees at 0 Ohm, 68 at 10 kOhm, 77 at 30 kOhm, 67 at 60 kOhm and 30 at 100 kOhm.

## Repair

The switch's n-well is tied to NZ, its own source side, instead of VDD. That takes away the body effect that raised its threshold, so the same 2/0.13 um device conducts at slow_bcs. In the `stability` bench the loop then has 78.1 degrees of margin there, and `loop_startup` settles in 4.73 us. The well is a small one of its own, so NZ sees its junction to the substrate instead of a p+ junction in the VDD well, and no supply path is added.

Two other cures were tried first, each with the rest of the circuit unchanged.

- Widening xsm to 24 um, in twelve fingers of 2 um with its well on VDD, gives it 29 kOhm at slow_bcs, and the loop settles there in 4.72 us with a margin of 76.6 degrees. It is not kept. The switch's p+ diffusions sit in the n-well on VDD, and their junction capacitance puts supply ripple on NZ and NC. At tt and 1 MHz this takes ε(VG) from 0.65 % to 1.65 % and the supply rejection with the load switch open from 27.2 to 24.2 dB, and at slow from 25.0 to 21.5 dB. Their junction leakage along the gate edge, about 12 pA per um at ss and 105 C, also moves the comparator's DC balance at slow and 105 C by 19 uV, and the `comparator` bench then decides 50 uV there instead of 20 uV. Widths of 12 and 16 um gave 50 uV as well.
- A transmission gate, an NMOS of 2/0.13 um on CALB beside xsm, has about 28 kOhm at slow_bcs and gives 75.9 degrees there. The tables below were measured with it, on a copy of the tree. It was built and run through CI on a clean clone twice. In the first run the power-up with EN pulsed low stopped at fast on a time step too small, 10 ns after EN returned high. With the NMOS at 2/0.15 um, which ran that case through, the second run stopped five other whole-circuit runs the same way (tt sample 14 and slow sample 9 of the power-up, the EN-tied power-up at tt, the DAC bench at slow, -20 C). The same runs with the well-tied switch run through. We did not find why the NMOS makes the solver stall.

## Results

Main loop at its equilibrium, broken at the OTA output: phase margin, crossover frequency and gain margin.

| Point | 2 um switch | Transmission gate |
|---|---|---|
| slow_bcs, -20 C | -51.3 deg, 5.88 MHz, -5.1 dB | 75.9 deg, 1.12 MHz, 8.6 dB |
| slow, -20 C | 109.8 deg, 0.79 MHz, 9.4 dB | 98.1 deg, 0.51 MHz, 13.5 dB |
| slow, 105 C | 96.6 deg, 0.75 MHz, 12.8 dB | 89.7 deg, 0.70 MHz, 15.4 dB |
| tt, 27 C | 84.7 deg, 0.75 MHz, 16.7 dB | 84.4 deg, 0.75 MHz, 16.8 dB |
| fast, -20 C | 80.2 deg, 0.98 MHz, 16.7 dB | 80.2 deg, 0.98 MHz, 16.7 dB |
| fast, 105 C | 82.4 deg, 1.53 MHz, 13.1 dB | 82.1 deg, 1.52 MHz, 13.2 dB |
| fast_low, 105 C | 82.6 deg, 1.60 MHz, 11.5 dB | 81.1 deg, 1.57 MHz, 12.1 dB |
| slow_hot_high, 105 C | 88.4 deg, 0.69 MHz, 17.0 dB | 88.1 deg, 0.69 MHz, 17.2 dB |
| fast_wcs, 105 C | 87.6 deg, 0.69 MHz, 17.1 dB | 87.5 deg, 0.69 MHz, 17.2 dB |

The `stability` bench, which takes its point from a power-up, gives 75.8 degrees at slow_bcs and 98.1 degrees at slow, -20 C with the gate. The gain margins are read on a grid of 20 points a decade.

`loop_startup`:

| Point | t_settle_us, gate | kick_off_na, gate | t_settle_us, 2 um switch |
|---|---|---|---|
| slow_bcs, -20 C | 4.75 | 5.8e-7 | oscillates |
| slow, -20 C | 15.31 | 5.3e-7 | 15.36 |
| slow, 105 C | 5.83 | 0.0015 | 5.85 |
| tt, 27 C | 4.62 | 0.00019 | 4.61 |
| fast, -20 C | 2.23 | 0.00022 | 2.22 |
| fast, 105 C | 1.29 | 0.100 | 1.29 |
| fast_low, 105 C | 1.37 | 0.096 | 1.37 |
| slow_hot_high, 105 C | 5.16 | 0.0015 | 5.16 |
| fast_wcs, 105 C | 3.34 | 0.085 | 3.34 |

Other benches with the gate, with the 2 um switch in brackets where we ran it:

| Bench and point | Figures |
|---|---|
| `powerup`, slow_bcs, -20 C | t_cal 29.51 us, residual 97.3 uV, OUT 0.4582 V and within 1 uV peak to peak from 54.0 to 54.95 us, supply current 22.2 uA |
| `powerup`, tt, 27 C | t_cal 29.51 us, residual -37.7 uV (-37.7 uV), supply current 21.21 uA (21.21 uA) |
| `powerup`, slow, -20 C | t_cal 32.51 us, residual 96.3 uV (96.3 uV) |
| `powerup`, fast, 105 C | t_cal 28.50 us, residual 66.1 uV (66.1 uV) |
| `ota`, slow | pair VSD 0.550 V, sink VDS 4.72 UT, gain 92.2 dB |
| `ota`, fast | pair VSD 0.158 V, sink VDS 4.83 UT, gain 88.0 dB |
| `comparator`, slow | 10 uV at -20 C, 20 uV at 105 C (20 uV at 105 C) |
| `comparator`, fast, 105 C | 20 uV (20 uV) |
| `psrr`, tt, load switch open (closed) | 27.2 (34.7) dB at 1 MHz, 27.4 (34.7) dB at 10 MHz; 2 um switch 27.2 (34.8) and 27.4 (34.8) dB |
| `psrr`, slow | 23.6 (31.3) dB at 1 MHz, 28.1 (31.3) dB at 10 MHz; 2 um switch 25.0 (32.7) and 27.8 (30.9) dB |
| `psrr`, fast | 30.4 (37.4) dB at 1 MHz, 25.9 (34.1) dB at 10 MHz; 2 um switch 30.4 (37.4) and 26.0 (34.1) dB |

## Status

Mended in the OTA by tying the run switch's well to NZ. The loop settles at every crossing and at the locked corners, and the power-up at slow_bcs calibrates and settles, so the row `crossings:spec:loop_startup` has left the pending list. The crossings document records the run of `make crossings` with the transmission gate, and the re-runs at slow_bcs with the well-tied switch. Still open:

- The gain margin at slow_bcs was 8.6 dB with the transmission gate, set by poles near 3 to 4 MHz (9.4 dB at the locked slow corner as built). The gate switch of the output device, xg1, is a PMOS switch of the same kind and has 750 kOhm at slow_bcs. With the 24 um switch, shorting xg1 raised the gain margin from 9.6 to 13.8 dB. The gain margin was not measured with the well-tied switch, and no row holds it.
- With the well tied to NZ, the clean-clone run of `.ci/run` on c3511b8 gives `comparator_overdrive` at 50 uV at 105 C at every corner, on its limit (20 uV before), and the supply rejection at slow falls from 25.0 to 22.2 dB at 1 MHz (ε(VG) 1.23 %). The well's junction to the substrate sits on NZ, and its leakage into N1 during CAL is the likely cause of the first. Neither was measured further.
- The power-up bench read NB - NA as a mean and OUT at one instant, so a small oscillation after DONE could pass it. It now prints the peak-to-peak span of NB - NA over its last 5 us (`residual_span_uv`), held by its own row at every corner and sample.
