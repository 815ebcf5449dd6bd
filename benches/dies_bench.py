#!/usr/bin/env python3
# gorkey model dies bench
import functools
import math
import os
import random
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import model_params  # noqa: E402
import readplan  # noqa: E402

ROOT = model_bench.ROOT
sys.path.insert(0, str(ROOT / "model"))
import hamming  # noqa: E402

DIES = 20
SEED_BASE = 1000
PAIRS = 128
PAIR_SEED = 128

# Curve sweep in 5 mV steps. A cell's offset is found on the same piecewise-linear curve that the model
# evaluates, so the model gives the replayed output at the trip point exactly, whatever the step.
CURVE_SWEEP = (0.40, 1.10, 0.005)

# Replay sweeps in 2 mV steps about the die's own vin from its bias deck, first over +-10 mV and, where a trip
# point lies outside, again over +-30 mV. The replayed trip, on the nominal bias, lay within 6.6 mV of the die's
# vin at all 20 dies and five conditions at tt. Interpolating in 2 mV steps moved an output, referred to the
# input, by 45 uV at most against a closed-loop solve (die 1 at tt).
REPLAY_STEP = 0.002
REPLAY_SPANS = (0.010, 0.030)

# Extractor residue limit of the extractor_offset row
EXTRACTOR_LIMIT = 1e-3

# Enrolment at 1.2 V and 27 C, then the four supply and temperature extremes of the re-read bench
CONDITIONS = [(name, volts, temp) for name, volts, temp, _ in readplan.CONDITIONS]
ENROL, REREADS = CONDITIONS[0], CONDITIONS[1:]

# Blocks kept in the bias deck. The array and the blocks after it are dropped, which leaves the draws of
# these blocks as they are.
BIAS_BLOCKS = ("gorkey_power", "gorkey_margin", "gorkey_regulator")

# Sources that follow the supply in the bias deck
SUPPLY_SOURCES = ("vsup", "vbench", "vref", "vaz")

DUT = "xdut vdd 0 pd clk iref msel az a0 a1 a2 a3 a4 a5 a6 a7 bit flag rstn gorkey"
REPLICA = "xdut.xregulator.xcore.rep"
PAIR_LINE = re.compile(rf"^pair ({model_params.NUMBER}) ({model_params.NUMBER}) ([01]) ([01])$")


class DiesError(RuntimeError):
    pass


def say(text):
    print(f"dies bench: {text}", flush=True)


def pair_plan(seed=PAIR_SEED, pairs=PAIRS):
    """Disjoint address pairs from a fixed-seed shuffle of every cell, read in shuffled order two at a time."""
    addresses = list(range(2 * pairs))
    random.Random(seed).shuffle(addresses)
    plan = [(addresses[2 * index], addresses[2 * index + 1]) for index in range(pairs)]
    check_pairs(plan, 2 * pairs)
    return plan


def check_pairs(plan, cells=model_params.CELLS):
    """Fail unless the pairs hold every cell exactly once."""
    addresses = [address for pair in plan for address in pair]
    if sorted(addresses) != list(range(cells)):
        missing = sorted(set(range(cells)) - set(addresses))
        twice = sorted({address for address in addresses if addresses.count(address) > 1})
        raise DiesError(f"the pairs miss {len(missing)} cells and hold {len(twice)} twice, so they do not cover "
                        f"the {cells} cells once")


# Headers

@functools.lru_cache(maxsize=None)
def library_sections(library):
    """The section names of a model library, in lower case."""
    try:
        text = Path(library).read_text(errors="replace")
    except OSError as error:
        raise DiesError(f"can't read the model library {library}: {error}") from None
    return {found[1].lower() for found in re.finditer(r"(?im)^\s*\.lib\s+(\S+)\s*$", text)}


