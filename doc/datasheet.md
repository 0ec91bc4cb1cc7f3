# weaktherm datasheet

weaktherm is an on-die temperature sensor for IHP SG13G2. It runs from the 1.08 to 1.32 V core rail and gives a ground-referred voltage proportional to absolute temperature, about 0.54 V at 27 C with a slope of 1.79 mV/C, to the chip's housekeeping ADC. Two DTMOS diodes, one unit and eight units, carry equal currents from a cascoded PMOS mirror, and an OTA forces their difference, (kT/q) ln 8, across an rppd resistor. A third mirror leg drives the same current into ten such resistors, so OUT is 10 (kT/q) ln 8. The OTA's offset is trimmed at every power-up by a 6-bit current DAC, searched by an on-chip state machine that reads a StrongARM latch, and DONE rises once OUT is valid.

The ratio of the resistors and of the mirror legs sets the gain, and the firmware's one-point correction removes the gain error. What remains after correction is any constant offset in series with the DTMOS difference: the trim residual, the DTMOS and mirror threshold mismatch, and the small curvature of the DTMOS difference.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V core rail |
| VSS | supply | ground |
| EN | input | enable, active high; may be tied to VDD |
| CLK | input | 1 MHz calibration clock |
| OUT | analog output | PTAT voltage for the ADC, about 269 kOhm source resistance with about 1 pF on chip |
| DONE | output | high once calibration has finished and OUT has settled |

## Power-up and calibration

The sensor calibrates by itself after every power-up, and after every fall of EN or of its internal ready signal (RDY), which watches the bias current and the OTA's headroom. No register needs to be written.

| Step | 1 MHz cycles | What happens |
|---|---|---|
| Reset | while EN or RDY is low | the mirror runs from the reference, both OTA inputs are tied to the unit DTMOS node |
| Synchronise and wait | 2 + 4 | RDY is synchronised to CLK and the DAC reference settles |
| Search | 12 | six bits, MSB first, two cycles each |
| Hand-over | 0.5 | the OTA takes over the mirror gates, the divider and the latch clock stop |
| Settle | 8 | DONE rises |

DONE rises 32.5 us after the supply and EN are valid at the slow corner (29.5 us at typical, 28.5 us at fast). The ADC should not sample OUT before DONE is high. If EN or RDY falls during the sequence, it restarts from reset. With EN tied to VDD on a slow supply ramp, DONE can rise before VDD reaches 1.08 V, and OUT then still moves with VDD: on a 100 us ramp with fast transistors at 1.08 V and 105 C, DONE rises at 91.5 us with OUT 1.09 mV (0.6 C) from its final level (Crossings of the ranges, section The power-up cases at fast_low), so the ADC should also wait until VDD is within its range.

## Reading the temperature

The firmware stores V(27 C), one ADC reading of OUT taken at a known 27 C (300.15 K) at test, and converts every later reading V with

T = 300.15 K · V / V(27 C)

The same ADC and reference are used for both readings, so the ADC's gain error cancels as well.

Each power-up searches the trim code again, so a power-up at another supply or temperature, or on another supply ramp, can end on the neighbouring code, which moves the reading by one trim step: ten times the step of 108 to 179 uV at the OTA's input, about 0.6 to 1.0 C. With fast transistors at 1.08 V and 105 C, a power-up on a 1 us supply ramp ends on code 31 and one on a 100 us ramp on code 32, and the two outputs are 0.95 C apart (Crossings of the ranges, section The power-up cases at fast_low).

For example, with V(27 C) = 0.5406 V stored at test and a later reading of 0.6790 V, T = 300.15 K × 0.6790 / 0.5406 = 376.99 K, that is 103.84 C.

The uncorrected output, with the nominal slope of 1.792 mV/K and no stored value, reads within ±10 C.

## ADC track time

OUT has a source resistance of about 269 kOhm, so the ADC's sampler must track long enough for the charge that it shares with OUT to settle. With the 2 pF sampler left at any level between 0 V and VDD, OUT and the sampler settle to within 90 uV (0.05 C) of their final value in at most 9.0 us at the slow corner (7.4 us at typical, 6.1 us at fast), simulated at -20 and 105 C from both ends. The ADC must track OUT for at least 10 us.

## Electrical characteristics

The figures come from `signoff run signoff/weaktherm.toml` in the run of `.ci/run` on a clean clone of commit 3b62f6e on 2026-12-26 (verdict SIGNOFF OPEN). Each is the worst over the corners (tt: 1.2 V, 27 C; slow: ss, 1.08 V, -20 C; fast: ff, 1.32 V, 105 C; with the passives at their matching corners), the temperatures and the samples that the row names. The source column says what was simulated: the whole circuit or a block with the drawn core extracted, blocks from their schematics with no core in them, or the error model, whose parameters come from block simulations of the extracted core at each corner. Every block other than the core is simulated from its schematic.

