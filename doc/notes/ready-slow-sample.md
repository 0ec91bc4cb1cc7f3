# RDY lost during the search in one slow sample

## Symptom

In the power-up at the slow corner, mismatch sample 16 never raised DONE. RDY rose at about 9 us and the search started, RDY fell at about 24 us with VDD steady at 1.08 V, and it did not rise again before the end of the run at 56 us. The other 19 samples calibrated normally.

## Cause

A sample is the plain deck with the statistical model sections and `.option seed=N`, where N is the sample number, so sample 16 was re-run alone from the slow deck with `seed=16`, with D, Z, RB, IBN3, the bias's VN, VBP, VCASP and the currents of xzp and xzn saved.

- The bias never moved. VN stayed at 0.2385 V and IBN3 at 0.668 V from 5 us to the end.
- D stayed high (0.96 to 0.98 V) all along.
- Z fell first. It was at 1.02 V at 5 us and sank slowly to 0.29 V, while the currents of its source xzp and its sink xzn were equal to within 0.2 % (37.2 nA). ZB switched near 23 us, RB discharged, and RDY fell at 24.85 us.

The bias-present comparator was balanced in its steady state, so Z was an analog level set by the output conductances and not a decision. The nominal slow run is balanced too: 39.82 nA against 39.81 nA with Z at 0.80 V. With Z forced to 0.5 V, the ratio of the source current to what the sink can take was:

| Corner | -20 C | 27 C | 105 C |
|---|---|---|---|
| slow | 1.04 | 1.14 | 1.29 |
| tt | 1.16 | 1.26 | 1.41 |
| fast | 1.33 | 1.42 | 1.56 |

The comparator was meant to trip at half the final bias current, that is at a ratio of 2. At slow, -20 C it had 4 % of margin, and the mismatch of sample 16 used it up.

OTA_RST did not stay high in the present circuit. It pulsed for 0.5 us every 2 us from 14.5 to 24.85 us (2.5 us high in total between 14 and 24 us), STROBE pulsed between them and CMP changed with the decisions, so the search ran normally until RDY fell. The earlier waveform came from a circuit with the first DAC pre-charge sink and was not kept, so its reading of OTA_RST could not be checked.

## Fix

The source xzp of the bias-present comparator is doubled to one square at the IB density (125 nA at 27 C). The ratio is now 1.98 to 2.91 over the corners and -20 and 105 C, so Z trips near half of the final bias current at slow and -20 C and near a third at fast and 105 C. The 4 % start-up state that the comparator exists to reject is far below either.

## Results

| Run | Before | After |
|---|---|---|
| slow sample 16, re-run alone | RDY falls at 24.85 us, no DONE, residual -10.7 mV | RDY high from 9 us, t_cal_us 32.50 us, residual -54.8 uV |
| `powerup --corner slow`, 20 samples | sample 16 without DONE | every sample calibrates, t_cal_us 31.50 to 33.50 us |
| `ready` bench, RDY rise and fall on a 100 us ramp | | tt 0.849 and 0.611 V, slow 0.909 and 0.724 V, fast 0.722 and 0.403 V, tail at 99.4 % or more of its unstarved current when RDY rises |

The case is kept in the row `slow_sample16_calibrates`, which holds t_cal_us at slow over samples 1 to 16. Its runs are those of the residual offset row at slow, so it costs no extra simulation.

## Status

Fixed. When this was written, the 20-sample slow run still missed the residual offset row (-201 to +306 uV, two samples outside), a matter of the OTA and the trim search and not of RDY. With the OTA repairs, the sign-off run of commit 584404f meets it at slow (every sample within -91.3 to +99.5 uV over the three corners), and every slow sample calibrates within 33.5 us (row `slow_sample16_calibrates`).