def die_header(text, seed):
    """The corner's header with every model section that has a mismatch twin switched to it, and the die's seed."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and not words[2].endswith("_mismatch") \
                and f"{words[2]}_mismatch".lower() in library_sections(words[1]):
            line = f".lib {words[1]} {words[2]}_mismatch"
        lines.append(line)
    if not any(re.match(r"(?i)^\.lib\s+\S*cornerMOSlv\.lib\s+\w+_mismatch$", line) for line in lines):
        raise DiesError("the header has no mismatch section for the lv transistors")

    # Set the seed, in the header's own option line where it has one
    seeds = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.option.*\bseed\s*=", line)]
    if len(seeds) > 1:
        raise DiesError(f"the header sets the seed {len(seeds)} times")
    if seeds:
        lines[seeds[0]] = re.sub(r"(?i)\bseed\s*=\s*\S+", f"seed={seed}", lines[seeds[0]])
    else:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def condition_header(text, volts, temp):
    """The header at another supply and temperature."""
    for pattern, line in ((r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}"),
                          (r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={volts:g}")):
        text, count = re.subn(pattern, line, text)
        if count != 1:
            raise DiesError(f"the header holds {count} lines to replace with '{line}', not 1")
    return text


# Die decks

def held_pins():
    return ["vpd pd 0 0", "vclk clk 0 0", "vaz az 0 {vdd}", "vmsel msel 0 {vdd}",
            *(f"va{bit} a{bit} 0 0" for bit in range(8))]


def bias_top():
    """The macro's top with only the blocks that set its bias, all of which come before the dropped ones."""
    lines, seen = [], []
    for line in (ROOT / "ip" / "gorkey.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            seen.append(words[-1])
            if words[-1] not in BIAS_BLOCKS:
                continue
        lines.append(line)
    if sorted(seen[:len(BIAS_BLOCKS)]) != sorted(BIAS_BLOCKS):
        raise DiesError(f"the top places {', '.join(seen)}, so the bias blocks would not draw the die's mismatch")
    return lines


def read_draws(text, devices):
    """The w, l, delvto and factuo that the kit drew for every path device, from a log."""
    names = [(key, draw, model_bench.draw_name(instance, polarity, draw))
             for key, (instance, polarity, _) in devices.items() for draw in model_bench.DRAWS]
    values = model_params.log_values(text, [name for _, _, name in names])
    drawn = {}
    for key, draw, name in names:
        drawn.setdefault(key, {})[draw] = values[name]
    return drawn


def run_printing(deck, lines, folder):
    """Run a deck whose prints go to a file of their own, and return that file's text.

    ngspice writes its notes to stderr unbuffered and its prints to stdout in blocks, so in a shared log
    a note can split a printed line. The prints are therefore redirected."""
    values = folder / (deck + ".txt")
    values.unlink(missing_ok=True)
    path = folder / (deck + ".sp")
    path.write_text("\n".join(line.replace("$VALUES", values.name) for line in lines) + "\n")
    model_bench.ngspice(path, folder)
    return values.read_text()


def draw_deck(header, netlist, devices, folder):
    """The kit's draws for the die's cell paths and replica, printed without any analysis."""
    draws = [model_bench.draw_name(instance, polarity, draw) for instance, polarity, _ in devices.values()
             for draw in model_bench.DRAWS]
    lines = ["* gorkey dies bench mismatch draws", f".include {header}", f".include {netlist}", *model_bench.static_top(),
             model_bench.bench_inputs(), *held_pins(), DUT, ".control", *(f"print {name} >> $VALUES" for name in draws),
             "quit 0", ".endc", ".end"]
    return read_draws(run_printing("draws", lines, folder), devices)


def bias_deck(header, netlist, devices, folder):
    """The die's vin, amplifier offset and 50 mV margin at every condition, and its 25 mV margin at enrolment.

    The re-reads are made at 50 mV, so they need no 25 mV margin of their own. The replica draws are printed
    too, so that the caller can check that this deck drew the same die."""
    replica = {key: value for key, value in devices.items() if key[0] == "replica"}
    lines = ["* gorkey dies bench bias", f".include {header}", f".include {netlist}", *bias_top(),
             model_bench.bench_inputs(), *held_pins(), DUT, ".control"]
    for name, volts, temp in CONDITIONS:
        lines += [f"option temp={temp:g}", *(f"alter {source} dc={volts:g}" for source in SUPPLY_SOURCES),
                  f"alter vmsel dc={volts:g}", "op", f"let vin_{name} = v(xdut.vin)",
                  f"let amplifier_{name} = v({REPLICA}) - v(xdut.vin)", f"let margin50_{name} = v(xdut.vmh) - v(xdut.vml)",
                  f"print vin_{name} amplifier_{name} margin50_{name} >> $VALUES"]
        if name == ENROL[0]:
            lines += ["alter vmsel dc=0", "op", f"let margin25 = v(xdut.vmh) - v(xdut.vml)", "print margin25 >> $VALUES"]
    lines += [f"print {model_bench.draw_name(instance, polarity, draw)} >> $VALUES"
              for instance, polarity, _ in replica.values() for draw in model_bench.DRAWS]
    lines += [".endc", ".end"]
    text = run_printing("bias", lines, folder)
    quantities = ("vin", "amplifier", "margin50")
    values = model_params.log_values(text, ["margin25"] + [f"{quantity}_{name}" for name, _, _ in CONDITIONS
                                                           for quantity in quantities])
    bias = {name: {quantity: values[f"{quantity}_{name}"] for quantity in quantities} for name, _, _ in CONDITIONS}
    return bias, values["margin25"], read_draws(text, replica)


def replay_conditions(header, devices, layout, drawn, curves, bias, span, folder):
    """The die's replayed paths swept about its own vin at every condition, each sweep on that condition's bias."""
    first = curves[CONDITIONS[0][0]]["bias"]
    outputs = [f"v(line_a{address})" for address in range(256)] + ["v(rep)"]
    lines = model_bench.replay_netlist(header, devices, layout, drawn, first, bias[CONDITIONS[0][0]]["vin"])
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for name, _, temp in CONDITIONS:
        centre = bias[name]["vin"]
        lines += [f"option temp={temp:g}",
                  *(f"alter v{node} dc={volts:.9f}" for node, volts in curves[name]["bias"].items()),
                  f"dc vforce {centre - span:.6f} {centre + span:.6f} {REPLAY_STEP}",
                  f"wrdata replay_{name}.txt " + " ".join(outputs)]
    lines += [".endc", ".end"]
    deck = folder / "replay.sp"
    deck.write_text("\n".join(lines) + "\n")
    model_bench.ngspice(deck, folder)
    sweeps = {}
    for name, _, _ in CONDITIONS:
        table = model_params.read_table(folder / f"replay_{name}.txt", ["v-sweep", *outputs])
        sweeps[name] = (table["v-sweep"], [table[output] for output in outputs[:-1]], table["v(rep)"])
    return sweeps


def refer(sweep, outputs, replica, amplifier, curve):
    """Trip point, replica offset and cell offsets of one condition, against its nominal curves."""
    trip = model_params.trip(sweep, replica, amplifier)
    replica_offset = model_params.path_offset(trip, trip + amplifier, curve["replica"])
    offsets = [model_params.path_offset(trip, volts, curve["cell"])
               for volts in model_bench.path_outputs(sweep, outputs, trip)]
    return trip, replica_offset, offsets


# Model reads

def compile_model(folder):
    binary = folder / "dies.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), f"-Pgorkey_read_tb.PAIRS={PAIRS}", "-o",
                           str(binary), str(model_bench.TESTBENCH), *map(str, model_bench.MODEL)],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise DiesError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    return binary


