"""Window bench of the restoring inverter"""

import json
import math
import shutil

import pytest

from reaxt import spice
from reaxt.study import bench, truth, window

CASES = spice.REPOSITORY / "tests" / "cases" / "window"
FAKE = CASES / "fake_axa2.spice"
AXA2 = "reaxt_axa2_1"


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
    needed = {"reaxt_fa10_1": ["010 > 110", "100 > 110", "101 > 111", "001 > 011", "101 > 001"],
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


# signoff's samples

@pytest.fixture
def signoff_folder(tmp_path, monkeypatch):
    """A copy of the hand-made signoff folder, read with the stand-in netlists as the extracted ones."""
    folder = tmp_path / "signoff"
    shutil.copytree(CASES / "signoff", folder)

    # Rename each log to run.log here, since the project's ignore list hides *.log files in the repository.
    for log in folder.rglob("run.log.txt"):
        log.rename(log.with_name("run.log"))
    monkeypatch.setattr(window, "EXTRACTED", CASES / "extracted")
    return folder


def _sample(folder, name):
    return folder / "spec" / "window_axa2" / name


def _edit(path, old, new):
    text = path.read_text(encoding="utf-8")
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1), encoding="utf-8")


def test_signoff_samples_are_read(signoff_folder):
    print(f"reading 2 samples at tt and ss of window_axa2 from {signoff_folder}")
    found = window.read_signoff(signoff_folder, [AXA2], 2)
    assert set(found.results) == {(AXA2, corner, seed) for corner in ("tt", "ss") for seed in (1, 2)}
    first = found.results[(AXA2, "tt", 1)]
    assert first["high_margin_millivolts"] == 94.7331
    assert first["low_margin_millivolts"] == 45.9354
    assert first["trip_cout"] == 0.5769955
    assert first["read_ok"] == 1.0
    assert (found.version, found.verdict, found.spec_status) == ("1.6c", "PASS", "pass")
    assert found.rows == {"axa2_high_margin": "pass", "axa2_low_margin": "pass"}
    assert found.ngspice is None


def test_signoff_benches_follow_the_configuration():
    found = window.signoff_benches(sorted(window.SEQUENCES))
    print(f"benches of signoff/reaxt.toml: {found}")
    assert {cell: entry.name for cell, entry in found.items()} == {
        "reaxt_fa10_1": "window_fa10", "reaxt_axa2_1": "window_axa2", "reaxt_axa3_1": "window_axa3"}
    assert found[AXA2].rows == ("axa2_high_margin", "axa2_low_margin")


def test_a_cell_without_a_signoff_bench_fails(tmp_path):
    print("a configuration whose only window bench is that of reaxt_fa10_1")
    configuration = tmp_path / "nokit.toml"
    configuration.write_text('[[bench]]\nname = "window_fa10"\ndeck = "benches/window/reaxt_fa10_1.sp"\n')
    with pytest.raises(window.WindowError, match="has 0 \\[\\[bench\\]\\] entries with the deck benches/window/reaxt_axa2_1.sp"):
        window.signoff_benches([AXA2], configuration)


def test_sample_logs_name_their_ngspice(signoff_folder):
    print("sample logs that print ngspice-45, then one that prints ngspice-44")
    for log in signoff_folder.rglob("run.log"):
        _edit(log, "Note: No compatibility mode selected!", "** ngspice-45 : Circuit level simulation program")
    assert window.read_signoff(signoff_folder, [AXA2], 2).ngspice == "ngspice-45"
    _edit(_sample(signoff_folder, "ss_sample_2") / "run.log", "ngspice-45", "ngspice-44")
    with pytest.raises(window.WindowError, match="name more than one ngspice: ngspice-44 and ngspice-45"):
        window.read_signoff(signoff_folder, [AXA2], 2)


def _no_report(folder):
    (folder / "report.json").unlink()


def _garbled_report(folder):
    (folder / "report.json").write_text("{\"verdict\": ", encoding="utf-8")


def _report_edit(change):
    def damage(folder):
        table = json.loads((folder / "report.json").read_text(encoding="utf-8"))
        change(table)
        (folder / "report.json").write_text(json.dumps(table), encoding="utf-8")
    return damage


def _spec_not_run(table):
    del table["checks"]["spec"]
    table["not_run"], table["verdict"] = ["spec"], "PARTIAL"


def _row_missing(table):
    table["checks"]["spec"]["items"].pop()


def _row_error(table):
    table["checks"]["spec"]["items"][0]["status"] = "error"


def _missing_sample(folder):
    shutil.rmtree(_sample(folder, "tt_sample_2"))


def _extra_sample(folder):
    shutil.copytree(_sample(folder, "tt_sample_2"), _sample(folder, "tt_sample_3"))


def _missing_bench(folder):
    shutil.rmtree(folder / "spec" / "window_axa2")


def _missing_file(name):
    return lambda folder: (_sample(folder, "ss_sample_1") / name).unlink()


def _log_edit(old, new):
    return lambda folder: _edit(_sample(folder, "tt_sample_2") / "run.log", old, new)


def _deck_edit(old, new):
    return lambda folder: _edit(_sample(folder, "ss_sample_2") / "run.sp", old, new)


def _netlist_edit(folder):
    _edit(_sample(folder, "tt_sample_1") / "cells.spice", "X0 Sum Y X VSS", "X0 Sum X Y VSS")


