# Tests of the run cost report
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import run_cost  # noqa: E402

REPORT = """No. of Data Rows : 2869
Total iterations = 12823
Transient iterations = 12000
Transient timepoints = 4000
Accepted timepoints = 3000
Rejected timepoints = 1000
Transient analysis time = 12.5
"""


def test_known_report():
    iterations, rejected, seconds = run_cost.row(run_cost.cost(REPORT))
    assert iterations == pytest.approx(4.0)
    assert rejected == pytest.approx(0.25)
    assert seconds == pytest.approx(12.5)


def test_accepted_and_rejected_not_swapped():
    swapped = REPORT.replace("Accepted timepoints = 3000", "Accepted timepoints = 1000").replace(
        "Rejected timepoints = 1000", "Rejected timepoints = 3000")
    iterations, rejected, _ = run_cost.row(run_cost.cost(swapped))
    assert iterations == pytest.approx(12.0)
    assert rejected == pytest.approx(0.75)


def test_last_report_counts():
    later = REPORT.replace("12000", "24000").replace("3000", "6000").replace("12.5", "30")
    iterations, _, seconds = run_cost.row(run_cost.cost(REPORT + later))
    assert iterations == pytest.approx(4.0)
    assert seconds == pytest.approx(30)


def test_log_without_report():
    assert run_cost.cost("No. of Data Rows : 10\n") is None


def test_partial_report_fails():
    with pytest.raises(run_cost.CostError):
        run_cost.cost("Transient iterations = 100\n")


def test_garbled_number_fails():
    with pytest.raises(run_cost.CostError):
        run_cost.cost(REPORT.replace("Rejected timepoints = 1000", "Rejected timepoints = many"))


def test_missing_input_fails(tmp_path, capsys):
    assert run_cost.main([str(tmp_path / "nothing")]) == 2
    assert run_cost.main([str(tmp_path)]) == 2
    assert run_cost.main([]) == 2


def test_folder_of_runs(tmp_path, capsys):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "run.log").write_text(REPORT)
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "run.log").write_text("No. of Data Rows : 10\n")
    assert run_cost.main([str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "4.00 it/point" in output
    assert "1 of 2 runs" in output
