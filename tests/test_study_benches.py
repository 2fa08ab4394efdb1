"""Tests of the study benches and their figures"""

import json
import shutil
import time

import numpy
import pytest

from reaxt import spice
from reaxt.characterise import reader
from reaxt.study import bench, benches, crosscheck, figures, report, results, sequence, summary, waveform

CASES = spice.REPOSITORY / "tests" / "cases" / "study"
NETLISTS = CASES / "benches"
TT = bench.CORNERS["tt"]
SUPPLY = TT.supply
NS = 1e-9


def synthetic(times_ns, vectors):
    """A waveform of the given vectors over times in ns, names in lower case."""
    names = ["time", *vectors]
    columns = [numpy.array(times_ns, dtype=float) * NS] + [numpy.array(values, dtype=float)
                                                          for values in vectors.values()]
    return waveform.Waveform(names, columns, "synthetic waveform")


def elements(deck):
    """(nodes, sources) named by the instance and source lines of a deck, in lower case."""
    nodes, sources = set(), set()
    for line in deck.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0].startswith("x"):
            nodes.update(words[1:-1])
        elif words[0].startswith("v"):
            nodes.update(words[1:3])
            sources.add(words[0])
    return nodes, sources


# transient deck

@pytest.mark.parametrize("reduced", [{"Sum", "Cout"}, {"Cout"}])
def test_reduced_outputs_drive_a_restorer_and_four_inverters(reduced):
    design = benches.design("reaxt_fa10_1", reduced, NETLISTS)
    plan = benches.transient_deck(design, TT, 20 * NS, NETLISTS)
    lines = plan.deck.splitlines()
    for output in design.outputs:
        name = output.name.upper()
        restorers = [line for line in lines if line.startswith(f"XR{name} ")]
        loads = [line.split() for line in lines if line.startswith(f"XL{name}")]
        driven = output.restored if output.reduced else output.net
        print(f"{output.name}: {len(restorers)} restoring stage, {len(loads)} loads on {driven}")
        if output.reduced:
            assert restorers == [f"XR{name} {output.net} {output.restored} vddl 0 reaxt_rinv_1"]
        else:
            assert restorers == []
        assert len(loads) == benches.LOADS == 4
        assert all(words[2:] == [driven, "vddl", "0", "sg13g2_inv_1"] for words in loads)
    assert sum(line.endswith(" reaxt_rinv_1") for line in lines) == len(reduced)
    assert f'.include "{(NETLISTS / "reaxt_rinv_1.spice").resolve()}"' in lines


def test_full_swing_outputs_drive_only_four_inverters():
    design = benches.design("reaxt_axa1_1", set(), NETLISTS)
    plan = benches.transient_deck(design, TT, 20 * NS, NETLISTS)
    lines = plan.deck.splitlines()
    assert {output.name: output.net for output in design.outputs} == {"Sum": "cin", "Cout": "cout"}
    assert not design.reduced
    assert "reaxt_rinv_1" not in plan.deck
    for output in design.outputs:
        loads = [line.split() for line in lines if line.startswith(f"XL{output.name.upper()}")]
        print(f"{output.name} on {output.net}: {len(loads)} loads")
        assert len(loads) == 4
        assert all(words[2:] == [output.net, "vddl", "0", "sg13g2_inv_1"] for words in loads)
    assert "XDUT x y cin cout vdd 0 reaxt_axa1_1" in lines


def test_vectors_name_every_restored_net_supply_and_pin_source():
    design = benches.design("reaxt_fa10_1", {"Sum", "Cout"}, NETLISTS)
    names = benches.vectors(design)
    print(" ".join(names))
    assert names[:3] == ["v(x)", "v(y)", "v(cin)"]
    assert {"v(sum)", "v(cout)", "v(sumr)", "v(coutr)"} <= set(names)
    assert {f"i({supply})" for supply in ("vdd", "vddb", "vddu", "vddl")} <= set(names)
    assert {"i(vpx)", "i(vpy)", "i(vpcin)"} <= set(names)
    assert len(set(names)) == len(names)

    # Check that the deck writes exactly these and holds each node and source
    plan = benches.transient_deck(design, TT, 20 * NS, NETLISTS)
    assert f"wrdata {benches.WAVEFORM} {' '.join(names)}" in plan.deck.splitlines()
    nodes, sources = elements(plan.deck)
    for name in names:
        inner = name[2:-1]
        assert inner in (nodes if name.startswith("v(") else sources), name


def test_vectors_of_a_full_swing_cell_with_sum_on_cin():
    names = benches.vectors(benches.design("reaxt_axa1_1", set(), NETLISTS))
    print(" ".join(names))
    assert [name for name in names if name.startswith("v(")] == ["v(x)", "v(y)", "v(cin)", "v(cout)"]


