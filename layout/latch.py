# Strobed comparator latch
import stage

# Heights of the latch rows, in um, on the stage grid
NMOS = 5.95
PMOS = 8.3
GATE_JOIN = 8.8
TAIL_JOIN = 9.3
TAIL_JUMP = 9.8
INPUT_PAD = 10.75
STROBE_BAR = 6.8
LOWER_CONTACT = 7.8
CROSS_Q1 = 7.35
CROSS_Q2 = 8.0
BOTTOM_JOIN = 6.1

# Device origins across the latch, in um from its outer edge
OFFSETS = {"reset_q1": -1.2, "cross_n1": 0.0, "cross_p1": 0.0, "reset_x1": 1.5, "input": 1.5, "tail": 2.8,
           "reference": 4.1, "reset_x2": 4.1, "cross_n2": 5.4, "cross_p2": 5.4, "reset_q2": 6.6}
TIE = 2.6
CHANNEL = 0.81
WIDTH = 7.41
WELL = (-0.6, 6.8)
WIRE = 0.16
METAL = 0.2


class Latch:
    """One StrongARM latch with a pMOS input pair, drawn from its outer edge."""

    def __init__(self, canvas, rows, edge, mirror=False):
        self.canvas, self.edge, self.mirror = canvas, edge, mirror
        self.devices = {}
        for role, offset in OFFSETS.items():
            nets, model, values = rows[role]
            y = PMOS if "pmos" in model else NMOS
            self.devices[role] = canvas.mos(rows[role], self.at(offset + CHANNEL) if mirror else self.at(offset), y)

    def at(self, offset):
        return self.edge - offset if self.mirror else self.edge + offset

    def strip(self, role, side):
        """Metal1 strip of a device on its own left or right, as seen unmirrored."""
        strips = self.devices[role].strips
        return strips[0] if (side == "left") != self.mirror else strips[-1]

    def x(self, role, side):
        return self.strip(role, side).center().x

    def gate_x(self, role):
        return self.devices[role].gate.center().x

    def contact(self, role, y):
        """Extend a gate to a contact straight above or below its channel."""
        gate = self.devices[role].gate
        if y > gate.top:
            self.canvas.box("GatPoly", gate.left, gate.top - 0.01, gate.right, y + 0.15)
        else:
            self.canvas.box("GatPoly", gate.left, y - 0.15, gate.right, gate.bottom + 0.01)
        self.canvas.gate_contact(gate.center().x, y)
        return gate.center().x, y

    def side_contact(self, role, y, reach):
        """Extend a gate up to a poly stub at y that ends in a contact reach um to the outside."""
        gate = self.devices[role].gate
        x = gate.center().x + (-reach if self.mirror else reach)
        self.canvas.box("GatPoly", gate.left, gate.top - 0.01, gate.right, y + 0.15)
        self.canvas.box("GatPoly", gate.center().x, y - 0.15, x, y + 0.15)
        self.canvas.gate_contact(x, y)
        return x, y

    def to_rail(self, role, side, low):
        """Run a source strip to a rail."""
        strip = self.strip(role, side)
        if low:
            self.canvas.box("Metal1", strip.left, stage.VSS_RAIL[0], strip.right, strip.top)
        else:
            self.canvas.box("Metal1", strip.left, strip.bottom, strip.right, stage.VDDD_RAIL[0] + 0.2)


