#!/bin/sh
# ==================================================================================================
# benches/logic.sh -- bench `logic`: the logic's testbenches in Icarus
# ==================================================================================================
# A command bench with no corners.
# RTL: tb/tiq5_logic_tb.sv on the RTL with the kit's cell model of the clock gate; prints
#   `checks = N` and `failures = N`.
# Gate level: the RTL under test synthesised by flow/synth.tcl into the
#   run folder, then tb/tiq5_logic_gate_tb.sv on that netlist with the kit's cell models; and
#   DOUT and SYNC each the Q of a flip-flop in the netlist. Prints `gate_words`, `gate_checks`
#   and `gate_failures`.
# Exits non-zero if a step cannot run, or a count is missing or unparsed.
set -eu
dir=${SIGNOFF_DIR:-build/logic-bench}
mkdir -p "$dir"
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
stdv=$kit/libs.ref/sg13g2_stdcell/verilog
lib=$kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# one `name = N` line of a log, exactly once, or exit
count() {
  n=$(grep -c "^$1 = [0-9][0-9]*\$" "$2" || true)
  [ "$n" = 1 ] || { echo "logic bench: no single '$1 = N' line in $2" >&2; cat "$2" >&2; exit 1; }
  sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2"
}

# --- RTL
iverilog -g2012 -I tb -o "$dir/tb.vvp" -s tiq5_logic_tb tb/tiq5_logic_tb.sv \
  rtl/tiq5_encoder.sv rtl/tiq5_gray2bin.sv rtl/tiq5_logic.sv \
  "$stdv/sg13g2_stdcell.v" "$stdv/sg13g2_udp.v" > "$dir/compile.log" 2>&1 || { cat "$dir/compile.log"; exit 1; }
vvp -n "$dir/tb.vvp" > "$dir/tb.log" 2>&1 || { cat "$dir/tb.log"; exit 1; }
grep '^FAIL' "$dir/tb.log" | head -20 || true
checks=$(count checks "$dir/tb.log")
fails=$(count failures "$dir/tb.log")

# --- Gate level: a missing netlist fails the bench
TMPDIR=/tmp LIB=$lib OUT=$dir yosys -q -c flow/synth.tcl > "$dir/synth.log" 2>&1 || { tail -20 "$dir/synth.log"; exit 1; }
test -s "$dir/tiq5_logic.v" || { echo "logic bench: synthesis wrote no netlist"; exit 1; }
iverilog -g2012 -I tb -o "$dir/gate.vvp" -s tiq5_logic_gate_tb tb/tiq5_logic_gate_tb.sv \
  "$dir/tiq5_logic.v" "$stdv/sg13g2_stdcell.v" "$stdv/sg13g2_udp.v" \
  > "$dir/gate_compile.log" 2>&1 || { cat "$dir/gate_compile.log"; exit 1; }
vvp -n "$dir/gate.vvp" > "$dir/gate.log" 2>&1 || { cat "$dir/gate.log"; exit 1; }
grep '^FAIL' "$dir/gate.log" | head -20 || true
gwords=$(count gate_words "$dir/gate.log")
gchecks=$(count gate_checks "$dir/gate.log")
gfail=$(count gate_failures "$dir/gate.log")

# DOUT and SYNC driven by a flip-flop's Q, with no gate after it
for port in DOUT SYNC; do
  drv=$(awk -v net="$port" '
    /^  [a-z0-9_]+ [^ ]+ \($/ { type = $1 }
    { l = $0; gsub(/[ ,]/, "", l)
      if (l ~ /^\.(Q|Q_N|X|Y|GCLK|L_HI|L_LO)\(/ && l == substr(l, 1, index(l, "(")) net ")")
        print type substr(l, 1, index(l, "(") - 1) }
    /^  assign / { l = $0; gsub(/[ ;]/, "", l); if (l ~ "^assign" net "=") print "assign" }' \
    "$dir/tiq5_logic.v" | tr '\n' ' ')
  gchecks=$((gchecks + 1))
  case "$drv" in
    "sg13g2_dfr"*".Q ") ;;
    *) echo "FAIL $port is driven by '${drv:-nothing}' in the netlist, not by one flip-flop's Q"
       gfail=$((gfail + 1)) ;;
  esac
done
echo "checks = $checks"
echo "failures = $fails"
echo "gate_words = $gwords"
echo "gate_checks = $gchecks"
echo "gate_failures = $gfail"
