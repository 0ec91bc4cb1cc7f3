# Supply rejection of the closed loop

## Symptom

The first cut gave 22.9 dB at 1 MHz at tt and 25.6 dB at fast (`psrr` bench, load switch open, the worse of the two runs). The mirror gates VG followed VDD only to within ε = 1.82 % at tt, and the budget needs ε/abs(1 + T) of about 0.25 % at tt (gm of the mirror leg 29 uS, abs(Z_OUT) 137 kOhm) for 40 dB. At 1 MHz abs(1 + T) is only 1.2 at tt and 1.7 at fast, so the loop gives almost no help and VG has to follow VDD by itself.

## Cause

The AC solution of the closed loop at tt and 1 MHz was taken with a 0 V probe in series with every device terminal on VOTA, VG, N1, ND, TP, TN, TAIL, IBIAS and VBN, and the ripple current of each device per volt of supply was read from it. Currents into the OTA output that are referred to VSS cannot be absorbed by the output stage except through gm2, so each of them moves VG by about i/gm2:

| Source on VOTA and VG, first cut | Ripple current |
|---|---|
| output sink xn2 (7/4 um, uncascoded; gds plus 0.95 % on VBN) | 964 nA/V |
| latch input capacitor, 100 fF to VSS | 649 nA/V |
| OTA reset divider (rhigh to substrate) | 50 nA/V |
| VG wire estimate in the core, 12 fF | 76 nA/V |

With gm2 near 55 uS these alone give a few percent. The first stage was not the problem in the first cut: in the `ota` bench with a clean bias the cascode and load currents into N1 cancelled to 8.5 nA/V.

## Fix

- The latch input capacitors return to VDD instead of VSS (latch note).
- The output stage runs at 8 uA with a cascoded sink. Both gates of the sink come from a stacked diode pair with 2 pF on the cascode gate, and the bottom gate is filtered again through 600 kOhm of rhigh and 1 pF. VBF then carries 0.04 % of the ripple.
- The reset divider on VOUT is gone (the reset now balances the stage by feedback, see the note on OTA headroom).
- The tail has a PMOS cascode, so the tail units' drain junctions and overlaps no longer turn the ripple into a common-mode current at TP and TN. ND then carries 3.2 % of the ripple instead of 9.5 %.
- The Miller capacitor went from 30 by 30 um to 42 by 42 um. What the first stage leaves on N1 reaches VG divided by ωCc, and doubling Cc halved ε in the `ota` bench. The loop's phase margin at fast and 27 C went from 60.2 to 84.0 degrees.
- No capacitance was added on VG.

## Attempts

All figures are from `psrr` (closed loop, switch open, 1 MHz) unless marked.

| Attempt | Change | tt | fast |
|---|---|---|---|
| 0 | first cut | 22.9 dB, ε 1.82 % | 25.6 dB |
| 1 | new fold and reset, latch capacitors to VDD, 6 uA output stage, sink cascode gated by VBO | 17.2 dB, ε 3.65 % | |
| 2 | cascode gate from a stacked diode (the sink had been in triode), 1/4 um load, 8 uA output stage | 35.2 dB, ε 0.62 % | 34.3 dB |
| 3 | 2 pF on the cascode gate VCO | 32.3 dB | 37.6 dB |
| 4 | 2 pF on VCASN | 31.7 dB, removed | |
| 5 | tail cascode, run-level replica for the reset, xp2 in weak inversion | 32.9 dB | 34.8 dB, not kept |
| 6 | Cc 42 by 42 um | 34.6 dB | 36.5 dB |
| 7 | tail cascode and cascodes on the DAC bit nodes | 35.7 dB | 36.7 dB |
| 8 | sink cascode L = 2 um, or sink L = 16 um | 35.0 dB, 33.2 dB | not kept |
| 9 | as 7 without the DAC cascodes, sink 8 uA (kept) | 34.8 dB, ε 0.55 % | 36.1 dB, ε 0.55 % |

The DAC bit cascodes of attempt 7 were removed again because the `dac` bench then needed the transient fallback for several operating points at slow and 105 C, and its steps spread from 145 to 227 uV. Attempt 5 moved the loop's operating point (OUT at 0.497 V at tt), which was not explained in the time available.

## With the extracted core

