#!/usr/bin/env bash
# Sequencer through the stock ORFS flow, with its slack, violations and supply current
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

case $work/ in
  "$root/build/"*) ;;
  "$root/"*) echo "run.sh: the work folder must be outside the tracked tree (build/ is fine)" >&2; exit 1 ;;
esac

for tool in make openroad yosys iverilog vvp python3; do
  command -v "$tool" > /dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

flow=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=3)
results=$work/results/sky130hd/newt_seq/base
reports=$work/reports/sky130hd/newt_seq/base
logs=$work/logs/sky130hd/newt_seq/base

fail() {
  echo "run.sh: $1" >&2
  [[ -n ${2:-} && -f $2 ]] && tail -20 "$2" >&2
  exit 1
}

# flow, from scratch every time
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
"${flow[@]}" finish > "$work/flow.log" 2>&1 || fail "the flow failed" "$work/flow.log"

# activity of the routed netlist converting, in Icarus
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/newt_power_tb.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$results/6_final.v" "$root/flow/newt_power_tb.sv" \
  > "$work/newt_power_tb.log" 2>&1 || fail "the power testbench did not compile" "$work/newt_power_tb.log"
vvp -n "$work/newt_power_tb.vvp" +vcd="$work/newt_power.vcd" >> "$work/newt_power_tb.log" 2>&1 \
  || fail "the power testbench failed" "$work/newt_power_tb.log"

# power at the typical corner
POWER_VCD=$work/newt_power.vcd "${flow[@]}" run RUN_SCRIPT="$root/flow/power.tcl" \
  RUN_LOG_NAME_STEM=6_power > /dev/null 2>&1 || fail "the power analysis failed" "$logs/6_power.log"

# figures from the flow's own reports
python3 - "$logs" "$reports" "$results" "$work/newt_power_tb.log" <<'PY'
import json, re, sys
from pathlib import Path

logs, reports, results, bench_log = map(Path, sys.argv[1:])

def fail(message):
    sys.exit(f"run.sh: {message}")

def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()

def metric(metrics, name, path):
    if name not in metrics:
        fail(f"{path.name} has no {name}")
    return float(metrics[name])

# both corners and the derate must have been in force
final_log = read(logs / "6_report.log")
for corner in ("slow", "fast"):
    if f"read_liberty -corner {corner}" not in final_log:
        fail(f"the final report did not load the {corner} corner")
sdc = read(results / "6_final.sdc")
for derate in ("-early 0.9500", "-late 1.0500"):
    if f"set_timing_derate {derate}" not in sdc:
        fail(f"6_final.sdc lost the derate {derate}")

# the testbench must have converted throughout
bench = dict(re.findall(r"^(\w+) = (\S+)$", read(bench_log), re.M))
if int(bench.get("codes", 0)) != 64 or float(bench.get("worst_code_error_lsb", "inf")) > 4:
    fail("the routed netlist did not convert in the power testbench")

final_path = logs / "6_report.json"
final = json.loads(read(final_path))
route_path = logs / "5_2_route.json"
route = json.loads(read(route_path))

setup = metric(final, "finish__timing__setup__ws", final_path)
hold = metric(final, "finish__timing__hold__ws", final_path)
violations = metric(route, "detailedroute__route__drc_errors", route_path) \
    + metric(route, "detailedroute__antenna__violating__nets", route_path)
# cells without fill and taps
classes = {key.split(":", 1)[1]: int(value) for key, value in final.items()
           if key.startswith("finish__design__instance__count__class:")}
if not classes:
    fail(f"{final_path.name} has no instance classes")
cells = sum(count for name, count in classes.items() if name not in ("fill_cell", "tap_cell"))
area = metric(final, "finish__design__core__area", final_path)

# power: nearly every pin must take its activity from the VCD
power = read(reports / "6_power_tt.rpt")
annotated = re.search(r"^vcd\s+(\d+)$", power, re.M)
missing = re.search(r"^unannotated\s+(\d+)$", power, re.M)
total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", power, re.M)
if not (annotated and missing and total):
    fail("6_power_tt.rpt cannot be read")
if int(missing[1]) > 0.01 * (int(annotated[1]) + int(missing[1])):
    fail("the VCD leaves more than 1% of the pins without activity")
current = float(total[1]) / 1.8 * 1e6

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"violations = {violations:.0f}")
print(f"logic_current_ua = {current:.1f}")
print(f"cell_count = {cells}")
print(f"core_area_um2 = {area:.1f}")
PY