| Parameter | Conditions | Figure | Limit | Source |
|---|---|---|---|---|
| Output at 27 C | tt | 0.5419 V | 0.51 to 0.57 V | extracted core |
| Slope at 27 C | tt, slow, fast (model) | 1.802, 1.787, 1.820 mV/C | | model |
| Uncorrected reading against 10 (kT/q) ln 8 | every corner | +5.79 C, fast | ±10 C | extracted core |
| Temperature error after one-point correction | -20 and 105 C, every corner, trim searched at a power-up at each temperature | -0.55 C, tt 105 C | ±1.5 C | extracted core |
| Temperature error after one-point correction | 85 C, fast, trim searched at a power-up at each temperature | +0.33 C | ±1.5 C | extracted core |
| Temperature error under mismatch | 200 samples, -20 to 105 C, every corner, trim searched at a power-up at each temperature | -2.14 to +1.90 C | ±3 C | model |
| Model against transistors | tt, -20 and 105 C | 0.019 C | 0.3 C | model and extracted core |
| Residual offset after trim | 20 mismatch samples, every corner, and ff at 1.08 V and 105 C | -136.6 uV, ff, 1.08 V, 105 C (-133.4 uV at fast) | ±150 uV | extracted core |
| Calibration time, supply and EN valid to DONE | every corner | 32.5 us, slow | 40 us | extracted core |
| Output shift, 1.08 to 1.32 V | every corner, code of one power-up kept, OUT read at 1.08 and 1.32 V only | 0.30 C, fast | 0.5 C | extracted core |
| Supply rejection at 1 MHz | sampler switch open | 22.2 dB, slow (27.1 dB tt, 30.3 dB fast) | 40 dB | extracted core |
| Supply current after calibration | tt, 27 C | 21.2 uA | 25 uA | extracted core |
| Trim step | every corner, -20 and 105 C | 108.3 to 179.3 uV | 105 to 180 uV | schematic |
| Trim range on each side of zero | every corner, -20 and 105 C | 3.32 mV, slow -20 C | 3.3 mV | schematic |
| Reference start-up | 1 us and 100 us supply ramps | 3.98 us, slow | 10 us | extracted core |
| Loop start-up from zero current | every corner, -20 and 105 C | 15.2 us, slow -20 C | 20 us | extracted core |
| Loop phase margin | every corner, -20, 27 and 105 C | 80.1 degrees, fast -20 C | 45 degrees | extracted core |
| ADC track time to 0.05 C | 2 pF sampler from 0 V or VDD | 9.02 us, slow 105 C | 10 us | schematic (resistors, output leg as a source) |
| Output noise, estimate | OTA 10 Hz to 1 MHz at the corner's temperature, core loop 10 Hz to 10 MHz at 27 C | 0.88 to 1.17 mV rms (0.48 to 0.65 C) | | model (`.noise`) |
| Calibration logic | self-checking bench, reset test in Icarus | 0 failures, 0 unknown outputs | 0 | RTL |
| Calibration logic, routed | stock OpenROAD flow, sg13g2_stdcell, 168 cells | 0 violations; setup slack +48.4 ns, hold slack +0.13 ns at slow and fast with a 5 % derate | 0, 0 ns, 0 ns | routed logic |

The noise figure is an estimate from ngspice's `.noise` at the operating point, since ngspice has no periodic noise analysis, and it is not part of the error under mismatch. The OTA's share is white up to about 1 MHz (most of it lies between 100 kHz and 1 MHz), so an ADC that averages several readings sees less.

## Rows not met

These rows of the specification, and rows that the design added, are not met in that run. They stand in the project's pending list.

| Row | Figure | Limit |
|---|---|---|
| Supply rejection at 1 MHz | 22.2 dB at slow, 27.1 dB at tt, 30.3 dB at fast, with the sampler switch open (30.0, 34.6 and 37.4 dB closed) | 40 dB |
| Supply rejection at 10 MHz (stretch) | 26.0 dB at fast, 27.4 dB at tt, 28.3 dB at slow | 30 dB |
| Temperature error under mismatch (stretch) | -2.14 to +1.90 C | ±1.5 C |
| DTMOS pair alone, one-point error (own row) | +0.65 C at fast, 85 C | ±0.3 C |
| Mirror offset sigma of the extracted core (own row) | 364 uV | 350 uV |
| Residual after a dip of VDD to 0.8 V during the search (own row) | 224 uV at tt | ±150 uV |

The last comes from a dip of VDD to 0.8 V during the search, whose last decision falls on the supply's return ramp. The sensor has no supply level detector that would hold or restart the search, so EN should rise only once VDD is within its range. With EN tied to VDD, supply ramps of 1 us and of 100 us are met at the three corners and, in the run recorded in Crossings of the ranges, section The power-up cases at fast_low, with fast transistors at 1.08 V and 105 C.

Outside the locked corners, at the crossings of the ranges, the OTA's input pair has 0.140 V of headroom and the trim step reaches 183.6 uV at ff, 1.32 V, 105 C with high-sheet passives, and the comparator's overdrive is not measured at ss, 1.08 V, -20 C with low-sheet passives, where its bench finds no operating point.

## Trim held while the die heats

The trim code is searched at the temperature of each power-up and then kept. In the accelerator the die usually powers up cool and then heats, and the DAC step follows kT/q while the input pair's threshold mismatch does not, so a code far from mid-scale moves the residual offset as the die heats. The error model prints this case over its 200 samples. With the code found at a 27 C power-up kept at 105 C, the error after one-point correction spans -3.33 to +2.49 C at tt (-2.82 to +2.91 C at slow, -3.14 to +3.03 C at fast), and it lies up to 2.7 C (tt and slow) and 2.8 C (fast) away from the error after a fresh power-up at 105 C. The firmware can avoid it by pulsing EN low once the die is at its working temperature, which repeats the search, and reading OUT again once DONE is high.

## Plots

The plots are made by `model/plots.py` (`make plots`) from the run folders of the same clean-clone run of 3b62f6e, whose name is printed in each plot's corner. The model curves are nominal, from the model's block simulations at each corner; the points are the whole circuit on transistors. At fast, 85 and 105 C the transistors end about one trim code above the model's nominal search, whose decision there lies within 3 uV of the comparator's threshold, so the two differ by about 1 C. Supply rejection is shown at the three corners, with the sampler switch open and closed.

![Output against temperature](plot_output.png)

![Error after one-point correction](plot_error.png)

![Error under mismatch, 200 model samples](plot_histogram.png)

![Supply rejection against frequency](plot_rejection.png)

![Core layout](layout_core.png)
