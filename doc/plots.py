#!/usr/bin/env python3
# gorkey datasheet plots
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import hamming  # noqa: E402

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
CORNERS = ("tt", "ss", "ff")
THRESHOLD_ROW = "flag_threshold"
CELLS = 256
DPI = 100
SIZE = (4.6, 3.0)
LARGEST_PNG = 80_000

DESCRIPTION = "Draw the datasheet curves as small PNGs and write the table of every row's figure per corner."

EPILOG = """inputs:
  --values       signoff's spec/values.csv (columns row,where,value,unit,netlist), one or more.
                 The flag_threshold rows, whose where reads "CORNER sample N", give
                 flag_threshold.png. Every row of every file goes into corner_table.rst, with
                 its netlist, its mismatch samples per corner (counted from where, or the N of
                 "sigma of N samples") and the range of its figures per corner.
  --config       a signoff configuration, one or more, whose [[spec]] rows (with those of the
                 files it includes) set the order of corner_table.rst and add a Limit column.
                 A row with no figure in values.csv is listed with the netlist "no figure".
                 Without --values the table lists the rows and limits alone.
  --responses    a responses CSV as model/hamming.py reads it, at least two dies, for the
                 inter-die Hamming distance histogram uniqueness.png.
  --aout         the static aout of one die's 256 cells, one cell a line: address (0 to 255)
                 and aout in V, apart by blanks or a comma. Every address must be there
                 exactly once. Gives aout.png.
  --wake         a transient wrdata file of the read from power-down, for wake.png.
  --startup      a transient wrdata file of the regulator start-up, for startup.png.
  --loop         an ac wrdata file of the regulator loop with exactly two real vectors, the
                 loop gain in dB and the loop phase in degrees (for example
                 "wrdata loop.txt loop_db loop_deg" after the loop bench), for loop.png.

wrdata files:
  ngspice writes each vector as a pair of columns, the scale (time in s or frequency in Hz)
  and the value, or one scale column and then every vector where wr_singlescale is set.
  Both are read. A first line of names (wr_vecnames) is used where present, and then the
  scale must be named time or frequency. Complex vectors can't be drawn, so write db() and
  the phase in degrees as real vectors. The wake and start-up plots draw every vector whose
  name begins with v( (every vector where the file has no names), in V, unless
  --wake-vectors or --startup-vectors names them.

Lines that begin with # are left out of every input. The PNGs and the table go to --out
(build/plots by default), and a caption line that names the input file is printed for each."""


class PlotError(Exception):
    pass


