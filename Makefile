# rufvga build

IVERILOG ?= iverilog
PYTHON   ?= python3
CORNER   ?= tt

.PHONY: all deps rtl logic test whole signoff netlists clean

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

# Regenerate the netlists that a script writes
netlists:
	$(PYTHON) cells/rufvga_trim.py cells/rufvga_trim.spice

clean:
	rm -rf build
