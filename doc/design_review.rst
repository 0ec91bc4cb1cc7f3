Design review
=============

The plan was reviewed twice before it was built, each time by readers who had only the specification and the plan.
The first review (DR1 to DR8) was done by reading and hand calculation. The second review covered the third revision
of the plan (the ``ready`` headroom replica, the OTA output port and the per-bit search timing) and ran small ngspice
decks of single devices and switches. A further case read from the plan arrived with the first cut and is listed as
R5. The changes made while the first cut was built were reviewed in the same way, by reading and hand calculation
only (F1 to F6 and G1 onwards). The first cut was then run whole and reviewed with its repairs (RV1 to RV7 and
DR9 to DR13), and the repairs as built were reviewed once more (RB1 to RB9). Severity high means a row fails or the
circuit does not work as planned.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run that covers it
   * - DR1
     - high
     - Supply rejection at 1 MHz with the load switch open. An NMOS Miller output stage holds VG to VSS through about
       22 kOhm against the mirror's gate capacitance to VDD, so VG does not follow VDD and the estimate is about 0 dB.
     - PMOS pair folded into NMOS cascodes, and a PMOS common-source second stage with its source on VDD. VCASP is
       referred to VDD.
     - ``psrr`` bench at every corner, switch open and closed, printing epsilon at 1 and 10 MHz.
   * - DR2
     - high
     - Temperature error under mismatch at 105 C. Mirror threshold mismatch in weak inversion acts as a constant
       offset in series with the DTMOS difference, not as a gain, and at 20 um² per device its 3-sigma is 4.2 C.
     - Mirror budgeted as an offset. The mirror device is 200 um² (20/5 um) for the first cut.
     - ``core_mismatch`` rows ``core_pair_offset_sigma`` and ``core_mirror_offset_sigma``, and the ``model`` bench's
       offset spreads from thirty draws of the extracted core (row ``temperature_error_mismatch``).
   * - DR3
     - high
     - Uncorrected output and temperature error at the fast corner, 105 C. At an inversion coefficient of 0.1 the
       DTMOS difference is 4.2% high and drifts, and the drain term adds -0.6 C.
     - DTMOS unit sized from its own pair bench for a low inversion coefficient and enough voltage on NA.
     - ``pair`` bench at every corner and at -20, 27 and 105 C (row ``pair_one_point``).
   * - DR4
     - high
     - EN tied to VDD with a 100 us supply ramp. Nothing detects supply or bias, so the search runs starved.
     - ``ready`` block holds the logic in reset. EN and RDY are synchronised and any fall restarts the sequence.
     - ``powerup_cases`` bench with EN tied at 1 us and 100 us ramps, EN pulsed during the search and a supply dip
       after DONE.
   * - DR5
     - medium
     - Trim steps at the fast corner, -20 C, when the step current and the tail current come from different sources.
     - I_step/I_tail is a plain mirror ratio from ``bias`` in both phases.
     - ``dac`` bench at every corner and at -20, 27 and 105 C.
   * - DR6
     - medium
     - Residual offset at typical and slow. The OTA output needs about 1 us to leave a rail on a 75 uV overdrive.
     - OTA_RST holds the output near VMID while the code changes, and the latch decides 1 us after release.
     - ``comparator`` bench at every corner (row ``comparator_overdrive``), then the residual offset over 20 seeds in
       ``powerup``.
   * - DR7
     - medium
     - Residual offset near the 31 to 32 carry with 1 um² unit cells.
     - Unit cells sized for a sigma of 3.1% or less, repeated as instances.
     - ``dac`` row ``trim_carry_step`` over 20 samples at tt and fast.
   * - DR8
     - low
     - Output settling at the slow corner. The output time constant is about 1 us with the 2 pF sampler.
     - DONE after a fixed settling count. The sampler track time is 10 us in every power-up bench.
     - ``powerup`` at every corner, sampler cleared to 0 V before each track.

