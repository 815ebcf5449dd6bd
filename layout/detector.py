# Margin detector layout
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
import latch  # noqa: E402
import stage  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "ip/gorkey_detector.spice"
OUTPUT = ROOT / "build/layout/gorkey_detector.gds"

# Offsets from the axis between the chains, in um
AXIS = 46.0
REPLICA = -0.84
TEE = 9.0
MARGIN_SWITCHES = (10.0, 12.0)
SECOND = 22.0
THIRD = 24.0
LATCH = 34.0
LATCH_REPLICA_GAP = 0.8
BIAS_GAP = 2.2

# Heights, in um
TRIP = 7.1
MARGIN_JOIN = 10.5
TRACKS = 15.3
TRACK_PITCH = 0.8
CAPS = 21.5
GATE_LANDING = 19.9
ARRAY = 28.5
CHANNEL = 3.0
CHANNEL_PITCH = 0.6
STDCELL_ROW = -16.0

# Unit capacitor array, dummies at both ends of each row
UNIT_PITCH = 4.675
ARRAY_START = 3.2
PATTERN = ["DABBAD", "DBAABD"]
PLATE_LINES = {"A": 0.6, "B": 1.45, "D": 2.3}
PIN_PAD = (0.25, 0.58)

rows = draw.schematic(SCHEMATIC, "gorkey_detector")
canvas = draw.Canvas("gorkey_detector")
unit = float(rows["xcu1"][2]["w"].rstrip("u")) / 2
tracks = {}
bands = {}


def channel(net):
    """y of a net's Metal3 track in the channel between the stages and the standard cells."""
    if net not in tracks:
        tracks[net] = [CHANNEL - len(tracks) * CHANNEL_PITCH, []]
    return tracks[net][0]


def drop(net, x, y, width=stage.SPINE):
    """Metal2 from (x, y) to the net's channel track."""
    track = channel(net)
    canvas.wire("Metal2", [(x, y), (x, track)], width)
    if all(abs(x - other) > 0.6 for other in tracks[net][1]):
        canvas.via(x, track, "Via2", pad=0.29)
    tracks[net][1].append(x)


def margin_switches(sign, inputs):
    """Two transmission gates that feed vmh or vml to the chain's margin node."""
    mirror = sign < 0
    middles = []
    for (n_name, p_name), offset in zip(inputs, MARGIN_SWITCHES):
        device_n = canvas.mos(rows[n_name], AXIS + sign * offset, stage.SWITCH_ROW, mirror)
        device_p = canvas.mos(rows[p_name], AXIS + sign * offset, stage.PMOS_SWITCH, mirror)
        outer_n, inner_n = (device_n.right, device_n.left) if mirror else (device_n.left, device_n.right)
        outer_p, inner_p = (device_p.right, device_p.left) if mirror else (device_p.left, device_p.right)

        # Join each side of the gate pair
        for low, high in ((outer_n, outer_p), (inner_n, inner_p)):
            canvas.wire("Metal1", [(low.center().x, low.center().y), (high.center().x, high.center().y)], 0.16)

        # Take the reference up to its band track and the margin node to the join
        level = outer_p.center().y
        for strip in (outer_p, inner_p):
            canvas.via(strip.center().x, level, "Via1", pad=0.29)
        reference = rows[n_name][0][0]
        band = TRACKS + (4 if reference == "vmh" else 5) * TRACK_PITCH
        canvas.wire("Metal2", [(outer_p.center().x, level), (outer_p.center().x, band)], stage.WIRE)
        canvas.via(outer_p.center().x, band, "Via2", pad=0.29)
        bands.setdefault(reference, []).append(outer_p.center().x)
        middles.append(inner_p.center().x)
        canvas.wire("Metal2", [(inner_p.center().x, level), (inner_p.center().x, MARGIN_JOIN)], stage.WIRE)
        canvas.via(inner_p.center().x, MARGIN_JOIN, "Via2")

        # Drive the gates from the channel
        pad = stage.switch_gate(canvas, device_n, below=True)
        canvas.via(*pad, "Via1", pad=0.29)
        drop(rows[n_name][0][1], *pad)
        pad = stage.switch_gate(canvas, device_p, below=False)
        spine = AXIS + sign * (offset + 1.5)
        canvas.wire("Metal1", [pad, (spine, pad[1])], stage.WIRE)
        canvas.via(spine, pad[1], "Via1", pad=0.29)
        drop(rows[p_name][0][1], spine, pad[1])

    # Join the two margin ends
    canvas.wire("Metal3", [(middles[0], MARGIN_JOIN), (middles[1], MARGIN_JOIN)], stage.SPINE)
    return middles[0]


