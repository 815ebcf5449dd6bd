#!/usr/bin/env python3
# gorkey model agreement bench
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import readplan  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = f"{PDK}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PARM = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
TESTBENCH = ROOT / "benches" / "model" / "gorkey_read_tb.sv"
MODEL = [ROOT / "model" / f"gorkey_{block}.sv" for block in ("model", "power", "regulator", "array", "extractor", "detector")]

# Blocks that the static read leaves out: in autozero they only hang capacitance on aout, and they follow the
# array in the macro, so the devices before them draw the same mismatch
STATIC_OMITS = ("gorkey_phase", "gorkey_extractor", "gorkey_detector")

# Replay sweep about the nominal trip point, 1 mV steps
REPLAY_SPAN = 0.03

# Nominal bias of the cell paths, read at the curve sweep's operating point
BIAS = ("vdda", "vddd", "vbp")

# Cell path and replica sweep, 1 mV steps
SWEEP = (0.40, 1.10, 0.001)

# Extractor bisection: 4 steps inside +-1 mV in place of the offset bench's 9 inside +-4 mV, to save CPU
OFFSET_WINDOW = 1e-3
OFFSET_STEPS = 4

ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|measure.*failed")

DRAWS = ("w", "l", "delvto", "factuo")


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"model bench: {text}", flush=True)


