"""Per-transition energy plots"""

import math
import numbers

import matplotlib.style
from matplotlib.backends.backend_svg import FigureCanvasSVG
from matplotlib.figure import Figure

# The defaults hide any matplotlibrc on the machine. A fixed hash salt makes
# the element ids, and so the bytes, the same on every render.
STYLE = {
    "svg.fonttype": "none",
    "svg.hashsalt": "reaxt-energy",
    "font.family": "DejaVu Sans",
    "font.size": 8,
    "axes.titlesize": 9,
}
METADATA = {"Date": None, "Creator": None}

# Values run from about 0.1 fJ to 1000 fJ, so the y axis is logarithmic. It
# turns linear below 0.01 fJ so that an exact zero is drawn, not dropped.
LINEAR_BELOW = 0.01
ADDER_COLOUR = "tab:blue"
REFERENCE_COLOUR = "0.45"


def checked_values(cell, values, count):
    values = list(values)
    if len(values) != count:
        raise ValueError(f"series {cell} has {len(values)} values for {count} transitions")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"series {cell} value {index} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"series {cell} value {index} is not finite: {value}")
        if value < 0:
            raise ValueError(f"series {cell} value {index} is negative: {value}")
    return [float(value) for value in values]


def checked_inputs(transitions, series, reference):
    transitions = list(transitions)
    if not transitions:
        raise ValueError("no transitions")
    for index, label in enumerate(transitions):
        if not isinstance(label, str):
            raise ValueError(f"transition label {index} is not text: {label!r}")
    repeated = sorted({label for label in transitions if transitions.count(label) > 1})
    if repeated:
        raise ValueError(f"duplicate transition labels: {', '.join(repeated)}")
    if reference not in series:
        raise ValueError(f"no series for the reference {reference}")
    adders = [cell for cell in series if cell != reference]
    if not adders:
        raise ValueError("no adder series beside the reference")
    values = {cell: checked_values(cell, series[cell], len(transitions)) for cell in series}
    return transitions, adders, values


def group_boundaries(transitions):
    starts = [label.split(" > ")[0] for label in transitions]
    return [index for index in range(1, len(starts)) if starts[index] != starts[index - 1]]


def draw_panel(axes, transitions, adder, values, reference):
    positions = list(range(len(transitions)))

    # Draw the reference as a bar across each transition and the adder as a dot
    axes.plot(positions, values[reference], linestyle="none", marker="_", markersize=8, markeredgewidth=1.6,
              color=REFERENCE_COLOUR, label=f"{reference} (reference)")
    axes.plot(positions, values[adder], linestyle="none", marker="o", markersize=3.5, color=ADDER_COLOUR,
              label=adder)

    # Group by starting state
    for boundary in group_boundaries(transitions):
        axes.axvline(boundary - 0.5, color="0.85", linewidth=0.6, zorder=0)
    axes.grid(axis="y", which="major", color="0.9", linewidth=0.6)
    axes.set_axisbelow(True)

    axes.set_yscale("symlog", linthresh=LINEAR_BELOW, linscale=0.3)
    axes.set_title(adder, loc="left")
    axes.legend(loc="lower right", bbox_to_anchor=(1, 1), fontsize=7, ncols=2, frameon=False,
                borderaxespad=0.2)


def energy_svg(path, title, transitions, series, reference="kitfa"):
    """Write one SVG of the 64 total energies of each adder beside the reference's."""
    transitions, adders, values = checked_inputs(transitions, series, reference)

    with matplotlib.style.context(["default", STYLE]):
        figure = Figure(figsize=(11, 2.0 * len(adders) + 1.2), layout="constrained")
        FigureCanvasSVG(figure)
        panels = figure.subplots(len(adders), 1, sharex=True, sharey=True, squeeze=False)[:, 0]
        for axes, adder in zip(panels, adders):
            draw_panel(axes, transitions, adder, values, reference)

        # Label the shared axes
        bottom = panels[-1]
        bottom.set_xlim(-0.5, len(transitions) - 0.5)
        bottom.set_xticks(range(len(transitions)), transitions, rotation=90, fontsize=6,
                          fontfamily="DejaVu Sans Mono")
        bottom.set_xlabel("Input transition (X Y Cin)")
        figure.supylabel("Total energy (fJ)")
        figure.suptitle(title)

        figure.savefig(path, format="svg", metadata=METADATA)
