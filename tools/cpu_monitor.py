#!/usr/bin/env python3
# Log the CPU time of every ngspice run
import os
import signal
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def inside(folder, root):
    """True where the run folder lies in root or below it."""
    return root is None or Path(folder) == Path(root) or Path(root) in Path(folder).parents


def ngspice_runs(root=None):
    """{pid: (run folder, CPU seconds)} of the ngspice processes now running in root or below it (anywhere without root)."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            folder = os.readlink(entry / "cwd")
            if not inside(folder, root):
                continue
            found[int(entry.name)] = (folder, (int(fields[11]) + int(fields[12])) / TICK)
        except (OSError, IndexError, ValueError):
            continue
    return found


def summary(runs, root):
    """Lines of the table: each run, the longest and the total."""
    lines = [f"{seconds:9.1f} s  {os.path.relpath(folder, root)}" for folder, seconds in sorted(runs.values(), key=lambda run: run[1])]
    if not runs:
        return ["cpu: no ngspice run was seen"]
    longest = max(runs.values(), key=lambda run: run[1])
    total = sum(seconds for _, seconds in runs.values())
    return lines + [f"cpu: {len(runs)} ngspice runs, longest {longest[1]:.1f} s ({os.path.relpath(longest[0], root)}), total {total:.1f} s ({total / 60:.1f} min)"]


def main():
    output, root = Path(sys.argv[1]), Path(sys.argv[2] if len(sys.argv) > 2 else Path.cwd()).resolve()
    runs, stopping = {}, []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    while not stopping:
        # Count only the runs of this checkout, not other ngspice runs on the machine
        for pid, run in ngspice_runs(root).items():
            runs[pid] = run
        time.sleep(0.5)
    output.write_text("\n".join(summary(runs, root)) + "\n")


if __name__ == "__main__":
    main()
