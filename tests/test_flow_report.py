import json

import pytest

from thermo import flow_report
from thermo.flow_report import ReportError


def section(corner, check, rows):
    lines = [f"corner {corner} {check}", "Group                                    Slack",
             "-" * 46]
    lines += [f"{group:<36}{slack:>10.4f}" for group, slack in rows]
    return "\n" + "\n".join(lines) + "\n\n"


def corners(slow_hold=0.2893, fast_hold=0.1221):
    return (section("slow", "setup", [("asynchronous", 1198.6433), ("clk", 1928.6556)])
            + section("slow", "hold", [("asynchronous", 800.0461), ("clk", slow_hold)])
            + section("fast", "setup", [("asynchronous", 1199.4823), ("clk", 1929.4708)])
            + section("fast", "hold", [("clk", fast_hold), ("en", 0.1552)]))


POWER = """
==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Startpoint: rst_n (input port clocked by clk)
Path Type: min
Corner: fast

==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
Corner: slow

==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             6.16e-07   5.50e-10   1.25e-07   7.41e-07  58.4%
----------------------------------------------------------------
Total                  7.75e-07   1.33e-07   3.60e-07   1.27e-06 100.0%
                          61.1%      10.5%      28.4%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             9.29e-07   8.22e-10   6.03e-08   9.90e-07  61.9%
----------------------------------------------------------------
Total                  1.18e-06   2.00e-07   2.17e-07   1.60e-06 100.0%
                          74.0%      12.5%      13.6%
"""

DRC = """violation type: Metal Spacing
\tsrcs: net:clk net:VDD
\tbbox = (174.3200, 37.4800) - (174.6200, 37.7000) on Layer Metal3
violation type: Short
\tsrcs: net:n1 net:n2
\tbbox = (10.0000, 10.0000) - (10.2000, 10.2000) on Layer Metal2
"""


NETLIST = """module thermo_controller (chop,
    clk,
    comp,
    mode,
    por_n,
    rst_n,
    result);
 output chop;
 input clk;
 input comp;
 input mode;
 input por_n;
 input rst_n;
 output [16:0] result;

 wire net1;
 wire \\state[0] ;

 sg13g2_buf_1 input1 (.A(comp),
    .X(net1));
 sg13g2_buf_1 input2 (.A(mode),
    .X(net2));
 sg13g2_and2_1 _101_ (.A(por_n),
    .B(rst_n),
    .X(reset_n));
 sg13g2_dfrbpq_1 _102_ (.RESET_B(reset_n),
    .D(net1),
    .Q(\\state[0] ),
    .CLK(clknet_0_clk));
 sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_antennanp ANTENNA_1 (.A(net1));
 sg13g2_fill_2 FILLER_0_0 ();
 assign chop = net2;
endmodule
"""


def test_netlist_figures():
    found = flow_report.netlist_figures(NETLIST)
    assert found == {"cells": 5, "flip_flops": 1, "input_antennas": 0}


@pytest.mark.parametrize("net", flow_report.INPUTS)
def test_antenna_on_an_input_is_found(net):
    text = NETLIST.replace("ANTENNA_1 (.A(net1))", f"ANTENNA_1 (.A({net}))")
    assert flow_report.netlist_figures(text)["input_antennas"] == 1


def test_antennas_on_two_inputs_count_two():
    text = NETLIST.replace(" assign", " sg13g2_antennanp ANTENNA_2 (.A(rst_n));\n assign")
    text = text.replace("ANTENNA_1 (.A(net1))", "ANTENNA_1 (.A(clk))")
    assert flow_report.netlist_figures(text)["input_antennas"] == 2


def test_antenna_behind_an_assign_is_found():
    text = NETLIST.replace("ANTENNA_1 (.A(net1))", "ANTENNA_1 (.A(mode_alias))")
    text = text.replace(" assign", " assign mode_alias = mode;\n assign")
    assert flow_report.netlist_figures(text)["input_antennas"] == 1


def test_netlist_without_an_input_fails():
    text = NETLIST.replace(" input por_n;\n", "")
    with pytest.raises(ReportError, match="no input por_n"):
        flow_report.netlist_figures(text)


def test_garbled_netlist_fails():
    with pytest.raises(ReportError, match="unread statement"):
        flow_report.netlist_figures(NETLIST.replace("sg13g2_fill_2 FILLER_0_0 ();", "sg13g2_fill_2;"))
    with pytest.raises(ReportError, match="no cell pin found on the input clk"):
        flow_report.netlist_figures(NETLIST.replace(".A(clk)", ".A(clk_pad)"))


def test_known_slacks():
    worst = flow_report.corner_slacks(corners())
    assert worst[("slow", "setup")] == pytest.approx(1198.6433)
    assert worst[("slow", "hold")] == pytest.approx(0.2893)
    assert worst[("fast", "setup")] == pytest.approx(1199.4823)
    assert worst[("fast", "hold")] == pytest.approx(0.1221)


