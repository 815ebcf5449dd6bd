#!/usr/bin/env python3
# Read the closest pair of a die
import os
import resource
import subprocess
import sys
from bisect import bisect_right
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_read  # noqa: E402
import read_check as check  # noqa: E402
import readplan as plan  # noqa: E402

CELLS = 256
FLOOR = 2e-3
AGREEMENT = 0.5e-3
TOP = plan.ROOT / "ip" / "gorkey.spice"
ENROLL = plan.CONDITIONS[:1]
SWEEP = list(range(CELLS))


class SimulationError(Exception):
    """ngspice did not finish a deck."""


def header():
    """The lines that load this corner's models, the die's mismatch seed, the cells and the top."""
    try:
        return "\n".join([f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", f".include {TOP}"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set, so this is not a signoff run") from None


def sweep_deck(lines):
    """The read deck of every cell with its reads taken out, leaving the quasi-static run."""
    # Keep every instance of the read deck in its order, because the kit draws mismatch in instance order and the sweep must see the same die.
    text = make_read.deck(SWEEP, f"all {CELLS} cells", ENROLL, lines).split("\n")
    try:
        start = text.index("alter vopmode dc=0")
        end = next(index for index in range(start, len(text)) if text[index].startswith("wrdata read0.txt"))
    except (ValueError, StopIteration):
        raise SimulationError("make_read.deck no longer has the read that the sweep drops") from None
    del text[start:end + 1]
    return "\n".join(text)


def pair_deck(pair, lines):
    return make_read.deck(list(pair), f"cells {pair[0]} and {pair[1]}", ENROLL, lines)


def simulate(folder, name, text):
    """Run one deck in the run folder and return the CPU seconds it took."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(done.stdout)
    print(done.stdout, end="")
    if done.returncode != 0:
        raise SimulationError(f"ngspice stopped with code {done.returncode} on {deck}")
    return after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def sweep_outputs(path):
    """{address: static aout} of every cell from the sweep."""
    outputs = {address: aout for address, (aout, _) in check.read_statics(path, SWEEP).items()}
    if sorted(outputs) != list(range(CELLS)):
        raise check.ReadError(f"{path}: the sweep holds {len(outputs)} cells, not {CELLS}")
    return outputs


def closest_pair(outputs, floor=FLOOR):
    """The two addresses whose outputs differ least while differing by more than floor, the lower address first."""
    ranked = sorted(outputs, key=outputs.get)
    values = [outputs[address] for address in ranked]
    best = None
    for index, value in enumerate(values):
        other = bisect_right(values, value + floor, index + 1)
        if other < len(values) and (best is None or values[other] - value < best[0]):
            best = (values[other] - value, ranked[index], ranked[other])
    if best is None:
        raise check.ReadError(f"no two cells differ by more than {floor * 1e3:g} mV, so there is no pair to resolve")
    return tuple(sorted(best[1:]))


def judge(folder, pair, outputs):
    """The figures of the pair's read, against the static outputs of its own deck."""
    name, volts, _, offset = ENROLL[0]
    statics = check.read_statics(folder / "static.txt", list(pair))
    result = check.judge_read(check.read_waves(folder / "read0.txt"), statics, list(pair), offset, volts)
    difference = result["differences"][0]

    # Refuse a pair whose two decks disagree, because the sweep then saw another die
    swept = outputs[pair[1]] - outputs[pair[0]]
    if abs(difference - swept) > AGREEMENT:
        raise check.ReadError(f"the pair differs by {difference * 1e3:+.3f} mV in its read deck and by {swept * 1e3:+.3f} mV in the sweep")

    for text in result["errors"]:
        print(f"resolution: {name}: {text}")
    print(f"resolution: read bit {result['bits'][0]} flag {result['flags'][0]}, static difference {difference * 1e3:+.3f} mV")
    return {"resolution_errors": len(result["errors"]), "pair_diff_mv": abs(difference) * 1e3,
            "first_address": pair[0], "second_address": pair[1]}


def run(folder):
    lines = header()

    # Sweep every cell of the die
    print(f"resolution: sweeping {CELLS} cells")
    seconds = simulate(folder, "sweep", sweep_deck(lines))
    (folder / "static.txt").rename(folder / "sweep.txt")
    print(f"resolution: sweep took {seconds:.1f} s of CPU")
    outputs = sweep_outputs(folder / "sweep.txt")
    print(f"resolution: static outputs from {min(outputs.values()):.4f} V to {max(outputs.values()):.4f} V")

    # Pick the closest pair above the floor
    pair = closest_pair(outputs)
    print(f"resolution: closest pair {pair[0]} then {pair[1]}, {(outputs[pair[1]] - outputs[pair[0]]) * 1e3:+.3f} mV in the sweep")

    # Read the pair with the whole macro
    seconds = simulate(folder, "read", pair_deck(pair, lines))
    print(f"resolution: read took {seconds:.1f} s of CPU")
    return judge(folder, pair, outputs)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = run(folder)
    except (OSError, check.ReadError, SimulationError) as error:
        print(f"Error: resolution: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