Review of the third revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - high
     - The planted offset of ±2.5 mV at the slow corner with a 100 us ramp. The kit's MOS subcircuit fixes delvto at
       zero and silently ignores it as an instance parameter, so both planted runs would be unplanted and pass.
     - The offset is set with ``alter`` on the inner PSP instance before the transient, and the same deck runs the
       unplanted power-up as well and prints the code shift, which must be close to 22 codes in each direction.
     - ``powerup_cases`` rows ``planted_offset_residual``, ``planted_offset_code_shift_up`` and
       ``planted_offset_code_shift_down``.
   * - R2
     - high
     - The search timing as written in the plan raises OTA_RST from a falling-edge register, which either overlaps
       the previous bit's decision or leaves no settling time before STROBE.
     - The logic sets OTA_RST from a rising-edge register and clears it from a falling-edge copy
       (``ota_rst = hold_set & ~hold_clear``), so it is high for exactly the first half cycle. STROBE is a falling-edge
       register 1.5 us after the code. Two cycles a bit are kept.
     - ``powerup`` and ``powerup_cases`` at every corner, and the ``logic`` bench, which checks the edge of every
       OTA_RST and STROBE pulse (row ``logic_bench``).
   * - R3
     - medium
     - The headroom replica trips just below 1.08 V at the slow corner, -20 C, without hysteresis, so a 30 mV dip of
       the rail after DONE would drop RDY and start a new calibration.
     - While RDY is low, 0.5 uA more flows into the replica's common-mode stand-in, which raises its trip point. The
       ``ready`` bench gives a rise at 0.85, 0.91 and 0.72 V and a fall at 0.61, 0.72 and 0.41 V (tt, slow, fast).
     - ``ready`` bench and the ``powerup_cases`` supply dip.
   * - R4
     - low
     - The current budget gives ``ready`` only 0.5 uA, which a full-size replica exceeds.
     - The replica runs at a quarter of the OTA's current at the same current density.
     - ``powerup`` row ``supply_current``.
   * - R5
     - high
     - Slow corner, -20 C, EN tied to VDD and a 100 us ramp. If RDY trips well below 1.08 V, the search runs while
       the tail current is still collapsing, each step is worth more than planned and a 2.5 mV offset ends about
       0.7 mV off. DONE rises and nothing recalibrates.
     - RDY comes from a replica of the OTA's tail and input device at their own densities and from a bias-present
       detector (see R3), so it rises only once the tail has its full current. The logic waits six cycles after RDY.
       Planted offsets of +2.5 mV and -2.5 mV on one input device, with EN tied and a 100 us ramp, run at the slow
       and fast corners.
     - ``powerup_cases`` rows ``planted_offset_residual`` and the two code-shift rows, at slow and fast. At slow,
       -20 C the two planted cases end at -19.0 and +15.0 uV with code shifts of +20 and -19. At fast the -2.5 mV
       case ends at +222.6 uV, from the fast-corner pair headroom, and is listed in ``signoff/pending``.

Review of the changes made in the first cut
-------------------------------------------

