"""Supply bench against a hand calculation."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/reaxt.toml"


def _run(*argv):
    print("running", " ".join(argv))
    result = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


@pytest.fixture(scope="module")
def figures():
    text = _run("signoff", "sim", CONFIG, "supply", "--corner", "tt")
    line = next((line for line in text.splitlines() if line.startswith("supply tt:")), None)
    assert line, "the supply bench printed no figures"
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-\d.e+]+)", line)}


@pytest.fixture(scope="module")
def capacitors():
    _run("signoff", "extract", CONFIG, "reaxt_tap_1", "reaxt_fill_1")
    found = {}
    for cell in ("reaxt_tap_1", "reaxt_fill_1"):
        table = {}
        for line in (ROOT / "build" / "extracted" / f"{cell}.spice").read_text().splitlines():
            words = line.split()
            if words and words[0].upper().startswith("C"):
                pair = tuple(sorted(words[1:3]))
                table[pair] = table.get(pair, 0.0) + float(words[3])
        found[cell] = table
    return found


def _nodes(table):
    return {node for pair in table for node in pair}


def test_tap_capacitance_is_its_one_capacitor(figures, capacitors):
    table = capacitors["reaxt_tap_1"]
    assert _nodes(table) == {"VDD", "VSS"}
    expected = table[("VDD", "VSS")] * 1e15
    print(f"tap: bench {figures['tap_cap_ff']:.5f} fF, hand {expected:.5f} fF")
    assert figures["tap_cap_ff"] == pytest.approx(expected, rel=0.02)


def test_fill_capacitance_through_its_floating_well(figures, capacitors):
    # The substrate is grounded through a milliohm and the well floats, so the well's two capacitors are in series.
    table = capacitors["reaxt_fill_1"]
    wells = sorted(_nodes(table) - {"VDD", "VSS", "untied_substrate"})
    assert len(wells) == 1, f"expected one floating well, found {wells}"
    well = wells[0]
    direct = table[("VDD", "VSS")] + table[tuple(sorted(("VDD", "untied_substrate")))]
    upper, lower = table[tuple(sorted(("VDD", well)))], table[tuple(sorted(("VSS", well)))]
    expected = (direct + upper * lower / (upper + lower)) * 1e15
    print(f"fill_1: bench {figures['fill_1_cap_ff']:.5f} fF, hand {expected:.5f} fF")
    assert figures["fill_1_cap_ff"] == pytest.approx(expected, rel=0.02)


def test_no_logic_cells_have_no_dc_path(figures):
    # Only capacitors join VDD and VSS in these netlists, so the operating point draws nothing.
    for name in ("tap", "fill_1", "fill_2", "fill_4", "fill_8"):
        assert abs(figures[f"{name}_leak_pa"]) < 1e-3
