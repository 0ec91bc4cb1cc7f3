# Comparator threshold with fast transistors at 1.08 V and 105 C

## Symptom

With fast transistors at 1.08 V and 105 C (fast passives), the search's window lay off centre. The `offset_window` bench powers up the nominal sample for every planted threshold shift of the NA input device from -90 to +80 uV in 10 uV steps, and on commit a778f9b it gave residuals from -15.8 to +150.7 uV, where the 177 uV trim step allows about ±88.5 uV. The top came with -90 uV planted, on code 30. The 20 mismatch samples of the power-up bench at the same point gave -43.5 to +138.6 uV (mean +37.3 uV), so those draws happened to miss the edge of the window. The locked fast corner runs at 1.32 V, and the crossings run had taken the nominal sample alone there (66.6 uV), beside a comparator bench that needed 100 uV of overdrive at that point.

## Cause

We measured on copies of the `comparator` deck at ff, 1.08 V, 105 C with bcs passives. The decision threshold was bisected on the threshold shift of the NA input device, with the code stepped from 30 (and from 34) to 32 as the bench does. The run state's null came from the same circuit with the loop closed at code 32.

| Quantity | Figure |
|---|---|
| Run state's null at code 32 | +112.2 uV, so the threshold should sit at +23.7 uV after the half-step shift |
| DC balance in CAL, OTA_RST held (N1 = ND) | -27.2 uV |
| Decision threshold after a code step | +95.8 uV, 123 uV above the balance |
| OTA output during OTA_RST against VMID | 0.85 V DC and 0.93 V at release, against 0.54 V |

There are three terms.

- During OTA_RST the comparator stage holds VOUT at the VGS of its diode-connected sink xn2s. At 0.3/8 um in strong inversion that level was 0.49 V at tt and -20 C, 0.56 V at tt and 27 C, 0.73 V at ss and 105 C and 0.85 V at ff and 105 C, while VMID is VDD/2. After release the output had to travel 0.3 to 0.4 V before the latch could see it cross VMID, with xp2c left about 0.15 V of VSD, and that took 123 uV of input. With xn2s at 2/1 um (reset level 0.23 to 0.31 V) the threshold moved to 75 uV on the other side of the balance. The shift follows the distance between the reset level and VMID, and no size of xn2s holds that small while VMID spans 0.54 to 0.66 V.
- With VOUT, and with it NC, above NZ, the Miller run switch xsm, whose n-well is on NZ, is forward body-biased in CAL and leaks from NC into N1. Removing xsm from the deck moved the balance from -27.2 to +1.2 uV, and removing only its NC junction changed it by 0.3 uV.
- In the run state N1 sits 11.2 mV above ND at this point, and the first stage's gain with N1 open is 490, which is about 23 uV. The same difference is +12.4 mV at the fast corner, -22.6 mV at tt and -35.9 mV at slow. This term is left as it is.

Two trials were not kept:

- xsm's well back on VDD, in the deck only: the threshold was still 97.7 uV from the balance, so the well's capacitive coupling of VOUT into N1 is about 25 uV of the first term. That coupling is the likely reason why the `comparator` row went from 20 to 50 uV at 105 C when the well was tied to NZ.
- The latch input coupled through 100 fF and reset to VMID with xn2s unchanged: 219 uV from the balance. The stage at 0.93 V had not settled when OTA_RST fell, and its drift during the decision now counted in full.

## Fix

- A new block, `latch_coupling`, couples VOTA to the latch's INP (LI) through 100 fF of cap_cmim and ties LI to VMID through a transmission gate of 4/0.13 um devices while OTA_RST is high. The latch's own 100 fF from INP to VDD stays on LI, so LI takes half the output's movement. Each decision then reads the output's movement since the reset against VMID, and the reset level no longer sets the threshold.
- xn2s is 1/8 um. Its reset level is 0.37 to 0.54 V at the ten points tried (ss and ff at -20 and 105 C, tt at -20 and 27 C, with 1.08 and 1.32 V and both passive corners), always below NZ (0.56 V or more, 44 mV apart at ff, 1.08 V, 105 C).
- In the run state OTA_RST is low and LI floats, so VG sees the 100 fF in series with the latch's 100 fF to VDD, about 50 fF to VDD instead of 100 fF.

The change was reviewed against the specification by one reader who had no part in it, with single-device decks. Three findings:

- A lone NMOS as the reset switch, which the first version had, has 169 kOhm at ss, -20 C and 1.08 V, but 2.7 MOhm at 0.9 V, so on a slow supply ramp LI would be left tens of mV from VMID and the search could end a code off. The switch is a transmission gate, which leaves 11 uV at 0.9 V.
- The run state's N1 - ND term still puts the window about 20 uV off centre at this point. It was not changed, because N1 - ND changes sign between hot and cold (xp2 is 1 um long, the load 4 um), and a longer xp2 would load N1 inside the loop, whose supply rejection is already missed. The power-up rows at each corner and the sweep measure it.
- The first trial starts LI from wherever power-up left it, near VDD, and the charge that it shares with VMID's 1.3 pF recovers through 300 kOhm during the decision. The sweep and the power-up rows start from power-up, so they include it.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | xn2s 1/2 um, NMOS reset switch | Threshold within 9 uV of the balance at five points; the review showed the switch failing below 1 V |
| 2 | xn2s 1/2 um, transmission gate | Sweep at ff, 1.08 V, 105 C -102.0 to +64.6 uV; but `search_dip_residual` at slow went from met to -445.7 uV, so it was left out |
| 3 | xn2s 1/8 um, transmission gate | Kept (results below) |

