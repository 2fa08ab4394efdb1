"""reaxt_fill_2 layout."""

from reaxt.row import fill

PARAMETERS = {"sites": 2}


def draw(name, source):
    return fill(name, source)
