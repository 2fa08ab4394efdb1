"""Pin energy of a kit buffer against C V squared"""

import argparse
import pathlib
import sys

from reaxt import spice
from reaxt.study import report

DECK = spice.REPOSITORY / "benches" / "study" / "pin_energy.sp"
DOCUMENT = spice.REPOSITORY / "doc" / "study" / "pin_energy.md"
RESULTS = spice.BUILD / "study"
CAPACITANCE = 5e-15
SUPPLY = 1.2
TOLERANCE = 0.15
MEASURES = ("pin_rise", "pin_fall", "supply_loaded", "supply_unloaded")


def hand_values():
    edge = CAPACITANCE * SUPPLY ** 2 / 2
    return {"pin_rise": edge, "pin_fall": -edge, "supply_cycle": 2 * edge}


def within(simulated, expected, tolerance=TOLERANCE):
    return abs(simulated - expected) <= tolerance * abs(expected)


def simulate(root=RESULTS):
    run = spice.run(DECK.read_text(encoding="utf-8"), "pin_energy", root)
    values = spice.read_measures(run.log, MEASURES)
    return run, {
        "pin_rise": values["pin_rise"],
        "pin_fall": values["pin_fall"],
        "supply_cycle": values["supply_loaded"] - values["supply_unloaded"],
    }


def rows(simulated):
    hand = hand_values()
    labels = {
        "pin_rise": "V times I at the pin over the rise",
        "pin_fall": "V times I at the pin over the fall",
        "supply_cycle": "Buffer supply over the cycle, less the unloaded buffer",
    }
    table = []
    for key, label in labels.items():
        deviation = round((simulated[key] - hand[key]) / abs(hand[key]), 3) + 0.0
        table.append([label, f"{simulated[key] * 1e15:.3f}", f"{hand[key] * 1e15:.3f}", f"{deviation:+.1%}"])
    return table


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    parser = argparse.ArgumentParser(prog="python -m reaxt.study.pin_energy", allow_abbrev=False)
    parser.add_argument("--out", default=str(DOCUMENT))
    options = parser.parse_args(arguments)
    command = report.command_line("reaxt.study.pin_energy", arguments)

    try:
        run, simulated = simulate()
    except spice.SpiceError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 2

    # compare with the hand calculation
    table = rows(simulated)
    for label, value, hand, deviation in table:
        print(f"{label}: {value} fJ against {hand} fJ ({deviation})")
    hand = hand_values()
    outside = [key for key in hand if not within(simulated[key], hand[key])]

    path = report.write(pathlib.Path(options.out), command, [
        "# Pin energy of a driver",
        f"Run `{command}` on the deck benches/study/pin_energy.sp at tt (mos_tt, 1.2 V, 25 C) with "
        f"{run.version}. A kit sg13g2_buf_1 on its own supply drives a 5 fF capacitor through a 0 V "
        "source, with one rising and one falling input edge. The hand calculation is C V^2 / 2 at the "
        "pin for each edge and C V^2 from the buffer's supply for the cycle.",
        report.table(["Quantity", "Simulated (fJ)", "Hand calculation (fJ)", "Deviation"], table),
    ])
    print(f"wrote {path}")
    if outside:
        print(f"energy: {', '.join(outside)} off the hand calculation by more than {TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
