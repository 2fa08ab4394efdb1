"""The kit reference adder kitfa: its layout and its extraction"""

import subprocess
from pathlib import Path

import gdstk
import pytest

from reaxt import kit, reference
from reaxt.study import bench, benches

CASES = Path(__file__).resolve().parent / "cases" / "kitfa"
XOR, MUX = "sg13g2_xor2_1", "sg13g2_mux2_1"
PORTS = ["X", "Y", "Cin", "Sum", "Cout", "VDD", "VSS"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kitfa")
    print(f"drawing kitfa into {folder}")
    drawing = reference.build("kitfa", folder)
    return drawing, folder / "kitfa.gds"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """signoff's extraction of a freshly drawn kitfa, at the layout path that signoff/kitfa.toml names."""
    folder = tmp_path_factory.mktemp("extracted")
    reference.build("kitfa")
    print(f"extracting kitfa into {folder}")
    result = subprocess.run(["signoff", "extract", "signoff/kitfa.toml", "kitfa", "--to", str(folder)],
                            cwd=reference.ROOT, capture_output=True, text=True, check=False, timeout=120)
    print(result.stdout.strip())
    if result.returncode != 0:
        pytest.fail(f"signoff extract of kitfa exited with {result.returncode}: {(result.stdout + result.stderr)[-2000:]}")
    return folder / "kitfa.spice"


def library(path):
    return gdstk.read_gds(str(path))


# layout

def test_top_cell_places_the_three_kit_cells_by_reference(built):
    _, path = built
    found = reference.placements(library(path), "kitfa")
    print(f"placed: {found}")
    assert found == [(XOR, 0, 0), (XOR, 3840, 0), (MUX, 7680, 0)]
    assert sorted(cell.name for cell in library(path).cells) == sorted(["kitfa", XOR, MUX])


def test_kit_cells_are_written_as_the_kit_draws_them(built):
    _, path = built
    assert reference.altered(library(path), "kitfa") == []


def test_top_cell_holds_only_wires_and_pin_shapes(built):
    _, path = built
    top = reference.top_cell(library(path), "kitfa")
    layers = {kit.layer(name) for name in ("Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Metal1.pin")}
    found = {(polygon.layer, polygon.datatype) for polygon in top.polygons}
    print(f"top cell: {len(top.polygons)} polygons on {sorted(found)}")
    assert found <= layers
    assert reference.copies(library(path), "kitfa") == []


def test_a_copied_kit_polygon_is_found(built):
    _, path = built
    found = library(path)
    top = reference.top_cell(found, "kitfa")
    top.add(top.references[1].get_polygons()[0].copy())
    assert len(reference.copies(found, "kitfa")) == 1
    found.write_gds(str(path.with_name("copied.gds")))
    with pytest.raises(reference.ReferenceLayoutError, match="repeats 1 polygons"):
        reference.audit(path.with_name("copied.gds"), "kitfa")


def test_a_moved_kit_polygon_is_found(built):
    _, path = built
    found = library(path)
    next(cell for cell in found.cells if cell.name == MUX).polygons[0].translate(0.005, 0)
    assert reference.altered(found, "kitfa") == [MUX]


def test_a_mirrored_reference_fails(built):
    _, path = built
    found = library(path)
    reference.top_cell(found, "kitfa").references[2].x_reflection = True
    with pytest.raises(reference.ReferenceLayoutError, match="turned, mirrored"):
        reference.placements(found, "kitfa")


def test_every_port_is_labelled_on_metal1_in_the_top_cell(built):
    _, path = built
    top = reference.top_cell(library(path), "kitfa")
    text = kit.layer("Metal1.text")
    labels = sorted(label.text for label in top.labels if (label.layer, label.texttype) == text)
    assert labels == sorted(PORTS)


def test_every_edge_traces_to_a_rule_or_kit_fact(built):
    drawing, _ = built
    problems = reference.trace_problems(drawing)
    print(f"{len(drawing.trace_rows())} edges, {len(problems)} untraced")
    assert problems == []


def test_an_unknown_kit_cell_fails():
    with pytest.raises(kit.KitError, match="no macro nokit_xor2_1"):
        reference.kit_facts("nokit_xor2_1")


# wiring capacitance

def test_wiring_of_the_case_is_summed_by_net():
    nets, total = reference.wiring(CASES / "wired.spice", "kitfa")
    print(f"P {nets['p'] * 1e15:.3f} fF, X {nets['x'] * 1e15:.3f} fF, {total * 1e15:.3f} fF in all")
    assert nets["p"] == pytest.approx(1.25e-15)
    assert nets["x"] == pytest.approx(1.5e-15)
    assert total == pytest.approx(1.95e-15)
    assert reference.check_wired(CASES / "wired.spice", "kitfa", ["P", "X"])[0] == pytest.approx({"P": 1.25e-15, "X": 1.5e-15})


def test_netlist_without_wiring_on_p_and_x_fails():
    with pytest.raises(reference.ReferenceLayoutError, match="no wiring capacitance on P, X of kitfa"):
        reference.check_wired(CASES / "unwired.spice", "kitfa", ["P", "X"])


@pytest.mark.parametrize("value, fails", [("0", True), ("1e-21", False)])
def test_wiring_just_above_none_passes(tmp_path, value, fails):
    text = (CASES / "wired.spice").read_text().replace("Cw0 X p 1e-15", f"Cw0 X p {value}").replace("Cw2 VDD p 2.5e-16", f"Cw2 VDD p {value}")
    path = tmp_path / "kitfa.spice"
    path.write_text(text)
    if fails:
        with pytest.raises(reference.ReferenceLayoutError, match="no wiring capacitance on P of kitfa"):
            reference.check_wired(path, "kitfa", ["P", "X"])
    else:
        assert reference.check_wired(path, "kitfa", ["P", "X"])[0]["P"] == pytest.approx(2e-21)


def test_missing_netlist_fails_plainly(tmp_path):
    with pytest.raises(reference.ReferenceLayoutError, match="no extracted netlist at .*kitfa.spice; run make kitfa"):
        reference.wiring(tmp_path / "kitfa.spice", "kitfa")
    assert reference.main(["kitfa", "--wiring", str(tmp_path / "kitfa.spice")]) == 1


@pytest.mark.parametrize("old, new, message", [
    ("Cw1 VSS X 5e-16", "Cw1 VSS X five", "cannot read the value 'five'"),
    ("Cw1 VSS X 5e-16", "Cw1 VSS 5e-16", "needs two nets and a value"),
    (".subckt kitfa", ".subckt other", "no single .subckt kitfa"),
    (".ends kitfa", "", "has no .ends"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    path = tmp_path / "kitfa.spice"
    path.write_text((CASES / "wired.spice").read_text().replace(old, new))
    with pytest.raises(reference.ReferenceLayoutError, match=message):
        reference.wiring(path, "kitfa")


# extraction

def test_extraction_carries_wiring_on_p_and_x(extracted):
    found, total = reference.check_wired(extracted, "kitfa", ["P", "X"])
    print(f"P {found['P'] * 1e15:.3f} fF, X {found['X'] * 1e15:.3f} fF, {total * 1e15:.3f} fF in all")
    assert found["P"] > 0 and found["X"] > 0


def test_extraction_keeps_the_port_order(extracted):
    header = next(line for line in extracted.read_text().splitlines() if line.lower().startswith(".subckt"))
    assert header.split()[1:] == ["kitfa", *PORTS]


def test_study_bench_of_kitfa_includes_the_wired_extraction(extracted):
    design = benches.design("kitfa", set(), extracted.parent)
    deck = benches.transient_deck(design, bench.CORNERS["tt"], 20e-9).deck
    included = [Path(line.split('"')[1]) for line in deck.splitlines() if line.startswith(".include \"")]
    print(f"the bench includes {', '.join(str(path) for path in included)}")
    assert included == [extracted.resolve()]
    found, _ = reference.check_wired(included[0], "kitfa", ["P", "X"])
    assert found["P"] > 0 and found["X"] > 0
    assert "XDUT x y cin sum cout vdd 0 kitfa" in deck