def content_lines(path):
    """(line number, line) of a text file without blank and comment lines."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"can't read {path}: {error}") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise PlotError(f"{path}: empty file")
    return lines


def number(text, where, name="value"):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {name} is {value}")
    return value


# Signoff figures

def read_values(path):
    """The rows of a signoff values.csv, each with its corner and mismatch sample."""
    lines = content_lines(path)
    rows = list(csv.reader(line for _, line in lines))
    header = [name.strip() for name in rows[0]]
    missing = [name for name in VALUE_COLUMNS if name not in header]
    if missing:
        raise PlotError(f"{path}:{lines[0][0]}: no column {', '.join(missing)}")
    if len(rows) < 2:
        raise PlotError(f"{path}: no figures below the header")
    index = {name: header.index(name) for name in VALUE_COLUMNS}

    found = []
    for (line, _), row in zip(lines[1:], rows[1:]):
        where = f"{path}:{line}"
        if len(row) != len(header):
            raise PlotError(f"{where}: {len(row)} fields, not {len(header)}")
        fields = {name: row[index[name]].strip() for name in VALUE_COLUMNS}
        if not fields["row"] or not fields["where"]:
            raise PlotError(f"{where}: empty row or where")
        corner = re.match(r"[^\s,]+", fields["where"]).group(0)
        sample = re.search(r"\bsample (\d+)$", fields["where"])
        found.append({**fields, "value": number(fields["value"], where), "corner": corner,
                      "sample": int(sample.group(1)) if sample else None, "source": str(path)})
    return found


def corner_order(corners):
    known = [corner for corner in CORNERS if corner in corners]
    return known + [corner for corner in corners if corner not in known]


def figure_text(values):
    least, greatest = min(values), max(values)
    if least == greatest:
        return f"{least:.4g}"
    return f"{least:.4g} to {greatest:.4g}"


def sample_count(figures):
    """Mismatch samples behind the figures of one corner, 0 for a run without mismatch."""
    numbered = {figure["sample"] for figure in figures if figure["sample"] is not None}
    if numbered:
        return len(numbered)
    stated = [re.search(r"\bof (\d+) samples\b", figure["where"]) for figure in figures]
    return max((int(match.group(1)) for match in stated if match), default=0)


def samples_text(found, corners):
    counts = {corner: sample_count(found[corner]) for corner in corners if corner in found}
    if len(set(counts.values())) == 1:
        count = next(iter(counts.values()))
        return str(count) if count else "none"
    return ", ".join(f"{corner} {count}" for corner, count in counts.items())


# Specification rows

def read_rows(path, seen=None):
    """Name, limit and unit of every [[spec]] of a signoff configuration and the files it includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        raise PlotError(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"can't read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None

    # Take the included rows first, as signoff adds them up
    rows = []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += read_rows(ROOT / name, seen)
    for spec in config.get("spec", []):
        if "name" not in spec:
            raise PlotError(f"{path}: a [[spec]] without a name")
        rows.append({"row": spec["name"], "limit": limit_text(spec), "unit": spec.get("unit", "")})
    return rows


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    if spec.get("statistic"):
        text += f" ({spec['statistic']})"
    if spec.get("stretch"):
        text += ", stretch"
    return text


def corner_table(figures, rows=None):
    """Lines of a reStructuredText table, one line a row and netlist, the range of its figures per corner.

    With the rows of the specification, every row is listed in their order with its limit, and a row
    without a figure is marked so."""
    corners = corner_order(list(dict.fromkeys(figure["corner"] for figure in figures)))
    grouped = {}
    for figure in figures:
        key = (figure["row"], figure["unit"], figure["netlist"])
        grouped.setdefault(key, {}).setdefault(figure["corner"], []).append(figure)

    # Put the groups in the order of the specification
    limits = {}
    if rows is not None:
        order = []
        for row in rows:
            limits[row["row"]] = row["limit"]
            keys = [key for key in grouped if key[0] == row["row"]]
            order += keys or [(row["row"], row["unit"], "no figure")]
        order += [key for key in grouped if key not in order]
    else:
        order = list(grouped)

    header = ["Row"] + (["Limit"] if rows is not None else []) + ["Unit", "Netlist", "Samples"] + corners
    body = []
    for key in order:
        found = grouped.get(key, {})
        cells = [key[0]] + ([limits.get(key[0], "")] if rows is not None else []) + [key[1], key[2]]
        cells.append(samples_text(found, corners) if found else "")
        cells += [figure_text([figure["value"] for figure in found[corner]]) if corner in found else ""
                  for corner in corners]
        body.append(cells)
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(cells) for cells in body] + [rule]


def write_table(figures, sources, out, rows=None, configs=()):
    path = out / "corner_table.rst"
    named = ", ".join(list(sources) + list(configs))
    lines = [f".. Generated by doc/plots.py from {named}", ""] + corner_table(figures, rows)
    path.write_text("\n".join(lines) + "\n")
    print(f"plots: wrote {path}")
    if not figures:
        return path, f"Every row and limit, with no figure yet, from {named}."
    return path, f"Every row's figure per corner, least to greatest over samples, from {named}."