In attempt 2 the first decision fell on the start of the supply dip at 16 us. The output had moved only 12 mV in the microsecond since OTA_RST fell, 6 mV at LI, and the latch decided the MSB the wrong way while VDD began to fall, four codes off in the end. The 2 um device gives the stage about a third of the gain of an 8 um one, which moved the output by 35 mV in the same trial and decided it right.

## Results

Threshold bisected after a step from code 30 and from code 34, against the DC balance, copies of the `comparator` deck with attempt 3:

| Point | From 30 | From 34 | DC balance |
|---|---|---|---|
| ff, 1.08 V, 105 C, bcs | -0.8 uV | -0.8 uV | +1.3 uV (was -27.2 uV) |
| fast (ff, 1.32 V, 105 C) | +0.8 uV | +0.8 uV | +2.6 uV |
| tt | +5.5 uV | +7.0 uV | +0.6 uV |
| slow (ss, 1.08 V, -20 C) | +5.5 uV | +8.6 uV | +0.4 uV |
| ss, 1.08 V, 105 C, wcs | +5.5 uV | +5.5 uV | -0.3 uV |

Before the change the same bisection gave -123 uV at ff, 1.08 V, 105 C. At ss, 105 C the pending list had recorded thresholds 18 uV and more than 57 uV above the balance after steps from 34 and from 30.

`signoff sim` at the fast corner with VDD at 1.08 V:

| Row | Before (a778f9b) | Attempt 3 |
|---|---|---|
| `residual_window_high` | +150.7 uV | +64.5 uV |
| `residual_window_low` | -15.8 uV | -102.1 uV |
| `residual_offset_fast_low_supply`, 20 samples | -43.5 to +138.6 uV | -136.6 to +56.6 uV |
| `comparator_overdrive`, -20 and 105 C | 100 uV at 105 C (crossings run) | 10 uV at both |

The window is now -102 to +65 uV, 19 uV below centre by the N1 - ND term. At the locked fast corner the 20 samples of `residual_offset` give -133.4 to +51.5 uV (-93.5 uV at worst before). Mismatch sample 16 is the lowest at both supplies. It now ends one code higher than before (+46.1 uV before at 1.08 V), because its own window lies about 45 uV below centre, 20 uV of it from the N1 - ND term. The rest was not traced. Before the change the threshold's shift at 105 C had pulled the hot windows the other way and hidden this, so the margin at fast is now 17 uV on that sample where it was 56 uV. The figures at the locked corners are those of the CI run recorded in the README.

## Power-up cases at a low supply

`powerup_cases` with attempt 3 (`signoff sim` at tt, slow and fast) meets `en_tied_slow_ramp_residual` (worst -114.5 uV at fast, 242.3 uV before) and `planted_offset_residual` (worst -103.2 uV at fast, 410.1 uV before), whose searches run while the supply ramps through 0.8 to 0.96 V. `search_dip_residual` meets at slow (96.3 uV) and fast (64.0 uV), where it missed with 242.3 uV before, but it now misses at tt with 224.4 uV, one code. There the last trial's OTA_RST falls at 22.5 us, while VDD returns from 0.8 to 1.2 V in 1 us. The OTA output follows the supply up by 0.37 V, LI stands 51 mV above VMID at the strobe, and bit 0 is cleared. A decision taken on a supply ramp of 0.4 V/us is not set by the comparator's threshold, and a supply level condition in `ready` (the plan's RV11) is still the repair for it. The row stays in the pending list.

## Operating points after the change

In the clean-clone CI run of commit 2aa7588 the `dac` bench found no operating point at tt and at slow, both at -20 C (codes 7 and 9): gmin stepping, source stepping and the transient operating point all ended in NaN, so the three trim rows had no value there. Nothing in the DAC bench's run state had changed but the size of xn2s, which is off in run. With the levels of SG and AZ (VSS), NZ and NC (N1) and NS given as nodesets, every code at the nine points and every mismatch draw of `trim_carry_step` solves by gmin stepping again, none reaching source stepping, and `tb/model_dac.spice` has the same nodesets. SG and AZ alone fixed tt but broke code 32 of a slow mismatch draw.

The `comparator` bench at the crossing slow_bcs (ss, 1.08 V, -20 C, bcs passives) stops the same way: the balance's operating points end in NaN. Nodesets for the comparator stage and LI fixed the balance there, with the same balance at the twelve other points tried, but two of the eight trials' transient operating points still ended in NaN. The same with itl1 = 400, with a `reset` before each trial, and without `noopiter` (which found another balance) did not help, so the deck was left as it was. The power-up at the same point calibrates with a residual of -12.4 uV. The comparator row at slow_bcs stays in the pending list as not measured.
