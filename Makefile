# BILHARM build, tests and demo
PYTHON ?= python3
PYTHON_PACKAGES := numpy scipy pytest matplotlib
SIGNOFF ?= signoff
CONFIG := signoff/bilharm.toml
# the drawn cells' own configurations first, so that the front end's verdict is the last line
CONFIGS := signoff/bridge.toml signoff/mixer.toml signoff/trim_bank.toml signoff/crossed.toml $(CONFIG)

RTL_SEARCH := rtl/balance_search.sv
RTL := $(RTL_SEARCH) rtl/balance_search_cosim.sv
# The logic instantiates the kit's clock gate. Icarus takes its model from the
# kit's cell library and prints a line for each of the kit's specify paths that
# it cannot model, which are left out of the build's output.
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_CELLS := -l $(KIT_VERILOG)/sg13g2_stdcell.v -l $(KIT_VERILOG)/sg13g2_udp.v
ICARUS := iverilog -g2012 -Wall
LAYOUT_CELLS := bridge trim_bank mixer
KLAYOUT ?= klayout

JOBS ?= $(shell nproc)
CROSSED := sf_cold fs_cold ff_hot_low ss_cold_high ss_bcs ff_wcs

.PHONY: all rtl sar-tb sar-flow layout lumped layout-png python-packages test pytest signoff demo crossed search-mismatch conv-phases model-1ghz search-sweeps noise-search datasheet clean

all: rtl

rtl: build/rtl/balance_search.vvp

build/rtl/balance_search.vvp: $(RTL)
	mkdir -p build/rtl
	$(ICARUS) -o $@ $(RTL) $(KIT_CELLS) 2> build/rtl/balance_search.log || { cat build/rtl/balance_search.log; exit 1; }
	grep -v "^$(KIT_VERILOG)/" build/rtl/balance_search.log || true

# the self-checking bench around the model, and the stock flow with its timing
sar-tb: rtl/balance_search.sv model/bilharm_model.sv tests/rtl/sar_tb.sv
	mkdir -p build/rtl
	$(ICARUS) -o build/rtl/sar_tb.vvp $^ $(KIT_CELLS) 2> build/rtl/sar_tb.log || { cat build/rtl/sar_tb.log; exit 1; }
	grep -v "^$(KIT_VERILOG)/" build/rtl/sar_tb.log || true
	vvp -n build/rtl/sar_tb.vvp

sar-flow:
	NUM_CORES=2 flow/sar_flow.sh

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

# the conversion with the LO's start moved through one spacing of its edges in
# the drive cycle at 0.1 GHz (0.476 ns, each run adding its own start a quarter
# LO period later and lo_delay 0), at ss_hot, and three starts at 2 GHz at
# ss_hot and ss_cold, the corners nearest the -9 dB bound; a record outside CI
conv-phases: rtl layout lumped python-packages
	mkdir -p build/records
	{ $(SIGNOFF) sim $(CONFIG) conv --corner ss_hot --at fdrive=1e8 --at range=0,1 \
	    --at lo_delay=5e-11,1.5e-10,2.5e-10,3.5e-10,4.5e-10 -j $(JOBS); \
	  $(SIGNOFF) sim $(CONFIG) conv --corner ss_hot,ss_cold --at fdrive=2e9 --at range=0,1 \
	    --at lo_delay=0,1.25e-10,2.5e-10 -j $(JOBS); } 2>&1 | tee build/records/conv_phases.log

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

# the model against the transistors at a 1 GHz drive, tt, range 1, a record outside CI
model-1ghz: rtl layout lumped python-packages
	mkdir -p build/records
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at range=1 --at fdrive=1e9 2>&1 | tee build/records/model_1ghz.log

# model-level search records, outside CI: the search on the model at each corner's parameters
# (make -j search-sweeps runs the corners side by side)
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
RECORD_SOURCES := $(RTL_SEARCH) model/bilharm_model.sv model/search_record.sv
NOISE_VALUES ?= 500
SWEEPS := $(foreach corner,$(MODEL_CORNERS),build/records/sweep_$(corner)_r0.txt build/records/sweep_$(corner)_r1.txt)
record_corner = $(patsubst %_r1,%,$(patsubst %_r0,%,$(1)))
record_range = $(lastword $(subst _r, ,$(1)))

build/records/search_record.vvp: $(RECORD_SOURCES)
	mkdir -p build/records
	$(ICARUS) -o $@ $(RECORD_SOURCES) $(KIT_CELLS) 2> build/records/search_record.log || { cat build/records/search_record.log; exit 1; }
	grep -v "^$(KIT_VERILOG)/" build/records/search_record.log || true

# air, full scale, 10 % beyond each end and 0.1 step either side of the major carries
build/records/sweep_%.txt: build/records/search_record.vvp model/params/%.params
	vvp -n $< +params=model/params/$*.params +corner=$(call record_corner,$*) +range=$(call record_range,$*) \
	  +mode=sweep +output=$@.part > build/records/sweep_$*.log
	mv $@.part $@

search-sweeps: $(SWEEPS) python-packages
	{ echo ".. generated by make search-sweeps (bilharm/model_record.py, model/search_record.sv)"; echo; \
	  $(PYTHON) -m bilharm.model_record sweeps $(SWEEPS); } > doc/records_sweeps.rst

# sensor values from air to full scale at tt, each with its own comparator offset drawn from
# the offset rows' sigma, and noise on every decision, both read from a whole run's values;
# then the same values with the noise alone (the first of two equal plusargs counts)
build/records/noise_inputs_r%.txt: $(RUN)/bilharm/spec/values.csv
	mkdir -p build/records
	$(PYTHON) -m bilharm.model_record noise-inputs $< $* > $@

build/records/noise_r%.txt: build/records/search_record.vvp model/params/tt_r%.params build/records/noise_inputs_r%.txt
	vvp -n $< +params=model/params/tt_r$*.params +corner=tt +range=$* +mode=noise +count=$(NOISE_VALUES) \
	  +seed=$$((17 + $*)) $$(cat build/records/noise_inputs_r$*.txt) +output=$@.part > build/records/noise_r$*.log
	mv $@.part $@

build/records/noise_only_r%.txt: build/records/search_record.vvp model/params/tt_r%.params build/records/noise_inputs_r%.txt
	vvp -n $< +params=model/params/tt_r$*.params +corner=tt_no_offset +range=$* +mode=noise +count=$(NOISE_VALUES) \
	  +seed=$$((17 + $*)) +offset_sigma_ff=0 $$(cat build/records/noise_inputs_r$*.txt) +output=$@.part \
	  > build/records/noise_only_r$*.log
	mv $@.part $@

# kept, because the record prints them
.SECONDARY: build/records/noise_inputs_r0.txt build/records/noise_inputs_r1.txt

NOISE_RECORDS := build/records/noise_r0.txt build/records/noise_r1.txt build/records/noise_only_r0.txt build/records/noise_only_r1.txt

noise-search: $(NOISE_RECORDS) python-packages
	{ echo ".. generated by make noise-search (bilharm/model_record.py, model/search_record.sv)"; echo; \
	  echo "Inputs, from $(RUN)/bilharm/spec/values.csv::"; echo; \
	  for range in 0 1; do echo "    range $$range: $$(cat build/records/noise_inputs_r$$range.txt)"; done; echo; \
	  $(PYTHON) -m bilharm.model_record noise $(NOISE_RECORDS); } > doc/records_noise.rst

clean:
	rm -rf build
