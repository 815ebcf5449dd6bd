#!/usr/bin/env python3
# gorkey re-read flips
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from read_check import flips  # noqa: E402

ENROL_VDD, ENROL_TEMP = 1.2, 27.0
EXTREMES = [(vdd, temp) for vdd in (1.08, 1.32) for temp in (-40.0, 125.0)]
OWN_CORNER = {"tt": (ENROL_VDD, ENROL_TEMP)}
FOLDER = re.compile(r"^(?P<corner>[a-z]+)(?:_temp_(?P<temp>[-\d.]+)_vdd_(?P<vdd>[\d.]+))?(?:_sample_(?P<sample>\d+))?$")
RESULT = re.compile(r"^read_check: \S+: bits ([01]+) flags ([01]+)$")

USAGE = """usage: python3 tools/reread.py RUN [RUN ...]

Each RUN is the --out folder of a 'signoff sim ... read' run. Every read found under
RUN/spec/read/ is taken: those at 1.2 V and 27 C enrol their die (the tt corner's own
read counts as one), those at 1.08 and 1.32 V crossed with -40 and 125 C re-read it.
A die is a corner and a mismatch sample (or the run without mismatch). For each die the
enrolled valid bits (flag 0) that read otherwise at each extreme are counted. A read that gave no bits, or a die
without its enrolment or one of its four re-reads, is reported and fails the run."""


class RereadError(Exception):
    pass


def condition(match):
    """Supply and temperature of a run folder, the corner's own where the folder names none."""
    if match["vdd"] is None:
        return OWN_CORNER.get(match["corner"])
    return float(match["vdd"]), float(match["temp"])


def result(post):
    """Bits and flags that read_check printed in one run's post.log."""
    try:
        lines = post.read_text(errors="replace").splitlines()
    except OSError as error:
        raise RereadError(f"can't read {post}: {error}") from None
    found = [RESULT.match(line.strip()) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise RereadError(f"{post}: {len(found)} result lines, not 1")
    bits, flags = ([int(char) for char in text] for text in found[0].groups())
    if len(bits) != len(flags):
        raise RereadError(f"{post}: {len(bits)} bits but {len(flags)} flags")
    return {"bits": bits, "flags": flags}


def collect(runs):
    """Every read of the runs as {(corner, sample): {(vdd, temp): result or error text}}."""
    dies = {}
    for run in runs:
        reads = Path(run) / "spec" / "read"
        if not reads.is_dir():
            raise RereadError(f"{run}: no spec/read folder")
        for folder in sorted(reads.iterdir()):
            match = FOLDER.match(folder.name)
            if not match:
                raise RereadError(f"{folder}: not a corner and sample folder")
            where = condition(match)
            if where is None:
                print(f"reread: {folder.name}: left out, a read at its corner's own supply and temperature")
                continue
            try:
                found = result(folder / "post.log")
            except RereadError as error:
                found = str(error)
            sample = f"sample {match['sample']}" if match["sample"] else "without mismatch"
            dies.setdefault((match["corner"], sample), {})[where] = found
    if not dies:
        raise RereadError("no reads found")
    return dies


def report(dies):
    """Print each die's flips and return the number of reads that gave no figure."""
    missing = 0
    worst = None
    for (corner, sample), reads in sorted(dies.items()):
        name = f"{corner} {sample}"
        enrolment = reads.get((ENROL_VDD, ENROL_TEMP))
        if not isinstance(enrolment, dict):
            print(f"reread: {name}: no enrolment ({enrolment or 'not run'})")
            missing += 1
            continue
        valid = enrolment["flags"].count(0)
        counts = []
        for vdd, temp in EXTREMES:
            again = reads.get((vdd, temp))
            if not isinstance(again, dict):
                print(f"reread: {name}: no re-read at {vdd} V and {temp:g} C ({again or 'not run'})")
                missing += 1
                continue
            if len(again["bits"]) != len(enrolment["bits"]):
                raise RereadError(f"{name}: the re-read at {vdd} V and {temp:g} C has {len(again['bits'])} bits")
            count = flips(enrolment, again)
            counts.append(count)
            print(f"reread: {name}: {vdd} V {temp:g} C: bits {''.join(map(str, again['bits']))}, {count} of {valid} valid bits flipped")
        if counts:
            print(f"reread: {name}: enrolled bits {''.join(map(str, enrolment['bits']))} flags "
                  f"{''.join(map(str, enrolment['flags']))}, worst {max(counts)} flips in {len(counts)} re-reads")
            worst = max(worst or 0, max(counts))
    print(f"flips = {worst if worst is not None else 'none'}")
    print(f"reads_without_figure = {missing}")
    return missing


def main(arguments):
    if not arguments or arguments[0] in ("-h", "--help"):
        print(USAGE)
        return 0 if arguments else 2
    try:
        missing = report(collect(arguments))
    except RereadError as error:
        print(f"reread: {error}")
        return 1
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
