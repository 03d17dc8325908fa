import pytest

from readout import flow

DRC_REPORT = """\
  violation type: Short
    srcs: net:net12 net:net7
    bbox = ( 21.3, 30.1 ) - ( 21.5, 30.4 ) on Layer met1
  violation type: Metal Spacing
    srcs: net:count[3] obs:
    bbox = ( 40.0, 12.2 ) - ( 40.1, 12.5 ) on Layer met2
"""

LAYOUT_DRC = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>npc.2</name></category>
 </categories>
 <items>
{}
 </items>
</report-database>
"""
LAYOUT_MARKER = """\
  <item>
   <category>'npc.2'</category>
   <cell>cds_sequencer</cell>
   <values><value>edge-pair: (31.2,40.1;31.2,40.6)/(31.4,40.6;31.4,40.1)</value></values>
  </item>"""


def corner_log(corner="slow", setup=1.25, hold=0.31, antenna=0, routed=1, unrouted=0,
               constrained=1, cells=86):
    return "\n".join([
        "OpenROAD 26Q2",
        f"result corner {corner}",
        f"result constrained {constrained}",
        f"result setup_slack_ns {setup:.4f}",
        f"result hold_slack_ns {hold:.4f}",
        "Startpoint: in_track (rising edge-triggered flip-flop clocked by clk)",
        f"result antenna_nets {antenna}",
        f"result routed {routed}",
        f"result unrouted_nets {unrouted}",
        f"result cells {cells}",
        "",
    ])


# DRC report

def test_drc_markers_are_counted():
    assert flow.drc_violations(DRC_REPORT) == 2


def test_clean_route_leaves_an_empty_report():
    assert flow.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations("Short at met1 (21.3, 30.1)\n")


def test_layout_drc_items_are_counted():
    assert flow.layout_drc_violations(LAYOUT_DRC.format("\n".join([LAYOUT_MARKER] * 3))) == 3
    assert flow.layout_drc_violations(LAYOUT_DRC.format("")) == 0


@pytest.mark.parametrize("text", [LAYOUT_DRC.format(LAYOUT_MARKER)[:200],
                                  "<report-database><categories/></report-database>",
                                  "npc.2 0\n"])
def test_garbled_layout_drc_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.layout_drc_violations(text)


# Corner results

def test_corner_results_read_back():
    results = flow.corner_results(corner_log("fast", setup=3.0915, hold=-0.0420, antenna=2))
    assert results["corner"] == "fast"
    assert results["setup_slack_ns"] == pytest.approx(3.0915)
    assert results["hold_slack_ns"] == pytest.approx(-0.042)
    assert results["antenna_nets"] == 2
    assert results["cells"] == 86


@pytest.mark.parametrize("line", ["result hold_slack_ns", "result unrouted_nets", "result corner"])
def test_missing_result_fails(line):
    text = "\n".join(row for row in corner_log().splitlines() if not row.startswith(line))
    with pytest.raises(flow.FlowError):
        flow.corner_results(text)


def test_repeated_result_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_results(corner_log() + "result setup_slack_ns 2.0\n")


@pytest.mark.parametrize("value", ["1000000000000000019884624838656.0000", "nan", "-inf", "1.2ns"])
def test_slack_of_no_path_fails(value):
    text = corner_log().replace("result setup_slack_ns 1.2500", f"result setup_slack_ns {value}")
    with pytest.raises(flow.FlowError):
        flow.corner_results(text)


def test_unconstrained_design_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_results(corner_log(constrained=0))


def test_routing_check_failure_counts_as_unrouted():
    assert flow.corner_results(corner_log(routed=0))["unrouted_nets"] == 1
    assert flow.corner_results(corner_log(routed=0, unrouted=3))["unrouted_nets"] == 3


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_over_corners(order):
    slacks = {"slow": (-0.20, 0.60), "fast": (3.10, 0.25)}
    corners = [flow.corner_results(corner_log(name, *slacks[name])) for name in order]
    assert flow.worst(corners, "setup_slack_ns") == pytest.approx(-0.20)
    assert flow.worst(corners, "hold_slack_ns") == pytest.approx(0.25)


# Bench logs

def test_bench_count():
    log = "sequencer bench, HOLD_COUNTS 200\nFAIL 1544.0 ns, count 150: az is 1\nfailures = 3\n"
    assert flow.bench_count(log, "failures") == 3


@pytest.mark.parametrize("log", ["sequencer bench, HOLD_COUNTS 200\n",
                                 "failures = 0\nfailures = 0\n",
                                 "failures = -1\n"])
def test_bench_that_did_not_finish_fails(log):
    with pytest.raises(flow.FlowError):
        flow.bench_count(log, "failures")


# Whole report

def write_run(folder, drc=DRC_REPORT, slow=None, fast=None):
    (folder / "drc.rpt").write_text(drc)
    (folder / "drc.lyrdb").write_text(LAYOUT_DRC.format(LAYOUT_MARKER))
    (folder / "slow.log").write_text(slow or corner_log("slow", setup=1.66, hold=0.64, antenna=1))
    (folder / "fast.log").write_text(fast or corner_log("fast", setup=3.09, hold=0.26, antenna=1))
    (folder / "bench.log").write_text("failures = 0\n")
    (folder / "reset.log").write_text("unknowns = 2\n")
    return ["--drc", str(folder / "drc.rpt"), "--layout-drc", str(folder / "drc.lyrdb"),
            "--corner", str(folder / "slow.log"), "--corner", str(folder / "fast.log"),
            "--netlist-bench", str(folder / "bench.log"), "--netlist-reset", str(folder / "reset.log")]


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines())


def test_report(tmp_path, capsys):
    assert flow.main(write_run(tmp_path)) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["drc_violations"] == "2"
    assert printed["layout_drc_violations"] == "1"
    assert printed["antenna_violations"] == "1"
    assert printed["violations"] == "4"
    assert float(printed["setup_slack_ns"]) == pytest.approx(1.66)
    assert float(printed["hold_slack_ns"]) == pytest.approx(0.26)
    assert float(printed["hold_slack_slow_ns"]) == pytest.approx(0.64)
    assert printed["netlist_failures"] == "0"
    assert printed["netlist_unknowns"] == "2"


def test_missing_report_fails(tmp_path, capsys):
    arguments = write_run(tmp_path)
    (tmp_path / "drc.rpt").unlink()
    assert flow.main(arguments) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_one_corner_twice_fails(tmp_path):
    assert flow.main(write_run(tmp_path, fast=corner_log("slow"))) == 1


@pytest.mark.parametrize("unrouted", [(3, 0), (0, 3)])
def test_unrouted_nets_count_as_violations(tmp_path, capsys, unrouted):
    slow = corner_log("slow", setup=1.66, hold=0.64, unrouted=unrouted[0])
    fast = corner_log("fast", setup=3.09, hold=0.26, unrouted=unrouted[1])
    assert flow.main(write_run(tmp_path, drc="", slow=slow, fast=fast)) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["unrouted_nets"] == "3"
    # no router or antenna marker: the layout's one marker and the three nets
    assert printed["violations"] == "4"
