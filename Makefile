KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB_TT := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
VENV := build/venv
PYTHON := $(VENV)/bin/python3
VENV_READY := $(VENV)/installed
export TMPDIR := /tmp

# benches call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv logic xschem test signoff loop crossings edges clean

all: logic

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

logic: build/logic/trim_logic.sp

build/logic/trim_logic.json: rtl/trim_logic.sv scripts/synth_trim.ys
	mkdir -p build/logic
	sed 's#{LIB}#$(LIB_TT)#g' scripts/synth_trim.ys > build/logic/synth.ys
	yosys -q -l build/logic/synth.log -s build/logic/synth.ys

build/logic/trim_logic.sp: build/logic/trim_logic.json scripts/netlist_logic.py
	/usr/bin/python3 scripts/netlist_logic.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice trim_logic $@

# Leaf cell netlists from the xschem schematics, each a .subckt in its symbol's port order
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bias vga_ctrl vga_interp vga_core vga_amp det setpoint integ

xschem: $(LEAVES:%=build/xschem/%.spice)

# xschem carries on past a missing symbol and only marks it in the netlist, so each netlist is
# read for that before it is kept.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/xschem/new
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o $(CURDIR)/build/xschem/new -N $*.spice $< > build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; false)
	! grep "IS MISSING" build/xschem/new/$*.spice
	grep -q "^\.subckt $* " build/xschem/new/$*.spice
	mv build/xschem/new/$*.spice $@

test: $(VENV_READY)
	$(PYTHON) -m pytest -q tests

signoff: logic xschem layout model $(VENV_READY)
	signoff run signoff/homagc.toml

LOOP_RUN := build/signoff/homagc.sim.loop/spec/loop/tt

loop: logic xschem layout $(VENV_READY)
	signoff sim signoff/homagc.toml loop --corner tt --samples 0
	PYTHONPATH=. $(PYTHON) scripts/plot_loop.py $(LOOP_RUN)/loop_wave.txt build/loop_tt.png

# Each block's shortest bench at the crossings of the ranges, outside CI; one bench's corners in turn.
CROSSING_BENCHES := startup vga_gain vga_ac detector stability loop
CROSSING_CORNERS := ss_cold_rc_typical ff_hot_low_supply ss_cold_rc_low ff_hot_rc_high

crossings: logic xschem layout $(VENV_READY)
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSING_CORNERS); do \
	      signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	        --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1 \
	        || echo "$$bench $$corner: failed"; \
	    done ) & \
	done; wait
	grep -h "^row\|failed" build/crossings/*.log || true

# The loop at both ends of the common-mode range and of the beat band, at 4 and 224 mVpp and every
# corner; CI runs each row at its worst corner only. A failed run is kept in the table. The three
# benches run side by side, each through the corners in turn.
EDGES_CORNERS := tt ss_cold ff_hot
EDGES_JOBS := 2

edges: logic xschem layout model $(VENV_READY)
	rm -rf build/edges
	mkdir -p build/edges
	git describe --always --dirty > build/edges/commit
	for bench in common_mode beat_low beat_high; do \
	  if [ $$bench = common_mode ]; then shift="--at cm_shift=-0.1,0.1"; else shift=""; fi; \
	  ( for corner in $(EDGES_CORNERS); do \
	      signoff sim signoff/homagc.toml $$bench --corner $$corner --samples 0 -j $(EDGES_JOBS) \
	        $$shift --at level=0.004,0.224 --out build/edges/$$bench.$$corner \
	        > build/edges/$$bench.$$corner.log 2>&1 || echo "$$bench $$corner: failed"; \
	    done ) & \
	done; wait
	$(PYTHON) scripts/edges_table.py build/edges "$$(cat build/edges/commit)" > doc/edges.rst

clean:
	rm -rf build

# Drawn vga_core and setpoint: Magic writes the GDS that signoff/homagc_core.toml and
# signoff/homagc_setpoint.toml judge
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout:
	mkdir -p build/layout
	rm -f build/layout/vga_core.gds build/layout/setpoint.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vga_core.tcl < /dev/null > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; false)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/setpoint.tcl < /dev/null > build/layout/setpoint.log 2>&1 || (tail -20 build/layout/setpoint.log; false)
	test -s build/layout/vga_core.gds
	test -s build/layout/setpoint.gds

# The set-point cell is wide and low, so its picture is drawn at its own size.
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/vga_core.gds doc/vga_core_layout.png
	$(PYTHON_EXE) -c "import sys; sys.path.insert(0, 'layout'); import plot_layout; \
	  plot_layout.main('build/layout/setpoint.gds', 'doc/setpoint_layout.png', 1800, 470)"

# Datasheet plots and generated tables from finished sign-off runs
DATASHEET_RUN := build/signoff/homagc
DATASHEET_CORE_RUN := build/signoff/homagc_core
DATASHEET_SETPOINT_RUN := build/signoff/homagc_setpoint
DATASHEET_PLOT_OPTIONS :=

.PHONY: datasheet

datasheet: $(VENV_READY)
	PYTHONPATH=. $(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUN) doc $(DATASHEET_PLOT_OPTIONS)
	PYTHONPATH=. $(PYTHON) scripts/datasheet_rows.py --run signoff/homagc.toml $(DATASHEET_RUN) \
	  --run signoff/homagc_core.toml $(DATASHEET_CORE_RUN) \
	  --run signoff/homagc_setpoint.toml $(DATASHEET_SETPOINT_RUN) --output doc/datasheet_rows.rst
	$(PYTHON) scripts/datasheet_tables.py $(DATASHEET_RUN) doc/datasheet_rssi.rst doc/datasheet_model.rst

# Verilog-A loop model, compiled for ngspice
.PHONY: model

model: build/model/homagc_loop.osdi

build/model/homagc_loop.osdi: model/homagc_loop.va
	mkdir -p build/model
	openvaf $< -o $@

# trim_logic through the stock OpenROAD flow, with the figures that the flow bench prints
.PHONY: flow

flow:
	mkdir -p build/flow
	sh scripts/flow.sh > build/flow/figures.txt || (cat build/flow/figures.txt; false)
	cat build/flow/figures.txt
