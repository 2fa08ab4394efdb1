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
