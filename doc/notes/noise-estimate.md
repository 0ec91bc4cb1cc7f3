# Noise estimate against the OTA's budget

## Symptom

The `model` bench's `.noise` estimate of the OTA, input-referred and integrated from 10 Hz to 1 MHz, is 88 uV rms at tt (79 to 101 uV over the three corners). It is taken in the run state at the middle code, with the mirror load and the loop opened by a DC servo, at the corner's temperature. The OTA's noise budget is 20 uV rms in the comparator's bandwidth. At OUT the same estimate, with the core loop's own noise from 10 Hz to 10 MHz, is about 0.9 mV rms, or 0.5 C.

## Cause

The noise is white, not flicker. The OTA deck of the `model` bench at tt, re-run with only the band changed, gives 12.5 uV from 10 Hz to 1 kHz, 28.4 uV from 1 to 100 kHz and 82.1 uV from 100 kHz to 1 MHz, so the input-referred density is close to 87 nV/rtHz across the band. That is several times the thermal noise of the input pair alone at its current, so the fold sinks and the DAC's current cells, whose noise currents enter at TP and TN and are divided by the pair's gm of a few tens of microsiemens, are the likely sources. The split between devices was not printed.

ngspice has no periodic noise analysis, so the figure is an estimate for a clocked circuit, and the transient benches, whose devices are silent, do not show it at all. With about 88 uV rms against an LSB of 131 uV, comparator decisions near a code boundary are likely to be random in silicon, which the noiseless power-up benches cannot show. The calibration state, with both inputs on NA and the Miller capacitor out, was not analysed, and its noise sources are mostly the same devices.

## Fix

None yet. The estimate is printed by every run of the `model` bench and stated in the datasheet, and it is not part of the model's 200-sample error. The next steps are the noise of each device at the OTA's input, the band of one comparator decision, and then a lower noise current in the sinks and DAC cells (longer, lower-gm devices) or a decision repeated and voted in the logic. For the readout, the firmware can average several ADC readings.
