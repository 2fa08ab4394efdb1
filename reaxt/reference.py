"""Reference adders of kit cells."""

import argparse
import dataclasses
import datetime
import re
import sys
import time
from pathlib import Path

import gdstk

from reaxt import kit, trace
from reaxt.build import description
from reaxt.layout import Drawing
from reaxt.trace import Source, TraceError

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "reference"
BUILD = ROOT / "build" / "reference"
EXTRACTED = ROOT / "build" / "extracted"
SIDES = ("left", "bottom", "right", "top")

# Stamp a fixed date so that a rebuilt GDS is byte for byte the same.
EPOCH = datetime.datetime(2000, 1, 1)


class ReferenceLayoutError(Exception):
    pass


def names():
    return sorted(folder.name for folder in REFERENCE.iterdir() if (folder / "layout.py").is_file())


# kit cell abstracts

def kit_facts(macro):
    """Size and Metal1 pin rectangles of a kit cell from the kit's cell LEF, in nm, under names such as sg13g2_xor2_1.A.0.left."""
    text = kit.path(kit.CELL_LEF).read_text()
    match = re.search(rf"^MACRO {macro}\n(.*?)^END {macro}$", text, re.S | re.M)
    if not match:
        raise kit.KitError(f"the kit's cell LEF has no macro {macro}")
    body = match[1]
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
    if not size:
        raise kit.KitError(f"{macro} states no SIZE in the kit's cell LEF")
    facts = {f"{macro}.width": _nm(size[1]), f"{macro}.height": _nm(size[2])}
    for pin, port in re.findall(r"^\s*PIN (\w+)\n(.*?)^\s*END \1$", body, re.S | re.M):
        metal = re.search(r"PORT\s+LAYER Metal1 ;(.*?)(?:LAYER|END)", port, re.S)
        rects = re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;", metal[1]) if metal else []
        if not rects:
            raise kit.KitError(f"pin {pin} of {macro} has no Metal1 rectangle in the kit's cell LEF")
        for number, rect in enumerate(rects):
            for side, value in zip(SIDES, rect):
                facts[f"{macro}.{pin}.{number}.{side}"] = _nm(value)
    return facts


def _nm(text):
    return round(float(text) * 1000)


def kit_library():
    library = gdstk.read_gds(str(kit.path(kit.CELL_GDS)))
    if (library.unit, library.precision) != (1e-6, 1e-9):
        raise kit.KitError(f"the kit's cell GDS has unit {library.unit} and precision {library.precision}, not 1 um and 1 nm")
    return library


# drawing

@dataclasses.dataclass
class Box:
    left: object
    bottom: object
    right: object
    top: object


@dataclasses.dataclass
class Placed:
    """A kit cell in the row, unturned, at x or at the origin where x is None."""

    cell: str
    x: object = None


class Assembly(Drawing):
    """Kit cells placed by reference, with the wires and pin labels of the top cell drawn from traced edges."""

    def __init__(self, name, source, width, height):
        super().__init__(name, source, width, height)
        self.placed, self.texts = [], []

    def place(self, cell, x=None):
        self.placed.append(Placed(cell, x))
        return self.placed[-1]

    def kit_pin(self, placed, pin, number):
        """One Metal1 rectangle of a placed kit cell's pin, in the top cell's coordinates."""
        const = self.source.const
        edge = {side: const(f"{placed.cell}.{pin}.{number}.{side}") for side in SIDES}
        if placed.x is not None:
            edge["left"], edge["right"] = placed.x + edge["left"], placed.x + edge["right"]
        return Box(*(edge[side] for side in SIDES))

    def pin_label(self, net, left, bottom, right, top):
        """Mark a pin shape on Metal1.pin and name its net on Metal1.text at its centre."""
        found = self.rect("Metal1.pin", left, bottom, right, top, net)
        self.texts.append((net, found))
        return found

    def gds_cell(self):
        cell = super().gds_cell()
        for placed in self.placed:
            cell.add(gdstk.Reference(placed.cell, (0 if placed.x is None else placed.x.um, 0)))
        text_layer = kit.layer("Metal1.text")
        for net, rect in self.texts:
            x0, y0, x1, y1 = rect.box_um()
            cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text_layer[0], texttype=text_layer[1]))
        return cell

    def write_gds(self, path):
        """The top cell beside the kit's own cells, as the kit draws them and under their own names."""
        source = kit_library()
        found = {cell.name: cell for cell in source.cells}
        library = gdstk.Library(name="reaxt", unit=1e-6, precision=1e-9)
        added = {}
        for placed in self.placed:
            if placed.cell not in found:
                raise kit.KitError(f"the kit's cell GDS has no cell {placed.cell}")
            for cell in [found[placed.cell], *found[placed.cell].dependencies(True)]:
                added.setdefault(cell.name, cell)
        for cell in added.values():
            library.add(cell)
        top = self.gds_cell()
        library.add(top)
        for reference in top.references:
            reference.cell = added[reference.cell]
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path), timestamp=EPOCH)


