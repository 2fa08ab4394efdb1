"""reaxt_fill_8 layout."""

from reaxt.row import fill

PARAMETERS = {"sites": 8}


def draw(name, source):
    return fill(name, source)
