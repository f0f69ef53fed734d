# BILHARM build, tests and demo
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bilharm.toml

RTL := rtl/balance_search.sv rtl/balance_search_cosim.sv
LAYOUT_CELLS := bridge trim_bank mixer
KLAYOUT ?= klayout

.PHONY: all rtl layout layout-png test pytest signoff demo clean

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

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

demo: rtl
	$(SIGNOFF) sim $(CONFIG) step --corner tt
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --at fdrive=2e9

clean:
	rm -rf build
