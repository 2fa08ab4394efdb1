"""Shuttle-slot walks of the adders across supply and temperature"""

import argparse
import dataclasses
import json
import pathlib
import sys
import time
import tomllib

from reaxt import spice
from reaxt.study import bench, report, sequence, truth, window

CELLS = ("reaxt_fa10_1", "reaxt_axa1_1", "reaxt_axa2_1", "reaxt_axa3_1")
OUTPUTS = ("Sum", "Cout")
RESTORER = "reaxt_rinv_1"
CAPTURE = "sg13g2_sdfrbpq_1"
DRIVER = "sg13g2_buf_2"
WIRE_FARADS = 2e-15
READ_BEFORE = 0.5e-9
BAND = 0.3
TRIP_SWEEP = 1.2
TRIP_STEP = 0.0005

# Gear integration as in the study benches, but without KLU, which stopped a walk of AXA3 at tt, 1.08 V and 25 C
# with a time step too small where the default sparse solver ran through.
OPTIONS = "method=gear reltol=1e-5"

DECKS = spice.REPOSITORY / "benches" / "slot"
EXTRACTED = spice.BUILD / "extracted"
RESULTS = spice.BUILD / "study" / "slot_walk"
CONFIGURATION = spice.REPOSITORY / "signoff" / "reaxt.toml"

# both processes at both ends of the stated supply and temperature
SUPPLIES = (1.08, 1.2)
TEMPERATURES = (25, 125)
MODELS = {"tt": "mos_tt", "ss": "mos_ss"}


class SlotWalkError(Exception):
    pass


def crossing(process, supply, temperature):
    name = f"{process}_{supply:g}V_{temperature:g}C".replace(".", "v")
    return bench.Corner(name, MODELS[process], supply, temperature)


CROSSINGS = tuple(crossing(process, supply, temperature)
                  for process in MODELS for supply in SUPPLIES for temperature in TEMPERATURES)


@dataclasses.dataclass(frozen=True)
class Read:
    output: str
    index: int
    transition: str
    level: int
    at_capture: int

    @property
    def pin(self):
        return f"{self.output.lower()}_pin_{self.index:02d}"

    @property
    def capture(self):
        return f"{self.output.lower()}_d_{self.index:02d}"


# cells and their slots

@dataclasses.dataclass(frozen=True)
class Slot:
    period: float
    reduced: tuple


def slots(configuration=CONFIGURATION):
    """Each adder's stated vector time and its reduced-swing outputs, the ones that state levels, from the configuration."""
    path = pathlib.Path(configuration)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SlotWalkError(f"cannot read {path}: {error}") from None
    found = {}
    for entry in table.get("cell", []):
        if entry.get("name") in CELLS:
            step = entry.get("step_ns")
            if not isinstance(step, (int, float)) or isinstance(step, bool) or step <= 0:
                raise SlotWalkError(f"{path}: {entry['name']} states no positive step_ns")
            levels = entry.get("levels", {})
            found[entry["name"]] = Slot(step * 1e-9, tuple(output for output in OUTPUTS if output in levels))
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise SlotWalkError(f"{path} has no [[cell]] entry for {report.listing(missing)}")
    return found


def check_cell(cell):
    if cell not in CELLS:
        raise SlotWalkError(f"{cell} is no adder of the shuttle")
    return cell


def output_net(cell, output):
    return "cin" if output == "Sum" and truth.CELLS[check_cell(cell)].sum_on_cin else output.lower()


def capture_net(cell, output, reduced):
    """Net at the capture flip-flop's D pin: after the restoring stage, or the output itself."""
    net = output_net(cell, output)
    return f"{net}r" if output in reduced else net


def reads(cell, reduced):
    """Every output of every transition of the cyclic sequence, with its level at the pin and at the D pin."""
    table = truth.cell_table(check_cell(cell))
    found = []
    for index, (before, after) in enumerate(sequence.transitions(sequence.walk_sequence())):
        label = f"{sequence.vector_name(before)}>{sequence.vector_name(after)}"
        for output in OUTPUTS:
            level = table[after][output]
            found.append(Read(output, index, label, level, 1 - level if output in reduced else level))
    return found


# decks

def source_lines(vectors, bit, period):
    """The window bench's PWL points of one register output, eight to a continuation line."""
    points = window.source_points(vectors, bit, period)
    return "\n".join("+ " + " ".join(points[k:k + 8]) for k in range(0, len(points), 8))


