# ==================================================================================================
# flow/orfs/report.tcl -- routed timing at the slow and fast corners
# ==================================================================================================
# OpenSTA, one session
# env: RES, LOGS, REPORTS (the flow's results, logs, reports), SDC, FLOW_HOME. Prints `name = number`.
set lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(RES)/6_final.odb
# parasitics: the flow's extraction of the routed layout, at both corners; again after the SDC's loads
read_spef $::env(RES)/6_final.spef
# port budgets against the built tree
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(RES)/6_final.spef

# slack: setup (max) and hold (min), every path group, each corner
foreach c {slow fast} {
  foreach {mm name} {max wns min whs} {
    set s [sta::worst_slack -$mm -scene $c]
    # no timed path: an infinite slack is an error, never a pass
    if { ![string is double -strict $s] || abs($s) > 1e6 } {
      error "no timed path at $c ($mm): $s"
    }
    puts [format "%s_%s_ns = %.4f" $name $c $s]
  }
}

# cells: every instance but fillers
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  set m [[$inst getMaster] getName]
  if { ![string match sg13g2_fill_* $m] && ![string match sg13g2_decap_* $m] } { incr cells }
}
puts "cells = $cells"

# CLK itself reaches only the clock gate and the reset synchronizer: a buffer there would toggle
# in power-down
set clk_loads 0
foreach iterm [[$block findNet CLK] getITerms] {
  set inst [$iterm getInst]
  set m [[$inst getMaster] getName]
  set pin [[$iterm getMTerm] getName]
  if { $pin ne "CLK" || !([string match sg13g2_lgcp_* $m] || [string match sg13g2_dfr* $m]) } {
    error "CLK drives [$inst getName] ($m, pin $pin): only the clock gate and flip-flops may load it"
  }
  incr clk_loads
}
puts "clk_loads = $clk_loads"
set die [$block getDieArea]
set um [$block getDbUnitsPerMicron]
puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $um / $um}]]

# detailed route: the router's last count (DRT-0199 before DRT-0198), and its report's markers
set f [open $::env(LOGS)/5_2_route.log]
set log [read $f]
close $f
set done [string first {DRT-0198} $log]
if { $done < 0 } { error "detailed routing did not complete" }
set counts [regexp -all -inline {DRT-0199\]\s+Number of violations = (\d+)\.} [string range $log 0 $done]]
if { ![llength $counts] } { error "no violation count in the detailed router's log" }
set drc [lindex $counts end]
set f [open $::env(REPORTS)/5_route_drc.rpt]
set markers [regexp -all {violation type:} [read $f]]
close $f
if { $markers != $drc } { error "router's count $drc, its report has $markers markers" }
puts "drc_violations = $drc"

# the paths behind the figures, for the log
foreach c {slow fast} {
  report_checks -path_delay max -scenes $c -format end -group_path_count 3
  report_checks -path_delay min -scenes $c -format end -group_path_count 3
}
