#!/usr/bin/env python3
# Judge the reads of the read bench
import os
import sys
from bisect import bisect_left
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readplan as plan  # noqa: E402

STATIC_COLUMNS = ["v(xdut.aout)", "v(xdut.vin)"]
COLUMNS = ["v(bit)", "v(flag)", "v(rstn)", "v(xdut.aout)", "v(xdut.vin)", "v(xdut.vdda)", "v(xdut.vddd)", "vsup#branch", "vpin#branch"]
VIN_WINDOW = 2e-3


class ReadError(Exception):
    """The bench output can't be judged."""


class Waves:
    """Columns of one transient, sampled by linear interpolation."""

    def __init__(self, time, columns):
        if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
            raise ReadError("the time column is not rising")
        self.time, self.columns = time, columns

    def at(self, name, when):
        if not self.time[0] <= when <= self.time[-1]:
            raise ReadError(f"{name} is asked for at {when:.3e} s, outside the run")
        values = self.columns[name]
        index = max(1, bisect_left(self.time, when))
        t0, t1 = self.time[index - 1], self.time[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (when - t0) / (t1 - t0)

    def last_crossing(self, name, level, start, end):
        """Last time in [start, end] at which the column crosses level, or None."""
        values, found = self.columns[name], None
        first = max(1, bisect_left(self.time, start))
        for index in range(first, len(self.time)):
            if self.time[index] > end:
                break
            if (values[index - 1] - level) * (values[index] - level) < 0:
                found = self.time[index]
        return found

    def mean(self, name, start, end):
        """Time average of a column over [start, end], by the trapezoid rule."""
        total, values = 0.0, self.columns[name]
        first = max(1, bisect_left(self.time, start))
        for index in range(first, len(self.time)):
            t0, t1 = max(self.time[index - 1], start), min(self.time[index], end)
            if t1 > t0:
                total += (t1 - t0) * (self.at(name, t0) + self.at(name, t1)) / 2
            if self.time[index] >= end:
                break
        return total / (end - start)


def read_waves(path, columns=COLUMNS):
    """A wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ReadError(f"can't read {path}: {error}") from None
    header = lines[0].split()
    if header[1:] != columns:
        raise ReadError(f"{path}: the columns are {header[1:]}, not {columns}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise ReadError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(header):
            raise ReadError(f"{path}:{number}: {len(row)} values, not {len(header)}")
        rows.append(row)
    return Waves([row[0] for row in rows], {name: [row[i + 1] for row in rows] for i, name in enumerate(columns)})


def read_statics(path, addresses):
    """{address: (aout, vin)} at the end of each hold of the quasi-static run, written by wrdata."""
    waves = read_waves(path, STATIC_COLUMNS)
    statics = {}
    for visit, position in enumerate(plan.static_order(len(addresses))):
        when = plan.static_sample(visit)
        statics[addresses[position]] = (waves.at(STATIC_COLUMNS[0], when), waves.at(STATIC_COLUMNS[1], when))
    return statics


def expected(statics, addresses, pair):
    """Static difference of a pair, second minus first."""
    return statics[addresses[2 * pair + 1]][0] - statics[addresses[2 * pair]][0]


def sample_read(waves, offset, volts, pairs=plan.PAIRS):
    """Bits and flags at the pins 0.4 us after each latch, and the largest vin and vdda steps within a pair."""
    period, high = plan.PERIOD, volts / 2
    bits, flags, vin_step, vdda_step = [], [], 0.0, 0.0
    for pair in range(pairs):
        times = plan.pair_times(offset, pair)
        sample = times["latch"] + 0.4 * period
        bits.append(int(waves.at("v(bit)", sample) > high))
        flags.append(int(waves.at("v(flag)", sample) > high))
        first, second = times["first"] + 0.4 * period, times["second"] + 0.4 * period
        vin_step = max(vin_step, abs(waves.at("v(xdut.vin)", second) - waves.at("v(xdut.vin)", first)))
        vdda_step = max(vdda_step, abs(waves.at("v(xdut.vdda)", second) - waves.at("v(xdut.vdda)", first)))
    return {"bits": bits, "flags": flags, "vin_step": vin_step, "vdda_step": vdda_step}


def judge_read(waves, statics, addresses, offset, volts, margin=plan.MARGIN):
    """Bits, flags, errors and the analog figures of one read against its static outputs."""
    period, high = plan.PERIOD, volts / 2
    pairs = len(addresses) // 2
    result = sample_read(waves, offset, volts, pairs)
    errors, settle, differences = [], 0.0, []
    for pair in range(pairs):
        times = plan.pair_times(offset, pair)
        difference = expected(statics, addresses, pair)
        differences.append(difference)
        bit, flag = result["bits"][pair], result["flags"][pair]
        if bit != (difference > 0):
            errors.append(f"pair {pair}: bit {bit}, static difference {difference * 1e3:+.2f} mV")
        if (abs(difference) < 0.75 * margin or abs(difference) > 1.25 * margin) and flag != (abs(difference) < margin):
            errors.append(f"pair {pair}: flag {flag}, static difference {difference * 1e3:+.2f} mV")
        first, second = times["first"] + 0.4 * period, times["second"] + 0.4 * period
        for when, address in ((first, addresses[2 * pair]), (second, addresses[2 * pair + 1])):
            settle = max(settle, abs(waves.at("v(xdut.aout)", when) - statics[address][0]))

    # Check that reset is released on the second rising edge after enable
    start = plan.first_pair(offset)
    if waves.at("v(rstn)", start - 0.5 * period) > high or waves.at("v(rstn)", start + 0.2 * period) < high:
        errors.append("rstn is not released on the second rising clk edge after pd falls")

    # Time the first correct bit whose pair saw a settled vin
    wake = None
    final_vin = waves.at("v(xdut.vin)", plan.pair_times(offset, pairs - 1)["second"] + 0.4 * period)
    wrong = {int(text.split()[1].rstrip(":")) for text in errors if text.startswith("pair")}
    for pair in range(pairs):
        times = plan.pair_times(offset, pair)
        steady = all(abs(waves.at("v(xdut.vin)", when) - final_vin) <= VIN_WINDOW
                     for when in (times["first"] + 0.4 * period, times["second"] + 0.4 * period))
        if pair not in wrong and steady:
            end = times["latch"] + 0.4 * period
            moved = [time for name in ("v(bit)", "v(flag)") if (time := waves.last_crossing(name, high, times["latch"], end))]
            wake = max([times["latch"], *moved]) - plan.pd_fall(offset)
            break

    # Count the reference current with the supply, both into the macro
    end = plan.pair_times(offset, pairs - 1)["latch"]
    current = waves.mean("vpin#branch", start, end) - waves.mean("vsup#branch", start, end)
    return {**result, "errors": errors, "settle": settle, "differences": differences, "wake": wake, "current": current}


def flips(enrolled, reread):
    """Enrolled valid bits (flag 0) that read otherwise."""
    return sum(1 for bit, flag, again in zip(enrolled["bits"], enrolled["flags"], reread["bits"]) if not flag and again != bit)


def figures(judged, enrolled=None, rereads=(), margin=plan.MARGIN):
    """The bench's figures: function, wake, current and settling from the judged read, flips from the re-reads."""
    every = [judged, *([enrolled] if enrolled is not None else []), *rereads]
    out = {"errors": len(judged["errors"])}
    if enrolled is not None:
        out["flips"] = max(flips(enrolled, again) for again in rereads)
    out.update({"valid_bits": (enrolled or judged)["flags"].count(0),
                "wake_us": (judged["wake"] if judged["wake"] is not None else float("inf")) * 1e6,
                "active_ua": judged["current"] * 1e6,
                "min_diff_mv": min(abs(d) for d in judged["differences"]) * 1e3,
                "inside_count": sum(abs(d) < 0.75 * margin for d in judged["differences"]),
                "beyond_count": sum(abs(d) > 1.25 * margin for d in judged["differences"]),
                "settle_err_mv": judged["settle"] * 1e3,
                "vin_step_uv": max(result["vin_step"] for result in every) * 1e6,
                "vdda_step_uv": max(result["vdda_step"] for result in every) * 1e6})
    return out


def corner():
    """The corner's own supply and temperature, from the signoff run."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise ReadError("SIGNOFF_VDD and SIGNOFF_TEMP do not give the corner's supply and temperature") from None


def main(arguments=()):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    addresses = plan.challenge()
    try:
        volts, temp = corner()
        if "--reread" in arguments:
            conditions = plan.CONDITIONS
            try:
                judged_index = plan.corner_read(volts, temp)
            except ValueError as error:
                raise ReadError(str(error)) from None
        else:
            conditions = [(name, volts, temp, offset) for name, _, _, offset in plan.CORNER_READ]
            judged_index = 0
        statics = read_statics(folder / "static.txt", addresses)
        results = []
        for index, (name, supply, heat, offset) in enumerate(conditions):
            waves = read_waves(folder / f"read{index}.txt")
            if index == judged_index:
                print(f"read_check: judging read {index} ({name}, {supply} V, {heat} C) against the static run")
                result = judged = judge_read(waves, statics, addresses, offset, supply)
                for text in result["errors"]:
                    print(f"read_check: {name}: {text}")
            else:
                print(f"read_check: sampling read {index} ({name}, {supply} V, {heat} C)")
                result = sample_read(waves, offset, supply)
            print(f"read_check: {name}: bits {''.join(map(str, result['bits']))} flags {''.join(map(str, result['flags']))}")
            results.append(result)
    except (OSError, ReadError) as error:
        print(f"Error: read_check: {error}")
        return 1
    reread = (results[0], results[1:]) if len(results) > 1 else (None, ())
    for name, value in figures(judged, *reread).items():
        print(f"{name} = {value:.6g}")
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
