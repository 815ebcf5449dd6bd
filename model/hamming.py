#!/usr/bin/env python3
# gorkey response statistics
import csv
import math
import sys
from pathlib import Path

COLUMNS = ("die", "condition", "pair", "first", "second", "bit", "flag", "difference_mv")
ENROL = "enrol"
PAIRS = 128
CELLS = 256
HISTOGRAM_BINS = 32

USAGE = """usage: python3 model/hamming.py RESPONSES.csv

RESPONSES.csv has the header die,condition,pair,first,second,bit,flag,difference_mv
and one row a pair of each read. condition is "enrol" for the enrolment read and the
re-read's name (for example 1p08V_m40C) otherwise. Every die must hold the same reads,
each with the same pairs in the same order. Lines that begin with # are left out.
The figures are printed as name = value lines, progress goes to standard error."""


class ResponseError(Exception):
    pass


class Read:
    def __init__(self):
        self.pairs = []
        self.bits = []
        self.flags = []
        self.differences = []


class Responses:
    def __init__(self, reads):
        self.reads = reads
        self.dies = list(reads)
        self.conditions = [condition for condition in reads[self.dies[0]] if condition != ENROL]
        self.pairs = reads[self.dies[0]][ENROL].pairs

    def enrolment(self, die):
        return self.reads[die][ENROL]


def parse_int(text, name, low, high, where):
    try:
        value = int(text)
    except ValueError:
        raise ResponseError(f"{where}: {name} {text!r} is not an integer") from None
    if not low <= value <= high:
        raise ResponseError(f"{where}: {name} {value} is outside {low} to {high}")
    return value


def parse_row(fields, where):
    die, condition = fields["die"], fields["condition"]
    if not die or not condition:
        raise ResponseError(f"{where}: empty die or condition")
    pair = parse_int(fields["pair"], "pair", 0, PAIRS - 1, where)
    first = parse_int(fields["first"], "first", 0, CELLS - 1, where)
    second = parse_int(fields["second"], "second", 0, CELLS - 1, where)
    bit = parse_int(fields["bit"], "bit", 0, 1, where)
    flag = parse_int(fields["flag"], "flag", 0, 1, where)
    try:
        difference = float(fields["difference_mv"])
    except ValueError:
        raise ResponseError(f"{where}: difference_mv {fields['difference_mv']!r} is not a number") from None
    if not math.isfinite(difference):
        raise ResponseError(f"{where}: difference_mv is {difference}")
    return die, condition, (pair, first, second), bit, flag, difference


def read_responses(path):
    """Every die's reads from a responses CSV, checked for equal pairs in equal order."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ResponseError(f"can't read {path}: {error}") from None

    # Drop comment and blank lines, keeping the line numbers
    numbered = [(number, line) for number, line in enumerate(text.splitlines(), 1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise ResponseError(f"{path}: empty file")
    rows = list(csv.reader(line for _, line in numbered))

    # Check the header
    header = [name.strip() for name in rows[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ResponseError(f"{path}:{numbered[0][0]}: no column {', '.join(missing)}")
    index = {name: header.index(name) for name in COLUMNS}
    if len(rows) < 2:
        raise ResponseError(f"{path}: no responses below the header")

    # Collect the reads of every die
    reads = {}
    for (number, _), row in zip(numbered[1:], rows[1:]):
        where = f"{path}:{number}"
        if len(row) != len(header):
            raise ResponseError(f"{where}: {len(row)} fields, not {len(header)}")
        fields = {name: row[index[name]].strip() for name in COLUMNS}
        die, condition, pair, bit, flag, difference = parse_row(fields, where)
        read = reads.setdefault(die, {}).setdefault(condition, Read())
        if any(known[0] == pair[0] for known in read.pairs):
            raise ResponseError(f"{where}: die {die} has pair {pair[0]} twice in {condition}")
        read.pairs.append(pair)
        read.bits.append(bit)
        read.flags.append(flag)
        read.differences.append(difference)

    check_reads(path, reads)
    return Responses(reads)


def check_reads(path, reads):
    """Fail unless every die has the same reads, each with the first die's enrolment pairs."""
    dies = list(reads)
    for die in dies:
        if ENROL not in reads[die]:
            raise ResponseError(f"{path}: die {die} has no {ENROL} read")
    reference_die = dies[0]
    reference = reads[reference_die][ENROL].pairs
    conditions = set(reads[reference_die])
    for die in dies:
        for condition in conditions - set(reads[die]):
            raise ResponseError(f"{path}: die {die} has no {condition} read, die {reference_die} has")
        for condition in set(reads[die]) - conditions:
            raise ResponseError(f"{path}: die {die} has a {condition} read, die {reference_die} has none")
        for condition, read in reads[die].items():
            if read.pairs == reference:
                continue
            numbers = [pair[0] for pair in read.pairs]
            expected = [pair[0] for pair in reference]
            lacking = [number for number in expected if number not in numbers]
            if lacking:
                raise ResponseError(f"{path}: die {die} lacks pair {lacking[0]} in {condition}")
            extra = [number for number in numbers if number not in expected]
            if extra:
                raise ResponseError(f"{path}: die {die} has pair {extra[0]} in {condition}, "
                                    f"die {reference_die} has not")
            if numbers != expected:
                raise ResponseError(f"{path}: die {die} has its pairs in another order in {condition}")
            other = next(pair for pair, known in zip(read.pairs, reference) if pair != known)
            raise ResponseError(f"{path}: die {die} reads other addresses for pair {other[0]} in {condition}")


def distance(first, second):
    """Fractional Hamming distance of two equal-length bit lists."""
    return sum(a != b for a, b in zip(first, second)) / len(first)


