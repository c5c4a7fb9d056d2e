# rufvga build

IVERILOG ?= iverilog
PYTHON   ?= python3
CORNER   ?= tt
JOBS     ?= 2
MAGIC    ?= magic
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
OPENVAF  ?= openvaf

.PHONY: all deps rtl model model-cards logic test whole signoff plots netlists layout lef layout-png clean crossings crossings-table late-clock late-clock-table flow model-records gout cpu-time plots-eq signoff-eq rx-cal

all: rtl

# Python packages that the measurements and tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

rtl: build/rtl/rufvga_cal.vvp

build/rtl/rufvga_cal.vvp: rtl/rufvga_cal.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s rufvga_cal -o $@ $<

# Verilog-A model, compiled for ngspice
model: build/model/rufvga.osdi

build/model/rufvga.osdi: model/rufvga.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# Model cards of every corner, fitted by the model bench
model-cards: deps rtl layout model
	signoff sim signoff/rufvga.toml model -j $(JOBS) --out build/model_cards
	$(PYTHON) model/collect_cards.py build/model_cards model/cards

logic:
	$(PYTHON) tb/run_logic.py

# Measurement tests and the logic bench
test: deps rtl
	$(PYTHON) -m pytest -v tests
	$(PYTHON) tb/run_logic.py

# Whole-circuit bench at one corner, gain at every code
whole: deps rtl layout
	signoff sim signoff/rufvga.toml whole --corner $(CORNER)

signoff: deps rtl layout
	signoff run signoff/rufvga.toml

# The equaliser and the receive path, every bench at every corner with the seeds at tt
signoff-eq: deps rtl layout
	signoff run signoff/rufvga_eq.toml

# Calibration through the equaliser, 20 seeds at every corner, outside CI (about 11,600 s of CPU time)
rx-cal: deps rtl layout
	mkdir -p build
	signoff sim signoff/rufvga_eq.toml rx_cal --corner tt,ss_hot,ss_cold,ff_cold --samples 20 \
	  --out build/rx_cal > build/rx_cal.log 2>&1 || echo "signoff sim of rx_cal exited non-zero" >> build/rx_cal.log
	tail -n 40 build/rx_cal.log

# ngspice CPU time of each bench in the last signoff runs of every configuration
CONFIGS := $(patsubst signoff/%.toml,%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

cpu-time:
	$(PYTHON) doc/cpu_time.py $(addprefix build/signoff/,$(CONFIGS))

# Datasheet plots from fresh runs at typical
plots: deps rtl layout model
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	signoff sim signoff/rufvga.toml ac --corner tt --samples 0
	signoff sim signoff/rufvga.toml model --corner tt
	signoff sim signoff/rufvga.toml whole --corner tt
	$(PYTHON) doc/plots.py --corner tt

# Receive path plots from fresh runs at typical
plots-eq: deps layout
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	signoff sim signoff/rufvga_eq.toml rx_ac --corner tt --out build/sim_rx_ac
	signoff sim signoff/rufvga_eq.toml rx_eye --corner tt --out build/sim_rx_eye
	$(PYTHON) doc/plots_eq.py --corner tt

# Calibration logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/flow.py build/flow

# Regenerate the netlists that a script writes
netlists:
	$(PYTHON) cells/rufvga_trim.py cells/rufvga_trim.spice
	$(PYTHON) cells/rufvga_trim.py --small cells/rufvga_eq_trim.spice

# Drawn blocks from the kit's device generators in Magic: one script a block in layout/, each
# sourcing layout/draw.tcl, run in a folder of its own so that the generated device cells of
# one block never meet another's. The top (rufvga) places the other blocks' GDS.
# Magic goes on after an error in its script, so a missing GDS is the failure.
MAGIC_RUN = PDK_ROOT=$(PDK_ROOT) $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := $(filter-out rufvga,$(patsubst layout/%.tcl,%,$(wildcard layout/rufvga*.tcl)))

layout: $(foreach cell,$(BLOCKS) rufvga,build/layout/$(cell).gds) build/layout/rufvga_core.spice \
	build/layout/rufvga.spice build/layout/rufvga.lef build/layout/rufvga_wiring.spice

# LEF abstract of the top, written by its script
lef: build/layout/rufvga.lef

build/layout/rufvga.lef: build/layout/rufvga.gds
	test -s build/layout/rufvga/rufvga.lef
	cp build/layout/rufvga/rufvga.lef $@

# The top's own output wiring, for the common-mode loop bench, which assembles the blocks itself
build/layout/rufvga_wiring.spice: build/layout/rufvga.spice build/layout/rufvga_core.spice layout/net_caps.py
	$(PYTHON) layout/net_caps.py build/layout/rufvga.spice --wiring build/layout/rufvga_core.spice $@

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC_RUN) $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1 \
		|| (tail -20 magic.log; false)
	grep "^$*:" build/layout/$*/magic.log
	test -s build/layout/$*/$*.gds || (tail -20 build/layout/$*/magic.log; false)
	mv build/layout/$*/$*.gds $@

