# ----------------------------------------------------------------------------
# Makefile  sizing, benches, tests and sign-off of the upconverter
# ----------------------------------------------------------------------------

PYTHON    ?= python3
SIGNOFF   ?= signoff
CONFIGS   := $(wildcard signoff/*.toml)
LIMITS    := $(wildcard signoff/*.limits.toml)
CORNERS   := tt,ss_m40C_1v08,sf_85C_1v08,ff_85C_1v32,ff_m40C_1v32
CROSSINGS := fs_m40C_1v08,fs_85C_1v08,ff_85C_1v08,ss_m40C_1v08_bcs,ff_85C_1v32_wcs

.PHONY: deps sizes tone imbalance startup lo core driver tone-reference crossings duty50 startup-top wiring core-rc lo3-split datasheet gds extracted test signoff check clean

# Python packages that the product code and its tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# sizing tables and derived sizes
sizes: deps
	$(PYTHON) -m upmixer.sizing_core
	$(PYTHON) -m upmixer.sizing_lo
	$(PYTHON) -m upmixer.sizing_bias
	$(PYTHON) -m upmixer.sizing_driver
	$(PYTHON) -m upmixer.pad_capacitance

# drawn and merged core, built once for the benches
# gds and extracted rebuild every time, as a fault's build needs; the benches
# only need the merged netlist to exist and to follow the layout's sources.
CORE_MERGED  := build/extracted/mixer_core_merged.spice
CORE_SOURCES := layout/mixer_core.py layout/pcell.py layout/merge_fingers.py \
                circuits/mixer_core.sp circuits/gm.sp circuits/quad.sp

$(CORE_MERGED): $(CORE_SOURCES)
	$(MAKE) extracted

# one bench at the typical corner
tone imbalance startup lo driver: deps $(CORE_MERGED)
	$(SIGNOFF) sim signoff/upconverter.toml $@ --corner tt

core: deps $(CORE_MERGED)
	$(SIGNOFF) sim signoff/mixer_core.toml core --corner tt

# tone bench at tt with reltol 1e-4 and a 2 ps step, against CI's settings
tone-reference: deps $(CORE_MERGED)
	$(SIGNOFF) sim signoff/upconverter.toml tone --corner tt --at reference=1 --out build/tone_reference

# block benches at the crossings of the specification's ranges, outside CI
crossings: deps $(CORE_MERGED)
	$(SIGNOFF) sim benches/crossings.toml lo core driver startup --corner $(CROSSINGS) --out build/crossings

# 33 % against 50 % LO on the extracted core, outside CI
duty50: deps $(CORE_MERGED)
	$(SIGNOFF) sim benches/duty50.toml duty50 --corner tt,ff_m40C_1v32 --at duty=33,50 -j 2 --out build/duty50
	$(PYTHON) -m upmixer.duty50_post --summary build/duty50 tt,ff_m40C_1v32 build/duty50/summary.md

# bias start-up in the whole upconverter at every corner, outside CI
startup-top: deps $(CORE_MERGED)
	$(SIGNOFF) sim benches/startup_top.toml startup_top --corner $(CORNERS) --at ramp=10n,3u,10u,30u,100u,0 -j 2 --out build/startup_top

# wiring bench at tt on the core extracted with resistance
wiring: gds
	$(SIGNOFF) sim signoff/mixer_core_rc.toml wiring --corner tt --out build/wiring

# core bench on the core extracted with resistance, finger by finger, outside CI
core-rc: deps gds
	$(SIGNOFF) sim benches/core_rc.toml core --corner tt,ff_85C_1v32 -j 2 --out build/core_rc

# 3fLO - fBB of the LO generator against bench lines on the extracted core, outside CI
lo3-split: deps $(CORE_MERGED)
	$(SIGNOFF) sim benches/lo3_split.toml lo3_split --corner $(CORNERS) --at generator=1,0 -j 2 --out build/lo3_split
	$(PYTHON) -m upmixer.split_post --summary build/lo3_split $(CORNERS) build/lo3_split/summary.md

# datasheet plots from the last sign-off run of the upconverter, and the core layout
datasheet: deps gds
	$(PYTHON) -m upmixer.datasheet_plots build/signoff/upconverter doc/plots
	klayout -zz -r layout/render.py -rd gds=build/gds/mixer_core.gds -rd png=doc/plots/core_layout.png

# drawn mixer core, never committed
# The kit's PCell code writes and deletes fixed names under the temporary
# folder, so each build keeps its own to avoid two builds racing.
gds: deps
	@mkdir -p build/gds/tmp
	TMPDIR=build/gds/tmp $(PYTHON) layout/mixer_core.py build/gds/mixer_core.gds

# Magic's extraction with each device's fingers merged, for the benches
extracted: gds
	$(SIGNOFF) extract -D merged= signoff/mixer_core.toml mixer_core
	$(PYTHON) layout/merge_fingers.py build/extracted/mixer_core.spice circuits/mixer_core.sp \
	    build/extracted/mixer_core_merged.spice

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    echo "== $$config"; $(SIGNOFF) run $$config | tee build/signoff.$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

check: test extracted
	$(MAKE) signoff

clean:
	rm -rf build