def parse_pairs(text, count=PAIRS):
    """The pair lines of a model read as (first volts, second volts, bit, flag), exactly count of them."""
    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("pair"):
            continue
        found = PAIR_LINE.match(line.strip())
        if not found:
            raise DiesError(f"model output line {number} is garbled: {line!r}")
        first, second = float(found[1]), float(found[2])
        if not (math.isfinite(first) and math.isfinite(second)):
            raise DiesError(f"model output line {number} holds a value that is not finite")
        pairs.append((first, second, int(found[3]), int(found[4])))
    if len(pairs) != count:
        raise DiesError(f"the model read {len(pairs)} pairs, not {count}")
    return pairs


def read_model(binary, parameters, challenge, wide, folder, tag):
    """One read of the challenge on the model, at the 50 mV margin when wide."""
    done = subprocess.run(["vvp", "-n", str(binary), f"+gorkey_params={parameters}", f"+challenge={challenge}",
                           f"+msel={int(wide)}"], cwd=folder, capture_output=True, text=True)
    log = folder / f"model_{tag}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in (done.stdout + done.stderr).upper() or "ERROR" in done.stdout:
        raise DiesError(f"the model read {tag} failed, see {log}")
    return parse_pairs(done.stdout)


# Figures

def count_flips(enrolment, reread):
    """Valid enrolled bits and how many of them the re-read flips, from (bit, flag) lists."""
    if len(enrolment) != len(reread):
        raise DiesError(f"an enrolment of {len(enrolment)} pairs against a re-read of {len(reread)}")
    valid = [index for index, (_, flag) in enumerate(enrolment) if not flag]
    return len(valid), sum(enrolment[index][0] != reread[index][0] for index in valid)


