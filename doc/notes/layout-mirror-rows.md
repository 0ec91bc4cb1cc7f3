# Core layout: pSD gaps and well ties in the mirror rows

## Symptom

KLayout's DRC on the first drawn core gave 108 pSD.b misses (pSD space under 0.31 um) along the mirror and cascode rows, and 11 LU.a misses in the middle cascode rows.

## Cause

Each finger is a separate kit PCell, whose pSD reaches 0.18 um past its Activ, so fingers at the 1.28 um gap left pSD slivers 0.24 um apart. The only N+ tie of the mirror's well was the ring around it, and the middle rows of the six-row block lie more than 20 um from it.

## Fix

One pSD rectangle now covers each row, and an N+ strip under a VDD track runs between every two rows, where no riser crosses. Both rules are clean.
