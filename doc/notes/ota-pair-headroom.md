# OTA input pair headroom and comparator reset

## Design

The fold nodes TP and TN sit at VX, a PTAT level made by 0.25 uA of the bias current through 440 kOhm of rhigh. The bias current is itself PTAT over rhigh, so VX is about 5 UT at every corner and temperature whatever the resistor corner. An NMOS replica of the fold cascodes, at their current density, stacks on VX and gives the cascode gate VCASN, so the cascodes' VGS cancels. The fold sinks are 8/16 um units at 0.125 uA (four times the first cut's width) and saturate near 4 UT.

| Figure (`ota` bench, loop operating point) | slow, -20 C | tt, 27 C | fast, 105 C |
|---|---|---|---|
| pair VSD | 0.549 V | 0.386 V | 0.158 V |
| fold sink VDS | 0.103 V, 4.73 UT | 0.126 V, 4.86 UT | 0.157 V, 4.83 UT |
| fold cascode VDS | 0.436 V | 0.563 V | 0.684 V |
| open-loop gain | 91.5 dB | 96.5 dB | 88.1 dB |

The fast column was re-run with `signoff sim signoff/weaktherm.toml ota --corner fast` on the present OTA (pair VSD 0.158 V, supply current of OTA and DAC 22.6 uA).

The plan asked for a fold level referred to the tail, about 0.15 V below it. That was not built. At slow and -20 C V(NA) is about 0.33 V and the tail about 0.65 V, so a tail-referred level would put TP near 0.5 V and leave the fold cascode about 0.13 V below the load's diode at VDD = 1.08 V, against about 0.45 V with a level of about 5 UT. The tightest case stays fast and 105 C, where V(NA) is 0.16 V and the tail 0.32 V. (An earlier version of this note put V(NA) at 0.55 V at slow and -20 C, the plan's figure, and concluded that a tail-referred level had no room at all. The present unit gives 0.33 V.)

In CAL the output stage is split. The run device xp2 and its cascoded sink are cut from VOUT and xp2's gate is parked on its own drain, so N1 sees only the small comparator device xp2c. While OTA_RST is high, N1 is tied to ND and the comparator sink xn2s is diode-connected, so its gate settles to exactly the current that xp2c carries. The gate is then held on 0.3 pF through the decision. The stage starts balanced by its own feedback, and only the first stage's current moves N1. The output starts at the VGS of xn2s, which a single-device estimate puts at 0.52 V (fast, -20 C) to 0.69 V (slow, 105 C), within about 0.15 V of VMID. The first stage absorbs the difference with a few mV on N1, a few uV at the input.

## Symptom

At the fast corner and 105 C, the residual offset after the search spread from -3.2 mV to +1.2 mV over 20 mismatch samples (sigma 1.05 mV), 17 of them outside ±150 uV. The comparator bench at fast did not decide 150 uV in both signs.

## Cause

The DTMOS unit puts NA at only 0.165 V at fast and 105 C, so the input pair's tail sat at 0.35 V while the fold nodes sat at 0.31 V, one strong-inversion VGS of the old cascode-bias replica. The pair had about 36 mV of VSD and worked in its linear region, so its offset in the calibration state differed from the one in the closed loop. The first cut's reset shorted N1 to ND and held VOUT with an rhigh divider. With N1 = ND the output device and the output sink were about 2 uA apart at fast, and at release N1 had to move 40 mV before the wanted signal could integrate.

## Attempts

| Attempt | Change | Result at fast, 105 C (20 samples) | Result at tt, 27 C |
|---|---|---|---|
| 1 | Cascode bias diode made 20 times wider (5 um / 3 um), so TP and TN fall to 0.15 V at fast | -446 to -296 uV (sigma 50 uV, all outside) | -263 to -42 uV; the comparator bench then needed 150 uV of overdrive at tt |
| 2 | As 1, with the output sink built from fourteen sink fingers (2 um / 16 um) on VBN, a 37-finger output device and a two-finger load, so that the output stage is balanced at reset | -528 to +392 uV | -281 to +373 uV; the comparator bench resolved 10 uV at tt and fast, but the output swing kicked VBN and the search failed after large excursions |
| 3 | As 2, with the output sink on a diode of its own (2 um / 4 um, then 2 um / 16 um fingers) | the comparator bench failed at 150 uV; -363 uV without mismatch | the comparator bench failed at 150 uV |
| 4 | PTAT fold level on rhigh, 8/16 um sinks, split output stage with an auto-zeroed comparator sink (this design) | see Status | see Status |

A replica that holds N1 at its run level during the reset (instead of ND) was also tried with the supply-rejection work. It moved the loop's output at tt to 0.497 V and was not kept.

## Status

- `comparator` (smallest overdrive decided in both signs after a 2 LSB code step): see the table in the comparator note.
- The `comparator` bench finds its balance point with OTA_RST held high, from the sign of N1 - ND, because a released OTA has no DC balance once the comparator sink holds its gate on a capacitor.
