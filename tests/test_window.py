"""Window bench of the restoring inverter"""

import math

import pytest

from reaxt import spice
from reaxt.study import bench, truth, window

FAKE = spice.REPOSITORY / "tests" / "cases" / "window" / "fake_axa2.spice"


def test_reads_follow_the_truth_table():
    found = window.reads("reaxt_axa2_1")
    print(f"AXA2 window reads: {[(r.output, r.transition, r.expected) for r in found]}")
    assert len(found) == 2 * (len(window.SEQUENCES["reaxt_axa2_1"]) - 1)
    table = truth.cell_table("reaxt_axa2_1")
    for read in found:
        after = int(read.transition.split(" > ")[1], 2)
        assert read.expected == table[after][read.output]
        assert read.time == pytest.approx((read.index + 1) * window.HOLD)


def test_every_window_transition_of_the_walk_is_applied():
    print("checking that the transitions that set the window are in each sequence")
    needed = {"reaxt_fa10_1": ["010 > 110", "100 > 110", "110 > 100", "111 > 100"],
              "reaxt_axa2_1": ["010 > 110", "100 > 110", "110 > 100", "111 > 100"],
              "reaxt_axa3_1": ["010 > 110", "100 > 110", "011 > 111", "101 > 111", "001 > 101", "111 > 101",
                               "110 > 100"]}
    for cell, transitions in needed.items():
        applied = {read.transition for read in window.reads(cell)}
        assert set(transitions) <= applied, cell


def test_committed_decks_equal_generated():
    for cell in sorted(window.SEQUENCES):
        print(f"comparing benches/window/{cell}.sp with the generator")
        assert (window.DECKS / f"{cell}.sp").read_text(encoding="utf-8") == window.deck(cell)


def test_unknown_cell_fails():
    with pytest.raises(window.WindowError, match="nocell has no window sequence"):
        window.reads("nocell")


def test_summary_of_samples():
    found = window.summary([1.0, 3.0])
    print(f"summary of 1 and 3: {found}")
    assert found["mean"] == 2.0
    assert found["sigma"] == pytest.approx(math.sqrt(2))
    assert found["three_sigma_low"] == pytest.approx(2.0 - 3 * math.sqrt(2))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [1.0, "2"]])
def test_summary_refuses_too_few_or_garbled_samples(values):
    with pytest.raises(window.WindowError):
        window.summary(values)


def test_readout_yield():
    assert window.readout_yield([1.0, 0.0, 1.0, 1.0]) == 0.75
    for flags in ([], [1.0, 0.5]):
        with pytest.raises(window.WindowError):
            window.readout_yield(flags)


@pytest.mark.parametrize("order", [1, -1])
def test_weakest_levels_in_both_orders(order):
    levels = [(0.65, "a", 1), (0.60, "b", 1), (0.50, "c", 0), (0.55, "d", 0)][::order]
    print(f"weakest of {levels}")
    assert window.weakest(levels, 1) == (0.60, "b")
    assert window.weakest(levels, 0) == (0.55, "d")


def test_weakest_needs_both_kinds():
    with pytest.raises(window.WindowError, match="no level that should be 0"):
        window.weakest([(0.7, "a", 1)], 0)


def test_missing_extracted_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(window, "EXTRACTED", tmp_path)
    with pytest.raises(window.WindowError, match="run signoff extract signoff/reaxt.toml reaxt_axa2_1"):
        window.extracted("reaxt_axa2_1")


def _margins(tmp_path, high_110, high_111, low_100, trip=0.6):
    parameters = f".param high_110={high_110} high_111={high_111} low_100={low_100} trip={trip}\n"
    text = (window.header("window arithmetic", bench.CORNERS["tt"], [FAKE]) + parameters
            + window.body(window.deck("reaxt_axa2_1")))
    run = spice.run(text, "window", tmp_path)
    return spice.read_measures(run.log, ["high_margin_millivolts", "low_margin_millivolts", "read_ok",
                                         "trip_cout"])


