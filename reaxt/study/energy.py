"""Energy per transition: the table, its mean and its worst case"""

import math

from reaxt.study import sequence

COMPONENTS = ("cell", "drivers", "load", "total")


class EnergyError(Exception):
    pass


def arrow(before, after):
    return f"{before} > {after}"


def expected_transitions():
    """The 64 ordered pairs in the order of the cyclic walk."""
    return [arrow(sequence.vector_name(before), sequence.vector_name(after))
            for before, after in sequence.transitions(sequence.walk_sequence())]


def table(records, component):
    """(transition, fJ) of one component for each of the 64 transitions, in the order of the walk."""
    if component not in COMPONENTS:
        raise EnergyError(f"no energy component {component!r}")
    found = {}
    for record in records:
        label = arrow(record["from"], record["to"])
        if label in found:
            raise EnergyError(f"transition {label} appears twice in the energy table")
        try:
            value = float(record["energy_fJ"][component])
        except (KeyError, TypeError, ValueError):
            raise EnergyError(f"transition {label} has no {component} energy") from None
        if not math.isfinite(value):
            raise EnergyError(f"transition {label} has a {component} energy that is not a number")
        found[label] = value
    order = expected_transitions()
    missing = [label for label in order if label not in found]
    if missing:
        raise EnergyError(f"transition {missing[0]} is missing from the energy table "
                          f"({len(missing)} of {len(order)} missing)")
    extra = [label for label in found if label not in order]
    if extra:
        raise EnergyError(f"transition {extra[0]} is not one of the walk's")
    return [(label, found[label]) for label in order]


def worst(values):
    """Greatest energy and its transition; of equal values the first in the walk's order."""
    if not values:
        raise EnergyError("no energies to pick a worst case from")
    best = values[0]
    for label, value in values[1:]:
        if value > best[1]:
            best = (label, value)
    return best


def mean(values):
    if not values:
        raise EnergyError("no energies to take a mean of")
    return sum(value for _, value in values) / len(values)


def summary(records):
    """Mean and worst case of every component."""
    found = {}
    for component in COMPONENTS:
        values = table(records, component)
        label, value = worst(values)
        found[component] = {"mean": mean(values), "worst": value, "worst_at": label}
    return found