def test_step_limit_grows_with_edges():
    period = 1e-6
    ceiling = benches.step_ceiling(period)
    stop = 65 * period + ceiling
    assert ceiling == pytest.approx(10e-9)
    assert benches.step_limit(stop, ceiling, 97) - benches.step_limit(stop, ceiling, 96) == 400
    assert benches.step_limit(stop, ceiling, 96) > benches.step_limit(stop, ceiling, 0)

    # Count the input edges of the walk, every bit changing in half of the 64 pairs
    edges = sum(sequence.vector_bits(before)[bit] != sequence.vector_bits(after)[bit]
                for before, after in sequence.transitions(sequence.walk_sequence()) for bit in range(3))
    assert edges == 96
    plan = benches.transient_deck(benches.design("reaxt_axa1_1", set(), NETLISTS), TT, period, NETLISTS)
    limit = benches.step_limit(stop, ceiling, edges)
    print(f"step limit {limit} for {edges} edges")
    assert f"stop after {limit}" in plan.deck.splitlines()
    assert limit == 4 * round(stop / ceiling) + 400 * edges + 20000


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="no extracted netlist for reaxt_fa10_1 at"):
        benches.design("reaxt_fa10_1", set(), tmp_path)


def test_unknown_output_fails():
    with pytest.raises(benches.BenchError, match="reaxt_fa10_1 has no output Carry"):
        benches.design("reaxt_fa10_1", {"Sum", "Carry"}, NETLISTS)


def test_netlist_without_the_cell_fails():
    with pytest.raises(benches.BenchError, match="reaxt_axa3_1: no .subckt reaxt_axa3_1"):
        benches.design("reaxt_axa3_1", set(), NETLISTS, netlist=NETLISTS / "reaxt_fa10_1.spice")


def test_missing_restorer_fails(tmp_path):
    shutil.copy(NETLISTS / "reaxt_fa10_1.spice", tmp_path)
    design = benches.design("reaxt_fa10_1", {"Cout"}, tmp_path)
    with pytest.raises(benches.BenchError, match="no extracted netlist for reaxt_rinv_1"):
        benches.transient_deck(design, TT, 20 * NS, tmp_path)
    with pytest.raises(benches.BenchError, match="no extracted netlist for reaxt_rinv_1"):
        benches.leakage_deck(design, TT, tmp_path)


# leakage deck

def test_leakage_deck_holds_eight_states():
    design = benches.design("reaxt_fa10_1", {"Sum", "Cout"}, NETLISTS)
    deck = benches.leakage_deck(design, TT, NETLISTS)
    lines = deck.splitlines()
    printed = []
    for state in range(sequence.COUNT):
        suffix = f"_{sequence.vector_name(state)}"
        assert lines.count(f"VDD{suffix} vdd{suffix} 0 1.2") == 1
        assert lines.count(f"VDDL{suffix} vddl{suffix} 0 1.2") == 1
        for pin, bit in zip(benches.INPUTS, sequence.vector_bits(state)):
            assert f"VS{pin.upper()}{suffix} {pin}s{suffix} 0 {bit * SUPPLY:g}" in lines
        assert (f"XDUT{suffix} x{suffix} y{suffix} cin{suffix} sum{suffix} cout{suffix} vdd{suffix} 0 "
                "reaxt_fa10_1") in lines
        stages = [line for line in lines if line.endswith(f"vddl{suffix} 0 reaxt_rinv_1")]
        loads = [line for line in lines if line.endswith(f"vddl{suffix} 0 sg13g2_inv_1")]
        assert len(stages) == 2 and len(loads) == 8
        prints = [line.split()[1:] for line in lines if line.startswith("print ") and line.endswith(suffix)]
        assert prints == [[f"cell{suffix}", f"pins{suffix}", f"load{suffix}"]]
        printed += prints[0]
        print(f"state {suffix[1:]}: own supplies, {len(stages)} restoring stages and {len(loads)} loads")
    assert sum(line.startswith("VDD_") for line in lines) == 8
    assert sum(line.startswith("VDDL_") for line in lines) == 8
    assert printed == benches.leakage_names() and len(printed) == 24
    assert "stop after 1" in lines and "op" in lines


def test_leakage_deck_runs_and_reads(tmp_path):
    design = benches.design("reaxt_fa10_1", {"Sum", "Cout"}, NETLISTS)
    deck = benches.leakage_deck(design, TT, NETLISTS)
    start = time.monotonic()
    run = spice.run(deck, "leakage", tmp_path)
    values = spice.read_measures(run.log, benches.leakage_names())
    found = summary.leakage(values, SUPPLY)
    print(f"leakage of the stand-in: mean {found['mean_W'] * 1e9:.3f} nW, maximum in {found['max_at']}, "
          f"{time.monotonic() - start:.1f} s")
    assert all(0 < power < 1e-6 for power in found["power_W"].values())
    assert all(0 < current < 1e-6 for current in found["load_A"].values())


