"""Per-transition energy plots"""

import itertools
import os
import re
import subprocess
import sys
import tomllib

import matplotlib
import pytest

from reaxt import spice
from reaxt.study import plot

STATES = [f"{state:03b}" for state in range(8)]
TRANSITIONS = [f"{before} > {after}" for before, after in itertools.product(STATES, STATES)]
ADDERS = ["reaxt_fa10_1", "reaxt_axa1_1", "reaxt_axa2_1", "reaxt_axa3_1"]
TITLE = "Total energy per transition, tt corner, 20 ns period"


def made_up_series():
    # Spread fixed values over four decades, with one exact zero
    series = {}
    for offset, cell in enumerate(ADDERS + ["kitfa"]):
        series[cell] = [round(0.1 * 10 ** (((index * (offset + 3)) % 64) / 16), 4) for index in range(64)]
    series["reaxt_axa1_1"][0] = 0.0
    return series


def pinned_version():
    project = tomllib.loads((spice.REPOSITORY / "pyproject.toml").read_text(encoding="utf-8"))
    pins = [entry for entry in project["project"]["dependencies"] if entry.startswith("matplotlib")]
    assert len(pins) == 1, pins
    name, version = pins[0].split("==")
    assert name.strip() == "matplotlib"
    return version.strip()


def test_installed_matplotlib_is_the_pinned_one():
    print(f"matplotlib installed {matplotlib.__version__}, pinned {pinned_version()}")
    assert matplotlib.__version__ == pinned_version()


@pytest.fixture(scope="module")
def renders(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plot")
    settings = dict(matplotlib.rcParams)
    paths = [folder / "first.svg", folder / "second.svg"]
    for path in paths:
        print(f"rendering {path.name}")
        plot.energy_svg(path, TITLE, TRANSITIONS, made_up_series())
    return paths, settings


def test_two_renders_are_equal_bytes(renders):
    (first, second), _ = renders
    print(f"sizes {first.stat().st_size} and {second.stat().st_size} bytes")
    assert first.read_bytes() == second.read_bytes()


def test_fresh_interpreter_renders_the_same_bytes(renders, tmp_path):
    (first, _), _ = renders
    path = tmp_path / "fresh.svg"
    script = (f"import sys; sys.path.insert(0, {str(spice.REPOSITORY / 'tests')!r}); import test_plot; "
              f"test_plot.plot.energy_svg({str(path)!r}, test_plot.TITLE, test_plot.TRANSITIONS, "
              "test_plot.made_up_series())")
    environment = dict(os.environ, PYTHONHASHSEED="12345", PYTHONPATH=str(spice.REPOSITORY))
    print("rendering in a fresh interpreter with another hash seed")
    subprocess.run([sys.executable, "-c", script], env=environment, check=True, timeout=120)
    assert path.read_bytes() == first.read_bytes()


def test_render_keeps_the_callers_settings(renders):
    _, settings = renders
    print("comparing rcParams before and after the renders")
    assert dict(matplotlib.rcParams) == settings


def test_text_is_text_and_nothing_names_the_run(renders):
    (path, _), _ = renders
    text = path.read_text(encoding="utf-8")
    texts = [re.sub(r"\s+", " ", body).strip() for body in re.findall(r"<text\b[^>]*>(.*?)</text>", text, re.S)]
    print(f"{len(texts)} text elements, {len(text)} characters")

    # Check labels and panels
    assert TITLE in texts
    assert "Total energy (fJ)" in texts
    assert "Input transition (X Y Cin)" in texts
    for adder in ADDERS:
        assert texts.count(adder) == 2, adder
    assert texts.count("kitfa (reference)") == len(ADDERS)
    for label in TRANSITIONS:
        assert label.replace(">", "&gt;") in texts, label

    # Check for run metadata
    for word in ("Date", "dc:date", "Creator", "dc:creator", matplotlib.__version__, "Matplotlib v"):
        assert word not in text, word


def test_group_boundaries_follow_the_starting_state():
    print("checking group boundaries")
    assert plot.group_boundaries(TRANSITIONS) == list(range(8, 64, 8))
    assert plot.group_boundaries(["000 > 001", "001 > 000", "000 > 010"]) == [1, 2]


def with_values(cell, values):
    series = made_up_series()
    series[cell] = values
    return series


def without(cell):
    series = made_up_series()
    del series[cell]
    return series


BAD_INPUTS = {
    "short series": (TRANSITIONS, with_values("reaxt_axa2_1", [1.0] * 63),
                     "series reaxt_axa2_1 has 63 values for 64 transitions"),
    "long series": (TRANSITIONS, with_values("kitfa", [1.0] * 65), "series kitfa has 65 values for 64 transitions"),
    "missing reference": (TRANSITIONS, without("kitfa"), "no series for the reference kitfa"),
    "not a number": (TRANSITIONS, with_values("reaxt_fa10_1", [1.0] * 63 + [float("nan")]),
                     "series reaxt_fa10_1 value 63 is not finite: nan"),
    "infinite": (TRANSITIONS, with_values("kitfa", [float("inf")] + [1.0] * 63),
                 "series kitfa value 0 is not finite: inf"),
    "just negative": (TRANSITIONS, with_values("reaxt_axa3_1", [1.0] * 10 + [-1e-6] + [1.0] * 53),
                      "series reaxt_axa3_1 value 10 is negative: -1e-06"),
    "text value": (TRANSITIONS, with_values("reaxt_axa1_1", ["1.0"] + [1.0] * 63),
                   "series reaxt_axa1_1 value 0 is not a number: '1.0'"),
    "no adder": (TRANSITIONS, {"kitfa": [1.0] * 64}, "no adder series beside the reference"),
    "duplicate label": (TRANSITIONS[:-1] + ["000 > 001"], made_up_series(), "duplicate transition labels: 000 > 001"),
    "no transitions": ([], {"kitfa": [], "reaxt_fa10_1": []}, "no transitions"),
    "label not text": (TRANSITIONS[:-1] + [7], made_up_series(), "transition label 63 is not text: 7"),
}


@pytest.mark.parametrize("case", sorted(BAD_INPUTS))
def test_bad_input_fails(case, tmp_path):
    transitions, series, message = BAD_INPUTS[case]
    path = tmp_path / "bad.svg"
    print(f"{case}: expecting '{message}'")
    with pytest.raises(ValueError, match=re.escape(message)):
        plot.energy_svg(path, TITLE, transitions, series)
    assert not path.exists()


def test_other_reference_name(tmp_path):
    series = made_up_series()
    series["reference_adder"] = series.pop("kitfa")
    print("rendering against a reference under another name")
    plot.energy_svg(tmp_path / "other.svg", TITLE, TRANSITIONS, series, reference="reference_adder")
    assert "reference_adder (reference)" in (tmp_path / "other.svg").read_text(encoding="utf-8")
    with pytest.raises(ValueError, match="no series for the reference kitfa"):
        plot.energy_svg(tmp_path / "default.svg", TITLE, TRANSITIONS, series)
