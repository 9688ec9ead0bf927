#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow: slacks, route violations and the routed netlist
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
  echo "flow/run.sh: give a work folder or set SIGNOFF_DIR" >&2
  exit 2
fi
work=$(realpath -m "$work")
case "$work/" in
  "$root"/ | "$root"/flow/* | "$root"/rtl/*)
    echo "flow/run.sh: the work folder $work lies in the source tree" >&2
    exit 2 ;;
esac
mkdir -p "$work"

export PDK=ihp-sg13g2
export TMPDIR=/tmp TERM=${TERM:-dumb}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# stock flow, from synthesis to the final report
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow/run.sh: flow took $(( $(date +%s) - start )) s" >&2

# figures and netlist from the final database, both corners loaded
cat > "$work/figures.tcl" <<'TCL'
set results $::env(WORK)/results/ihp-sg13g2/seq/base
set logs $::env(WORK)/logs/ihp-sg13g2/seq/base
set libs $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
report_parasitic_annotation -report_unannotated

# The flow rewrites the SDC, so we check that both derates came through.
set sdc_file [open $results/6_final.sdc]
set sdc [read $sdc_file]
close $sdc_file
foreach {early_late factor} {early 0.95 late 1.05} {
  if {![regexp -line "^set_timing_derate -$early_late (\\S+)\$" $sdc -> value]
      || abs($value - $factor) > 1e-6} {
    error "no $early_late derate of $factor on all delays in 6_final.sdc"
  }
}

# every port and endpoint constrained
if {![check_setup -verbose]} {
  error "check_setup finds unconstrained ports or endpoints"
}

# worst slacks over both corners
set setup {}
set hold {}
foreach corner {slow fast} {
  set corner_setup [worst_slack -corner $corner -max]
  set corner_hold [worst_slack -corner $corner -min]
  puts "corner $corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
  lappend setup $corner_setup
  lappend hold $corner_hold
}
foreach value [concat $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "no timed path: slack $value"
  }
}
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3

# detailed-route violations from the router's metrics
set metrics_file [open $logs/5_2_route.json]
set metrics [read $metrics_file]
close $metrics_file
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)\s*[,\}]} $metrics -> drc]} {
  error "no detailed-route violation count in 5_2_route.json"
}
set antenna [check_antennas]
if {![string is integer -strict $antenna]} {
  error "check_antennas gave '$antenna'"
}
puts "detailed-route violations $drc, antenna violations $antenna"

puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = [expr {$drc + $antenna}]"

# routed netlist for ngspice, with the port order of the synthesised one
write_cdl -masters $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl \
  $results/6_final.cdl
set ports {clk rst_n pd code0 code1 code2 code3 code4 vlr0 vlr1 vlr2 vlr3 vlr4 vlr5
  en_ref en_mir en_reg filt bits0 bits1 bits2 bits3 bits4 vlr_q0 vlr_q1 vlr_q2 vlr_q3 vlr_q4 vlr_q5
  ready VDD VSS}

# Bus ports lose their brackets. Inner names also lose escapes and the dollar sign, which
# ngspice may read as a comment.
proc spice_name {name} {
  if {[regexp {^(\w+)\[(\d+)\]$} $name -> base bit]} {
    return $base$bit
  }
  return [string map {"\\\[" _ "\\\]" _ "$" _ "\[" _ "\]" _} $name]
}

set cdl_file [open $results/6_final.cdl]
set cdl [string map {"\n+" ""} [read $cdl_file]]
close $cdl_file
set lines [list "* routed sequencer, written by OpenROAD's write_cdl from 6_final.odb"]
set seen [dict create]
set ends 0
foreach line [split $cdl "\n"] {
  if {[regexp {^\s*(\*|$)} $line]} {
    continue
  }
  set fields [regexp -all -inline {\S+} $line]
  switch -regexp -- [string tolower [lindex $fields 0]] {
    {^\.subckt$} {
      set found [lsort [lmap port [lrange $fields 2 end] {spice_name $port}]]
      if {$found ne [lsort $ports]} {
        error "routed ports {$found} differ from {[lsort $ports]}"
      }
      lappend lines ".subckt seq [join $ports]"
    }
    {^\.ends$} {
      lappend lines ".ends seq"
      set ends 1
    }
    {^x} {
      set nodes {}
      foreach node [lrange $fields 0 end-1] {
        set name [spice_name $node]
        if {[dict exists $seen $name] && [dict get $seen $name] ne $node} {
          error "$node and [dict get $seen $name] both become $name"
        }
        dict set seen $name $node
        lappend nodes $name
      }
      lappend lines "[join $nodes] [lindex $fields end]"
    }
    default {
      error "unexpected CDL line: $line"
    }
  }
}
if {!$ends || [llength $lines] < 10} {
  error "the CDL netlist is incomplete"
}
set spice_file [open $::env(WORK)/seq_routed.spice w]
puts $spice_file [join $lines "\n"]
close $spice_file
TCL

if ! WORK="$work" openroad -no_init -no_splash -exit "$work/figures.tcl" > "$work/figures.log" 2>&1; then
  tail -n 20 "$work/figures.log" >&2
  echo "flow/run.sh: timing or netlist failed, see $work/figures.log" >&2
  exit 1
fi

# only the figures reach signoff, each exactly once
status=0
for name in setup_slack_ns hold_slack_ns route_violations; do
  line=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$work/figures.log" || true)
  if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
    echo "flow/run.sh: no single figure $name in $work/figures.log" >&2
    status=1
  else
    echo "$line"
  fi
done
exit $status