build/layout/rufvga.gds: build/layout/pins.tcl

# Port labels of the blocks, which the top's script reads
build/layout/pins.tcl: $(foreach cell,$(BLOCKS),build/layout/$(cell).gds) layout/pins.py
	$(PYTHON_EXE) layout/pins.py $@ $(foreach cell,$(BLOCKS),build/layout/$(cell).gds)

# Simulation netlists of the core and the top, flat, with parallel fingers merged into the
# schematic's devices
build/layout/%.spice: build/layout/%.gds layout/extract.tcl layout/netlist.py cells/%.spice
	rm -f $@ build/layout/$*.merged.spice
	cd build/layout/$* && CELL=$* $(MAGIC_RUN) $(CURDIR)/layout/extract.tcl </dev/null >extract.log 2>&1 \
		|| (tail -20 extract.log; false)
	grep "^$*: extracted" build/layout/$*/extract.log
	$(PYTHON) layout/netlist.py --cell $* build/layout/$*.merged.spice cells/$*.spice $@

# Datasheet pictures of the drawn amplifier and its core
layout-png: doc/rufvga_layout.png doc/rufvga_core_layout.png

doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

doc/rufvga_core_layout.png: build/layout/rufvga_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# Crossings of the supply, temperature and passive ranges, outside CI
CROSSINGS       = ff_hot_lv ss_cold_hv ss_hot_lrc ff_cold_hrc
CROSSING_BENCHES = ac hd3 noise cmfb startup cal

crossings: deps rtl layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  echo "crossing $$corner"; \
	  signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 5 -j 2 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 \
	    || echo "signoff sim at $$corner exited non-zero" >> build/crossings/$$corner.log; \
	  cat build/crossings/$$corner.log; \
	done
	$(MAKE) crossings-table

# The rows judge the nominal run; a failed mismatch run of another bench is listed below the table
crossings-table:
	$(PYTHON) sweeps/spec_table.py --title "Crossings" $(addprefix build/crossings/,$(CROSSINGS)) \
	  --omit "at code [0-6] after calibration" --output build/crossings/table.md; \
	status=$$?; \
	grep -h -e "runs failed" -e "exited non-zero" $(addsuffix .log,$(addprefix build/crossings/,$(CROSSINGS))) \
	  | sed 's/^/- /' | tee -a build/crossings/table.md; \
	exit $$status

# Output conductance a side by source, from an operating point of the schematic at tt, outside CI
gout: deps rtl
	signoff sim sweeps/gout.toml gout --schematic --corner tt --out build/gout

# Calibration with the clock starting 500 ns after rst_n, outside CI
LATE_CORNERS = tt ss_hot ss_cold ff_cold

late-clock: deps rtl layout
	mkdir -p build/late_clock
	for corner in $(LATE_CORNERS); do \
	  echo "late clock at $$corner"; \
	  signoff sim sweeps/late_clock.toml cal_late --corner $$corner -j 2 \
	    --out build/late_clock/$$corner > build/late_clock/$$corner.log 2>&1 \
	    || echo "signoff sim at $$corner exited non-zero" >> build/late_clock/$$corner.log; \
	  cat build/late_clock/$$corner.log; \
	done
	$(MAKE) late-clock-table

late-clock-table:
	$(PYTHON) sweeps/spec_table.py --title "Late clock" $(addprefix build/late_clock/,$(LATE_CORNERS)) \
	  --output build/late_clock/table.md; \
	status=$$?; \
	grep -h -e "runs failed" -e "exited non-zero" $(addsuffix .log,$(addprefix build/late_clock/,$(LATE_CORNERS))) \
	  | sed 's/^/- /' | tee -a build/late_clock/table.md; \
	exit $$status

# HD3 and calibration records on the Verilog-A model, outside CI
# The transistor cal bench runs first at the same corner, nominal and with CAL_SAMPLES seeds if set,
# so that the model's calibration can be read against it.
MODEL_CARD  ?= model/cards/rufvga_$(CORNER).mod
CAL_SAMPLES ?= 0
CAL_RUN     ?= build/run_cal_$(CORNER)
CAL_RUNS     = $(CAL_RUN) $(if $(filter-out 0,$(CAL_SAMPLES)),$(CAL_RUN)_seeds)

model-records: deps rtl model layout
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	mkdir -p build
	for folder in $(CAL_RUNS); do \
	  case $$folder in *_seeds) samples=$(CAL_SAMPLES) ;; *) samples=0 ;; esac; \
	  echo "transistor cal bench at $(CORNER), $$samples mismatch samples"; \
	  signoff sim signoff/rufvga.toml cal --corner $(CORNER) --samples $$samples -j 2 --out $$folder \
	    > $$folder.log 2>&1 || echo "signoff sim cal at $(CORNER) exited non-zero" >> $$folder.log; \
	  tail -n 3 $$folder.log; \
	done
	$(PYTHON) sweeps/model_records.py --card $(MODEL_CARD) --corner $(CORNER) --circuit-run $(CAL_RUNS)

clean:
	rm -rf build
