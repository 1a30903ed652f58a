# sicchop build

CELLS := bias modulator biquad mfb demodulator lowpass
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
XSCHEM_HOME := $(CURDIR)/build/xschem-home

NETLISTS := $(patsubst %,build/%.spice,$(CELLS))

LAYOUTS := modulator biquad
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout pictures sequencer flow python channel channel-mismatch crossings crossings-blocks
.PHONY: crossings-common-mode test check clean
.PHONY: datasheet-runs datasheet-transfer datasheet-noise datasheet-range
.PHONY: datasheet-source datasheet-common-mode plots

all: netlists layout sequencer flow

python: build/python.stamp

build/python.stamp: requirements.txt | build
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# the whole channel at the typical corner
channel: all python
	signoff sim signoff/sicchop.toml channel --corner tt

# the whole channel at tt under mismatch, outside CI: hours of CPU (12 to 20 minutes a sample on
# one core); tools/channel_spread.py prints the offset's mean and spread from the run folder
MISMATCH_SAMPLES ?= 10

channel-mismatch: all python
	signoff sim signoff/sicchop.toml channel --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) \
	  --out build/channel-mismatch >build/channel-mismatch.log 2>&1; status=$$?; cat build/channel-mismatch.log; \
	  $(PYTHON) tools/channel_spread.py build/channel-mismatch; exit $$status

# every block's bench and the channel at the crossings of the specification's ranges, outside CI
CROSSINGS := slow_hot,fast_hot_low,fast_cold,tt_high_passives,tt_low_passives,sf,fs
CROSSING_BENCHES := startup modulator biquad mfb stability lowpass model noise supply channel
JOBS ?= 8

crossings: crossings-blocks crossings-common-mode

crossings-blocks: all python
	signoff sim crossings/sicchop.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	  --out build/crossings >build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# the channel with the detector's reference at both ends of its common-mode range
crossings-common-mode: all python
	signoff sim crossings/sicchop.toml channel --corner slow,fast --at input_cm=0.3,0.9 --samples 0 -j $(JOBS) \
	  --out build/crossings-common-mode >build/crossings-common-mode.log 2>&1; status=$$?; \
	  cat build/crossings-common-mode.log; exit $$status

# runs behind the datasheet's curves and figures, outside CI; each writes build/sheet-NAME
DATASHEET := datasheet/sicchop.toml
SHEET_JOBS ?= 2

# the wake-up curve reads the nominal tt run of channel-mismatch
datasheet-runs: datasheet-transfer datasheet-noise channel-mismatch datasheet-range datasheet-source datasheet-common-mode

datasheet-transfer: all python
	signoff sim $(DATASHEET) transfer --corner tt,slow,fast --samples 0 -j $(SHEET_JOBS) --out build/sheet-transfer

datasheet-noise: all python
	signoff sim $(DATASHEET) noise_density --corner tt --samples 0 -j 1 --out build/sheet-noise

datasheet-range: all python
	signoff sim $(DATASHEET) core_step --corner tt --samples 0 -j $(SHEET_JOBS) \
	  --at input_uv=50,200,300,400,500 --out build/sheet-range

# the 200 kOhm point at each corner is also the common-mode sweep's 0.6 V point
datasheet-source: all python
	signoff sim $(DATASHEET) core_step --corner tt --samples 0 -j $(SHEET_JOBS) \
	  --at source_ohm=50000,200000,1000000 --out build/sheet-source
	signoff sim $(DATASHEET) core_step --corner slow,fast --samples 0 -j $(SHEET_JOBS) \
	  --at source_ohm=200000,1000000 --out build/sheet-source-corners

datasheet-common-mode: all python
	signoff sim $(DATASHEET) core_step --corner tt,slow,fast --samples 0 -j $(SHEET_JOBS) \
	  --at input_cm=0.3,0.9 --out build/sheet-common-mode

# curves for the datasheet, committed; they read the runs above
plots: python
	$(PYTHON) tools/datasheet_plots.py

netlists: $(NETLISTS)

layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/lvs/%.spice) $(LAYOUTS:%=build/merged/%.spice)

# one Magic script a drawn block, run in a folder of its own; it writes CELL.gds there
build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >magic.log 2>&1
	test -s build/layout/$*/$*.gds || { cat build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/$*.gds $@

# Magic writes every finger as a device; the channel benches simulate the fingers merged.
# Each drawn cell is extracted through its own configuration, which keeps the unmerged netlist.
build/extracted/%.spice: build/layout/%.gds build/lvs/%.spice
	signoff extract signoff/$*.toml $*

.SECONDARY: $(LAYOUTS:%=build/extracted/%.spice)

build/merged/%.spice: build/extracted/%.spice tools/merge_parallel.py
	mkdir -p build/merged
	$(PYTHON) tools/merge_parallel.py $< $@

# layout pictures for the datasheet, committed; KLayout's Python module draws them
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

pictures: $(LAYOUTS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds tools/layout_png.py
	$(KLAYOUT_PYTHON) tools/layout_png.py $< $@

# the layout holds its own wiring, so LVS compares it with the schematic less its wire loads
build/lvs/%.spice: build/%.spice
	mkdir -p build/lvs
	grep -v -i ' cparasitic ' $< >$@

sequencer: build/rtl/sequencer.vvp build/rtl/sequencer_bench.vvp build/rtl/sequencer_reset.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/sequencer_bench.vvp: rtl/sequencer.sv tests/rtl/sequencer_model.sv tests/rtl/sequencer_bench.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/sequencer_reset.vvp: rtl/sequencer.sv tests/rtl/sequencer_reset.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# the stock OpenROAD flow of the sequencer, then its routed netlist as kit cells for the supply bench
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/sequencer/base
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

flow: build/rtl/sequencer.spice

$(FLOW_RESULTS)/6_final_cells.v: rtl/sequencer.sv $(wildcard flow/*) | build
	rm -rf $(FLOW_WORK)
	flow/run.sh $(CURDIR)/$(FLOW_WORK) >build/flow.log 2>&1 || { tail -40 build/flow.log; exit 1; }

build/rtl/sequencer.spice: $(FLOW_RESULTS)/6_final_cells.v tools/verilog_spice.py
	mkdir -p build/rtl
	$(PYTHON) tools/verilog_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice \
	  $(STDCELL)/lef/sg13g2_stdcell.lef $@ --ports VDD VSS CLK PD GAIN EN RST CHOP GAINQ READY

# unit tests: measurement code and a short run of the sequencer's testbenches
test: build/rtl/sequencer_bench.vvp build/rtl/sequencer_reset.vvp python
	$(PYTHON) -m pytest -q tests

# everything CI runs
check: all test
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
	cat signoff/pending

# xschem needs a private config folder; runs that start together need undo in memory
build/%.spice: cells/%.sch cells/%.sym | build
	mkdir -p $(XSCHEM_HOME)/.xschem build/xschem/$*
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/build/xschem/$* $(CURDIR)/$< >build/xschem/$*/log 2>&1
	grep -q '^\.subckt $* ' build/xschem/$*/$*.spice || { cat build/xschem/$*/log; exit 1; }
	grep -v '^\*\*\*\*\*\|^\*\*\.\|^\.end$$' build/xschem/$*/$*.spice >$@

# the hand-drawn subcells are netlisted inside their parent
build/biquad.spice: $(wildcard cells/biquad_*.sch cells/biquad_*.sym)
build/mfb.spice: $(wildcard cells/mfb_*.sch cells/mfb_*.sym)
build/lowpass.spice: cells/lowpass_section.sch cells/lowpass_section.sym

build:
	mkdir -p build

clean:
	rm -rf build