The `psrr` bench now breaks the loop at DC only and searches the gate level (see the note on the run-state operating point), so its figures no longer rest on the transient fallback. With the drawn core in place of the schematic, the figures below come from `signoff sim signoff/weaktherm.toml psrr --corner tt,fast,slow` (the corners' own temperatures: tt at 27 C, fast at 105 C, slow at -20 C) and from the same command with `--corner tt,fast --at temp=27`. Open and closed are the load switch states. The OTA is that of attempt 9.

| Corner | Switch open | Switch closed | ε(VG) | abs(1 + T) |
|---|---|---|---|---|
| tt, 27 C | 27.5 dB | 35.0 dB | 0.64 % | 1.17 |
| fast, 27 C | 29.1 dB | 36.1 dB | 0.66 % | 1.4 (attempt 10 run) |
| fast, 105 C | 30.5 dB | 37.6 dB | 0.61 % | 1.71 |
| slow, -20 C | not measured, see below | | | |

At slow, -20 C the first operating point of the gate level search needs the transient fallback, so the bench stops without a figure (note on the run-state operating point). The 10 MHz stretch row reads 27.4 dB at tt and 26.0 dB at fast, 105 C with the switch open. At tt, 27 C the supply errors at 1 MHz are 0.42 % on N1, 4.7 % on ND and 21 % on VCASP.

The switch-open figure at tt is 7 dB below the 34.8 dB of attempt 9 on the schematic core. The extracted core puts 88 fF from VG to VDD, 31 fF from VG to the drain of leg A (pa) and 1.8 fF from VG to VSS. The drain pa follows VCASP through the cascode, and VCASP follows VDD only to within about 20 %. The split between the extraction and the change of bench was not measured (a `--schematic` run of the new bench at tt was not made).

## Attempt 10, filtered bias inside the OTA

The mirror gates of the OTA (the tail units, xpb3, xpb4 and xpb5) were moved from the diode node IBIAS to a node PG behind 1 MOhm of rhigh (over an n-well on VDD) with about 1 pF of MIM to VDD, a corner near 100 kHz. The ripple current that IBIAS carries from the bias block then reaches the tail, the sinks and the cascode levels about six times smaller at 1 MHz.

| Corner (`psrr --at temp=27`) | Attempt 9 | Attempt 10 |
|---|---|---|
| tt, switch open | 27.5 dB, ε 0.640 %, ε(N1) 0.42 % | 27.5 dB, ε 0.647 %, ε(N1) 0.44 % |
| fast, switch open | 29.1 dB, ε 0.665 % | 29.0 dB, ε 0.668 % |

Nothing was gained, so the bias current is not the path that dominates with the drawn core, and the filter was removed again. `stability` was not re-run for it because the OTA returned to attempt 9.

## Status

Open. `psrr_1mhz` is missed at every corner: 27.5 dB at tt and 30.5 dB at fast, 105 C, switch open, against 40 dB. With a closed loop gain of only 1.2 to 1.7 at 1 MHz, ε(VG) has to fall from about 0.64 % to below 0.1 %, a factor of 6.5. Of the paths named above, the bias current (attempt 10) did not help. The paths that remain are outside this block or change the loop:

- VCASP follows VDD only to 20 %, and the core's cascodes and the 31 fF from VG to pa carry that ripple into the loop. A VCASP referred to VDD at high frequency (a capacitor from VCASP to VDD in the bias block, or a filter there) is the next thing to try.
- A higher loop gain at 1 MHz needs more bandwidth of the OTA, which the phase margin (80 to 86 degrees where measured) now allows. A smaller Miller capacitor raises abs(1 + T) but, by attempt 6, also raises what N1 leaves on VG.

The 40 dB row therefore stays out of reach for now. Best figures are 27.5 dB at tt and 30.5 dB at fast, 105 C (switch open), and 35.0 dB and 37.6 dB with the switch closed. In the sign-off run of commit 584404f the bench gives 30.4 dB at fast (37.4 dB closed), and at tt and slow it stops because gmin stepping reaches no operating point of the run state (note on the run-state operating point). Since the bench takes its point from a power-up (same note), it measures every corner. In the clean-clone CI run of c3511b8, with the Miller capacitor's run switch in a well of its own on NZ, it gives 27.2 dB at tt, 22.2 dB at slow and 30.4 dB at fast with the switch open (34.7, 30.0 and 37.4 dB closed).