@pytest.mark.parametrize("slow_hold, fast_hold", [(0.30, -0.05), (-0.05, 0.30)])
def test_worst_hold_found_at_either_corner(slow_hold, fast_hold):
    worst = flow_report.corner_slacks(corners(slow_hold, fast_hold))
    assert min(worst.values()) == pytest.approx(-0.05)


def test_setup_below_hold_is_the_worst():
    text = corners().replace("1198.6433", "-3.0000")
    assert min(flow_report.corner_slacks(text).values()) == pytest.approx(-3.0)


def test_missing_corner_fails():
    text = corners().split("\ncorner fast hold")[0]
    with pytest.raises(ReportError, match="hold slack at the fast corner"):
        flow_report.corner_slacks(text)


def test_empty_section_fails():
    text = corners() + section("fast", "hold", [])
    with pytest.raises(ReportError, match="twice"):
        flow_report.corner_slacks(text)
    text = corners().replace("clk                                     0.1221\n", "")
    text = text.replace("en                                      0.1552\n", "")
    with pytest.raises(ReportError, match="fast corner"):
        flow_report.corner_slacks(text)


def test_garbled_slack_fails():
    text = corners().replace("0.1221", "n/a")
    with pytest.raises(ReportError, match="unread line"):
        flow_report.corner_slacks(text)


def test_route_violations_count_drc_and_antenna():
    metrics = {"detailedroute__route__drc_errors": 2,
               "detailedroute__antenna__violating__nets": 1}
    assert flow_report.route_violations(DRC, metrics) == 3
    clean = {"detailedroute__route__drc_errors": 0,
             "detailedroute__antenna__violating__nets": 0}
    assert flow_report.route_violations("", clean) == 0


def test_route_report_that_disagrees_fails():
    metrics = {"detailedroute__route__drc_errors": 0,
               "detailedroute__antenna__violating__nets": 0}
    with pytest.raises(ReportError, match="lists 2"):
        flow_report.route_violations(DRC, metrics)
    with pytest.raises(ReportError, match="lack"):
        flow_report.route_violations("", {"detailedroute__route__drc_errors": 0})


def test_leakage_of_each_corner():
    assert flow_report.leakage_w(POWER, "fast") == pytest.approx(2.17e-7)
    assert flow_report.leakage_w(POWER, "slow") == pytest.approx(3.60e-7)


def test_leakage_without_its_table_fails():
    with pytest.raises(ReportError, match="fast corner"):
        flow_report.leakage_w(POWER.rsplit("Corner: fast", 1)[0], "fast")
    with pytest.raises(ReportError, match="report_power"):
        flow_report.leakage_w(POWER.replace("finish report_power", "finish power"), "fast")
    with pytest.raises(ReportError, match="Total row"):
        flow_report.leakage_w(POWER.replace("Total                  1.18e-06", "Total n/a"), "fast")


def write_run(folder, corner_text=None, netlist=NETLIST):
    reports = folder / "reports" / flow_report.PLACE
    logs = folder / "logs" / flow_report.PLACE
    results = folder / "results" / flow_report.PLACE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    if netlist is not None:
        (results / "6_final.v").write_text(netlist)
    if corner_text is not None:
        (reports / "6_corners.rpt").write_text(corner_text)
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "6_finish.rpt").write_text(POWER)
    (logs / "5_2_route.json").write_text(json.dumps(
        {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}))


def test_whole_run(tmp_path):
    write_run(tmp_path, corners())
    found = flow_report.figures(tmp_path)
    assert found["slack_ns"] == pytest.approx(0.1221)
    assert found["hold_slack_ns"] == pytest.approx(0.1221)
    assert found["setup_slack_ns"] == pytest.approx(1198.6433)
    assert found["violations"] == 0
    assert found["leakage_nw"] == pytest.approx(217.0)
    assert found["leakage_slow_nw"] == pytest.approx(360.0)
    assert found["input_antennas"] == 0
    assert found["flip_flops"] == 1


def test_antenna_on_an_input_is_a_violation(tmp_path):
    write_run(tmp_path, corners(), NETLIST.replace("ANTENNA_1 (.A(net1))", "ANTENNA_1 (.A(comp))"))
    found = flow_report.figures(tmp_path)
    assert found["violations"] == 1
    assert found["input_antennas"] == 1


def test_run_without_its_netlist_fails(tmp_path):
    write_run(tmp_path, corners(), netlist=None)
    with pytest.raises(ReportError, match="6_final.v"):
        flow_report.figures(tmp_path)


def test_run_without_its_slack_report_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(ReportError, match="cannot read"):
        flow_report.figures(tmp_path)
    with pytest.raises(SystemExit):
        flow_report.main(["flow_report", str(tmp_path)])
