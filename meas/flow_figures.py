"""Figures of the routed sequencer from the flow's reports, its DRC and LVS and its power runs."""

import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ACTIVITIES = ("conversion", "calibration", "powerdown")
SUPPLY_V = 1.8

# cells that pass the clock on unchanged or inverted
CLOCK_REPEATER = re.compile(r"sky130_fd_sc_hd__(clk)?(buf|inv|dlybuf\w*)_\d+$")
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}


class FigureError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    return path.read_text()


def metric(metrics, name, path):
    if name not in metrics:
        raise FigureError(f"{Path(path).name} has no {name}")
    return float(metrics[name])


def key_values(text):
    return dict(re.findall(r"^(\w+) = (.+)$", text, re.M))


# DRC
def drc_items(lyrdb):
    """Items in a KLayout report database, after checking that the deck ran its rules."""
    try:
        root = ElementTree.fromstring(read(lyrdb))
    except ElementTree.ParseError as error:
        raise FigureError(f"{Path(lyrdb).name} cannot be read: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise FigureError(f"{Path(lyrdb).name} is not a DRC report")
    if not categories.findall("category"):
        raise FigureError(f"{Path(lyrdb).name} lists no rules")
    return len(items.findall("item"))


# LVS
def lvs_mismatches(json_path, log_path):
    """Unmatched nets, devices and pins of every circuit that Netgen compared.

    The count must agree with Netgen's own verdict: a match must count nothing and a failed
    match must count something, or the reports are not understood.
    """
    try:
        circuits = json.loads(read(json_path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{Path(json_path).name} cannot be read: {error}") from None
    verdict = read(log_path).rpartition("Final result:")[2]
    if not circuits or not verdict:
        raise FigureError("Netgen gave no result")
    matched = "Circuits match uniquely." in verdict and "Property errors" not in verdict

    count = 0
    for circuit in circuits:
        for key in ("badnets", "badelements"):
            for group in circuit.get(key, []):
                count += max(len(side) for side in group)
        layout_devices, source_devices = (dict(map(tuple, side))
                                          for side in circuit.get("devices", ([], [])))
        for name in layout_devices.keys() | source_devices.keys():
            count += abs(layout_devices.get(name, 0) - source_devices.get(name, 0))
        layout_pins, source_pins = (set(side) for side in circuit.get("pins", ([], [])))
        count += len(layout_pins ^ source_pins)
        layout_nets, source_nets = circuit.get("nets", (0, 0))
        if not circuit.get("badnets") and not circuit.get("badelements"):
            count += abs(layout_nets - source_nets)

    if matched and count:
        raise FigureError(f"Netgen matched the netlists but its report shows {count} mismatches")
    if not matched and not count:
        raise FigureError("Netgen did not match the netlists and its report shows no mismatch")
    return count, matched


# netlist and activity
def netlist_instances(verilog):
    """(cell, {pin: net}) of every instance in a flat gate-level netlist."""
    instances = []
    pattern = re.compile(r"^\s*(sky130_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
    for cell, _, body in pattern.findall(verilog):
        pins = dict(re.findall(r"\.(\w+)\(\s*(\\\S+\s|[\w\[\]]+)\s*\)", body))
        instances.append((cell, {pin: net.strip() for pin, net in pins.items()}))
    return instances


def free_clock_nets(instances, root="clk"):
    """clk and every net that it reaches through buffers and inverters alone."""
    nets = {root}
    grown = True
    while grown:
        grown = False
        for cell, pins in instances:
            if not CLOCK_REPEATER.match(cell):
                continue
            inputs = {net for pin, net in pins.items() if pin not in OUTPUT_PINS}
            outputs = {net for pin, net in pins.items() if pin in OUTPUT_PINS}
            if inputs & nets and not outputs <= nets:
                nets |= outputs
                grown = True
    return nets


def vcd_toggles(vcd, scope=("newt_power_tb", "dut")):
    """Value changes of each net in one scope of a VCD, after the initial dump and before $dumpoff."""
    names = {}
    stack = []
    counts = {}
    lines = iter(read(vcd).splitlines())
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$scope":
            stack.append(words[2])
        elif words[0] == "$upscope":
            stack.pop()
        elif words[0] == "$var" and tuple(stack) == scope:
            names.setdefault(words[3], []).append(words[4])
        elif words[0] == "$enddefinitions":
            break
    if not names:
        raise FigureError(f"{Path(vcd).name} has no nets under {'.'.join(scope)}")

    state = "header"
    for line in lines:
        line = line.strip()
        if not line:
            continue
        if line.startswith("$dumpvars"):
            state = "initial"
        elif line.startswith("$dumpoff"):
            break
        elif line == "$end":
            if state == "initial":
                state = "body"
        elif state == "body" and line[0] != "#":
            ident = line[1:] if line[0] in "01xzXZ" else line.split()[-1]
            counts[ident] = counts.get(ident, 0) + 1
    if state != "body":
        raise FigureError(f"{Path(vcd).name} has no value changes after its initial dump")
    return {name: count for ident, count in counts.items() for name in names.get(ident, [])}


# power
def logic_current_ua(report_path):
    """Supply current in uA from an OpenSTA power report whose activity comes from a VCD."""
    report = read(report_path)
    annotated = re.search(r"^vcd\s+(\d+)$", report, re.M)
    missing = re.search(r"^unannotated\s+(\d+)$", report, re.M)
    total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", report, re.M)
    if not (annotated and missing and total):
        raise FigureError(f"{Path(report_path).name} cannot be read")
    if int(missing[1]) > 0.01 * (int(annotated[1]) + int(missing[1])):
        raise FigureError(f"{Path(report_path).name}: the VCD leaves more than 1% of the pins without activity")
    return float(total[1]) / SUPPLY_V * 1e6


def check_testbench(activity, log_path):
    """The routed netlist must have reached the state of its activity."""
    bench = key_values(read(log_path))
    if bench.get("activity") != activity:
        raise FigureError(f"the {activity} testbench did not finish")
    converted = int(bench.get("codes", 0))
    worst = float(bench.get("worst_code_error_lsb", "inf"))
    if activity == "conversion" and (converted != 64 or worst > 4):
        raise FigureError("the routed netlist did not convert in the conversion testbench")
    if activity == "calibration" and (bench.get("cal_committed") != "1" or bench.get("term_errors") != "0"):
        raise FigureError("the routed netlist did not commit the expected terms in the calibration testbench")
    if activity == "powerdown":
        if bench.get("pd_parked") != "1" or bench.get("pd_output_moves") != "0":
            raise FigureError("the routed netlist did not park quietly in the power-down testbench")
        if converted < 1 or worst > 4:
            raise FigureError("the routed netlist did not convert after power-down")


def main(work, root):
    work = Path(work)
    root = Path(root)
    logs = work / "logs/sky130hd/newt_seq/base"
    reports = work / "reports/sky130hd/newt_seq/base"
    results = work / "results/sky130hd/newt_seq/base"

    # both corners and the derate must have been in force
    final_log = read(logs / "6_report.log")
    for corner in ("slow", "fast"):
        if f"read_liberty -corner {corner}" not in final_log:
            raise FigureError(f"the final report did not load the {corner} corner")
    sdc = read(results / "6_final.sdc")
    for derate in ("-early 0.9500", "-late 1.0500"):
        if f"set_timing_derate {derate}" not in sdc:
            raise FigureError(f"6_final.sdc lost the derate {derate}")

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
        raise FigureError(f"{final_path.name} has no instance classes")
    cells = sum(count for name, count in classes.items() if name not in ("fill_cell", "tap_cell"))
    area = metric(final, "finish__design__core__area", final_path)

    # every clock gate of the RTL must be a dlclkp cell in the routed netlist
    netlist = read(results / "6_final.v")
    instances = netlist_instances(netlist)
    gates = sum(1 for cell, _ in instances if "__dlclkp_" in cell)
    rtl = "".join(read(path) for path in sorted((root / "rtl").glob("*.sv")) if path.name != "newt_cosim.sv")
    if re.search(r"sky130_fd_sc_hd__dlclkp|OPENROAD_CLKGATE", rtl) and gates == 0:
        raise FigureError("the RTL gates its clock but the routed netlist has no dlclkp")

    # clock gate enables
    gate_timing = key_values(read(reports / "clock_gates.rpt"))
    if int(gate_timing.get("clock_gates", -1)) != gates:
        raise FigureError("clock_gates.rpt does not cover every clock gate")

    items = drc_items(work / "drc/newt_seq.lyrdb")
    mismatches, matched = lvs_mismatches(work / "lvs/newt_seq.json", work / "lvs/netgen.log")

    currents = {}
    for activity in ACTIVITIES:
        check_testbench(activity, work / f"power/{activity}.log")
        currents[activity] = logic_current_ua(reports / f"6_power_tt_{activity}.rpt")

    # in power-down only the clock tree ahead of the gates may move
    free = free_clock_nets(instances)
    moved = sorted(name for name, count in vcd_toggles(work / "power/powerdown.vcd").items()
                   if count and name not in free)
    if moved:
        raise FigureError(f"in power-down {len(moved)} nets toggle beyond the free clock tree, "
                          f"for example {', '.join(moved[:5])}")

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations:.0f}")
    print(f"drc_items = {items}")
    print(f"lvs_mismatches = {mismatches}")
    print(f"logic_current_ua = {currents['conversion']:.1f}")
    print(f"logic_current_cal_ua = {currents['calibration']:.1f}")
    print(f"logic_current_pd_ua = {currents['powerdown']:.1f}")
    print(f"clock_gates = {gates}")
    if gates:
        print(f"gate_setup_slack_ns = {float(gate_timing['setup_slack_ns']):.3f}")
        print(f"gate_hold_slack_ns = {float(gate_timing['hold_slack_ns']):.3f}")
    print(f"cell_count = {cells}")
    print(f"core_area_um2 = {area:.1f}")

    if not matched:
        raise FigureError("Netgen did not match the layout with the netlist uniquely")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except FigureError as error:
        sys.exit(f"run.sh: {error}")