def plot_thresholds(plt, figures, out):
    rows = [figure for figure in figures if figure["row"] == THRESHOLD_ROW]
    if not rows:
        raise PlotError(f"no {THRESHOLD_ROW} rows in {', '.join(sorted({f['source'] for f in figures}))}")
    for figure in rows:
        if figure["sample"] is None:
            raise PlotError(f"{figure['source']}: {THRESHOLD_ROW} at {figure['where']!r} names no sample")
    units = sorted({figure["unit"] for figure in rows})
    if len(units) != 1:
        raise PlotError(f"{THRESHOLD_ROW} comes in more than one unit: {', '.join(units)}")

    # Draw one series a corner
    fig, axes = plt.subplots(figsize=SIZE)
    corners = corner_order(list(dict.fromkeys(figure["corner"] for figure in rows)))
    markers = "o^sDv<>"
    for index, corner in enumerate(corners):
        points = sorted((figure["sample"], figure["value"]) for figure in rows if figure["corner"] == corner)
        axes.plot([point[0] for point in points], [point[1] for point in points], markers[index % len(markers)],
                  markersize=3.5, label=corner)
    axes.set_xlabel("Mismatch sample")
    axes.set_ylabel(f"Flag threshold error ({units[0]})")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(frameon=False, ncol=len(corners), loc="lower center", bbox_to_anchor=(0.5, 1.0))
    sources = sorted({figure["source"] for figure in rows})
    return save(plt, fig, out / "flag_threshold.png"), (
        f"Worst flag threshold error of either margin over {len(corners)} corners and their mismatch samples, "
        f"from {', '.join(sources)}.")


# Responses

def plot_uniqueness(plt, path, out):
    try:
        responses = hamming.read_responses(path)
    except hamming.ResponseError as error:
        raise PlotError(str(error)) from None
    distances = hamming.inter_distances(responses)
    if not distances:
        raise PlotError(f"{path}: one die only, no inter-die distance")
    bits = len(responses.pairs)
    bins = hamming.histogram(distances, bits)
    average = hamming.mean(distances)

    # Draw the histogram
    fig, axes = plt.subplots(figsize=SIZE)
    axes.bar([low for low, _, _ in bins], [count for _, _, count in bins],
             width=[high - low for low, high, _ in bins], align="edge", color="C0", edgecolor="white")
    axes.axvline(average, color="C3", linewidth=1, label=f"mean {average:.3f}")
    axes.set_xlim(0, 1)
    axes.set_xlabel(f"Fractional Hamming distance, {bits}-bit responses")
    axes.set_ylabel("Pairs of dies")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.legend(frameon=False)
    return save(plt, fig, out / "uniqueness.png"), (
        f"Fractional Hamming distance between the enrolments of every pair of the {len(responses.dies)} dies "
        f"({len(distances)} pairs), from {path}.")


# Static array output

def read_aout(path):
    """aout in V of every cell, in address order."""
    found = {}
    for line, text in content_lines(path):
        where = f"{path}:{line}"
        fields = text.replace(",", " ").split()
        if len(fields) != 2:
            raise PlotError(f"{where}: {len(fields)} fields, not address and aout")
        try:
            address = int(fields[0])
        except ValueError:
            raise PlotError(f"{where}: address {fields[0]!r} is not an integer") from None
        if not 0 <= address < CELLS:
            raise PlotError(f"{where}: address {address} is outside 0 to {CELLS - 1}")
        if address in found:
            raise PlotError(f"{where}: address {address} twice")
        found[address] = number(fields[1], where, "aout")
    lacking = [address for address in range(CELLS) if address not in found]
    if lacking:
        raise PlotError(f"{path}: no aout for {len(lacking)} cells, the first at address {lacking[0]}")
    return [found[address] for address in range(CELLS)]


def plot_aout(plt, path, out):
    volts = read_aout(path)

    # Draw aout against address and as the 16 x 16 map
    fig, (line, grid) = plt.subplots(1, 2, figsize=(6.4, 2.8), layout="constrained",
                                     gridspec_kw={"width_ratios": [1.6, 1]})
    line.plot(range(CELLS), volts, ".", markersize=2.5)
    for row in range(16, CELLS, 16):
        line.axvline(row - 0.5, color="0.85", linewidth=0.6, zorder=0)
    line.set_xlim(-2, CELLS + 1)
    line.set_xlabel("Address")
    line.set_ylabel("aout (V)")
    image = grid.imshow([volts[16 * row:16 * row + 16] for row in range(16)], cmap="viridis")
    grid.set_xlabel("Column a[3:0]")
    grid.set_ylabel("Row a[7:4]")
    grid.set_xticks([0, 15])
    grid.set_yticks([0, 15])
    fig.colorbar(image, ax=grid, shrink=0.9, label="aout (V)")
    return save(plt, fig, out / "aout.png"), f"Static aout of the {CELLS} cells of one die, from {path}."


