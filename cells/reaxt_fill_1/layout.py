"""reaxt_fill_1 layout."""

from reaxt.row import fill

PARAMETERS = {"sites": 1}


def draw(name, source):
    return fill(name, source)