def unit_left(sign, column):
    offset = ARRAY_START + column * UNIT_PITCH
    return AXIS + offset if sign > 0 else AXIS - offset - unit


def capacitor_array(sign, gate_spine, margin_spine):
    """C1 and C2 of one chain as interleaved unit capacitors with common centroid."""
    a_x, b_x = AXIS + sign * 1.3, AXIS + sign * 2.0
    outer_x = AXIS + sign * (unit_left(1, 5) + unit + 1.0 - AXIS)
    band = lambda left: left - 0.3 if sign > 0 else left + unit + 0.3  # noqa: E731
    for row, pattern in enumerate(PATTERN):
        y = ARRAY + row * UNIT_PITCH
        for column, kind in enumerate(pattern):
            left = unit_left(sign, column)
            canvas.pcell("cmim", left, y, model="cap_cmim", w=f"{unit:g}u", l=f"{unit:g}u")
            canvas.via(band(left), y + PLATE_LINES[kind], "Via4")

            # Short each dummy through a Metal5 tab on its far side
            if kind == "D":
                on_left = (column == 0) == (sign > 0)
                tab = left - 1.6 if on_left else left + unit + 0.6
                centre = (tab + 0.5, y + unit / 2)
                canvas.box("Metal5", tab, y - 0.6, tab + 1.0, y + unit + 0.6)
                canvas.box("TopMetal1", centre[0] - 0.82, centre[1] - 0.82, centre[0] + 0.82, centre[1] + 0.82)
                canvas.box("TopMetal1", centre[0], centre[1] - 0.82, left + unit / 2, centre[1] + 0.82)
                canvas.via(*centre, "TopVia1")

        # Join the active top plates along the row
        first, last = unit_left(sign, 1), unit_left(sign, 4)
        canvas.box("TopMetal1", first + unit / 2, y + unit / 2 - 0.82, last + unit / 2, y + unit / 2 + 0.82)

        # Run the plate lines under the row, the dummy line on to the vss drop
        starts = {"A": a_x, "B": b_x, "D": band(unit_left(sign, 0))}
        for kind, height in PLATE_LINES.items():
            end = outer_x if kind == "D" else band(unit_left(sign, 5))
            canvas.wire("Metal4", [(starts[kind], y + height), (end, y + height)], stage.SPINE)

    # Join the rows
    middle = unit_left(sign, 2) + unit / 2
    canvas.box("TopMetal1", middle - 0.82, ARRAY + unit / 2, middle + 0.82, ARRAY + UNIT_PITCH + unit / 2)
    for kind, x in (("A", a_x), ("B", b_x)):
        for row in (0, 1):
            canvas.stack(x, ARRAY + row * UNIT_PITCH + PLATE_LINES[kind], "Metal3", "Metal4")
        canvas.wire("Metal3", [(x, ARRAY + PLATE_LINES[kind]), (x, ARRAY + UNIT_PITCH + PLATE_LINES[kind])], stage.SPINE)

    # Take the gate down from the first active unit and across to its spine
    landing = (unit_left(sign, 1) + unit / 2, ARRAY - 1.3)
    canvas.box("TopMetal1", landing[0] - 0.82, landing[1] - 0.82, landing[0] + 0.82, ARRAY + 1.0)
    canvas.via(*landing, "TopVia1")
    canvas.stack(*landing, "Metal3", "Metal5")
    canvas.stack(gate_spine, landing[1], "Metal2", "Metal3")
    canvas.wire("Metal3", [(gate_spine, landing[1]), landing], stage.SPINE)

    # Feed the margin plates
    canvas.stack(margin_spine, ARRAY - 2.5, "Metal2", "Metal3")
    canvas.wire("Metal3", [(margin_spine, ARRAY - 2.5), (b_x, ARRAY - 2.5), (b_x, ARRAY + PLATE_LINES["B"])], stage.SPINE)

    # Tie the dummies to vss
    rail = sum(stage.VSS_RAIL) / 2
    canvas.wire("Metal4", [(outer_x, ARRAY + UNIT_PITCH + PLATE_LINES["D"]), (outer_x, rail)], stage.SPINE)
    canvas.stack(outer_x, rail, "Metal1", "Metal4")
    return a_x, ARRAY + PLATE_LINES["A"]


