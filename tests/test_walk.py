"""Tests of the schematic walk"""

import string

import pytest

from reaxt import spice
from reaxt.study import bench, levels, sequence, truth, walk

REPOSITORY = spice.REPOSITORY
AXA1 = REPOSITORY / "cells" / "reaxt_axa1_1" / "reaxt_axa1_1.spice"
FA10 = REPOSITORY / "cells" / "reaxt_fa10_1" / "reaxt_fa10_1.spice"
AXA2 = REPOSITORY / "cells" / "reaxt_axa2_1" / "reaxt_axa2_1.spice"
LONE_STEP = REPOSITORY / "tests" / "cases" / "study" / "axa2_lone_step.sp"
AXA2_TT = REPOSITORY / "doc" / "study" / "walk" / "reaxt_axa2_1_tt.md"


def axa1_walk():
    return bench.walk_deck("reaxt_axa1_1", AXA1, bench.CORNERS["tt"], 20e-9, [5e-9, 20e-9], True)


def measure_names(plan):
    names = []
    for index in range(len(plan.transitions)):
        for read in range(len(plan.reads)):
            for output in plan.output_nets:
                names += [bench.measure_name(output, index, read), bench.measure_name(output, index, read, True)]
    return names


# de Bruijn sequence

def test_sequence_holds_every_pair_once():
    walk_sequence = sequence.walk_sequence()
    assert len(walk_sequence) == 64
    pairs = sequence.transitions(walk_sequence)
    assert sorted(pairs) == [(a, b) for a in range(8) for b in range(8)]
    assert pairs[0] == (walk_sequence[-1], walk_sequence[0])


def test_sequence_is_fixed():
    assert sequence.de_bruijn() == sequence.de_bruijn()
    assert sequence.de_bruijn()[:8] == [0, 0, 1, 0, 2, 0, 3, 0]


def test_doubled_pair_fails():
    doubled = sequence.walk_sequence()
    doubled[1] = 1
    with pytest.raises(sequence.SequenceError, match="appears 2 times"):
        sequence.check_walk(doubled)


def test_sixty_five_word_ring_fails():
    ring = sequence.walk_sequence()
    with pytest.raises(sequence.SequenceError, match="65 vectors"):
        sequence.check_walk(ring + ring[:1])


def test_vector_names_read_x_y_cin():
    assert sequence.vector_name(0b110) == "110"
    assert sequence.vector_bits(0b100) == (1, 0, 0)


# Valid-level classifier

@pytest.mark.parametrize("supply", [1.2, 1.08])
def test_classifier_limits(supply):
    low_band = 0.1 * supply
    high_band = 0.9 * supply
    assert levels.read_bit(low_band - 1e-4, supply) == 1
    assert levels.read_bit(low_band + 1e-4, supply) is None
    assert levels.read_bit(high_band + 1e-4, supply) == 0
    assert levels.read_bit(high_band - 1e-4, supply) is None
    assert levels.is_valid(low_band - 1e-4, supply, 1)
    assert not levels.is_valid(low_band - 1e-4, supply, 0)
    assert not levels.is_valid(high_band - 1e-4, supply, 0)


# Level pickers

def test_lowest_high_in_both_orders():
    levels_in = [(0.68, "Cout 010 > 110"), (0.95, "Sum 000 > 001")]
    assert levels.lowest_high(levels_in) == (0.68, "Cout 010 > 110")
    assert levels.lowest_high(levels_in[::-1]) == (0.68, "Cout 010 > 110")


def test_highest_low_in_both_orders():
    levels_in = [(0.49, "Cout 110 > 100"), (0.01, "Sum 111 > 110")]
    assert levels.highest_low(levels_in) == (0.49, "Cout 110 > 100")
    assert levels.highest_low(levels_in[::-1]) == (0.49, "Cout 110 > 100")


def test_empty_pick_fails():
    with pytest.raises(levels.LevelError):
        levels.lowest_high([])
    with pytest.raises(levels.LevelError):
        levels.highest_low([])


def test_passed_levels_and_unsettled_transitions():
    records = [
        {"from": "010", "to": "110", "outputs": {
            "Sum": {"expected": 0, "volts": [0.02, 0.01], "valid": [True, True]},
            "Cout": {"expected": 1, "volts": [0.48, 0.68], "valid": [False, True]}}},
        {"from": "111", "to": "100", "outputs": {
            "Sum": {"expected": 1, "volts": [0.81, 0.93], "valid": [True, True]},
            "Cout": {"expected": 0, "volts": [0.70, 0.50], "valid": [False, True]}}},
    ]
    assert walk.unsettled(records, 0) == ["010 > 110 (Cout)", "111 > 100 (Cout)"]
    assert walk.unsettled(records, 1) == []
    assert levels.lowest_high(walk.passed_levels(records, 0, 1)) == (0.48, "Cout 010 > 110")
    assert levels.highest_low(walk.passed_levels(records, 1, 0)) == (0.50, "Cout 111 > 100")


