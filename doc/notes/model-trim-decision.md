# Trim decision in the error model

## Symptom

The first version of the `model` bench gave `agreement_c = 0.884` at tt, against 0.3 C. At -20 C the model read +0.258 C and the transistors (`temp_error`) +0.249 C, but at 105 C the model read -0.520 C and the transistors +0.364 C.

## Cause

The model let the search keep a trial code while the calibration-state offset of the DAC bench was at or below zero. At tt and 105 C that offset is -4.3 uV at code 32, so the model kept code 32 and left a residual of -81 uV. The transistors cleared the bit and ended on code 31 with a residual of +91 uV, one step away, which is 0.89 C at 105 C.

The comparator path does not decide at zero. After the OTA reset is released the first trial turns at a small negative offset, the same decision bias that the note on the comparator reset kick describes and that the `comparator` bench shows as a failure at 10 uV of overdrive in one sign. The residual offsets of the 20 power-up samples at tt lean the same way: their mean is about +21 uV.

## Fix

The model bench now measures the decision threshold. A deck of the comparator path without the core and the bias block (OTA, DAC, divider, latch and the kit buffers, the DAC bench's bias mirror) runs the first trial at code 32 and bisects the threshold shift of the OTA's NA input device at which the latch turns. The DAC bench converts the shift into its own offset, with a second operating point at 100 uV of shift, and the search keeps a code while its offset is not above that threshold.

| Corner | Threshold at 27 C | Nominal codes at -20, 27, 105 C |
|---|---|---|
| tt | -21.0 uV | 32, 32, 31 |
| slow | -44.2 uV | 31, 31, 31 |
| fast | -8.4 uV | 32, 32, 31 |

The residuals and errors of the transistor runs point to the same codes wherever they were run (tt at -20, 27 and 105 C; slow at -20 C, whose residual of +96 uV needs a threshold below -40.6 uV; fast at 105 C). At tt the model then read +0.258 and +0.373 C against +0.249 and +0.364 C. These figures are from before `latch_coupling`.

## Threshold changing with temperature

### Symptom

In the clean-clone CI run of commit 2aa7588, which added `latch_coupling`, `agreement_c` was 0.912 C at tt. At 105 C the model kept code 31 with a margin of 19.8 uV and read +0.358 C, while the transistors read -0.554 C, which is the error with code 32.

### Cause

The threshold was measured at 27 C only and applied at every temperature. Before `latch_coupling` that was close enough. With it, the calibration state decides within a few microvolts of its DC balance, and what is left between the threshold and the run state's null is the N1 - ND term of the run state, which changes with temperature (design note on the comparator threshold with fast transistors at 1.08 V and 105 C). The bisection at tt gave a shift of -6.6 uV at -20 and 27 C and -4.7 uV at 105 C, and the DAC bench's offset at code 32 is -28.9, -27.6 and -1.3 uV there, so the threshold is -22.3, -21.0 and +3.4 uV. At 105 C the nominal offset at code 32 lies between -21.0 and +3.4 uV.

### Fix

The model bench runs the comparator deck at each of the DAC bench's three temperatures, side by side, and converts each shift with the DAC bench's own second operating point at that temperature. The search interpolates the threshold over temperature like the offset and the step. `signoff sim signoff/weaktherm.toml model --corner tt` then gave codes 32, 32 and 32 at -20, 27 and 105 C with margins of 6.6, 6.6 and 4.7 uV, and `agreement_c` 0.019 C.

## Limits

The threshold is measured at three temperatures and interpolated between them. Several nominal decisions lie within a few microvolts of it (4.7 to 6.6 uV at tt, 6.6 to 6.7 uV at slow, 2.9 to 4.7 uV at fast in the clean-clone CI run of 3b62f6e), so one code of the nominal curve at those points is not settled by the model, and the bench prints the margin and the error with either neighbouring code.

In that run the fast corner shows it: the model keeps code 31 at 105 C with a margin of 2.9 uV and reads +1.30 and +0.78 C at 85 and 105 C, while the transistors read +0.33 and -0.46 C, about one code higher. The thresholds there are -14.5, -10.2 and +30.9 uV at -20, 27 and 105 C. `model_agreement` holds the model at tt only, where it is 0.019 C.
