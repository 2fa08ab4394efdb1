"""reaxt_fill_4 layout."""

from reaxt.row import fill

PARAMETERS = {"sites": 4}


def draw(name, source):
    return fill(name, source)
