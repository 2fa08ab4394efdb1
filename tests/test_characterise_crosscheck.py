"""Characteriser figures against second simulations and hand calculations"""

import pathlib
import subprocess

import pytest

from reaxt import spice
from reaxt.characterise import deck, leakage, run, setup

CASES = pathlib.Path(__file__).parent / "cases" / "characterise"
CELL = "reaxt_rinv_1"
SLEW = 60e-12
STEP = 20e-9
THRESHOLDS = deck.Thresholds(0.5, 0.5, 0.2, 0.8)
INVERTER_FUNCTION = {(0,): {"Y": 1}, (1,): {"Y": 0}}


@pytest.fixture(scope="session")
def netlist():
    path = setup.EXTRACTED / f"{CELL}.spice"
    if not path.is_file():
        print(f"extracting {CELL}")
        result = subprocess.run(["signoff", "extract", "signoff/reaxt.toml", CELL], cwd=spice.REPOSITORY,
                                capture_output=True, text=True, check=False)
        if result.returncode != 0:
            pytest.fail(f"signoff extract of {CELL} exited with {result.returncode}: {(result.stdout + result.stderr)[-2000:]}")
    return setup.netlist(CELL)


@pytest.fixture(scope="session")
def corner():
    return setup.corner("tt")


def inverter_cell(name):
    """An inverter cell of tests/cases/characterise, with or without 10 fF on its input."""
    return setup.Cell(name, ("A",), ("Y",), ("A", "Y", "VDD", "VSS"), STEP, (), INVERTER_FUNCTION), CASES / f"{name}.spice"


def characterised(cell, corner, load, netlist, root):
    """{output edge: transition} of the cell's two changes at the slew of the tests."""
    conditions = deck.Conditions(cell, corner, THRESHOLDS, load, STEP, STEP)
    trials = [deck.Trial(change, SLEW) for change in setup.changes(cell)]
    found, seconds = run.session(conditions, trials, netlist, root)
    print(f"{cell.name} at {load * 1e15:g} fF: {len(found)} trials in {seconds:.1f} s")
    return {"rise" if transition.edge("Y").rising else "fall": transition for transition in found}


# delay

def hand_deck(netlist, corner, load):
    """Both edges of the inverter, each input ramp straight over a full swing and 50 % through at 0.5 ns of its 10 ns half."""
    ramp = SLEW / 0.6
    points = []
    for start, low, high in ((0.0, 0.0, corner.vdd), (10e-9, corner.vdd, 0.0)):
        points += [(start + 0.5e-9 - ramp / 2, low), (start + 0.5e-9 + ramp / 2, high)]
    source = " ".join(f"{moment:.12g} {volts:g}" for moment, volts in [(0.0, 0.0), *points])
    half = corner.vdd / 2
    return "\n".join([
        f"* {CELL} edges with a 1 ps time step",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".include \"{netlist}\"",
        f".temp {corner.temp:g}",
        f"VVDD vdd 0 {corner.vdd:g}",
        "VVSS vss 0 0",
        f"Va a 0 PWL({source})",
        f"XDUT a y vdd vss {CELL}",
        f"CLy y 0 {load:g}",
        ".control",
        "stop after 40000",
        "tran 1p 20n 0 1p",
        f"meas tran fall_delay trig v(a) val={half:g} rise=1 targ v(y) val={half:g} fall=1",
        f"meas tran rise_delay trig v(a) val={half:g} fall=1 targ v(y) val={half:g} rise=1",
        ".endc",
        ".end",
    ]) + "\n"


def test_delay_against_a_fine_step(netlist, corner, tmp_path):
    load = 5e-15
    cell = setup.cell(CELL)
    found = characterised(cell, corner, load, netlist, tmp_path / "characterise")

    # measure again with a 1 ps step
    done = spice.run(hand_deck(netlist, corner, load), "fine_step", tmp_path / "hand")
    fine = spice.read_measures(done.log, ["rise_delay", "fall_delay"])
    print(f"fine-step deck in {done.seconds:.1f} s")

    for edge in ("rise", "fall"):
        delay = found[edge].edge("Y").delay
        print(f"{CELL} {edge}: characteriser {delay * 1e12:.2f} ps, 1 ps step {fine[f'{edge}_delay'] * 1e12:.2f} ps, "
              f"{(delay / fine[f'{edge}_delay'] - 1) * 100:+.2f} %")
        assert delay == pytest.approx(fine[f"{edge}_delay"], rel=0.02)
    rise, fall = fine["rise_delay"], fine["fall_delay"]
    print(f"rise and fall differ by {abs(rise - fall) / max(rise, fall) * 100:.1f} % of the greater")
    assert abs(rise - fall) > 0.1 * max(rise, fall)


# input capacitance