def chain(sign, letter, inputs):
    """One chain of the detector, to the right of the axis for sign 1 and mirrored for -1."""
    mirror = sign > 0
    first = {"amplifier": rows[f"xn{letter}1"], "load": rows[f"xp{letter}1"], "outer_n": rows[f"xs{letter}1bn"],
             "outer_p": rows[f"xs{letter}1bp"], "inner": rows[f"xs{letter}1a"], "dummy": rows[f"xs{letter}1d"],
             "park": rows[f"xs{letter}1c"]}
    found, trip = stage.tee(canvas, first, AXIS + sign * TEE, mirror)
    spines = [found]
    margin = margin_switches(sign, inputs)

    # Draw stage 2 as a second T switch stage, facing the axis
    # Its well is tied by stage 3's tap, because a tap of its own would put two nBuLay closer than NBL.b allows.
    second = {"amplifier": rows[f"xn{letter}2"], "load": rows[f"xp{letter}2"], "outer_n": rows[f"xs{letter}2bn"],
              "outer_p": rows[f"xs{letter}2bp"], "inner": rows[f"xs{letter}2a"], "dummy": rows[f"xs{letter}2d"],
              "park": rows[f"xs{letter}2c"]}
    found, second_trip = stage.tee(canvas, second, AXIS + sign * SECOND, mirror, well_tie=False)
    spines.append(found)

    # Draw stage 3 as a third T switch stage, facing away from the axis
    third = {"amplifier": rows[f"xn{letter}3"], "load": rows[f"xp{letter}3"], "outer_n": rows[f"xs{letter}3bn"],
             "outer_p": rows[f"xs{letter}3bp"], "inner": rows[f"xs{letter}3a"], "dummy": rows[f"xs{letter}3d"],
             "park": rows[f"xs{letter}3c"]}
    found, third_trip = stage.tee(canvas, third, AXIS + sign * THIRD, sign < 0)
    spines.append(found)
    for number, found in enumerate(spines, 1):
        drop(f"az{number}", found.az, stage.GATE_PAD)
        drop(f"az{number}n", found.azn, stage.PMOS_GATE_PAD)

    # Park the three middle nodes on the shared trip point
    canvas.wire("Metal1", [trip, (trip[0], TRIP), (AXIS, TRIP)], stage.WIRE)
    for end in (second_trip, third_trip):
        canvas.wire("Metal1", [end, (end[0], TRIP)], stage.WIRE)
        canvas.stack(end[0], TRIP, "Metal1", "Metal3")
    canvas.wire("Metal3", [(third_trip[0], TRIP), (AXIS, TRIP)], stage.SPINE)

    # Couple stages 2 and 3 through single capacitors, each centred on its gate spine
    for number, capacitor in ((2, f"xc{letter}3"), (3, f"xc{letter}4")):
        found, source = spines[number - 1], spines[number - 2]
        size = float(rows[capacitor][2]["w"].rstrip("u"))
        mim = canvas.mim(rows[capacitor], found.gate - size / 2, CAPS)
        canvas.wire("Metal2", [(found.gate, found.gate_top), (found.gate, GATE_LANDING)], stage.SPINE)
        canvas.stack(found.gate, GATE_LANDING, "Metal2", "Metal5")
        canvas.top_plate(mim, found.gate, GATE_LANDING)
        drop_x = mim.left - 0.3 if sign > 0 else mim.right + 0.3
        track = TRACKS + (number - 2) * TRACK_PITCH
        canvas.via(drop_x, mim.bottom + 0.3, "Via4")
        canvas.wire("Metal4", [(drop_x, mim.bottom + 0.3), (drop_x, track)], stage.SPINE)
        canvas.via(drop_x, track, "Via3")
        canvas.wire("Metal2", [(source.out, stage.PMOS_SWITCH + 0.15), (source.out, track)], stage.SPINE)
        canvas.via(source.out, track, "Via2")
        canvas.wire("Metal3", [(source.out, track), (drop_x, track)], stage.SPINE)

    # Couple stage 1 through the unit array
    first = spines[0]
    canvas.wire("Metal2", [(first.gate, first.gate_top), (first.gate, ARRAY - 1.3)], stage.SPINE)
    canvas.wire("Metal2", [(margin, MARGIN_JOIN), (margin, ARRAY - 2.5)], stage.WIRE)
    aout = capacitor_array(sign, first.gate, margin)

    # Take the last output down to its channel track on Metal4, over the gate crossing on Metal2
    last = spines[-1]
    canvas.stack(last.out, stage.PMOS_SWITCH + 0.15, "Metal2", "Metal4")
    metal4_drop(f"out{letter}3", last.out, stage.PMOS_SWITCH + 0.15)
    return spines, aout


