"""Edge trace of the drawn cells."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from reaxt import build, kit, rules, trace
from reaxt.layout import Drawing
from reaxt.trace import Source, TraceError, Value

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "lower_act_b.patch"


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.mark.parametrize("name", build.names())
def test_every_edge_traces(name, table):
    found = build.drawing(name, table)
    assert build.trace_problems(found) == []
    assert len(found.trace_rows()) == 4 * len(found.rects)


def _check(rows, definitions=(), parameters=None, table=None):
    return trace.check(rows, list(definitions), table or rules.load(), kit.constants(), parameters or {})


def _row(expression):
    return {"cell": "case", "polygon": 0, "layer": "Metal1.drawing", "side": "left", "expression": expression}


def test_rule_constant_and_parameter_pass(table):
    assert _check([_row("M1.b + KIT_PSD_SIDE + wn")], parameters={"wn": 640}, table=table) == []


def test_bare_number_fails(table):
    problems = _check([_row("M1.b + 5")], table=table)
    assert problems and "bare number" in problems[0]


def test_unknown_name_fails(table):
    problems = _check([_row("M1.b + M1.zz")], table=table)
    assert problems and "M1.zz" in problems[0]


def test_expression_without_names_fails(table):
    assert _check([_row("()")], table=table)


def test_garbled_expression_fails(table):
    problems = _check([_row("M1.b ? Cnt.a")], table=table)
    assert problems and "cannot read" in problems[0]


def test_definition_chain_resolves(table):
    definitions = [{"name": "track", "expression": "M1.b + Cnt.a"}, {"name": "upper", "expression": "track + M1.b"}]
    assert _check([_row("upper - half(Cnt.a)")], definitions, table=table) == []


def test_definition_with_bare_number_fails(table):
    definitions = [{"name": "track", "expression": "M1.b + 40"}]
    assert _check([_row("track")], definitions, table=table)


def test_circular_definition_fails(table):
    definitions = [{"name": "a", "expression": "b + M1.b"}, {"name": "b", "expression": "a"}]
    assert _check([_row("a")], definitions, table=table)


def test_arithmetic_refuses_bare_numbers(table):
    value = Source(table).rule("M1.b")
    with pytest.raises(TraceError):
        value + 5


def test_off_grid_edge_fails(table):
    source = Source(table, {"odd": 3})
    drawing = Drawing("case", source, source.param("odd"), source.param("odd"))
    zero = source.param("odd") - source.param("odd")
    with pytest.raises(TraceError, match="grid"):
        drawing.rect("Metal1.drawing", zero, zero, source.param("odd"), source.param("odd") + source.rule("M1.b"))


def test_half_rounds_away_from_the_rule(table):
    source = Source(table, {"odd": 15})
    assert source.half(source.param("odd")).nm == 10


def test_missing_kit_fails_plainly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()


def test_wrong_kit_root_fails_plainly(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="holds no ihp-sg13g2"):
        kit.root()


# planted spacing fault

def _lowered_rule():
    """The rule name, old and new values that the planted patch writes."""
    text = FAULT.read_text()
    assert text.splitlines()[0].lower().startswith("# deliberate test bug")
    old = re.search(r"^-([\w.]+),[^\n]*,([\d.]+),um,min$", text, re.M)
    new = re.search(r"^\+([\w.]+),[^\n]*,([\d.]+),um,min$", text, re.M)
    assert old and new and old[1] == new[1]
    return old[1], round(float(old[2]) * 1000), round(float(new[2]) * 1000)


def test_planted_rule_is_lowered_by_ten_nm_or_more():
    name, old, new = _lowered_rule()
    assert old - new >= 10, f"{name} is lowered by {old - new} nm only"


def test_planted_rule_binds_in_axa1(table):
    name, old, _ = _lowered_rule()
    assert table.nm(name) == old
    found = build.drawing("reaxt_axa1_1", table)
    activ = [rect for rect in found.rects if rect.layer == "Activ.drawing"]
    gaps = []
    for rect in activ:
        for other in activ:
            if other.left.nm > rect.right.nm and other.bottom.nm < rect.top.nm and rect.bottom.nm < other.top.nm:
                gaps.append(other.left.nm - rect.right.nm)
    assert min(gaps) == old


def test_trace_command_fails_on_unknown_cell(tmp_path):
    result = subprocess.run([sys.executable, "-m", "reaxt.build", "nocell", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "nocell has no layout description" in result.stderr


# side margins

def _with_metal(table, left_nm):
    from reaxt import row
    source = Source(table, {"sites": 2, "left": left_nm, "wide": 160})
    drawing = row.template("case", source)
    left = source.param("left")
    drawing.rect("Metal1.drawing", left, drawing.names["nmos_bottom"], left + source.param("wide"),
                 drawing.names["nmos_bottom"] + source.param("wide"), "A")
    return row, drawing


def test_metal_at_its_margin_passes(table):
    margin = max(table.nm("M1.b") // 2, table.nm("M1.b") - kit.constants()["KIT_METAL1_SIDE"])
    row, drawing = _with_metal(table, margin)
    row.check_sides(drawing)


def test_metal_just_inside_its_margin_fails(table):
    margin = max(table.nm("M1.b") // 2, table.nm("M1.b") - kit.constants()["KIT_METAL1_SIDE"])
    row, drawing = _with_metal(table, margin - 5)
    with pytest.raises(TraceError, match="from a side"):
        row.check_sides(drawing)


def test_exchanged_island_nets_name_the_missing_terminal(table):
    module = build.description("reaxt_axa1_1")
    module.NMOS = [["VSS", "X", "I", "Y", "XB"], *module.NMOS[1:]]
    print("drawing reaxt_axa1_1 with XB and I exchanged in its first NMOS island")
    with pytest.raises(TraceError) as error:
        module.draw("reaxt_axa1_1", Source(table, module.PARAMETERS))
    assert str(error.value) == "reaxt_axa1_1: the n row has no terminal XB at gap 1; it holds I there"


# narrowed islands

def test_narrow_island_keeps_the_rows_lowest_contacts(table):
    found = build.drawing("reaxt_axa1_1", table)
    definitions = found.source.definitions
    bottom, width = definitions["pmos_bottom"].nm, found.source.parameters["wp_out"]
    activ = [rect for rect in found.rects if rect.layer == "Activ.drawing" and rect.bottom.nm == bottom]
    narrow = max(activ, key=lambda rect: rect.left.nm)
    print(f"output PMOS Activ from {narrow.bottom.nm} to {narrow.top.nm} nm: {narrow.top.expr}")
    assert (narrow.top.nm - narrow.bottom.nm, narrow.top.expr) == (width, "p3_top")
    assert all(rect.top.nm == definitions["pmos_top"].nm for rect in activ if rect is not narrow)
    contacts = [rect for rect in found.rects if rect.layer == "Cont.drawing"
                and narrow.left.nm < rect.left.nm < narrow.right.nm and narrow.bottom.nm < rect.bottom.nm < narrow.top.nm]
    print(f"its contacts start at {sorted({rect.bottom.nm for rect in contacts})} nm")
    assert len(contacts) == 2
    assert {rect.bottom.nm for rect in contacts} == {definitions["p_cont0"].nm}


@pytest.mark.parametrize("width, message", [(290, "the p island 3 holds no contact"),
                                            (140, "the p island 3 is narrower than Act.a"),
                                            (1010, "the p island 3 is wider than its row")])
def test_narrow_island_that_breaks_a_rule_fails(table, width, message):
    module = build.description("reaxt_axa1_1")
    print(f"drawing reaxt_axa1_1 with its output PMOS {width} nm wide")
    with pytest.raises(TraceError, match=message):
        module.draw("reaxt_axa1_1", Source(table, {**module.PARAMETERS, "wp_out": width}))


def test_narrowing_a_missing_island_fails(table):
    from reaxt import row
    source = Source(table, {"sites": 9, "wn": 640, "wp": 1000, "l": 130})
    drawing = row.template("case", source)
    print("narrowing PMOS island 4 of a row of one island")
    with pytest.raises(TraceError, match="the p row has no island 4 to narrow"):
        row.stacked(drawing, ["A"], [["VSS", "A", "Y"]], [["VDD", "A", "Y"]], narrow={("p", 4): source.param("wp")})




def test_nmos_wider_than_the_row_allows_fails(table):
    module = build.description("reaxt_axa1_1")
    print("drawing reaxt_axa1_1 with its NMOS 1000 nm wide")
    with pytest.raises(TraceError, match="the NMOS reach within NW.d of the NWell or pSD.j of the PMOS implant"):
        module.draw("reaxt_axa1_1", Source(table, {**module.PARAMETERS, "wn": 1000}))

# lifted islands

def test_lifted_island_lets_the_upper_track_pass_under_its_straps(table):
    found = build.drawing("reaxt_axa1_1", table)
    definitions = found.source.definitions
    pmos_bottom, pmos_top = definitions["pmos_bottom"].nm, definitions["pmos_top"].nm
    upper = definitions["upper_track"].nm
    metal = [rect for rect in found.rects if rect.layer == "Metal1.drawing"]
    run = [rect for rect in metal
           if rect.net == "XB" and (rect.bottom.nm, rect.top.nm) == (upper, upper + table.nm("Cnt.a"))]
    straps = [rect for rect in metal if rect.net in ("X", "I") and pmos_bottom <= rect.bottom.nm < pmos_top]
    for rect in straps:
        print(f"{rect.net} strap from {rect.bottom.nm} nm ({rect.bottom.expr}); XB run ends at {run[0].top.nm} nm")
    assert len(run) == 1 and len(straps) == 2
    assert all(rect.bottom.expr == "p_cont1 - M1.c1" for rect in straps)
    assert all(run[0].top.nm + table.nm("M1.b") <= rect.bottom.nm for rect in straps)
    assert all(run[0].left.nm < rect.left.nm and rect.right.nm < run[0].right.nm for rect in straps)


@pytest.mark.parametrize("lift, message", [({("p", 4): 1}, "the p row has no island 4 to lift"),
                                           ({("p", 0): 3}, "the p island 0 holds no contact once lifted")])
def test_lift_that_cannot_be_drawn_fails(table, lift, message):
    from reaxt import row
    source = Source(table, {"sites": 9, "wn": 640, "wp": 1000, "l": 130})
    drawing = row.template("case", source)
    print(f"lifting {lift} in a row of one island")
    with pytest.raises(TraceError, match=message):
        row.stacked(drawing, ["A"], [["VSS", "A", "Y"]], [["VDD", "A", "Y"]], lift=lift)

def test_length_for_area_is_the_least_on_the_grid(table):
    source = Source(table, {})
    length = source.length_for_area("M1.d", source.rule("Cnt.a"))
    print(f"Metal1 length for M1.d across Cnt.a: {length}")
    assert length.nm == 565
    assert length.nm * 160 >= 90000 > (length.nm - 5) * 160
    assert trace.names_in(length.expr) == ["M1.d", "Cnt.a"]


def test_length_for_area_refuses_a_length_rule(table):
    source = Source(table, {})
    with pytest.raises(rules.RuleError, match="M1.b is in um, not um2"):
        source.length_for_area("M1.b", source.rule("Cnt.a"))
    with pytest.raises(rules.UnknownRule):
        source.length_for_area("M1.zz", source.rule("Cnt.a"))


def test_lef_obstructs_the_metal2_jumper(table):
    found = build.drawing("reaxt_fa10_1", table)
    second = [rect for rect in found.rects if rect.layer == "Metal2.drawing"]
    print(f"reaxt_fa10_1 draws {len(second)} Metal2 rectangles")
    assert second
    text = found.lef()
    obstruction = text[text.index("  OBS\n"):text.index(f"END {found.name}")]
    assert "    LAYER Metal2 ;" in obstruction
    for rect in second:
        assert "RECT " + " ".join(f"{value:g}" for value in rect.box_um()) + " ;" in obstruction
