"""Study benches of the adders beside kitfa"""

import dataclasses
import pathlib
import string

from reaxt import spice
from reaxt.study import bench, sequence, truth

TEMPLATE = spice.REPOSITORY / "benches" / "study" / "transitions.sp"
EXTRACTED = spice.BUILD / "extracted"
REFERENCE = "kitfa"
RESTORER = "reaxt_rinv_1"
ADDERS = ("reaxt_fa10_1", "reaxt_axa1_1", "reaxt_axa2_1", "reaxt_axa3_1")
CELLS = ADDERS + (REFERENCE,)
PERIODS = (20e-9, 1e-6)
LOADS = 4
WAVEFORM = "wave.txt"
INPUTS = ("x", "y", "cin")
SUPPLIES = ("vdd", "vddb", "vddu", "vddl")


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Output:
    name: str
    net: str
    reduced: bool

    @property
    def restored(self):
        """Net after the restoring stage, or None for a full-swing output."""
        return f"{self.name.lower()}r" if self.reduced else None


@dataclasses.dataclass(frozen=True)
class Design:
    name: str
    netlist: pathlib.Path
    ports: tuple
    outputs: tuple
    function: object

    def expected(self, vector, output):
        return self.function(*sequence.vector_bits(vector))[output]

    @property
    def reduced(self):
        return any(output.reduced for output in self.outputs)


def exact_adder(x, y, cin):
    return {"Sum": x ^ y ^ cin, "Cout": (x & y) | (cin & (x ^ y))}


def functions():
    found = {cell: truth.CELLS[cell].circuit for cell in ADDERS}
    found[REFERENCE] = exact_adder
    return found


def design(cell, reduced_outputs, folder=EXTRACTED, netlist=None, function=None):
    """A cell of the study on its extracted netlist, with the outputs whose swing is reduced."""
    netlist = pathlib.Path(netlist or pathlib.Path(folder) / f"{cell}.spice")
    if not netlist.is_file():
        raise BenchError(f"no extracted netlist for {cell} at {netlist}")
    try:
        ports = bench.subckt_ports(netlist, cell)
        sum_on_cin = cell in truth.CELLS and truth.CELLS[cell].sum_on_cin
        nets = bench.output_nets(ports, sum_on_cin)
    except bench.BenchError as error:
        raise BenchError(f"{cell}: {error}") from None
    unknown = set(reduced_outputs) - set(nets)
    if unknown:
        raise BenchError(f"{cell} has no output {sorted(unknown)[0]}")
    outputs = tuple(Output(name, net, name in reduced_outputs) for name, net in nets.items())
    if function is None and cell not in functions():
        raise BenchError(f"{cell} is no cell of the study and was given no function")
    return Design(cell, netlist, tuple(ports), outputs, function or functions()[cell])


def restorer_netlist(folder=EXTRACTED):
    path = pathlib.Path(folder) / f"{RESTORER}.spice"
    if not path.is_file():
        raise BenchError(f"no extracted netlist for {RESTORER} at {path}")
    return path


def includes(design_, folder=EXTRACTED):
    paths = [design_.netlist] + ([restorer_netlist(folder)] if design_.reduced else [])
    return "\n".join(f'.include "{path.resolve()}"' for path in paths)


def load_lines(design_, supply="vddl", suffix=""):
    """A restoring stage on each reduced-swing output, and four kit inverters after it or on the output."""
    lines = []
    for output in design_.outputs:
        name = output.name.upper()
        driven = output.net + suffix
        if output.reduced:
            lines.append(f"XR{name}{suffix} {driven} {output.restored}{suffix} {supply} 0 {RESTORER}")
            driven = output.restored + suffix
        lines += [f"XL{name}{k}{suffix} {output.name.lower()}l{k}{suffix} {driven} {supply} 0 sg13g2_inv_1"
                  for k in range(1, LOADS + 1)]
    return lines


def vectors(design_):
    """Vectors that the bench writes, voltages first."""
    nets = ["x", "y", "cin"] + [output.net for output in design_.outputs if output.net not in INPUTS]
    nets += [output.restored for output in design_.outputs if output.reduced]
    return [f"v({net})" for net in nets] + [f"i({supply})" for supply in SUPPLIES] + [
        f"i(vp{pin})" for pin in INPUTS]


def step_ceiling(period):
    return min(period / 20, bench.STEP_CEILING)


def step_limit(stop, ceiling, edges):
    """Time-point budget, four times what the ceiling alone gives and 400 points for each edge."""
    return 4 * round(stop / ceiling) + 400 * edges + 20000


