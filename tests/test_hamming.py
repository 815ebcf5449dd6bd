# Tests of the response statistics
import subprocess
import sys
from pathlib import Path

import pytest

MODEL = Path(__file__).resolve().parent.parent / "model"
sys.path.insert(0, str(MODEL))
import hamming  # noqa: E402

HEADER = "die,condition,pair,first,second,bit,flag,difference_mv"
BITS = 128


def ones_at(positions, bits=BITS):
    return [int(index in positions) for index in range(bits)]


def rows(die, condition, bits, flags):
    lines = []
    for pair, (bit, flag) in enumerate(zip(bits, flags)):
        size = 2.0 if flag else 40.0
        lines.append(f"{die},{condition},{pair},{2 * pair},{2 * pair + 1},{bit},{flag},{size if bit else -size}")
    return lines


def write(tmp_path, reads, name="responses.csv"):
    """A responses file from {die: {condition: (bits, flags)}}, or from bits alone for an enrolment."""
    lines = [HEADER]
    for die, conditions in reads.items():
        if not isinstance(conditions, dict):
            conditions = {"enrol": (conditions, [0] * len(conditions))}
        for condition, (bits, flags) in conditions.items():
            lines += rows(die, condition, bits, flags)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(path):
    return dict(hamming.statistics(hamming.read_responses(path)))


# Known answers

def test_dies_apart_by_32_bits(tmp_path):
    found = figures(write(tmp_path, {"1": ones_at(range(32)), "2": [0] * BITS}))
    assert found["mean_hd"] == pytest.approx(0.25)
    assert found["hd_std"] == pytest.approx(0.0)
    assert found["hd_histogram_0.2500_0.2812"] == 1
    assert found["dies"] == 2 and found["pairs"] == BITS


def test_die_of_ones(tmp_path):
    found = figures(write(tmp_path, {"1": [1] * BITS}))
    assert found["uniformity"] == pytest.approx(1.0)
    assert found["mean_hd"] is None
    assert found["reliability"] is None


def test_three_dies(tmp_path):
    found = figures(write(tmp_path, {"a": [0] * BITS, "b": ones_at(range(32)), "c": ones_at(range(96))}))
    assert found["mean_hd"] == pytest.approx(0.5)
    assert found["hd_std"] == pytest.approx((2 * 0.25 ** 2 / 3) ** 0.5)
    assert found["hd_least"] == pytest.approx(0.25)
    assert found["hd_greatest"] == pytest.approx(0.75)
    assert found["hd_histogram_0.2500_0.2812"] == 1
    assert found["hd_histogram_0.5000_0.5312"] == 1
    assert found["hd_histogram_0.7500_0.7812"] == 1
    assert found["uniformity"] == pytest.approx((0 + 0.25 + 0.75) / 3)


def test_histogram_edges():
    bins = hamming.histogram([0.0, 3 / BITS, 4 / BITS, 1.0], BITS)
    assert len(bins) == 32
    assert bins[0] == (0.0, 4 / BITS, 2)
    assert bins[1][2] == 1
    assert bins[-1] == (124 / BITS, 1.0, 1)


def test_reread_with_valid_and_flagged_flips(tmp_path):
    flags = ones_at(range(100, 110))
    enrolled = ones_at(range(0, 128, 2))
    again = list(enrolled)
    for position in (1, 2, 3, 100, 101):
        again[position] ^= 1
    found = figures(write(tmp_path, {"1": {"enrol": (enrolled, flags), "1p08V_m40C": (again, [0] * BITS)}}))
    assert found["reliability"] == pytest.approx(1 - 5 / 128)
    assert found["reliability_valid"] == pytest.approx(1 - 3 / 118)
    assert found["valid_flips"] == 3
    assert found["flagged_flips"] == 2
    assert found["flagged_pct"] == pytest.approx(100 * 10 / 128)


