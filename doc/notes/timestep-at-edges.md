# Time step too small at logic edges

## Symptom

With `method=gear reltol=1e-4`, three of 20 mismatch samples of the power-up at tt stopped with "Timestep too small" about 4 ns after a falling clock edge, while the output bridge was ramping OTA_RST or STROBE through its 2 ns edge. Other seeds and other planted offsets stopped at other edges of the same kind.

## Attempts

On one failing seed, a 5 ns step limit, 5 ns bridge edges, a 10 ns d_cosim delay and `reltol=3e-4` each let the run finish with the same residual offset to 0.1 uV, while `itl4=100`, `gmin=1e-10`, `trtol=15`, `trap` integration and `vntol=1e-5` did not. `reltol=3e-4` alone then failed again on seven of eight planted-offset runs after the STROBE timing changed.

## Fix

The output bridges have 0.5 ns edges, which the kit buffers behind them sharpen anyway, and every bench runs with `method=gear reltol=3e-4 rshunt=1e12`. With both, the planted-offset scan and the mismatch runs finish, and a seed that finished before gives the same residual offset.

## Print step of the whole-circuit benches

The extracted core doubled the power-up's run time, so the print step of `powerup`, `temp_error` and `supply` was raised from 20 ns to 100 ns, which also raises ngspice's step limit. Six of the 63 power-up runs of a whole sign-off run then stopped with "Timestep too small" (tt sample 9 at 0.41 us in the supply ramp, slow samples 1, 10, 13, 16 and 17 near 9 us). All six, re-run from their run folders at 50 ns, finished, and two of them also at 20 ns, with the same residual offset to 0.1 uV at both steps. The three benches now use 50 ns, and `powerup_cases` was moved from 20 ns to 50 ns with them.
