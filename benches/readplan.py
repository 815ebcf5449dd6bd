# gorkey read plan
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHALLENGE = ROOT / "tests" / "cases" / "challenge.txt"

PERIOD = 1e-6
PD_EDGE = 2e-6
EDGE = 0.1e-9
MARGIN = 0.050
PAIRS = 16
STATIC_WAKE = 2e-6

# Time steps: ngspice starts each transient at a tenth of the print step, and the edges are the sources' breakpoints.
# The largest step in a read is 5 ns, because with 20 ns an ff read stopped where a release trigger snaps.
PRINT_STEP = 2e-9
READ_TMAX = 5e-9
STATIC_TMAX = 50e-9

# Static holds: ln(largest aout step / 0.1 mV) times an aout time constant of 0.1 us, about twice the slowest that
# the settle bench finds (56 ns at ss)
LARGEST_STEP = 0.5
RESIDUE = 0.1e-3
SLOWEST_TAU = 0.1e-6
STATIC_HOLD = math.ceil(math.log(LARGEST_STEP / RESIDUE) * SLOWEST_TAU / 0.1e-6) * 0.1e-6

# Name, supply (V), temperature (C), pd fall against the rising clk edge at PD_EDGE (s)
# The corner read runs at the corner's own supply and temperature, with pd falling just after an edge (the later wake).
# In the re-read, each corner's own supply and temperature is one of the conditions, and that read is judged.
CORNER_READ = [("corner", None, None, +2e-9)]
CONDITIONS = [
    ("enroll", 1.20, 27, +2e-9),
    ("low_cold", 1.08, -40, -2e-9),
    ("low_hot", 1.08, 125, +2e-9),
    ("high_cold", 1.32, -40, -2e-9),
    ("high_hot", 1.32, 125, +2e-9),
]


def corner_read(volts, temp, conditions=CONDITIONS):
    """Index of the read at the corner's own supply and temperature."""
    found = [index for index, (_, supply, heat, _) in enumerate(conditions)
             if abs(supply - volts) < 1e-6 and abs(heat - temp) < 1e-6]
    if len(found) != 1:
        raise ValueError(f"no single read at {volts} V and {temp} C")
    return found[0]


def challenge(path=CHALLENGE, pairs=PAIRS):
    """The addresses of a challenge, in read order."""
    words = []
    for line in Path(path).read_text().splitlines():
        words += line.split("#")[0].split()
    addresses = [int(word) for word in words]
    if len(addresses) != 2 * pairs or len(set(addresses)) != 2 * pairs or not all(0 <= a < 256 for a in addresses):
        raise ValueError(f"{path}: a challenge is {2 * pairs} distinct addresses from 0 to 255")
    return addresses


def pd_fall(offset):
    return PD_EDGE + offset


def first_pair(offset):
    """Start of the first pair: the second rising clk edge after pd falls, when rstn is released."""
    edge = math.ceil(pd_fall(offset) / PERIOD - 1e-9) * PERIOD
    return edge + PERIOD


def pair_times(offset, pair):
    """Start, first address, az fall, second address and latch of one pair."""
    start = first_pair(offset) + 2 * PERIOD * pair
    return {"start": start, "first": start + 0.5 * PERIOD, "release": start + PERIOD,
            "second": start + 1.5 * PERIOD, "latch": start + 2 * PERIOD}


def stop(offset, pairs=PAIRS):
    return pair_times(offset, pairs - 1)["latch"] + 0.6 * PERIOD


def static_order(count):
    """Challenge positions in the order the quasi-static run visits them: every pair's first address, then every second.

    No address follows its own pair mate, and none settles from the address that precedes it in the read."""
    return list(range(0, count, 2)) + list(range(1, count, 2))


def static_sample(visit):
    """When the quasi-static run reads the output of its visit-th address."""
    return STATIC_WAKE + (visit + 1) * STATIC_HOLD - 10e-9


def static_stop(pairs=PAIRS):
    return STATIC_WAKE + 2 * pairs * STATIC_HOLD