# energy

def test_energy_per_supply_is_in_femtojoules():
    currents = {"i(vdd)": -1e-6, "i(vddb)": -3e-6, "i(vddu)": -1e-6, "i(vddl)": -0.5e-6}
    wave = synthetic([0, 1000], {name: [value, value] for name, value in currents.items()})
    found = figures.energies(wave, SUPPLY, 0, 1e-6)
    print(found)
    assert found["cell"] == pytest.approx(1200.0)
    assert found["drivers"] == pytest.approx(3600.0 - 1200.0)
    assert found["load"] == pytest.approx(600.0)
    assert found["total"] == pytest.approx(1200.0 + 2400.0 + 600.0)


def test_current_into_a_supply_is_negative_energy():
    # Let the unloaded copies draw more than the loaded drivers, so the drivers' share is negative too.
    currents = {"i(vdd)": 1e-6, "i(vddb)": -1e-6, "i(vddu)": -2e-6, "i(vddl)": 0.0}
    wave = synthetic([0, 500, 2000], {name: [value] * 3 for name, value in currents.items()})
    found = figures.energies(wave, SUPPLY, 500 * NS, 1500 * NS)
    print(found)
    assert found["cell"] == pytest.approx(-1200.0)
    assert found["drivers"] == pytest.approx(-1200.0)
    assert found["load"] == 0.0


# input time

TIMES = [0, 1, 2, 3, 4, 10]
EARLY = [0, 0, 1.2, 1.2, 1.2, 1.2]
LATE = [0, 0, 0, 1.2, 1.2, 1.2]


@pytest.mark.parametrize("x, y", [(EARLY, LATE), (LATE, EARLY)])
def test_input_time_is_the_later_of_two_changing_pins(x, y):
    wave = synthetic(TIMES, {"v(x)": x, "v(y)": y, "v(cin)": [0] * 6})
    moment = figures.input_time(wave, 0b000, 0b110, SUPPLY, 0, 10 * NS)
    print(f"X and Y rise, the later at {moment / NS:.2f} ns")
    assert moment == pytest.approx(2.5 * NS)


def test_input_time_ignores_the_wrong_sense_and_unchanged_pins():
    wave = synthetic(TIMES, {"v(x)": [0.8, 0, 0, 1.2, 1.2, 1.2], "v(y)": [0] * 6,
                             "v(cin)": [0, 0, 0, 0, 1.2, 1.2]})
    assert wave.crossings("v(x)", SUPPLY / 2, 0, 10 * NS)[0] == (pytest.approx(0.25 * NS), False)
    moment = figures.input_time(wave, 0b000, 0b100, SUPPLY, 0, 10 * NS)
    print(f"X rises at {moment / NS:.2f} ns after falling at 0.25 ns, Cin held")
    assert moment == pytest.approx(2.5 * NS)


def test_input_without_a_crossing_fails():
    wave = synthetic(TIMES, {"v(x)": [0] * 6, "v(y)": [0] * 6, "v(cin)": [0] * 6})
    with pytest.raises(figures.FigureError, match="x does not cross half the supply after 000 > 100"):
        figures.input_time(wave, 0b000, 0b100, SUPPLY, 0, 10 * NS)


# output edge

@pytest.mark.parametrize("rising, final, settled", [
    (True, 0.601, True), (True, 0.599, False), (False, 0.599, True), (False, 0.601, False),
])
def test_edge_near_half_the_supply(rising, final, settled):
    values = [0, 0, 1.2, final] if rising else [1.2, 1.2, 0, final]
    wave = synthetic([0, 1, 2, 10], {"v(cout)": values})
    moment, reason = figures.edge(wave, "cout", rising, SUPPLY, 0, 10 * NS)
    print(f"{'rise' if rising else 'fall'} ending at {final} V: {moment}, {reason}")
    if settled:
        assert moment == pytest.approx(1.5 * NS) and reason is None
    else:
        assert moment is None and reason == f"ends at {final:.3f} V"


@pytest.mark.parametrize("rising", [True, False])
def test_edge_is_the_last_crossing(rising):
    values = [0, 1.2, 0, 1.2] if rising else [1.2, 0, 1.2, 0]
    wave = synthetic([0, 1, 2, 10], {"v(cout)": values})
    moment, reason = figures.edge(wave, "cout", rising, SUPPLY, 0, 10 * NS)
    print(f"three crossings, the last at {moment / NS:.2f} ns")
    assert moment == pytest.approx(6 * NS) and reason is None


