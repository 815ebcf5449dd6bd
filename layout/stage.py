# One autozeroed gain stage of a comparator chain
from dataclasses import dataclass

# Heights above the standard cell row, in um
VSS_RAIL = (3.56, 4.2)
PTAP = 4.35
NMOS = 5.6
SWITCH_ROW = 5.95
NWELL = (7.6, 14.7)
PMOS = 8.3
PMOS_SWITCH = 8.5
VDDD_RAIL = (13.25, 14.35)
NTAP = 13.41
GATE_PAD = 5.5
PMOS_GATE_PAD = 9.25

# Offsets across the stage, in um, from its outer edge
SWITCH = 2.2
OUT_SPINE = 1.9
GATE_SPINE = 3.4
AZN_SPINE = 4.1
WIDTH = 4.4
TEE_WIDTH = 9.6
WIRE = 0.2
JUMPER = 0.29
SPINE = 0.3


@dataclass
class Spines:
    out: float
    gate: float
    az: float
    azn: float
    vbp: tuple
    out_low: float
    gate_top: float


def switch_gate(canvas, device, below):
    """Contact a switch gate below or above its channel; returns the pad centre."""
    gate = device.gate
    bottom, top = min(strip.bottom for strip in device.strips), max(strip.top for strip in device.strips)
    y = min(GATE_PAD, bottom - 0.45) if below else max(PMOS_GATE_PAD, top + 0.45)
    if below:
        canvas.box("GatPoly", gate.left, y, gate.right, gate.bottom + 0.01)
    else:
        canvas.box("GatPoly", gate.left, gate.top - 0.01, gate.right, y)
    canvas.gate_contact(gate.center().x, y)
    return gate.center().x, y


class Stage:
    """Amplifier and load of one stage, drawn from its outer edge, mirrored to grow leftwards."""

    def __init__(self, canvas, amplifier_row, load_row, edge, mirror=False, well_tie=True):
        self.canvas, self.edge, self.mirror = canvas, edge, mirror
        self.amplifier = canvas.mos(amplifier_row, edge, NMOS, mirror)
        self.load = canvas.mos(load_row, edge, PMOS, mirror)
        self.tie(edge, well_tie)

        # Join sources to the rails
        source = self.strip(self.amplifier, "outer")
        canvas.box("Metal1", source.left, PTAP + 0.5, source.right, source.top)
        source = self.strip(self.load, "outer")
        canvas.box("Metal1", source.left, source.bottom, source.right, VDDD_RAIL[0] + 0.2)

        # Bring the load gate up to vbp
        gate = self.load.gate
        self.vbp = (gate.center().x, gate.top + 0.32)
        canvas.box("GatPoly", gate.left, gate.top - 0.01, gate.right, self.vbp[1] + 0.15)
        canvas.gate_contact(*self.vbp)
        canvas.stack(*self.vbp, "Metal1", "Metal3")

        # Open a contact on the amplifier gate
        gate = self.amplifier.gate
        self.gate_pad = (gate.center().x, gate.top + 0.32)
        canvas.box("GatPoly", gate.left, gate.top - 0.01, gate.right, self.gate_pad[1] + 0.15)
        canvas.gate_contact(*self.gate_pad)

    def at(self, offset):
        return self.edge - offset if self.mirror else self.edge + offset

    def strip(self, device, side):
        return device.strips[-1] if (side == "inner") != self.mirror else device.strips[0]

    def tie(self, edge, well_tie):
        """Substrate tie below the amplifier and well tie above the load."""
        left = edge - 1.2 if self.mirror else edge
        self.canvas.pcell("ptap1", left, PTAP, w="1.2u", l="0.78u")
        self.canvas.box("Metal1", left, VSS_RAIL[0], left + 1.2, PTAP + 0.6)
        if well_tie:
            self.canvas.pcell("ntap1", left, NTAP, w="1.2u", l="0.78u")

    def drains_to(self, end_n, end_p):
        """Join the amplifier and load drains to the switch ends on out."""
        canvas = self.canvas
        drain_n, drain_p = self.strip(self.amplifier, "inner"), self.strip(self.load, "inner")
        level_n, level_p = end_n.center().y, end_p.center().y
        canvas.wire("Metal1", [(drain_n.center().x, level_n), (end_n.center().x, level_n)], JUMPER)
        canvas.wire("Metal1", [(drain_p.center().x, level_p), (end_p.center().x, level_p)], JUMPER)
        canvas.wire("Metal1", [(end_n.center().x, level_n), (end_p.center().x, level_p)], 0.16)
        return level_n, level_p

    def gate_to(self, spine):
        """Carry the amplifier gate across on Metal2 to its spine."""
        self.canvas.via(*self.gate_pad, "Via1", pad=0.29)
        self.canvas.wire("Metal2", [self.gate_pad, (spine, self.gate_pad[1])], SPINE)

    def switch_gate(self, device, below):
        return switch_gate(self.canvas, device, below)