def test_input_capacitance_against_a_capacitor(corner, tmp_path):
    charges = {}
    for name in ("inverter_capacitor", "inverter"):
        cell, netlist = inverter_cell(name)
        found = characterised(cell, corner, 5e-15, netlist, tmp_path / name)
        charges[name] = {edge: abs(transition.input_charge) / corner.vdd for edge, transition in found.items()}
        print(f"{name}: input capacitance {', '.join(f'{edge} {value * 1e15:.3f} fF' for edge, value in charges[name].items())}")

    for edge in ("rise", "fall"):
        gate = charges["inverter"][edge]
        added = charges["inverter_capacitor"][edge] - gate
        print(f"output {edge}: the capacitor adds {added * 1e15:.3f} fF to the inverter's {gate * 1e15:.3f} fF")
        assert 0 < gate < 10e-15
        assert charges["inverter_capacitor"][edge] == pytest.approx(10e-15 + gate, rel=0.03)
        assert added == pytest.approx(10e-15, rel=0.03)


# energy

def test_energy_against_load_charge(corner, tmp_path):
    load = 100e-15
    cell, netlist = inverter_cell("inverter")
    found = characterised(cell, corner, load, netlist, tmp_path)
    charge = load * corner.vdd ** 2
    supplied = {edge: transition.energy + charge / 2 for edge, transition in found.items()}
    for edge, value in supplied.items():
        print(f"output {edge}: supply gives {value * 1e15:.2f} fJ against C V squared of {charge * 1e15:.2f} fJ "
              f"(table energy {found[edge].energy * 1e15:.2f} fJ)")
    assert supplied["rise"] == pytest.approx(charge, rel=0.10)
    assert supplied["fall"] < 0.2 * charge


# failures

def test_garbled_netlist_fails(corner, tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt reaxt_rinv_1 A Y VDD VSS\nthis is no element\n.ends\n", encoding="utf-8")
    cell = setup.cell(CELL)
    conditions = deck.Conditions(cell, corner, THRESHOLDS, 5e-15, STEP, STEP)
    trials = [deck.Trial(change, SLEW) for change in setup.changes(cell)]
    print(f"running {len(trials)} trials on {path}")
    with pytest.raises(spice.SpiceError, match="ngspice"):
        run.session(conditions, trials, path, tmp_path / "runs")


def test_missing_leakage_figure_fails(corner, netlist, tmp_path, monkeypatch):
    written = leakage.deck_text

    def without_last_figure(*arguments):
        lines = written(*arguments).splitlines()
        last = max(k for k, line in enumerate(lines) if line.startswith("echo"))
        return "\n".join(lines[:last] + lines[last + 1:]) + "\n"

    monkeypatch.setattr(leakage, "deck_text", without_last_figure)
    print("running the leakage deck with its last figure left out")
    with pytest.raises(spice.SpiceError, match="measures missing"):
        run.leakage_states(setup.cell(CELL), corner, netlist, tmp_path)


# history

HISTORY_CHANGES = (((0, 1, 1), (0, 0, 1)), ((0, 1, 0), (0, 1, 1)))


def history_deviation(step, reference, root):
    """Greatest relative difference of a delay or slew of reaxt_fa10_1 at tt, 10 ps and 1 fF, between four vectors of history and the whole path."""
    name = "reaxt_fa10_1"
    if not (setup.EXTRACTED / f"{name}.spice").is_file():
        result = subprocess.run(["signoff", "extract", "signoff/reaxt.toml", name], cwd=spice.REPOSITORY,
                                capture_output=True, text=True, check=False)
        if result.returncode != 0:
            pytest.fail(f"signoff extract of {name} exited with {result.returncode}")
    cell, libraries = setup.cell(name), run.libraries()[0]
    library = next(library for library in libraries if name in library.cells)
    conditions = deck.Conditions(cell, setup.corner("tt"), library.thresholds, 1e-15, step, reference)
    changes = [change for change in setup.changes(cell) if (change.before, change.after) in HISTORY_CHANGES]
    short, _ = run.session(conditions, [deck.Trial(change, 10e-12) for change in changes], setup.netlist(name), root / "short")
    whole, _ = run.session(conditions, [deck.Trial(change, 10e-12, None) for change in changes], setup.netlist(name), root / "whole")
    worst = 0.0
    for brief, full in zip(short, whole):
        for edge in full.edges:
            for what in ("delay", "slew"):
                value, found = getattr(edge, what), getattr(brief.edge(edge.output), what)
                print(f"{edge.output} {what} after {full.name}: {found * 1e12:.4g} ps short, {value * 1e12:.4g} ps whole")
                worst = max(worst, abs(found - value) / value)
    return worst


def test_history_of_four_vectors_at_the_committed_vector_time(tmp_path):
    # 2.606 us is the vector time that the committed tt tables give reaxt_fa10_1 at 1 fF
    assert history_deviation(2.606e-6, 3.07e-6, tmp_path) < 0.01


@pytest.mark.xfail(strict=True, reason="at a vector time of 4.93 us the slews of fast Cout edges after four vectors of "
                                        "history differ from those after the whole path by 20 %")
def test_history_of_four_vectors_at_a_longer_vector_time(tmp_path):
    assert history_deviation(4.933e-6, 5.823e-6, tmp_path) < 0.01