@pytest.mark.parametrize("rising, level", [(True, 1.2), (False, 0.0)])
def test_edge_without_a_crossing_starts_past_half(rising, level):
    wave = synthetic([0, 1, 10], {"v(cout)": [level] * 3})
    found = figures.edge(wave, "cout", rising, SUPPLY, 0, 10 * NS)
    print(found)
    assert found == (None, f"starts past half the supply, ends at {level:.3f} V")


class LastCrossingFalls(waveform.Waveform):
    def crossings(self, name, level, start, end):
        return [(1 * NS, True), (2 * NS, False)]


def test_crossing_the_other_way_last_fails():
    # Fake the crossings, because a real waveform that ends high cannot cross downward last.
    wave = LastCrossingFalls(["time", "v(cout)"], [numpy.array([0, 10 * NS]), numpy.array([0.0, 1.2])])
    with pytest.raises(figures.FigureError, match="cout ends on the far side of half the supply"):
        figures.edge(wave, "cout", True, SUPPLY, 0, 10 * NS)


@pytest.mark.parametrize("rising, values, expected", [
    (False, [0, 0.6, 0, 0], (None, "starts past half the supply, ends at 0.000 V")),
    (True, [0, 1.2, 0.6, 1.2], (pytest.approx(0.5 * NS), None)),
])
def test_touch_of_half_the_supply_is_no_crossing(rising, values, expected):
    wave = synthetic([0, 1, 2, 10], {"v(cout)": values})
    print(f"touches at 2 ns: {wave.crossings('v(cout)', SUPPLY / 2, 0, 10 * NS)}")
    assert figures.edge(wave, "cout", rising, SUPPLY, 0, 10 * NS) == expected


# one transition

def test_transition_record_of_a_reduced_cell():
    design = benches.design("reaxt_fa10_1", {"Sum", "Cout"}, NETLISTS)
    plan = benches.Plan(design, TT, 10 * NS, [(0b001, 0b011)], "")
    vectors = {
        "v(x)": [0] * 7, "v(y)": [0, 0, 0, 1.2, 1.2, 1.2, 1.2], "v(cin)": [1.2] * 7,
        "v(sum)": [1.2, 1.2, 1.2, 1.2, 0, 0, 0.1], "v(cout)": [0, 0, 0, 0, 1.2, 1.2, 1.1],
        "v(sumr)": [0, 0, 0, 0, 0, 1.2, 1.15], "v(coutr)": [1.2, 1.2, 1.2, 1.2, 1.2, 0, 0.05],
        "i(vdd)": [-1e-6] * 7, "i(vddb)": [0] * 7, "i(vddu)": [0] * 7, "i(vddl)": [0] * 7,
        "i(vpx)": [0] * 7, "i(vpy)": [0] * 7, "i(vpcin)": [0] * 7,
    }
    wave = synthetic([0, 10, 11, 12, 13, 14, 20], vectors)
    record = figures.transition_record(plan, wave, 0)
    print(record)
    assert (record["from"], record["to"]) == ("001", "011")
    assert record["energy_fJ"]["cell"] == pytest.approx(12.0)
    assert record["levels"]["Sum"] == {"expected": 0, "pin": pytest.approx(0.1), "restored": pytest.approx(1.15)}
    assert record["levels"]["Cout"] == {"expected": 1, "pin": pytest.approx(1.1), "restored": pytest.approx(0.05)}
    assert record["delay"]["sense"] == "rise"
    assert record["delay"]["pin_ps"] == pytest.approx(1000.0)
    assert record["delay"]["restored_ps"] == pytest.approx(2000.0)
    assert record["settled_W"] == pytest.approx(1.2e-6)


# swing

def level_record(before, after, levels):
    return {"from": before, "to": after, "levels": levels, "delay": None}


@pytest.mark.parametrize("order", [1, -1])
def test_swing_picks_the_lowest_high_and_highest_low(order):
    records = [level_record("000", "001", {"Sum": {"expected": 1, "pin": 1.10}, "Cout": {"expected": 0, "pin": 0.10}}),
               level_record("001", "011", {"Sum": {"expected": 1, "pin": 0.90}, "Cout": {"expected": 0, "pin": 0.30}})]
    found = summary.swing(records[::order], "pin")
    print(found)
    assert found["lowest_high"] == (0.90, "Sum 001 > 011")
    assert found["highest_low"] == (0.30, "Cout 001 > 011")


@pytest.mark.parametrize("order", [1, -1])
def test_restored_levels_invert_the_expected_bit(order):
    records = [
        level_record("000", "001", {"Sum": {"expected": 1, "pin": 0.80, "restored": 0.05},
                                    "Cout": {"expected": 0, "pin": 0.40, "restored": 1.15}}),
        level_record("001", "011", {"Sum": {"expected": 1, "pin": 0.85, "restored": 0.02},
                                    "Cout": {"expected": 0, "pin": 0.45, "restored": 1.19}}),
    ]
    found = summary.swing(records[::order], "restored")
    print(found)
    assert found["lowest_high"] == (1.15, "Cout 000 > 001")
    assert found["highest_low"] == (0.05, "Sum 000 > 001")


