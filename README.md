# weaktherm

weaktherm is a DTMOS PTAT temperature sensor for IHP SG13G2, made for the housekeeping ADC of an AI accelerator. It runs from the 1.08 to 1.32 V core rail and gives a ground-referred output of about 0.54 V and 1.8 mV/C at 27 C into a 2 pF sampling capacitor. A loop forces the difference between a unit DTMOS diode and an eight-unit DTMOS diode across an rppd resistor, and a third mirror leg drives the same current into ten such resistors. The OTA's offset is trimmed at every power-up by a 6-bit current DAC, searched by a SystemVerilog state machine that reads a StrongARM latch.

Every block is a hand-written transistor netlist, and the logic is co-simulated through d_cosim and Verilator, so the whole circuit powers up, searches its trim and closes its loop in ngspice. The core (DTMOS units, their reverse-current twins and the cascoded mirror) is drawn, passes DRC and LVS, and every bench simulates its extraction. The other blocks are simulated from their schematics. A Python model carries the errors over 200 mismatch samples, the logic has its own self-checking bench and goes through the stock OpenROAD flow, and the datasheet (`doc/datasheet.md`) gives the firmware's one-point correction and the ADC's track time. Several rows of the specification are still open (see Status).

## Block diagram

```
 VDD ──┬────────────┬──────────────────────────────────────┬─────────────┐
      bias        core: cascoded PMOS mirror, legs A B OUT  divider      ready
  (beta mult.,      │ A: NA        B: NB         OUT (15/16)  (VMID)    (tail and pair
   start-up)        D1 (1 unit)    R ─ N8 ─ D8    10R           │        replica, RDY)
     │  │                                          │           latch ◄── STROBE, latch_coupling ◄── VOTA
     │  └─ VBP ─► handover ─► VG ◄─ ota ◄─ NA, NB  └─► OUT       │
     ├─ IB ─► ota, trim_dac ◄─ D0..D5               (2 pF ADC)   CMP
     └─ IB ─► ready ─► RDY ─► weaktherm_cal (SystemVerilog) ◄────┘
                              └─► CAL, OTA_RST, STROBE, DIV_EN, D0..D5, DONE
```

| Block | File | Function |
|---|---|---|
| bias | `spice/bias.spice` | Beta multiplier on rhigh with its start-up, VBP, VCASP and NMOS bias currents |
| ready | `spice/ready.spice` | Replica of the OTA tail and input device, bias-present detector, RDY with hysteresis |
| core | `spice/core.spice`, `layout/core.py` | Cascoded PMOS mirror, the DTMOS units D1 and D8, and a reverse-current twin beside every unit |
| resistors | `spice/resistors.spice` | Loop resistor, ten output segments and the output capacitor |
| ota | `spice/ota.spice` | Folded two-stage Miller OTA with input select, output reset and DAC injection nodes |
| trim_dac | `spice/trim_dac.spice` | 6-bit binary-weighted current-steering DAC with a half-step cell and a pre-charged reference |
| handover | `spice/handover.spice` | Moves VG from VBP to the OTA output at the end of calibration |
| loop_start | `spice/loop_start.spice` | Kicks NA with 16 nA while the mirror current is below a tenth of its run value, so the loop leaves its zero-current state after the hand-over |
| latch | `spice/latch.spice` | StrongARM latch with SR output stage |
| latch_coupling | `spice/latch_coupling.spice` | Couples the OTA output to the latch through 100 fF and ties the latch input to VMID while OTA_RST is high, so each decision reads the output's movement since the reset |
| divider | `spice/divider.spice` | rppd divider for VMID, off after calibration |
| weaktherm_cal | `rtl/weaktherm_cal.sv` | Reset, wait, six-bit search with the half-step shift, hand-over and DONE |

The top level `spice/weaktherm.spice` holds only instances, the d_cosim logic, its bridges and the kit `sg13g2_buf_1` drivers.

## Layout of the core

`layout/core.py` draws the core from the kit's PCells with gdstk and writes `build/gds/core.gds` (`make layout`). It reads the device sizes from `spice/core.spice`.

| Group | Arrangement |
|---|---|
| DTMOS units | 3 x 3 common centroid, D1 in the centre, a ring of two-finger dummies, one n-well on VSS |
| Twins | second 3 x 3 array of the same order, twin 1 in the centre, each twin and dummy in its own n-well |
| Mirror and cascodes | 3 x 19 grids of single fingers in common centroid (A 16, B 16, OUT 15, OUT in the centre), dummies at the row ends, n-well on VDD with an n-tap ring |
| Guard rings and pins | p-tap rings around each group, every port labelled on Metal3 at the left edge |