def metal4_drop(net, x, y):
    """Metal4 from (x, y) down to the net's channel track."""
    track = channel(net)
    canvas.wire("Metal4", [(x, y), (x, track)], stage.SPINE)
    canvas.via(x, track, "Via3", pad=0.29)
    tracks[net][1].append(x)


def decision(sign, letter):
    """The chain's latch beyond stage 3 and its reference replica beyond the latch."""
    mirror = sign < 0
    roles = {"tail": "t", "input": "i1", "reference": "i2", "cross_p1": "p1", "cross_p2": "p2", "cross_n1": "n1",
             "cross_n2": "n2", "reset_q1": "r1", "reset_q2": "r2", "reset_x1": "r3", "reset_x2": "r4"}
    edge = AXIS + sign * LATCH
    found = latch.place(canvas, {role: rows[f"xl{letter}{suffix}"] for role, suffix in roles.items()}, edge, mirror)
    outer = found["span"][0] if mirror else found["span"][1]
    replica = stage.Stage(canvas, rows[f"xn{letter}r"], rows[f"xp{letter}r"], outer + sign * LATCH_REPLICA_GAP, mirror,
                          well_tie=False)

    # Tie the replica to the reference input
    latch.tie_reference(canvas, replica, found)

    # Raise out3 from its track to the chain input on Metal4
    out3 = found["input"]
    metal4_drop(f"out{letter}3", *out3)
    canvas.stack(*out3, "Metal1", "Metal4", pad=0.29)

    # Drop strobeb from the latch bar
    drop("strobeb", *found["strobeb"], width=latch.METAL)

    # Drop q1 and q2 from the far ends of their crossings, clear of the out3 riser
    for name in ("q1", "q2"):
        ends, y = found[name]
        x = ends[0] if mirror else ends[-1]
        canvas.via(x, y, "Via3")
        metal4_drop(f"q{letter}{name[1]}", x, y)

    boxes = (replica.amplifier.box, replica.load.box)
    end = min(box.left for box in boxes) if mirror else max(box.right for box in boxes)
    return replica, found["span"], end


# Draw the chains with mswn on the pMOS next to stage 1
# The margin switches couple 19 aF of that pMOS's phase to gate1 and 6 aF of the other. With mswn there, the msw edge
# after the last release pulls gate1 down and cancels part of the charge that the az1n, az2n and az3n wiring of the
# stage cells leaves on the gate nodes, which otherwise moves both thresholds down.
up, up_aout = chain(-1, "u", [("xmu2n", "xmu2p"), ("xmu1n", "xmu1p")])
down, down_aout = chain(1, "d", [("xmd2n", "xmd2p"), ("xmd1n", "xmd1p")])

