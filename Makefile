PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/weaktherm.toml
CORNER ?= tt
SIGNOFF_RUN ?= build/signoff/weaktherm

.PHONY: all deps cosim layout rules layout-plot gmid plots powerup sim crossings test signoff pending check clean

all: cosim layout

# PYTHON PACKAGES
# The tests and the model import NumPy and pytest, and the layout script gdstk, which goes into the Python that has
# the klayout module as well. The stamp keeps a second make from asking the registry again.
deps: build/deps.stamp

build/deps.stamp:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy gdstk
	$(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check gdstk
	$(PYTHON_EXE) -c "import klayout.db, gdstk"
	mkdir -p build
	touch $@

# LOGIC FOR D_COSIM
cosim: build/weaktherm_cal_cosim.so

build/weaktherm_cal_cosim.so: rtl/weaktherm_cal.sv rtl/weaktherm_cal_cosim.v
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wall -Wno-DECLFILENAME --top-module weaktherm_cal_cosim \
		../../rtl/weaktherm_cal.sv ../../rtl/weaktherm_cal_cosim.v > vlnggen.log 2>&1 || (tail -20 vlnggen.log; exit 1)
	test -f build/cosim/weaktherm_cal_cosim.so || (tail -20 build/cosim/vlnggen.log; exit 1)
	cp build/cosim/weaktherm_cal_cosim.so $@

# CORE LAYOUT
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py spice/core.spice | build/deps.stamp
	$(PYTHON_EXE) layout/core.py

rules: layout
	$(PYTHON_EXE) layout/rules.py build/gds/core.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

# SIZING TABLES
gmid:
	$(PYTHON) model/gmid.py

# DATASHEET PLOTS
# From the run folders of a whole signoff run; RUN names that run on every plot (for example the CI run of a commit).
plots:
	test -n "$(RUN)" || (echo "name the signoff run: make plots RUN='...'"; exit 1)
	$(PYTHON) model/plots.py --run $(SIGNOFF_RUN) --label "$(RUN)" --out doc

# MAIN JOB AND SINGLE BENCHES
powerup: cosim layout
	signoff sim $(CONFIG) powerup --corner $(CORNER) --samples 0

sim: cosim layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CALIBRATION LOGIC
# The SystemVerilog bench and reset test in Icarus, and the logic through the stock OpenROAD flow on one core.
.PHONY: logic flow

logic:
	tb/logic/run.sh

flow:
	tb/flow/run.sh

# CROSSINGS OF THE RANGES, OUTSIDE CI
# Each block's shortest bench at each crossing of tb/crossings.toml, at that crossing's own temperature. The corners
# run side by side, one core each. Logs are kept in build/crossings, and doc/crossings.md records their results.
CROSS_BENCHES := startup ready pair ota dac latch loop_startup stability powerup comparator
CROSS_POINTS := slow:-20 fast_low:105 slow_hot_high:105 slow_bcs:-20 fast_wcs:105

crossings: cosim layout
	rm -rf build/crossings
	mkdir -p build/crossings
	for point in $(CROSS_POINTS); do \
		corner=$${point%%:*}; temp=$${point##*:}; \
		( for bench in $(CROSS_BENCHES); do \
			signoff sim tb/crossings.toml $$bench --corner $$corner --at temp=$$temp --samples 0 -j 1 \
				--out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1 \
				|| echo "signoff sim exited with status $$?" >> build/crossings/$$bench-$$corner.log; \
		done ) & \
	done; wait
	grep -H -v "^Not a sign-off" build/crossings/*.log

# TESTS AND SIGN-OFF
test: deps cosim layout
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) -m pytest -q tests

signoff: cosim layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# WHOLE CHECK, AS CI RUNS IT
check:
	.ci/run
