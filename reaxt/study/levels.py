"""Logic levels read through a load inverter"""

LIMIT = 0.10


class LevelError(Exception):
    pass


def read_bit(load_volts, supply):
    """Logic level at an inverter's input, or None while its output lies between the bands."""
    if load_volts <= LIMIT * supply:
        return 1
    if load_volts >= (1 - LIMIT) * supply:
        return 0
    return None


def is_valid(load_volts, supply, expected):
    return read_bit(load_volts, supply) == expected


def lowest_high(levels):
    """Lowest (volts, label) among the outputs that should be high."""
    if not levels:
        raise LevelError("no high level to pick from")
    return min(levels, key=lambda level: level[0])


def highest_low(levels):
    """Highest (volts, label) among the outputs that should be low."""
    if not levels:
        raise LevelError("no low level to pick from")
    return max(levels, key=lambda level: level[0])
