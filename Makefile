# ----------------------------------------------------------------------------
# Makefile  sizing, benches, tests and sign-off of the upconverter
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)

.PHONY: sizes tone imbalance startup lo test signoff check clean

# sizing tables and derived sizes
sizes:
	$(PYTHON) -m upmixer.sizing_core
	$(PYTHON) -m upmixer.sizing_lo
	$(PYTHON) -m upmixer.sizing_bias
	$(PYTHON) -m upmixer.sizing_driver

# one bench at the typical corner
tone imbalance startup lo:
	$(SIGNOFF) sim signoff/upconverter.toml $@ --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    echo "== $$config"; $(SIGNOFF) run $$config | tee build/signoff.$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

check: test
	@mkdir -p build
	$(MAKE) signoff

clean:
	rm -rf build
