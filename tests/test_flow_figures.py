import json

import pytest

from meas.flow_figures import (FigureError, drc_items, free_clock_nets, logic_current_ua, lvs_mismatches,
                     netlist_instances, vcd_toggles)


def lyrdb(tmp_path, items, rules=("m1.1", "m3.6")):
    categories = "".join(f"<category><name>{rule}</name></category>" for rule in rules)
    body = "".join(f"<item><category>'{rule}'</category></item>" for rule in items)
    path = tmp_path / "drc.lyrdb"
    path.write_text(f"<report-database><categories>{categories}</categories>"
                    f"<items>{body}</items></report-database>")
    return path


def test_drc_counts_items(tmp_path):
    assert drc_items(lyrdb(tmp_path, [])) == 0
    assert drc_items(lyrdb(tmp_path, ["m1.1", "m1.1", "m3.6"])) == 3


def test_drc_fails_without_rules_or_report(tmp_path):
    with pytest.raises(FigureError, match="no rules"):
        drc_items(lyrdb(tmp_path, [], rules=()))
    with pytest.raises(FigureError, match="missing"):
        drc_items(tmp_path / "none.lyrdb")
    (tmp_path / "log.lyrdb").write_text("Writing report database")
    with pytest.raises(FigureError, match="cannot be read"):
        drc_items(tmp_path / "log.lyrdb")


def netgen(tmp_path, verdict, badnets=(), source_devices=3):
    top = {"name": ["top", "top"], "nets": [5, 5], "badelements": [], "badnets": list(badnets),
           "devices": [[["inv", 3]], [["inv", source_devices]]], "pins": [["A", "Y"], ["A", "Y"]]}
    (tmp_path / "lvs.json").write_text(json.dumps([{"pins": [["1", "2"], ["1", "2"]]}, top]))
    (tmp_path / "netgen.log").write_text(f"Final result: \n{verdict}\n")
    return tmp_path / "lvs.json", tmp_path / "netgen.log"


def test_lvs_match_counts_nothing(tmp_path):
    assert lvs_mismatches(*netgen(tmp_path, "Circuits match uniquely.")) == (0, True)


def test_lvs_counts_unmatched_nets_and_devices(tmp_path):
    group = [[["n1", []], ["n2", []]], [["m1", []], ["m2", []], ["m3", []]]]
    assert lvs_mismatches(*netgen(tmp_path, "Netlists do not match.", [group])) == (3, False)
    assert lvs_mismatches(*netgen(tmp_path, "Netlists do not match.", source_devices=1)) == (2, False)


def test_lvs_verdict_and_count_must_agree(tmp_path):
    with pytest.raises(FigureError, match="shows no mismatch"):
        lvs_mismatches(*netgen(tmp_path, "Netlists do not match."))
    with pytest.raises(FigureError, match="matched"):
        lvs_mismatches(*netgen(tmp_path, "Circuits match uniquely.", source_devices=2))
    with pytest.raises(FigureError, match="match"):
        lvs_mismatches(*netgen(tmp_path, "Circuits match uniquely.\nProperty errors were found."))


NETLIST = """
 sky130_fd_sc_hd__clkbuf_4 root (.A(clk), .X(clknet_0_clk));
 sky130_fd_sc_hd__dlclkp_1 \\gate.latch  (.CLK(clknet_0_clk), .GATE(enable), .GCLK(gated));
 sky130_fd_sc_hd__clkbuf_2 leaf (.A(gated), .X(clknet_0_gated));
 sky130_fd_sc_hd__dfrtn_1 \\state$_DFF_  (.CLK_N(clknet_0_gated), .D(next), .Q(state));
"""


def test_free_clock_stops_at_the_gate():
    instances = netlist_instances(NETLIST)
    assert [cell for cell, _ in instances][1] == "sky130_fd_sc_hd__dlclkp_1"
    assert free_clock_nets(instances) == {"clk", "clknet_0_clk"}


def test_vcd_toggles_after_the_initial_dump(tmp_path):
    vcd = tmp_path / "a.vcd"
    vcd.write_text("$scope module newt_power_tb $end\n$scope module dut $end\n"
                   "$var wire 1 ! clk $end\n$var wire 4 \" code [3:0] $end\n$upscope $end\n"
                   "$scope module cell $end\n$var wire 1 # inner $end\n$upscope $end\n$upscope $end\n"
                   "$enddefinitions $end\n#0\n$dumpvars\n0!\nb0000 \"\n0#\n$end\n"
                   "#10\n1!\nb0101 \"\n1#\n#20\n0!\n$dumpoff\nx!\nbx \"\n$end\n")
    assert vcd_toggles(vcd) == {"clk": 2, "code": 1}


def test_current_from_power_report(tmp_path):
    report = tmp_path / "power.rpt"
    report.write_text("vcd          990\nunannotated     5\n"
                      "Total                1.0e-05 8.0e-06 1.0e-09 1.8e-05 100.0%\n")
    assert logic_current_ua(report) == pytest.approx(10.0)
    report.write_text("vcd          900\nunannotated   100\n"
                      "Total                1.0e-05 8.0e-06 1.0e-09 1.8e-05 100.0%\n")
    with pytest.raises(FigureError, match="without activity"):
        logic_current_ua(report)
    report.write_text("Total 1.8e-05\n")
    with pytest.raises(FigureError, match="cannot be read"):
        logic_current_ua(report)
