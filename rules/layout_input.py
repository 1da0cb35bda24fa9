# ------------------------------------------------------------------------
# layout_input.py
# Kit layer map and GDS reading for the rule scripts
# ------------------------------------------------------------------------

import os
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError as error:
    sys.stderr.write(f"{os.path.basename(sys.argv[0])}: no klayout module in {sys.executable} ({error})\n")
    sys.exit(2)

# Exit status of the scripts
CLEAN     = 0
VIOLATED  = 1
CANNOT    = 2


class RuleError(Exception):
    pass


# ---------------------------------------------------------------- layer map

# The kit's sg13g2.map is the LEF/DEF stream map and holds the metals only,
# so the layer numbers are read from the KLayout layer table, whose names
# follow the layer table of the rules document (Activ.drawing, nSD.block).
def default_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map cannot be found")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_map(path):
    if not os.path.isfile(path):
        raise RuleError(f"no layer map {path}")
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise RuleError(f"cannot read the layer map {path}: {error}")

    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        numbers = source.split("@")[0].strip().split("/")
        if len(numbers) != 2 or not all(part.isdigit() for part in numbers):
            continue
        layers[name.strip()] = (int(numbers[0]), int(numbers[1]))
    if not layers:
        raise RuleError(f"the layer map {path} names no layer")
    return layers


# ---------------------------------------------------------------- layout

class Layout:
    def __init__(self, gds, top_name, map_path):
        self.layers = read_layer_map(map_path)
        self.map_path = map_path

        if not os.path.isfile(gds):
            raise RuleError(f"no layout file {gds}")
        self.layout = db.Layout()
        try:
            self.layout.read(gds)
        except RuntimeError as error:
            raise RuleError(f"cannot read {gds}: {str(error).splitlines()[0]}")
        if self.layout.cells() == 0:
            raise RuleError(f"{gds} holds no cell")

        self.top = self.layout.cell(top_name)
        if self.top is None or not self.top.is_top():
            names = " ".join(cell.name for cell in self.layout.top_cells())
            raise RuleError(f"{gds} has no top cell {top_name} (top cells: {names})")
        self.dbu = self.layout.dbu

    # Shapes of the named layer, flattened and merged
    def region(self, name):
        if name not in self.layers:
            raise RuleError(f"the layer map {self.map_path} has no layer {name}")
        layer, datatype = self.layers[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    # Whole extent of the top cell, for the derived layers that are
    # defined as NOT of a drawn layer
    def extent(self):
        return db.Region(self.top.bbox().enlarged(1000, 1000))

    def dbu_of(self, microns):
        return int(round(microns / self.dbu))

    def um(self, value):
        return value * self.dbu


# ---------------------------------------------------------------- command line

def arguments(usage):
    words = sys.argv[1:]
    map_path = None
    if "--map" in words:
        at = words.index("--map")
        if at + 1 >= len(words):
            raise RuleError(usage)
        map_path = words[at + 1]
        del words[at:at + 2]
    if len(words) != 2:
        raise RuleError(usage)
    return words[0], words[1], map_path or default_map()


def print_figures(figures):
    width = max(len(name) for name, _ in figures)
    for name, value in figures:
        print(f"{name:<{width}} = {value}")


def number(value, digits=3):
    if value is None:
        return "none"
    if value == float("inf"):
        return "inf"
    return f"{value:.{digits}f}"


# Runs CHECK and turns its outcome into the exit status. Every failure to
# run ends in status 2, so make stops and never takes it for a clean run.
def main(check):
    script = os.path.basename(sys.argv[0])
    try:
        violations = check()
    except RuleError as error:
        sys.stderr.write(f"{script}: {error}\n")
        sys.exit(CANNOT)
    except Exception as error:
        sys.stderr.write(f"{script}: cannot run: {type(error).__name__}: {error}\n")
        sys.exit(CANNOT)
    sys.stdout.flush()
    sys.exit(VIOLATED if violations else CLEAN)
