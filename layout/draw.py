# Drawing helpers for the comparator layouts
import os
import re
import sys
import xml.etree.ElementTree as tree
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LAYER_MAP = KIT / "libs.tech/klayout/tech/sg13g2.lyp"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
ROW_HEIGHT = 3.78
GRID = 0.005

# Via sizes and the metal pads around them
VIA = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
PAD = {"Via1": 0.39, "Via2": 0.39, "Via3": 0.39, "Via4": 0.39, "TopVia1": 0.62}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]


def layer_map(path=LAYER_MAP):
    """Kit layer names (Metal1.drawing) to (layer, datatype)."""
    found = {}
    for entry in tree.parse(path).iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            match = re.match(r"\s*(\d+)/(\d+)", source)
            if match:
                found[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not found:
        raise ValueError(f"{path} holds no layer")
    return found


def schematic(path, name):
    """Instances of one subcircuit: {instance: (nets, model, {parameter: text})}."""
    lines, inside, found = [], False, {}
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[words[0].lower()] = (plain[:-1], plain[-1], values)
    if not found:
        raise ValueError(f"{path} holds no instance of {name}")
    return found


def ports(path, name):
    """Port names of one subcircuit, in order."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"{path} holds no subcircuit {name}")


def load_kit_cells():
    """Register the kit's PCell library, once."""
    python = KIT / "libs.tech/klayout/python"
    for place in (python, python / "pycell4klayout-api/source/python"):
        if str(place) not in sys.path:
            sys.path.append(str(place))
    import sg13g2_pycell_lib  # noqa: F401


class Device:
    """A placed PCell: its two channel terminals, gate and bounding box in um."""

    def __init__(self, canvas, instance):
        self.instance = instance
        trans = instance.dcplx_trans
        cell = instance.cell
        metal = db.Region(cell.begin_shapes_rec(canvas.index("Metal1.drawing"))).merged()
        self.strips = sorted((trans * part.bbox().to_dtype(canvas.layout.dbu) for part in metal.each()), key=lambda box: (box.left, box.bottom))
        poly = db.Region(cell.begin_shapes_rec(canvas.index("GatPoly.drawing"))).merged()
        self.gates = sorted((trans * part.bbox().to_dtype(canvas.layout.dbu) for part in poly.each()), key=lambda box: box.left)
        self.box = trans * cell.dbbox()

    @property
    def left(self):
        return self.strips[0]

    @property
    def right(self):
        return self.strips[-1]

    @property
    def gate(self):
        return self.gates[0]


class Canvas:
    """One top cell drawn in um."""

    def __init__(self, name):
        load_kit_cells()
        self.layers = layer_map()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.kit_cells = None

    def index(self, name):
        layer, datatype = self.layers[name if "." in name else name + ".drawing"]
        return self.layout.layer(layer, datatype)

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(value / GRID) * GRID for value in (x1, y1, x2, y2))
        self.top.shapes(self.index(layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, points, width):
        """Manhattan wire through the points, square ends half a width past each end."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, cut, pad=None):
        """One cut with its pads on the metals below and above; pad is a size or (width, height)."""
        size, pad = VIA[cut], pad or PAD[cut]
        pad_x, pad_y = pad if isinstance(pad, tuple) else (pad, pad)
        x, y = round(x / GRID) * GRID, round(y / GRID) * GRID
        self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        below = STACK[STACK.index(cut) - 1]
        above = STACK[STACK.index(cut) + 1]
        top_x, top_y = (1.64, 1.64) if cut == "TopVia1" else (pad_x, pad_y)
        self.box(below, x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2)
        self.box(above, x - top_x / 2, y - top_y / 2, x + top_x / 2, y + top_y / 2)

    def stack(self, x, y, bottom, top, pad=None, inner_pad=None):
        """Vias from metal bottom up to metal top at one point."""
        cuts = STACK[STACK.index(bottom) + 1:STACK.index(top):2]
        for cut in cuts:
            self.via(x, y, cut, pad=pad if cut == cuts[0] else inner_pad)

    def gate_contact(self, x, y):
        """GatPoly pad with one contact and its Metal1 pad, centred at (x, y)."""
        x, y = round(x / GRID) * GRID, round(y / GRID) * GRID
        self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.17, y - 0.17, x + 0.17, y + 0.17)

    def pcell(self, name, x, y, mirror=False, rotate=0, **parameters):
        """Place one kit PCell with its origin at (x, y); mirror flips it left to right."""
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            variant = self.layout.create_cell(name, "SG13_dev", parameters)
            if variant is None:
                raise ValueError(f"the kit has no PCell {name}")
            self.variants[key] = variant.cell_index()
        trans = db.DCplxTrans(1.0, rotate, mirror, x, y)
        if mirror:
            trans = db.DCplxTrans(1.0, 180 + rotate, True, x, y)
        instance = self.top.insert(db.DCellInstArray(self.variants[key], trans))
        return Device(self, instance)

    def mos(self, schematic_row, x, y, mirror=False):
        """A sg13_lv MOS PCell sized as the schematic instance."""
        nets, model, values = schematic_row
        kind = "nmos" if "nmos" in model else "pmos"
        return self.pcell(kind, x, y, mirror, model=model, w=values["w"], l=values["l"])

    def stdcell(self, name, x, y, flip=False):
        """Place a kit standard cell; flip mirrors it about its rail so that VDD lies at the bottom."""
        if self.kit_cells is None:
            self.kit_cells = db.Layout()
            self.kit_cells.read(str(STDCELLS))
        target = self.layout.cell(name)
        if target is None:
            source = self.kit_cells.cell(name)
            if source is None:
                raise ValueError(f"the kit has no standard cell {name}")
            target = self.layout.create_cell(name)
            target.copy_tree(source)
        trans = db.DTrans(db.DTrans.M0, x, y + ROW_HEIGHT) if flip else db.DTrans(x, y)
        self.top.insert(db.DCellInstArray(target.cell_index(), trans))
        # Take each pin at the centre of the pin shape under its label
        pins = {}
        shapes = [shape.dbbox() for shape in target.each_shape(self.index("Metal1.pin"))]
        for shape in target.each_shape(self.index("Metal1.text")):
            if shape.is_text():
                position = db.DPoint(shape.text_dpos.x, shape.text_dpos.y)
                under = [box for box in shapes if box.contains(position)]
                if under:
                    middle = under[0].center()
                    position = db.DPoint(middle.x, middle.y if under[0].height() < 1.0 else position.y)
                pins[shape.text_string] = trans * position
        return pins

    def label(self, layer, x, y, text, width=0.3):
        """Port label on a metal, with a pin shape under it."""
        self.box(layer + ".pin", x - width / 2, y - width / 2, x + width / 2, y + width / 2)
        self.top.shapes(self.index(layer + ".text")).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        box = self.top.dbbox()
        print(f"wrote {path}: {self.top.name}, {box.width():.2f} x {box.height():.2f} um")

    def mim(self, schematic_row, x, y):
        """A cap_cmim PCell sized as the schematic instance, its MIM's lower left at (x, y)."""
        nets, model, values = schematic_row
        self.pcell("cmim", x, y, model=model, w=values["w"], l=values["l"])
        width, length = (float(values[key].rstrip("u")) for key in ("w", "l"))
        return db.DBox(x, y, x + width, y + length)

    def top_plate(self, mim, x, y):
        """TopMetal1 from a MIM's top plate down to a TopVia1 at (x, y), clear of its Metal5."""
        self.box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, mim.bottom + 1.0)
        self.via(x, y, "TopVia1")