The first review of the changes (F1 to F6) covered the NMOS input select switches, the DAC reference pre-charge and
the four-cycle wait, the ``ready`` replica with its hysteresis, and the OTA reset during the hand-over. The second
(G1 onwards) covered the 15:16 output leg and the shorter STROBE.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run that covers it
   * - F1
     - high
     - Slow corner, -20 C, 1.08 V, with the input common mode at 0.55 V: the NMOS select switch would have only 0.53 V
       of gate drive and a body effect, so it could be megohms and add a right-half-plane zero to the loop.
     - No change. The simulated common mode at slow, -20 C is 0.318 V, so the switch has 0.76 V of gate drive. The
       plan's 0.55 V figure is not reached by the first-cut core.
     - ``stability`` at slow, -20 to 105 C (49 to 53 degrees), and ``powerup`` at slow.
   * - F2
     - medium
     - Hand-over at slow, -20 C. OTA_RST pulls the OTA output, now tied to VG, toward mid-rail instead of VBP, so the
       mirror current jumps and OUT may still be settling when DONE rises.
     - Open. The time from DONE to a settled OUT is not measured yet.
     - Listed in ``signoff/pending`` under ``handover_settling``.
   * - F3
     - medium
     - A supply dip during the wait or the search that stays above the RDY fall point (0.72, 0.61 and 0.41 V) but
       starves the OTA, so the search decides on a bad code and DONE rises.
     - Open. Dips during the search are not simulated yet.
     - Listed in ``signoff/pending`` under ``search_dips``.
   * - F4
     - medium
     - 100 us ramp at the fast corner. RDY rises at 0.72 V and the search runs between about 0.8 and 0.95 V, well
       below the final supply.
     - The planted-offset cases with a 100 us ramp now run at the fast corner as well as at slow.
     - ``powerup_cases`` row ``planted_offset_residual`` at fast.
   * - F5
     - medium
     - DAC range at -20 C. The calibration-state transfer covers -32 to +31 steps, so the positive side has only about
       2% of margin over 3.3 mV if the step falls to its low limit.
     - No change. The ``dac`` bench measures the range on both sides at every corner and temperature, and it is met.
     - ``dac`` row ``trim_range``.
   * - F6
     - medium
     - 1 us ramp with a slow reference start. A pure ratio comparator passes at any bias level, so the search could
       start while the DAC reference is still low.
     - Already handled. ``ready`` also holds RDY low until a copy of the beta multiplier's equilibrium passes at half
       its final current.
     - ``ready`` bench and ``powerup`` at every corner.
   * - G1
     - high
     - Temperature error after one-point correction at the fast corner, 105 C. The pair's gain error falls from
       +6.3% at 27 C to +3.8% at 105 C, mostly through the drain term at V1 = 0.165 V, which leaves about -8.9 C
       against the 1.5 C row.
     - Open. The first cut keeps IC near 0.12 because a lower IC lowers V1 further (see the core sizing note). A unit
       with a higher threshold or a bias current that rises faster than PTAT is needed, shown first in the ``pair``
       bench at fast and 105 C.
     - ``pair`` row ``pair_one_point`` and ``temp_error`` row ``temperature_error``, both listed in
       ``signoff/pending``.
   * - G2
     - high
     - Uncorrected reading at the fast corner, 105 C. With the gain error falling to 3.8% there, the 15:16 leg ratio
       would read -10.2 C against the ±10 C row.
     - No change for now. The ``powerup`` bench reads -6.6 C at fast, 105 C without mismatch, inside the row. The
       ratio will be revisited once G1 is fixed.
     - ``powerup`` row ``output_ptat`` at every corner.
   * - G3
     - low
     - With the pair difference 6% high and R unchanged, the core current is about 2.12 uA rather than 2.0 uA, so the
       stated inversion coefficient and current do not quite agree.
     - No change. The inversion coefficient in the core sizing note is measured at the simulated current, and the
       supply current row has ample margin (13.6 uA against 25 uA).
     - ``powerup`` row ``supply_current``.


Review of the first cut and its repairs
---------------------------------------

