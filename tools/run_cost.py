#!/usr/bin/env python3
# Cost of each ngspice run
import re
import sys
from pathlib import Path

FIELDS = {
    "iterations": re.compile(r"^Transient iterations\s*=\s*(\S+)\s*$"),
    "accepted": re.compile(r"^Accepted timepoints\s*=\s*(\S+)\s*$"),
    "rejected": re.compile(r"^Rejected timepoints\s*=\s*(\S+)\s*$"),
    "seconds": re.compile(r"^Transient analysis time\s*=\s*(\S+)\s*$"),
}


class CostError(Exception):
    pass


def cost(text):
    """Iterations, accepted and rejected points and transient seconds of the last rusage report, or None."""
    found = {}
    for line in text.splitlines():
        for name, pattern in FIELDS.items():
            match = pattern.match(line.strip())
            if match:
                try:
                    found[name] = float(match.group(1))
                except ValueError:
                    raise CostError(f"unreadable {name}: {line.strip()!r}") from None
    if not found:
        return None
    missing = [name for name in FIELDS if name not in found]
    if missing:
        raise CostError("rusage report without " + ", ".join(missing))
    if found["accepted"] <= 0:
        raise CostError("rusage report with no accepted point")
    return found


def row(found):
    """Iterations an accepted point, rejected share of all points, CPU seconds."""
    total = found["accepted"] + found["rejected"]
    return found["iterations"] / found["accepted"], found["rejected"] / total, found["seconds"]


def main(arguments):
    if not arguments:
        print("run_cost: give the run logs or folders to read", file=sys.stderr)
        return 2
    logs = []
    for argument in arguments:
        path = Path(argument)
        if path.is_dir():
            logs += sorted(path.rglob("run.log"))
        elif path.is_file():
            logs.append(path)
        else:
            print(f"run_cost: {argument} does not exist", file=sys.stderr)
            return 2
    if not logs:
        print("run_cost: no run.log found", file=sys.stderr)
        return 2
    reported = 0
    for log in logs:
        try:
            found = cost(log.read_text(errors="replace"))
        except CostError as error:
            print(f"run_cost: {log}: {error}", file=sys.stderr)
            return 1
        if found is None:
            continue
        iterations, rejected, seconds = row(found)
        print(f"{iterations:6.2f} it/point  {100 * rejected:5.1f} % rejected  {seconds:8.1f} s  {log.parent}")
        reported += 1
    print(f"run_cost: {reported} of {len(logs)} runs report their cost (decks that end with rusage all)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
