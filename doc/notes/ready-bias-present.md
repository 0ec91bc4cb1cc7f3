# ready: replica comparator and bias detection

## Design

A quarter copy of the OTA tail and a quarter copy of one input device, at the OTA's own densities and lengths, feed node D against seven tenths of an unstarved copy of the tail current. The input gate sits on a DTMOS stand-in at eight times the unit density while RDY is low, which puts it 60 to 110 mV above NA. RDY therefore rises only after the real tail has headroom to spare, and the stand-in drops to the unit density once RDY is high, which gives the hysteresis. A second comparator (Z) copies the beta multiplier's own equilibrium. With IB at its final value its source carries 1.98 (slow, -20 C) to 2.91 (fast, 105 C) times what its degenerated sink can take, so Z passes once IB is past a third to a half of its final value. RDY is the NOR of both results, delayed by about 4 us on the rising edge.

## What failed

- A ratio comparator cannot tell a small bias current from a healthy one. While the bias was still starting (4 % of its current at 0.66 V), every device fitted its headroom and RDY rose. The degenerated-sink comparator fixed this.
- With nine of ten sink units, D never rose, because the sink's DIBL at the higher VDS added more than the 10 % margin. Seven of ten units trip near 80 % of the real ratio.
- The bias start-up overshoot let RDY pulse high at 0.70 V on the slow corner. The starved NOR and its 0.25 pF hold the rising edge for about 4 us.
- With a source of half a square (62 nA at 27 C), Z was balanced at slow, -20 C: source and sink differed by 4 %, Z sat at 0.80 V as an analog level, and mismatch sample 16 turned it low in the middle of the search. The source is now one square (see the note on the slow sample).
- D and Z sit a few hundred mV below VDD when high, and an unstarved inverter drew 0.8 uA of crowbar current at fast. Both inverters are now starved to 31 nA.

## Checks beyond the bench

- A 1 us ramp with EN tied to VDD gives RDY at 5.1 us (tt), 8.1 us (slow) and 3.7 us (fast). Each comes after the tail copy has settled within 2 % (4.9, 6.3 and 3.3 us).
- Six mismatch seeds at tt and four at slow keep the rise at 0.84 to 0.86 V and 0.90 to 0.92 V, with the tail copy at 98.8 % or more of its unstarved current when RDY rises.
- An NA common mode of 0.55 V was not tried. With the present core, NA is 0.37 V at slow, -20 C, and the stand-in follows the unit diode.
