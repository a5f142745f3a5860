PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/invref.toml
BENCHES := loop step offset itest power psrr startup
export PDK_ROOT ?= /opt/pdk

.PHONY: all tables sizing test typical signoff clean

all: tables sizing

tables: build/gmid/done

build/gmid/done: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid --jobs $(JOBS)
	touch $@

sizing: tables
	$(PYTHON) tools/sizing.py --tables build/gmid | tee build/sizing.txt

test: tables
	$(PYTHON) -m pytest -q tests

# whole circuit at the typical corner, one bench after another
typical:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner typical || exit 1; done

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
