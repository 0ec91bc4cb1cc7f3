# Latch: kick-back, offset and testbench faults

## Design

The latch is a StrongARM stage with an NMOS input pair, a clocked NMOS tail, and precharge on both the latch nodes and the side nodes. Two inverters buffer the latch nodes into a NOR set-reset stage, and two more inverters drive Q. While STROBE is low both latch nodes sit high, both buffers sit low, and the set-reset stage holds the last decision. The latch draws no static current.

Each input carries 100 fF of cap_cmim inside the latch. The input pair is 2/0.5 um, so its gate capacitance is small next to that 100 fF. The capacitors return to VDD. INP stays on the OTA output after calibration, and 100 fF to VSS there drew 649 nA/V of supply ripple current at 1 MHz out of the mirror gates, the second largest term in the supply rejection of the first cut.

## What failed

- **Kick-back offset.** The first cut used an 8/1 um input pair and no input capacitors. When the tail turns on, the pair's gate-source capacitance pulled both inputs down by about 150 mV. INP (the OTA output, 1 MOhm and about 50 fF in the testbench) and INN (the divider, 150 kOhm Thevenin and about 20 fF) took different kicks. The trip point moved to about −93 mV, and decisions were not monotonic in the input. The smaller pair and the equal input capacitors fixed it.
- **State-dependent load.** The NAND set-reset stage first sat directly on the latch nodes. Its input capacitance depends on the stored state, so inverters were put between them. This change had no measurable effect on hysteresis at 39 uV resolution, but it keeps the latch nodes symmetric.
- **Time step.** With no limit on the time step, the regeneration sometimes settled on the wrong side. The testbench now limits the step to 0.1 ns and uses gear integration.
- **Control loops.** In an ngspice control block, `let x = a > b` redirects output to a file named `b` instead of comparing. The testbench uses `gt` and `lt`. Every `tran` opens a new plot, so loop state is kept in shell variables.
- **First strobe.** The first strobe after the operating point trips about 0.1 mV away from later strobes, so the trip point is taken at the second strobe.

## Input capacitor trade-off

With 200 fF per input, the systematic offset at tt and 27 C was −1.3 mV. However, INP then settles with a time constant of about 260 ns through 1 MOhm, and the smallest overdrive decided after a 5 mV far-side decision was 100 uV. With 100 fF the offset is −2 to −6 mV and 50 uV passes. The OTA's gain of more than 80 dB divides the offset, so 100 fF was kept.
