# Core: DTMOS unit and twin sizing

## Design

Each DTMOS unit is an sg13_lv_pmos with gate, drain and n-well on VSS and its source on NA (D1) or N8 (eight separate instances for D8). Beside every unit sits a reverse-current twin, an sg13_lv_pmos with gate, source and n-well on the unit's node and its drain on VSS, in an n-well of its own. D1's twin is on NA and the eight D8 twins are on N8.

| Device | Size | Count | Node |
|---|---|---|---|
| Unit | w=65u l=1u ng=26 (2.5 um fingers) | 1 + 8 | NA, N8 |
| Twin | w=8.36u l=0.13u ng=2 (4.18 um fingers) | 1 + 8 | NA, N8 |

A DTMOS unit obeys I = I0 (exp(V/UT) − 1), and the "− 1" is its reverse channel current at VSD = V. The twin draws I0 (1 − exp(−V/UT)), so unit and twin together follow 2 I0 sinh(V/UT) and the drain term falls to exp(−2V/UT). The unit runs at an inversion coefficient of about 0.15 at 27 C, so the pair difference is 6.4 to 8.3 % above (kT/q) ln 8 over the corners. The 15:16 output leg of the mirror takes this out at typical (see the output gain note).

## What sets the one-point error

With twins in place, three effects are left, and each one pins a different corner.

- The inversion-coefficient term (7/8) IC1 drifts with temperature in a way that differs by corner. For a 28.6/0.7 um unit the measured IC1 falls from 0.257 to 0.250 at ff and rises from 0.206 to 0.210 at ss between −20 and 105 C. This makes the cold end high at ff and low at ss. A lower IC and a longer L shrink the spread, but they raise the gate area.
- The unit's bulk terminal carries a junction current with an ideality near 1.9 at 105 C. It does not follow the drawn source area and perimeter (setting them near zero changed it by 1 %). D8 runs at a lower V, so its share is about √8 times that of D1 and the hot end reads high. In weak inversion and at a fixed current this share grows as the square root of the gate area, and it is largest at ss, where I0 is smallest.
- The twin's off-current does not track the unit's exactly. A minimum-length twin has an off-current that grows from ss to ff much faster than the unit's (0.23, 0.62 and 1.09 times that of a twin of the unit's size at ss, tt and ff, 105 C), so it can cancel the drain term at ff while it overcompensates little at ss.

The 65/1 um unit with a minimum-length twin balances these three, with the worst points at tt and 105 C (−0.27 C), ff and −20 C (+0.26 C) and ss and 105 C (+0.25 C).

## Pair bench

The `pair` bench holds the mirror off and feeds NA and NB with two equal currents. The control block sets them to the current that the loop forces, I = (V(NA) − V(N8))/R, with R the loop resistor of the resistors block, so the leg current follows the rppd corner and its temperature coefficient as it does in the sensor. The first bench fed an ideal PTAT current of 2 uA at 27 C. With the chosen sizes that feed gives +0.54 C at ss and 105 C instead of +0.25 C, so the row now depends on the loop resistor. A change of its material or temperature coefficient must be followed by a new `pair` run.

The deck tightens the operating-point tolerances (reltol 1e-5, vntol 1 nV, abstol 1 pA). With ngspice's default tolerances the core's pair error at tt and 105 C read −2.30 and −2.14 C from two different starting points of the same circuit, and an abstol below 1 pA stopped the operating point from converging with the mirror off.

Figures from `signoff sim signoff/weaktherm.toml pair --corner CORNER` (row `pair_one_point`, ±0.3 C):

| Corner | −20 C | 105 C | Gain error at 27 C | V1 at 105 C | IC1 at 27 C |
|---|---|---|---|---|---|
| tt | +0.21 C | −0.27 C | +7.3 % | 0.206 V | 0.144 |
| slow | −0.06 C | +0.25 C | +6.4 % | 0.241 V | 0.130 |
| fast | +0.26 C | +0.20 C | +8.3 % | 0.169 V | 0.160 |

## Attempts

All figures are one-point errors at −20 and 105 C from a scratch copy of the pair bench with the loop's current law, unless stated.

1. Twins of the unit's own size. The 80/1 um first-cut unit gave +0.18/+1.15 C (tt), −0.06/+1.27 C (ss) and +0.33/+0.77 C (ff). A sweep of L from 0.5 to 1.2 um, three areas and twins of 0.5 to 2 times the unit's W/L at 1 to 3 times its length found ±0.64 C at best (28.6/0.7 um, ff at −20 C high and ss at 105 C high). The cold-end corner spread needs a lower IC and a longer L, while the hot end at ss grows with gate area, and a twin of the unit's length moves ss only a seventh as much as ff.
2. Minimum-length twins. A twin at L = 0.13 um moves the hot end at ff about thirty times as much as at ss. With the 80/1 um unit (ng = 10) and a 9.52/0.13 um twin the worst point was ±0.30 C (tt at 105 C −0.30, ss at 105 C +0.25, ff +0.25). Twins at 0.15 and 0.16 um raised ss at 105 C again.
3. Unit finger width and area with the minimum-length twin. A search over L = 0.9 to 1.2 um, W/L = 50 to 100 and fingers of 2.5 to 8 um, each with its twin width tuned, gave ±0.27 C at best for 65/1 um with 2.5 um fingers and for 110/1.1 um. Unit fingers of 20 to 80 um raised V1 at 105 C by 0.02 to 0.15 V in the model, so they are kept narrow. The 65/1 um unit was chosen for its smaller area.

A core current that rises 1000 ppm/K faster with temperature (a loop resistor with a temperature coefficient 1000 ppm/K lower) moved the hot end of an 80/0.5 um unit up by 0.63 to 0.98 C and its cold end down by 0.22 to 0.28 C at all three corners alike. It tilts the error but does not reduce the corner spread, so it was not pursued.

## Mismatch

Figures from `signoff sim signoff/weaktherm.toml core_mismatch --corner tt` (20 samples). The `core_mismatch` bench closes the loop with VG stepped until NA = NB, reads OUT at 27 and 105 C, then reads the pair alone at the same leg current. A constant offset v gives −78 v/(ΔV27 + v) of error at 105 C after correction at 27 C, and the offsets are taken from the errors by that relation.

| Figure | Sigma | Limit |
|---|---|---|
| Pair offset (units and twins) | 252 uV | 400 uV |
| Mirror offset (closed loop less the pair) | 325 uV | 350 uV |
| Core one-point error at 105 C | 0.56 C | |

The same bench at the slow and fast corners gave 257 and 251 uV for the pair and 324 and 316 uV for the mirror.

The first-cut core (80/1 um units, no twins) gave 236 and 336 uV on the same seeds. Mirror devices of 24/6 um keep the current density, and so the bias replica and the headroom. A rerun of the same 20 samples with them gave 270 uV for the mirror term. They add 44 % to the gate capacitance on VG, which the loop's phase margin and supply rejection would have to absorb, so they are not adopted.