@pytest.mark.parametrize("highs", [(0.70, 0.65), (0.65, 0.70)])
def test_margins_take_the_weakest_read_in_both_orders(tmp_path, highs):
    print(f"stand-in levels: highs {highs}, low 0.52, trip 0.6")
    found = _margins(tmp_path, *highs, 0.52)
    assert found["trip_cout"] == pytest.approx(0.6, abs=0.002)
    assert found["high_margin_millivolts"] == pytest.approx(50, abs=2)
    assert found["low_margin_millivolts"] == pytest.approx(80, abs=2)
    assert found["read_ok"] == 1


def test_a_high_just_under_the_trip_point_reads_wrong(tmp_path):
    print("stand-in levels: a high 10 mV under a 0.6 V trip point")
    found = _margins(tmp_path, 0.70, 0.59, 0.52)
    assert found["high_margin_millivolts"] == pytest.approx(-10, abs=2)
    assert found["read_ok"] == 0


def test_a_low_just_over_the_trip_point_reads_wrong(tmp_path):
    print("stand-in levels: a low 10 mV over a 0.6 V trip point")
    found = _margins(tmp_path, 0.70, 0.70, 0.61)
    assert found["low_margin_millivolts"] == pytest.approx(-10, abs=2)
    assert found["read_ok"] == 0


def _inverter(tmp_path, name, text):
    schematic = spice.REPOSITORY / "cells" / window.INVERTER / f"{window.INVERTER}.spice"
    run = spice.run(window.header("inverter", bench.CORNERS["tt"], [schematic]) + text, name, tmp_path)
    return run.log


def test_trip_point_agrees_with_the_series_source_method(tmp_path):
    print("trip point of the inverter by an input sweep and by the window bench's series source")
    swept = spice.read_measures(_inverter(tmp_path, "swept", window.body(window.inverter_deck(0.66, 0.54))),
                                ["trip_rinv"])["trip_rinv"]
    shifted = spice.read_measures(_inverter(tmp_path, "shifted", "\n".join([
        "VDD vdd 0 {vdd}", "VHALF half 0 {vdd/2}", "VA a 0 0.3", "VS a ar 0",
        f"XR ar y vdd 0 {window.INVERTER}", ".control", "stop after 10000",
        f"dc VS {-window.SHIFT:g} {window.SHIFT:g} {window.SHIFT_STEP:g}",
        "meas dc trip find v(ar) when v(y)=v(half)", ".endc", ".end", ""])), ["trip"])["trip"]
    print(f"swept {swept:.4f} V, shifted {shifted:.4f} V")
    assert 0.5 < swept < 0.65
    assert shifted == pytest.approx(swept, abs=0.002)


def test_static_current_agrees_with_an_operating_point(tmp_path):
    print("supply current of the inverter at 0.66 V from the sweep and from an operating point")
    swept = spice.read_measures(_inverter(tmp_path, "swept", window.body(window.inverter_deck(0.66, 0.54))),
                                ["high_current_rinv"])["high_current_rinv"]
    log = _inverter(tmp_path, "point", "\n".join([
        "VDD vdd 0 {vdd}", "VA a 0 0.66", f"XR a y vdd 0 {window.INVERTER}", ".control", "stop after 100",
        "op", "let supply_current = -i(VDD)", "print supply_current", ".endc", ".end", ""]))
    value = spice.read_measures(log, ["supply_current"])["supply_current"]
    print(f"sweep {-swept * 1e6:.3f} uA, operating point {value * 1e6:.3f} uA")
    assert value > 0.2e-6
    assert -swept == pytest.approx(value, rel=0.01)


def test_supply_current_is_stated_in_nanoamperes_to_three_figures():
    print("formatting supply currents of -1.3851 uA, -57.04 nA and -27.3 pA")
    assert window.nanoamperes(-1.3851e-6) == "1385"
    assert window.nanoamperes(-57.04e-9) == "57"
    assert window.nanoamperes(-27.3e-12) == "0.0273"


def test_a_sequence_without_a_low_read_fails(monkeypatch):
    print("a window sequence of 110 and 111 only, where AXA2 reads no low")
    monkeypatch.setitem(window.SEQUENCES, "reaxt_axa2_1", ("110", "111", "110"))
    with pytest.raises(window.WindowError, match="reads no output that should be 0"):
        window.reads("reaxt_axa2_1")
