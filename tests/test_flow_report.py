# gorkey flow report tests
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def run_report(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), *map(str, arguments)],
                          capture_output=True, text=True)


# Corner figures
def test_corner_known_answer():
    figures = report.corner_figures(case("flow_sta_slow.log"))
    assert figures["setup_slack_ns"] == 298.2156
    assert figures["hold_slack_ns"] == 0.5388
    assert all(figures[name] == 0 for name in report.CORNER_FIGURES if name.endswith("_violations"))


def test_negative_slack_stays_negative():
    figures = report.corner_figures(case("flow_sta_negative.log"))
    assert figures["setup_slack_ns"] == -12.507
    assert figures["hold_slack_ns"] == 0.0412
    assert figures["max_slew_violations"] == 2
    assert figures["max_fanout_violations"] == 1
    assert figures["antenna_violations"] == 1


@pytest.mark.parametrize("name", ["flow_sta_cut.log", "flow_sta_garbled.log"])
def test_broken_corner_fails(name):
    with pytest.raises(report.ReportError):
        report.corner_figures(case(name))


def test_repeated_or_infinite_figure_fails():
    text = case("flow_sta_fast.log")
    with pytest.raises(report.ReportError):
        report.corner_figures(text + "corner_hold_slack_ns = 0.9\n")
    with pytest.raises(report.ReportError):
        report.corner_figures(text.replace("= 299.1516", "= inf"))
    with pytest.raises(report.ReportError):
        report.corner_figures(text.replace("corner_max_cap_violations = 0", "corner_max_cap_violations = 0.5"))


# Worst of two corners
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(order):
    texts = {"slow": case("flow_sta_slow.log"), "fast": case("flow_sta_fast.log")}
    corners = {corner: report.corner_figures(texts[corner]) for corner in order}
    assert report.worst(corners, "setup_slack_ns") == 298.2156
    assert report.worst(corners, "hold_slack_ns") == 0.1909


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_negative_corner_wins_in_both_orders(order):
    texts = {"slow": case("flow_sta_negative.log"), "fast": case("flow_sta_fast.log")}
    corners = {corner: report.corner_figures(texts[corner]) for corner in order}
    assert report.worst(corners, "setup_slack_ns") == -12.507
    assert report.worst(corners, "hold_slack_ns") == 0.0412


# Routing and netlist counts
def test_drc_takes_last_router_count_or_higher_report():
    assert report.drc_count(case("flow_route_drc.rpt"), case("flow_route.log")) == (3, 3, 2)
    assert report.drc_count(case("flow_route_drc.rpt"), "[INFO DRT-0199]   Number of violations = 0.\n") == (2, 0, 2)
    assert report.drc_count("", "[INFO DRT-0199]   Number of violations = 0.\n") == (0, 0, 0)


def test_route_log_without_count_fails():
    with pytest.raises(report.ReportError):
        report.drc_count(case("flow_route_drc.rpt"), case("flow_sta_fast.log"))


def test_cell_count_known_answer():
    assert report.cell_count(case("flow_netlist.v")) == 3


def test_cut_netlist_fails():
    text = case("flow_netlist.v")
    with pytest.raises(report.ReportError):
        report.cell_count(text.replace("endmodule", ""))
    with pytest.raises(report.ReportError):
        report.cell_count("module gorkey_sequencer(clk);\nendmodule\n")


@pytest.mark.parametrize("negative", ["slow", "fast"])
def test_flow_figures_known_answer(negative):
    corners = {corner: report.corner_figures(case("flow_sta_negative.log" if corner == negative else "flow_sta_fast.log"))
               for corner in report.CORNERS}
    figures = report.flow_figures(corners, case("flow_route_drc.rpt"), case("flow_route.log"),
                                  case("flow_netlist.v"), case("flow_netlist.v"))
    assert figures["setup_slack_ns"] == -12.507
    assert figures["hold_slack_ns"] == 0.0412
    # routing 3, slew 2, fanout 1, antenna 1 and placement 1
    assert figures["violations"] == 8
    assert figures["cells"] == 3


# Bench counts
def test_bench_count_known_answer():
    assert report.bench_count(case("flow_bench.log"), "failures") == 3


def test_bench_count_fails_on_stop_or_missing_line():
    with pytest.raises(report.ReportError):
        report.bench_count(case("flow_bench_stopped.log"), "failures")
    with pytest.raises(report.ReportError):
        report.bench_count(case("flow_bench.log"), "unknown_outputs")
    with pytest.raises(report.ReportError):
        report.bench_count(case("flow_bench.log").replace("failures = 3", "failures = three"), "failures")


# Command line
def test_command_line_flow(tmp_path):
    shutil.copy(CASES / "flow_sta_slow.log", tmp_path / "sta_slow.log")
    shutil.copy(CASES / "flow_sta_negative.log", tmp_path / "sta_fast.log")
    result = run_report("flow", tmp_path, CASES / "flow_route_drc.rpt", CASES / "flow_route.log",
                        CASES / "flow_netlist.v", CASES / "flow_netlist.v")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "setup_slack_ns = -12.5070" in lines
    assert "hold_slack_ns = 0.0412" in lines
    assert "violations = 8" in lines


def test_command_line_missing_report_fails(tmp_path):
    shutil.copy(CASES / "flow_sta_slow.log", tmp_path / "sta_slow.log")
    result = run_report("flow", tmp_path, CASES / "flow_route_drc.rpt", CASES / "flow_route.log",
                        CASES / "flow_netlist.v", CASES / "flow_netlist.v")
    assert result.returncode != 0
    assert "sta_fast.log" in result.stderr
    assert not [line for line in result.stdout.splitlines() if line.startswith(("setup_", "hold_", "violations"))]


def test_command_line_bench():
    result = run_report("bench", CASES / "flow_bench.log", "failures")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 3\n"
    result = run_report("bench", CASES / "flow_bench_stopped.log", "failures")
    assert result.returncode != 0
    assert result.stdout == ""
    result = run_report("bench", CASES / "flow_missing.log", "failures")
    assert result.returncode != 0
