# BILHARM build, tests and demo
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bilharm.toml

RTL := rtl/balance_search.sv rtl/balance_search_cosim.sv

.PHONY: all rtl test pytest signoff demo clean

all: rtl

rtl: build/rtl/balance_search.vvp

build/rtl/balance_search.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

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
