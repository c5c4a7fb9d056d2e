# rufvga build

IVERILOG ?= iverilog
PYTHON   ?= python3

.PHONY: rtl logic

rtl: build/rtl/rufvga_cal.vvp

build/rtl/rufvga_cal.vvp: rtl/rufvga_cal.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s rufvga_cal -o $@ $<

logic:
	$(PYTHON) tb/run_logic.py