def test_swing_of_a_stage_that_no_output_has_is_none():
    records = [level_record("000", "001", {"Sum": {"expected": 1, "pin": 1.1}, "Cout": {"expected": 0, "pin": 0.1}})]
    assert summary.swing(records, "restored") is None


def test_swing_without_a_low_level_fails():
    records = [level_record("000", "001", {"Sum": {"expected": 1, "pin": 1.1}})]
    with pytest.raises(summary.SummaryError, match="pin: no low level"):
        summary.swing(records, "pin")


# delay

def delay_record(before, after, sense, pin_ps, reason=None):
    return {"from": before, "to": after, "levels": {},
            "delay": {"sense": sense, "pin_ps": pin_ps, "pin_unsettled": reason}}


@pytest.mark.parametrize("order", [1, -1])
def test_delays_pick_the_worst_in_each_sense(order):
    records = [delay_record("000", "011", "rise", 100.0), delay_record("001", "111", "rise", 150.0),
               delay_record("011", "000", "fall", 80.0), delay_record("111", "001", "fall", 60.0),
               delay_record("010", "011", "rise", None, "ends at 0.500 V"),
               {"from": "000", "to": "000", "levels": {}, "delay": None}]
    found = summary.delays(records[::order], "pin")
    print(found)
    assert found["rise"] == {"mean": 125.0, "worst": 150.0, "worst_at": "001 > 111", "count": 2}
    assert found["fall"] == {"mean": 70.0, "worst": 80.0, "worst_at": "011 > 000", "count": 2}
    assert found["unsettled"] == [("010 > 011", "rise", "ends at 0.500 V")]
    assert summary.worst_delay(found) == (150.0, "rise", "001 > 111")


@pytest.mark.parametrize("rise, fall", [(150.0, 160.0), (160.0, 150.0)])
def test_worst_delay_of_either_sense(rise, fall):
    found = summary.delays([delay_record("000", "011", "rise", rise), delay_record("011", "000", "fall", fall)], "pin")
    slowest = summary.worst_delay(found)
    print(slowest)
    assert slowest[0] == 160.0
    assert slowest[1] == ("rise" if rise > fall else "fall")


@pytest.mark.parametrize("reason", [None, ""])
def test_missing_delay_without_a_reason_fails(reason):
    records = [delay_record("000", "011", "rise", None, reason)]
    with pytest.raises(summary.SummaryError, match="after 000 > 011 is missing without a reason"):
        summary.delays(records, "pin")


def test_delays_of_a_stage_that_no_record_has_is_none():
    assert summary.delays([delay_record("000", "011", "rise", 100.0)], "restored") is None


# leakage

def leakage_values(power=None):
    power = power or {}
    values = {}
    for state in range(sequence.COUNT):
        name = sequence.vector_name(state)
        values.update({f"cell_{name}": power.get(name, 1e-9), f"pins_{name}": 1e-11, f"load_{name}": 2e-10})
    return values


@pytest.mark.parametrize("first, second", [(5e-9, 4e-9), (4e-9, 5e-9)])
def test_leakage_picks_the_greatest_state(first, second):
    found = summary.leakage(leakage_values({"011": first, "110": second}), SUPPLY)
    print(f"{found['max_W']:.3g} W in {found['max_at']}")
    assert found["max_W"] == pytest.approx(5e-9 + 1e-11)
    assert found["max_at"] == ("011" if first > second else "110")
    assert found["mean_W"] == pytest.approx((6 * 1e-9 + 9e-9) / 8 + 1e-11)


def test_leakage_with_a_missing_value_fails():
    values = leakage_values()
    del values["load_101"]
    with pytest.raises(summary.SummaryError, match="leakage run lacks load_101"):
        summary.leakage(values, SUPPLY)


# tolerances

@pytest.mark.parametrize("name, tolerance", [("ENERGY_TOLERANCE", 0.10), ("LEAKAGE_TOLERANCE", 0.20),
                                             ("DELAY_TOLERANCE", 0.10)])
def test_relative_just_inside_and_past(name, tolerance):
    print(f"{name} {tolerance:.0%}")
    assert getattr(crosscheck, name) == tolerance
    for sign in (1, -1):
        assert crosscheck.relative(100 * (1 + sign * tolerance * 0.999), 100, tolerance)
        assert not crosscheck.relative(100 * (1 + sign * tolerance * 1.001), 100, tolerance)


