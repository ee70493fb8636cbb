KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB_TT := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all logic test signoff loop clean

all: logic

logic: build/logic/trim_logic.sp

build/logic/trim_logic.json: rtl/trim_logic.sv scripts/synth_trim.ys
	mkdir -p build/logic
	sed 's#{LIB}#$(LIB_TT)#g' scripts/synth_trim.ys > build/logic/synth.ys
	yosys -q -l build/logic/synth.log -s build/logic/synth.ys

build/logic/trim_logic.sp: build/logic/trim_logic.json scripts/netlist_logic.py
	$(PYTHON) scripts/netlist_logic.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice trim_logic $@

test:
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run signoff/homagc.toml

LOOP_RUN := build/signoff/homagc.sim.loop/spec/loop/tt

loop: logic
	signoff sim signoff/homagc.toml loop --corner tt
	PYTHONPATH=. $(PYTHON) scripts/plot_loop.py $(LOOP_RUN)/loop_wave.txt build/loop_tt.png

clean:
	rm -rf build