The first cut was run whole at every corner and read as a design review. Seven repairs (RV1 to RV7) went into the
plan, and a second reader checked them against the specification and the first-cut netlists and found five more
faults (DR9 to DR13). The last column names the bench and the figure that now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run that covers it
   * - RV1
     - high
     - Pair one-point error at the fast corner, 105 C. NA sits at 0.16 V, so the D8 units work at about 3 UT and
       their reverse channel current makes the pair difference 2% low, -8.8 C after correction.
     - A reverse-current twin beside every unit (one on NA, eight on N8), each in an n-well of its own. The unit is
       65/1 um and the twin 8.36/0.13 um, sized together in the ``pair`` bench (core sizing note).
     - ``pair`` row ``pair_one_point`` at every corner and at -20, 27, 60, 85 and 105 C, and ``temp_error`` row
       ``temperature_error`` on the extracted core.
   * - RV2
     - high
     - Residual offset at the fast corner, 105 C, down to -3.2 mV, because the OTA pair had 36 mV of VSD. The
       comparator at fast failed at 150 uV because the reset left the output stage 2 uA out of balance.
     - Fold level at about 5 UT from a PTAT current through rhigh, 8/16 um sinks, a tail cascode, and an output
       stage split in CAL with an auto-zeroed comparator sink. A level tied to the tail was not used, because it
       leaves no room for the cascodes at slow and -20 C (note on OTA pair headroom).
     - ``ota`` rows ``ota_pair_headroom`` and ``ota_sink_headroom``, ``comparator`` row ``comparator_overdrive`` at
       every corner and at -20 and 105 C, and ``powerup`` row ``residual_offset`` over 20 samples a corner.
   * - RV3
     - high
     - Loop start-up from its zero-current state at tt and slow, and the AC benches' operating points, which fell
       into that state.
     - ``loop_start``: a 0.5/5 um sense device on VG against a 4 nA reference, and a 16 nA kick into NA while
       the loop current is low. A pull-down on VG does nothing, because the Miller stage cancels it (loop start-up
       note).
     - ``loop_startup`` rows ``loop_startup``, ``loop_startup_temperature`` and ``loop_start_leakage``, and the
       planted fault of the start-up switch. ``stability`` and ``psrr`` break the loop at DC only and stop where
       gmin stepping finds no operating point, which leaves four points unmeasured (note on the run-state
       operating point).
   * - RV4
     - high
     - Supply rejection at 1 MHz, 22.9 dB at tt, with 1.8% of the ripple left on VG.
     - The sources of ripple current into VOTA and N1 were found from the AC solution. Latch input capacitors
       to VDD, an 8 uA output stage with a filtered cascoded sink, a tail cascode, a larger Miller capacitor, no
       capacitance on VG (note on supply rejection).
     - ``psrr`` rows ``psrr_1mhz`` and ``psrr_10mhz``. Still missed, about 30 dB (``signoff/pending``).
   * - RV5
     - high
     - Slow mismatch sample 16: RDY fell during the search at a steady 1.08 V and DONE never rose.
     - The bias-present comparator was balanced within 4% at slow and -20 C. Its source was doubled, so it trips
       near half the final bias current (note on the slow sample). OTA_RST did not stay high in the present
       circuit.
     - ``powerup`` row ``slow_sample16_calibrates`` over samples 1 to 16 at slow.
   * - RV6
     - medium
     - Trim step span 109.3 to 184.5 uV over corners and temperatures, 1.69 against the 1.71 that the two rows
       allow, with the largest step over its limit at slow and 105 C.
     - The NMOS 1:2 mirror of the DAC reference had unequal finger widths, which spread the step by up to 21%
       over corners. Equal fingers and a new unit count centre the step between the largest step and the range.
       The span stays at 1.66, because the pair's gm/ID falls faster than 1/T (note on the trim step span).
     - ``dac`` rows ``trim_step_min``, ``trim_step_max`` and ``trim_range`` at nine points, and
       ``trim_carry_step`` over 20 samples at tt and fast.
   * - RV7
     - medium
     - The trim found at a cool power-up and kept while the die heats to 105 C reads -1.03 to +2.08 C away from a
       fresh power-up on eight typical seeds, because the step follows kT/q and the pair's mismatch does not.
     - Beyond the rows. The error model prints this error over its 200 samples, and the datasheet states it.
     - ``model`` bench, figures ``held_trim_error_c`` and ``held_trim_shift_c`` (gate nothing).
   * - DR9
     - high
     - 1 pF from VG to VDD cut the phase margin at fast, 27 C from 46 to 41 degrees and made the rejection worse,
       and a full mirror leg as a start-up sense cost 4.5 degrees.
     - No capacitance on VG. The start-up sense is 1/40 of a leg.
     - ``stability`` at fast, 27 C after each OTA change.
   * - DR10
     - high
     - The fold sinks at fast, 105 C need about 0.18 V while the pair needs the fold at or below 0.20 V.
     - Sinks four times wider at 0.125 uA each, fold level at about 5 UT.
     - ``ota`` rows for the pair's VSD and the sinks' VDS at every corner.
   * - DR11
     - high
     - Slow sample 16 pointed to the bias collapsing rather than to the headroom replica.
     - Confirmed by probing: Z fell first, with the bias steady (see RV5).
     - ``slow_sample16_calibrates``.
   * - DR12
     - medium
     - The OUT capacitor cannot buy rejection within the settling before DONE (about 4 dB for 1 pF).
     - C_OUT stays at 1 pF and is budgeted for settling. Rejection is taken in the OTA.
     - ``powerup_cases`` row ``handover_settled_at_done``, after the output sink's filter is bypassed during
       CAL and the run device is parked on its own drain (note on power-up settling and dips).
   * - DR13
     - medium
     - The trim step span leaves 0.77% of margin a side at best.
     - Centred between the largest step and the range, which binds before the smallest step does. The margin
       left is 0.4% on the largest step at fast and 105 C and 0.7% on the range at slow and -20 C.
     - ``dac`` at nine points (see RV6).

