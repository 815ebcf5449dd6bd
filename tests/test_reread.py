# Re-read flip count tests
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "reread.py"
CASE = ROOT / "tests" / "cases" / "reread_run"


def run(*folders):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)], capture_output=True, text=True)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_flips_count_only_valid_bits():
    done = run(CASE)
    assert done.returncode == 0, done.stdout
    assert "tt sample 1: 1.32 V -40 C: bits 1110, 0 of 3 valid bits flipped" in done.stdout
    assert "tt sample 1: 1.32 V 125 C: bits 0101, 2 of 3 valid bits flipped" in done.stdout
    assert figures(done.stdout) == {"flips": "2", "reads_without_figure": "0"}


def test_enrolment_at_another_corner_needs_its_condition():
    done = run(CASE)
    assert "ss sample 2: enrolled bits 0011 flags 0000, worst 0 flips" in done.stdout
    assert "ss_sample_2: left out" in done.stdout


def test_stopped_reread_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    post = tmp_path / "run" / "spec" / "read" / "tt_temp_125.0_vdd_1.08_sample_1" / "post.log"
    post.write_text("Error: read_check: read0.txt holds no data\n")
    done = run(tmp_path / "run")
    assert done.returncode == 1
    assert "no re-read at 1.08 V and 125 C" in done.stdout
    assert figures(done.stdout)["reads_without_figure"] == "1"


def test_missing_enrolment_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "read" / "tt_sample_1")
    done = run(tmp_path / "run")
    assert done.returncode == 1
    assert "tt sample 1: no enrolment" in done.stdout


def test_missing_reread_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "read" / "ss_temp_-40.0_vdd_1.32_sample_2")
    done = run(tmp_path / "run")
    assert done.returncode == 1
    assert "ss sample 2: no re-read at 1.32 V and -40 C (not run)" in done.stdout


def test_garbled_bits_fail(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    post = tmp_path / "run" / "spec" / "read" / "tt_temp_-40.0_vdd_1.08_sample_1" / "post.log"
    post.write_text(post.read_text().replace("bits 1100", "bits 11x0"))
    done = run(tmp_path / "run")
    assert done.returncode == 1


def test_unknown_folder_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "spec" / "read" / "tt-notes").mkdir()
    done = run(tmp_path / "run")
    assert done.returncode == 1
    assert "not a corner and sample folder" in done.stdout


def test_no_run_folder_fails(tmp_path):
    done = run(tmp_path / "absent")
    assert done.returncode == 1