DAMAGES = {
    "no report.json": (_no_report, "no report.json in"),
    "report.json not JSON": (_garbled_report, "report.json is not JSON"),
    "spec check not run": (_report_edit(_spec_not_run), "says that the spec check did not run \\(verdict PARTIAL\\)"),
    "row not judged": (_report_edit(_row_missing), "has no spec item axa2_low_margin"),
    "row not run": (_report_edit(_row_error), "signoff could not run the row axa2_high_margin"),
    "missing sample": (_missing_sample, "holds 1 of the 2 samples at tt that the study wants: tt_sample_2 missing"),
    "extra sample": (_extra_sample, "holds tt_sample_3, which the study does not expect"),
    "missing bench": (_missing_bench, "so signoff did not run the bench window_axa2"),
    "missing log": (_missing_file("run.log"), "no run.log in .*ss_sample_1"),
    "missing deck": (_missing_file("run.sp"), "no run.sp in .*ss_sample_1"),
    "garbled value": (_log_edit("high_margin_millivolts = 63.7803", "high_margin_millivolts = 63.78x3"),
                      "measure high_margin_millivolts has no number in .*tt_sample_2"),
    "value not a number": (_log_edit("low_margin_millivolts = 38.4118", "low_margin_millivolts = nan"),
                           "measure low_margin_millivolts is not a number in .*tt_sample_2"),
    "missing figure line": (_log_edit("read_ok = 1\n", ""), "1 measures missing from .*tt_sample_2.*, first read_ok"),
    "ngspice error": (_log_edit("read_ok = 1\n", "read_ok = 1\nError: no such vector sumy_06\n"),
                      "ngspice failed in .*tt_sample_2.*no such vector"),
    "wrong seed": (_deck_edit(".option seed=2", ".option seed=7"), "ss_sample_2/run.sp runs at seed 7, not at seed 2"),
    "wrong corner": (_deck_edit("mos_ss_mismatch\n", "mos_tt_mismatch\n"), "ss_sample_2/run.sp runs at models mos_tt_mismatch.* not at ss"),
    "other bench": (_deck_edit("VHALF half 0 {vdd/2}", "VHALF half 0 {vdd/3}"), "does not run the committed bench benches/window/reaxt_axa2_1.sp"),
    "line after the bench": (_deck_edit(".param vdd=1.08\n.param signoff", "tran 1e-09 1e-06\n.param vdd=1.08\n.param signoff"),
                             "holds more than the committed bench"),
    "other netlist": (_netlist_edit, "tt_sample_1/cells.spice does not hold the netlist of reaxt_axa2_1"),
}


@pytest.mark.parametrize("damage", DAMAGES, ids=list(DAMAGES))
def test_damaged_signoff_folder_fails(signoff_folder, damage):
    change, message = DAMAGES[damage]
    print(f"signoff folder with {damage}")
    change(signoff_folder)
    with pytest.raises((window.WindowError, spice.SpiceError), match=message):
        window.read_signoff(signoff_folder, [AXA2], 2)


def test_fewer_samples_than_wanted_fail(signoff_folder):
    print("asking for 3 samples where signoff ran 2")
    with pytest.raises(window.WindowError, match="holds 2 of the 3 samples at tt that the study wants: tt_sample_3 missing"):
        window.read_signoff(signoff_folder, [AXA2], 3)


def test_missing_signoff_folder_stops_the_command(tmp_path, capsys):
    print("running the study on a signoff folder that does not exist")
    assert window.main(["--signoff", str(tmp_path / "none"), "--cells", AXA2]) == 2
    assert f"error: no signoff folder {tmp_path / 'none'}" in capsys.readouterr().err


def test_row_statuses_in_words():
    print("statuses of rows that all pass, and of rows that differ")
    assert window.statuses({"a": "pass", "b": "pass"}) == "pass for all 2 window rows"
    assert window.statuses({"a": "pass", "b": "fail"}) == "pass for row a and fail for row b"


def test_document_names_each_source(signoff_folder):
    print("document of the hand-made samples, with their tt samples standing in for the nominal runs")
    found = window.read_signoff(signoff_folder, [AXA2], 2)
    results = dict(found.results)
    for corner_name in window.NOMINAL_CORNERS:
        results[(AXA2, corner_name, None)] = found.results[(AXA2, "tt", 1)]
    inverter = {corner_name: {f"{figure}_{name}": -1e-9 for name in ("rinv", "kit")
                              for figure in ("trip", "high_current", "low_current")}
                for corner_name in window.NOMINAL_CORNERS}
    text = "\n\n".join(window.document(results, inverter, window.weakest_levels(results, [AXA2]), [AXA2], 2,
                                         "python -m reaxt.study.window", "ngspice-45", found))
    assert f"| Margins under mismatch | read from the run of signoff 1.6c in `{signoff_folder}`, whose sample logs " \
           "do not name ngspice's version |" in text
    assert "| Nominal margins | simulated by this command with ngspice-45 |" in text
    assert "verdict PASS and the status pass for the spec check, with pass for all 2 window rows" in text
    high = window.summary([found.results[(AXA2, "tt", seed)]["high_margin_millivolts"] for seed in (1, 2)])
    assert f"| {AXA2} | tt | " in text and f"| {high['mean']:.1f} | {high['sigma']:.1f} |" in text