Review of the repairs as built
------------------------------

The repairs departed from the plan in a few places: the twins are minimum-length devices of about an eighth of the
unit's area, the OTA fold level is set by a PTAT current through rhigh rather than from the tail, the OTA output
stage is split during CAL, the loop start-up kicks NA, the bias-present source in ``ready`` is doubled, and the core
is drawn and extracted. A reader who had no part in them got the specification, the plan and a list of these
changes, ran small decks of single devices and small cells, and reported the faults below (RB1 to RB9).

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run that covers it
   * - RB1
     - high
     - Pair one-point error at the fast corner between the judged temperatures: +0.68 C near 85 C against 0.3 C,
       because the minimum-length twin balances the drain term at 105 C only. With the trim quantisation this
       could reach about 1.7 C.
     - Not fixed after three recorded attempts (twin width, length and fingers, and a two-part twin). The pair
       row now includes 60 and 85 C, and a whole-circuit row runs the temperature error at 85 C at fast (note on
       the pair between 60 and 105 C).
     - ``pair`` row ``pair_one_point`` at 60 and 85 C, and ``temp_error`` row ``temperature_error_hot_middle``.
   * - RB2
     - medium
     - Mismatch of the small twins makes a temperature-dependent error that one-point correction does not remove,
       about 0.23 C of sigma at fast and 105 C.
     - The core mismatch run reads the pair's error at 105 C with the twins in place, so the pair offset spread
       includes them at typical. The error model is to take the twin term from that run.
     - ``core_mismatch`` row ``core_pair_offset_sigma``, and the ``model`` bench, whose pair offsets come from
       draws of the extracted core with its twins.
   * - RB3
     - medium
     - The model's equation holds only the unit's drain term, so it cannot agree with the transistors once the
       twins are in (1.65 C apart at tt and 105 C).
     - The model takes its curvature from the closed core loop with the twins in place at each corner, rather than
       from the unit's equation.
     - ``model`` row ``model_agreement`` at tt.
   * - RB4
     - medium
     - With the sampler idle until DONE, OUT is pulled by the sampler's charge when it first tracks, and takes
       about 7 to 8 us to return within 90 uV.
     - No change. DONE marks the end of calibration, and the sampler's track time from any held voltage is the
       ADC's, stated with the output settling budget. The power-up benches start the sampler from 0 V after DONE and
       read OUT after its track time.
     - ``powerup`` rows ``calibration_time`` and ``residual_offset``. ``powerup_cases`` row
       ``handover_settled_at_done`` reads OUT at DONE before the first track.
   * - RB5
     - medium
     - Dropping the core's wire loads left the wires between the drawn core and the undrawn blocks without any
       load, against the specification's estimated wire loads on schematics.
     - Estimates at the far ends of those wires: 6 fF on VG in ``handover``, 6 fF on NA in ``ota``, 5 fF on NB
       and 8 fF on OUT in ``resistors``.
     - ``psrr`` and ``stability`` at every corner.
   * - RB6
     - medium
     - The 8 uA output stage takes the OTA and DAC well past their 5.5 uA line of the current budget.
     - No change. The supply current row is met with margin, and more output-stage current for rejection has
       little room left.
     - ``powerup`` row ``supply_current``.
   * - RB7
     - low
     - The comparator output starts at the VGS of its sink, 0.52 to 0.69 V over corners, not 0.50 to 0.55 V.
     - The note on OTA headroom is corrected. The first stage moves N1 by a few mV to absorb it, a few uV at the
       input.
     - ``comparator`` row ``comparator_overdrive`` at every corner and at -20 and 105 C.
   * - RB8
     - low
     - The plan's input common mode of 0.25 to 0.55 V is stale. With the present unit V(NA) is 0.165 V at fast
       and 105 C and about 0.33 V at slow and -20 C.
     - The ``ota`` and ``dac`` benches make NA with the core's unit and twin at the PTAT current, so they run at
       the present common mode at each corner.
     - ``ota`` and ``dac`` at every corner.
   * - RB9
     - low
     - The 8/16 um sinks are limited by DIBL, with gds/ID of 0.6 to 0.8 /V at the fold level.
     - No change. The open-loop gain stays above the 80 dB target.
     - ``ota`` bench gain at every corner (88 to 97 dB).

