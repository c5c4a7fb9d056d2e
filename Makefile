# rufvga build

IVERILOG ?= iverilog
PYTHON   ?= python3
CORNER   ?= tt

.PHONY: all deps rtl logic test whole signoff plots netlists clean

all: rtl

# Python packages that the measurements and tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

rtl: build/rtl/rufvga_cal.vvp

build/rtl/rufvga_cal.vvp: rtl/rufvga_cal.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s rufvga_cal -o $@ $<

logic:
	$(PYTHON) tb/run_logic.py

# Measurement tests and the logic bench
test: deps rtl
	$(PYTHON) -m pytest -v tests
	$(PYTHON) tb/run_logic.py

# Whole-circuit bench at one corner, gain at every code
whole: deps rtl
	signoff sim signoff/rufvga.toml whole --corner $(CORNER)

signoff: deps rtl
	signoff run signoff/rufvga.toml

# Datasheet plots from fresh runs at typical
plots: deps rtl
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	signoff sim signoff/rufvga.toml ac --corner tt
	signoff sim signoff/rufvga.toml whole --corner tt
	$(PYTHON) doc/plots.py --corner tt

# Regenerate the netlists that a script writes
netlists:
	$(PYTHON) cells/rufvga_trim.py cells/rufvga_trim.spice

clean:
	rm -rf build
