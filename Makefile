# BILHARM build, tests and demo
PYTHON ?= python3
PYTHON_PACKAGES := numpy scipy pytest matplotlib
SIGNOFF ?= signoff
CONFIG := signoff/bilharm.toml
# the drawn cells' own configurations first, so that the front end's verdict is the last line
CONFIGS := signoff/bridge.toml signoff/mixer.toml signoff/trim_bank.toml signoff/crossed.toml $(CONFIG)

RTL := rtl/balance_search.sv rtl/balance_search_cosim.sv
LAYOUT_CELLS := bridge trim_bank mixer
KLAYOUT ?= klayout

JOBS ?= $(shell nproc)
CROSSED := sf_cold fs_cold ff_hot_low ss_cold_high ss_bcs ff_wcs

.PHONY: all rtl layout lumped layout-png python-packages test pytest signoff demo crossed search-mismatch datasheet clean

all: rtl

rtl: build/rtl/balance_search.vvp

build/rtl/balance_search.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $< -rd output=$@

layout-png: $(LAYOUT_CELLS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/plot.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/plot.py -rd input=$< -rd output=$@

# the trim bank with its identical units merged by m, for the front end's benches
lumped: build/lumped/trim_bank.sp

build/lumped/trim_bank.sp: ip/trim_bank.sp bilharm/lump.py
	$(PYTHON) -m bilharm.lump ip/trim_bank.sp trim_unit $@

python-packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)

pytest: rtl python-packages
	$(PYTHON) -m pytest -q tests

signoff: rtl layout lumped
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test: pytest signoff

# range 0 at tt: the sensor step at 1 GHz and the conversion at 0.1 and 2 GHz, side by side
# sim's status is left aside because it also counts rows that the demo's points
# do not reach (lo_running_stability at 2 GHz); the plot fails if a run left no waveform
demo: rtl layout lumped python-packages
	-$(SIGNOFF) sim $(CONFIG) step conv --corner tt --at range=0
	$(PYTHON) -m bilharm.demo build/demo/demo.png

# each block's shortest bench at the crossed corners, a record outside CI
crossed: rtl lumped
	mkdir -p build/records
	for corner in $(CROSSED); do \
	  $(SIGNOFF) sim records/crossed_corners.toml coverage --corner $$corner --at range=0,1; \
	  $(SIGNOFF) sim records/crossed_corners.toml ifamp_stab --corner $$corner; \
	  $(SIGNOFF) sim records/crossed_corners.toml startup --corner $$corner; \
	  $(SIGNOFF) sim records/crossed_corners.toml offset --corner $$corner --at range=0,1; \
	  $(SIGNOFF) sim records/crossed_corners.toml noise --corner $$corner --at range=0,1; \
	  $(SIGNOFF) sim records/crossed_corners.toml step --corner $$corner --at range=0; \
	  $(SIGNOFF) sim records/crossed_corners.toml conv --corner $$corner --at fdrive=2e9 --at range=0; \
	done 2>&1 | tee build/records/crossed.log

# the whole search on 10 mismatch samples a range at ss_cold, a record outside CI
search-mismatch: rtl lumped python-packages
	mkdir -p build/records
	$(SIGNOFF) sim records/search_mismatch.toml search --corner ss_cold --at range=0,1 --samples 10 -j $(JOBS) \
	  2>&1 | tee build/records/search_mismatch.log
	$(PYTHON) -m bilharm.record build/signoff/search_mismatch.sim.search/spec/search | tee build/records/search_mismatch.rst

# datasheet tables and plots from a whole run, with a schematic run (signoff sim
# --schematic) beside it when SCHEMATIC names its folder. A run outside its own
# commit's checkout needs that commit named, as does every schematic run.
RUN ?= build/signoff
SCHEMATIC ?=
RUN_COMMIT ?=
SCHEMATIC_COMMIT ?=

datasheet: python-packages
	$(PYTHON) -m bilharm.datasheet $(RUN) $(SCHEMATIC) --out doc \
	  $(if $(RUN_COMMIT),--commit $(RUN_COMMIT)) $(if $(SCHEMATIC_COMMIT),--schematic-commit $(SCHEMATIC_COMMIT))

clean:
	rm -rf build
