# rufvga build

IVERILOG ?= iverilog
PYTHON   ?= python3
CORNER   ?= tt
MAGIC    ?= magic
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all deps rtl logic test whole signoff plots netlists layout layout-png clean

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

# Drawn core from the kit's device generators in Magic
# Magic goes on after an error in its script, so a missing GDS is the failure.
layout: build/layout/rufvga_core.gds

build/layout/rufvga_core.gds: layout/rufvga_core.tcl
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && PDK_ROOT=$(PDK_ROOT) $(MAGIC) -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/rufvga_core.tcl </dev/null >magic.log 2>&1 \
		|| (tail -20 magic.log; false)
	grep "^rufvga_core:" $(dir $@)magic.log
	test -s $@ || (tail -20 $(dir $@)magic.log; false)

# Datasheet picture of the drawn core
layout-png: doc/rufvga_core_layout.png

doc/rufvga_core_layout.png: build/layout/rufvga_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

clean:
	rm -rf build