The core is about 133 by 157 um. `signoff/core.toml` judges it alone: KLayout DRC, LVS, extraction (capacitance only) and the row `out_leg_ratio`, the output leg's current over leg A's on the extracted core against the drawn 15/16. `layout/rules.py` measures two kit rules on the GDS itself (LU.b, the substrate tie distance of N+ outside a well, and the spacing beside wide lines), and `make layout-plot` renders `doc/layout_core.png`.

![Core layout](doc/layout_core.png)

## Power-up

| Step | Clock cycles (1 MHz) | Action |
|---|---|---|
| Reset | while EN or RDY is low | CAL high, both OTA inputs on NA, VG on VBP, DAC reference pre-charged |
| Synchronise and wait | 2 + 4 | DAC reference settles |
| Search | 2 a bit | Trial code and OTA_RST on a rising edge, which also ties the latch input to VMID, release on the falling edge, STROBE one cycle later, CMP read on the next rising edge |
| Hand-over | 0.5 | CAL falls, VG moves from VBP to the OTA output |
| Settle | 8 | DONE rises |

DONE comes about 29.5 us after the supply and EN are valid at tt (40 us row).

## Error model

`model/bench.py` is the `model` command bench. At each corner it simulates the blocks through the configuration's own header and netlists, with the core extracted, and feeds the results to the model of `model/error_model.py`:

V = G (kT/q [ln 8 + c(T)] + v_dt + v_m + r)

| Term | Block simulation (deck) |
|---|---|
| G, c(T) | closed core loop with a secant search on VG standing for the OTA, -20 to 105 C (`tb/model_core.spice`) |
| v_dt, v_m | thirty mismatch draws of the extracted core, the pair at equal feeds and the three legs at the loop's gate voltage, over temperature |
| r | OTA and DAC at codes 0, 31, 32 and 63 at -20, 27 and 105 C (`tb/model_dac.spice`), thirty mismatch draws of the OTA's offset, and the comparator path's decision threshold at the same three temperatures (`tb/model_comparator.spice`) |
| supply gain | core loop at 1.08 and 1.32 V and the OTA's offset against VDD (`tb/model_ota.spice`) |
| noise | `.noise` of the OTA and of the core loop, printed as an estimate (`tb/model_ota.spice`, `tb/model_core_noise.spice`) |

The model calibrates afresh at 27 C and at each temperature, draws 200 samples with a fixed seed, and prints `mismatch_error_c`. At tt it also runs `tb/temp_error.spice` at -20 and 105 C and prints `agreement_c`, the model's nominal error against the transistors'. It prints, beside the rows, the error with the 27 C code held while the die heats to 105 C. `model/offsets.py` holds the offset extraction, tested in `tests/test_model_offsets.py`, and `model/plots.py` draws the datasheet's plots from a signoff run (`make plots RUN='name of the run'`, which needs matplotlib).

## Calibration logic

`tb/logic/weaktherm_cal_tb.sv` is a self-checking bench of `rtl/weaktherm_cal.sv` around a behavioural OTA and latch. It sweeps 645 input offsets across and beyond the trim range at three step sizes, so that every code from 0 to 63 is reached, restarts the sequence by EN, RDY or both at every clock edge of it, and checks every output cycle by cycle, including DONE on exactly the 26th rising edge after the reset's release. `tb/logic/weaktherm_cal_reset_tb.sv` starts four copies from unknown states in Icarus and counts unknown outputs after reset. `tb/flow/run.sh` takes the logic through the stock OpenROAD-flow-scripts flow on sg13g2_stdcell with both the slow and the fast Liberty, then times the routed design at each corner alone with a 5 % derate. Both run as command benches with no corner (`logic`, `flow`), and `make logic` and `make flow` run them into `build/`.

## Results

The figures below come from `signoff run signoff/weaktherm.toml` as `.ci/run` ran it on a clean clone of commit 3b62f6e with an empty HOME on 2026-12-26 (verdict SIGNOFF OPEN; the whole of CI took 5500 s on 8 cores). Worst means the worst value over the row's corners, temperatures and samples. The last column says whether the core in that bench is the extraction of the drawn core, whether the bench has no core in it and runs its blocks from their schematics, or whether the figure comes from the error model or the logic; every block other than the core is a schematic everywhere. Rows marked own row are the project's rows beside the specification's.

