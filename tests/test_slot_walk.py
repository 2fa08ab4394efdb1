"""Shuttle-slot walks across supply and temperature."""

import tomllib

import pytest

from reaxt import spice
from reaxt.study import slot_walk
from reaxt.study.slot_walk import Read


def _judge(tmp_path, levels, supply=1.2):
    """Run the judge's control lines on fixed levels in ngspice: {(output, index, level, at_capture): (pin, d)}."""
    found, sources, measures = [], [], []
    for (output, index, level, at_capture), (pin, capture) in levels.items():
        read = Read(output, index, f"t{index}", level, at_capture)
        found.append(read)
        for name, value in ((read.pin, pin), (read.capture, capture)):
            sources.append(f"V{name} n{name} 0 {value}")
            measures.append(f"meas tran {name} find v(n{name}) at=1n")
    lines = ["* judge on fixed levels", f"VHALF half 0 {supply / 2}", *sources, ".control", "stop after 1000",
             "tran 0.1n 2n", "meas tran half_volts find v(half) at=1n", *measures,
             *slot_walk.judge_lines(found), ".endc", ".end"]
    run = spice.run("\n".join(lines) + "\n", "judge", tmp_path)
    return slot_walk.read_run(run.log, restored=False)


def _both_outputs(levels):
    """Give Sum one plain high and low read, so that the judge has both levels of both outputs."""
    return {**levels, ("Sum", 90, 1, 1): (1.2, 1.2), ("Sum", 91, 0, 0): (0.0, 0.0)}


# the read band at the D pin

def test_a_high_just_inside_the_band_is_misread_and_just_outside_is_read(tmp_path):
    print("a high at the D pin 1 mV either side of 70 % of 1.2 V")
    figures, misread = _judge(tmp_path, _both_outputs({
        ("Cout", 1, 1, 1): (1.0, 0.839), ("Cout", 2, 1, 1): (1.0, 0.841), ("Cout", 3, 0, 0): (0.1, 0.0)}))
    assert figures["misreads"] == 1
    assert misread == ["t1 Cout"]


def test_a_low_just_inside_the_band_is_misread_and_just_outside_is_read(tmp_path):
    print("a low at the D pin 1 mV either side of 30 % of 1.2 V")
    figures, misread = _judge(tmp_path, _both_outputs({
        ("Cout", 1, 0, 0): (0.1, 0.361), ("Cout", 2, 0, 0): (0.1, 0.359), ("Cout", 3, 1, 1): (1.0, 1.2)}))
    assert misread == ["t1 Cout"]


def test_a_restored_output_is_judged_on_the_inverted_level(tmp_path):
    print("a high at the pin read as a low after the restoring stage")
    figures, misread = _judge(tmp_path, _both_outputs({
        ("Cout", 1, 1, 0): (0.7, 0.05), ("Cout", 2, 1, 0): (0.7, 1.1), ("Cout", 3, 0, 1): (0.3, 1.1)}))
    assert misread == ["t2 Cout"]


# weakest levels at the pin

@pytest.mark.parametrize("highs", [(0.8, 0.7), (0.7, 0.8)])
def test_lowest_high_is_the_least_in_either_order(tmp_path, highs):
    print(f"highs {highs}")
    figures, _ = _judge(tmp_path, _both_outputs({
        ("Cout", 1, 1, 1): (highs[0], 1.2), ("Cout", 2, 1, 1): (highs[1], 1.2), ("Cout", 3, 0, 0): (0.2, 0.0)}))
    assert figures["lowest_high_cout"] == pytest.approx(0.7)


@pytest.mark.parametrize("lows", [(0.2, 0.3), (0.3, 0.2)])
def test_highest_low_is_the_greatest_in_either_order(tmp_path, lows):
    print(f"lows {lows}")
    figures, _ = _judge(tmp_path, _both_outputs({
        ("Cout", 1, 0, 0): (lows[0], 0.0), ("Cout", 2, 0, 0): (lows[1], 0.0), ("Cout", 3, 1, 1): (0.9, 1.2)}))
    assert figures["highest_low_cout"] == pytest.approx(0.3)


def test_an_output_with_no_low_read_is_refused():
    found = [Read("Cout", 0, "t0", 1, 1), Read("Sum", 1, "t1", 1, 1), Read("Sum", 2, "t2", 0, 0)]
    with pytest.raises(slot_walk.SlotWalkError, match="Cout is never read low"):
        slot_walk.judge_lines(found)


# reads of the cells

def test_restored_outputs_are_read_inverted_at_the_d_pin():
    found = {(read.transition, read.output): read for read in slot_walk.reads("reaxt_axa2_1", ("Sum", "Cout"))}
    read = found[("010>110", "Cout")]
    print(f"AXA2 Cout after 010>110: {read}")
    assert (read.level, read.at_capture) == (1, 0)
    read = {(r.transition, r.output): r for r in slot_walk.reads("reaxt_axa1_1", ())}[("010>011", "Cout")]
    assert (read.level, read.at_capture) == (0, 0)


def test_every_transition_is_read_once_for_each_output():
    found = slot_walk.reads("reaxt_fa10_1", ("Sum", "Cout"))
    assert len(found) == 128
    assert len({(read.transition, read.output) for read in found}) == 128


