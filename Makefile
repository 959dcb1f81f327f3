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

PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_VENV := build/layout-venv
CORE_GDS := build/gds/hc_core.gds
MODEL := build/model
FLOW_WORK := build/flow

.PHONY: build sizing sim block test signoff clean layout layout-png reset-hold noise flow flow-png \
	cs-sweep drift supply leak-typical overload-sweep reference-sweep datasheet-runs

build: $(RTL)/hc_sequencer.vvp $(RTL)/hc_logic.syn.spice layout $(MODEL)/hc_cfc_bench

$(RTL)/hc_sequencer.vvp: rtl/hc_sequencer.sv
	mkdir -p $(RTL)
	iverilog -g2012 -o $@ $<

LOGIC_RTL := rtl/hc_sequencer.sv rtl/hc_window.sv rtl/hc_logic.sv

$(RTL)/hc_logic.syn.v: $(LOGIC_RTL) syn/hc_logic.tcl
	mkdir -p $(RTL)
	LIBERTY=$(LIBERTY) OUT=$(RTL) TMPDIR=/tmp yosys -q -l $(RTL)/hc_logic.synth.log -c syn/hc_logic.tcl

$(RTL)/hc_logic.syn.spice: $(RTL)/hc_logic.syn.v syn/spice_netlist.py
	$(PYTHON) syn/spice_netlist.py $< $(STDCELL_SPICE) $@

# real-number model around the logic's RTL: Verilator, one build job, C++ at -O2
MODEL_SOURCES := model/hc_cfc_model.sv model/hc_cfc_bench.sv model/hc_cfc_bench.vlt \
	model/harness.cpp $(LOGIC_RTL)

$(MODEL)/hc_cfc_bench: $(MODEL_SOURCES) hyalinecharge/model_build.py
	$(PYTHON) -m hyalinecharge.model_build $(MODEL)

# hc_core layout: kit PCells through the kit's klayout module, gdstk from PyPI
$(LAYOUT_VENV)/bin/python:
	$(PYTHON_EXE) -m venv --system-site-packages $(LAYOUT_VENV)
	$(LAYOUT_VENV)/bin/pip install -q --disable-pip-version-check gdstk==1.0.2

$(CORE_GDS): layout/hc_core.py cells/hc_core.spice cells/hc_ota.spice cells/hc_sw.spice cells/hc_cref.spice | $(LAYOUT_VENV)/bin/python
	$(LAYOUT_VENV)/bin/python layout/hc_core.py

layout: $(CORE_GDS)

layout-png: $(CORE_GDS)
	klayout -zz -r layout/hc_core_png.py -rd gds=$(CORE_GDS) -rd png=doc/hc_core_layout.png -rd width=1000

sizing:
	$(PYTHON) -m sizing

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

test: build
	$(PYTHON) -m pytest -q

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build/rtl build/sizing build/signoff build/gds build/model $(FLOW_WORK) build/long

# outside CI: reset held 100 us at 4 uA with 9 pF, then released
reset-hold: build
	signoff sim $(CONFIG) reset_hold --corner $(CORNER) --samples 0 -j 1 --out build/long/reset_hold

block:
	signoff sim tb/blocks/blocks.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/blocks/$(BENCH)

# outside CI: noise of one count, an estimate from .noise, for the datasheet
noise: build
	signoff sim $(CONFIG) noise --corner typical --samples 0 -j 1 --out build/long/noise

# hc_logic through the OpenROAD flow, then the routed layout's picture from that run
flow: $(RTL)/hc_logic.syn.v
	$(PYTHON) -m hyalinecharge.flow_bench --work $(FLOW_WORK)

flow-png:
	klayout -zz -r flow/layout_png.py -rd gds=$(FLOW_WORK)/results/ihp-sg13g2/hc_logic/base/6_final.gds -rd png=doc/hc_logic_layout.png

# Outside CI: the datasheet's characterisation runs, each into its own folder of build/long.
# Two simulations at once at most. convert_ref runs here with the board's 50 ohm and 100 nF.
LONG := build/long
MODEL_PARAMS ?= tests/cases/model_bench_typical.params
LOW_RUN := --corner typical --samples 0 -j 2 --at code=15 --at probe=1 --at t_stop=29.5u

# reference-sweep goes last: its 1 kohm case misses the reference row's limit, which
# is the point of it, so signoff exits non-zero there
datasheet-runs: cs-sweep drift supply leak-typical overload-sweep reference-sweep

cs-sweep: build
	signoff sim $(CONFIG) convert_ref --corner typical --samples 0 -j 2 --at csrc=9p,22p,65p \
		--at r_ref=50 --at c_ref=100n --at probe=1 --out $(LONG)/cs_sweep

# The reference row's case with a decoupling large against the counts' spacing: R x C_dec
# of 1 and 2 us, which still settles within the run (100 nF behind 500 ohm does not).
reference-sweep: build
	signoff sim $(CONFIG) convert_ref --corner typical --samples 0 -j 2 --at r_ref=500,1k \
		--at c_ref=2n --at probe=1 --out $(LONG)/reference_sweep

drift: build
	signoff sim $(CONFIG) convert_low $(LOW_RUN) --at temp=-15,27,55 --out $(LONG)/drift

supply: build
	signoff sim $(CONFIG) convert_low $(LOW_RUN) --at vdd=3.0,3.6 --out $(LONG)/supply_vdda
	signoff sim $(CONFIG) convert_low $(LOW_RUN) --at vddd=1.08,1.32 --out $(LONG)/supply_vddd

leak-typical: build
	signoff sim $(CONFIG) leak --corner typical --samples 0 -j 1 --out $(LONG)/leak_typical

# the real-number model from 4 to 6 uA, with bursts, recovery and a current into iin
overload-sweep: $(MODEL)/hc_cfc_bench
	$(PYTHON) -m hyalinecharge.overload --params $(MODEL_PARAMS) --out $(LONG)/overload