def ngspice(deck, folder):
    """Run one deck in batch mode, and fail on any ngspice error."""
    log = folder / (deck.stem + ".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        raise BenchError(f"{deck.name} failed ({found[0].strip() if found else f'exit {done.returncode}'}), see {log}")
    return text


def nominal_header(text):
    """The corner's header with every mismatch section replaced by its plain one."""
    plain = re.sub(r"(?m)^(\.lib \S+ \w+?)_mismatch$", r"\1", text)
    if "_mismatch" in plain:
        raise BenchError("the header keeps a mismatch section")
    return plain


def bench_inputs():
    """Stimulus and the bench's own devices, in the order of the read bench so that the die is the same."""
    return """vsup vdd 0 {vdd}
vbench bench 0 {vdd}
vref refsup 0 {vdd}
iset refdiode 0 10u
xref1 refdiode refdiode refsup refsup sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xref2 refout refdiode refsup refsup sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
vpin refout iref 0
cref refdiode refsup 1p
"""


def leaf_devices(path, subckt, skip=()):
    """Kit transistors of one subcircuit as (name, nodes, polarity, geometry), in netlist order."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].lower().startswith("x") and words[0] not in skip:
            if words[-1].startswith("gorkey_"):
                continue
            if words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                raise BenchError(f"{subckt}: {words[0]} is not a kit lv transistor")
            geometry = dict(word.split("=") for word in words[6:])
            lines.append((words[0], words[1:5], words[5][-4], geometry))
    if not lines:
        raise BenchError(f"no subcircuit {subckt} with transistors in {path}")
    return lines


def path_devices():
    """Every transistor whose mismatch moves a cell path or the replica: instance path, polarity and geometry."""
    array, regulator = ROOT / "ip" / "gorkey_array.spice", ROOT / "ip" / "gorkey_regulator.spice"
    cells = leaf_devices(array, "gorkey_array_cell")
    rows = leaf_devices(array, "gorkey_array_row", skip=("xrown", "xrowp"))
    replicas = leaf_devices(regulator, "gorkey_regulator_cell")
    devices = {}
    for address in range(256):
        for name, _, polarity, geometry in cells:
            devices[("cell", address, name)] = (f"xdut.xarray.xrow{address >> 4}.xcell{address & 15}.{name}", polarity, geometry)
    for row in range(16):
        for name, _, polarity, geometry in rows:
            devices[("row", row, name)] = (f"xdut.xarray.xrow{row}.{name}", polarity, geometry)
    for index in range(6):
        for name, _, polarity, geometry in replicas:
            devices[("replica", index, name)] = (f"xdut.xregulator.xcore.xrep{index}.{name}", polarity, geometry)
    return devices, {"cell": cells, "row": rows, "replica": replicas}


def draw_name(instance, polarity, draw):
    return f"@n.{instance}.nsg13_lv_{polarity}mos[{draw}]"


def static_top():
    """The macro's top without the blocks that STATIC_OMITS names."""
    lines, seen = [], []
    for line in (ROOT / "ip" / "gorkey.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            seen.append(words[-1])
            if words[-1] in STATIC_OMITS:
                continue
        lines.append(line)
    kept = [block for block in seen if block not in STATIC_OMITS]
    if "gorkey_array" not in kept or any(seen.index(block) < seen.index("gorkey_array") for block in STATIC_OMITS):
        raise BenchError("a block left out of the static read comes before the array, so the die would change")
    return lines


def static_deck(header, netlist, addresses, devices, folder):
    """Macro held in autozero while the challenge is stepped through, timed as the read bench's static run."""
    order = readplan.static_order(len(addresses))
    visits = [addresses[position] for position in order]
    holds = len(visits) + 1
    lines = ["* gorkey model bench static read", f".include {header}", f".include {netlist}", *static_top(),
             bench_inputs()]

    # step each pin at the hold boundaries, the last hold at the 25 mV margin
    def wave(levels):
        points = [(0.0, levels[0])]
        for hold in range(1, holds):
            edge = readplan.STATIC_WAKE + hold * readplan.STATIC_HOLD
            points += [(edge, levels[hold - 1]), (edge + readplan.EDGE, levels[hold])]
        return "pwl(" + " ".join(f"{time * 1e9:.4f}n {level}" for time, level in points) + ")"

    levels = {"pd": [0] * holds, "clk": [0] * holds, "az": [1] * holds, "msel": [1] * len(visits) + [0]}
    for bit in range(8):
        levels[f"a{bit}"] = [(address >> bit) & 1 for address in visits] + [(visits[-1] >> bit) & 1]
    for pin in ("pd", "clk", "az", "msel", *(f"a{bit}" for bit in range(8))):
        lines.append(f"v{pin} {pin}_unit 0 {wave(levels[pin])}")
        lines.append(f"b{pin} {pin}_in 0 v=v(bench)*v({pin}_unit)")
        lines.append(f"xdrive_{pin} {pin} {pin}_in bench 0 sg13g2_buf_2")
    stop = readplan.STATIC_WAKE + holds * readplan.STATIC_HOLD
    samples = [readplan.static_sample(visit) for visit in range(holds)]
    nodes = ("aout", "vin", "vmh", "vml", "xregulator.xcore.rep")
    lines += ["xdut vdd 0 pd clk iref msel az a0 a1 a2 a3 a4 a5 a6 a7 bit flag rstn gorkey",
              ".option trtol=1", ".control", "save " + " ".join(f"v(xdut.{node})" for node in nodes),
              f"tran {readplan.PRINT_STEP * 1e9:.4f}n {stop * 1e9:.4f}n 0 {readplan.STATIC_TMAX * 1e9:.4f}n uic"]
    for visit, time in enumerate(samples):
        for node in nodes:
            lines.append(f"meas tran {node.split('.')[-1]}_{visit} find v(xdut.{node}) at={time * 1e9:.4f}n")
    draws = [draw_name(instance, polarity, draw) for instance, polarity, _ in devices.values() for draw in DRAWS]
    lines += [f"print {name}" for name in draws]
    lines += ["rusage totcputime", ".endc", ".end"]
    deck = folder / "static.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = ngspice(deck, folder)
    names = [f"{node.split('.')[-1]}_{visit}" for visit in range(holds) for node in nodes]
    values = model_params.log_values(text, names + draws)
    aout = {address: values[f"aout_{visit}"] for visit, address in enumerate(visits)}
    vin = [values[f"vin_{visit}"] for visit in range(holds)]
    amplifier = sum(values[f"rep_{visit}"] - values[f"vin_{visit}"] for visit in range(holds)) / holds
    drawn = {key: {draw: values[draw_name(instance, polarity, draw)] for draw in DRAWS}
             for key, (instance, polarity, _) in devices.items()}
    last = holds - 1
    margins = {"50": values[f"vmh_{last - 1}"] - values[f"vml_{last - 1}"], "25": values[f"vmh_{last}"] - values[f"vml_{last}"]}
    return aout, vin, amplifier, drawn, margins


def curve_deck(header, netlist, folder, sweep=SWEEP):
    """Cell path of address 0 and the six-cell replica against a forced vin, without mismatch."""
    start, stop, step = sweep
    lines = ["* gorkey model bench transfer curves", f".include {header}", f".include {netlist}", bench_inputs(),
             "vpd pd 0 0", "vclk clk 0 0", "vmsel msel 0 {vdd}", "vforce vin 0 0.7",
             *(f"va{bit} a{bit} 0 0" for bit in range(8)),
             "xpower vdd 0 pd clk vdda vddd bitn flagn bit flag rstn gorkey_power",
             "xmargin vdda vddd 0 iref pd msel vmh vml vbn vbp vbpd gorkey_margin",
             "xarray vdda vddd 0 vin vbp a0 a1 a2 a3 a4 a5 a6 a7 aout gorkey_array",
             *(f"xrep{index} vdda 0 vin vbp rep gorkey_regulator_cell" for index in range(6)),
             "rbit bitn 0 1meg", "rflag flagn 0 1meg",
             ".control", "op", *(f"print v({node})" for node in BIAS), "set wr_singlescale", "set wr_vecnames",
             f"dc vforce {start} {stop} {step}", "wrdata curves.txt v(aout) v(rep)", ".endc", ".end"]
    deck = folder / "curves.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = ngspice(deck, folder)
    bias = model_params.log_values(text, [f"v({node})" for node in BIAS])
    table = model_params.read_table(folder / "curves.txt", ["v-sweep", "v(aout)", "v(rep)"])
    return (model_params.curve(table["v-sweep"], table["v(aout)"]), model_params.curve(table["v-sweep"], table["v(rep)"]),
            {node: bias[f"v({node})"] for node in BIAS})


def replay_netlist(header, devices, layout, drawn, bias, centre):
    """Every cell path and the replica rebuilt from their own drawn transistors, on the nominal bias, against vin.

    The kit draws mismatch in netlist order, so a smaller deck would draw other values. Each path is therefore
    written out with the draws read back from the static run, through the kit's own model card."""
    lines = ["* gorkey model bench cell path replay", f".include {header}"]
    for polarity in "np":
        lines += [f".subckt drawn_{polarity}mos d g s b w=1u l=1u ng=1 delvto=0 factuo=1 as=0 ad=0 pd=0 ps=0"
                  " m=1 mm_ok=0 trise=0 z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0 pre_layout=1", f".include {PARM}",
                  f"nd d g s b sg13g2_lv_{polarity}mos_psp w={{w}} l={{l}} as={{as}} ad={{ad}} pd={{pd}} ps={{ps}}"
                  " nf={ng} mult=1 dta=0 ngcon=2 delvto={delvto} factuo={factuo}", f".ends drawn_{polarity}mos"]
    lines += [f"v{node} {node} 0 {bias[node]:.9f}" for node in BIAS] + [f"vforce vin 0 {centre:.6f}"]

    def place(key, nodes, tag, mapping):
        _, polarity, geometry = devices[key]
        draw = drawn[key]
        mapped = [mapping.get(node, f"{node}_{tag}") for node in nodes]
        shape = " ".join(f"{name}={geometry[name]}" for name in ("ad", "as", "pd", "ps"))
        lines.append(f"x{key[2]}_{tag} {' '.join(mapped)} drawn_{polarity}mos w={draw['w']:.12e} l={draw['l']:.12e}"
                     f" ng={geometry.get('ng', 1)} delvto={draw['delvto']:.12e} factuo={draw['factuo']:.12e} {shape}")

    # each cell with its column gates closed and its row's load and switch
    for address in range(256):
        tag = f"a{address}"
        mapping = {"vin": "vin", "col": "vddd", "colb": "0", "vdda": "vdda", "vss": "0", "line": f"line_{tag}",
                   "rselb": "0", "vbp": "vbp"}
        for name, nodes, _, _ in layout["cell"]:
            place(("cell", address, name), nodes, tag, mapping)
        for name, nodes, _, _ in layout["row"]:
            place(("row", address >> 4, name), nodes, tag, mapping)

    # the six replica cells with their outputs tied
    for index in range(6):
        mapping = {"vin": "vin", "vdda": "vdda", "vss": "0", "vbp": "vbp", "out": "rep"}
        for name, nodes, _, _ in layout["replica"]:
            place(("replica", index, name), nodes, f"r{index}", mapping)
    return lines


def replay_deck(header, devices, layout, drawn, bias, centre, folder):
    """The replayed paths swept about centre, as each path's output and the replica's against vin."""
    lines = replay_netlist(header, devices, layout, drawn, bias, centre)
    outputs = [f"v(line_a{address})" for address in range(256)] + ["v(rep)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vforce {centre - REPLAY_SPAN:.6f} {centre + REPLAY_SPAN:.6f} 0.001",
              "wrdata replay.txt " + " ".join(outputs), ".endc", ".end"]
    deck = folder / "replay.sp"
    deck.write_text("\n".join(lines) + "\n")
    ngspice(deck, folder)
    table = model_params.read_table(folder / "replay.txt", ["v-sweep", *outputs])
    return table["v-sweep"], [table[name] for name in outputs[:-1]], table["v(rep)"]


def block_deck(source, header, netlist, folder, edits=()):
    """One of the project's block benches with this run's models and cells in place of its own includes."""
    text = (ROOT / "benches" / source).read_text()
    for old, new in edits:
        if text.count(old) != 1:
            raise BenchError(f"benches/{source} no longer holds {old!r} once")
        text = text.replace(old, new)
    body = [line for line in text.splitlines()[1:] if not line.lower().startswith(".include")]
    deck = folder / source
    deck.write_text("\n".join([text.splitlines()[0], f".include {header}", f".include {netlist}", f".include {STDCELLS}", *body]) + "\n")
    return ngspice(deck, folder)


def extractor_residue(header, netlist, folder):
    window = f"{OFFSET_WINDOW * 1e3:g}m"
    text = block_deck("offset.sp", header, netlist, folder,
                      [("set lower = -4m", f"set lower = -{window}"), ("set upper = 4m", f"set upper = {window}"),
                       ("repeat 9", f"repeat {OFFSET_STEPS}")])
    values = model_params.log_values(text, ["offset_mv", "offset_sign"])
    signed = values["offset_mv"] * values["offset_sign"] * 1e-3
    if abs(signed) > OFFSET_WINDOW * (1 - 1.5 / 2 ** OFFSET_STEPS):
        raise BenchError(f"the extractor offset {signed * 1e3:.3f} mV reached the edge of the bisection window")
    return -signed


def detector_thresholds(header, netlist, folder):
    text = block_deck("detector_margin.sp", header, netlist, folder)
    names = ["thr_up25_mv", "thr_dn25_mv", "thr_up50_mv", "thr_dn50_mv", "margin25_mv", "margin50_mv"]
    values = {name: value * 1e-3 for name, value in model_params.log_values(text, names).items()}
    return model_params.detector_residues(
        {"up25": values["thr_up25_mv"], "down25": values["thr_dn25_mv"], "up50": values["thr_up50_mv"], "down50": values["thr_dn50_mv"]},
        {"25": values["margin25_mv"], "50": values["margin50_mv"]})


def run_model(parameters, addresses, folder):
    """Read the challenge on the model in Icarus, at 50 mV margin as the read bench."""
    challenge = folder / "challenge.hex"
    challenge.write_text("".join(f"{address:02x}\n" for address in addresses))
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(binary), str(TESTBENCH), *map(str, MODEL)],
                   check=True, cwd=folder)
    done = subprocess.run(["vvp", "-n", str(binary), f"+gorkey_params={parameters}", f"+challenge={challenge}", "+msel=1"],
                          cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr.upper() or "ERROR" in done.stdout:
        raise BenchError(f"the model run failed, see {folder / 'model.log'}")
    pairs = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("pair ")]
    if len(pairs) != readplan.PAIRS:
        raise BenchError(f"the model read {len(pairs)} pairs, not {readplan.PAIRS}")
    return [{"first": float(words[0]), "second": float(words[1]), "bit": int(words[2]), "flag": int(words[3])} for words in pairs]


