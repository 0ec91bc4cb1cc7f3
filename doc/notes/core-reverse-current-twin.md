# Core: DTMOS drain term and reverse-current twins

## Symptom

The `pair` bench gave a one-point error of −8.83 C at fast and 105 C and −1.90 C at tt and 105 C with the first-cut core (80/1 um units, no twins). The whole circuit read −7.58 C at fast and 105 C in `temp_error`.

## Cause

A DTMOS diode obeys I = I0 (exp(V/UT) − 1), and the "− 1" is its reverse channel current at VSD = V. At fast and 105 C, V(NA) is only 0.16 V and the D8 units sit near 3 UT, so the pair difference is 2 % low. V at a given inversion level is set by the pinch-off voltage of sg13_lv_pmos, so no size of the unit alone removes the term.

## Fix

Every unit has a reverse-current twin beside it: an sg13_lv_pmos with gate, source and n-well on the unit's node and its drain on VSS, in an n-well of its own. One twin sits on NA and eight on N8. The unit is 65/1 um (26 fingers of 2.5 um) and the twin 8.36/0.13 um (2 fingers of 4.18 um). The sizing and the three recorded attempts are in the core sizing note.

The `pair` bench now feeds the pair with the current that the loop forces through the loop resistor and uses tight operating-point tolerances. The bench `core_mismatch` and its two sigma rows were added for the offsets.

## Status

In the sign-off run of commit 584404f, with the extracted core (wiring capacitance only) and the row's temperatures widened to -20, 27, 60, 85 and 105 C, `pair_one_point` gives:

| Corner | −20 C | 60 C | 85 C | 105 C |
|---|---|---|---|---|
| tt | +0.21 C | −0.13 C | −0.17 C | −0.27 C |
| slow | −0.06 C | +0.01 C | +0.07 C | +0.25 C |
| fast | +0.26 C | +0.27 C | +0.65 C, missed | +0.21 C |

The miss at fast, 85 C is the subject of the note on the DTMOS pair between 60 and 105 C.

Earlier result on the schematic core, row `pair_one_point` (±0.3 C):

| Corner | −20 C | 105 C |
|---|---|---|
| tt | +0.21 C | −0.27 C |
| slow | −0.06 C | +0.25 C |
| fast | +0.26 C | +0.20 C |

`temp_error` at fast reads −0.29 C at −20 C and −0.26 C at 105 C (`signoff sim signoff/weaktherm.toml temp_error --corner fast --at temp=-20,105`, schematic core, other blocks as they stood on that run).

The margin to the row is 0.03 C, and it depends on the loop resistor's temperature coefficient: with an ideal PTAT feed the same core reads +0.54 C at slow and 105 C.
