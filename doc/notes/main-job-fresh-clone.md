# Main job on a fresh clone

## Symptom

On a fresh clone with an empty HOME, `make powerup` stopped with 'layout of core: there is no file build/gds/core.gds'. Every bench that holds the core simulates its extraction, so the power-up needs the drawn core, and the target built only the logic model. Building the GDS by hand then failed as well, because gdstk was not installed in the Python that has the klayout module. Only `.ci/run` installed the Python packages, so `make test` alone failed on a fresh machine too.

## Fix

- `make deps` installs pytest, NumPy and gdstk into the system Python and gdstk into `$PYTHON_EXE` with pip, checks that `$PYTHON_EXE` imports klayout and gdstk, and leaves a stamp in `build/` so that later runs do not ask the registry again.
- The core's GDS depends on that stamp, `make powerup` and `make sim` build the GDS before they simulate, and `make test` runs `make deps` first.
- `.ci/run` calls `make deps` in place of its own pip lines, so CI and a new user install the same way.

## Check

On two fresh clones of commit c46f20d, each with HOME set to an empty folder of its own, `make powerup` alone printed the power-up's figures at tt in 65 s, and `make test` alone passed its 88 tests in 26 s. The packages were already on the machine, so pip only confirmed them.
