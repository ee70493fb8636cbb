KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB_TT := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
VENV := build/venv
PYTHON := $(VENV)/bin/python3
VENV_READY := $(VENV)/installed
export TMPDIR := /tmp

# benches call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv logic test signoff loop crossings clean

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

test: $(VENV_READY)
	$(PYTHON) -m pytest -q tests

signoff: logic layout $(VENV_READY)
	signoff run signoff/homagc.toml

LOOP_RUN := build/signoff/homagc.sim.loop/spec/loop/tt

loop: logic layout $(VENV_READY)
	signoff sim signoff/homagc.toml loop --corner tt --samples 0
	PYTHONPATH=. $(PYTHON) scripts/plot_loop.py $(LOOP_RUN)/loop_wave.txt build/loop_tt.png

# Each block's shortest bench at the crossings of the ranges, outside CI; one bench's corners in turn.
CROSSING_BENCHES := startup vga_gain vga_ac detector stability loop
CROSSING_CORNERS := ss_cold_rc_typical ff_hot_low_supply ss_cold_rc_low ff_hot_rc_high

crossings: logic layout $(VENV_READY)
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSING_CORNERS); do \
	      signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	        > build/crossings/$$bench.$$corner.log 2>&1 || echo "$$bench $$corner: failed"; \
	    done ) & \
	done; wait
	grep -h "^row\|failed" build/crossings/*.log || true

clean:
	rm -rf build

# Drawn vga_core: Magic writes the GDS that signoff/homagc_core.toml judges
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout:
	mkdir -p build/layout
	rm -f build/layout/vga_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vga_core.tcl < /dev/null > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; false)
	test -s build/layout/vga_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/vga_core.gds doc/vga_core_layout.png
