"""Cell drawing, GDS, trace and LEF."""

import csv
import dataclasses
import datetime
import io
from pathlib import Path

import gdstk

from reaxt import antenna, kit
from reaxt.trace import TraceError, Value

SIDES = ("left", "bottom", "right", "top")


@dataclasses.dataclass
class Rect:
    layer: str
    left: Value
    bottom: Value
    right: Value
    top: Value
    net: str = ""

    def edges(self):
        return dict(zip(SIDES, (self.left, self.bottom, self.right, self.top)))

    def box_um(self):
        return (self.left.um, self.bottom.um, self.right.um, self.top.um)


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    use: str = "SIGNAL"


class Drawing:
    """The rectangles of one cell, each built from four traced edges."""

    def __init__(self, name, source, width, height, kind="CORE"):
        self.name, self.source, self.kind = name, source, kind
        self.width, self.height = width, height
        self.rects, self.pins, self.labels = [], {}, []

    def rect(self, layer, left, bottom, right, top, net=""):
        kit.layer(layer)
        if right.nm <= left.nm or top.nm <= bottom.nm:
            raise TraceError(f"{self.name}: empty {layer} rectangle {left.nm},{bottom.nm} to {right.nm},{top.nm}")
        grid = self.source.kit["GRID"]
        for value in (left, bottom, right, top):
            if value.nm % grid:
                raise TraceError(f"{self.name}: {layer} edge {value.nm} nm is off the {grid} nm grid: {value.expr}")
        found = Rect(layer, left, bottom, right, top, net)
        self.rects.append(found)
        return found

    def pin(self, name, direction, use="SIGNAL"):
        self.pins[name] = Pin(name, direction, use)

    def label(self, net, rect):
        """Label a net on a Metal1 rectangle and mark that rectangle as its pin shape."""
        if rect.layer != "Metal1.drawing" or rect.net != net:
            raise TraceError(f"{self.name}: the label {net} must sit on Metal1 of its own net")
        self.labels.append((net, rect))

    # GDS

    def gds_cell(self):
        cell = gdstk.Cell(self.name)
        for rect in self.rects:
            number, datatype = kit.layer(rect.layer)
            x0, y0, x1, y1 = rect.box_um()
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        pin_layer, text_layer = kit.layer("Metal1.pin"), kit.layer("Metal1.text")
        for net, rect in self.labels:
            x0, y0, x1, y1 = rect.box_um()
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=pin_layer[0], datatype=pin_layer[1]))
            cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text_layer[0], texttype=text_layer[1]))
        return cell

    def write_gds(self, path):
        library = gdstk.Library(name="reaxt", unit=1e-6, precision=1e-9)
        library.add(self.gds_cell())
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path), timestamp=_EPOCH)

    # trace

    def trace_rows(self):
        rows = []
        for number, rect in enumerate(self.rects):
            for side, value in rect.edges().items():
                rows.append({"cell": self.name, "polygon": number, "layer": rect.layer, "net": rect.net,
                             "side": side, "nm": value.nm, "expression": value.expr})
        return rows

    def definition_rows(self):
        rows = [{"name": name, "nm": value, "expression": "parameter"} for name, value in self.source.parameters.items()]
        rows += [{"name": name, "nm": value.nm, "expression": value.expr} for name, value in self.source.definitions.items()]
        return rows

    def write_trace(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w", newline="") as handle:
            writer = csv.DictWriter(handle, ["cell", "polygon", "layer", "net", "side", "nm", "expression"], lineterminator="\n")
            writer.writeheader()
            writer.writerows(self.trace_rows())
        with open(Path(path).with_suffix(".names.csv"), "w", newline="") as handle:
            writer = csv.DictWriter(handle, ["name", "nm", "expression"], lineterminator="\n")
            writer.writeheader()
            writer.writerows(self.definition_rows())

    # LEF

    def lef(self):
        """The abstract: size, site, every Metal1 shape under its net's PIN, inner nets under OBS."""
        out = io.StringIO()
        width, height = self.width.um, self.height.um
        kind = {"CORE": "CORE", "TAP": "CORE WELLTAP", "FILL": "CORE SPACER"}[self.kind]
        out.write(f"MACRO {self.name}\n  CLASS {kind} ;\n  ORIGIN 0 0 ;\n  FOREIGN {self.name} 0 0 ;\n")
        out.write(f"  SIZE {_um(width)} BY {_um(height)} ;\n  SYMMETRY X Y ;\n  SITE CoreSite ;\n")
        metal = [rect for rect in self.rects if rect.layer == "Metal1.drawing"]
        areas = antenna.pin_areas(self)
        for name, pin in self.pins.items():
            shapes = [rect for rect in metal if rect.net == name]
            if not shapes:
                raise TraceError(f"{self.name}: pin {name} has no Metal1")
            out.write(f"  PIN {name}\n    DIRECTION {pin.direction} ;\n    USE {pin.use} ;\n")

            # Write both kinds of area, because a pass device puts diffusion on an input and gates on an output.
            reached = areas.get(name, antenna.Areas())
            if reached.gate:
                out.write(f"    ANTENNAMODEL OXIDE1 ;\n    ANTENNAGATEAREA {antenna.um2(reached.gate)} LAYER Metal1 ;\n")
            if reached.diffusion:
                out.write(f"    ANTENNADIFFAREA {antenna.um2(reached.diffusion)} LAYER Metal1 ;\n")

            if pin.use in ("POWER", "GROUND"):
                out.write("    SHAPE ABUTMENT ;\n")
            out.write("    PORT\n      LAYER Metal1 ;\n")
            for rect in shapes:
                out.write("        RECT " + " ".join(_um(value) for value in rect.box_um()) + " ;\n")
            out.write(f"    END\n  END {name}\n")
        inner = [rect for rect in metal if rect.net not in self.pins]
        second = [rect for rect in self.rects if rect.layer == "Metal2.drawing"]
        if inner or second:
            out.write("  OBS\n")
            for layer, shapes in (("Metal1", inner), ("Metal2", second)):
                if shapes:
                    out.write(f"    LAYER {layer} ;\n")
                for rect in shapes:
                    out.write("      RECT " + " ".join(_um(value) for value in rect.box_um()) + " ;\n")
            out.write("  END\n")
        out.write(f"END {self.name}\n")
        return out.getvalue()


# Stamp a fixed date so that a rebuilt GDS is byte for byte the same.
_EPOCH = datetime.datetime(2000, 1, 1)


def _um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text