def place(canvas, rows, edge, mirror=False):
    """Draw one latch with its outer edge at x = edge, growing right, or left when mirrored.

    rows holds the schematic rows of tail, input, reference, cross_p1, cross_p2, cross_n1,
    cross_n2 and reset_q1, reset_q2, reset_x1, reset_x2. Returns the contact points of
    input, reference, strobeb (Metal2), q1 and q2 (Metal3) and the latch's outer x range.
    """
    latch = Latch(canvas, rows, edge, mirror)
    at, x = latch.at, latch.x

    # Tie the substrate and the well
    canvas.pcell("ptap1", at(TIE + 1.2) if mirror else at(TIE), stage.PTAP, w="1.2u", l="0.78u")
    left, right = sorted((at(TIE), at(TIE + 1.2)))
    canvas.box("Metal1", left, stage.VSS_RAIL[0], right, stage.PTAP + 0.6)
    canvas.pcell("ntap1", left, stage.NTAP, w="1.2u", l="0.78u")
    well_left, well_right = sorted((at(WELL[0]), at(WELL[1])))
    canvas.box("NWell", well_left, stage.NWELL[0], well_right, stage.NWELL[1])
    pmos_left, pmos_right = sorted((at(-0.18), at(OFFSETS["cross_p2"] + CHANNEL + 0.18)))
    canvas.box("pSD", pmos_left, PMOS - 0.3, pmos_right, PMOS + 2.3)

    # Join sources to the rails
    for role, side in (("reset_q1", "left"), ("cross_n1", "right"), ("reset_x1", "right"), ("reset_x2", "left"),
                       ("cross_n2", "left"), ("reset_q2", "right")):
        latch.to_rail(role, side, low=True)
    latch.to_rail("tail", "right", low=False)

    # Join the q nodes of each side
    for reset, cross_n, cross_p, side, outer in (("reset_q1", "cross_n1", "cross_p1", "left", "right"),
                                                ("reset_q2", "cross_n2", "cross_p2", "right", "left")):
        q = x(cross_n, side)
        canvas.wire("Metal1", [(x(reset, outer), BOTTOM_JOIN), (q, BOTTOM_JOIN)], WIRE)
        canvas.wire("Metal1", [(q, NMOS + 0.2), (q, PMOS + 0.2)], WIRE)

    # Join the x nodes to their input and reset devices
    canvas.wire("Metal1", [(x("cross_p1", "right"), GATE_JOIN), (x("input", "left"), GATE_JOIN)], WIRE)
    canvas.wire("Metal1", [(x("reset_x1", "left"), NMOS + 0.2), (x("input", "left"), PMOS + 0.2)], WIRE)
    canvas.wire("Metal1", [(x("reference", "right"), GATE_JOIN), (x("cross_p2", "left"), GATE_JOIN)], WIRE)
    canvas.wire("Metal1", [(x("reset_x2", "right"), NMOS + 0.2), (x("reference", "right"), PMOS + 0.2)], WIRE)

    # Join the tail, over the supply strip of the tail device on Metal2
    canvas.wire("Metal1", [(x("input", "right"), TAIL_JOIN), (x("tail", "left"), TAIL_JOIN)], WIRE)
    canvas.via(x("tail", "left"), TAIL_JUMP, "Via1", pad=0.29)
    canvas.via(x("reference", "left"), TAIL_JUMP, "Via1", pad=0.29)
    canvas.wire("Metal2", [(x("tail", "left"), TAIL_JUMP), (x("reference", "left"), TAIL_JUMP)], METAL)

    # Open the inputs above the pair
    found = {"input": latch.contact("input", INPUT_PAD), "reference": latch.contact("reference", INPUT_PAD)}

    # Drive the tail and the resets from strobeb on a Metal2 bar
    tail = latch.contact("tail", LOWER_CONTACT)
    pads = [latch.contact("reset_q1", STROBE_BAR), latch.contact("reset_q2", STROBE_BAR),
            latch.side_contact("reset_x1", STROBE_BAR, 0.7), latch.side_contact("reset_x2", STROBE_BAR, -0.7)]
    for pad in pads + [tail]:
        canvas.via(*pad, "Via1", pad=0.29)
    ends = sorted(pad[0] for pad in pads)
    canvas.wire("Metal2", [(ends[0], STROBE_BAR), (ends[-1], STROBE_BAR)], METAL)
    canvas.wire("Metal2", [(tail[0], STROBE_BAR), tail], METAL)
    found["strobeb"] = (tail[0], STROBE_BAR)

    # Cross the gates of each side to the other side's q on Metal3
    gate_1 = latch.side_contact("cross_n1", CROSS_Q2, 0.65)
    gate_2 = latch.side_contact("cross_n2", CROSS_Q1, -0.55)
    for role in ("cross_p1", "cross_p2"):
        gate = latch.devices[role].gate
        canvas.box("GatPoly", gate.left, NMOS + 0.6, gate.right, gate.bottom + 0.01)
    q1, q2 = x("cross_n1", "left"), x("cross_n2", "right")
    for points, y in (((q1, gate_2[0]), CROSS_Q1), ((q2, gate_1[0]), CROSS_Q2)):
        for point in points:
            canvas.stack(point, y, "Metal1", "Metal3", pad=0.29)
        canvas.wire("Metal3", [(points[0], y), (points[1], y)], METAL)
    found["q1"] = (sorted((q1, gate_2[0])), CROSS_Q1)
    found["q2"] = (sorted((q2, gate_1[0])), CROSS_Q2)
    found["span"] = tuple(sorted((at(OFFSETS["reset_q1"]), at(WIDTH))))
    return found


def tie_reference(canvas, replica, found):
    """Tie the reference replica as a diode and join it to the latch's reference input."""
    ref_n, ref_p = replica.strip(replica.amplifier, "inner"), replica.strip(replica.load, "inner")
    ref_x = ref_p.center().x
    canvas.wire("Metal1", [(ref_n.center().x, ref_n.top - 0.2), (ref_x, ref_n.top - 0.2), (ref_x, ref_p.bottom + 0.1)], 0.16)
    canvas.wire("Metal1", [replica.gate_pad, (ref_x, replica.gate_pad[1])], stage.WIRE)

    # Feed the reference input
    reference = found["reference"]
    canvas.via(ref_x, reference[1], "Via1", pad=0.29)
    canvas.via(*reference, "Via1", pad=0.29)
    canvas.wire("Metal2", [reference, (ref_x, reference[1])], METAL)