def judge_lines(found):
    """Control lines that count the misreads at the D pins and pick the weakest level at each pin."""
    outputs = list(dict.fromkeys(read.output for read in found))

    # Refuse an output with no high or no low read, whose weakest level would stay at its start value.
    for output in outputs:
        for level, word in ((1, "high"), (0, "low")):
            if not any(read.output == output and read.level == level for read in found):
                raise SlotWalkError(f"{output} is never read {word}")

    lines = ["let supply = 2 * half_volts", "let misreads = 0"]
    for output in outputs:
        lines += [f"let lowest_high_{output.lower()} = 10", f"let highest_low_{output.lower()} = -10"]
    for read in found:
        wrong = f"{read.capture} < {1 - BAND:g} * supply" if read.at_capture else f"{read.capture} > {BAND:g} * supply"
        lines += [f"if {wrong}", "  let misreads = misreads + 1",
                  f"  echo \"misread {read.transition} {read.output}\"", "end"]
        name = f"{'lowest_high' if read.level else 'highest_low'}_{read.output.lower()}"
        lines += [f"if {read.pin} {'<' if read.level else '>'} {name}", f"  let {name} = {read.pin}", "end"]
    lines.append("echo \"misreads = $&misreads\"")
    for output in outputs:
        for name in (f"lowest_high_{output.lower()}", f"highest_low_{output.lower()}"):
            lines.append(f"echo \"{name} = $&{name}\"")
    return lines


def deck(cell, slot):
    """The walk of one adder in its shuttle slot, in the form that signoff's [[bench]] takes."""
    period, reduced = slot.period, slot.reduced
    found = reads(cell, reduced)
    walk = sequence.walk_sequence()
    vectors = [walk[-1]] + walk
    ceiling = min(bench.STEP_CEILING, period / 20)
    stop = len(vectors) * period + ceiling
    held = truth.read_label(round(period * 1e9))
    lines = [
        f"* REAXT shuttle-slot walk of {cell}, each vector held {held}",
        "* Generated by python -m reaxt.study.slot_walk --decks; do not edit.",
        f".option {OPTIONS}",
        "",
        "* supplies of the cell, the drivers and the readout, and half the supply",
        "VDD vdd 0 {vdd}",
        "VDDB vddb 0 {vdd}",
        "VDDL vddl 0 {vdd}",
        "VHALF half 0 {vdd/2}",
        "",
        f"* register outputs: the cyclic sequence from its last vector, each held {held}",
    ]
    for bit, (pin, net) in enumerate((("X", "xs"), ("Y", "ys"), ("CIN", "cins"))):
        lines += [f"V{pin} {net} 0 PWL(", source_lines(vectors, bit, period) + " )"]
    lines += [
        "",
        "* the slot's drivers",
        f"XBX x xs vddb 0 {DRIVER}",
        f"XBY y ys vddb 0 {DRIVER}",
        f"XBCIN cin cins vddb 0 {DRIVER}",
        "",
        "* cell under test",
        f"XDUT {'x y cin cout vdd 0' if truth.CELLS[cell].sum_on_cin else 'x y cin sum cout vdd 0'} {cell}",
        "",
        "* wiring, restoring stages and the capture flip-flops' D pins, their clocks held low",
    ]
    for output in OUTPUTS:
        net, data, name = output_net(cell, output), capture_net(cell, output, reduced), output.upper()
        if output in reduced:
            lines += [f"CW{name} {net} 0 {WIRE_FARADS:g}", f"XR{name} {net} {data} vddl 0 {RESTORER}"]
        if data != "cin":
            lines.append(f"CD{name} {data} 0 {WIRE_FARADS:g}")
        lines.append(f"XF{name} {output.lower()}q 0 {data} vddl 0 0 vddl 0 {CAPTURE}")
    if reduced:
        lines += ["", "* a lone restoring stage for its trip point",
                  "VTRIP tripa 0 0", f"XTRIP tripa tripy vddl 0 {RESTORER}"]

    lines += ["", ".control", f"stop after {bench.step_limit(stop, ceiling)}"]
    if reduced:
        lines += [f"dc VTRIP 0 {TRIP_SWEEP:g} {TRIP_STEP:g}",
                  "meas dc trip find v(tripa) when v(tripy)=v(half)"]

    # reads at the pin and at the D pin, just before the next change
    lines += ["", "* reads just before each next change", f"tran {ceiling / 10:.6g} {stop:.12g} 0 {ceiling:.6g}",
              f"meas tran half_volts find v(half) at={period:.12g}"]
    for read in found:
        moment = f"{(read.index + 2) * period - READ_BEFORE:.12g}"
        lines.append(f"meas tran {read.pin} find v({output_net(cell, read.output)}) at={moment}")
        lines.append(f"meas tran {read.capture} find v({capture_net(cell, read.output, reduced)}) at={moment}")

    # misreads and passed levels
    lines += ["", "* misreads, and the lowest high and highest low at each pin", *judge_lines(found)]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def write_decks(folder=DECKS, configuration=CONFIGURATION):
    found = slots(configuration)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in CELLS:
        path = folder / f"{cell}.sp"
        path.write_text(deck(cell, found[cell]), encoding="utf-8")
        paths.append(path)
    return paths


