"""Levels read from signoff's logic bench"""

import shutil

import pytest

from reaxt.study import logic_levels

CASES = logic_levels.pathlib.Path(__file__).resolve().parent / "cases" / "logic_levels"

# AXA2 through 010, 110, 111 and 100, the first vector unjudged
VECTORS = [0b010, 0b110, 0b111, 0b100]


def _folder(tmp_path, cout_110, cout_111):
    shutil.copy(CASES / "logic.sp", tmp_path / "logic.sp")
    points = [(0.0, 0.0, 0.0), (1.9e-6, 0.9, cout_110), (2.9e-6, 0.95, cout_111), (3.9e-6, 0.3, 0.55),
              (4.5e-6, 0.3, 0.55)]
    lines = [f"{t:.6e} 0 0 0 {s} {c}" for t, s, c in points]
    (tmp_path / "logic.0.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


@pytest.mark.parametrize("highs", [(0.65, 0.70), (0.70, 0.65)])
def test_levels_are_the_weakest_in_both_orders(tmp_path, highs):
    print(f"Cout highs {highs} and a low of 0.55 V")
    found = logic_levels.read("reaxt_axa2_1", _folder(tmp_path, *highs), 1000, VECTORS)
    assert found["Cout"][0] == (0.55, "111 > 100")
    assert found["Cout"][1][0] == 0.65
    assert found["Sum"] == ((0.3, "111 > 100"), (0.9, "010 > 110"))


def test_stated_pair_rounds_outward_over_corners():
    typical = {"Cout": ((0.551, "a"), (0.647, "b"))}
    slow = {"Cout": ((0.432, "c"), (0.621, "d"))}
    print("stating one pair for a typical and a slow reading, in both orders")
    assert logic_levels.stated([typical, slow]) == {"Cout": (0.56, 0.62)}
    assert logic_levels.stated([slow, typical]) == {"Cout": (0.56, 0.62)}


def test_no_pair_when_the_levels_meet_after_rounding():
    print("a highest 0 of 0.6601 V and a lowest 1 of 0.6649 V round to 0.67 and 0.66")
    with pytest.raises(logic_levels.LevelsError, match="no pair of levels separates"):
        logic_levels.stated([{"Cout": ((0.6601, "a"), (0.6649, "b"))}])


def test_garbled_waveform_fails(tmp_path):
    folder = _folder(tmp_path, 0.65, 0.70)
    (folder / "logic.0.txt").write_text("0 0 0 0 0.1 0.2\n1e-6 0 0 zero 0.1 0.2\n")
    with pytest.raises(logic_levels.LevelsError, match="line 2 is not numbers"):
        logic_levels.read("reaxt_axa2_1", folder, 1000, VECTORS)


def test_short_waveform_fails(tmp_path):
    folder = _folder(tmp_path, 0.65, 0.70)
    (folder / "logic.0.txt").write_text("0 0 0 0 0.1 0.2\n2e-6 0 0 0 0.1 0.2\n")
    with pytest.raises(logic_levels.LevelsError, match="outside the run"):
        logic_levels.read("reaxt_axa2_1", folder, 1000, VECTORS)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(logic_levels.LevelsError, match="logic deck not found"):
        logic_levels.read("reaxt_axa2_1", tmp_path, 1000, VECTORS)
