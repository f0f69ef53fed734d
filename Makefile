# BILHARM build, tests and demo
PYTHON ?= python3
PYTHON_PACKAGES := numpy scipy pytest matplotlib
SIGNOFF ?= signoff
CONFIG := signoff/bilharm.toml

RTL := rtl/balance_search.sv rtl/balance_search_cosim.sv
LAYOUT_CELLS := bridge trim_bank mixer
KLAYOUT ?= klayout

CROSSED := sf_cold fs_cold ff_hot_low ss_cold_high ss_bcs ff_wcs

.PHONY: all rtl layout layout-png python-packages test pytest signoff demo crossed search-mismatch clean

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

python-packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)

pytest: rtl python-packages
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

demo: rtl
	$(SIGNOFF) sim $(CONFIG) step --corner tt
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --at fdrive=2e9

# each block's shortest bench at the crossed corners, a record outside CI
crossed: rtl
	mkdir -p build/records
	for corner in $(CROSSED); do \
	  $(SIGNOFF) sim records/crossed.toml coverage --corner $$corner --at range=0,1; \
	  $(SIGNOFF) sim records/crossed.toml ifamp_stab --corner $$corner; \
	  $(SIGNOFF) sim records/crossed.toml startup --corner $$corner; \
	  $(SIGNOFF) sim records/crossed.toml offset --corner $$corner --at range=0,1; \
	  $(SIGNOFF) sim records/crossed.toml noise --corner $$corner --at range=0,1; \
	  $(SIGNOFF) sim records/crossed.toml step --corner $$corner --at range=0; \
	  $(SIGNOFF) sim records/crossed.toml conv --corner $$corner --at fdrive=2e9 --at range=0; \
	done 2>&1 | tee build/records/crossed.log

# the whole search on 10 mismatch samples a range at ss_cold, a record outside CI
search-mismatch: rtl python-packages
	mkdir -p build/records
	$(SIGNOFF) sim records/search_mismatch.toml search --corner ss_cold --at range=0,1 --samples 10 \
	  2>&1 | tee build/records/search_mismatch.log
	$(PYTHON) -m bilharm.record build/signoff/search_mismatch.sim.search/spec/search | tee build/records/search_mismatch.rst

clean:
	rm -rf build
