"""Table entries from measured transitions"""

import statistics


class TableError(Exception):
    pass


def senses(cell):
    """{(output, related): timing sense} for every input that can switch an output on its own."""
    found = {}
    for output in cell.outputs:
        for position, related in enumerate(cell.inputs):
            ways = set()
            for vector in cell.function:
                other = vector[:position] + (1 - vector[position],) + vector[position + 1:]
                if cell.level(vector, output) != cell.level(other, output):
                    ways.add(cell.level(other, output) == other[position])
            if ways:
                found[output, related] = {frozenset([True]): "positive_unate", frozenset([False]): "negative_unate"}.get(
                    frozenset(ways), "non_unate")
    return found


def side_states(transitions, output, related, rising):
    """Transitions in which related alone moves and output makes the given edge."""
    found = []
    for transition in transitions:
        edge = transition.edge(output)
        if transition.moved == (related,) and edge is not None and edge.rising == rising:
            found.append(transition)
    return found


def greatest(values, what):
    values = list(values)
    if not values:
        raise TableError(f"no value for {what}")
    return max(values)


def mean(values, what):
    values = list(values)
    if not values:
        raise TableError(f"no value for {what}")
    return statistics.fmean(values)


def arc_entry(transitions, output, related, rising):
    """(delay, slew, energy) of one arc: the slowest side state's delay, and the mean slew and energy of all of them."""
    what = f"{related} to {output} {'rise' if rising else 'fall'}"
    states = side_states(transitions, output, related, rising)
    delay = greatest((state.edge(output).delay for state in states), f"the delay of {what}")
    slew = mean((state.edge(output).slew for state in states), f"the slew of {what}")
    energy = mean((state.energy / len(state.edges) for state in states), f"the energy of {what}")
    return delay, slew, energy


def quiet_energy(transitions, pin, rising):
    """Mean energy of the transitions in which pin alone moves and no output switches, or None."""
    values = [transition.energy for transition in transitions
              if transition.moved == (pin,) and not transition.edges and bool(transition.after[_position(transition, pin)]) == rising]
    return statistics.fmean(values) if values else None


def _position(transition, pin):
    return transition.inputs.index(pin)


def capacitances(transitions, pin, vdd):
    """Charge over swing of pin for every transition that moves it alone, split by edge."""
    found = {True: [], False: []}
    for transition in transitions:
        if transition.moved == (pin,):
            found[bool(transition.after[_position(transition, pin)])].append(abs(transition.input_charge) / vdd)
    if not found[True] or not found[False]:
        raise TableError(f"{pin} does not both rise and fall alone in the sequence")
    return found


def required_step(step, entries):
    """signoff's vector time at a load: the configured one, or four delays and five slews of the slowest arc."""
    need = [4 * delay + 5 * slew for delay, slew, _ in entries]
    return max([step, *need])


def levels(transitions, cell):
    """(lowest passed high, highest passed low) over the outputs at the end of each transition."""
    highs = [volts for transition in transitions for pin, volts in transition.levels.items() if cell.level(transition.after, pin)]
    lows = [volts for transition in transitions for pin, volts in transition.levels.items() if not cell.level(transition.after, pin)]
    if not highs or not lows:
        raise TableError(f"{cell.name}: the sequence passes no high or no low")
    return min(highs), max(lows)
