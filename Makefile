# hyalinecharge build, simulation and tests

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
CONFIG := signoff/hyalinecharge.toml
BENCH ?= convert
CORNER ?= typical
RTL := build/rtl

.PHONY: build sizing sim block test signoff clean

build: $(RTL)/hc_sequencer.vvp $(RTL)/hc_sequencer.syn.spice

$(RTL)/hc_sequencer.vvp: rtl/hc_sequencer.sv
	mkdir -p $(RTL)
	iverilog -g2012 -o $@ $<

$(RTL)/hc_sequencer.syn.v: rtl/hc_sequencer.sv syn/hc_sequencer.tcl
	mkdir -p $(RTL)
	LIBERTY=$(LIBERTY) OUT=$(RTL) TMPDIR=/tmp yosys -q -l $(RTL)/synth.log -c syn/hc_sequencer.tcl

$(RTL)/hc_sequencer.syn.spice: $(RTL)/hc_sequencer.syn.v syn/spice_netlist.py
	$(PYTHON) syn/spice_netlist.py $< $(STDCELL_SPICE) $@

sizing:
	$(PYTHON) -m sizing

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

test: build
	$(PYTHON) -m pytest -q

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build/rtl build/sizing build/signoff

block:
	signoff sim tb/blocks/blocks.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/blocks/$(BENCH)
