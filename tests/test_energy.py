"""Tests of the energy report and the waveform reader"""

import pytest

from reaxt import spice
from reaxt.study import energy, waveform

WAVES = spice.REPOSITORY / "tests" / "cases" / "study" / "waveform"


def records(values=None, component="total"):
    """The 64 transitions of the walk, each with the same energy unless values name another."""
    values = values or {}
    found = []
    for label in energy.expected_transitions():
        before, after = label.split(" > ")
        value = values.get(label, 1.0)
        found.append({"from": before, "to": after,
                      "energy_fJ": {"cell": value, "drivers": 0.0, "load": 0.0, component: value}})
    return found


# worst case

@pytest.mark.parametrize("first, second", [(5.0, 7.0), (7.0, 5.0)])
def test_worst_is_the_greatest_in_either_order(first, second):
    print(f"energies {first} and {second}")
    values = [("000 > 000", first), ("000 > 001", second), ("001 > 000", 1.0)]
    label, value = energy.worst(values)
    assert value == 7.0
    assert label == ("000 > 001" if second == 7.0 else "000 > 000")


def test_worst_of_a_tie_is_the_first_in_walk_order():
    values = [("000 > 000", 3.0), ("000 > 001", 9.0), ("001 > 000", 9.0)]
    assert energy.worst(values) == ("000 > 001", 9.0)


def test_worst_of_the_full_table():
    found = energy.summary(records({"011 > 101": 40.0, "111 > 000": 39.9}))
    print(found["total"])
    assert found["total"]["worst"] == 40.0
    assert found["total"]["worst_at"] == "011 > 101"
    assert found["total"]["mean"] == pytest.approx((62 * 1.0 + 40.0 + 39.9) / 64)


def test_worst_of_nothing_fails():
    with pytest.raises(energy.EnergyError, match="no energies"):
        energy.worst([])


# table

def test_table_follows_the_walk():
    values = energy.table(records(), "total")
    assert len(values) == 64
    assert [label for label, _ in values] == energy.expected_transitions()
    assert len(set(label for label, _ in values)) == 64


def test_missing_transition_fails():
    found = [record for record in records() if (record["from"], record["to"]) != ("010", "110")]
    with pytest.raises(energy.EnergyError, match="transition 010 > 110 is missing from the energy table"):
        energy.table(found, "total")


def test_repeated_transition_fails():
    found = records()
    found.append(dict(found[5]))
    with pytest.raises(energy.EnergyError, match="appears twice"):
        energy.table(found, "total")


def test_missing_component_fails():
    found = records()
    del found[3]["energy_fJ"]["load"]
    with pytest.raises(energy.EnergyError, match="has no load energy"):
        energy.table(found, "load")


def test_energy_that_is_not_a_number_fails():
    found = records({"000 > 000": float("nan")})
    with pytest.raises(energy.EnergyError, match="not a number"):
        energy.table(found, "total")


def test_unknown_component_fails():
    with pytest.raises(energy.EnergyError, match="no energy component"):
        energy.table(records(), "crowbar")


# waveform

def test_good_waveform_integrates():
    wave = waveform.read(WAVES / "good.txt", ["v(x)", "i(vdd)"])
    assert wave.integral("i(vdd)", 0.0, 2e-9) == pytest.approx(-3e-18)
    assert wave.at("v(x)", 0.5e-9) == pytest.approx(0.3)
    assert wave.crossings("v(x)", 0.6, 0.0, 2e-9) == [(pytest.approx(1e-9), True)]
    assert wave.crossings("v(x)", 1.3, 0.0, 2e-9) == []
    assert wave.crossings("v(x)", 0.3, 0.0, 2e-9) == [(pytest.approx(0.5e-9), True)]


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "is empty"),
    ("header_only.txt", "holds 0 time points"),
    ("garbled.txt", "not a number"),
    ("short_row.txt", "holds 2 values under 3 names"),
    ("time_back.txt", "does not rise"),
    ("absent.txt", "no waveform"),
])
def test_bad_waveform_fails(name, message):
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read(WAVES / name)


def test_waveform_lacking_a_vector_fails():
    with pytest.raises(waveform.WaveformError, match="lacks i\\(vddl\\)"):
        waveform.read(WAVES / "good.txt", ["v(x)", "i(vddl)"])


def test_window_outside_the_run_fails():
    wave = waveform.read(WAVES / "good.txt")
    with pytest.raises(waveform.WaveformError, match="not 0 s to 3e-09 s"):
        wave.integral("i(vdd)", 0.0, 3e-9)
