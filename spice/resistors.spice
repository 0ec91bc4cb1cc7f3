.subckt resistors NB N8 OUT VSS

* LOOP RESISTOR
* Every segment is 104 squares of rppd at 2 um width, 26.9 kOhm at 27 C. The width keeps the 0.01 um edge spread below 0.5 % of R.
xr0 NB N8 VSS rppd w=2u l=207.9u b=0

* OUTPUT RESISTOR
xr1 OUT r1 VSS rppd w=2u l=207.9u b=0
xr2 r1 r2 VSS rppd w=2u l=207.9u b=0
xr3 r2 r3 VSS rppd w=2u l=207.9u b=0
xr4 r3 r4 VSS rppd w=2u l=207.9u b=0
xr5 r4 r5 VSS rppd w=2u l=207.9u b=0
xr6 r5 r6 VSS rppd w=2u l=207.9u b=0
xr7 r6 r7 VSS rppd w=2u l=207.9u b=0
xr8 r7 r8 VSS rppd w=2u l=207.9u b=0
xr9 r8 r9 VSS rppd w=2u l=207.9u b=0
xr10 r9 VSS VSS rppd w=2u l=207.9u b=0

* OUTPUT CAPACITOR
* About 1 pF keeps 10R (C + 2 pF) near 0.93 us at slow, so OUT settles to 90 uV in 8 us of track time.
xcout OUT VSS cap_cmim w=25.8u l=25.8u

* WIRE LOADS
* Estimates for the wires from the drawn core, whose own wiring is in its extraction.
xwnb NB VSS cparasitic c=5f     ; 50 um from the core's NB pin
xwout OUT VSS cparasitic c=8f   ; 80 um from the core's OUT pin to the string and the output pin

.ends resistors