def probe_records(rise, fall):
    return [{"from": "000", "to": "100", "energy_fJ": {"cell": rise}},
            {"from": "100", "to": "000", "energy_fJ": {"cell": fall}}]


LOAD = 4 * 2e-15
CHARGED = (crosscheck.PROBE_CAPACITANCE + LOAD) * SUPPLY ** 2 / figures.FEMTO


@pytest.mark.parametrize("rise, fall, passed", [
    (CHARGED * 1.0999, 0.0999 * CHARGED, [True, True]),
    (CHARGED * 0.9001, -0.0999 * CHARGED, [True, True]),
    (CHARGED * 1.1001, 0.1001 * CHARGED, [False, False]),
    (CHARGED * 0.8999, -0.1001 * CHARGED, [False, False]),
    (CHARGED * 2, 0.0, [False, True]),
    (0.5, CHARGED, [False, False]),
])
def test_energy_comparisons(rise, fall, passed):
    found = crosscheck.energy_comparisons(probe_records(rise, fall), LOAD, SUPPLY)
    verdicts = [comparison.verdict for comparison in found]
    print(f"C V^2 {CHARGED:.2f} fJ, rise {rise:.2f} fJ, fall {fall:.2f} fJ: {verdicts}")
    assert [comparison.passed for comparison in found] == passed
    assert all(comparison.gate for comparison in found)


def test_energy_comparisons_without_the_fall_fail():
    with pytest.raises(crosscheck.CrossError, match="lacks the transition"):
        crosscheck.energy_comparisons(probe_records(CHARGED, 0.0)[:1], LOAD, SUPPLY)


def swing_run(offset):
    levels = {"Sum": {"pin": 0.30 + offset, "restored": 1.10}, "Cout": {"pin": 0.80, "restored": 0.05}}
    return {"transitions": [{"from": "010", "to": "110", "levels": levels}]}


LONE_LEVELS = {"sum_end": 0.30, "sumr_end": 1.10, "cout_end": 0.80, "coutr_end": 0.05}


@pytest.mark.parametrize("offset, passed", [(0.0199, True), (-0.0199, True), (0.0201, False), (-0.0201, False)])
def test_swing_comparisons_just_inside_and_past(offset, passed):
    found = crosscheck.swing_comparisons(swing_run(offset), LONE_LEVELS)
    print(f"Sum {offset * 1000:+.1f} mV: {[comparison.verdict for comparison in found]}")
    assert crosscheck.SWING_TOLERANCE == 0.020
    assert [comparison.passed for comparison in found] == [passed, True, True, True]


def leakage_run(transient):
    return {"cell": "kitfa", "transitions": [
        {"from": sequence.vector_name(state), "to": sequence.vector_name(state), "settled_W": transient}
        for state in range(sequence.COUNT)]}


@pytest.mark.parametrize("operating, passed", [(1.1999e-9, True), (0.8001e-9, True), (1.2001e-9, False),
                                               (0.7999e-9, False)])
def test_leakage_comparisons_just_inside_and_past(operating, passed):
    power = {sequence.vector_name(state): 1e-9 for state in range(sequence.COUNT)}
    power["101"] = operating
    found = crosscheck.leakage_comparisons(leakage_run(1e-9), {"power_W": power})
    print(f"state 101 at {operating * 1e9:.4f} nW against 1 nW: {found[5].verdict}")
    assert [comparison.passed for comparison in found] == [True] * 5 + [passed] + [True] * 2


def test_leakage_comparisons_lacking_a_state_fail():
    run = leakage_run(1e-9)
    del run["transitions"][3]
    with pytest.raises(crosscheck.CrossError, match="has 7 self-transitions, not 8"):
        crosscheck.leakage_comparisons(run, {"power_W": {sequence.vector_name(state): 1e-9 for state in range(8)}})


def delay_run(fall, rise):
    return {"cell": "reaxt_axa1_1", "transitions": [
        {"from": "010", "to": "011", "delay": {"sense": "fall", "pin_ps": fall}},
        {"from": "011", "to": "010", "delay": {"sense": "rise", "pin_ps": rise}}]}


@pytest.mark.parametrize("fall, rise, passed", [
    (109.99, 150.0, [True, True]), (90.01, 150.0, [True, True]),
    (110.01, 150.0, [False, True]), (100.0, 134.99, [True, False]),
])
def test_lone_comparisons_just_inside_and_past(fall, rise, passed):
    found = crosscheck.lone_comparisons(delay_run(fall, rise), {"fall_delay": 100e-12, "rise_delay": 150e-12})
    print(f"fall {fall} ps, rise {rise} ps: {[comparison.verdict for comparison in found]}")
    assert [comparison.passed for comparison in found] == passed


