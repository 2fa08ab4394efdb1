"""Four vectors of history against the whole path"""

import argparse
import concurrent.futures
import pathlib
import sys

from reaxt import spice
from reaxt.characterise import deck, reader, run, setup, tables

ROOT = spice.BUILD / "characterise" / "history"
SHARE = 0.01
LEAST = 0.2e-12


class HistoryError(Exception):
    pass


def vector_times(cell, corner, library, folder=spice.REPOSITORY / "lib"):
    """(vector time at the lightest load, at signoff's reference load) from the committed tables at the lightest slew."""
    found = reader.read(pathlib.Path(folder) / corner.name / f"{library.name}_{corner.liberty}.lib").one("cell", cell.name)
    slew = library.slews[0] * 1e9
    per_load = {}
    for load in library.loads:
        per_load[load] = {(pin.names[0], timing.attributes.get("related_pin"), edge): (
            reader.table_at(timing.one(f"cell_{edge}"), slew, load * 1e12) * 1e-9,
            reader.table_at(timing.one(f"{edge}_transition"), slew, load * 1e12) * 1e-9, None)
            for pin in found.all("pin") for timing in pin.all("timing") for edge in ("rise", "fall")}
    if not per_load[library.loads[0]]:
        raise HistoryError(f"{cell.name} has no timing arc at {corner.name}")
    return tables.required_step(cell.step, per_load[library.loads[0]].values()), run.reference_step(cell, library, per_load)


def deviations(short, whole):
    """(relative difference, text) of every delay and slew, the shortened path against the whole one."""
    if len(short) != len(whole):
        raise HistoryError(f"the shortened path gave {len(short)} transitions and the whole path {len(whole)}")
    found = []
    for brief, full in zip(short, whole):
        if (brief.before, brief.after) != (full.before, full.after):
            raise HistoryError(f"the two paths run different changes, {brief.name} and {full.name}")
        for edge in full.edges:
            other = brief.edge(edge.output)
            if other is None:
                raise HistoryError(f"{edge.output} switches after {full.name} on the whole path only")
            for what in ("delay", "slew"):
                value, seen = getattr(edge, what), getattr(other, what)
                found.append((abs(seen - value) / abs(value), abs(seen - value),
                              f"{edge.output} {what} after {full.name}: {seen * 1e12:.4g} ps against {value * 1e12:.4g} ps"))
    return found


def compare(name, corner_name, root=ROOT):
    libraries, _ = run.libraries()
    library = next((library for library in libraries if name in library.cells), None)
    if library is None:
        raise HistoryError(f"{name} is in no library")
    cell, corner = setup.cell(name), setup.corner(corner_name)
    step, reference = vector_times(cell, corner, library)
    conditions = deck.Conditions(cell, corner, library.thresholds, library.loads[0], step, reference)
    changes = setup.changes(cell)
    folder = pathlib.Path(root) / corner_name / name
    short, _ = run.session(conditions, [deck.Trial(change, library.slews[0]) for change in changes], setup.netlist(name), folder / "short")
    whole, _ = run.session(conditions, [deck.Trial(change, library.slews[0], None) for change in changes], setup.netlist(name), folder / "whole")
    found = deviations(short, whole)
    beyond = [entry for entry in found if entry[0] > SHARE and entry[1] > LEAST]
    worst = max(found, key=lambda entry: entry[0])
    return (f"{name} at {corner_name}, vector time {step * 1e9:.4g} ns: {len(beyond)} of {len(found)} figures differ by more "
            f"than {SHARE:.0%} and {LEAST * 1e12:g} ps; the most, {worst[0]:.2%}, is {worst[2]}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m reaxt.characterise.history")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--workers", type=int, default=spice.DEFAULT_WORKERS)
    args = parser.parse_args(argv)
    try:
        jobs = [(name, corner) for name in args.cells for corner in args.corners]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
            for line in pool.map(lambda job: compare(*job), jobs):
                print(line, flush=True)
    except (HistoryError, run.CharacteriseError, setup.SetupError, reader.ReadError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