def mean(values):
    return sum(values) / len(values)


def spread(values):
    """Population standard deviation, so a single value gives 0."""
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / len(values))


def uniformity(responses):
    """Share of ones of each die's enrolment, in die order."""
    return [mean(responses.enrolment(die).bits) for die in responses.dies]


def inter_distances(responses):
    """Fractional distance between the enrolments of every pair of dies."""
    dies = responses.dies
    return [distance(responses.enrolment(dies[i]).bits, responses.enrolment(dies[j]).bits)
            for i in range(len(dies)) for j in range(i + 1, len(dies))]


def histogram(distances, bits, width=None):
    """Counts of the distances in bins a whole number of bits wide, as (low, high, count) fractions.

    Each bin holds its low edge, and the last one holds its high edge too.
    """
    width = width or max(1, bits // HISTOGRAM_BINS)
    bins = math.ceil(bits / width)
    counts = [0] * bins
    for value in distances:
        counts[min(bins - 1, round(value * bits) // width)] += 1
    return [(index * width / bits, min((index + 1) * width, bits) / bits, count)
            for index, count in enumerate(counts)]


def intra_distances(responses):
    """Each re-read against its die's enrolment: (die, condition, flips, valid flips, valid bits, flagged flips)."""
    found = []
    for die in responses.dies:
        enrolment = responses.enrolment(die)
        for condition in responses.conditions:
            reread = responses.reads[die][condition]
            flips = valid_flips = valid = 0
            for enrolled, again, flag in zip(enrolment.bits, reread.bits, enrolment.flags):
                flips += enrolled != again
                if not flag:
                    valid += 1
                    valid_flips += enrolled != again
            found.append((die, condition, flips, valid_flips, valid, flips - valid_flips))
    return found


def aliasing(responses):
    """Share of dies giving 1 at each pair position."""
    columns = zip(*(responses.enrolment(die).bits for die in responses.dies))
    return [mean(column) for column in columns]


def flagged_shares(responses):
    """Share of each die's enrolment pairs that are flagged."""
    return [mean(responses.enrolment(die).flags) for die in responses.dies]


def statistics(responses):
    """Every figure as an ordered list of (name, value), with None where the responses can't give one."""
    bits = len(responses.pairs)
    figures = [("dies", len(responses.dies)), ("pairs", bits), ("rereads", len(responses.conditions))]

    # Uniformity
    ones = uniformity(responses)
    figures += [("uniformity", mean(ones)), ("uniformity_least", min(ones)), ("uniformity_greatest", max(ones))]

    # Uniqueness
    distances = inter_distances(responses)
    if distances:
        figures += [("mean_hd", mean(distances)), ("hd_std", spread(distances)),
                    ("hd_least", min(distances)), ("hd_greatest", max(distances))]
        figures += [(f"hd_histogram_{low:.4f}_{high:.4f}", count)
                    for low, high, count in histogram(distances, bits) if count]
    else:
        figures += [(name, None) for name in ("mean_hd", "hd_std", "hd_least", "hd_greatest")]

    # Reliability
    intra = intra_distances(responses)
    if intra:
        worst = max(intra, key=lambda found: found[2])
        figures += [("reliability", 1 - mean([found[2] / bits for found in intra])),
                    ("reliability_worst", 1 - worst[2] / bits),
                    ("reliability_worst_read", f"die {worst[0]} {worst[1]}")]
        valid = sum(found[4] for found in intra)
        valid_flips = sum(found[3] for found in intra)
        # Weight each re-read by its die's valid bits, because the dies differ in how many they have
        figures.append(("reliability_valid", 1 - valid_flips / valid if valid else None))
        worst_valid = max(intra, key=lambda found: found[3])
        figures += [("valid_flips", valid_flips), ("valid_flips_worst", worst_valid[3]),
                    ("valid_flips_worst_read", f"die {worst_valid[0]} {worst_valid[1]}"),
                    ("flagged_flips", sum(found[5] for found in intra))]
    else:
        figures += [(name, None) for name in ("reliability", "reliability_worst", "reliability_worst_read",
                                              "reliability_valid", "valid_flips", "valid_flips_worst",
                                              "valid_flips_worst_read", "flagged_flips")]

    # Bit aliasing
    shares = aliasing(responses)
    figures += [("aliasing_mean", mean(shares)), ("aliasing_std", spread(shares)),
                ("aliasing_least", min(shares)), ("aliasing_greatest", max(shares))]

    # Flagged pairs
    flagged = flagged_shares(responses)
    figures += [("flagged_pct", 100 * mean(flagged)), ("flagged_pct_greatest", 100 * max(flagged))]
    return figures


def format_value(value):
    if value is None:
        return "none"
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def main(arguments):
    if arguments in (["-h"], ["--help"]):
        print(USAGE)
        return 0
    if len(arguments) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    path = arguments[0]
    print(f"hamming: reading {path}", file=sys.stderr)
    try:
        responses = read_responses(path)
    except ResponseError as error:
        print(f"hamming: {error}", file=sys.stderr)
        return 1
    print(f"hamming: {len(responses.dies)} dies, {len(responses.pairs)} pairs, "
          f"re-reads: {', '.join(responses.conditions) or 'none'}", file=sys.stderr)

    # Say why a figure is missing
    if len(responses.dies) < 2:
        print("hamming: one die only, so the inter-die figures are none", file=sys.stderr)
    if not responses.conditions:
        print("hamming: no re-read, so the reliability figures are none", file=sys.stderr)
    figures = statistics(responses)
    if responses.conditions and dict(figures)["reliability_valid"] is None:
        print("hamming: every enrolled pair is flagged, so reliability_valid is none", file=sys.stderr)

    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