# own runs, outside signoff

def netlist(cell, folder):
    path = pathlib.Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise SlotWalkError(f"no netlist of {cell} at {path}; run signoff extract signoff/reaxt.toml {cell}")
    return path.resolve()


def read_run(log, restored):
    """The figures that a walk prints and the transitions that it misread, refusing a log that lacks one."""
    path = pathlib.Path(log)
    if not path.is_file():
        raise SlotWalkError(f"no log at {path}")
    names = ["misreads"] + [f"{side}_{output.lower()}" for output in OUTPUTS for side in ("lowest_high", "highest_low")]
    if restored:
        names.append("trip")
    try:
        figures = spice.read_measures(path, names)
    except spice.SpiceError as error:
        raise SlotWalkError(str(error)) from None
    text = path.read_text(encoding="utf-8", errors="replace")
    misread = [line.split(" ", 1)[1].strip() for line in text.splitlines() if line.startswith("misread ")]
    if figures["misreads"] != len(misread):
        raise SlotWalkError(f"{path} counts {figures['misreads']:g} misreads but lists {len(misread)}")
    return figures, misread


def summary(cell, corner, figures, misread):
    parts = [f"{cell} at {corner.describe()}: {len(misread)} misread"]
    for output in OUTPUTS:
        parts.append(f"{output} lowest high {figures[f'lowest_high_{output.lower()}']:.3f} V, "
                     f"highest low {figures[f'highest_low_{output.lower()}']:.3f} V")
    if "trip" in figures:
        parts.append(f"trip point {figures['trip']:.3f} V")
    return "; ".join(parts) + "".join(f"\n    {line}" for line in misread)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    parser = argparse.ArgumentParser(prog="python -m reaxt.study.slot_walk", allow_abbrev=False)
    parser.add_argument("--decks", action="store_true", help="write the signoff benches into benches/slot")
    parser.add_argument("--workers", type=int, default=spice.DEFAULT_WORKERS)
    parser.add_argument("--cells", nargs="+", default=list(CELLS), choices=list(CELLS))
    parser.add_argument("--crossings", nargs="+", default=[corner.name for corner in CROSSINGS],
                        choices=[corner.name for corner in CROSSINGS])
    parser.add_argument("--netlists", default=str(EXTRACTED))
    parser.add_argument("--configuration", default=str(CONFIGURATION))
    parser.add_argument("--results", default=str(RESULTS))
    options = parser.parse_args(arguments)

    try:
        if options.decks:
            for path in write_decks(configuration=options.configuration):
                print(f"wrote {path}")
            return 0

        # one walk of each cell at each crossing
        found = slots(options.configuration)
        chosen = [corner for corner in CROSSINGS if corner.name in options.crossings]
        jobs, plans = [], []
        for cell in options.cells:
            netlists = [netlist(cell, options.netlists)]
            if found[cell].reduced:
                netlists.append(netlist(RESTORER, options.netlists))
            text = window.body(deck(cell, found[cell]))
            for corner in chosen:
                title = f"REAXT shuttle-slot walk of {cell} at {corner.describe()}"
                jobs.append((window.header(title, corner, netlists) + text, f"{cell}_{corner.name}", options.results))
                plans.append((cell, corner))
        print(f"walking {len(options.cells)} cells at {len(chosen)} crossings on {options.workers} workers")
        start = time.monotonic()
        runs = spice.run_pool(jobs, options.workers)
        print(f"{len(runs)} walks took {time.monotonic() - start:.0f} s, "
              f"{sum(run.seconds for run in runs):.0f} core-seconds")

        # figures
        results = []
        for (cell, corner), run in zip(plans, runs):
            figures, misread = read_run(run.log, bool(found[cell].reduced))
            print(summary(cell, corner, figures, misread))
            results.append({"cell": cell, "crossing": corner.name, "figures": figures, "misread": misread})
    except (SlotWalkError, spice.SpiceError) as error:
        print(f"slot walk: {error}", file=sys.stderr)
        return 2

    path = pathlib.Path(options.results) / "slot_walk.json"
    path.write_text(json.dumps(results, indent=1) + "\n", encoding="utf-8")
    print(f"wrote {path}")
    return 1 if any(result["misread"] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
