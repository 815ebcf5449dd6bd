# Bit extractor layout
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
import latch  # noqa: E402
import stage  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "ip/gorkey_extractor.spice"
OUTPUT = ROOT / "build/layout/gorkey_extractor.gds"

PITCH = 8.5
FIRST = 1.0
TRACKS = 15.3
TRACK_PITCH = 0.8
GATE_LANDING = 19.9
CAPS = 21.5
LATCH_GAP = 8.2
REPLICA_GAP = 0.8
DECAP_GAP = 5.5
DECAP_BOTTOM = 4.4
INVERTER_A = 0.48
AZN_TURN = 4.9
AZN_DETOUR = 2.4

rows = draw.schematic(SCHEMATIC, "gorkey_extractor")
canvas = draw.Canvas("gorkey_extractor")

# Place the three stages and their phase inverters
edges = [FIRST, FIRST + stage.TEE_WIDTH + 0.9]
edges.append(edges[1] + PITCH)
first = {"amplifier": rows["xn1"], "load": rows["xp1"], "outer_n": rows["xs1bn"], "outer_p": rows["xs1bp"],
         "inner": rows["xs1a"], "dummy": rows["xs1d"], "park": rows["xs1c"], "replica_n": rows["xnt"], "replica_p": rows["xpt"]}
spines = [stage.tee(canvas, first, edges[0])[0]]
for number in (2, 3):
    parts = {"amplifier": rows[f"xn{number}"], "load": rows[f"xp{number}"],
             "switch_n": rows[f"xs{number}n"], "switch_p": rows[f"xs{number}p"]}
    spines.append(stage.pair(canvas, parts, edges[number - 1], out_down=number == 3))

for number, found in enumerate(spines, 1):
    pins = canvas.stdcell("sg13g2_inv_1", found.az - INVERTER_A, 0, flip=True)

    # Feed az to the nMOS switch and the inverter
    canvas.via(found.az, pins["A"].y, "Via1", pad=0.29)
    canvas.wire("Metal2", [(found.az, pins["A"].y), (found.az, stage.GATE_PAD)], stage.SPINE)
    canvas.label("Metal2", found.az, 3.0, f"az{number}")

    # Feed the complement to the pMOS switch
    # Step the line out from the gate spine above the cell row before it climbs. Run alongside the
    # spine, it put 0.49 fF of az2n and az3n on the gates, whose release steps grew to 15 mV.
    azn_y = 1.2
    canvas.via(pins["Y"].x, azn_y, "Via1", pad=0.29)
    if number == 1:
        canvas.wire("Metal2", [(pins["Y"].x, azn_y), (found.azn, azn_y), (found.azn, stage.PMOS_GATE_PAD)], stage.SPINE)
    else:
        detour = found.azn + AZN_DETOUR
        canvas.wire("Metal2", [(pins["Y"].x, azn_y), (found.azn, azn_y), (found.azn, AZN_TURN), (detour, AZN_TURN),
                               (detour, stage.PMOS_GATE_PAD), (found.azn, stage.PMOS_GATE_PAD)], stage.SPINE)

# Join each gate to its capacitor's top plate
capacitors = []
for number, found in enumerate(spines, 1):
    mim = canvas.mim(rows[f"xc{number}"], edges[number - 1] + 1.0, CAPS)
    capacitors.append(mim)
    # Climb on Metal4, because on Metal2 the riser passes the azn via and its Metal1 feed at 0.4 um
    canvas.stack(found.gate, found.gate_top, "Metal2", "Metal4")
    canvas.wire("Metal4", [(found.gate, found.gate_top), (found.gate, GATE_LANDING)], stage.SPINE)
    canvas.stack(found.gate, GATE_LANDING, "Metal4", "Metal5")
    canvas.top_plate(mim, found.gate, GATE_LANDING)

# Drive each bottom plate from the stage before, or from aout
for number, mim in enumerate(capacitors, 1):
    drop_x, drop_y = mim.left - 0.3, mim.bottom + 0.3
    track = TRACKS + (number - 1) * TRACK_PITCH
    canvas.via(drop_x, drop_y, "Via4")
    canvas.wire("Metal4", [(drop_x, drop_y), (drop_x, track)], stage.SPINE)
    canvas.via(drop_x, track, "Via3")
    if number == 1:
        canvas.wire("Metal3", [(0.2, track), (drop_x, track)], stage.SPINE)
        canvas.label("Metal3", 0.3, track, "aout")
    else:
        source = spines[number - 2]
        canvas.wire("Metal2", [(source.out, stage.PMOS_SWITCH + 0.15), (source.out, track)], stage.SPINE)
        canvas.via(source.out, track, "Via2")
        canvas.wire("Metal3", [(source.out, track), (drop_x, track)], stage.SPINE)

# Place the latch beside stage 3, clear of the az3n detour, and its reference replica beyond it
# The latch has a replica of its own, so its kickback stays off trip, which parks the stage 1 switch.
last = spines[-1]
roles = {"tail": "xlt", "input": "xli1", "reference": "xli2", "cross_p1": "xlp1", "cross_p2": "xlp2",
         "cross_n1": "xln1", "cross_n2": "xln2", "reset_q1": "xlr1", "reset_q2": "xlr2", "reset_x1": "xlr3", "reset_x2": "xlr4"}