| Row | Limit | Worst | Status | Core |
|---|---|---|---|---|
| Residual offset, 20 samples a corner (`residual_offset`) | ±150 uV | -133.4 uV, fast, sample 16 | met | extracted core |
| Calibration time (`calibration_time`) | ≤ 40 us | 32.51 us, slow | met | extracted core |
| Temperature error, one-point corrected, -20 and 105 C, trim searched at each temperature (`temperature_error`) | ±1.5 C | -0.5539 C, tt 105 C | met | extracted core |
| Temperature error at 85 C, fast, trim searched at each temperature (own row) (`temperature_error_hot_middle`) | ±1.5 C | 0.3263 C, fast 85 C | met | extracted core |
| Supply shift, code of one power-up kept, OUT read at 1.08 and 1.32 V only (`supply_shift`) | ≤ 0.5 C | 0.3025 C, fast | met | extracted core |
| Supply rejection at 1 MHz (`psrr_1mhz`) | ≥ 40 dB | 22.18 dB, slow (tt 27.12 dB, fast 30.33 dB) | missed | extracted core |
| Supply current, typical (`supply_current`) | ≤ 25 uA | 21.22 uA, tt | met | extracted core |
| Output at typical, 27 C (`output_typical`) | 0.51 to 0.57 V | 0.5419 V, tt | met | extracted core |
| Temperature error under mismatch, 200 samples, trim searched at each temperature (`temperature_error_mismatch`) | ±3 C | -2.143 C, tt | met | model |
| Same, stretch (`temperature_error_mismatch_stretch`) | ±1.5 C | -2.143 C, tt | missed (stretch) | model |
| Model against transistors at tt (`model_agreement`) | ≤ 0.3 C | 0.0186 C | met | model and extracted core |
| Logic bench failures (`logic_bench`) | 0 | 0 | met | RTL |
| Unknown outputs after reset (`logic_reset`) | 0 | 0 | met | RTL |
| Flow violations (`flow_violations`) | 0 | 0 | met | routed logic |
| Setup slack, slow and fast, 5 % derate (`flow_setup_slack`) | ≥ 0 ns | 48.38 ns | met | routed logic |
| Hold slack, slow and fast, 5 % derate (`flow_hold_slack`) | ≥ 0 ns | 0.129 ns, fast | met | routed logic |
| Uncorrected reading (`output_ptat`) | ±10 C | 5.787 C, fast | met | extracted core |
| Trim step, smallest (`trim_step_min`) | ≥ 105 uV | 108.3 uV, slow -20 C | met | schematic |
| Trim step, largest (`trim_step_max`) | ≤ 180 uV | 179.3 uV, fast 105 C | met | schematic |
| Trim range (`trim_range`) | ≥ 3.3 mV | 3.323 mV, slow -20 C | met | schematic |
| Trim step 31 to 32, 20 samples at tt and fast (own row) (`trim_carry_step`) | ≥ 0 uV | 92.25 uV, tt, sample 4 | met | schematic |
| Loop phase margin, nine points (`loop_phase_margin`) | ≥ 45° | 80.11°, fast -20 C | met | extracted core |
| Bias start-up (`bias_startup`) | ≤ 10 us | 3.976 us, slow | met | extracted core |
| Loop start-up from VG at VDD (`loop_startup`) | ≤ 20 us | 15.20 us, slow | met | extracted core |
| Loop start-up at -20 and 105 C (own row) (`loop_startup_temperature`) | ≤ 20 us | 15.20 us, slow -20 C | met | extracted core |
| Start-up switch leakage into NA (own row) (`loop_start_leakage`) | ≤ 0.7 nA | 0.1002 nA, fast 105 C | met | extracted core |
| DTMOS pair one-point error, -20 to 105 C (own row) (`pair_one_point`) | ±0.3 C | 0.6542 C, fast 85 C | missed | extracted core |
| DTMOS pair offset sigma, 20 samples (own row) (`core_pair_offset_sigma`) | ≤ 400 uV | 331.6 uV, tt | met | extracted core |
| Mirror offset sigma, 20 samples (own row) (`core_mirror_offset_sigma`) | ≤ 350 uV | 363.6 uV, tt | missed | extracted core |
| Comparator overdrive, -20 and 105 C (own row) (`comparator_overdrive`) | ≤ 50 uV | 10 uV at every corner, -20 and 105 C | met | extracted core |
| OTA input pair VSD (own row) (`ota_pair_headroom`) | ≥ 0.15 V | 0.158 V, fast | met | schematic |
| OTA sink VDS (own row) (`ota_sink_headroom`) | ≥ 4.5 UT | 4.717 UT, slow | met | schematic |
| Span of NB - NA over the power-up's last 5 us, 20 samples a corner (own row) (`residual_settled`) | ≤ 9 uV | 0.832 uV, slow, sample 14 | met | extracted core |
| Residual offset, fast transistors at 1.08 V and 105 C, 20 samples (own row) (`residual_offset_fast_low_supply`) | ±150 uV | -136.6 uV, sample 16 | met | extracted core |
| Highest residual over a planted offset swept across one trim step there, nominal sample (own row) (`residual_window_high`) | ±150 uV | +64.52 uV | met | extracted core |
| Lowest residual over the same sweep (own row) (`residual_window_low`) | ±150 uV | -102.1 uV | met | extracted core |
| OUT settled at DONE after the hand-over (own row) (`handover_settled_at_done`) | ≤ 90 uV | 21.3 uV, slow -20 C | met | extracted core |
| EN tied, 1 us ramp (own row) (`en_tied_fast_ramp_residual`) | ±150 uV | 96.32 uV, slow | met | extracted core |
| EN tied, 100 us ramp (own row) (`en_tied_slow_ramp_residual`) | ±150 uV | -114.5 uV, fast | met | extracted core |
| EN pulse (own row) (`en_pulse_residual`) | ±150 uV | 96.32 uV, slow | met | extracted core |
| Supply dip after DONE (own row) (`supply_dip_residual`) | ±150 uV | 93.42 uV, tt | met | extracted core |
| Supply dip to 0.8 V in the wait (own row) (`wait_dip_residual`) | ±150 uV | -114.5 uV, fast | met | extracted core |
| Supply dip to 0.8 V in the search (own row) (`search_dip_residual`) | ±150 uV | 224.4 uV, tt | missed | extracted core |
| Planted ±2.5 mV offset, 100 us ramp (own row) (`planted_offset_residual`) | ±150 uV | -103.2 uV, fast +2.5 mV planted | met | extracted core |
| Planted +2.5 mV, code shift (own row) (`planted_offset_code_shift_up`) | 13 to 24 codes | 23 codes, slow +2.5 mV planted | met | extracted core |
| Planted -2.5 mV, code shift (own row) (`planted_offset_code_shift_down`) | -24 to -13 codes | -23 codes, slow -2.5 mV planted | met | extracted core |
| Calibration time of the slow mismatch samples, sample 16 among them (own row) (`slow_sample16_calibrates`) | ≤ 40 us | 33.5 us, slow, sample 5 | met | extracted core |
| ADC track time to 90 uV from 0 V or VDD (own row) (`adc_track_time`) | ≤ 10 us | 9.024 us, slow 105 C | met | resistors schematic, output leg as a source |

