# Power-up: output at DONE, supply dips in the search

## Sampler

The power-up testbenches load OUT with the ADC's 2 pF sampler behind a kit switch. An ADC tracks only once DONE is high, so DONE gates the sampler's track control, as the ADC's own logic would, and the track switch sits directly on OUT. While the sampler is idle its capacitor is held at 0 V by the clear switch.

Two earlier forms of the bench disturbed the figure they were meant to measure:

- A second transmission gate in series, driven by DONE, kicked OUT by about +0.3 mV on the DONE edge itself, that is at the instant `done_error_uv` reads OUT (+291 uV at slow, -20 C, and +317 uV at tt, -20 C, against OUT 20 ns earlier, both with the OTA changes described below).
- At 105 C the off-state leakage of the 1/0.13 um track switch depends on the voltage held on the sampler. At fast and 105 C it draws 1.0 nA from OUT with 30 mV held and 2.4 nA with 0 V held, which is 0.34 mV on the 269 kOhm output. With the series gate this load appeared only from DONE on, and with the sampler left floating before its first track it differed from the load during the final read, while the sampler was being cleared. Either way OUT at DONE and OUT settled were taken under different loads.

With the present bench the load is the same at DONE and during the final read. The leakage itself is a property of the ADC input: about 0.3 nA moves OUT by 90 uV (0.05 C), which the datasheet should state as the largest input leakage of the ADC at 105 C.

## Output at DONE

DONE should rise once OUT is within 0.05 C (90 uV) of its final value. The row `handover_settled_at_done` runs `powerup_cases` with EN rising at 2 us, the sampler idle until 40 us, and prints `done_error_uv`, the distance between OUT at the DONE edge and OUT while the sampler holds between its first track and its second.

### Cause

The slow tail after the hand-over comes from the gate of the OTA's output sink (node VBF), which sits behind a 600 kOhm rhigh filter with about 3 pF of xcf and gate. The figures below are from slow, -20 C, taken from the row's deck re-run with the inner nodes of the OTA and the trim DAC saved.

- VBF starts with the bias and is still rising when the search ends: 0.2995 V at 18 us and 0.3238 V at 26 us, against 0.3288 V settled. The time constant is about 3.4 us, set by the filter resistor and the diode xnb4 in series.
- During CAL the drain of the second stage (VO2) is cut from VOUT, and its gate waits on ND. The sink carries slightly more than xp2, so VO2 falls to 35 mV and the sink and its cascode (node NS at 34 mV) drop into triode. When CAL falls, NS returns to 0.32 V and the change of the sink's channel charge pushes VBF up by about 11 mV.
- After the hand-over the first stage must walk N1 along with the sink current as VBF relaxes, so the loop carries an input difference of Cc·gm(sink)·dVBF/dt / (gm1·gm2). NB - NA follows VBF with the same 3.4 us time constant (-371 uV at 30 us, -164 uV at 34 us), and OUT is 1.26 mV low at DONE.

The trim DAC's reference (PU), the bias nodes (VBP, IBN1, IBN2, VCASP) and the select switches all settle within 2 us of the hand-over and play no part in the tail.

### Fix in the OTA

Two changes are needed together, and both are in the OTA netlist:

| Change | Effect |
|---|---|
| xg2 parks the gate of xp2 on VO2 instead of ND during CAL | xp2 runs as a diode at exactly the sink's current, so VO2 sits at its run level and NS never leaves saturation. No charge reaches VBF at the hand-over |
| A 0.3/0.13 um NMOS on CAL (xfb) shorts the filter resistor during CAL | VBF follows the diode xnb4 with about 2 us while the search runs, and is within 0.13 mV of its final value at the hand-over |

