"""Tests of the extracted walk's comparison"""

import copy
import json

import pytest

from reaxt.study import walk

READS_NS = [20, 1000]


def record(before, after, sum_level, cout_level):
    """One transition with (expected bit, volts at each read) for Sum and Cout."""
    return {"from": before, "to": after, "outputs": {
        "Sum": {"expected": sum_level[0], "volts": list(sum_level[1])},
        "Cout": {"expected": cout_level[0], "volts": list(cout_level[1])},
    }}


def schematic_run():
    return {"cell": "reaxt_axa2_1", "corner": "tt", "supply": 1.2, "transitions": [
        record("010", "110", (0, [0.02, 0.01]), (1, [0.48, 0.68])),
        record("111", "100", (1, [0.81, 1.19]), (0, [0.70, 0.50])),
        record("100", "110", (0, [0.01, 0.00]), (1, [0.50, 0.75])),
    ]}


def results(kind, runs):
    return {"command": "python -m reaxt.study.walk", "netlists": kind, "ngspice": "ngspice-45",
            "period_ns": 1000, "reads_ns": list(READS_NS), "limit": 0.1, "runs": runs}


def cout_after(run, transition, read, volts):
    for step in run["transitions"]:
        if f"{step['from']} > {step['to']}" == transition:
            step["outputs"]["Cout"]["volts"][read] = volts
            return run
    raise AssertionError(f"no {transition}")


def named(found):
    return sorted((level.name, level.schematic_where, level.read_ns) for level in walk.moved(found))


# Pairing and the 20 mV test

@pytest.mark.parametrize("change, moves", [(0.0205, True), (-0.0205, True), (0.0195, False), (-0.0195, False)])
def test_change_past_the_limit_is_named(change, moves):
    extracted = cout_after(schematic_run(), "010 > 110", 1, 0.68 + change)
    found = walk.compare_run(schematic_run(), extracted, READS_NS)
    level = next(level for level in found if level.name == "Cout" and level.schematic_where == "010 > 110")
    print(f"Cout 010 > 110 at 1 us moves {level.change * 1000:+.1f} mV, named: {bool(walk.moved(found))}")
    assert level.change == pytest.approx(change)
    if moves:
        assert named(found) == [("Cout", "010 > 110", 1000), ("lowest high", "Cout 010 > 110", 1000)]
    else:
        assert named(found) == []


@pytest.mark.parametrize("change, moves", [(0.0205, True), (-0.0205, True), (0.0195, False), (-0.0195, False)])
def test_pick_past_the_limit_is_named(change, moves):
    extracted = cout_after(schematic_run(), "111 > 100", 0, 0.70 + change)
    found = walk.compare_run(schematic_run(), extracted, READS_NS)
    print(f"highest low at 20 ns moves {change * 1000:+.1f} mV, named: {bool(walk.moved(found))}")
    assert named(found) == ([("highest low", "Cout 111 > 100", 20)] if moves else [])


def test_pick_follows_its_own_walk():
    extracted = cout_after(schematic_run(), "100 > 110", 0, 0.45)
    found = walk.compare_run(schematic_run(), extracted, READS_NS)
    high = next(level for level in found if level.name == "lowest high" and level.read_ns == 20)
    print(f"lowest high at 20 ns: {high.schematic_where} against {high.extracted_where}")
    assert (high.schematic, high.schematic_where) == (0.48, "Cout 010 > 110")
    assert (high.extracted, high.extracted_where) == (0.45, "Cout 100 > 110")
    assert walk.moved(found) == [high]


def test_reduced_swing_in_either_walk_is_kept():
    extracted = schematic_run()
    extracted["transitions"][1]["outputs"]["Sum"]["volts"][1] = 1.05
    found = walk.compare_run(schematic_run(), extracted, READS_NS)
    outputs = sorted((level.name, level.schematic_where) for level in found if level.name in walk.OUTPUTS)
    print(f"reduced levels at 1 us: {outputs}")
    assert outputs == [("Cout", "010 > 110"), ("Cout", "100 > 110"), ("Cout", "111 > 100"), ("Sum", "111 > 100")]


@pytest.mark.parametrize("supply", [1.2, 1.08])
def test_swing_limit(supply):
    print(f"swing limit at {supply} V")
    assert walk.swing_reduced(supply - 0.1 * supply - 1e-4, supply, 1)
    assert not walk.swing_reduced(supply - 0.1 * supply + 1e-4, supply, 1)
    assert walk.swing_reduced(0.1 * supply + 1e-4, supply, 0)
    assert not walk.swing_reduced(0.1 * supply - 1e-4, supply, 0)


# Levels missing from one walk

@pytest.mark.parametrize("shorter", ["schematic", "extracted"])
def test_missing_transition_fails(shorter):
    runs = {"schematic": schematic_run(), "extracted": schematic_run()}
    del runs[shorter]["transitions"][2]
    print(f"100 > 110 left out of the {shorter} walk")
    with pytest.raises(walk.WalkError, match=f"100 > 110 is missing from the {shorter} walk"):
        walk.compare_run(runs["schematic"], runs["extracted"], READS_NS)


@pytest.mark.parametrize("shorter", ["schematic", "extracted"])
def test_missing_output_fails(shorter):
    runs = {"schematic": schematic_run(), "extracted": schematic_run()}
    del runs[shorter]["transitions"][0]["outputs"]["Sum"]
    print(f"Sum 010 > 110 left out of the {shorter} walk")
    with pytest.raises(walk.WalkError, match=f"Sum 010 > 110 is missing from the {shorter} walk"):
        walk.compare_run(runs["schematic"], runs["extracted"], READS_NS)