def test_reread_flags_do_not_count(tmp_path):
    # Validity comes from the enrolment, so flags raised only in the re-read change nothing
    enrolled = [0] * BITS
    again = ones_at({5})
    found = figures(write(tmp_path, {"1": {"enrol": (enrolled, [0] * BITS), "hot": (again, [1] * BITS)}}))
    assert found["valid_flips"] == 1
    assert found["flagged_flips"] == 0


def test_aliasing(tmp_path):
    dies = {str(die): ones_at({0} | ({2} if die < 1 else set())) for die in range(4)}
    found = figures(write(tmp_path, dies))
    assert found["aliasing_greatest"] == pytest.approx(1.0)
    assert found["aliasing_least"] == pytest.approx(0.0)
    assert found["aliasing_mean"] == pytest.approx((1 + 0.25) / BITS)
    assert found["aliasing_std"] > 0


# Worst and least in both orders

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_uniformity_extremes(tmp_path, order):
    bits = {"a": [1] * BITS, "b": ones_at(range(32))}
    found = figures(write(tmp_path, {die: bits[die] for die in order}))
    assert found["uniformity"] == pytest.approx(0.625)
    assert found["uniformity_least"] == pytest.approx(0.25)
    assert found["uniformity_greatest"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_worst_reread(tmp_path, order):
    enrolled = [0] * BITS
    again = {"cold": ones_at({1}), "hot": ones_at({1, 2, 3, 4})}
    flags = [0] * BITS
    reads = {"enrol": (enrolled, flags)}
    reads.update({condition: (again[condition], flags) for condition in order})
    found = figures(write(tmp_path, {"7": reads}))
    assert found["reliability"] == pytest.approx(1 - 5 / 256)
    assert found["reliability_worst"] == pytest.approx(1 - 4 / 128)
    assert found["reliability_worst_read"] == "die 7 hot"
    assert found["valid_flips_worst"] == 4
    assert found["valid_flips"] == 5


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_die_of_valid_flips(tmp_path, order):
    flags = [0] * BITS
    reads = {"a": {"enrol": ([0] * BITS, flags), "hot": (ones_at({9}), flags)},
             "b": {"enrol": ([0] * BITS, flags), "hot": (ones_at({9, 10}), flags)}}
    found = figures(write(tmp_path, {die: reads[die] for die in order}))
    assert found["valid_flips_worst"] == 2
    assert found["valid_flips_worst_read"] == "die b hot"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_flagged_share_extremes(tmp_path, order):
    reads = {"a": {"enrol": ([0] * BITS, ones_at(range(32)))}, "b": {"enrol": ([0] * BITS, [0] * BITS)}}
    found = figures(write(tmp_path, {die: reads[die] for die in order}))
    assert found["flagged_pct"] == pytest.approx(12.5)
    assert found["flagged_pct_greatest"] == pytest.approx(25.0)


# Command line

def test_command_prints_figures(tmp_path, capsys):
    path = write(tmp_path, {"1": ones_at(range(32)), "2": [0] * BITS})
    assert hamming.main([str(path)]) == 0
    out = capsys.readouterr()
    lines = dict(line.split(" = ") for line in out.out.splitlines())
    assert float(lines["mean_hd"]) == pytest.approx(0.25)
    assert lines["reliability"] == "none"
    assert "no re-read" in out.err


def test_command_exit_status(tmp_path):
    run = subprocess.run([sys.executable, str(MODEL / "hamming.py"), str(tmp_path / "nothing.csv")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "can't read" in run.stderr
    run = subprocess.run([sys.executable, str(MODEL / "hamming.py")], capture_output=True, text=True)
    assert run.returncode == 2


# Missing and garbled inputs

def good_lines():
    lines = [HEADER]
    for die in ("1", "2"):
        lines += rows(die, "enrol", ones_at({0, 2}, 4), [0, 0, 1, 0])
        lines += rows(die, "1p32V_125C", [0, 0, 0, 0], [0, 0, 0, 0])
    return lines


def fails(tmp_path, lines, message):
    path = tmp_path / "bad.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(hamming.ResponseError, match=message):
        hamming.read_responses(path)
    assert hamming.main([str(path)]) == 1


def test_good_lines_pass(tmp_path):
    path = tmp_path / "good.csv"
    path.write_text("# four pairs\n" + "\n".join(good_lines()) + "\n")
    found = figures(path)
    assert found["pairs"] == 4 and found["rereads"] == 1
    assert found["valid_flips"] == 2
    assert found["flagged_flips"] == 2


def test_empty_file_fails(tmp_path):
    fails(tmp_path, [], "empty file")
    fails(tmp_path, ["# nothing"], "empty file")


def test_header_alone_fails(tmp_path):
    fails(tmp_path, [HEADER], "no responses")


@pytest.mark.parametrize("column", ["die", "condition", "pair", "bit", "flag", "difference_mv"])
def test_missing_column_fails(tmp_path, column):
    lines = good_lines()
    position = HEADER.split(",").index(column)
    cut = [",".join(field for index, field in enumerate(line.split(",")) if index != position) for line in lines]
    fails(tmp_path, cut, f"no column {column}")


@pytest.mark.parametrize("field, value, message", [
    (2, "x", "pair 'x' is not an integer"),
    (2, "128", "outside 0 to 127"),
    (3, "256", "outside 0 to 255"),
    (5, "2", "bit 2 is outside"),
    (6, "yes", "flag 'yes' is not an integer"),
    (7, "abc", "not a number"),
    (7, "nan", "difference_mv is nan"),
    (7, "", "not a number"),
    (0, "", "empty die"),
])
def test_garbled_value_fails(tmp_path, field, value, message):
    lines = good_lines()
    fields = lines[3].split(",")
    fields[field] = value
    lines[3] = ",".join(fields)
    fails(tmp_path, lines, message)


def test_short_row_fails(tmp_path):
    lines = good_lines()
    lines[2] = lines[2].rsplit(",", 1)[0]
    fails(tmp_path, lines, "7 fields, not 8")


def test_missing_pair_fails(tmp_path):
    lines = good_lines()
    del lines[11]
    fails(tmp_path, lines, "die 2 lacks pair 2 in enrol")


def test_missing_pair_of_reread_fails(tmp_path):
    lines = good_lines()
    del lines[-1]
    fails(tmp_path, lines, "die 2 lacks pair 3 in 1p32V_125C")


def test_pair_order_fails(tmp_path):
    lines = good_lines()
    lines[10], lines[11] = lines[11], lines[10]
    fails(tmp_path, lines, "another order")


def test_other_addresses_fail(tmp_path):
    lines = good_lines()
    lines[9] = lines[9].replace("enrol,0,0,1,", "enrol,0,0,9,")
    fails(tmp_path, lines, "other addresses for pair 0")


def test_extra_pair_fails(tmp_path):
    lines = good_lines()
    lines.append("2,enrol,4,8,9,0,0,-40.0")
    fails(tmp_path, lines, "die 2 has pair 4 in enrol")


def test_repeated_pair_fails(tmp_path):
    lines = good_lines()
    lines.insert(2, lines[1])
    fails(tmp_path, lines, "pair 0 twice")


def test_missing_reread_fails(tmp_path):
    lines = [line for line in good_lines() if not line.startswith("2,1p32V")]
    fails(tmp_path, lines, "die 2 has no 1p32V_125C read")


def test_missing_enrolment_fails(tmp_path):
    lines = [line for line in good_lines() if not line.startswith("1,enrol")]
    fails(tmp_path, lines, "die 1 has no enrol read")


def test_figures_without_reread_or_second_die(tmp_path):
    with_reread = {"1": {"enrol": ([0] * BITS, [0] * BITS), "hot": ([0] * BITS, [0] * BITS)}}
    names = [name for name, _ in hamming.statistics(hamming.read_responses(write(tmp_path, with_reread)))]
    found = hamming.statistics(hamming.read_responses(write(tmp_path, {"1": [0] * BITS}, "alone.csv")))
    assert [name for name, _ in found] == names
    assert dict(found)["valid_flips"] is None
