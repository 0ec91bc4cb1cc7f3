# Comparator decision bias after the OTA reset

## Symptom

At tt without mismatch, a planted offset scan showed the switch from code 32 to code 33 between 60 and 90 uV, where it should have been at 130 uV. The last bits were kept when they should have been cleared, and the residual offsets of the mismatch samples leaned negative (-151 to +77 uV over 20 samples).

## Cause

During OTA_RST the first-stage output N1 is shorted to the load diode node ND, and two rhigh resistors hold the OTA output near mid-rail. With N1 = ND the output device and the output sink do not carry the same current (about 0.4 uA apart at tt and 2 uA apart at fast), so the output sits 15 to 100 mV away from VMID during the reset. At release the imbalance slews the output until the Miller coupling of the output device moves N1 enough to cancel it, which steps the output by 55 mV at tt and 440 mV at fast before the wanted signal starts to integrate. With 1 us between release and STROBE, this is about 40 uV of input-referred decision bias at tt.

The latch's own reset also kicked VMID by about 2 mV at the moment of release, because STROBE used to fall on the same edge as OTA_RST.

## Fix

STROBE now rises one cycle after the trial code and falls on the rising edge that reads CMP, so the latch resets while OTA_RST holds the output.

The output-stage imbalance is fixed by balancing the stage with its own feedback. In CAL a small device xp2c drives VOUT alone, and while OTA_RST is high its sink is diode-connected and then holds its gate on a capacitor (note on OTA pair headroom). The reset divider on VOUT is gone.

## Results

Smallest overdrive decided in both signs, `comparator` bench, no mismatch:

| Corner | -20 C | 105 C |
|---|---|---|
| tt | 20 uV | 20 uV |
| fast | 20 uV | 20 uV |
| slow | not measured | 20 uV |

An earlier state of the OTA (before the tail cascode, the larger Miller capacitor and the 8 uA output stage) resolved 10 uV at tt and 27 C and 20 uV at fast and 105 C. The slow, 105 C figure comes from a run with a plain operating point before every transient, which the bench no longer has. At slow and -20 C the whole-circuit operating point of several trials needs the transient fallback and then fails with a time step too small, so that point is not measured. The same trials converge in a deck of their own, so the failure depends on the state that the previous trial leaves; its cause was not found in the time available (a fresh circuit before every trial did not help).