# Bench

def test_instance_follows_port_names():
    assert bench.instance("reaxt_axa1_1", ["VSS", "Cout", "Cin", "Y", "X", "VDD"]) == \
        "XDUT 0 cout cin y x vdd reaxt_axa1_1"


def test_sum_is_read_on_cin_for_axa1():
    ports = bench.subckt_ports(AXA1, "reaxt_axa1_1")
    assert ports == ["X", "Y", "Cin", "Cout", "VDD", "VSS"]
    assert bench.output_nets(ports, True) == {"Sum": "cin", "Cout": "cout"}
    with pytest.raises(bench.BenchError, match="port sum missing"):
        bench.output_nets(ports, False)


@pytest.mark.parametrize(
    "ports, message",
    [
        (["X", "Y", "Cin", "Sum", "Cout", "VDD", "VSS", "SUB"], "unknown port SUB"),
        (["X", "Y", "Sum", "Cout", "VDD", "VSS"], "port cin missing"),
        (["X", "X", "Y", "Cin", "Sum", "Cout", "VDD", "VSS"], "appears twice"),
    ],
)
def test_bad_ports_fail(ports, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.output_nets(ports, False)


def test_deck_drives_and_loads():
    plan = bench.walk_deck("reaxt_fa10_1", FA10, bench.CORNERS["ss_cold"], 1e-6, walk.READS, False)
    deck = plan.deck
    assert deck.count("sg13g2_buf_1") == 3
    assert deck.count("sg13g2_inv_1") == 8
    assert "VPCIN cind cin 0" in deck
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp -40" in deck
    assert "XDUT x y cin sum cout vdd 0 reaxt_fa10_1" in deck
    assert "stop after" in deck
    assert len(plan.transitions) == 64


def test_sources_start_on_the_last_vector():
    vectors = [7, 0, 1]
    assert bench.source(vectors, 2, 1e-6, 1.2).split() == \
        ["+", "0", "1.2", "1e-06", "1.2", "1.00002e-06", "0", "2e-06", "0", "2.00002e-06", "1.2"]


# Output parser

def test_missing_log_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        bench.read_walk(axa1_walk(), tmp_path / "ngspice.log", truth.expected("reaxt_axa1_1"))


def test_parsed_log_judges_each_output(tmp_path):
    plan = axa1_walk()
    log = tmp_path / "ngspice.log"
    log.write_text("".join(f"{name} = 0.05\n" for name in measure_names(plan)), encoding="utf-8")
    records = bench.read_walk(plan, log, truth.expected("reaxt_axa1_1"))
    assert len(records) == 64
    first = records[0]
    assert (first["from"], first["to"]) == ("111", "000")
    assert first["outputs"]["Cout"]["read"] == [1, 1]
    assert first["outputs"]["Cout"]["valid"] == [False, False]


@pytest.mark.parametrize("garble", ["drop", "value"])
def test_garbled_log_fails(tmp_path, garble):
    plan = axa1_walk()
    names = measure_names(plan)
    lines = [f"{name} = 0.05" for name in names]
    if garble == "drop":
        del lines[100]
    else:
        lines[100] = f"{names[100]} = 0.0x5"
    log = tmp_path / "ngspice.log"
    log.write_text("\n".join(lines) + "\n", encoding="utf-8")
    with pytest.raises(spice.SpiceError, match="missing|no number"):
        bench.read_walk(plan, log, truth.expected("reaxt_axa1_1"))


# Walk level against a second simulation

def committed_row(path, before, after):
    """Voltages of one transition in a committed walk table, keyed by heading."""
    lines = [line for line in path.read_text(encoding="utf-8").splitlines() if line.startswith("| ")]
    headings = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for line in lines[1:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:2] == [before, after]:
            return {heading: float(cell) for heading, cell in zip(headings, cells) if heading.endswith("(V)")}
    raise AssertionError(f"no row {before} > {after} in {path}")


def test_walk_level_agrees_with_a_lone_step(tmp_path):
    # The walk holds 101 and 010 for 1 us each before 010 to 110, as the lone deck does.
    walked = committed_row(AXA2_TT, "010", "110")
    deck = string.Template(LONE_STEP.read_text(encoding="utf-8")).substitute(netlist=AXA2)
    run = spice.run(deck, "axa2_lone_step", tmp_path)
    lone = spice.read_measures(run.log, ["sum_20ns", "sum_1us", "cout_20ns", "cout_1us"])
    pairs = {
        "Sum 20 ns (V)": lone["sum_20ns"], "Sum 1 us (V)": lone["sum_1us"],
        "Cout 20 ns (V)": lone["cout_20ns"], "Cout 1 us (V)": lone["cout_1us"],
    }
    for heading, value in pairs.items():
        print(f"AXA2 010 > 110 at tt, {heading}: walk {walked[heading]:.3f}, lone step {value:.3f}")
        assert abs(value - walked[heading]) <= 0.02, heading
