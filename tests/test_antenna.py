"""Antenna areas of the LEF pins."""

import re

import pytest

from reaxt import antenna, build, rules
from reaxt.layout import Drawing
from reaxt.trace import Source, TraceError, Value


@pytest.fixture(scope="module")
def table():
    return rules.load()


# reaxt_axa1_1 by hand

def test_axa1_figures_equal_the_hand_calculation(table):
    found = build.drawing("reaxt_axa1_1", table)

    # Check the values that the calculation below assumes, in nm
    assert [table.nm(name) for name in ("Cnt.a", "Cnt.c", "Cnt.f")] == [160, 70, 110]
    assert [found.source.parameters[name] for name in ("wn", "wp", "wp_out", "l")] == [960, 1000, 400, 130]
    assert found.source.definitions["contact_edge"].nm == 150
    assert found.source.definitions["gate_to_contact"].nm == 190

    # An end terminal's diffusion runs from the Activ edge to its gate:
    #   contact_edge + gate_to_contact = (half(Cnt.a) + Cnt.c) + (Cnt.f + half(Cnt.a))
    #                                  = (80 + 70) + (110 + 80) = 340 nm
    # Each gate column crosses one NMOS and one PMOS island: l * (wn + wp) = 130 * 1960 = 254800 nm2
    # Column 3 crosses the narrow output PMOS, wp_out = 400 nm high, but its gate N is no pin
    # The X-Y-I island lacks its lowest contact row, but its Activ and so its end pieces keep their size
    # X: gate of column 0, 254800 nm2; PMOS end piece of the X-Y-I island, 340 * 1000 = 340000 nm2
    # Y: gate of column 1, 254800 nm2; no diffusion
    # Cin: no gate; NMOS end piece of the Cin-I-N island, 340 * 960 = 326400 nm2
    # Cout: no gate; NMOS and narrow PMOS end pieces, 340 * 960 + 340 * 400 = 326400 + 136000 = 462400 nm2
    expected = {"X": (254800, 340000), "Y": (254800, 0), "Cin": (0, 326400), "Cout": (0, 462400)}
    areas = antenna.pin_areas(found)
    for name, (gate, diffusion) in expected.items():
        print(f"{name}: gate {areas[name].gate} nm2, diffusion {areas[name].diffusion} nm2, hand {gate} and {diffusion}")
    assert {name: (area.gate, area.diffusion) for name, area in areas.items()} == expected

    # Check the lines of each PIN, in um2
    lines = {"X": ["ANTENNAMODEL OXIDE1 ;", "ANTENNAGATEAREA 0.2548 LAYER Metal1 ;", "ANTENNADIFFAREA 0.34 LAYER Metal1 ;"],
             "Y": ["ANTENNAMODEL OXIDE1 ;", "ANTENNAGATEAREA 0.2548 LAYER Metal1 ;"],
             "Cin": ["ANTENNADIFFAREA 0.3264 LAYER Metal1 ;"],
             "Cout": ["ANTENNADIFFAREA 0.4624 LAYER Metal1 ;"],
             "VDD": [], "VSS": []}
    text = found.lef()
    for name, wanted in lines.items():
        block = re.search(rf"\n  PIN {name}\n(.*?)\n    PORT\n", text, re.S).group(1)
        assert [line.strip() for line in block.splitlines() if "ANTENNA" in line] == wanted, name


# made-up cells

def _case(table, shapes, pins=("A",)):
    """A cell of the given (layer, left, bottom, right, top, net) rectangles, in nm, with input pins."""
    source = Source(table, {})
    drawing = Drawing("case", source, Value(960, "case_w", True), Value(3780, "case_h", True))
    for layer, *box, net in shapes:
        drawing.rect(layer, *(Value(nm, f"case_{nm}", True) for nm in box), net)
    for name in pins:
        drawing.pin(name, "INPUT")
    return drawing


# One gate of A between a piece of B and a piece of C
GATE = [("Activ.drawing", 0, 0, 600, 400, ""), ("GatPoly.drawing", 250, -100, 380, 500, "A"),
        ("Metal1.drawing", 250, 600, 380, 760, "A"),
        ("Cont.drawing", 50, 120, 210, 280, ""), ("Metal1.drawing", 30, 120, 230, 280, "B")]


def _right_contact(left, net="C"):
    return [("Cont.drawing", left, 120, left + 160, 280, ""), ("Metal1.drawing", left - 20, 120, left + 180, 280, net)]


def test_contact_one_step_into_the_piece_passes(table):
    print("contact overlapping the right piece by 5 nm")
    areas = antenna.pin_areas(_case(table, GATE + _right_contact(595), pins=("A", "B", "C")))
    assert (areas["A"].gate, areas["B"].diffusion, areas["C"].diffusion) == (130 * 400, 250 * 400, 220 * 400)
    assert (areas["A"].diffusion, areas["B"].gate) == (0, 0)


def test_piece_with_no_contact_fails(table):
    print("contact abutting the right piece from outside")
    with pytest.raises(TraceError, match="380,0 to 600,400 nm has no contact"):
        antenna.pin_areas(_case(table, GATE + _right_contact(600)))
    print("right piece with no contact at all")
    with pytest.raises(TraceError, match="has no contact"):
        antenna.pin_areas(_case(table, GATE))


def test_piece_with_contacts_of_two_nets_fails(table):
    print("right piece with contacts of C and D")
    with pytest.raises(TraceError, match="has contacts of C and D"):
        antenna.pin_areas(_case(table, GATE + _right_contact(420, "D") + [
            ("Cont.drawing", 420, 300, 580, 380, ""), ("Metal1.drawing", 400, 300, 600, 380, "C")]))
    print("contact under Metal1 of B and C")
    with pytest.raises(TraceError, match="has Metal1 of B and C over it"):
        antenna.pin_areas(_case(table, GATE + _right_contact(420) + [("Metal1.drawing", 440, 200, 560, 260, "B")]))


def test_empty_or_garbled_input_fails(table):
    print("pin in an empty cell")
    with pytest.raises(TraceError, match="pin A has no Metal1"):
        antenna.pin_areas(_case(table, []))
    print("pin whose Metal1 reaches nothing")
    with pytest.raises(TraceError, match="pin A reaches no gate and no diffusion"):
        antenna.pin_areas(_case(table, [("Metal1.drawing", 0, 600, 160, 760, "A")]))
    print("poly of no net over Activ")
    with pytest.raises(TraceError, match="GatPoly of no net crosses Activ"):
        antenna.pin_areas(_case(table, [*GATE, *_right_contact(420), ("GatPoly.drawing", 0, 300, 600, 350, "")]))
    print("poly of A and E over one gate")
    with pytest.raises(TraceError, match="GatPoly of two nets overlaps over Activ"):
        antenna.pin_areas(_case(table, [*GATE, *_right_contact(420), ("GatPoly.drawing", 300, -100, 380, 500, "E")]))
    print("contact with no Metal1")
    with pytest.raises(TraceError, match="has no Metal1 over it"):
        antenna.pin_areas(_case(table, [*GATE, ("Cont.drawing", 420, 120, 580, 280, "")]))
