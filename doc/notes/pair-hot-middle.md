# DTMOS pair error between 60 and 105 C at the fast corner

## Symptom

The pair row was first judged at -20, 27 and 105 C only, where it is met. A review of the repaired core worked the fast corner between those points and found the pair's one-point error rising to about +0.68 C near 85 C. The `pair` bench on the extracted core confirms it (`signoff sim signoff/weaktherm.toml pair --corner fast --at temp=45,60,70,80,85,90,95,100`):

| Temperature | 45 C | 60 C | 70 C | 80 C | 85 C | 90 C | 95 C | 100 C | 105 C |
|---|---|---|---|---|---|---|---|---|---|
| Error | +0.08 C | +0.27 C | +0.44 C | +0.60 C | +0.65 C | +0.66 C | +0.61 C | +0.47 C | +0.21 C |

The pair row now includes 60 and 85 C, and a temperature error row runs the whole circuit at 85 C at the fast corner.

## Cause

The twins cancel the unit's reverse channel current only where their off-current equals it. The minimum-length twin's off-current grows faster with temperature than the unit's, so it is balanced at 105 C and too weak between 60 and 100 C. A twin with the unit's length tracks the unit's temperature law but not its corner spread, and then over-compensates the slow corner.

## Attempts

Each attempt changed only the twins and ran the schematic pair deck at the three corners and at -20, 45, 70, 85, 95 and 105 C (27 C reference), through a scratch script outside the project. The worst error over the eighteen points is given.

| Attempt | Twin | Worst | Where |
|---|---|---|---|
| 1 | minimum length, two fingers, width swept from 2 to 80 um | 0.61 C at 8.26 um (0.39 C at 45 um, where the error jumps by several degrees between neighbouring widths, so not trusted) | fast, 85 C |
| 2 | one finger at 0.13 and 0.15 um, width swept from 7 to 16 um | 0.41 C at 12/0.15 um | fast, 85 C, and slow, 105 C at +0.39 C |
| 3 | the unit's own length of 1 um (65/1 um down to 16/1 um), and a minimum-length part in parallel with a 1 um part | 1.10 C for the unit's copy, 0.66 C at best for the pairs | slow, 105 C, and fast, 90 C |

No single twin and no two-part twin tried flattens the fast corner's curve, which keeps its peak between 80 and 95 C whatever the scale. The drawn twin (8.36/0.13 um, two fingers) is kept, because the 12/0.15 um twin moves the slow corner's hot end to +0.39 C for a gain of 0.25 C at fast.

## Status

Open. The pair row misses at fast (+0.65 C at 85 C). What is left is to change the core current's temperature law (the loop resistor's coefficient) or the unit's inversion level together with the twins.