Review of the built sensor
--------------------------

With every part of the specification built, the sign-off run of commit d26eedf was read as a design review, with
small trials of the closed loop on copies. Six repairs (RV8 to RV13) went into the plan. One reader who had no part in
them then read them against the specification, the plan and the netlists, without simulating, and reported five
faults (DR14 to DR18), all taken in. Rows marked not built yet are open, and their figures stand in
``signoff/pending``. RV14 came later, from fast transistors at the low supply, and was reviewed the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run that covers it
   * - RV8
     - high
     - ``stability`` and ``psrr`` at tt and slow below 105 C. Newton, gmin and source stepping find no run-state
       point, because the loop, the beta multiplier and ``ready`` each have a zero-current or latched state, so two
       binding figures were never measured.
     - Built. The gate search and the DC break are gone. The loop is closed and its point is taken from a 60 us
       power-up by ``optran`` (``tb/run_state.spice``), checked as in DR17. All nine margins (80.2 to 109.8 degrees)
       and the rejection at three corners are measured.
     - ``stability`` at nine points and ``psrr`` at three corners. ``tests/test_loop_gain.py`` and
       ``tests/test_psrr.py`` spoil each check on a known loop.
   * - RV9
     - high
     - ``psrr_1mhz`` at 27.2, 25.0 and 30.4 dB at tt, slow and fast on the extracted core. VCASP follows VDD only to
       about 21 %, the drawn core puts 21.7 fF between OUT and VDD and 79 fF between VDD and the OUT leg's source
       node, and the mirror's gm turns VG's error into output current.
     - Not built yet. VCASP bypassed to VDD, OUT shielded in the core, the mirror degenerated with rppd, C_OUT at the
       track-time limit.
     - ``psrr`` at three corners, with the row in ``signoff/pending``.
   * - RV10
     - high
     - ``loop_startup`` at ss, 1.08 V, -20 C with bcs passives: OUT swings 0.29 to 0.46 V near 3.4 MHz, and the
       whole power-up there oscillates after the hand-over (OUT 0.15 to 0.41 V, residual 2.2 mV). The Miller
       capacitor's run switch xsm, a PMOS whose source sits one VSG below VDD, has no overdrive there (344 kOhm), so
       the Miller branch opens. The main loop at its equilibrium has -51 degrees of margin at 5.9 MHz.
     - Built. xsm's n-well is tied to NZ instead of VDD, which removes the body effect. The margin at that point is
       78.1 degrees and the loop settles in 4.73 us. A 24 um PMOS also cured it but cost 3 dB of rejection and put
       the comparator on its limit. An NMOS beside xsm cured it too, but whole-circuit runs then stopped on a time
       step too small in CI. Neither was kept.
     - ``loop_startup``, ``stability`` and ``powerup`` at all five crossings (``make crossings``, recorded in the
       crossings document), and the power-up row ``residual_settled`` at every corner and sample.
   * - RV11
     - medium
     - ``en_tied_slow_ramp_residual``, ``planted_offset_residual`` and ``search_dip_residual`` at fast: 244 to 412 uV,
       because the search runs while VDD is 0.8 to 0.96 V.
     - Not built yet. The failing supply is to be measured first, then either a reset path that works to about
       0.85 V or a temperature-compensated supply condition in ``ready`` (DR16). Since RV14 the first two rows
       are met, also at fast_low outside CI, and ``search_dip_residual`` misses at tt only (224 uV).
     - The three ``powerup_cases`` rows, in ``signoff/pending``.
   * - RV12
     - high
     - ``residual_offset`` on silicon. About 87 nV/√Hz of OTA input noise against a 131 uV LSB makes the last
       decisions of the search random, and one wrong last decision leaves up to one LSB (169 to 185 uV at 105 C).
       No noiseless transient shows it.
     - Not built yet. The calibration state's noise from a servoed bench over the decision window, the largest
       sources cut to about 40 uV rms, and a seeded noise case (DR18).
     - None yet. The noise estimate stays in the design note on the noise estimate.
   * - RV13
     - medium
     - Output noise at OUT, tt: 666 uV rms from 10 Hz to 100 MHz (0.37 C), flicker below about 10 kHz. The datasheet
       states only the model's input-referred estimate.
     - Not built yet. The datasheet is to state the noise at OUT from ``.noise`` at the run-state point.
     - None yet.
   * - DR14
     - high
     - ``powerup`` at slow with a degenerated mirror. The bias block's VBP replica keeps its sources on VDD, so in
       calibration each leg runs at about 1.2 uA, the hand-over step grows to 0.2 to 0.3 V and OUT is 1 to 3 mV off
       at DONE.
     - Not built yet. Matched rppd in every replica of the mirror (the VBP replicas and the VCASP branch).
     - To be covered by ``powerup``, ``powerup_cases`` (``handover_settled_at_done``) and ``calibration_time``.
   * - DR15
     - high
     - ``psrr`` at fast with C_OUT raised. The 10 us track-time row allows only about 1.3 pF, and the OUT cascode's
       drain junction to the VDD well is about 2.8 fF of the 3 fF that a shield may leave.
     - Not built yet. C_OUT set from the ``track`` bench, the margin taken upstream, the OUT cascode in a well of its
       own or on shared drains.
     - To be covered by ``track`` and ``psrr`` at fast.
   * - DR16
     - high
     - ``powerup`` at slow with a supply condition in ``ready``. A replica of the reset path or a VSG moves 0.25 to
       0.4 V over temperature, so a rise point low enough for ss at -20 C lets ff at 105 C search below 0.9 V.
     - Not built yet. The failing supply measured at both ends first, then a reset path that works to about 0.85 V or
       a compensated level, with more than 20 mV of hysteresis.
     - To be covered by ``ready`` at the crossings and over mismatch, and the slow ``powerup`` rows.
   * - DR17
     - high
     - ``psrr`` and ``stability`` with the point from a transient. signoff notes every such point as the transient
       fallback's, and a check at one instant passes a loop that oscillates between 0.29 and 0.46 V.
     - Built. An ordinary transient of a power-up runs first, and the point is refused unless its last 10 us hold
       OUT within 0.1 mV peak to peak and NB - NA within ±0.2 mV, the kick is off and RDY high, and the ``op``
       agrees with its end within 0.2 mV on OUT, NA and NB. ``loop_startup`` stays the settling gate at every
       crossing.
     - The checks in ``tb/run_state.spice``, and their refusal cases in ``tests/test_loop_gain.py`` and
       ``tests/test_psrr.py``. ``loop_startup`` at the crossings.
   * - DR18
     - medium
     - A noise case at tt or at slow, -20 C cannot fail, ``.noise`` at the run-state point does not give the
       comparator's noise, a source left on after the hand-over moves the settled residual, and 40 more power-ups
       cost over an hour of one core.
     - Not built yet. The noise is to be taken from a servoed calibration-state bench, the source ended at the
       hand-over, and the cases run at fast and at slow, 105 C, with their cost stated.
     - None yet.
   * - RV14
     - medium
     - Window -16 to +151 uV at ff, 1.08 V, 105 C; comparator output reset 0.3 V from VMID.
     - Built: ``latch_coupling`` refers the output to VMID at reset; xn2s 1/8 um; reviewed, switch made a
       transmission gate.
     - ``residual_window_high``, ``residual_window_low``, ``residual_offset_fast_low_supply``.