# Place each latch beyond its stage 3, the two as mirror images
up_replica, up_span, up_end = decision(-1, "u")
down_replica, down_span, down_end = decision(1, "d")

# Draw the shared trip point replica on the axis
replica = stage.Stage(canvas, rows["xnt"], rows["xpt"], AXIS + REPLICA)
canvas.stack(AXIS, TRIP, "Metal1", "Metal3")
drain_n, drain_p = replica.strip(replica.amplifier, "inner"), replica.strip(replica.load, "inner")
canvas.box("Metal1", drain_n.left, drain_n.top - 0.1, drain_n.right, TRIP)
canvas.wire("Metal1", [(drain_p.center().x, drain_p.bottom + 0.1), (drain_p.center().x, TRIP)], 0.16)
canvas.wire("Metal1", [replica.gate_pad, (drain_p.center().x, TRIP)], stage.WIRE)

# Sense the bias current beside the down chain
bias_x = down_end + BIAS_GAP
bias = stage.Stage(canvas, rows["xbiasn"], rows["xbiasp"], bias_x)
sense_n, sense_p = bias.strip(bias.amplifier, "inner"), bias.strip(bias.load, "inner")
corner = stage.NWELL[0]
canvas.wire("Metal1", [(sense_p.center().x, sense_p.bottom + 0.1), (sense_p.center().x, corner), (sense_n.center().x, corner),
                       (sense_n.center().x, sense_n.center().y)], stage.WIRE)
canvas.via(sense_n.center().x + 0.6, corner, "Via1", pad=0.29)
canvas.wire("Metal1", [(sense_n.center().x, corner), (sense_n.center().x + 0.6, corner)], stage.WIRE)
drop(rows["xbiasn"][0][0], sense_n.center().x + 0.6, corner)
rail_y = sum(stage.VDDD_RAIL) / 2
canvas.via(*bias.gate_pad, "Via1", pad=0.29)
canvas.wire("Metal2", [bias.gate_pad, (bias.gate_pad[0], rail_y)], stage.SPINE)
canvas.via(bias.gate_pad[0], rail_y, "Via1")

# Join aout between the arrays
canvas.wire("Metal3", [up_aout, down_aout], stage.SPINE)
canvas.label("Metal3", AXIS, up_aout[1], "aout")

# Draw the band tracks for the margin references
for net, index in (("vmh", 4), ("vml", 5)):
    xs = bands[net]
    y = TRACKS + index * TRACK_PITCH
    canvas.wire("Metal3", [(min(xs), y), (max(xs), y)], stage.SPINE)
    canvas.label("Metal3", min(xs), y, net)

# Place the standard cells below the channel
cells = ["xuplow", "xuphigh", "xstrobeb", "xaz1n", "xaz2n", "xaz3n", "xmswn", "xflag", "xvalid", "xclear", "xlatch", "xdownlow", "xdownhigh"]
ports = {"sg13g2_inv_1": ["Y", "A"], "sg13g2_buf_1": ["X", "A"], "sg13g2_nor2_1": ["Y", "A", "B"], "sg13g2_and2_1": ["X", "A", "B"],
         "sg13g2_a22oi_1": ["Y", "A1", "A2", "B1", "B2"], "sg13g2_dfrbp_1": ["Q", "Q_N", "CLK", "D", "RESET_B"]}
widths = {"sg13g2_inv_1": 1.44, "sg13g2_buf_1": 1.92, "sg13g2_nor2_1": 1.92, "sg13g2_and2_1": 2.4, "sg13g2_a22oi_1": 2.88, "sg13g2_dfrbp_1": 13.92}
block_ports = draw.ports(SCHEMATIC, "gorkey_detector")
uses = {}
for nets, _, _ in rows.values():
    for net in nets:
        uses[net] = uses.get(net, 0) + 1
