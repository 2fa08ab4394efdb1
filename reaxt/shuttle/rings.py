"""Carry-chain ring oscillators of the shuttle core"""

import collections
import dataclasses

from reaxt.study import truth
from reaxt.study.benches import exact_adder

RESTORER = "reaxt_rinv_1"
REFERENCE = "kitfa"
DIVIDER_BITS = 8
TIED = {"X": 0, "Y": 1}

# kit cells of the shuttle core's rings and dividers
GATE_CELL = "sg13g2_nand2_1"
TIE_CELLS = ("sg13g2_tiehi", "sg13g2_tielo")
DIVIDER_CELL = "sg13g2_dfrbp_1"
REFERENCE_STAGE = ("sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_mux2_1")

# instance names inside a ring's and a divider's modules
GATE = "gate"
BIT = "bit"


class RingError(Exception):
    pass


def cout_function(cell):
    """Cout of an adder as a function of X, Y and Cin."""
    if cell == REFERENCE:
        return lambda x, y, cin: exact_adder(x, y, cin)["Cout"]
    if cell not in truth.CELLS:
        raise RingError(f"{cell} is no adder of the study")
    circuit = truth.CELLS[cell].circuit
    return lambda x, y, cin: circuit(x, y, cin)["Cout"]


@dataclasses.dataclass(frozen=True)
class Ring:
    name: str
    cell: str
    stages: int
    restored: bool

    @property
    def inverting(self):
        """Whether one stage inverts from its input to its output, restoring stage included."""
        if self.cell == RESTORER:
            return True
        cout = cout_function(self.cell)
        follows = [cout(TIED["X"], TIED["Y"], cin) for cin in (0, 1)]
        if follows == [0, 1]:
            own = False
        elif follows == [1, 0]:
            own = True
        else:
            raise RingError(f"{self.cell}'s Cout does not follow Cin with X = {TIED['X']} and Y = {TIED['Y']}")
        return own != self.restored

    @property
    def inversions(self):
        """Inversions around the loop, the enable NAND's included."""
        return self.stages * int(self.inverting) + 1

    @property
    def domain(self):
        return f"RING_{self.name.upper()}"

    @property
    def supply(self):
        return f"{self.domain}_VDD"

    @property
    def ratio(self):
        return 2 ** DIVIDER_BITS

    @property
    def prefix(self):
        """Prefix of the ring's instances in the flattened core, which puts them in its domain."""
        return f"ring_{self.name}_"

    @property
    def divider_prefix(self):
        return f"divide_{self.name}_"

    @property
    def module(self):
        return f"reaxt_ring_{self.name}"

    @property
    def gate(self):
        """Flattened name of the enable NAND, whose output is the ring's tap."""
        return f"{self.prefix}{GATE}"

    @property
    def first_flip_flop(self):
        return f"{self.divider_prefix}{BIT}0"

    @property
    def stage_cells(self):
        """Masters of one stage, its restoring stage included."""
        if self.cell == REFERENCE:
            return REFERENCE_STAGE
        return (self.cell, RESTORER) if self.restored else (self.cell,)

    @property
    def parts(self):
        """{master: count} of the ring's logic cells, the enable NAND and the ties included."""
        counts = collections.Counter(cell for _ in range(self.stages) for cell in self.stage_cells)
        counts.update((GATE_CELL, *TIE_CELLS))
        return dict(counts)


RINGS = (
    Ring("fa10", "reaxt_fa10_1", 8, True),
    Ring("axa1", "reaxt_axa1_1", 8, False),
    Ring("axa2", "reaxt_axa2_1", 8, True),
    Ring("axa3", "reaxt_axa3_1", 8, True),
    Ring("kitfa", REFERENCE, 8, False),
    Ring("rinv", RESTORER, 8, False),
)


def check(rings=RINGS):
    """Fail unless every ring oscillates by its sense and has its own name."""
    names = [ring.name for ring in rings]
    if len(set(names)) != len(names):
        raise RingError("two rings share a name")
    for ring in rings:
        if ring.stages < 1:
            raise RingError(f"ring {ring.name} has no stage")
        if ring.inversions % 2 == 0:
            raise RingError(f"ring {ring.name} has {ring.inversions} inversions around its loop, an even count, "
                            "so it does not oscillate")
    return rings