def require(condition, drawing, text):
    """Stop a drawing whose derived positions break a rule that no single expression holds."""
    if not condition:
        raise TraceError(f"{drawing.name}: {text}")


# build

def drawing(name, table=None):
    module = description(name, REFERENCE, "reference")
    source = Source(table, module.PARAMETERS)
    for cell in module.KIT_CELLS:
        source.kit |= kit_facts(cell)
    return module.draw(name, source)


def build(name, out=BUILD, table=None):
    found = drawing(name, table)
    found.write_gds(Path(out) / f"{name}.gds")
    found.write_trace(Path(out) / f"{name}.csv")
    return found


def trace_problems(found):
    source = found.source
    return trace.check(found.trace_rows(), found.definition_rows(), source.table, source.kit, source.parameters)


# written library

def _shape(polygon):
    """A polygon as its layer and set of corners in nm, whatever corner it starts at."""
    return polygon.layer, polygon.datatype, tuple(sorted((round(x * 1000), round(y * 1000)) for x, y in polygon.points))


def top_cell(library, name):
    found = [cell for cell in library.cells if cell.name == name]
    if len(found) != 1:
        raise ReferenceLayoutError(f"the library holds {len(found)} cells named {name}")
    return found[0]


def placements(library, name):
    """(kit cell, x, y) of each reference in the top cell; a turned, mirrored or scaled one fails."""
    found = []
    for reference in top_cell(library, name).references:
        cell = reference.cell.name if isinstance(reference.cell, gdstk.Cell) else reference.cell
        if reference.rotation or reference.x_reflection or reference.magnification != 1 or reference.repetition.size > 1:
            raise ReferenceLayoutError(f"{name} places {cell} turned, mirrored, scaled or repeated")
        found.append((cell, round(reference.origin[0] * 1000), round(reference.origin[1] * 1000)))
    return sorted(found, key=lambda item: (item[1], item[2]))


def copies(library, name):
    """The top cell's polygons that repeat a polygon of a cell that it places, where that cell puts it."""
    top = top_cell(library, name)
    placed = {_shape(polygon) for reference in top.references for polygon in reference.get_polygons()}
    return [polygon for polygon in top.polygons if _shape(polygon) in placed]


def altered(library, name):
    """Cells beside the top cell that are no kit cell, or differ from the kit's own in a polygon or label."""
    kit_cells = {cell.name: cell for cell in kit_library().cells}

    def content(cell):
        labels = {(label.text, label.layer, label.texttype, round(label.origin[0] * 1000), round(label.origin[1] * 1000)) for label in cell.labels}
        return sorted(map(_shape, cell.polygons)), labels, sorted(reference.cell.name for reference in cell.references)

    return [cell.name for cell in library.cells
            if cell.name != name and (cell.name not in kit_cells or content(cell) != content(kit_cells[cell.name]))]


