"""Second readings of each kind of study figure"""

import argparse
import dataclasses
import json
import pathlib
import re
import string
import sys
import time

from reaxt import kit, spice
from reaxt.characterise import reader, run as characterise_run
from reaxt.study import bench, benches, figures, report, sequence, summary, waveform

RESULTS = spice.BUILD / "study"
DOCUMENT = spice.REPOSITORY / "doc" / "study" / "crosscheck.md"
PROBE = spice.REPOSITORY / "benches" / "study" / "energy_probe.spice"
TWO_STEP = spice.REPOSITORY / "benches" / "study" / "axa2_two_step.sp"
LONE_WALK = spice.REPOSITORY / "benches" / "study" / "axa1_lone_walk.sp"
LIBERTY = spice.REPOSITORY / "lib" / "tt"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

PROBE_CAPACITANCE = 200e-15
ENERGY_TOLERANCE = 0.10
SWING_TOLERANCE = 0.020
LEAKAGE_TOLERANCE = 0.20
DELAY_TOLERANCE = 0.10
LIBERTY_TOLERANCE = 0.25

LEAKAGE_CELL = "kitfa"
DELAY_CELL = "reaxt_axa1_1"
DELAY_PERIOD_NS = 20
SWING_CELL = "reaxt_axa2_1"
SWING_TRANSITION = ("010", "110")
SWING_PREVIOUS = "101"


class CrossError(Exception):
    pass


@dataclasses.dataclass
class Comparison:
    figure: str
    where: str
    study: float
    second: float
    unit: str
    limit: str
    passed: bool
    gate: bool = True

    @property
    def verdict(self):
        if self.passed:
            return "agrees"
        return "DIFFERS" if self.gate else "differs, a listed miss"

    def row(self):
        return [self.figure, self.where, f"{self.study:.4g}", f"{self.second:.4g}", self.unit, self.limit,
                self.verdict]


def relative(study, second, tolerance):
    return abs(study - second) <= tolerance * abs(second)


# energy on a known capacitor

def probe_function(x, y, cin):
    return {"Sum": y, "Cout": x}


def inverter_capacitance():
    """Input capacitance of sg13g2_inv_1's A pin in the kit's typical Liberty, in farads."""
    try:
        text = kit.path(KIT_LIBERTY).read_text(encoding="utf-8")
    except kit.KitError as error:
        raise CrossError(str(error)) from None
    match = re.search(r"cell \(sg13g2_inv_1\).*?pin \(A\).*?\bcapacitance : ([\d.eE+-]+);", text, re.S)
    if not match:
        raise CrossError("the kit's typical Liberty gives no capacitance of sg13g2_inv_1's A pin")
    return float(match[1]) * 1e-12


def probe_plan():
    design = benches.design("energy_probe", set(), netlist=PROBE, function=probe_function)
    return benches.transient_deck(design, bench.CORNERS["tt"], DELAY_PERIOD_NS * 1e-9)


def energy_comparisons(records, load_capacitance, supply):
    """Cell-supply energy of the probe's lone rise and fall of X against C V squared and zero."""
    charged = (PROBE_CAPACITANCE + load_capacitance) * supply ** 2 / figures.FEMTO
    found = {(record["from"], record["to"]): record["energy_fJ"]["cell"] for record in records}
    try:
        rise, fall = found[("000", "100")], found[("100", "000")]
    except KeyError as error:
        raise CrossError(f"the probe's walk lacks the transition {error}") from None
    return [
        Comparison("Energy, cell supply", "probe, X rises (000 > 100)", rise, charged, "fJ",
                   f"within {ENERGY_TOLERANCE:.0%} of C V^2", relative(rise, charged, ENERGY_TOLERANCE)),
        Comparison("Energy, cell supply", "probe, X falls (100 > 000)", fall, 0.0, "fJ",
                   f"below {ENERGY_TOLERANCE:.0%} of C V^2", abs(fall) <= ENERGY_TOLERANCE * charged),
    ]


# swing against a lone deck

def two_step_deck(folder=benches.EXTRACTED):
    netlist = pathlib.Path(folder) / f"{SWING_CELL}.spice"
    restorer = pathlib.Path(folder) / f"{benches.RESTORER}.spice"
    for path in (netlist, restorer):
        if not path.is_file():
            raise CrossError(f"no extracted netlist at {path}")
    return string.Template(TWO_STEP.read_text(encoding="utf-8")).substitute(
        netlist=netlist.resolve(), restorer=restorer.resolve())


