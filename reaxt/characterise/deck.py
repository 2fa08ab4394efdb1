"""Trial decks of the characterisation"""

import dataclasses

from reaxt.characterise import setup

# The tolerances and time points of signoff's arcs check, so that both read the same waveform.
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
POINTS = 20
REFERENCE_LOAD = 2e-15
SHORT_WATCH = 0.02
LEAST_QUICK = 50e-12
QUICK_SHARE = 200
POINTS_PER_LINE = 6
HISTORY = 4


class DeckError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Thresholds:
    """Shares of the supply: delay at input and output, slew from lower to upper."""
    input: float
    output: float
    lower: float
    upper: float

    def __post_init__(self):
        for name in ("input", "output", "lower", "upper"):
            value = getattr(self, name)
            if not 0 < value < 1:
                raise DeckError(f"threshold {name} is {value}, not a share between 0 and 1")
        if not self.lower < self.output < self.upper or not self.lower < self.input < self.upper:
            raise DeckError(f"thresholds must lie lower < input, output < upper: {self}")

    @property
    def derate(self):
        """Liberty's slew_derate_from_library, which states slews as the 20 to 80 % time of a straight ramp."""
        return (self.upper - self.lower) / 0.6

    def ramp(self, slew):
        """Whole duration of a straight rail-to-rail ramp with this table slew."""
        return slew * self.derate / (self.upper - self.lower)


@dataclasses.dataclass(frozen=True)
class Change:
    """The last step of a path of input vectors from power-up."""
    path: tuple
    moved: tuple

    @property
    def before(self):
        return self.path[-2]

    @property
    def after(self):
        return self.path[-1]


@dataclasses.dataclass(frozen=True)
class Conditions:
    """What every trial of one session shares: the cell, corner, thresholds, load and vector times."""
    cell: setup.Cell
    corner: setup.Corner
    thresholds: Thresholds
    load: float
    step: float
    reference_step: float

    @property
    def quick(self):
        """Slew of the edges that only lead up to a measurement, as signoff sets it."""
        return max(LEAST_QUICK, self.reference_step / QUICK_SHARE)

    @property
    def label(self):
        return f"{self.cell.name}_{self.corner.name}_{self.load * 1e15:g}fF_{self.step * 1e9:.6g}ns"


@dataclasses.dataclass(frozen=True)
class Trial:
    """A change with the last few vectors of its path, started from the first one's operating point.

    signoff walks the whole path from power-up, which costs about eight times as much. Nodes that no device
    drives keep charge for longer than four vectors, so a few fast edges of the reduced-swing cells differ.
    """
    change: Change
    slew: float
    history: int = HISTORY

    def __post_init__(self):
        if self.history is not None:
            object.__setattr__(self, "change", Change(self.change.path[-(self.history + 2):], self.change.moved))

    def edges(self, conditions):
        """(input position, time it crosses the input threshold, slew), the measured edge last."""
        walked = self.change.path[:-1]
        found = [(position, at * conditions.step, conditions.quick) for at in range(1, len(walked))
                 for position, (old, new) in enumerate(zip(walked[at - 1], walked[at])) if old != new]
        moved = [position for position, pin in enumerate(conditions.cell.inputs) if pin in self.change.moved]
        found += [(position, self.crossing(conditions), self.slew) for position in moved]
        return found

    def watch(self, conditions):
        walked = len(self.change.path) - 1
        return (walked if walked > 1 else SHORT_WATCH) * conditions.step

    def crossing(self, conditions):
        return self.watch(conditions) + conditions.thresholds.ramp(self.slew)

    def end(self, conditions):
        return self.crossing(conditions) + conditions.thresholds.ramp(self.slew) + conditions.step

    def start(self, conditions):
        """First saved time, one longest step ahead of the watch."""
        return max(0.0, self.watch(conditions) - self.longest(conditions))

    def longest(self, conditions):
        return (self.end(conditions) - self.watch(conditions)) / POINTS


def node(pin):
    return pin.lower()


def points(conditions, trial, position):
    """PWL points of one input for a trial: its level on the path's first vector, then a straight ramp at each edge."""
    vdd, share = conditions.corner.vdd, conditions.thresholds.input
    level = trial.change.path[0][position]
    found = [(0.0, level)]
    for where, moment, slew in sorted(trial.edges(conditions), key=lambda edge: edge[1]):
        if where != position:
            continue
        ramp = conditions.thresholds.ramp(slew)
        ahead = share if not level else 1 - share
        found += [(moment - ahead * ramp, level), (moment - ahead * ramp + ramp, 1 - level)]
        level = 1 - level
    times = [moment for moment, _ in found]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise DeckError(f"{conditions.cell.name}: two edges of input {conditions.cell.inputs[position]} overlap")
    return [f"{moment:.12g} {value * vdd:.6g}" for moment, value in found]


def probes(cell):
    volts = [f"v({node(pin)})" for pin in (*cell.inputs, *cell.outputs)]
    amperes = [f"i(v{node(pin)})" for pin in (*cell.inputs, *setup.SUPPLIES)]
    return volts + amperes


def step_limit(conditions, trials):
    """Time points allowed for the longest trial: a hundred for each edge and forty for each vector, with room."""
    most = max(len(trial.edges(conditions)) * 100 + 40 * POINTS * len(trial.change.path) for trial in trials)
    return most + 20000


def waves_name(index):
    return f"trial{index}.txt"


def session(conditions, trials, netlist):
    """One ngspice session that runs each trial from its own operating point."""
    if not trials:
        raise DeckError("a session needs at least one trial")
    cell, corner = conditions.cell, conditions.corner
    abstol = REFERENCE_LOAD * corner.vdd / conditions.reference_step / 1000
    lines = [
        f"* REAXT characterisation of {cell.name} at {corner.name}, load {conditions.load * 1e15:.4g} fF, {len(trials)} trials",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".include \"{netlist}\"",
        f".temp {corner.temp:g}",
        f".option {OPTIONS} abstol={abstol:.3g}",
        "",
        "* supplies",
        f"VVDD vdd 0 {corner.vdd:g}",
        "VVSS vss 0 0",
        "",
        "* inputs, set again for each trial",
    ]
    for position, pin in enumerate(cell.inputs):
        lines.append(f"V{node(pin)} {node(pin)} 0 PWL({' '.join(points(conditions, trials[0], position))})")
    lines += ["", "* cell and loads", f"XDUT {' '.join(node(port) for port in cell.ports)} {cell.name}"]
    lines += [f"CL{node(pin)} {node(pin)} 0 {conditions.load:.6g}" for pin in cell.outputs]
    saved = " ".join(probes(cell))
    lines += ["", ".control", "set wr_singlescale", f"save {saved}", f"stop after {step_limit(conditions, trials)}"]
    for index, trial in enumerate(trials):
        for position, pin in enumerate(cell.inputs):
            lines.append(f"alter @v{node(pin)}[pwl] = [ {' '.join(points(conditions, trial, position))} ]")
        longest = trial.longest(conditions)
        lines += [f"tran {longest / 10:.6g} {trial.end(conditions):.12g} {trial.start(conditions):.12g} {longest:.6g}",
                  f"wrdata {waves_name(index)} {saved}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
