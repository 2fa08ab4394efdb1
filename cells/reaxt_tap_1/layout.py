"""reaxt_tap_1 layout."""

from reaxt.row import tap

PARAMETERS = {"sites": 1}


def draw(name, source):
    return tap(name, source)