latch_edge = edges[-1] + LATCH_GAP
found = latch.place(canvas, {role: rows[name] for role, name in roles.items()}, latch_edge)
replica_edge = found["span"][1] + REPLICA_GAP
replica = stage.Stage(canvas, rows["xnr"], rows["xpr"], replica_edge, well_tie=False)
canvas.box("NWell", latch_edge + latch.WELL[1] - 0.1, stage.NWELL[0], replica_edge + 2.4, stage.NWELL[1])

# Tie the replica to the reference input
latch.tie_reference(canvas, replica, found)

# Feed out3 to the chain input, rising on Metal4
out3 = found["input"]
canvas.wire("Metal2", [(last.out, last.out_low), (last.out, 2.95)], stage.SPINE)
canvas.via(last.out, 2.95, "Via2")
canvas.wire("Metal3", [(last.out, 2.95), (out3[0], 2.95)], stage.SPINE)
canvas.via(out3[0], 2.95, "Via3")
canvas.wire("Metal4", [(out3[0], 2.95), out3], stage.SPINE)
canvas.stack(*out3, "Metal1", "Metal4", pad=0.29)

# Place the strobe inverter, the two buffers and the flop under the latch
inverter_x = found["span"][0] + 0.5
buffer_x = inverter_x + 1.44
flop_x = buffer_x + 2 * 1.92
inverter = canvas.stdcell("sg13g2_inv_1", inverter_x, 0, flip=True)
buffers = [canvas.stdcell("sg13g2_buf_1", buffer_x + number * 1.92, 0, flip=True) for number in range(2)]
flop = canvas.stdcell("sg13g2_dfrbp_1", flop_x, 0, flip=True)

# Bring in strobe and drive strobeb up to the latch bar
pin = inverter["A"]
canvas.via(pin.x, pin.y, "Via1", pad=0.29)
canvas.wire("Metal2", [(pin.x, pin.y), (pin.x, 0.8)], latch.METAL)
canvas.label("Metal2", pin.x, 0.8, "strobe", width=latch.METAL)
pin = inverter["Y"]
canvas.via(pin.x, pin.y, "Via1", pad=0.29)
canvas.wire("Metal2", [(pin.x, pin.y), (pin.x, latch.STROBE_BAR)], latch.METAL)
canvas.wire("Metal2", [(pin.x, latch.STROBE_BAR), found["strobeb"]], latch.METAL)

# Drop q1 and q2 to their buffers on Metal4
for (ends, y), cell in zip((found["q1"], found["q2"]), buffers):
    pin = cell["A"]
    canvas.stack(pin.x, y, "Metal3", "Metal4")
    canvas.wire("Metal4", [(pin.x, y), (pin.x, pin.y)], stage.SPINE)
    canvas.stack(pin.x, pin.y, "Metal1", "Metal4", pad=0.29)

# Clock the decision into the flop
pin = buffers[0]["X"]
canvas.via(pin.x, pin.y, "Via1", pad=0.29)
canvas.wire("Metal2", [(pin.x, pin.y), (pin.x, 0.8), (flop["D"].x, 0.8), (flop["D"].x, flop["D"].y)], latch.METAL)
canvas.via(flop["D"].x, flop["D"].y, "Via1", pad=0.29)

# Bring out the clock, the reset and the bit
for pin, name in ((flop["CLK"], "lat"), (flop["RESET_B"], "rstn"), (flop["Q_N"], "bitn")):
    canvas.via(pin.x, pin.y, "Via1", pad=0.29)
    canvas.wire("Metal2", [(pin.x, pin.y), (pin.x, 3.0)], stage.SPINE)
    canvas.label("Metal2", pin.x, 3.0, name)

# Decouple vbp to vddd
decap = canvas.mim(rows["xdecouple"], replica_edge + DECAP_GAP, DECAP_BOTTOM)
vbp_y = spines[0].vbp[1]
landing = decap.left - 2.5
canvas.box("TopMetal1", landing - 0.82, vbp_y - 0.82, decap.left + 1.0, vbp_y + 0.82)
canvas.via(landing, vbp_y, "TopVia1")
canvas.stack(landing, vbp_y, "Metal3", "Metal5")
canvas.wire("Metal3", [(spines[0].vbp[0], vbp_y), (landing, vbp_y)], stage.SPINE)
canvas.label("Metal3", spines[0].vbp[0], vbp_y, "vbp")
rail_y = sum(stage.VDDD_RAIL) / 2
canvas.stack(decap.left - 0.3, rail_y, "Metal1", "Metal5")

# Draw the rails, the wells and the supply strap
width = flop_x + 13.92
canvas.box("Metal1", 0, -0.22, width, 0.22)
canvas.box("Metal1", 0, stage.VSS_RAIL[0], width, stage.VSS_RAIL[1])
canvas.box("Metal1", 0, stage.VDDD_RAIL[0], decap.left, stage.VDDD_RAIL[1])
canvas.box("NWell", FIRST - 0.6, stage.NWELL[0], edges[-1] + stage.WIDTH + 0.4, stage.NWELL[1])
canvas.via(0.4, 0, "Via1")
canvas.via(0.4, rail_y, "Via1")
canvas.wire("Metal2", [(0.4, 0), (0.4, rail_y)], stage.SPINE)
canvas.label("Metal1", 0.6, rail_y, "vddd")
canvas.label("Metal1", 0.6, sum(stage.VSS_RAIL) / 2, "vss")

canvas.write(OUTPUT)