def previous_vector(before, after):
    """The vector ahead of a transition in the cyclic walk."""
    walk = sequence.walk_sequence()
    for index, vector in enumerate(walk):
        if sequence.vector_name(vector) == before and sequence.vector_name(walk[(index + 1) % len(walk)]) == after:
            return sequence.vector_name(walk[index - 1])
    raise CrossError(f"the walk holds no transition {before} > {after}")


def swing_comparisons(run, lone):
    """Levels at the end of one transition's period in the bench against the lone deck's."""
    before, after = SWING_TRANSITION
    if previous_vector(before, after) != SWING_PREVIOUS:
        raise CrossError(f"the lone deck steps from {SWING_PREVIOUS}, the walk from {previous_vector(before, after)}")
    record = next((record for record in run["transitions"] if (record["from"], record["to"]) == SWING_TRANSITION), None)
    if record is None:
        raise CrossError(f"the bench lacks {before} > {after}")
    found = []
    for output in ("Sum", "Cout"):
        for stage, suffix in (("pin", ""), ("restored", "r")):
            study = record["levels"][output][stage]
            second = lone[f"{output.lower()}{suffix}_end"]
            found.append(Comparison(f"Level, {output} {'at the pin' if stage == 'pin' else 'restored'}",
                                    f"{SWING_CELL}, {before} > {after}, 1 us", study, second, "V",
                                    f"within {SWING_TOLERANCE * 1000:g} mV",
                                    abs(study - second) <= SWING_TOLERANCE))
    return found


# leakage against the settled transient

def leakage_comparisons(run, leakage):
    """Power at the end of each self-transition's period against the operating point of that state."""
    found = []
    for record in run["transitions"]:
        if record["from"] != record["to"]:
            continue
        operating = leakage["power_W"][record["to"]]
        settled = record["settled_W"]
        found.append(Comparison("Leakage", f"{run['cell']}, state {record['to']}", operating * 1e9, settled * 1e9,
                                "nW", f"within {LEAKAGE_TOLERANCE:.0%} of the settled transient",
                                relative(operating, settled, LEAKAGE_TOLERANCE)))
    if len(found) != sequence.COUNT:
        raise CrossError(f"{run['cell']} has {len(found)} self-transitions, not {sequence.COUNT}")
    return found


# Cout delay against a lone deck and the Liberty

LONE_TRANSITIONS = {"fall": ("010", "011"), "rise": ("011", "010")}
LONE_HISTORY = ("111", "010", "010", "011", "010")


def lone_walk_deck(folder=benches.EXTRACTED):
    netlist = pathlib.Path(folder) / f"{DELAY_CELL}.spice"
    if not netlist.is_file():
        raise CrossError(f"no extracted netlist at {netlist}")
    return string.Template(LONE_WALK.read_text(encoding="utf-8")).substitute(netlist=netlist.resolve())


def check_history(history=LONE_HISTORY):
    """Fail unless the lone deck's vectors follow one another in the cyclic walk."""
    walk = [sequence.vector_name(vector) for vector in sequence.walk_sequence()]
    for index in range(len(walk)):
        if tuple(walk[(index + k) % len(walk)] for k in range(len(history))) == tuple(history):
            return
    raise CrossError(f"the walk holds no run of {' '.join(history)}")


def lone_comparisons(run, lone):
    """Cout delay of two transitions of the bench against the lone deck's trig and targ measures."""
    found = []
    for sense, transition in LONE_TRANSITIONS.items():
        record = next((record for record in run["transitions"] if (record["from"], record["to"]) == transition), None)
        if record is None or record["delay"] is None or record["delay"]["sense"] != sense:
            raise CrossError(f"the bench of {run['cell']} has no Cout {sense} after {' > '.join(transition)}")
        study = record["delay"]["pin_ps"]
        if study is None:
            raise CrossError(f"{run['cell']} does not settle after {' > '.join(transition)}")
        second = lone[f"{sense}_delay"] / figures.PICO
        found.append(Comparison(f"Cout delay, {sense}", f"{run['cell']}, {' > '.join(transition)}, 20 ns", study,
                                second, "ps", f"within {DELAY_TOLERANCE:.0%} of the lone deck",
                                relative(study, second, DELAY_TOLERANCE)))
    return found


