"""Timed walk bench for one adder"""

import dataclasses
import pathlib
import re
import string

from reaxt import spice
from reaxt.study import levels, sequence

TEMPLATE = spice.REPOSITORY / "benches" / "study" / "walk.sp"
EDGE = 20e-12
LOADS = 4
POINTS_PER_LINE = 8

# Gear integration keeps supply currents free of the trapezoidal rule's ringing. At reltol 1e-5 and a 10 ns
# step ceiling, a 1 us walk of fa10 held every level within 5 mV of a run at reltol 1e-6 and a 0.2 ns ceiling
# (the trapezoidal rule at a 1 ns step was 48 mV off), and a 6 us study bench every energy within 1 % of a
# run at a 0.1 ns ceiling.
OPTIONS = "klu method=gear reltol=1e-5"
STEP_CEILING = 10e-9

PORT_NETS = {"x": "x", "y": "y", "cin": "cin", "sum": "sum", "cout": "cout", "vdd": "vdd", "vss": "0"}
REQUIRED_PORTS = ("x", "y", "cin", "cout", "vdd", "vss")
OUTPUTS = ("Sum", "Cout")


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    model: str
    supply: float
    temperature: float

    def describe(self):
        return f"{self.name} ({self.model}, {self.supply:g} V, {self.temperature:g} C)"


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.2, 25),
    "ss": Corner("ss", "mos_ss", 1.08, 125),
    "ss_cold": Corner("ss_cold", "mos_ss", 1.08, -40),
}


@dataclasses.dataclass
class Walk:
    cell: str
    corner: Corner
    period: float
    reads: tuple
    output_nets: dict
    transitions: list
    deck: str


def subckt_ports(netlist, cell):
    """Port names of a subcircuit, read from its .subckt line and continuations."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise BenchError(f"netlist not found: {path}")
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell.lower():
            continue
        ports = words[2:]
        for following in lines[number + 1:]:
            if not following.startswith("+"):
                break
            ports += following[1:].split()
        return [port for port in ports if "=" not in port]
    raise BenchError(f"no .subckt {cell} in {path}")


def output_nets(ports, sum_on_cin):
    """Bench nets of Sum and Cout for a cell with these ports."""
    names = [port.lower() for port in ports]
    unknown = [port for port in ports if port.lower() not in PORT_NETS]
    if unknown:
        raise BenchError(f"unknown port {unknown[0]}")
    missing = [port for port in REQUIRED_PORTS if port not in names]
    if missing:
        raise BenchError(f"port {missing[0]} missing")
    if len(set(names)) != len(names):
        raise BenchError("a port name appears twice")
    if sum_on_cin and "sum" in names:
        raise BenchError("cell reads Sum on Cin but has a Sum port")
    if not sum_on_cin and "sum" not in names:
        raise BenchError("port sum missing")
    return {"Sum": "cin" if sum_on_cin else "sum", "Cout": "cout"}


def instance(cell, ports):
    nets = " ".join(PORT_NETS[port.lower()] for port in ports)
    return f"XDUT {nets} {cell}"


def source(vectors, bit, period, supply):
    """PWL points of one input, the first vector held from time zero."""
    points = [(0.0, vector_level(vectors[0], bit, supply))]
    for index in range(1, len(vectors)):
        before = vector_level(vectors[index - 1], bit, supply)
        after = vector_level(vectors[index], bit, supply)
        if before != after:
            start = index * period
            points += [(start, before), (start + EDGE, after)]
    text = [f"{time:.12g} {level:.6g}" for time, level in points]
    rows = [text[i:i + POINTS_PER_LINE] for i in range(0, len(text), POINTS_PER_LINE)]
    return "\n".join("+ " + " ".join(row) for row in rows)


def vector_level(vector, bit, supply):
    return supply * sequence.vector_bits(vector)[bit]


def load_lines(output, net):
    return [f"XL{output.upper()}{k} {output.lower()}l{k} {net} vddl 0 sg13g2_inv_1" for k in range(1, LOADS + 1)]


def measure_name(output, index, read, load=False):
    return f"{output.lower()}{'l' if load else ''}_{index:02d}_{read}"


def walk_deck(cell, netlist, corner, period, reads, sum_on_cin):
    """Deck and plan of a walk of the cyclic sequence at one corner."""
    if not reads or max(reads) > period or min(reads) <= 0:
        raise BenchError("read times must lie within one vector period")
    netlist = pathlib.Path(netlist).resolve()
    ports = subckt_ports(netlist, cell)
    nets = output_nets(ports, sum_on_cin)
    walk = sequence.walk_sequence()
    pairs = sequence.transitions(walk)

    # Start on the last vector so that the first step is the wrap pair, and
    # run one step past the last read, because a measure at the stop time fails.
    vectors = [walk[-1]] + walk
    step = min(STEP_CEILING, period / 20)
    stop = len(vectors) * period + step

    # reads of each output and of its first load
    measures = []
    for index in range(len(pairs)):
        start = (index + 1) * period
        for read, delay in enumerate(reads):
            for output, net in nets.items():
                at = f"{start + delay:.12g}"
                measures.append(f"meas tran {measure_name(output, index, read)} find v({net}) at={at}")
                measures.append(f"meas tran {measure_name(output, index, read, True)} find v({output.lower()}l1) at={at}")

    loads = []
    for output, net in nets.items():
        loads += load_lines(output, net)
    fields = {
        "cell": cell,
        "corner": corner.describe(),
        "model": corner.model,
        "netlist": str(netlist),
        "temperature": f"{corner.temperature:g}",
        "options": OPTIONS,
        "supply": f"{corner.supply:g}",
        "x_source": source(vectors, 0, period, corner.supply),
        "y_source": source(vectors, 1, period, corner.supply),
        "cin_source": source(vectors, 2, period, corner.supply),
        "instance": instance(cell, ports),
        "loads": "\n".join(loads),
        "transient": spice.transient(step / 10, stop, step_limit(stop, step), step),
        "measures": "\n".join(measures),
    }
    deck = string.Template(TEMPLATE.read_text(encoding="utf-8")).substitute(fields)
    return Walk(cell, corner, period, tuple(reads), nets, pairs, deck)


def step_limit(stop, step):
    """Time-point budget, four times the points that the step alone would give."""
    return 4 * round(stop / step) + 20000


def read_walk(walk, log, expected):
    """Readings of every transition, judged against the cell's table."""
    names = []
    for index in range(len(walk.transitions)):
        for read in range(len(walk.reads)):
            for output in walk.output_nets:
                names += [measure_name(output, index, read), measure_name(output, index, read, True)]
    values = spice.read_measures(log, names)

    supply = walk.corner.supply
    records = []
    for index, (before, after) in enumerate(walk.transitions):
        record = {"from": sequence.vector_name(before), "to": sequence.vector_name(after), "outputs": {}}
        for output in walk.output_nets:
            bit = expected(after, output)
            volts = [values[measure_name(output, index, read)] for read in range(len(walk.reads))]
            load = [values[measure_name(output, index, read, True)] for read in range(len(walk.reads))]
            record["outputs"][output] = {
                "expected": bit,
                "volts": volts,
                "load": load,
                "read": [levels.read_bit(value, supply) for value in load],
                "valid": [levels.is_valid(value, supply, bit) for value in load],
            }
        records.append(record)
    return records


def check_name(text):
    if not re.fullmatch(r"[A-Za-z0-9_]+", text):
        raise BenchError(f"not a plain name: {text}")
    return text