def audit(path, name):
    """The kit cells that the written top cell places, after checking that it copies none of their polygons and alters none."""
    library = gdstk.read_gds(str(path))
    if copied := copies(library, name):
        raise ReferenceLayoutError(f"{path}: {name} repeats {len(copied)} polygons of the kit cells that it places")
    if changed := altered(library, name):
        raise ReferenceLayoutError(f"{path}: {', '.join(changed)} differ from the kit's own cells")
    found = placements(library, name)
    if not found:
        raise ReferenceLayoutError(f"{path}: {name} places no kit cell")
    return found


# wiring capacitance of an extraction

def wiring(path, cell):
    """{net: farads} of the wiring capacitors Cw of signoff's extraction that touch each net, and their total.

    Nets are in lower case, because signoff writes an inner net such as P as p and SPICE ignores case."""
    path = Path(path)
    if not path.is_file():
        raise ReferenceLayoutError(f"no extracted netlist at {path}; run make {cell}")
    lines = path.read_text().splitlines()
    start = [number for number, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(start) != 1:
        raise ReferenceLayoutError(f"{path} holds no single .subckt {cell}")
    nets, total = {}, 0.0
    for number, line in enumerate(lines[start[0] + 1:], start[0] + 2):
        words = line.split()
        if words and words[0].lower().startswith(".ends"):
            return nets, total
        if not words or not words[0].startswith("Cw"):
            continue
        if len(words) != 4:
            raise ReferenceLayoutError(f"{path} line {number}: a wiring capacitor needs two nets and a value: {line}")
        try:
            farads = float(words[3])
        except ValueError:
            raise ReferenceLayoutError(f"{path} line {number}: cannot read the value {words[3]!r}") from None
        for net in dict.fromkeys(word.lower() for word in words[1:3]):
            nets[net] = nets.get(net, 0.0) + farads
        total += farads
    raise ReferenceLayoutError(f"{path}: .subckt {cell} has no .ends")


def check_wired(path, cell, wired):
    """The wiring of each net in wired; a net with none fails."""
    nets, total = wiring(path, cell)
    bare = [net for net in wired if nets.get(net.lower(), 0.0) <= 0]
    if bare:
        raise ReferenceLayoutError(f"{path}: no wiring capacitance on {', '.join(bare)} of {cell}")
    return {net: nets[net.lower()] for net in wired}, total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m reaxt.reference")
    parser.add_argument("cells", nargs="*", help="reference adders to draw (default: every one with a layout description)")
    parser.add_argument("--out", type=Path, default=BUILD)
    parser.add_argument("--wiring", type=Path, help="report the wiring capacitance of this extraction of the one named cell")
    parser.add_argument("--nets", default="P,X", help="nets that must carry wiring capacitance (default P,X)")
    args = parser.parse_args(argv)
    try:
        if args.wiring:
            if len(args.cells) != 1:
                raise ReferenceLayoutError("--wiring needs exactly one cell")
            found, total = check_wired(args.wiring, args.cells[0], args.nets.split(","))
            for net, farads in found.items():
                print(f"wiring on {net}: {farads * 1e15:.3f} fF")
            print(f"wiring in {args.cells[0]}: {total * 1e15:.3f} fF in all")
            return 0
        failed = 0
        for name in args.cells or names():
            started = time.monotonic()
            found = build(name, args.out)
            print(f"drew {name}: {found.width.um:g} x {found.height.um:g} um, {len(found.rects)} rectangles, "
                  f"in {time.monotonic() - started:.2f} s")
            placed = audit(Path(args.out) / f"{name}.gds", name)
            print(f"placed in {name} by reference: " + ", ".join(f"{cell} at {x / 1000:g} um" for cell, x, _ in placed))
            problems = trace_problems(found)
            for problem in problems:
                print(f"untraced: {problem}", file=sys.stderr)
            print(f"traced {name}: {len(found.trace_rows())} edges, {len(problems)} untraced")
            failed += len(problems)
    except (ReferenceLayoutError, TraceError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
