# Output gain

## Symptom

With the first-cut core, OUT settled at 0.571 V at tt and 27 C, just above the window of 0.51 to 0.57 V, and the uncorrected reading was 18.6 C high.

## Cause

The DTMOS unit runs at a moderate inversion coefficient, so the pair difference lies above (kT/q) ln 8 (see the core sizing note). A lower inversion coefficient lowers the voltage on NA together with it and raises the gate area, which the one-point error of the pair does not allow.

## Fix

The output leg of the mirror has 15 of the 16 fingers of legs A and B (1.25 um fingers, L = 5 um). The ten output segments stay equal to the loop segment.

The reverse-current twins and the 65/1 um unit raised the pair difference to 7.3 % above (kT/q) ln 8 at tt (6.4 % at slow, 8.3 % at fast, `pair` bench), against about 6 % before. The 15:16 ratio still fits.

| Core | OUT, tt, 27 C | Uncorrected error |
|---|---|---|
| First cut, 16:16 | 0.571 V | +18.6 C |
| First cut, 15:16 | 0.5355 V | −1.3 C |
| Twins and 65/1 um unit, 15:16 | 0.5423 V | +2.5 C |

The last row is from `signoff sim signoff/weaktherm.toml powerup --corner tt --samples 0`, with the other blocks as they stood on that run.

## Status

Met at typical. The row `output_typical` passed with 0.5423 V on the schematic core, and with 0.5406 V on the extracted core in the sign-off run of commit 584404f.
