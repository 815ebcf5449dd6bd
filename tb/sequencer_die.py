# gorkey sequencer bench die
"""Write a model parameter file for one made-up die, so the sequencer bench needs no transistor run.

The die has the straight gain-9 test stage of tests/cases/model_curve.txt and cell offsets drawn
with a fixed seed, 6 mV sigma, so its pairs give both bits and some flags at either margin."""
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_params  # noqa: E402

SEED = 20261
SIGMA = 0.006


def main(path):
    table = model_params.read_table(ROOT / "tests" / "cases" / "model_curve.txt", ["v-sweep", "v(aout)", "v(rep)"])
    cell = model_params.curve(table["v-sweep"], table["v(aout)"])
    replica = model_params.curve(table["v-sweep"], table["v(rep)"])

    # Draw the offsets
    draw = random.Random(SEED)
    offsets = [draw.gauss(0.0, SIGMA) for _ in range(model_params.CELLS)]

    # Take the nominal margins and no residues
    scalars = {name: 0.0 for name in model_params.SCALARS} | {"margin25": 0.025, "margin50": 0.05}
    model_params.write(path, scalars, cell, replica, offsets, [0.0] * model_params.REPLICAS,
                       [f"made-up die for the sequencer bench, seed {SEED}, offsets {SIGMA * 1e3:g} mV sigma"])
    model_params.read(path)
    print(f"die: wrote {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: sequencer_die.py OUTPUT")
    main(sys.argv[1])
