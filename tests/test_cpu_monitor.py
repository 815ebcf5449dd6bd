# Tests of the CPU time log
import contextlib
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import cpu_monitor  # noqa: E402


def test_longest_and_total_in_either_order():
    print("checking the CPU summary")
    first = {1: ("/r/build/a", 12.0), 2: ("/r/build/b", 30.5)}
    second = {2: ("/r/build/b", 30.5), 1: ("/r/build/a", 12.0)}
    for runs in (first, second):
        last = cpu_monitor.summary(runs, "/r")[-1]
        assert "longest 30.5 s (build/b)" in last
        assert "total 42.5 s" in last
        assert "2 ngspice runs" in last


def test_no_run_is_said_plainly():
    assert cpu_monitor.summary({}, "/r") == ["cpu: no ngspice run was seen"]


@contextlib.contextmanager
def spinning_ngspice(folder):
    """An ngspice run in folder, given a second to use CPU, killed afterwards."""
    deck = folder / "spin.sp"
    deck.write_text("* spin\nr1 a b 1k\nc1 b 0 1n\nv1 a 0 pulse(0 1 0 1n 1n 1u 2u)\n.control\ntran 1n 2m\n.endc\n.end\n")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    try:
        time.sleep(1.0)
        yield process
    finally:
        process.kill()
        process.wait()


def test_a_running_ngspice_is_seen(tmp_path):
    with spinning_ngspice(tmp_path) as process:
        runs = cpu_monitor.ngspice_runs()
        assert process.pid in runs
        assert runs[process.pid][0] == str(tmp_path)
        assert runs[process.pid][1] > 0.1


def test_runs_outside_the_root_are_left_out(tmp_path):
    (tmp_path / "checkout").mkdir()
    with spinning_ngspice(tmp_path) as process:
        assert process.pid in cpu_monitor.ngspice_runs(tmp_path)
        assert process.pid not in cpu_monitor.ngspice_runs(tmp_path / "checkout")


def test_inside():
    assert cpu_monitor.inside("/r/build/a", "/r")
    assert cpu_monitor.inside("/r", "/r")
    assert not cpu_monitor.inside("/rr/build/a", "/r")
    assert not cpu_monitor.inside("/tmp/x", "/r")
    assert cpu_monitor.inside("/tmp/x", None)
