# sicchop build

CELLS := bias modulator biquad mfb demodulator lowpass
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
XSCHEM_HOME := $(CURDIR)/build/xschem-home

NETS := $(wildcard cells/*.net)
DRAWN := $(NETS:.net=.sch) $(NETS:.net=.sym)
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))

.PHONY: all netlists schematics sequencer python channel test check clean

all: netlists sequencer

python: build/python.stamp

build/python.stamp: requirements.txt | build
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# the whole channel at the typical corner
channel: all python
	signoff sim signoff/sicchop.toml channel --corner tt

netlists: $(NETLISTS)

sequencer: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/directed.vvp: rtl/sequencer.sv tests/rtl/sequencer_directed.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# unit tests: measurement code, the drawn schematics and the sequencer's directed cases
test: build/rtl/directed.vvp python
	$(PYTHON) -m pytest -q tests

# everything CI runs
check: all test
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
	cat signoff/pending

# redraw every schematic from its device list
schematics:
	$(PYTHON) tools/netsch.py $(NETS)

# xschem needs a private config folder; runs that start together need undo in memory
build/%.spice: cells/%.sch $(DRAWN) | build
	mkdir -p $(XSCHEM_HOME)/.xschem build/xschem/$*
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/build/xschem/$* $(CURDIR)/$< >build/xschem/$*/log 2>&1
	grep -q '^\.subckt $* ' build/xschem/$*/$*.spice || { cat build/xschem/$*/log; exit 1; }
	grep -v '^\*\*\*\*\*\|^\*\*\.\|^\.end$$' build/xschem/$*/$*.spice >$@

build:
	mkdir -p build

clean:
	rm -rf build

# baseband cells drawn by hand: the parent netlist follows its sub-schematic
build/lowpass.spice: cells/lowpass_section.sch cells/lowpass_section.sym