@dataclasses.dataclass
class Plan:
    design: Design
    corner: bench.Corner
    period: float
    transitions: list
    deck: str

    @property
    def name(self):
        return f"{self.design.name}_{self.corner.name}_{period_label(self.period)}"


def period_label(period):
    nanoseconds = round(period * 1e9)
    return f"{nanoseconds // 1000}us" if nanoseconds % 1000 == 0 else f"{nanoseconds}ns"


def transient_deck(design_, corner, period, folder=EXTRACTED):
    """Deck and plan of one walk of the cyclic sequence, starting on its last vector."""
    walk = sequence.walk_sequence()
    pairs = sequence.transitions(walk)
    applied = [walk[-1]] + walk
    ceiling = step_ceiling(period)
    stop = len(applied) * period + ceiling
    edges = sum(1 for before, after in pairs for bit in range(3)
                if sequence.vector_bits(before)[bit] != sequence.vector_bits(after)[bit])
    fields = {
        "cell": design_.name,
        "corner": corner.describe(),
        "held": truth.read_label(round(period * 1e9)),
        "model": corner.model,
        "includes": includes(design_, folder),
        "temperature": f"{corner.temperature:g}",
        "options": bench.OPTIONS,
        "supply": f"{corner.supply:g}",
        "x_source": bench.source(applied, 0, period, corner.supply),
        "y_source": bench.source(applied, 1, period, corner.supply),
        "cin_source": bench.source(applied, 2, period, corner.supply),
        "instance": bench.instance(design_.name, design_.ports),
        "loads": "\n".join(load_lines(design_)),
        "transient": f"stop after {step_limit(stop, ceiling, edges)}\n"
                     f"tran {ceiling / 10:.6g} {stop:.6g} 0 {ceiling:.6g}",
        "waveform": WAVEFORM,
        "vectors": " ".join(vectors(design_)),
    }
    deck = string.Template(TEMPLATE.read_text(encoding="utf-8")).substitute(fields)
    return Plan(design_, corner, period, pairs, deck)


def leakage_deck(design_, corner, folder=EXTRACTED):
    """One operating point of eight copies of the bench, each held in one input state."""
    lines = [
        f"* REAXT leakage of {design_.name} at {corner.describe()} in each of the 8 input states",
        f".lib cornerMOSlv.lib {corner.model}",
        ".include sg13g2_stdcell.spice",
        includes(design_, folder),
        f".temp {corner.temperature:g}",
        f".option {bench.OPTIONS}",
        "",
        "* driver supply",
        f"VDDB vddb 0 {corner.supply:g}",
    ]
    prints = []
    for state in range(sequence.COUNT):
        suffix = f"_{sequence.vector_name(state)}"
        bits = sequence.vector_bits(state)
        lines += ["", f"* state {sequence.vector_name(state)} (X Y Cin)",
                  f"VDD{suffix} vdd{suffix} 0 {corner.supply:g}",
                  f"VDDL{suffix} vddl{suffix} 0 {corner.supply:g}"]
        for pin, bit in zip(INPUTS, bits):
            lines += [f"VS{pin.upper()}{suffix} {pin}s{suffix} 0 {bit * corner.supply:g}",
                      f"XB{pin.upper()}{suffix} {pin}d{suffix} {pin}s{suffix} vddb 0 sg13g2_buf_1",
                      f"VP{pin.upper()}{suffix} {pin}d{suffix} {pin}{suffix} 0"]
        nets = " ".join(state_net(bench.PORT_NETS[port.lower()], suffix) for port in design_.ports)
        lines.append(f"XDUT{suffix} {nets} {design_.name}")
        lines += load_lines(design_, f"vddl{suffix}", suffix)
        pins = " + ".join(f"v({pin}{suffix}) * i(vp{pin}{suffix})" for pin in INPUTS)
        prints += [f"let cell{suffix} = -v(vdd{suffix}) * i(vdd{suffix})",
                   f"let pins{suffix} = {pins}",
                   f"let load{suffix} = -i(vddl{suffix})",
                   f"print cell{suffix} pins{suffix} load{suffix}"]
    lines += ["", ".control", "stop after 1", "op", *prints, ".endc", ".end", ""]
    return "\n".join(lines)


def state_net(net, suffix):
    return net if net == "0" else net + suffix


def leakage_names():
    return [f"{kind}_{sequence.vector_name(state)}" for state in range(sequence.COUNT)
            for kind in ("cell", "pins", "load")]