def pair(canvas, rows, edge, mirror=False, out_down=False):
    """A stage autozeroed by one transmission gate between out and gate.

    rows holds the schematic rows of the amplifier, load, nMOS and pMOS switch.
    """
    stage = Stage(canvas, rows["amplifier"], rows["load"], edge, mirror)
    at, strip = stage.at, stage.strip
    switch_n = canvas.mos(rows["switch_n"], at(SWITCH), SWITCH_ROW, mirror)
    switch_p = canvas.mos(rows["switch_p"], at(SWITCH), PMOS_SWITCH, mirror)

    # Merge the pSD of the load and its switch
    canvas.box("pSD", at(-0.18), PMOS - 0.3, at(SWITCH + 1.05), stage.load.box.top - 0.01)

    # Join out and take it up or down
    level_n, level_p = stage.drains_to(strip(switch_n, "outer"), strip(switch_p, "outer"))
    out_spine = at(OUT_SPINE)
    canvas.via(out_spine, level_n if out_down else level_p, "Via1", pad=0.29)

    # Join the gate to the far switch ends
    gate_spine = at(GATE_SPINE)
    for end in (strip(switch_n, "inner"), strip(switch_p, "inner")):
        canvas.wire("Metal1", [(end.center().x, end.center().y), (gate_spine, end.center().y)], WIRE)
        canvas.via(gate_spine, end.center().y, "Via1", pad=0.29)
    stage.gate_to(gate_spine)
    canvas.wire("Metal2", [(gate_spine, level_n), (gate_spine, level_p)], SPINE)

    # Drive the switches
    az = stage.switch_gate(switch_n, below=True)
    canvas.via(*az, "Via1", pad=0.29)
    azn = stage.switch_gate(switch_p, below=False)
    azn_spine = at(AZN_SPINE)
    canvas.wire("Metal1", [azn, (azn_spine, azn[1])], WIRE)
    canvas.via(azn_spine, azn[1], "Via1", pad=0.29)

    return Spines(out=out_spine, gate=gate_spine, az=az[0], azn=azn_spine, vbp=stage.vbp, out_low=level_n, gate_top=level_p)