# Waveforms

class Waves:
    def __init__(self, scale_name, scale, names, vectors, named):
        self.named = named
        self.scale_name = scale_name
        self.scale = scale
        self.names = names
        self.vectors = vectors


def read_wrdata(path, scale_name):
    """The vectors of an ngspice wrdata file, paired or single scale, with or without names."""
    lines = content_lines(path)
    first = lines[0][1].split()
    try:
        [float(word) for word in first]
        header = None
    except ValueError:
        header = first
        lines = lines[1:]

    # Read the numbers
    rows = []
    for line, text in lines:
        where = f"{path}:{line}"
        row = [number(word, where) for word in text.split()]
        if rows and len(row) != len(rows[0]):
            raise PlotError(f"{where}: {len(row)} columns, not {len(rows[0])}")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two points")
    columns = [list(column) for column in zip(*rows)]
    width = len(columns)
    if header is not None and len(header) != width:
        raise PlotError(f"{path}: {len(header)} names for {width} columns")
    if width < 2:
        raise PlotError(f"{path}: no vector beside the scale")
    if header is not None and header[0] != scale_name:
        raise PlotError(f"{path}: the scale is {header[0]}, not {scale_name}")

    # Tell the paired layout from the single scale
    if header is not None:
        paired = width % 2 == 0 and all(header[column] == header[0] for column in range(0, width, 2))
    else:
        paired = width % 2 == 0 and all(columns[column] == columns[0] for column in range(0, width, 2))
    if paired:
        if any(columns[column] != columns[0] for column in range(0, width, 2)):
            raise PlotError(f"{path}: the scale columns differ")
        vectors = columns[1::2]
        names = header[1::2] if header else [f"column {column + 1}" for column in range(1, width, 2)]
    else:
        vectors = columns[1:]
        names = header[1:] if header else [f"column {column + 1}" for column in range(1, width)]
    if len(set(names)) != len(names):
        raise PlotError(f"{path}: a vector appears twice, as a complex vector does; write real vectors")

    scale = columns[0]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise PlotError(f"{path}: the {scale_name} goes backwards")
    return Waves(header[0] if header else scale_name, scale, names, vectors, header is not None)


def chosen_vectors(waves, wanted, path):
    if wanted:
        names = [name.strip() for name in wanted.split(",") if name.strip()]
        lacking = [name for name in names if name not in waves.names]
        if lacking:
            raise PlotError(f"{path}: no vector {', '.join(lacking)} (it has {', '.join(waves.names)})")
        return names
    if not waves.named:
        return list(waves.names)
    names = [name for name in waves.names if name.lower().startswith("v(")]
    if not names:
        raise PlotError(f"{path}: no voltage among {', '.join(waves.names)}")
    left = [name for name in waves.names if name not in names]
    if left:
        print(f"plots: {path}: leaving out {', '.join(left)}, not voltages")
    return names


def plot_transient(plt, path, out, stem, title, wanted, end_us):
    waves = read_wrdata(path, "time")
    names = chosen_vectors(waves, wanted, path)
    times = [time * 1e6 for time in waves.scale]
    stop = len(times)
    if end_us is not None:
        stop = sum(time <= end_us for time in times)
        if stop < 2:
            raise PlotError(f"{path}: fewer than two points before {end_us} us")

    # Draw each chosen vector in its own panel, so that traces at the same level stay apart
    fig, panels = plt.subplots(len(names), 1, sharex=True, squeeze=False,
                               figsize=(SIZE[0], max(SIZE[1], 0.75 * len(names) + 0.6)))
    for axes, name in zip(panels[:, 0], names):
        values = waves.vectors[waves.names.index(name)]
        axes.plot(times[:stop], values[:stop], linewidth=1)
        axes.set_ylabel(f"{name} (V)", fontsize=6, rotation=0, ha="right", va="center")
        axes.tick_params(labelsize=6)
        axes.grid(alpha=0.3)
    panels[-1, 0].set_xlim(times[0], times[stop - 1])
    panels[-1, 0].set_xlabel("Time (us)")
    return save(plt, fig, out / f"{stem}.png"), f"{title}, {', '.join(names)}, from {path}."