def test_an_unknown_cell_is_refused():
    with pytest.raises(slot_walk.SlotWalkError, match="nokit_adder is no adder of the shuttle"):
        slot_walk.deck("nokit_adder", slot_walk.Slot(1e-6, ()))


# committed benches and their rows

def test_committed_decks_equal_their_generator():
    found = slot_walk.slots()
    for cell in slot_walk.CELLS:
        path = slot_walk.DECKS / f"{cell}.sp"
        print(f"comparing {path.name} with a fresh render at {found[cell].period * 1e9:g} ns")
        assert path.read_text(encoding="utf-8") == slot_walk.deck(cell, found[cell])


def test_signoff_walks_every_deck_at_both_ends_of_the_range():
    table = tomllib.loads(slot_walk.CONFIGURATION.read_text(encoding="utf-8"))
    for cell in slot_walk.CELLS:
        deck = f"benches/slot/{cell}.sp"
        benches = [entry["name"] for entry in table["bench"] if entry.get("deck") == deck]
        assert len(benches) == 1, deck
        rows = [row for row in table["spec"] if row["figure"] == f"{benches[0]}.misreads"]
        print(f"{cell}: bench {benches[0]}, rows {[row['name'] for row in rows]}")
        assert len(rows) == 1
        assert rows[0]["max"] == 0 and "min" not in rows[0] and "corners" not in rows[0]
        assert rows[0]["at"] == {"vdd": list(slot_walk.SUPPLIES), "temp": list(slot_walk.TEMPERATURES)}


# missing and garbled inputs

def test_a_configuration_without_a_step_is_refused(tmp_path):
    path = tmp_path / "reaxt.toml"
    text = slot_walk.CONFIGURATION.read_text(encoding="utf-8").replace("step_ns = 1000", 'step_ns = "1000"', 1)
    path.write_text(text, encoding="utf-8")
    with pytest.raises(slot_walk.SlotWalkError, match="states no positive step_ns"):
        slot_walk.slots(path)


def test_reduced_outputs_are_those_that_state_levels(tmp_path):
    found = slot_walk.slots()
    print({cell: slot.reduced for cell, slot in found.items()})
    assert found["reaxt_axa2_1"].reduced == ("Sum", "Cout")
    assert found["reaxt_axa1_1"].reduced == ()
    assert found["reaxt_axa2_1"].period == pytest.approx(1e-6)
    path = tmp_path / "reaxt.toml"
    text = slot_walk.CONFIGURATION.read_text(encoding="utf-8").replace(
        "levels = {Sum = [0.01, 0.97], Cout = [0.31, 0.84]}", "levels = {Cout = [0.31, 0.84]}", 1)
    path.write_text(text, encoding="utf-8")
    assert slot_walk.slots(path)["reaxt_axa2_1"].reduced == ("Cout",)


def test_a_configuration_without_a_cell_is_refused(tmp_path):
    path = tmp_path / "reaxt.toml"
    path.write_text('[[cell]]\nname = "reaxt_axa1_1"\nstep_ns = 20\n', encoding="utf-8")
    with pytest.raises(slot_walk.SlotWalkError, match="no \\[\\[cell\\]\\] entry for reaxt_fa10_1"):
        slot_walk.slots(path)


def test_a_garbled_or_missing_configuration_is_refused(tmp_path):
    path = tmp_path / "reaxt.toml"
    path.write_text("[[cell]\nname =", encoding="utf-8")
    with pytest.raises(slot_walk.SlotWalkError, match="cannot read"):
        slot_walk.slots(path)
    with pytest.raises(slot_walk.SlotWalkError, match="cannot read"):
        slot_walk.slots(tmp_path / "none.toml")


FIGURES = ("misreads = 0\nlowest_high_sum = 1.2\nhighest_low_sum = 0\n"
           "lowest_high_cout = 1.1\nhighest_low_cout = 0.01\n")


@pytest.mark.parametrize("text, message", [
    (FIGURES.replace("misreads = 0\n", ""), "measures missing"),
    (FIGURES.replace("lowest_high_cout = 1.1", "lowest_high_cout = high"), "has no number"),
    (FIGURES + "misread 010>011 Cout\n", "counts 0 misreads but lists 1"),
    (FIGURES.replace("misreads = 0", "misreads = 2") + "misread 010>011 Cout\n", "counts 2 misreads but lists 1"),
])
def test_a_garbled_log_is_refused(tmp_path, text, message):
    log = tmp_path / "ngspice.log"
    log.write_text(text, encoding="utf-8")
    with pytest.raises(slot_walk.SlotWalkError, match=message):
        slot_walk.read_run(log, restored=False)


def test_a_restored_cell_needs_its_trip_point(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text(FIGURES, encoding="utf-8")
    assert slot_walk.read_run(log, restored=False)[1] == []
    with pytest.raises(slot_walk.SlotWalkError, match="measures missing"):
        slot_walk.read_run(log, restored=True)
    with pytest.raises(slot_walk.SlotWalkError, match="no log"):
        slot_walk.read_run(tmp_path / "none.log", restored=True)
