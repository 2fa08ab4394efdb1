"""Levels that signoff's logic bench reads from a reduced-swing cell"""

import argparse
import bisect
import math
import pathlib
import re
import sys

from reaxt.study import sequence, truth

READ_SHARE = 0.9
OUTPUTS = ("Sum", "Cout")
ROUNDING = 0.01
WRDATA = re.compile(r"^\s*wrdata\s+(\S+)\s+(.+)$", re.IGNORECASE | re.MULTILINE)


class LevelsError(Exception):
    pass


def columns(deck):
    """Names of the columns that the deck's wrdata line writes, after the time."""
    found = WRDATA.findall(deck)
    if len(found) != 1:
        raise LevelsError(f"the deck holds {len(found)} wrdata lines, not one")
    name, vectors = found[0]
    return name, ["time", *vectors.split()]


def waveform(path, names):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LevelsError(f"waveform not found: {path}")
    rows = []
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise LevelsError(f"{path} line {number} is not numbers") from None
        if len(values) != len(names) or any(math.isnan(value) for value in values):
            raise LevelsError(f"{path} line {number} holds {len(values)} values, not {len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise LevelsError(f"{path} holds fewer than two points")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def level_at(times, values, moment):
    """Linear interpolation between the two points around a moment inside the run."""
    if not times[0] <= moment <= times[-1]:
        raise LevelsError(f"{moment:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    k = bisect.bisect_left(times, moment)
    if times[k] == moment:
        return values[k]
    share = (moment - times[k - 1]) / (times[k] - times[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def read(cell, folder, step_ns, vectors):
    """Highest 0 and lowest 1 of each output, as (volts, transition), over every judged vector."""
    folder = pathlib.Path(folder)
    deck = folder / "logic.sp"
    if not deck.is_file():
        raise LevelsError(f"logic deck not found: {deck}")
    name, names = columns(deck.read_text(encoding="utf-8"))
    data = waveform(folder / name, names)
    table = truth.cell_table(cell)
    outputs = [output for output in OUTPUTS if f"v({output.lower()})" in names]
    if not outputs:
        raise LevelsError(f"{deck} writes no output of {cell}")
    found = {output: {0: [], 1: []} for output in outputs}
    for index in range(1, len(vectors)):
        moment = (index + READ_SHARE) * step_ns * 1e-9
        label = f"{sequence.vector_name(vectors[index - 1])} > {sequence.vector_name(vectors[index])}"
        for output in outputs:
            volts = level_at(data["time"], data[f"v({output.lower()})"], moment)
            found[output][table[vectors[index]][output]].append((volts, label))
    levels = {}
    for output in outputs:
        if not found[output][0] or not found[output][1]:
            raise LevelsError(f"{cell} {output} is never both 0 and 1 in the vectors")
        levels[output] = (max(found[output][0]), min(found[output][1]))
    return levels


def stated(readings):
    """One pair for every corner: the highest 0 rounded up and the lowest 1 rounded down to 10 mV."""
    pairs = {}
    for output in readings[0]:
        high_zero = max(reading[output][0][0] for reading in readings)
        low_one = min(reading[output][1][0] for reading in readings)
        pair = (math.ceil(round(high_zero / ROUNDING, 6)) * ROUNDING, math.floor(round(low_one / ROUNDING, 6)) * ROUNDING)
        if pair[0] >= pair[1]:
            raise LevelsError(f"{output}: no pair of levels separates a highest 0 of {high_zero:.3f} V "
                              f"from a lowest 1 of {low_one:.3f} V")
        pairs[output] = (round(pair[0], 2), round(pair[1], 2))
    return pairs


def cyclic_vectors():
    walk = sequence.walk_sequence()
    return [walk[-1], *walk]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m reaxt.study.logic_levels", allow_abbrev=False)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/signoff/reaxt"),
                        help="folder of a signoff run whose logic check ran the cells")
    parser.add_argument("--step-ns", type=float, default=1000)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            readings = []
            for corner in args.corners:
                levels = read(cell, args.run / "models" / cell / corner, args.step_ns, cyclic_vectors())
                readings.append(levels)
                for output, ((zero, zero_at), (one, one_at)) in levels.items():
                    print(f"{cell} {corner} {output}: highest 0 {zero:.3f} V ({zero_at}), "
                          f"lowest 1 {one:.3f} V ({one_at})")
            pairs = stated(readings)
            print(f"{cell} levels = {{{', '.join(f'{o} = [{p[0]:.2f}, {p[1]:.2f}]' for o, p in pairs.items())}}}")
    except (LevelsError, truth.TruthError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
