#!/bin/sh
# trim_logic self-checking bench and reset test in Icarus
set -eu
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -o "$out/trim_logic_tb.vvp" rtl/trim_logic.sv tb/trim_logic_tb.sv
vvp -n "$out/trim_logic_tb.vvp" > "$out/trim_logic_tb.log"
cat "$out/trim_logic_tb.log"
grep -q '^unknown_outputs = ' "$out/trim_logic_tb.log"
