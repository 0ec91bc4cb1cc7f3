# ngspice loops around an analysis

## Symptom

The powerup_cases and comparator decks stopped at their first loop with "incomplete or empty netlist", although the same loop without an analysis inside ran.

## Cause

A vector of the const plot named in a `while` condition (`const.run`) is no longer found once a `tran` or `op` has run inside the loop, and the control script then fails.

## Fix

Loop counters and results kept across analyses are shell variables (`set run = ...`, `$run`), and values are moved into them with `$&vector`. Vectors are only used inside one pass of the loop.

## Six digits in a shell variable

`$&vector` writes a value with six significant digits, so a gate voltage near 1 V kept in a shell variable moves in steps of 10 uV. In the `model` bench's secant search of the core loop this left up to 5.7 uV of NA - NB at fast with a shortened mirror, which its 5 uV check then refused. The search now keeps VG as microvolts from a fixed base (six digits of a few thousand microvolts) and gives `alter` a vector computed from them, which keeps full precision. The residuals are now a few nanovolts. The `core_mismatch` bench still carries VG in six digits; its 20 samples close to within 0.4 uV at tt.
