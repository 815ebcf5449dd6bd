# gorkey dies bench tests
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dies_bench  # noqa: E402
import model_params  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import hamming  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case_pairs(name, count=8):
    return dies_bench.parse_pairs((CASES / name).read_text(), count)


# Pairs

def test_pairs_cover_every_cell_once():
    print("the 128 pairs hold each of the 256 addresses exactly once, the same on every call")
    plan = dies_bench.pair_plan()
    assert len(plan) == 128
    assert sorted(address for pair in plan for address in pair) == list(range(256))
    assert dies_bench.pair_plan() == plan
    assert dies_bench.pair_plan(seed=7) != plan


def test_pairs_missing_or_repeating_a_cell_fail():
    print("a plan that repeats a cell, or leaves one out, must fail")
    plan = dies_bench.pair_plan()
    repeated = [(plan[0][0], plan[1][1])] + plan[1:]
    with pytest.raises(dies_bench.DiesError):
        dies_bench.check_pairs(repeated)
    with pytest.raises(dies_bench.DiesError):
        dies_bench.check_pairs(plan[:-1])


# Model reads

def test_model_read_is_parsed():
    print("reading the 8 pairs of the enrolment case")
    pairs = case_pairs("dies_enrol.log")
    assert pairs[0] == (pytest.approx(0.712), pytest.approx(0.801), 1, 0)
    assert [pair[3] for pair in pairs] == [0, 0, 1, 0, 0, 1, 0, 0]


def test_garbled_or_short_model_read_fails():
    print("a pair line cut short, or fewer pairs than read, must fail")
    with pytest.raises(dies_bench.DiesError, match="garbled"):
        case_pairs("dies_garbled.log", 4)
    with pytest.raises(dies_bench.DiesError, match="not 9"):
        case_pairs("dies_enrol.log", 9)
    with pytest.raises(dies_bench.DiesError):
        dies_bench.parse_pairs("pair 0.7 nan 1 0\n", 1)


def test_flips_count_only_valid_enrolled_bits():
    print("the re-read flips pairs 1, 2, 5 and 6, of which 2 and 5 were flagged at enrolment")
    enrolment = [pair[2:] for pair in case_pairs("dies_enrol.log")]
    reread = [pair[2:] for pair in case_pairs("dies_reread.log")]
    assert dies_bench.count_flips(enrolment, reread) == (6, 2)
    assert dies_bench.count_flips(enrolment, enrolment) == (6, 0)
    with pytest.raises(dies_bench.DiesError):
        dies_bench.count_flips(enrolment, reread[:-1])


def test_flagged_share():
    print("2 of 8 pairs flagged in each read is 25 %")
    enrolment = [pair[2:] for pair in case_pairs("dies_enrol.log")]
    reread = [pair[2:] for pair in case_pairs("dies_reread.log")]
    assert dies_bench.flagged_share([enrolment]) == pytest.approx(25.0)
    assert dies_bench.flagged_share([enrolment, reread, [(1, 0)] * 8]) == pytest.approx(100 * 4 / 24)
    with pytest.raises(dies_bench.DiesError):
        dies_bench.flagged_share([[]])


def test_responses_read_back_by_hamming(tmp_path):
    print("two dies written as a responses CSV give hamming.py's distance and the bench's own flip count")
    plan = [(2 * index, 2 * index + 1) for index in range(8)]
    enrolment, reread = case_pairs("dies_enrol.log"), case_pairs("dies_reread.log")
    flipped = [(first, second, 1 - bit, flag) for first, second, bit, flag in enrolment]
    reads = {"1": {hamming.ENROL: enrolment, "low_cold": reread}, "2": {hamming.ENROL: flipped, "low_cold": flipped}}
    path = tmp_path / "responses.csv"
    dies_bench.write_responses(path, reads, plan, "test")
    found = dies_bench.statistics(path)
    assert found["mean_hd"] == pytest.approx(1.0)
    assert found["valid_flips"] == 2
    assert found["flagged_pct"] == pytest.approx(25.0)
    assert "89.0000" in path.read_text().splitlines()[2]


def test_garbled_responses_fail(tmp_path):
    print("a responses CSV with a garbled bit must fail")
    path = tmp_path / "responses.csv"
    dies_bench.write_responses(path, {"1": {hamming.ENROL: case_pairs("dies_enrol.log")}}, [(0, 1)] * 8, "test")
    path.write_text(path.read_text().replace(",1,0,89.0000", ",x,0,89.0000"))
    with pytest.raises(dies_bench.DiesError):
        dies_bench.statistics(path)


# Draws and headers

def test_missing_draw_fails():
    print("the case log lacks the load's factuo")
    devices = {("cell", 0, "xcell"): ("xdut.xarray.xrow0.xcell0.xcell", "n", {}),
               ("row", 0, "xload"): ("xdut.xarray.xrow0.xload", "p", {})}
    text = (CASES / "dies_draws.log").read_text()
    drawn = dies_bench.read_draws(text, {key: devices[key] for key in [("cell", 0, "xcell")]})
    assert drawn[("cell", 0, "xcell")]["delvto"] == pytest.approx(15.739121433e-3)
    with pytest.raises(model_params.ParameterError, match="xload"):
        dies_bench.read_draws(text, devices)


def test_die_header_switches_to_mismatch_with_the_seed():
    print("every kit section with a mismatch twin is switched, the diodes stay, and the seed is the die's")
    text = dies_bench.die_header((CASES / "dies_header.spice").read_text(), 1005)
    lines = text.splitlines()
    assert any(line.endswith("cornerMOSlv.lib mos_tt_mismatch") for line in lines)
    assert any(line.endswith("cornerRES.lib res_typ_mismatch") for line in lines)
    assert any(line.endswith("cornerDIO.lib dio_tt") for line in lines)
    assert ".option seed=1005 method=trap reltol=1e-4 abstol=1e-10" in lines
    assert dies_bench.die_header(text, 1006).count("seed=1006") == 1


def test_condition_header_and_its_faults():
    print("the supply and temperature lines are replaced once, and a header without them fails")
    text = (CASES / "dies_header.spice").read_text()
    hot = dies_bench.condition_header(text, 1.08, 125)
    assert ".temp 125" in hot.splitlines() and ".param vdd=1.08" in hot.splitlines()
    with pytest.raises(dies_bench.DiesError, match=".temp"):
        dies_bench.condition_header(text.replace(".temp 27\n", ""), 1.08, 125)
    with pytest.raises(dies_bench.DiesError):
        dies_bench.die_header(text.replace("mos_tt", "mos_nokit"), 1001)


def test_aout_map_needs_every_cell(tmp_path):
    print("the aout map of a full plan has 256 lines, and a short plan fails")
    plan = dies_bench.pair_plan()
    pairs = [(0.5 + first / 1000, 0.5 + second / 1000, 1, 0) for first, second in plan]
    path = tmp_path / "aout.txt"
    dies_bench.write_aout(path, plan, pairs, "test")
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert len(lines) == 256 and lines[3] == ["3", "0.503000"]
    with pytest.raises(dies_bench.DiesError):
        dies_bench.write_aout(path, plan[:-1], pairs[:-1], "test")
