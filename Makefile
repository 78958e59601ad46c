VENV := build/venv
BIN := $(abspath $(VENV))/bin
BENCHES := sparam noise concurrent op mirror_loop model rx_ac rx_passive rx_noise rx_blocker rx_supply standby power_cycle off_state
CONFIGS := $(wildcard signoff/*.toml)
# -B writes no bytecode caches into the kit's folders
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3) -B
GDS := build/gds/hoatwin_core.gds
BUFFER_GDS := build/gds/hoatwin_buffer.gds
ESD_GDS := build/gds/hoatwin_esd.gds
LEFS := build/lef/hoatwin_core.lef build/lef/hoatwin_buffer.lef build/lef/hoatwin_esd.lef
ESD_NETLIST := build/esd/hoatwin_esd.spice
OSDI := build/model/hoatwin_core.osdi

.PHONY: all setup layout layout-png symbols model typical test unit signoff crossings mismatch touchstone linearity hbm wake datasheet clean

all: setup layout model

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# the core's verilog-a model, compiled for ngspice
model: $(OSDI)

$(OSDI): model/hoatwin_core.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the drawn core, output buffer and esd cell, each from its script with its lef abstract
layout: $(GDS) $(BUFFER_GDS) $(ESD_GDS) $(ESD_NETLIST) $(LEFS)

$(GDS) build/lef/hoatwin_core.lef &: layout/core.py layout/lef.py
	$(KLAYOUT_PYTHON) layout/core.py $(GDS)

# the buffer takes its sheet and via figures from layout/core.py
$(BUFFER_GDS) build/lef/hoatwin_buffer.lef &: layout/buffer.py layout/core.py layout/lef.py
	$(KLAYOUT_PYTHON) layout/buffer.py $(BUFFER_GDS)

$(ESD_GDS) build/lef/hoatwin_esd.lef &: layout/esd.py layout/core.py layout/lef.py
	$(KLAYOUT_PYTHON) layout/esd.py $(ESD_GDS)

# magic extracts none of the kit's esd diodes, so the cell's netlist takes them from the kit's
# klayout lvs deck and only the wiring capacitance from magic
$(ESD_NETLIST): $(ESD_GDS) layout/esd_netlist.py
	$(KLAYOUT_PYTHON) layout/esd_netlist.py $< $@

# xschem symbols of the drawn cells, committed
symbols:
	python3 xschem/symbols.py

# pictures of the drawn cells for the documents, committed
layout-png: $(GDS) $(BUFFER_GDS)
	$(KLAYOUT_PYTHON) layout/plot.py $(GDS) doc/layout.png
	$(KLAYOUT_PYTHON) layout/plot.py $(BUFFER_GDS) doc/buffer.png

# the ip at the typical corner, every bench
typical: setup layout model
	for bench in $(BENCHES); do PATH=$(BIN):$$PATH signoff sim signoff/hoatwin.toml $$bench --corner tt || exit 1; done

unit: setup layout model
	PATH=$(BIN):$$PATH python3 -m pytest -q -rf tests

signoff: setup layout model
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do PATH=$(BIN):$$PATH signoff run $$config || exit 1; done

test: unit signoff

# outside ci: crossings of process, passives, supply and temperature, and the supply
# fed through 1 nH and 0.2 ohm, tabulated in build/crossings/table.md
crossings: setup layout
	PATH=$(BIN):$$PATH python3 -m hoatwin.crossings

# outside ci: 100 fixed-seed mismatch samples at tt, summarised in build/mismatch/summary.md
mismatch: setup layout
	PATH=$(BIN):$$PATH python3 -m hoatwin.mismatch

# outside ci: sparam and the noise parameter bench at the five corners, written as
# build/touchstone/hoatwin_<corner>.s2p with the noise parameters from 1 to 8 GHz
touchstone: setup layout
	PATH=$(BIN):$$PATH signoff sim benches/touchstone.toml sparam noise_parameters --samples 0 -j 2 --out build/touchstone/runs
	PATH=$(BIN):$$PATH python3 -m hoatwin.touchstone build/touchstone/runs build/touchstone

# outside ci: two-tone input sweep of the model at the five corners, into build/linearity;
# MODEL_RUN names another model bench folder to take the parameters from
linearity: setup model
	PATH=$(BIN):$$PATH python3 -m hoatwin.sweeps $(if $(MODEL_RUN),--parameters $(MODEL_RUN))

# outside ci: a 2 kV human-body-model discharge of each polarity into rfin of the powered ip at tt,
# with the chip's vdd pad clamp from the kit's i/o library, printed and kept in build/hbm
hbm: setup layout
	PATH=$(BIN):$$PATH signoff sim benches/hbm.toml hbm --corner tt --out build/hbm

# outside ci: 2.44 and 5.25 GHz tones at -30 dBm through a whole wake at tt, on the extracted cells,
# their gains against time in build/wake/wake.md and build/wake/wake.png
wake: setup layout
	PATH=$(BIN):$$PATH signoff sim benches/wake.toml wake_tones --corner tt --samples 0 --out build/wake/runs
	PATH=$(BIN):$$PATH python3 -m hoatwin.power wake build/wake/runs/spec/wake_tones/tt build/wake

# datasheet plots in doc/, from build/signoff/hoatwin and the make mismatch and make linearity runs
datasheet: setup
	PATH=$(BIN):$$PATH python3 -m hoatwin.plots

clean:
	rm -rf build