At every corner the model's sigmas at tt are 286 uV for the DTMOS pair, 328 uV for the mirror and 614 uV for the OTA before trim, over thirty draws each. On the core alone, `signoff run signoff/core.toml` in the same CI run gave SIGNOFF PASS: DRC clean, LVS matching 24 devices and 8 ports, the output leg's current at 0.9375 of leg A's at all three corners (row `out_leg_ratio`, 0.933 to 0.942), and the planted layout fault caught at 0.875. In the whole sensor's run the three planted faults were caught: the start-up switch drawn at minimum length by `loop_start_leakage` (2.01 nA, fast, 105 C), RDY left out of the logic's reset by `logic_bench`, and the mirror drawn at 1.5 um instead of 5 um by `temperature_error_mismatch` at every corner.

## Setting up and running

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Verilator 5, Icarus Verilog 13, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), KLayout's Python module and Magic, Python 3 with NumPy, pytest and gdstk (matplotlib only for the plots), and `signoff`, the project's sign-off command. `$PYTHON_EXE` names the Python that has the klayout module, and gdstk is installed into it as well. Only a run whose last line reads SIGNOFF PASS is signed off.

On a fresh machine, the main job installs the Python packages that the layout imports (`make deps`, with pip), draws the core, builds the logic model for d_cosim and runs the power-up bench once at typical, printing its figures (about a minute of one core with the extracted core):

    make powerup

The tests install pytest and NumPy the same way, build the logic model and the core's GDS, and run the project's own tests of its measurement decks and of `layout/rules.py`:

    make test

CI runs `.ci/run` (also `make check`). It runs `make deps`, `make test` and `make rules`, runs `signoff run signoff/core.toml` and `signoff run signoff/weaktherm.toml` whole, prints the pending list and fails unless both last lines are SIGNOFF PASS or SIGNOFF OPEN.

