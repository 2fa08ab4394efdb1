"""Delays, slews, charges and energies of one trial"""

import dataclasses

from reaxt.characterise import deck


class MeasureError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Edge:
    output: str
    rising: bool
    delay: float
    slew: float


@dataclasses.dataclass(frozen=True)
class Transition:
    before: tuple
    after: tuple
    moved: tuple
    inputs: tuple
    edges: tuple
    energy: float
    input_charge: float
    levels: dict

    @property
    def name(self):
        return f"{''.join(map(str, self.before))} > {''.join(map(str, self.after))}"

    def edge(self, output):
        return next((edge for edge in self.edges if edge.output == output), None)


def vector_text(cell, vector):
    return " ".join(f"{pin}={level}" for pin, level in zip(cell.inputs, vector))


def last_crossing(waves, conditions, trial, pin, share, rising):
    start, stop = trial.crossing(conditions) - conditions.thresholds.ramp(trial.slew), waves.time[-1]
    level = share * conditions.corner.vdd
    found = waves.crossings(f"v({deck.node(pin)})", level, rising, start, stop)
    if not found:
        cell = conditions.cell
        reached = waves.at(f"v({deck.node(pin)})", stop)
        raise MeasureError(f"{cell.name} at {conditions.corner.name}: {pin} never {'rises' if rising else 'falls'} through "
                           f"{level:.4g} V ({share:.0%}) from {vector_text(cell, trial.change.before)} to "
                           f"{vector_text(cell, trial.change.after)}, at slew {trial.slew * 1e12:.4g} ps and load "
                           f"{conditions.load * 1e15:.4g} fF; it is at {reached:.4g} V after {(stop - start) * 1e9:.4g} ns")
    return found[-1]


def transition(conditions, trial, waves):
    """The output edges of one trial, and the energy and input charge of its whole saved window."""
    cell, corner, thresholds = conditions.cell, conditions.corner, conditions.thresholds
    change = trial.change
    start, stop = waves.time[0], waves.time[-1]
    edges = []
    for pin in cell.outputs:
        old, new = cell.level(change.before, pin), cell.level(change.after, pin)
        if old == new:
            continue
        rising = bool(new)
        times = [last_crossing(waves, conditions, trial, pin, share, rising)
                 for share in (thresholds.lower, thresholds.output, thresholds.upper)]
        edges.append(Edge(pin, rising, times[1] - trial.crossing(conditions), abs(times[2] - times[0]) / thresholds.derate))

    # energy from the supply and from the inputs that hold still, less the loads' share
    delivered = -corner.vdd * waves.charge("i(vvdd)", start, stop)
    for pin, level in zip(cell.inputs, change.after):
        if pin not in change.moved:
            delivered -= level * corner.vdd * waves.charge(f"i(v{deck.node(pin)})", start, stop)
    delivered -= len(edges) * conditions.load * corner.vdd ** 2 / 2
    charge = -sum(waves.charge(f"i(v{deck.node(pin)})", start, stop) for pin in change.moved[:1])
    levels = {pin: waves.at(f"v({deck.node(pin)})", stop) for pin in cell.outputs}
    return Transition(change.before, change.after, change.moved, cell.inputs, tuple(edges), delivered, charge, levels)
