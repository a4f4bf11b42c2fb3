#!/bin/sh
# Bench `logic` (command, no corners): the logic's SystemVerilog testbench (tb/tiq5_logic_tb.sv)
# on the RTL with the kit's cell model of the clock gate, in Icarus. Prints `checks = N` and
# `failures = N`; exits non-zero if it cannot compile or run, or prints no failure count.
set -eu
dir=${SIGNOFF_DIR:-build/logic-bench}
mkdir -p "$dir"
stdv=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
iverilog -g2012 -o "$dir/tb.vvp" -s tiq5_logic_tb tb/tiq5_logic_tb.sv \
  rtl/tiq5_encoder.sv rtl/tiq5_gray2bin.sv rtl/tiq5_logic.sv \
  "$stdv/sg13g2_stdcell.v" "$stdv/sg13g2_udp.v" > "$dir/compile.log" 2>&1 || { cat "$dir/compile.log"; exit 1; }
vvp -n "$dir/tb.vvp" > "$dir/tb.log" 2>&1 || { cat "$dir/tb.log"; exit 1; }
grep -E '^(checks|failures) = [0-9]+$' "$dir/tb.log"
grep -q '^failures = [0-9]*$' "$dir/tb.log"
