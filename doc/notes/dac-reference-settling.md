# Trim DAC reference settling at power-up

## Symptom

At tt and 27 C with no mismatch, the search dropped bit 5 at once and ended at code 15, leaving 2.2 mV between NB and NA after the hand-over. The decisions did not follow the code: code 16 drove the OTA output up, while codes 8 to 15 drove it down faster with every added bit.

## Cause

The gate line PU of the 64 unit cells started at VDD with the supply and was pulled down by the 25 nA of its diode alone. Its 89 unit gates (about 1.5 pF in weak inversion) took some 18 us to slew the 0.3 V to its final level, and PU settled only near 31 us. The whole search therefore ran while the DAC current was still rising from zero.

## Fix

- The unit diode had 50 fingers and 50 nA, which brought the small-signal time constant of PU from 2.4 us to about 1.5 us. The step was later centred with 47 fingers and about 47 nA (see Trim step span), which gives about 1.6 us.
- While RDY is low, a sink of about 1.5 uA pulls PU down through a switch. PU then sits below its final level and recovers in a few microseconds once RDY rises.
- The logic waits four cycles after the synchronised RDY before the first trial code.

With these, the same power-up ends at code 32 with -61 uV, and DONE comes 29.5 us after the supply is valid (40 us row).

## Second failure at the slow corner

The first pre-charge sink was a short (1 um) copy of the long (30 um) NMOS reference diode. At the slow corner and -20 C it sank only about 0.1 uA (read from the slope of PU), so PU was still 35 mV above its level when the search started. Planted offsets of ±2.5 mV then ended 1 LSB or more off (code 11 and code 52, ±145 uV). A ratio of two short devices fed with 100 nA from the reference fixed the settling as well, but with it more points of the run-state benches fell into the zero-current state (see the note on their operating point), so the first cut keeps a short copy three times wider (6 um / 1 um). Some points still fall into that state with this sink. With it the same cases end at code 12 and code 51 with +15.1 and -19.0 uV.

