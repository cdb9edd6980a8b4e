#!/usr/bin/env bash
# Sequencer through the stock ORFS flow, with its slack, violations, DRC, LVS and supply current
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

case $work/ in
  "$root/build/"*) ;;
  "$root/"*) echo "run.sh: the work folder must be outside the tracked tree (build/ is fine)" >&2; exit 1 ;;
esac

for tool in make openroad yosys iverilog vvp python3 klayout magic netgen; do
  command -v "$tool" > /dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

flow=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=3)
openroad=(openroad -exit -no_init -no_splash -threads 1)
results=$work/results/sky130hd/newt_seq/base
reports=$work/reports/sky130hd/newt_seq/base
logs=$work/logs/sky130hd/newt_seq/base
tech=$PDK_ROOT/sky130A/libs.tech
export RESULTS_DIR=$results

fail() {
  echo "run.sh: $1" >&2
  [[ -n ${2:-} && -f $2 ]] && tail -20 "$2" >&2
  exit 1
}

# flow, from scratch every time
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/drc" "$work/lvs" "$work/power"
mkdir -p "$work/drc" "$work/lvs/ext" "$work/power"
"${flow[@]}" finish > "$work/flow.log" 2>&1 || fail "the flow failed" "$work/flow.log"

# kit's DRC deck on the routed GDS, on one thread beside the other checks
klayout -b -r "$tech/klayout/drc/sky130A_mr.drc" -rd input="$results/6_final.gds" -rd top_cell=newt_seq \
  -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1 -rd report="$work/drc/newt_seq.lyrdb" \
  > "$work/drc/klayout.log" 2>&1 &
drc=$!
trap 'kill $drc 2> /dev/null || true' EXIT

# LVS of the routed GDS against the powered netlist
export LVS_DIR=$work/lvs/ext
export LVS_GDS=$results/6_final.gds
export LVS_NETLIST=$work/lvs/newt_seq.v
export LVS_LAYOUT=$work/lvs/newt_seq.spice
export LVS_REPORT=$work/lvs/newt_seq.rpt
"${openroad[@]}" "$root/flow/lvs_netlist.tcl" > "$work/lvs/netlist.log" 2>&1 \
  || fail "the powered netlist was not written" "$work/lvs/netlist.log"
(cd "$work/lvs" && magic -dnull -noconsole -rcfile "$tech/magic/sky130A.magicrc" "$root/flow/extract.tcl") \
  < /dev/null > "$work/lvs/extract.log" 2>&1 || fail "the extraction failed" "$work/lvs/extract.log"
grep -q "^exttospice finished" "$work/lvs/extract.log" && [[ -s $LVS_LAYOUT ]] \
  || fail "the extraction wrote no netlist" "$work/lvs/extract.log"
(cd "$work/lvs" && netgen -batch source "$root/flow/lvs.tcl") < /dev/null > "$work/lvs/netgen.log" 2>&1 \
  || fail "Netgen failed" "$work/lvs/netgen.log"

# activities of the routed netlist, in Icarus
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/power/newt_power_tb.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$results/6_final.v" "$root/flow/newt_power_tb.sv" \
  > "$work/power/compile.log" 2>&1 || fail "the power testbench did not compile" "$work/power/compile.log"
for activity in conversion calibration powerdown; do
  vvp -n "$work/power/newt_power_tb.vvp" +activity=$activity +vcd="$work/power/$activity.vcd" \
    > "$work/power/$activity.log" 2>&1 || fail "the $activity testbench failed" "$work/power/$activity.log"
done

# power of each activity at the typical corner, and the clock gates' enable timing
for activity in conversion calibration powerdown; do
  POWER_VCD=$work/power/$activity.vcd POWER_REPORT=$reports/6_power_tt_$activity.rpt \
    "${openroad[@]}" "$root/flow/power.tcl" > "$logs/6_power_$activity.log" 2>&1 \
    || fail "the power analysis of $activity failed" "$logs/6_power_$activity.log"
done
GATE_REPORT=$reports/clock_gates.rpt "${openroad[@]}" "$root/flow/clock_gates.tcl" \
  > "$logs/6_clock_gates.log" 2>&1 || fail "the clock-gate timing failed" "$logs/6_clock_gates.log"

wait $drc || fail "the DRC run failed" "$work/drc/klayout.log"

# figures from the reports
(cd "$root" && python3 -m meas.flow_figures "$work" "$root")