def test_missing_schematic_run_fails():
    extracted = schematic_run()
    extracted["corner"] = "ss_cold"
    print("extracted run at ss_cold without a schematic run")
    with pytest.raises(walk.WalkError, match="holds reaxt_axa2_1 at ss_cold 0 times"):
        walk.compare(results("schematic", [schematic_run()]), results("extracted", [extracted]))


def test_garbled_run_fails():
    extracted = schematic_run()
    del extracted["supply"]
    print("extracted run without its supply")
    with pytest.raises(walk.WalkError, match="garbled walk results"):
        walk.compare(results("schematic", [schematic_run()]), results("extracted", [extracted]))


@pytest.mark.parametrize("field, value", [("reads_ns", [20, 500]), ("ngspice", "ngspice-44"), ("period_ns", 20)])
def test_walks_of_other_settings_fail(field, value):
    extracted = results("extracted", [schematic_run()])
    extracted[field] = value
    print(f"extracted walk with {field} = {value}")
    with pytest.raises(walk.WalkError, match=f"differ in {field}"):
        walk.compare(results("schematic", [schematic_run()]), extracted)


# Saved results

def test_saved_results_read_back(tmp_path):
    path = tmp_path / "walk.json"
    path.write_text(json.dumps(results("schematic", [schematic_run()])), encoding="utf-8")
    print(f"reading {path}")
    assert walk.load_results(path, walk.SCHEMATIC)["runs"][0]["cell"] == "reaxt_axa2_1"
    with pytest.raises(walk.WalkError, match="hold schematic netlists, not extracted ones"):
        walk.load_results(path, walk.EXTRACTION)


@pytest.mark.parametrize("text, message", [
    (None, "no schematic walk results"),
    ("{\"runs\": [", "unreadable walk results"),
    (json.dumps({"runs": []}), "lack netlists, ngspice, period_ns, reads_ns and limit"),
])
def test_bad_saved_results_fail(tmp_path, text, message):
    path = tmp_path / "walk.json"
    if text is not None:
        path.write_text(text, encoding="utf-8")
    print(f"reading {text!r}")
    with pytest.raises(walk.WalkError, match=message):
        walk.load_results(path, walk.SCHEMATIC)


# Extracted netlists

def test_missing_extracted_netlist_fails(tmp_path):
    (tmp_path / "reaxt_fa10_1.spice").write_text(".subckt reaxt_fa10_1\n.ends\n", encoding="utf-8")
    print(f"only reaxt_fa10_1 in {tmp_path}")
    found = walk.extracted_netlists(["reaxt_fa10_1"], tmp_path)
    assert found == {"reaxt_fa10_1": tmp_path / "reaxt_fa10_1.spice"}
    with pytest.raises(walk.WalkError) as error:
        walk.extracted_netlists(["reaxt_fa10_1", "reaxt_axa1_1", "reaxt_axa3_1"], tmp_path)
    assert "no extracted netlist for reaxt_axa1_1" in str(error.value)
    assert "write them with `signoff extract signoff/reaxt.toml reaxt_axa1_1 reaxt_axa3_1`" in str(error.value)


def test_extracted_walk_without_a_netlist_stops(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(walk, "EXTRACTED", tmp_path / "extracted")
    code = walk.main(["--extracted", "--cells", "reaxt_axa3_1", "--results", str(tmp_path / "study"),
                      "--doc", str(tmp_path / "doc")])
    error = capsys.readouterr().err
    print(f"exit {code}: {error.strip()}")
    assert code == 2
    assert "no extracted netlist for reaxt_axa3_1" in error
    assert "`signoff extract signoff/reaxt.toml reaxt_axa3_1`" in error
    assert not (tmp_path / "doc").exists()


# Comparison document

def test_document_names_each_moved_level():
    extracted = cout_after(schematic_run(), "100 > 110", 0, 0.45)
    extracted = cout_after(extracted, "111 > 100", 1, 0.53)
    found = walk.compare_run(schematic_run(), extracted, READS_NS)
    blocks = walk.comparison_document(found, [extracted], "python -m reaxt.study.walk --extracted", "ngspice-45")
    text = "\n\n".join(blocks)
    print(text)
    assert ("- reaxt_axa2_1 at tt, lowest high at 20 ns: Cout 010 > 110 at 0.480 V in the schematic walk and "
            "Cout 100 > 110 at 0.450 V in the extracted walk (-30.0 mV)") in text
    assert ("- reaxt_axa2_1 at tt, Cout 111 > 100 at 1 us: 0.500 V in the schematic walk and "
            "0.530 V in the extracted walk (+30.0 mV)") in text
    assert "| tt | Cout | 1 us | 111 > 100 | 0.500 | 111 > 100 | 0.530 | +30.0 |" in text


def test_document_without_moved_levels():
    found = walk.compare_run(schematic_run(), copy.deepcopy(schematic_run()), READS_NS)
    text = "\n\n".join(walk.comparison_document(found, [schematic_run()], "python -m reaxt.study.walk", "ngspice-45"))
    print(f"{len(found)} levels, none moved")
    assert "No level moves more than 20 mV." in text
    assert "| tt | Lowest high | 20 ns | Cout 010 > 110 | 0.480 | Cout 010 > 110 | 0.480 | 0.0 |" in text