stub_ports = {"lat", "flagn", "strobe"}
x = AXIS - 27.0
for name in cells:
    nets, cell, _ = rows[name]
    pins = canvas.stdcell(cell, x, STDCELL_ROW)
    x += widths[cell] + 1.2
    for pin, net in zip(ports[cell], nets):
        where = pins[pin]
        if uses[net] == 1 and net not in block_ports:
            continue
        canvas.via(where.x, where.y, "Via1", pad=0.29)
        if net in stub_ports:
            canvas.wire("Metal2", [(where.x, where.y), (where.x, where.y + 1.0)], latch.METAL)
            canvas.label("Metal2", where.x, where.y + 1.0, net, width=latch.METAL)
            continue

        # Rise on Metal4 over the channel, stepping aside on Metal3 where another pin lies right above
        above = [other for label, other in pins.items()
                 if label not in ("VDD", "VSS") and abs(other.x - where.x) < 0.45 and other.y > where.y + 0.2]
        # Put the riser on the grid, because the buffer pins are centred off it and a 0.2 um line there rounds to 0.195 um
        riser = round((where.x + 0.6 if above else where.x) / draw.GRID) * draw.GRID
        canvas.stack(where.x, where.y, "Metal1", "Metal3", pad=0.29, inner_pad=PIN_PAD)
        if above:
            canvas.wire("Metal3", [(where.x, where.y), (riser, where.y)], stage.SPINE)
        canvas.via(riser, where.y, "Via3", pad=PIN_PAD)
        track = channel(net)
        canvas.wire("Metal4", [(riser, where.y), (riser, track)], stage.WIRE)
        canvas.via(riser, track, "Via3", pad=0.29)
        tracks[net][1].append(riser)

# Draw the channel tracks and label the ports on them
for net, (y, xs) in tracks.items():
    canvas.wire("Metal3", [(min(xs) - 0.5, y), (max(xs) + 0.5, y)], stage.SPINE)
    if net in ("az1", "az2", "az3", "msw", "rstn"):
        canvas.label("Metal3", min(xs), y, net)

# Decouple vbp to vddd beside the bias sense
east_edge = bias_x + bias.amplifier.box.width() + 1.0
decap_x = east_edge + 5.5
decap = canvas.mim(rows["xdecouple"], decap_x, 4.4)
vbp_y = down[0].vbp[1]
landing = decap_x - 2.5
canvas.box("TopMetal1", landing - 0.82, vbp_y - 0.82, decap.left + 1.0, vbp_y + 0.82)
canvas.via(landing, vbp_y, "TopVia1")
canvas.stack(landing, vbp_y, "Metal3", "Metal5")
west = min([found.vbp[0] for found in up] + [up_replica.vbp[0]])
canvas.wire("Metal3", [(west, vbp_y), (landing, vbp_y)], stage.SPINE)
canvas.label("Metal3", west, vbp_y, "vbp")
canvas.stack(decap.left - 0.3, rail_y, "Metal1", "Metal5")

# Draw the rails, the well and the supply straps
west, east = min(2 * AXIS - unit_left(1, 5) - unit - 4.0, up_span[0] - 6.0), decap.left
vss_y = sum(stage.VSS_RAIL) / 2
canvas.box("Metal1", west, stage.VSS_RAIL[0], east, stage.VSS_RAIL[1])
canvas.box("Metal1", west, stage.VDDD_RAIL[0], east, stage.VDDD_RAIL[1])
canvas.box("NWell", up_end - 0.4, stage.NWELL[0], bias_x + 2.4, stage.NWELL[1])
canvas.box("Metal1", west, STDCELL_ROW - 0.22, east, STDCELL_ROW + 0.22)
canvas.box("Metal1", west, STDCELL_ROW + draw.ROW_HEIGHT - 0.22, east, STDCELL_ROW + draw.ROW_HEIGHT + 0.22)
for strap, low, high in ((west + 0.4, STDCELL_ROW, vss_y), (west + 1.2, STDCELL_ROW + draw.ROW_HEIGHT, rail_y)):
    canvas.via(strap, low, "Via1")
    canvas.via(strap, high, "Via1")
    canvas.wire("Metal2", [(strap, low), (strap, high)], stage.SPINE)
canvas.label("Metal1", west + 0.4, rail_y, "vddd")
canvas.label("Metal1", west + 1.2, vss_y, "vss")

canvas.write(OUTPUT)