def path_outputs(sweep, outputs, vin):
    """Each replayed path's output at vin, interpolated in the sweep."""
    return [model_params.interpolate(list(zip(sweep, output)), vin) for output in outputs]


def main():
    started = time.process_time()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    plain = folder / "nominal.spice"
    plain.write_text(nominal_header(header.read_text()))
    addresses = readplan.challenge()
    devices, layout = path_devices()
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")

    # read the die and the nominal curves
    aout, vin, amplifier, drawn, margins = static_deck(header, netlist, addresses, devices, folder)
    say(f"die read at {len(aout)} addresses, vin {vin[0]:.4f} V, amplifier offset {amplifier * 1e3:.3f} mV")
    cell_curve, replica_curve, bias = curve_deck(plain, netlist, folder)
    say(f"transfer curves of {len(cell_curve)} points, " + ", ".join(f"{node} {volts:.4f} V" for node, volts in bias.items()))

    # measure the comparator residues
    residue_bit = extractor_residue(header, netlist, folder)
    say(f"extractor residue {residue_bit * 1e3:.3f} mV")
    residues = detector_thresholds(header, netlist, folder)
    say("detector residues " + ", ".join(f"{name} {value * 1e3:.3f} mV" for name, value in residues.items()))

    # replay the drawn paths and refer them to the nominal curves at the model's own trip point
    centre = model_params.trip(*zip(*replica_curve))
    sweep, outputs, replica = replay_deck(plain, devices, layout, drawn, bias, centre, folder)
    trip = model_params.trip(sweep, replica, amplifier)
    replica_offset = model_params.path_offset(trip, trip + amplifier, replica_curve)
    cell_offsets = [model_params.path_offset(trip, volts, cell_curve) for volts in path_outputs(sweep, outputs, trip)]
    spread = math.sqrt(sum(value ** 2 for value in cell_offsets) / 256)
    say(f"model vin {trip:.4f} V, replica offset {replica_offset * 1e3:.3f} mV, cell offsets {spread * 1e3:.2f} mV rms")

    # write the parameter file
    parameters = folder / "gorkey_model.params"
    scalars = {"margin25": margins["25"], "margin50": margins["50"], "residue_bit": residue_bit,
               "amplifier_offset": amplifier, **residues}
    notes = [f"corner {os.environ.get('SIGNOFF_CORNER', '')} seed {os.environ.get('SIGNOFF_SEED', '')}"]
    model_params.write(parameters, scalars, cell_curve, replica_curve, cell_offsets, [replica_offset] * 6, notes)
    model_params.read(parameters)

    # read the challenge on the model and compare
    pairs = run_model(parameters, addresses, folder)
    errors, transistor = [], []
    for index, pair in enumerate(pairs):
        first, second = addresses[2 * index], addresses[2 * index + 1]
        static = aout[second] - aout[first]
        transistor.append(static)
        errors.append((pair["second"] - pair["first"]) - static)
    rms = math.sqrt(sum(error ** 2 for error in errors) / len(errors))
    bits = "".join(str(pair["bit"]) for pair in pairs)
    flags = "".join(str(pair["flag"]) for pair in pairs)
    static_bits = "".join(str(int(difference + residue_bit > 0)) for difference in transistor)
    say(f"model bits {bits}, flags {flags}, transistor static bits {static_bits}")
    print(f"error_mv_rms = {rms * 1e3:.3f}")
    print(f"worst_error_mv = {max(map(abs, errors)) * 1e3:.3f}")
    print(f"smallest_pair_mv = {min(map(abs, transistor)) * 1e3:.3f}")
    print(f"bit_disagreements = {sum(a != b for a, b in zip(bits, static_bits))}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_params.ParameterError, subprocess.CalledProcessError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