def flagged_share(reads):
    """Share of flagged pairs over every read, in %."""
    flags = [flag for read in reads for _, flag in read]
    if not flags:
        raise DiesError("no pairs to count flags in")
    return 100.0 * sum(flags) / len(flags)


def response_rows(die, condition, plan, pairs):
    return [f"{die},{condition},{index},{first},{second},{bit},{flag},{(volts[1] - volts[0]) * 1e3:.4f}"
            for index, ((first, second), (*volts, bit, flag)) in enumerate(zip(plan, pairs))]


def write_responses(path, reads, plan, note):
    """A responses CSV for model/hamming.py from {die: {condition: pairs}}."""
    lines = [f"# Generated by benches/dies_bench.py, {note}", ",".join(hamming.COLUMNS)]
    for die, conditions in reads.items():
        for condition, pairs in conditions.items():
            lines += response_rows(die, condition, plan, pairs)
    Path(path).write_text("\n".join(lines) + "\n")


def statistics(path):
    try:
        return dict(hamming.statistics(hamming.read_responses(path)))
    except hamming.ResponseError as error:
        raise DiesError(f"model/hamming.py can't read {path}: {error}") from None


def write_aout(path, plan, pairs, note):
    volts = {}
    for (first, second), (first_volts, second_volts, _, _) in zip(plan, pairs):
        volts[first], volts[second] = first_volts, second_volts
    check_pairs(plan)
    lines = [f"# Generated by benches/dies_bench.py, {note}"] + [f"{address} {volts[address]:.6f}" for address in range(256)]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    started = time.process_time()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    text = header.read_text()
    plain = model_bench.nominal_header(text)
    (folder / "nominal.spice").write_text(plain)
    devices, layout = model_bench.path_devices()
    plan = pair_plan()
    seeds = [SEED_BASE + die for die in range(1, DIES + 1)]
    say(f"corner {corner}, {DIES} dies with mismatch seeds {seeds[0]} to {seeds[-1]} (seed {SEED_BASE} + die)")
    say(f"{PAIRS} pairs from a shuffle of the 256 addresses with Python's random.Random({PAIR_SEED}), "
        f"taken two at a time, the first {plan[:3]}")
    challenge = folder / "challenge.hex"
    challenge.write_text("".join(f"{address:02x}\n" for pair in plan for address in pair))

    # nominal curves and bias at every condition
    curves = {}
    for name, volts, temp in CONDITIONS:
        place = folder / f"curves_{name}"
        place.mkdir(exist_ok=True)
        condition = place / "nominal.spice"
        condition.write_text(condition_header(plain, volts, temp))
        cell, replica, bias = model_bench.curve_deck(condition, netlist, place, CURVE_SWEEP)
        curves[name] = {"cell": cell, "replica": replica, "bias": bias}
        say(f"{name} ({volts:g} V, {temp:g} C): nominal curves of {len(cell)} points, "
            + ", ".join(f"{node} {value:.4f} V" for node, value in bias.items()))

    # measure the detector residues at the corner
    # The extractor residue is taken as 0 V, because its offset bench would take a third of the CPU budget. The
    # bench counts below how many enrolled pairs lie within the extractor_offset limit, where a residue could matter.
    residue_bit = 0.0
    residues = model_bench.detector_thresholds(header, netlist, folder)
    draws = f"mismatch seed {os.environ.get('SIGNOFF_SEED')}" if "_mismatch" in text else "no mismatch"
    say(f"detector residues from the detector_margin bench on the run's header ({corner}, "
        f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C, {draws}), "
        "used for every die and condition: "
        + ", ".join(f"{key} {value * 1e3:.3f} mV" for key, value in residues.items())
        + ". The extractor residue is taken as 0 (offset bench not run)")
    say("margins (vmh - vml) and amplifier offsets (replica output - vin): each die's own at each condition, "
        "from an operating point of its power, margin and regulator blocks with its mismatch. The 25 mV margin "
        "is measured at enrolment only and written unchanged into the re-read parameters, which read at 50 mV")
    binary = compile_model(folder)

    # draw, replay and read every die
    reads, reads25, rows = {}, {}, []
    for die, seed in zip(range(1, DIES + 1), seeds):
        place = folder / f"die{die}"
        place.mkdir(exist_ok=True)
        mismatch = place / "header.spice"
        mismatch.write_text(die_header(text, seed))
        drawn = draw_deck(mismatch, netlist, devices, place)
        bias, margin25, replica_draws = bias_deck(mismatch, netlist, devices, place)
        if any(replica_draws[key] != drawn[key] for key in replica_draws):
            raise DiesError(f"die {die}: the bias deck drew other replica devices than the draw deck")
        # replay the drawn paths, in the wide window only where the narrow one misses a trip point
        for span in REPLAY_SPANS:
            sweeps = replay_conditions(folder / "nominal.spice", devices, layout, drawn, curves, bias, span, place)
            try:
                referred = {name: refer(*sweeps[name], bias[name]["amplifier"], curves[name]) for name, _, _ in CONDITIONS}
                break
            except model_params.ParameterError as error:
                if span == REPLAY_SPANS[-1]:
                    raise
                say(f"die {die}: {error} in the +-{span * 1e3:g} mV replay, so it runs again over "
                    f"+-{REPLAY_SPANS[-1] * 1e3:g} mV")

        # write and read the model at every condition
        reads[str(die)], summary = {}, []
        for name, volts, temp in CONDITIONS:
            amplifier = bias[name]["amplifier"]
            trip, replica_offset, offsets = referred[name]
            scalars = {"margin25": margin25, "margin50": bias[name]["margin50"], "residue_bit": residue_bit,
                       "amplifier_offset": amplifier, **residues}
            parameters = place / f"{name}.params"
            model_params.write(parameters, scalars, curves[name]["cell"], curves[name]["replica"], offsets,
                               [replica_offset] * 6,
                               [f"die {die} seed {seed} at {volts:g} V and {temp:g} C, corner {corner}"])
            model_params.read(parameters)
            condition = hamming.ENROL if name == ENROL[0] else name
            reads[str(die)][condition] = read_model(binary, parameters, challenge, True, place, name)
            if name == ENROL[0]:
                reads25[str(die)] = {hamming.ENROL: read_model(binary, parameters, challenge, False, place, name + "_25mv")}
                spread = math.sqrt(sum(value ** 2 for value in offsets) / len(offsets))
                summary.append(f"cell offsets {spread * 1e3:.2f} mV rms, replica {replica_offset * 1e3:.2f} mV, "
                               f"amplifier {amplifier * 1e3:.2f} mV")
            summary.append(f"{name} vin {trip:.4f} V (circuit {bias[name]['vin']:.4f} V)")

        # count the re-read flips of the valid enrolled bits
        enrolment = [(bit, flag) for *_, bit, flag in reads[str(die)][hamming.ENROL]]
        flips = {}
        for name, _, _ in REREADS:
            valid, flips[name] = count_flips(enrolment, [(bit, flag) for *_, bit, flag in reads[str(die)][name]])
        rows.append((die, seed, valid, flips))
        wide = [bias[name]["margin50"] * 1e3 for name, _, _ in CONDITIONS]
        summary.append(f"margins {margin25 * 1e3:.2f} and {wide[0]:.2f} mV at enrolment, "
                       f"50 mV margin {min(wide):.2f} to {max(wide):.2f} mV over the conditions")
        say(f"die {die} (seed {seed}): " + ", ".join(summary) + f", {valid} valid bits at 50 mV, flips "
            + " ".join(f"{name} {count}" for name, count in flips.items()))

    # write the responses and one die's aout map
    responses, responses25 = folder / "responses.csv", folder / "responses_25mv.csv"
    write_responses(responses, reads, plan, f"{DIES} model dies, enrolled at the 50 mV margin, corner {corner}")
    write_responses(responses25, reads25, plan, f"{DIES} model dies, enrolled at the 25 mV margin, corner {corner}")
    write_aout(folder / "aout_die1.txt", plan, reads["1"][hamming.ENROL], f"static aout of model die 1 (seed {seeds[0]}), "
               f"corner {corner}, address and volts")
    say(f"wrote {responses}, {responses25} and {folder / 'aout_die1.txt'}")
    close = sum(abs(second - first) < EXTRACTOR_LIMIT for read in reads.values() for first, second, *_ in read[hamming.ENROL])
    say(f"{close} of the {DIES * PAIRS} enrolled pairs differ by less than {EXTRACTOR_LIMIT * 1e3:g} mV, "
        "the extractor_offset limit, so at most that many bits depend on the extractor residue left out")

    # print the figures
    wide, narrow = statistics(responses), statistics(responses25)
    totals = [sum(flips.values()) for _, _, _, flips in rows]
    flips_total = sum(totals)
    if flips_total != wide["valid_flips"]:
        raise DiesError(f"model/hamming.py counts {wide['valid_flips']} flips of valid bits, the bench {flips_total}")
    if narrow["mean_hd"] is None:
        raise DiesError("model/hamming.py gives no mean_hd, because it found fewer than two dies")
    print(f"mean_hd = {narrow['mean_hd']:.6f}")
    print(f"flagged_pct = {flagged_share([[pair[2:] for pair in read[hamming.ENROL]] for read in reads25.values()]):.3f}")
    print(f"flagged50_pct = {flagged_share([[pair[2:] for pair in read[hamming.ENROL]] for read in reads.values()]):.3f}")
    for die, _, valid, flips in rows:
        print(f"reread_flips_die{die} = {sum(flips.values())}")
        print(f"valid_bits_die{die} = {valid}")
    print(f"reread_flips_total = {flips_total}")
    print(f"reread_flips_worst_die = {max(totals)}")
    print(f"reread_flips_worst_read = {max(count for *_, flips in rows for count in flips.values())}")
    print(f"valid_bits_total = {sum(valid for _, _, valid, _ in rows)}")
    print(f"valid_bits_least = {min(valid for _, _, valid, _ in rows)}")
    print(f"pairs_below_1mv = {close}")
    for name in ("uniformity", "uniformity_least", "uniformity_greatest", "hd_std", "hd_least", "hd_greatest",
                 "reliability", "reliability_worst", "reliability_valid", "aliasing_mean", "aliasing_std",
                 "aliasing_least", "aliasing_greatest"):
        if wide[name] is None:
            raise DiesError(f"model/hamming.py gives no {name}")
        print(f"{name} = {wide[name]:.6f}")
    most = f"most valid flips in {wide['valid_flips_worst_read']}" if flips_total else "no valid bit flips in any re-read"
    say(f"model/hamming.py: most flips of all bits in {wide['reliability_worst_read']}, {most}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (DiesError, model_bench.BenchError, model_params.ParameterError, hamming.ResponseError, OSError, KeyError,
            ValueError) as error:
        print(f"dies bench failed: {error}", file=sys.stderr)
        sys.exit(1)
