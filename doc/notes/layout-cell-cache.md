# Core layout: shorted ports from reused cells

## Symptom

The first extraction of the drawn core reported VDD shorted to VCASP, NA, NB and OUT, and the twins' wells floating. KLayout's DRC gave LU.a misses along the bottom row of the twin array.

## Cause

`layout/core.py` keeps each generated cell in a store, keyed by its role and nets. The key left out the device length and whether the cell has a well of its own. The cascode rows therefore reused the mirror's 5 um dummy, which overlapped its neighbours at the 1 um cascode pitch, and the dummy twins reused the unit array's dummy, which has no well and no well tie of its own.

## Fix

The key now holds the length and the well choice. With the fix the extraction matches the schematic and DRC is clean on the first-cut device sizes with twins added.
