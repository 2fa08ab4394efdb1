"""Corners, cells and sequences of the characterisation"""

import dataclasses
import itertools
import pathlib
import tomllib

from reaxt import spice, views
from reaxt.study import sequence, truth

CONFIGURATION = spice.REPOSITORY / "signoff" / "reaxt.toml"
LIMITS = spice.REPOSITORY / "signoff" / "reaxt.limits.toml"
EXTRACTED = spice.BUILD / "extracted"
SUPPLIES = ("VDD", "VSS")
LIBERTY_NAMES = {"tt": "typ", "ss": "slow", "ff": "fast"}


class SetupError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def liberty(self):
        """The kit's way of naming a corner, as in typ_1p20V_25C."""
        if self.process not in LIBERTY_NAMES:
            raise SetupError(f"corner {self.name} has process {self.process}, which has no Liberty name")
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"{LIBERTY_NAMES[self.process]}_{volts}V_{temp}C"


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    ports: tuple
    step: float
    vectors: tuple
    function: tuple

    def level(self, vector, pin):
        """An output's level after an input vector, which is a tuple of 0 and 1 in the order of inputs."""
        return self.function[vector][pin]


def read_toml(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SetupError(f"{path} not found")
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path} is not TOML: {error}") from None


def corners(path=LIMITS):
    found = {}
    for entry in read_toml(path).get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SetupError(f"{path}: a corner lacks name, process, vdd or temp ({error})") from None
    if not found:
        raise SetupError(f"{path} names no corner")
    return found


def corner(name, path=LIMITS):
    found = corners(path)
    if name not in found:
        raise SetupError(f"no corner {name} in {path}; there are {', '.join(found)}")
    return found[name]


def parse_vectors(rows, inputs, cell):
    """Configured vectors as (levels, judged), each row naming the inputs that it sets."""
    levels, found = dict.fromkeys(inputs, 0), []
    for row in rows:
        for word in row.lstrip("?").split():
            pin, _, value = word.partition("=")
            if pin not in levels or value not in ("0", "1"):
                raise SetupError(f"{cell}: vector word {word!r} is not PIN=0 or PIN=1 of {' '.join(inputs)}")
            levels[pin] = int(value)
        found.append((tuple(levels.values()), not row.startswith("?")))
    return tuple(found)


def function_table(name, inputs, outputs):
    """{input vector: {output: level}} from the recomputed truth table or the single-input function."""
    if name in views.INVERTERS:
        return {(0,): {outputs[0]: 1}, (1,): {outputs[0]: 0}}
    if name not in truth.CELLS:
        raise SetupError(f"{name} has no truth table")
    table = truth.cell_table(name)
    if sorted(inputs) != sorted(sequence.INPUTS):
        raise SetupError(f"{name}: the inputs {' '.join(inputs)} are not those of its truth table, {' '.join(sequence.INPUTS)}")
    found = {}
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, bits))
        row = sum(levels[pin] << (len(sequence.INPUTS) - 1 - k) for k, pin in enumerate(sequence.INPUTS))
        found[bits] = {pin: table[row][pin] for pin in outputs}
    return found


def cell(name, path=CONFIGURATION):
    """The cell's ports, vector time, vectors and function, as the sign-off configuration gives them."""
    configuration = read_toml(path)
    library = configuration.get("library", {})
    if name not in library.get("cells", []):
        raise SetupError(f"{name} is not a cell of {path}")
    entry = next((entry for entry in configuration.get("cell", []) if entry.get("name") == name), None)
    if entry is None or "ports" not in entry:
        raise SetupError(f"{path} gives no ports for {name}")
    if "step_ns" not in entry:
        raise SetupError(f"{path} gives no step_ns for {name}")
    ports = tuple(entry["ports"].split())
    signals = [port for port in ports if port not in SUPPLIES]
    outputs = tuple(views.INVERTERS[name][1:2]) if name in views.INVERTERS else tuple(views.outputs(name))
    inputs = tuple(port for port in signals if port not in outputs)
    if any(pin not in signals for pin in outputs):
        raise SetupError(f"{name}: the ports {' '.join(ports)} lack an output of {' '.join(outputs)}")
    rows = entry.get("vectors", library.get("vectors", ""))
    vectors = parse_vectors(rows, inputs, name) if rows else ()
    return Cell(name, inputs, outputs, ports, float(entry["step_ns"]) * 1e-9, vectors, function_table(name, inputs, outputs))


def netlist(name, folder=EXTRACTED):
    path = pathlib.Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise SetupError(f"no extracted netlist of {name} at {path}; run signoff extract signoff/reaxt.toml {name}")
    return path


def changes(cell):
    """Each pair of vectors that one input links, with its path from power-up, as signoff walks the cell.

    With configured vectors a change's path runs from the first vector to the pair's first appearance after a
    judged vector; without them the path is the pair alone, started from its first vector's operating point.
    """
    from reaxt.characterise import deck

    found = {}
    if cell.vectors:
        vectors = [vector for vector, _ in cell.vectors]
        for at in range(1, len(vectors)):
            if not (cell.vectors[at - 1][1] and cell.vectors[at][1]):
                continue
            moved = tuple(pin for pin, old, new in zip(cell.inputs, vectors[at - 1], vectors[at]) if old != new)
            if len(moved) == 1:
                found.setdefault((vectors[at - 1], vectors[at]), deck.Change(tuple(vectors[:at + 1]), moved))
    else:
        for before in sorted(cell.function):
            for position, pin in enumerate(cell.inputs):
                after = before[:position] + (1 - before[position],) + before[position + 1:]
                found[before, after] = deck.Change((before, after), (pin,))
    if not found:
        raise SetupError(f"{cell.name}: no pair of vectors differs in one input")
    return list(found.values())