def slew_settings(library, rising):
    """(lower, upper, derate) of a Liberty's slew measurement for one sense, as shares of the supply."""
    sense = "rise" if rising else "fall"

    def number(name, default=None):
        value = library.attributes.get(name, default)
        if value is None:
            raise KeyError(name)
        return float(value if isinstance(value, str) else " ".join(value))

    try:
        lower = number(f"slew_lower_threshold_pct_{sense}") / 100
        upper = number(f"slew_upper_threshold_pct_{sense}") / 100
        derate = number("slew_derate_from_library", "1")
    except (KeyError, ValueError) as error:
        raise CrossError(f"the Liberty states no slew threshold {error}") from None
    if not 0 < lower < upper < 1 or derate <= 0:
        raise CrossError(f"the Liberty's slew thresholds {lower:.0%} and {upper:.0%} with derate {derate:g} are unusable")
    return lower, upper, derate


def library_slew(wave, pin, rising, supply, start, end, settings):
    """Slew of an input edge by a Liberty's thresholds and derate."""
    lower, upper, derate = settings
    times = []
    for share in (lower, upper) if rising else (upper, lower):
        found = [moment for moment, sense in wave.crossings(f"v({pin})", share * supply, start, end) if sense == rising]
        if not found:
            raise CrossError(f"{pin} does not cross {share:.0%} of the supply")
        times.append(found[0])
    return (times[1] - times[0]) / derate


def table_value(table, slew, load):
    """Linear interpolation of a Liberty table in slew and in load, slew in ns and load in pF."""
    slews, loads, values = reader.grid(table)
    at_loads = [characterise_run.interpolate(loads, row, load) for row in values]
    return characterise_run.interpolate(slews, at_loads, slew)


def arc_tables(cell, output, related):
    """The timing group of one arc, and the library that holds it."""
    try:
        _, library = reader.holder(cell, LIBERTY)
        timing = [group for group in library.one("cell", cell).one("pin", output).all("timing")
                  if group.attributes.get("related_pin") in ([related], related)]
    except reader.ReadError as error:
        raise CrossError(str(error)) from None
    if len(timing) != 1:
        raise CrossError(f"{cell} has {len(timing)} arcs from {related} to {output}")
    return timing[0], library


def liberty_comparisons(run, wave, load_capacitance):
    """Slowest Cin to Cout delay of each sense in the bench against the tt Liberty at its slew and load."""
    timing, library = arc_tables(run["cell"], "Cout", "Cin")
    supply, period = run["supply"], run["period_ns"] * 1e-9
    found = []
    for sense, table_name in (("rise", "cell_rise"), ("fall", "cell_fall")):
        worst = None
        for index, record in enumerate(run["transitions"]):
            delay = record["delay"]
            before, after = record["from"], record["to"]
            if delay is None or delay["sense"] != sense or before[:2] != after[:2] or before[0] == before[1]:
                continue
            if delay["pin_ps"] is None:
                raise CrossError(f"{run['cell']} does not settle after {before} > {after}")
            start = (index + 1) * period
            rising = after[2] == "1"
            slew = library_slew(wave, "cin", rising, supply, start, start + period, slew_settings(library, rising))
            if worst is None or delay["pin_ps"] > worst[0]:
                worst = (delay["pin_ps"], f"{before} > {after}", slew)
        if worst is None:
            raise CrossError(f"{run['cell']}'s bench has no Cin to Cout {sense} with X and Y apart")
        try:
            table = timing.one(table_name)
            expected = table_value(table, worst[2] * 1e9, load_capacitance * 1e12) * 1e3
        except (reader.ReadError, characterise_run.CharacteriseError) as error:
            raise CrossError(f"{run['cell']} {table_name}: {error}") from None
        found.append(Comparison(f"Cout delay, {sense}", f"{run['cell']}, {worst[1]}, slew {worst[2] * 1e12:.0f} ps, "
                                f"load {load_capacitance * 1e15:.1f} fF", worst[0], expected, "ps",
                                f"within {LIBERTY_TOLERANCE:.0%} of the tt Liberty",
                                relative(worst[0], expected, LIBERTY_TOLERANCE), gate=False))
    return found


# run