| Target | What it does |
|---|---|
| `make deps` | the Python packages that the tests and the layout import |
| `make sim BENCH=psrr CORNER=slow` | one bench at one corner |
| `make layout`, `make rules`, `make layout-plot` | the core's GDS, the two rule measurements, the layout plot |
| `make logic`, `make flow` | the logic bench and reset test, the OpenROAD flow (in `build/logic`, `build/flow`) |
| `make plots RUN='...'` | the datasheet's plots from `build/signoff/weaktherm` (or `SIGNOFF_RUN=folder`) |
| `make signoff` | both sign-off runs |
| `make crossings` | the block benches at the crossings of the ranges, outside CI (`doc/crossings.md`) |
| `make clean` | removes `build/` |

## Status

`signoff/pending` lists every row that is not met yet, with its figure and reason, including the misses at the crossings of the ranges as rows of that configuration (`crossings:spec:ROW`). `.ci/run` prints it after the sign-off run. The main open items are:

- Supply rejection at 1 MHz is missed at every corner (`psrr_1mhz`, 22.2 dB at slow, 27.2 dB at tt and 30.4 dB at fast against 40 dB), with ten attempts in the design note on supply rejection. The repairs that the plan names (VCASP bypassed to VDD, OUT shielded in the core, a degenerated mirror) are not built yet.
- The stability and supply rejection benches take the loop's run-state point from a power-up and refuse it unless the loop has settled in regulation (design note on the run-state operating point), so the phase margin is measured at all nine points (80.0 to 89.7 degrees) and the rejection at all three corners.
- The DTMOS pair alone misses its one-point row at the fast corner between 60 and 100 C (+0.65 C at 85 C), while the whole sensor's error at 85 C is within its limit (row `temperature_error_hot_middle`).
- The mirror offset sigma of the extracted core is 364 uV against 350 uV.
- A dip of VDD to 0.8 V during the search ends one code off at tt (`search_dip_residual`, 224.4 uV): the last decision falls on the supply's return ramp, and ready has no supply level detector that would restart the search. The slow-ramp and planted-offset cases, whose searches run at 0.8 to 0.96 V, are met at the three corners and, in a run outside CI recorded in the crossings document, with fast transistors at 1.08 V and 105 C.
- Two rows are missed and the comparator's row is not measured, each at one crossing of the ranges (`doc/crossings.md`); at ss, 1.08 V, -20 C with low-sheet passives the comparator bench finds no operating point. The loop used to oscillate near 3.4 MHz at slow with low-sheet passives (ss, 1.08 V, -20 C, bcs), because the Miller capacitor's PMOS run switch had no overdrive there. The switch's n-well is now tied to its source side, and the loop settles there with 78.1 degrees of margin (design note on the loop oscillating at slow with low-sheet passives).
- The calibration state's decision threshold sits within 10 uV of its DC balance from either side at the five points measured (tt, slow, fast, and ss and ff at 1.08 V and 105 C), since `latch_coupling` refers the OTA output to VMID at each reset (design note on the comparator threshold with fast transistors at 1.08 V and 105 C). What is left is the run state's N1 - ND term: N1 sits 11 to 12 mV above ND at 105 C with fast transistors and 23 to 36 mV below it at tt and slow, which puts the search's window about 20 uV off centre. With fast transistors at 1.08 V and 105 C the window is -102 to +65 uV (rows `residual_window_high` and `residual_window_low`). Because that term changes with temperature, the error model finds the threshold at -20, 27 and 105 C (design note on the trim decision in the error model).
- The `.noise` estimate of the OTA is about 88 uV rms at its input from 10 Hz to 1 MHz against a budget of 20 uV, and white across the band. It is taken in the run state, so comparator decisions near a code boundary are likely to be random in silicon, though the calibration state was not analysed (design note on the noise estimate). No row holds noise, and the noiseless transient benches cannot show it.
- The error model's mismatch error is within its ±3 C row but not within the ±1.5 C stretch row.

## Documents

- Datasheet (`doc/datasheet.md`): pins, power-up, the one-point correction, the ADC's track time and the electrical table.
- Design review (in `doc/`): the reviews of the plan and of the changes made while it was built.
- Design notes (in `doc/notes/`): one note for each design failure met, with its cause and fix.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file, and the top level |
| `rtl/` | The calibration logic and its d_cosim wrapper |
| `tb/` | ngspice benches, the model's decks, the logic bench (`tb/logic/`) and the flow script (`tb/flow/`) |
| `model/` | The error model and its bench, the datasheet plots, and the gm/ID tables with their generator (`model/gmid.py`, output in `model/gmid/`) |
| `signoff/` | Configuration, the copy of the locked limits and the pending list |
| `layout/` | The core's layout script, the rule measurements and the plot |
| `tests/` | Tests of the project's measurement code, decks and layout rules, their cases, and the planted faults |
| `doc/` | Datasheet and its plots, design review, crossings, design notes and the layout plot |
