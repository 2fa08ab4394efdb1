"""Levels, Cout delay and leakage over the transitions of a bench"""

from reaxt.study import levels, sequence

STAGES = ("pin", "restored")


class SummaryError(Exception):
    pass


def find(runs, cell, corner, period_ns=None):
    """The one run of a cell at a corner, and at a vector period where one is given."""
    for run in runs:
        if run["cell"] == cell and run["corner"] == corner and period_ns in (None, run.get("period_ns")):
            return run
    raise SummaryError(f"no study run of {cell} at {corner}" + (f", {period_ns} ns" if period_ns else ""))


def stage_levels(records, stage):
    """(volts, where) of every output level at a stage, split into those that should be high and low."""
    high, low = [], []
    for record in records:
        for output, level in record["levels"].items():
            if stage not in level:
                continue
            bit = level["expected"] if stage == "pin" else 1 - level["expected"]
            where = f"{output} {record['from']} > {record['to']}"
            (high if bit else low).append((level[stage], where))
    return high, low


def swing(records, stage):
    """Lowest high and highest low at a stage, or None where no output has that stage."""
    high, low = stage_levels(records, stage)
    if not high and not low:
        return None
    try:
        return {"lowest_high": levels.lowest_high(high), "highest_low": levels.highest_low(low)}
    except levels.LevelError as error:
        raise SummaryError(f"{stage}: {error}") from None


def delays(records, stage):
    """Mean and worst Cout delay in each sense at a stage, and every transition that does not settle."""
    key, reason = f"{stage}_ps", f"{stage}_unsettled"
    found = {"rise": [], "fall": []}
    unsettled = []
    present = False
    for record in records:
        delay = record["delay"]
        if delay is None or key not in delay:
            continue
        present = True
        where = f"{record['from']} > {record['to']}"
        if delay[key] is None:
            if not delay.get(reason):
                raise SummaryError(f"Cout delay at {stage} after {where} is missing without a reason")
            unsettled.append((where, delay["sense"], delay[reason]))
        else:
            found[delay["sense"]].append((delay[key], where))
    if not present:
        return None
    result = {"unsettled": unsettled}
    for sense, values in found.items():
        if values:
            slowest = max(values, key=lambda value: value[0])
            result[sense] = {"mean": sum(value for value, _ in values) / len(values), "worst": slowest[0],
                             "worst_at": slowest[1], "count": len(values)}
        else:
            result[sense] = None
    return result


def worst_delay(summary):
    """Slowest settled delay of either sense, with its sense and transition."""
    found = [(summary[sense]["worst"], sense, summary[sense]["worst_at"])
             for sense in ("rise", "fall") if summary[sense]]
    if not found:
        return None
    return max(found, key=lambda value: value[0])


def leakage(values, supply):
    """Leakage power of each state (cell supply and V times I at the pins), its mean and maximum, and the load current."""
    states = [sequence.vector_name(state) for state in range(sequence.COUNT)]
    missing = [f"{kind}_{state}" for state in states for kind in ("cell", "pins", "load")
               if f"{kind}_{state}" not in values]
    if missing:
        raise SummaryError(f"leakage run lacks {missing[0]}")
    power = {state: values[f"cell_{state}"] + values[f"pins_{state}"] for state in states}
    load = {state: values[f"load_{state}"] for state in states}
    greatest = max(states, key=lambda state: power[state])
    return {
        "power_W": power,
        "load_A": load,
        "supply": supply,
        "mean_W": sum(power.values()) / len(states),
        "max_W": power[greatest],
        "max_at": greatest,
        "load_mean_A": sum(load.values()) / len(states),
        "load_max_A": max(load.values()),
    }
