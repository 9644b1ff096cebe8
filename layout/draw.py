import json
import math
import os

import pya

# LAYERS (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "EXTBlock": (111, 0),
}
PIN = 2
TEXT = 25
GRID = 0.005

# VIA ARRAYS
# Cut size, spacing, spacing in arrays of more than three by three, and the
# enclosure kept by the metal boxes on both sides (endcap rules included).
VIAS = {
    "Cont": (0.16, 0.18, 0.20, 0.07),
    "Via1": (0.19, 0.22, 0.29, 0.06),
    "Via2": (0.19, 0.22, 0.29, 0.06),
    "Via3": (0.19, 0.22, 0.29, 0.06),
    "Via4": (0.19, 0.22, 0.29, 0.06),
    "TopVia1": (0.42, 0.42, 0.42, 0.42),
    "TopVia2": (0.90, 1.06, 1.06, 0.50),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")


def _grid(value, step=0.005):
    return round(round(value / step) * step, 4)


class Drawing:
    """One top cell in um, written to build/gds/NAME.gds with its strap record in build/layout/."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise SystemExit("the SG13_dev PCell library is not loaded: run with KLAYOUT_PATH set to the kit's klayout folder")
        self.kit = None
        self.straps = []
        self.feeds = []

    def _layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def _place(self, cell_index, x, y, rotation, mirror=False):
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        return self.top.insert(pya.DCellInstArray(cell_index, trans))

    def pcell(self, name, x, y, rotation=0, mirror=False, **params):
        declaration = self.library.layout().pcell_declaration(name)
        if declaration is None:
            raise SystemExit(f"no PCell {name} in SG13_dev")
        known = {p.name for p in declaration.get_parameters()}
        unknown = set(params) - known
        if unknown:
            raise SystemExit(f"PCell {name} has no parameter {sorted(unknown)}")
        variant = self.layout.create_cell(name, "SG13_dev", params)
        return self._place(variant.cell_index(), x, y, rotation, mirror)

    def kit_cell(self, name, x, y, rotation=0, mirror=False):
        if self.kit is None:
            self.kit = pya.Layout()
            self.kit.read(KIT_GDS)
        source = self.kit.cell(name)
        if source is None:
            raise SystemExit(f"no cell {name} in {KIT_GDS}")
        target = self.layout.cell(name)
        if target is None:
            target = self.layout.create_cell(name)
            target.copy_tree(source)
        return self._place(target.cell_index(), x, y, rotation, mirror)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self._layer(layer)).insert(pya.DBox(x1, y1, x2, y2))

    def vias(self, layer, x1, y1, x2, y2):
        """As many cuts as fit in the box with the metal enclosure kept; returns their count."""
        size, space, wide_space, margin = VIAS[layer]

        def fit(low, high, gap):
            room = high - low - 2 * margin
            return max(int((room + gap) / (size + gap) + 1e-6), 0)

        columns, rows = fit(x1, x2, space), fit(y1, y2, space)
        if columns > 3 and rows > 3:
            columns, rows = fit(x1, x2, wide_space), fit(y1, y2, wide_space)
            space = wide_space
        if not columns or not rows:
            raise SystemExit(f"no {layer} cut fits in ({x1}, {y1}; {x2}, {y2})")
        # Centred arrays are snapped down to the 5 nm drawing grid.
        left = math.floor(round((x1 + x2 - columns * size - (columns - 1) * space) / 2 / GRID, 6)) * GRID
        bottom = math.floor(round((y1 + y2 - rows * size - (rows - 1) * space) / 2 / GRID, 6)) * GRID
        for column in range(columns):
            for row in range(rows):
                x = round(left + column * (size + space), 3)
                y = round(bottom + row * (size + space), 3)
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal on every layer from bottom to top over the box, with a via array between each pair; returns the least cut count."""
        layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
        counts = []
        for layer in layers:
            if layer in VIAS:
                counts.append(self.vias(layer, x1, y1, x2, y2))
            else:
                self.box(layer, x1, y1, x2, y2)
        return min(counts) if counts else 0

    def cut_grid(self, layer, x1, y1, x2, y2, size, space):
        """Fill a box with square cuts of one size and space, centred on the 5 nm grid; returns the count."""
        pitch = size + space
        columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
        rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
        if columns < 1 or rows < 1 or x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
            return 0
        left = _grid(x1 + (x2 - x1 - (columns - 1) * pitch - size) / 2)
        bottom = _grid(y1 + (y2 - y1 - (rows - 1) * pitch - size) / 2)
        for row in range(rows):
            for column in range(columns):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return rows * columns

    def port(self, layer, net, x1, y1, x2, y2):
        """Metal, pin shape and label of a port, all in the top cell."""
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self._layer(layer, PIN)).insert(pya.DBox(x1, y1, x2, y2))
        text = pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(self._layer(layer, TEXT)).insert(text)

    def strap(self, param, about, segments, parallel=1):
        """Record a strap that the top netlist joins by inductance: segments are (layer, length, width) in um,
        or (layer, length, width, strips) for a segment drawn as identical strips side by side."""
        entries = []
        for segment in segments:
            layer, length, width = segment[:3]
            entry = {"layer": layer, "length_um": round(length, 4), "width_um": round(width, 4)}
            if len(segment) > 3:
                entry["strips"] = segment[3]
            entries.append(entry)
        self.straps.append({"param": param, "about": about, "segments": entries, "parallel": parallel})

    def feed(self, device, wfeed, param=None):
        """Record a MIM plate's drawn feed; plates of one param are taken in parallel as one plate inductance."""
        entry = {"device": device, "wfeed_um": round(wfeed, 4)}
        if param is not None:
            entry["param"] = param
        self.feeds.append(entry)

    def write(self, root="."):
        gds = os.path.join(root, "build", "gds", self.name + ".gds")
        record = os.path.join(root, "build", "layout", self.name + ".straps.json")
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        os.makedirs(os.path.dirname(record), exist_ok=True)
        self.layout.write(gds)
        with open(record, "w") as handle:
            json.dump({"cell": self.name, "straps": self.straps, "feeds": self.feeds}, handle, indent=1)
        print(f"{gds}: {self.top.dbbox().width():.2f} um by {self.top.dbbox().height():.2f} um")