def tee(canvas, rows, edge, mirror=False, well_tie=True):
    """A stage autozeroed through a T switch whose middle is parked on a trip point replica.

    rows holds the amplifier and load, the outer switches outer_n and outer_p, the inner
    switch inner, its dummy, the parking switch park and, where the stage has its own,
    the replica's replica_n and replica_p. Returns the spines and the parking end on trip.
    """
    stage = Stage(canvas, rows["amplifier"], rows["load"], edge, mirror, well_tie)
    at, strip = stage.at, stage.strip
    outer_n = canvas.mos(rows["outer_n"], at(2.2), SWITCH_ROW, mirror)
    inner = canvas.mos(rows["inner"], at(3.5), SWITCH_ROW, mirror)
    dummy = canvas.mos(rows["dummy"], at(4.8), SWITCH_ROW, mirror)
    park = canvas.mos(rows["park"], at(6.1), SWITCH_ROW, mirror)
    outer_p = canvas.mos(rows["outer_p"], at(2.2), PMOS_SWITCH, mirror)
    canvas.box("pSD", at(-0.18), PMOS - 0.3, at(3.25), stage.load.box.top - 0.01)

    def near(device):
        return strip(device, "outer").center().x

    def far(device):
        return strip(device, "inner").center().x

    # Join out through the outer switches
    level_n, level_p = stage.drains_to(strip(outer_n, "outer"), strip(outer_p, "outer"))
    out_spine = at(OUT_SPINE)
    canvas.via(out_spine, level_p, "Via1", pad=0.29)

    # Join the middle node, across the gate on Metal3
    middle = far(outer_n)
    canvas.wire("Metal1", [(middle, level_n), (middle, strip(outer_p, "inner").center().y)], 0.16)
    canvas.wire("Metal1", [(middle, level_n), (near(inner), level_n)], JUMPER)
    canvas.stack(near(inner), level_n, "Metal1", "Metal3", pad=0.29)
    canvas.stack(near(park), level_n, "Metal1", "Metal3")
    canvas.wire("Metal3", [(near(inner), level_n), (near(park), level_n)], SPINE)

    # Join the gate to the inner switch and the dummy
    canvas.wire("Metal1", [(far(inner), level_n), (far(dummy), level_n)], JUMPER)
    gate_spine = (near(dummy) + far(dummy)) / 2
    canvas.via(gate_spine, level_n, "Via1", pad=0.29)
    stage.gate_to(gate_spine)
    canvas.wire("Metal2", [(gate_spine, level_n), (gate_spine, stage.gate_pad[1])], SPINE)

    # Drive the switches
    az_outer = stage.switch_gate(outer_n, below=True)
    az_inner = stage.switch_gate(inner, below=True)
    canvas.wire("Metal1", [az_outer, az_inner], WIRE)
    canvas.via(*az_outer, "Via1", pad=0.29)
    azn_spine = at(TEE_WIDTH - 2.2)
    azn_dummy = stage.switch_gate(dummy, below=True)
    azn_park = stage.switch_gate(park, below=True)
    canvas.wire("Metal1", [azn_dummy, azn_park, (azn_spine, azn_park[1])], WIRE)
    canvas.via(azn_spine, azn_park[1], "Via1", pad=0.29)
    azn_outer = stage.switch_gate(outer_p, below=False)
    canvas.wire("Metal1", [azn_outer, (azn_spine, azn_outer[1])], WIRE)
    canvas.via(azn_spine, azn_outer[1], "Via1", pad=0.29)
    canvas.wire("Metal2", [(azn_spine, azn_park[1]), (azn_spine, azn_outer[1])], SPINE)
    trip = (far(park), level_n)

    # Draw the trip point replica, mirrored so that its drain faces the parking switch
    # Its well is tied by the stage's own tap, because a second nBuLay here would be closer than NBL.b allows.
    if "replica_n" in rows:
        replica = Stage(canvas, rows["replica_n"], rows["replica_p"], at(TEE_WIDTH), mirror=not mirror, well_tie=False)
        trip_n, trip_p = replica.strip(replica.amplifier, "inner"), replica.strip(replica.load, "inner")
        trip_x = trip_p.center().x
        canvas.wire("Metal1", [trip, (trip_n.center().x, level_n)], JUMPER)
        canvas.wire("Metal1", [(trip_x, trip_p.bottom + 0.1), (trip_x, level_n)], 0.16)
        canvas.wire("Metal1", [replica.gate_pad, (trip_x, replica.gate_pad[1])], WIRE)

    spines = Spines(out=out_spine, gate=gate_spine, az=az_outer[0], azn=azn_spine, vbp=stage.vbp, out_low=level_n, gate_top=stage.gate_pad[1])
    return spines, trip