def test_lone_comparisons_flag_a_swapped_rise_and_fall():
    found = crosscheck.lone_comparisons(delay_run(100.0, 150.0), {"fall_delay": 150e-12, "rise_delay": 100e-12})
    print([comparison.row() for comparison in found])
    assert [comparison.passed for comparison in found] == [False, False]


def test_lone_comparisons_of_an_unsettled_or_wrong_sense_fail():
    with pytest.raises(crosscheck.CrossError, match="does not settle after 010 > 011"):
        crosscheck.lone_comparisons(delay_run(None, 150.0), {"fall_delay": 1e-10, "rise_delay": 1e-10})
    run = delay_run(100.0, 150.0)
    run["transitions"][0]["delay"]["sense"] = "rise"
    with pytest.raises(crosscheck.CrossError, match="has no Cout fall after 010 > 011"):
        crosscheck.lone_comparisons(run, {"fall_delay": 1e-10, "rise_delay": 1e-10})


# walk history

def test_histories_of_the_second_readings_lie_in_the_walk():
    previous = crosscheck.previous_vector(*crosscheck.SWING_TRANSITION)
    print(f"{previous} ahead of {' > '.join(crosscheck.SWING_TRANSITION)}")
    assert previous == crosscheck.SWING_PREVIOUS == "101"
    assert crosscheck.previous_vector("111", "000") == "111"
    crosscheck.check_history()
    crosscheck.check_history(("111", "000", "000"))


def test_history_outside_the_walk_fails():
    with pytest.raises(crosscheck.CrossError, match="the walk holds no run of 000 000 000"):
        crosscheck.check_history(("000", "000", "000"))
    with pytest.raises(crosscheck.CrossError, match="the walk holds no transition 010 > 01"):
        crosscheck.previous_vector("010", "01")


# Liberty

def test_table_value_interpolates_a_two_by_two_table():
    table = reader.Group("cell_rise", ["delay_template"], {
        "index_1": ["0.1, 0.5"], "index_2": ["0.01, 0.05"], "values": ["1.0, 2.0", "3.0, 5.0"]})
    pin = reader.read(CASES / "table_2x2.lib").one("cell", "stand_in").one("pin", "Cout")
    parsed = pin.one("timing").one("cell_rise")
    assert parsed.attributes == table.attributes
    assert reader.grid(table) == ([0.1, 0.5], [0.01, 0.05], [[1.0, 2.0], [3.0, 5.0]])
    middle = crosscheck.table_value(table, 0.3, 0.03)
    print(f"middle {middle}")
    assert middle == pytest.approx(2.75)
    assert crosscheck.table_value(table, 0.5, 0.05) == pytest.approx(5.0)
    assert crosscheck.table_value(table, 0.1, 0.01) == pytest.approx(1.0)
    assert crosscheck.table_value(table, 0.1, 0.05) == pytest.approx(2.0)


@pytest.mark.parametrize("settings", [(0.47, 0.53, 0.1), (0.2, 0.8, 1.0)])
@pytest.mark.parametrize("rising", [True, False])
def test_library_slew_of_a_straight_ramp(rising, settings):
    ramp = [0, 0, 1.2, 1.2] if rising else [1.2, 1.2, 0, 0]
    wave = synthetic([0, 1, 1.1, 10], {"v(cin)": ramp})
    slew = crosscheck.library_slew(wave, "cin", rising, SUPPLY, 0, 10 * NS, settings)
    print(f"{'rising' if rising else 'falling'} ramp of 100 ps by {settings}: slew {slew / 1e-12:.2f} ps")
    assert slew == pytest.approx(0.6 * 0.1 * NS, rel=1e-9)


def test_library_slew_without_a_crossing_fails():
    wave = synthetic([0, 1, 10], {"v(cin)": [0, 0, 0.5]})
    with pytest.raises(crosscheck.CrossError, match="cin does not cross 47% of the supply"):
        crosscheck.library_slew(wave, "cin", True, SUPPLY, 0, 10 * NS, (0.47, 0.53, 0.1))


def test_slew_thresholds_are_those_of_the_delay_cells_library():
    timing, library = crosscheck.arc_tables(crosscheck.DELAY_CELL, "Cout", "Cin")
    stated = {name: float(library.attributes[name]) for name in (
        "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise", "slew_derate_from_library")}
    print(f"{crosscheck.DELAY_CELL}: {stated}")
    lower, upper, derate = crosscheck.slew_settings(library, True)
    assert (lower * 100, upper * 100, derate) == pytest.approx((stated["slew_lower_threshold_pct_rise"],
                                                               stated["slew_upper_threshold_pct_rise"],
                                                               stated["slew_derate_from_library"]))