def load_results(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CrossError(f"no study results at {path}, run python -m reaxt.study.results first")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CrossError(f"unreadable study results {path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("transients"), list) \
            or not isinstance(data.get("leakage"), list):
        raise CrossError(f"study results {path} hold no transients and leakage lists")
    return data


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    parser = argparse.ArgumentParser(prog="python -m reaxt.study.crosscheck", allow_abbrev=False)
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--out", default=str(DOCUMENT))
    parser.add_argument("--workers", type=int, default=spice.DEFAULT_WORKERS)
    options = parser.parse_args(arguments)
    command = report.command_line("reaxt.study.crosscheck", arguments)
    results = pathlib.Path(options.results)

    try:
        data = load_results(results / "benches.json")
        load = benches.LOADS * inverter_capacitance()

        # the probe bench and the lone deck
        plan = probe_plan()
        start = time.monotonic()
        check_history()
        runs = spice.run_pool([(plan.deck, "energy_probe", results / "crosscheck"),
                               (two_step_deck(), "axa2_two_step", results / "crosscheck"),
                               (lone_walk_deck(), "axa1_lone_walk", results / "crosscheck")], options.workers)
        probe_run, lone_run, walk_run = runs
        print(f"crosscheck: three runs took {time.monotonic() - start:.0f} s, "
              f"{sum(run.seconds for run in runs):.0f} core-seconds")
        lone = spice.read_measures(lone_run.log, ["sum_end", "sumr_end", "cout_end", "coutr_end"])
        walked = spice.read_measures(walk_run.log, ["fall_delay", "rise_delay"])
        probe = figures.bench_records(plan, probe_run.folder / benches.WAVEFORM)

        comparisons = energy_comparisons(probe, load, bench.CORNERS["tt"].supply)
        comparisons += swing_comparisons(summary.find(data["transients"], SWING_CELL, "tt", 1000), lone)
        comparisons += leakage_comparisons(summary.find(data["transients"], LEAKAGE_CELL, "tt", 1000),
                                           summary.find(data["leakage"], LEAKAGE_CELL, "tt"))
        delay_run = summary.find(data["transients"], DELAY_CELL, "tt", DELAY_PERIOD_NS)
        name = f"{DELAY_CELL}_tt_{DELAY_PERIOD_NS}ns"
        wave = waveform.read(results / "benches" / "transient" / name / benches.WAVEFORM)
        comparisons += lone_comparisons(delay_run, walked)
        comparisons += liberty_comparisons(delay_run, wave, load)
    except (CrossError, spice.SpiceError, benches.BenchError, figures.FigureError, waveform.WaveformError,
            summary.SummaryError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 2

    for comparison in comparisons:
        print(f"{comparison.figure}, {comparison.where}: {comparison.study:.4g} against {comparison.second:.4g} "
              f"{comparison.unit}, {comparison.verdict}")
    path = report.write(pathlib.Path(options.out), command, [
        "# Second readings of the study's figures",
        f"Run `{command}` with {probe_run.version} after `python -m reaxt.study.results`. Each kind of figure "
        "of the study is read a second way, and the study fails when one differs by more than its limit.",
        "| Figure | Second reading |\n|---|---|\n"
        f"| Energy | the same bench with `energy_probe` in the adder's place, a kit `sg13g2_buf_1` from X charging "
        f"{PROBE_CAPACITANCE * 1e15:.0f} fF and four `sg13g2_inv_1` on Cout, against C V^2 with the inverters' "
        "input capacitance from the kit's typical Liberty |\n"
        f"| Level | `benches/study/axa2_two_step.sp`, {SWING_CELL} stepped alone from {SWING_PREVIOUS} through "
        f"{SWING_TRANSITION[0]} to {SWING_TRANSITION[1]}, read by ngspice's own measure at the end of the period |\n"
        f"| Leakage | the transient's power into {LEAKAGE_CELL} at the end of each self-transition's 1 us period "
        "(held 2 us) |\n"
        f"| Cout delay | `benches/study/axa1_lone_walk.sp`, {DELAY_CELL} stepped alone through "
        f"{', '.join(LONE_HISTORY)} with the bench's drivers and loads, read by ngspice's own trig and targ measures |",
        f"The Cout delay is also set beside the tt Liberty's table of {DELAY_CELL} at the bench's Cin slew, read by "
        "the Liberty's thresholds, and its Cout load. That comparison is not a gate. The Liberty's Cin to Cout "
        "tables come from straight ramps after the characteriser's own input history, and the bench drives Cin "
        "from a kit buffer 20 ns after the previous vector, so a difference there would be a property of the views, "
        "not of the study's reading.",
        report.table(["Figure", "Where", "Study", "Second reading", "Unit", "Limit", "Result"],
                     [comparison.row() for comparison in comparisons]),
    ])
    print(f"wrote {path}")
    differing = [comparison for comparison in comparisons if not comparison.passed and comparison.gate]
    if differing:
        print(f"crosscheck: {len(differing)} figures differ from their second reading", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
