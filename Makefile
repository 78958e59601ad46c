VENV := build/venv
BIN := $(abspath $(VENV))/bin
BENCHES := sparam noise concurrent op
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all setup typical test unit signoff crossings clean

all: setup

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# the ip at the typical corner, every bench
typical: setup
	for bench in $(BENCHES); do PATH=$(BIN):$$PATH signoff sim signoff/hoatwin.toml $$bench --corner tt || exit 1; done

unit: setup
	PATH=$(BIN):$$PATH python3 -m pytest -q tests

signoff: setup
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do PATH=$(BIN):$$PATH signoff run $$config || exit 1; done

test: unit signoff

# outside ci: supply through 1 nH and 0.2 ohm
crossings: setup
	PATH=$(BIN):$$PATH signoff sim signoff/hoatwin.toml sparam --corner tt --samples 0 --at lfeed=1n --at rfeed=0.2

clean:
	rm -rf build
