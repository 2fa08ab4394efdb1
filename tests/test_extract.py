"""Bodies of an extracted tapless cell."""

from pathlib import Path

import pytest

from reaxt.extract import ExtractError, extract, tie_bodies

CASE = Path(__file__).resolve().parent / "cases" / "extract" / "inverter.spice"


def test_wells_and_substrate_go_to_the_rails():
    text = tie_bodies(CASE.read_text(), "case_inv")
    assert "X0 Y A VSS VSS sg13_lv_nmos" in text
    assert "X1 Y A VDD VDD sg13_lv_pmos" in text
    assert "C1 A VDD 0.05f" in text and "C0 Y VSS 0.1f" in text


def test_names_that_only_contain_a_body_name_stay():
    assert "C2 subway Y" in tie_bodies(CASE.read_text(), "case_inv")


def test_missing_subckt_fails():
    with pytest.raises(ExtractError, match="no single .subckt"):
        tie_bodies(CASE.read_text(), "other")


def test_missing_supply_port_fails():
    text = CASE.read_text().replace(".subckt case_inv VDD VSS A Y", ".subckt case_inv VDD A Y")
    with pytest.raises(ExtractError, match="no VDD and VSS ports"):
        tie_bodies(text, "case_inv")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ExtractError, match="no layout"):
        extract(tmp_path / "none.gds", "case_inv", tmp_path / "out.spice")