Trials at slow and -20 C with the series gate bench (OUT read 20 ns before the DONE edge to leave out that gate's kick):

| OTA | OUT at DONE against final |
|---|---|
| as drawn | -1568 uV |
| gate of xp2 parked on VO2 only | +186 uV |
| filter bypass only | -2222 uV |
| both | -9 uV |

The bypass alone makes the result worse, because the start-up shortfall of VBF had been cancelling part of the hand-over kick.

### Figures

`done_error_uv` with the present bench and logic:

| Corner | OTA as drawn, -20 C | OTA as drawn, 105 C | OTA with both changes, -20 C | OTA with both changes, 105 C |
|---|---|---|---|---|
| tt | 863.6 uV | 193.1 uV | 6.8 uV | 10.0 uV |
| slow | 1511.1 uV | 628.9 uV | 24.4 uV | 3.8 uV |
| fast | 286.9 uV | 10.2 uV | 1.2 uV | 4.5 uV |

The columns for the OTA as drawn come from `signoff sim signoff/weaktherm.toml powerup_cases --corner C --samples 0 -j 1` with every case parameter set to the row's values by `--at` (en_tied=0, ramp=1e-6, en_pulse=0, pulse_at=1.2e-5, dip=0, dip_at=4e-5, dip_to=0.6, offset=0, t_track=40e-6, temp=-20,105), so that the bench runs only the row's two points. The columns with both changes come from the decks that command wrote, re-run by ngspice with the OTA subcircuit replaced by a copy that holds them. DONE rises at 34.5 us (-20 C) and 32.5 us (105 C) at slow, 31.5 us and 30.5 us at tt, and 30.5 us at fast, with EN valid at 2 us. The logic change leaves these times as they were, and `signoff sim signoff/weaktherm.toml powerup --corner slow --samples 0 -j 1` gives a calibration time of 32.5 us against the 40 us row.

## Hand-over without the OTA reset

The logic used to raise OTA_RST for the half cycle of the hand-over, to bring the OTA output away from the rail where the last decision leaves it. Once CAL is low, the reset path ties the OTA output to VSS (AZ is held at VSS in the run state), and the hand-over connects that output to the mirror gates. At slow and -20 C VG was pulled from 0.60 V to 0.11 V for 0.5 us, OUT ran up to 1.03 V, and the loop then recovered from that overload.

The logic now leaves OTA_RST low at the hand-over. VG then steps by -29 mV when it meets the OTA output (charge sharing with the output at 33 mV), OUT peaks at 0.515 V, and VG settles without ringing. With the OTA as drawn the step is -31 mV and OUT peaks at 0.54 V, and VG then follows the slow tail of VBF described above. The search and the DONE time are unchanged. Unless stated otherwise, the runs of this section and the next hold the two OTA changes.

## Ringing of VG

With the hand-over reset, VG overshot by +7.0 mV after the reset ended at 27.0 us and rang near 3.3 MHz for about three cycles (+7.0, -2.8, +0.5, -0.4 mV at slow, -20 C). Without the reset the hand-over itself does not ring, so the loop's damping is read instead from the kick that the sampler's first track gives VG through the output leg at 40 us. At slow and -20 C it rings at 3.2 MHz, and each half period keeps about 0.3 of the one before (-2722, +903, -132, +179 uV on a slow tail of about +100 uV, run with a 5 ns step, and within 15 uV of that with the OTA as drawn). That is a damping ratio near 0.35, or about 40 degrees of phase margin for a two-pole loop, below the 60 degree target and close to the 45 degree row. At the other five points the same kick settles with at most one overshoot of about 5 % of the kick. The `stability` bench has no valid operating point at slow and -20 C, so this transient estimate is the only figure there.

## Supply dips in the wait and the search

The `ready` bench puts the RDY fall point on a slow ramp at 0.61 V (tt), 0.72 V (slow) and 0.40 V (fast). The rows `wait_dip_residual` and `search_dip_residual` take VDD to 0.8 V, above the fall point at every corner, for 5 us from 8 us (the wait) and from 17 us (the search), so RDY stays high and the search is not restarted.

| Corner | Dip in the search | No dip |
|---|---|---|
| tt, 27 C | 240.9 uV (code 30) | 99.6 uV (code 31) |
| slow, -20 C | -23.2 uV (code 32) | -23.2 uV (code 32) |
| fast, 105 C | 420.6 uV (code 29) | 65.3 uV (code 31) |

These come from `signoff sim signoff/weaktherm.toml powerup_cases --corner C --samples 0 -j 1` with the row's case parameters set by `--at`, as above (the no-dip figures at slow and fast are the runs of the table on the output at DONE, which read the residual 10 us earlier). The dip in the wait was not run again. Its earlier figures, with the OTA as it stood then, were 127.5 uV (tt), -1.7 uV (slow) and 131.0 uV (fast), and the search dip then gave -12.6 uV at tt and 483.5 uV at fast.

At tt the dip now costs one code as well. The decision at code 31 is read at 23.5 us, after the supply has returned, but its reset (21.5 to 22.0 us) fell in the dip and left VOTA at 0.77 V with SG at 0.41 V, and the output then rose to 1.14 V as the supply came back, so the bit was cleared.

### Why the search dip costs codes at fast

The search at fast and 105 C, with and without the dip, decides as follows (decision read at the rising edge after the strobe):

| Trial code | Time | VDD | No dip | Dip |
|---|---|---|---|---|
| 32 | 12.5 us | 1.32 V | clear | clear |
| 16 | 14.5 us | 1.32 V | keep | keep |
| 24 | 16.5 us | 1.21 V | keep | keep |
| 28 | 18.5 us | 0.80 V | keep | keep |
| 30 | 20.5 us | 0.80 V | keep | clear |
| 31 or 29 | 22.5 us | 0.91 V | keep (31) | keep (29) |

One decision is wrong, on bit 1, which leaves code 29. Its cause is the comparator reset of the OTA. During OTA_RST the output stage is balanced through the switch xazc, an NMOS with its gate on CAL, which must pass SG, the gate voltage of xn2s. At 1.32 V the reset works (VOTA, AZ and SG all at 0.867 V). At 0.8 V SG sits near 0.57 V, xazc has 0.23 V of gate drive and barely conducts (SG creeps by 11 mV in the half cycle), and VOTA stays at 0.74 V through the reset. VMID is 0.40 V there, so after the release the first stage must pull VOTA down by 0.34 V in the 1 us before the strobe. At code 30 the overdrive is about one LSB, and VOTA crossed VMID at 20.05 us, 50 ns after the strobe, so the latch read "clear" correctly for the input it had. The latch itself decided as its inputs stood at 0.8 V.

The same case with the OTA changes above ends at code 30 (243 uV), now with the bit 0 decision at 22.5 us wrong, which shows that any decision whose reset falls in the dip is at risk.

A further trial added a PMOS on CALB beside xazc (0.5/0.13 um). The reset then works at 0.8 V (VOTA and SG both at 0.698 V), but that level lies 0.30 V above VMID, and at 0.8 V the first stage moves N1 by only 53 mV in the microsecond before the strobe (83 mV at 1.32 V). VOTA fell only to 0.549 V, and the case again ended at code 30 (243 uV). At 0.8 V the OTA in its comparator state does not resolve one LSB within a cycle, whatever the reset switch.

The mend therefore lies in `ready`, outside the power-up logic and the hand-over: RDY must fall when the supply leaves its specified range. Its fall point follows the headroom of a tail replica, which at fast holds down to 0.40 V, and no part of `ready` compares VDD with a level. A VDD level detector that falls below 1.08 V with margin would restart the search on this dip, and also on the 0.6 V dip after DONE, which at fast does not restart the search today. The reset level of the comparator stage, the gate voltage of xn2s, also lies about 0.2 V above VMID at 1.32 V, which is worth a look by itself.

## Commands

Figures named by row come from `signoff sim signoff/weaktherm.toml powerup_cases --corner C --samples 0 -j 1 --at ...` as above. Node voltages, the trials and the decision tables come from copies of the deck that command writes (the same netlist, corner and case), re-run by ngspice with extra nodes saved and, for the trials, with the named OTA subcircuit or the logic model replaced. Mismatch samples, and the benches of other rows, were not run, except `powerup` at slow.

## Status

The points below were written when the bench and the logic changes were in place and the two OTA changes (the second stage's diode in CAL and the filter bypass) were not yet; both are now in `spice/ota.spice`. In the sign-off run of commit 584404f:

- `handover_settled_at_done` is met at all six points, 24.3 uV at worst (slow, -20 C) against 90 uV.
- `residual_offset` is met at every corner over its 20 samples (-91.3 to +99.5 uV).
- `wait_dip_residual` is met (96.3 uV at worst). `search_dip_residual` misses at fast only (244.4 uV, one code; tt -37.7 uV, slow +96.3 uV). It needs the VDD level detector in `ready` described above, which is a change to the plan and waits for its design review.
- The damping of the loop at slow and -20 C was unconfirmed while `stability` found no operating point there. With the point now taken from a power-up (note on the run-state operating point), the clean-clone CI run of c3511b8 gives 86.2 degrees there.
