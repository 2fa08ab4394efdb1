"""Kit facts for SG13G2."""

import functools
import os
import re
from pathlib import Path

import gdstk

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    path = Path(value) / KIT
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={value} holds no {KIT} folder")
    return path


def path(relative):
    found = root() / relative
    if not found.exists():
        raise KitError(f"the kit has no {relative}")
    return found


STDCELL = "libs.ref/sg13g2_stdcell"
TECH_LEF = f"{STDCELL}/lef/sg13g2_tech.lef"
CELL_LEF = f"{STDCELL}/lef/sg13g2_stdcell.lef"
CELL_GDS = f"{STDCELL}/gds/sg13g2_stdcell.gds"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"


# layer map

@functools.cache
def layers():
    """{'Activ.drawing': (1, 0), ...} from the kit's KLayout layer properties."""
    text = path(LAYER_PROPERTIES).read_text()
    found = {}
    for name, layer, datatype in re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)</source>", text):
        found.setdefault(name, (int(layer), int(datatype)))
    if "Activ.drawing" not in found:
        raise KitError(f"no layer map could be read from {LAYER_PROPERTIES}")
    return found


def layer(name):
    try:
        return layers()[name]
    except KeyError:
        raise KitError(f"the kit's layer map has no layer {name}") from None


# site and grid

def _lef_number(text, pattern, what):
    match = re.search(pattern, text, re.S)
    if not match:
        raise KitError(f"no {what} found in the kit's LEF")
    return match.groups()


@functools.cache
def site():
    """CoreSite (width_nm, height_nm); the kit defines it in the cell LEF, not in the technology LEF."""
    width, height = _lef_number(path(CELL_LEF).read_text(), r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", "CoreSite")
    return round(float(width) * 1000), round(float(height) * 1000)


@functools.cache
def grid_nm():
    (value,) = _lef_number(path(TECH_LEF).read_text(), r"MANUFACTURINGGRID\s+([\d.]+)", "MANUFACTURINGGRID")
    return round(float(value) * 1000)


# measured conventions

@functools.cache
def _macro(name):
    text = path(CELL_LEF).read_text()
    match = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", text, re.S | re.M)
    if not match:
        raise KitError(f"the kit's cell LEF has no macro {name}")
    return match[1]


@functools.cache
def rail_width_nm():
    """Width of the VDD rail of sg13g2_inv_1, its first RECT."""
    body = _macro("sg13g2_inv_1")
    pin = re.search(r"PIN VDD.*?RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", body, re.S)
    if not pin:
        raise KitError("sg13g2_inv_1 has no VDD rectangle in the kit's LEF")
    return round((float(pin[4]) - float(pin[2])) * 1000)


@functools.cache
def _library():
    return gdstk.read_gds(str(path(CELL_GDS)))


def _cell(name):
    for cell in _library().cells:
        if cell.name == name:
            return cell
    raise KitError(f"the kit's cell GDS has no cell {name}")


def _boxes(cell, name):
    number, datatype = layer(name)
    return [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == number and polygon.datatype == datatype]


def _nm(value):
    return round(value * 1000)


@functools.cache
def inverter_wells():
    """NWell and PMOS pSD edges of sg13g2_inv_1, which every row cell of the kit shares."""
    cell = _cell("sg13g2_inv_1")
    (nwell,) = _boxes(cell, "NWell.drawing")
    upper = [box for box in _boxes(cell, "pSD.drawing") if box[0][1] > 0]
    if len(upper) != 1:
        raise KitError("sg13g2_inv_1 has no single PMOS pSD region")
    (psd,) = upper
    return {
        "KIT_NWELL_BOTTOM": _nm(nwell[0][1]),
        "KIT_NWELL_TOP": _nm(nwell[1][1]),
        "KIT_NWELL_SIDE": -_nm(nwell[0][0]),
        "KIT_PSD_BOTTOM": _nm(psd[0][1]),
        "KIT_PSD_SIDE": -_nm(psd[0][0]),
    }


@functools.cache
def side_clearances():
    """Least distance from a cell's side to core Activ, GatPoly and Metal1 over every kit row cell."""
    height = site()[1]
    tie = max(_nm(box[1][1]) for box in _boxes(_cell("sg13g2_inv_1"), "Activ.drawing") if box[0][1] < 0)
    found = {}
    for cell in _library().cells:
        boundary = _boxes(cell, "prBoundary.boundary")
        if not cell.name.startswith("sg13g2_") or len(boundary) != 1:
            continue
        width = _nm(boundary[0][1][0])
        for name, key in (("Activ.drawing", "KIT_ACTIV_SIDE"), ("GatPoly.drawing", "KIT_POLY_SIDE"), ("Metal1.drawing", "KIT_METAL1_SIDE")):
            for (x0, y0), (x1, y1) in _boxes(cell, name):
                # Skip the rails and the ties under them, which every cell shares edge to edge.
                if _nm(y0) <= tie or _nm(y1) >= height - tie:
                    continue
                distance = min(_nm(x0), width - _nm(x1))
                found[key] = min(found.get(key, distance), distance)
    if len(found) != 3:
        raise KitError("the kit's cell GDS gave no side clearances")
    return found


def constants():
    """Every named kit constant that a drawing may use, in nanometres."""
    width, height = site()
    table = {"SITE_W": width, "ROW_H": height, "GRID": grid_nm(), "RAIL_W": rail_width_nm()}
    table |= inverter_wells()
    table |= side_clearances()
    return table


SOURCES = {
    "SITE_W": "CoreSite width, kit cell LEF",
    "ROW_H": "CoreSite height, kit cell LEF",
    "GRID": "MANUFACTURINGGRID, kit technology LEF",
    "RAIL_W": "VDD rail of sg13g2_inv_1, kit cell LEF",
    "KIT_NWELL_BOTTOM": "NWell of sg13g2_inv_1, kit GDS",
    "KIT_NWELL_TOP": "NWell of sg13g2_inv_1, kit GDS",
    "KIT_NWELL_SIDE": "NWell of sg13g2_inv_1 past its left side, kit GDS",
    "KIT_PSD_BOTTOM": "PMOS pSD of sg13g2_inv_1, kit GDS",
    "KIT_PSD_SIDE": "PMOS pSD of sg13g2_inv_1 past its side, kit GDS",
    "KIT_ACTIV_SIDE": "least Activ to side distance over kit row cells, kit GDS",
    "KIT_POLY_SIDE": "least GatPoly to side distance over kit row cells, kit GDS",
    "KIT_METAL1_SIDE": "least Metal1 to side distance over kit row cells, kit GDS",
}
