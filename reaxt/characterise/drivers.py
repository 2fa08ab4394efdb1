"""Input edges that kit buffers drive into a cell"""

import dataclasses

from reaxt.characterise import deck, setup

INPUT_EDGE = 20e-12


class DriverError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class DriverRun:
    cell: setup.Cell
    corner: setup.Corner
    buffer: str
    load: float

    @property
    def label(self):
        return f"{self.cell.name}_{self.corner.name}_{self.buffer}_{self.load * 1e15:g}fF"


def sequence(cell):
    """The configured vectors, or each input turned on and off for a cell with none."""
    if cell.vectors:
        return [vector for vector, _ in cell.vectors]
    low = (0,) * len(cell.inputs)
    return [low, *[low[:k] + (1,) + low[k + 1:] for k in range(len(cell.inputs))], low]


def source(cell, corner, position):
    """PWL points of one ideal input, each edge INPUT_EDGE long and centred on its vector's start."""
    vectors = sequence(cell)
    found = [(0.0, vectors[0][position])]
    for index in range(1, len(vectors)):
        old, new = vectors[index - 1][position], vectors[index][position]
        if old != new:
            found += [(index * cell.step - INPUT_EDGE / 2, old), (index * cell.step + INPUT_EDGE / 2, new)]
    return " ".join(f"{moment:.12g} {level * corner.vdd:.6g}" for moment, level in found)


def deck_text(run, netlist, kit_cells, waves="waves.txt"):
    """The cell's sequence, each input driven by the buffer from a sharp ideal edge."""
    cell, corner = run.cell, run.corner
    stop = len(sequence(cell)) * cell.step
    limit = 400 * len(sequence(cell)) * len(cell.inputs) + 40 * deck.POINTS * len(sequence(cell)) + 20000
    lines = [
        f"* REAXT input edges of {cell.name} from {run.buffer} at {corner.name}, load {run.load * 1e15:.4g} fF",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".include \"{kit_cells}\"",
        f".include \"{netlist}\"",
        f".temp {corner.temp:g}",
        f".option {deck.OPTIONS}",
        "",
        f"VVDD vdd 0 {corner.vdd:g}",
        "VVSS vss 0 0",
        "VVDDB vddb 0 {:g}".format(corner.vdd),
    ]
    for position, pin in enumerate(cell.inputs):
        name = deck.node(pin)
        lines += [f"VS{name} {name}_s 0 PWL({source(cell, corner, position)})",
                  f"XB{name} {name} {name}_s vddb 0 {run.buffer}"]
    lines += [f"XDUT {' '.join(deck.node(port) for port in cell.ports)} {cell.name}"]
    lines += [f"CL{deck.node(pin)} {deck.node(pin)} 0 {run.load:.6g}" for pin in cell.outputs]
    saved = " ".join(f"v({deck.node(pin)})" for pin in cell.inputs)
    lines += [".control", "set wr_singlescale", f"save {saved}", f"stop after {limit}",
              f"tran {cell.step / deck.POINTS / 10:.6g} {stop:.12g} 0 {cell.step / deck.POINTS:.6g}",
              f"wrdata {waves} {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slews(run, waves):
    """The 20 to 80 % time of every input edge, in seconds."""
    cell, vdd = run.cell, run.corner.vdd
    vectors = sequence(cell)
    found = []
    for index in range(1, len(vectors)):
        before, after = vectors[index - 1], vectors[index]
        start, stop = index * cell.step - cell.step / 4, index * cell.step + cell.step / 2
        for position, pin in enumerate(cell.inputs):
            if before[position] == after[position]:
                continue
            rising = bool(after[position])
            name = f"v({deck.node(pin)})"
            times = [waves.crossings(name, share * vdd, rising, start, stop) for share in (0.2, 0.8)]
            if not all(times):
                raise DriverError(f"{run.label}: {pin} does not cross 20 % and 80 % of the supply after vector {index}")
            found.append(abs(times[1][-1] - times[0][-1]))
    if not found:
        raise DriverError(f"{run.label}: no input edge in the sequence")
    return found


def covers(axis, fastest, slowest):
    """Fail unless the slew axis reaches from the fastest edge to the slowest."""
    if axis[0] > fastest:
        raise DriverError(f"the slew axis starts at {axis[0] * 1e12:.6g} ps, above the fastest input edge of {fastest * 1e12:.6g} ps")
    if axis[-1] < slowest:
        raise DriverError(f"the slew axis ends at {axis[-1] * 1e12:.6g} ps, below the slowest input edge of {slowest * 1e12:.6g} ps")
    return True