def plot_loop(plt, path, out):
    waves = read_wrdata(path, "frequency")
    if len(waves.vectors) != 2:
        raise PlotError(f"{path}: {len(waves.vectors)} vectors, not the loop gain in dB and phase in degrees")
    if waves.scale[0] <= 0:
        raise PlotError(f"{path}: frequency {waves.scale[0]} can't go on a log axis")
    gain, phase = waves.vectors

    # Draw gain over phase
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(4.6, 3.6), sharex=True)
    top.semilogx(waves.scale, gain, linewidth=1)
    top.axhline(0, color="0.5", linewidth=0.6)
    top.set_ylabel("Loop gain (dB)")
    bottom.semilogx(waves.scale, phase, linewidth=1, color="C1")
    bottom.axhline(-180, color="0.5", linewidth=0.6)
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3, which="both", linewidth=0.4)
    return save(plt, fig, out / "loop.png"), (
        f"Regulator loop gain and phase, {waves.names[0]} and {waves.names[1]}, from {path}.")


# Output

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "savefig.bbox": "tight"})
    return plt


def save(plt, fig, path):
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    size = path.stat().st_size
    if not size:
        raise PlotError(f"{path} is empty")
    if size > LARGEST_PNG:
        raise PlotError(f"{path} takes {size} bytes, more than {LARGEST_PNG}")
    print(f"plots: wrote {path} ({size / 1000:.1f} kB)")
    return path


def parse(arguments):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description=DESCRIPTION, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--values", action="append", default=[], metavar="CSV")
    parser.add_argument("--config", action="append", default=[], metavar="TOML",
                        help="signoff configuration whose rows and limits the table lists")
    parser.add_argument("--responses", metavar="CSV")
    parser.add_argument("--aout", metavar="FILE")
    parser.add_argument("--wake", metavar="FILE")
    parser.add_argument("--wake-vectors", metavar="NAMES", help="comma-separated vector names")
    parser.add_argument("--wake-end", type=float, metavar="US", help="last time drawn in us")
    parser.add_argument("--startup", metavar="FILE")
    parser.add_argument("--startup-vectors", metavar="NAMES", help="comma-separated vector names")
    parser.add_argument("--loop", metavar="FILE")
    parser.add_argument("--out", default=str(ROOT / "build" / "plots"), help="output folder (build/plots)")
    options = parser.parse_args(arguments)
    if not (options.values or options.config or options.responses or options.aout or options.wake
            or options.startup or options.loop):
        parser.error("give at least one input")
    return options


def main(arguments):
    options = parse(arguments)
    out = Path(options.out)
    captions = []
    try:
        plt = pyplot()
        out.mkdir(parents=True, exist_ok=True)

        # Read the signoff rows and figures
        rows = None
        for path in options.config:
            print(f"plots: reading the rows of {path}")
            rows = (rows or []) + read_rows(path)
        figures = []
        for path in options.values:
            print(f"plots: reading {path}")
            figures += read_values(path)
        if options.values or options.config:
            captions.append(write_table(figures, options.values, out, rows, options.config))
        if options.values:
            captions.append(plot_thresholds(plt, figures, out))

        # Draw the responses and the waveforms
        if options.responses:
            print(f"plots: reading {options.responses}")
            captions.append(plot_uniqueness(plt, options.responses, out))
        if options.aout:
            print(f"plots: reading {options.aout}")
            captions.append(plot_aout(plt, options.aout, out))
        if options.wake:
            print(f"plots: reading {options.wake}")
            captions.append(plot_transient(plt, options.wake, out, "wake", "Wake from power-down",
                                           options.wake_vectors, options.wake_end))
        if options.startup:
            print(f"plots: reading {options.startup}")
            captions.append(plot_transient(plt, options.startup, out, "startup", "Regulator start-up",
                                           options.startup_vectors, None))
        if options.loop:
            print(f"plots: reading {options.loop}")
            captions.append(plot_loop(plt, options.loop, out))
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for path, caption in captions:
        print(f"caption {path.name}: {caption}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