def test_slew_settings_without_thresholds_fail():
    library = reader.Group("library", ["stub"], {"slew_derate_from_library": "1"})
    with pytest.raises(crosscheck.CrossError, match="states no slew threshold"):
        crosscheck.slew_settings(library, False)


# results files

def test_load_results_reads_a_good_file():
    data = crosscheck.load_results(CASES / "results" / "good.json")
    assert summary.find(data["transients"], "kitfa", "tt", 1000)["period_ns"] == 1000


@pytest.mark.parametrize("name, message", [("absent.json", "no study results at"),
                                           ("garbled.json", "unreadable study results")])
def test_load_results_of_a_missing_or_garbled_file_fails(name, message):
    with pytest.raises(crosscheck.CrossError, match=message):
        crosscheck.load_results(CASES / "results" / name)


def test_load_results_of_a_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "benches.json"
    path.write_bytes(b'{"transients": [\xff\xfe]}')
    with pytest.raises(crosscheck.CrossError, match="unreadable study results"):
        crosscheck.load_results(path)


# study inputs

def test_reduced_outputs_of_a_small_configuration():
    found = results.reduced_outputs(CASES / "levels.toml")
    print(found)
    assert found == {"reaxt_fa10_1": {"Sum", "Cout"}, "reaxt_axa1_1": set(), "reaxt_axa2_1": {"Cout"},
                     "reaxt_axa3_1": set(), "kitfa": set()}


def test_reduced_outputs_of_the_signoff_configuration():
    found = results.reduced_outputs()
    print(found)
    assert found == {"reaxt_fa10_1": {"Sum", "Cout"}, "reaxt_axa1_1": set(), "reaxt_axa2_1": {"Sum", "Cout"},
                     "reaxt_axa3_1": {"Sum", "Cout"}, "kitfa": set()}


@pytest.mark.parametrize("name", ["absent.toml", "levels_cut_off.toml"])
def test_unreadable_configuration_fails(name):
    with pytest.raises(results.ResultsError, match="cannot read"):
        results.reduced_outputs(CASES / name)


def test_signoff_areas_of_a_good_report():
    found = results.signoff_areas(CASES / "signoff" / "good")
    print(found)
    assert found == {"reaxt_fa10_1": 20.5, "reaxt_axa1_1": 12.25, "reaxt_axa2_1": 14.0, "reaxt_axa3_1": 15.5,
                     "reaxt_rinv_1": 3.5}


def test_signoff_areas_without_a_report_fail(tmp_path):
    with pytest.raises(results.ResultsError, match="no signoff report at"):
        results.signoff_areas(tmp_path)


def test_signoff_areas_without_an_area_fail():
    with pytest.raises(results.ResultsError, match="gives no area for 'reaxt_axa2_1.area_um2'"):
        results.signoff_areas(CASES / "signoff" / "no_area")


def test_kit_area_of_kitfa():
    area = results.kit_area()
    print(f"kitfa's kit cells: {area:.4f} um2")
    assert results.KIT_CELLS == {"sg13g2_xor2_1": 2, "sg13g2_mux2_1": 1}
    assert area == pytest.approx(47.17, abs=0.01)


# command line

def test_command_line_drops_the_worker_count():
    arguments = ["--workers", "6", "--corners", "tt", "ss", "--workers=3", "--results", "build/elsewhere"]
    command = report.command_line("reaxt.study.results", arguments)
    print(command)
    assert command == "python -m reaxt.study.results --corners tt ss --results build/elsewhere"


@pytest.mark.parametrize("module", [results, crosscheck])
def test_abbreviated_worker_count_is_refused(module, capsys):
    with pytest.raises(SystemExit) as stopped:
        module.main(["--work", "6"])
    print(capsys.readouterr().err.strip().splitlines()[-1])
    assert stopped.value.code == 2


def test_configuration_without_an_adder_fails():
    with pytest.raises(results.ResultsError, match="has no \\[\\[cell\\]\\] entry for reaxt_axa3_1"):
        results.reduced_outputs(CASES / "levels_without_axa3.toml")


@pytest.mark.parametrize("area", ["0", "-1.5", "NaN"])
def test_signoff_area_that_is_not_positive_fails(tmp_path, area):
    figures_found = {f"{cell}.area_um2": 10.0 for cell in benches.ADDERS + (benches.RESTORER,)}
    figures_found["reaxt_axa2_1.area_um2"] = float(area)
    (tmp_path / "report.json").write_text(json.dumps({"figures": figures_found}), encoding="utf-8")
    with pytest.raises(results.ResultsError, match="gives reaxt_axa2_1 an area of"):
        results.signoff_areas(tmp_path)


def test_signoff_report_without_figures_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "PARTIAL", "figures": {}}', encoding="utf-8")
    with pytest.raises(results.ResultsError, match="holds no figures"):
        results.signoff_areas(tmp_path)
