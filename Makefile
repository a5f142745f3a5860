PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/invref.toml
BENCHES := loop step offset itest power psrr startup
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup tables sizing test typical crossings testmode plots results signoff clean

all: setup tables sizing

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

tables: build/gmid/done

build/gmid/done: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid --jobs $(JOBS)
	touch $@

sizing: tables
	$(PYTHON) tools/sizing.py --tables build/gmid | tee build/sizing.txt

test: setup tables
	$(PYTHON) -m pytest -q tests

# whole circuit at the typical corner, one bench after another
typical: setup
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner typical || exit 1; done

# corners the ranges allow besides the signed-off four, outside CI
CROSSINGS := slow_cold_bcs fast_low_hot typical_high_hot slow_high_cold fast_low_cold
crossings:
	@mkdir -p build
	@for corner in $(CROSSINGS); do \
	    for bench in loop step startup itest psrr; do \
	        signoff sim tools/crossings.toml $$bench --corner $$corner || exit 1; \
	    done; \
	done | tee build/crossings.txt

# entry into the vbn readout at the signed-off corners, outside CI
testmode: setup
	@for corner in typical slow_hot slow_cold fast_cold; do \
	    signoff sim tools/crossings.toml testmode --corner $$corner || exit 1; \
	done | tee build/testmode.txt

# datasheet curves from the typical runs of the loop and step benches
plots: setup
	signoff sim $(CONFIG) loop --corner typical
	signoff sim $(CONFIG) step --corner typical
	$(PYTHON) tools/plots.py build/signoff/invref.sim.loop/spec/loop/typical \
	    build/signoff/invref.sim.step/spec/step/typical doc/plots

signoff:
	signoff run $(CONFIG)

# datasheet table from the last signoff run
results: setup
	$(PYTHON) tools/datasheet.py build/signoff/invref/spec/values.csv doc/results.rst \
	    --run "signoff run $(CONFIG)" --config signoff/invref.limits.toml $(CONFIG)

clean:
	rm -rf build
