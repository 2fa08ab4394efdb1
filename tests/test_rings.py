"""Tests of the ring oscillators' definitions and measurements"""


import numpy
import pytest

from reaxt.shuttle import rings
from reaxt.study import bench, rings as study_rings, waveform

NS = 1e-9
TT = bench.CORNERS["tt"]


def ring_named(name):
    return next(ring for ring in rings.RINGS if ring.name == name)


# senses and stage counts

def test_senses_follow_the_cells_functions():
    senses = {ring.name: ring.inverting for ring in rings.RINGS}
    print(senses)
    assert senses == {"fa10": True, "axa1": True, "axa2": True, "axa3": True, "kitfa": False, "rinv": True}


def test_every_ring_has_an_odd_count_of_inversions():
    for ring in rings.check():
        print(f"{ring.name}: {ring.stages} stages, {ring.inversions} inversions")
        assert ring.inversions % 2 == 1


@pytest.mark.parametrize("stages, oscillates", [(7, False), (8, True), (9, False)])
def test_inverting_ring_needs_an_even_stage_count(stages, oscillates):
    ring = rings.Ring("fa10", "reaxt_fa10_1", stages, True)
    if oscillates:
        assert rings.check([ring]) == [ring]
    else:
        with pytest.raises(rings.RingError, match="an even count"):
            rings.check([ring])


def test_kitfa_ring_oscillates_at_any_stage_count():
    for stages in (1, 2, 3):
        rings.check([rings.Ring("kitfa", rings.REFERENCE, stages, False)])


def test_restoring_stage_after_kitfa_would_stop_the_ring():
    with pytest.raises(rings.RingError, match="even count"):
        rings.check([rings.Ring("kitfa", rings.REFERENCE, 3, True)])


def test_ring_without_stages_or_with_a_twin_fails():
    with pytest.raises(rings.RingError, match="has no stage"):
        rings.check([rings.Ring("rinv", rings.RESTORER, 0, False)])
    with pytest.raises(rings.RingError, match="share a name"):
        rings.check([ring_named("rinv"), ring_named("rinv")])


def test_ring_of_an_unknown_cell_fails():
    with pytest.raises(rings.RingError, match="no adder of the study"):
        rings.Ring("other", "reaxt_other_1", 8, False).inverting


def test_domains_and_supplies_are_named_after_the_ring():
    ring = ring_named("axa2")
    assert (ring.domain, ring.supply, ring.ratio) == ("RING_AXA2", "RING_AXA2_VDD", 256)


# deck

def test_deck_holds_every_stage_with_x_low_and_y_high(tmp_path):
    for cell in ("reaxt_fa10_1", rings.RESTORER):
        (tmp_path / f"{cell}.spice").write_text(
            f".subckt {cell} X Y Cin Sum Cout VDD VSS\n.ends\n" if cell != rings.RESTORER
            else f".subckt {cell} A Y VDD VSS\n.ends\n", encoding="utf-8")
    text = study_rings.deck(ring_named("fa10"), TT, tmp_path)
    stages = [line for line in text.splitlines() if line.startswith("XS")]
    restorers = [line for line in text.splitlines() if line.startswith("XR")]
    print(stages[0], restorers[0], sep="\n")
    assert len(stages) == 8 and len(restorers) == 8
    assert stages[0] == "XS1 lo hi tap sum1 cout1 vddr 0 reaxt_fa10_1"
    assert restorers[-1] == "XR8 cout8 back vddr 0 reaxt_rinv_1"
    assert "XGATE tap back en vddr 0 sg13g2_nand2_1" in text
    assert "XDIVIDE q qn tap qn vdd vdd 0 sg13g2_dfrbp_1" in text
    assert "XTIEHI hi vddr 0 sg13g2_tiehi" in text and "XTIELO lo vddr 0 sg13g2_tielo" in text


def test_deck_without_a_netlist_fails(tmp_path):
    with pytest.raises(study_rings.RingsError, match="no extracted netlist for reaxt_axa1_1"):
        study_rings.deck(ring_named("axa1"), TT, tmp_path)


# measurement on a made-up oscillation

def square(time, period, start, delay=0.0, invert=False, level=1.2):
    """A square wave of the period from start, with 10 ps edges, later by delay."""
    phase = numpy.clip((time - start - delay) % period, 0, period)
    high = numpy.where(time < start + delay, 0.0, numpy.clip(phase / 10e-12, 0, 1) - numpy.clip((phase - period / 2) / 10e-12, 0, 1))
    return level * (1 - high if invert else high)


def made_up(period=10 * NS, gate=0.2 * NS, stop=80 * NS, current=-1e-6, divided=True):
    time = numpy.arange(0, stop, 0.005 * NS)
    start = 2 * NS
    tap = square(time, period, start)
    back = square(time, period, start - gate, invert=True)
    back[time < start] = 1.2
    q = square(time, 2 * period, start) if divided else numpy.zeros_like(time)
    names = ["time", "v(tap)", "v(back)", "v(stage1)", "v(q)", "i(vddr)"]
    return waveform.Waveform(names, [time, tap, back, tap.copy(), q, numpy.full_like(time, current)])


def test_measure_reads_period_stage_delay_and_energy():
    ring = ring_named("axa1")
    found = study_rings.measure(ring, TT, made_up())
    print({key: value for key, value in found.items() if key != "stage_slew_ps"})
    assert found["started"]
    assert found["period_ns"] == pytest.approx(10.0, rel=1e-3)
    assert found["gate_ps"] == pytest.approx(400, rel=0.02)
    assert found["stage_ps"] == pytest.approx((10000 - 400) / 16, rel=0.01)
    assert found["energy_fJ"] == pytest.approx(12.0, rel=1e-3)
    assert found["pad_kHz"] == pytest.approx(390.625, rel=1e-3)
    assert found["divider_keeps_up"]


def test_divider_that_misses_edges_is_reported():
    found = study_rings.measure(ring_named("axa1"), TT, made_up(divided=False))
    assert not found["divider_keeps_up"]


@pytest.mark.parametrize("stop, reason", [(40 * NS, "starts, but makes only 4 rising edges"),
                                          (50 * NS, None)])
def test_ring_just_short_of_its_cycles_is_listed(stop, reason):
    found = study_rings.measure(ring_named("axa1"), TT, made_up(stop=stop))
    print(found.get("reason"))
    if reason:
        assert not found["started"] and reason in found["reason"]
    else:
        assert found["started"]


def test_ring_that_never_starts_is_listed():
    time = numpy.arange(0, 50 * NS, 0.01 * NS)
    flat = numpy.full_like(time, 1.2)
    wave = waveform.Waveform(["time", "v(tap)", "v(back)", "v(stage1)", "v(q)", "i(vddr)"],
                             [time, flat, flat * 0, flat, flat * 0, flat * 0])
    found = study_rings.measure(ring_named("fa10"), TT, wave)
    print(found["reason"])
    assert not found["started"] and found["reason"].startswith("does not start: 0 rising edges")


# second figure

@pytest.mark.parametrize("value, second, passed", [(200, 100, True), (201, 100, False), (50, 100, True),
                                                   (49.9, 100, False), (100, 200, True), (100, 201, False)])
def test_second_figure_within_a_factor_of_two(value, second, passed):
    assert study_rings.within_factor(value, second) is passed


def bench_results(delays):
    records = [{"from": pair[0], "to": pair[1], "delay": delay} for pair, delay in delays.items()]
    return {"transients": [{"cell": "reaxt_fa10_1", "corner": "tt", "period_ns": 20, "transitions": records}]}


def test_bench_stage_delay_is_the_mean_of_both_transitions():
    data = bench_results({("010", "011"): {"sense": "rise", "restored_ps": 700.0},
                          ("011", "010"): {"sense": "fall", "restored_ps": 3700.0}})
    assert study_rings.bench_stage_delay(data, ring_named("fa10")) == pytest.approx(2200.0)


def test_bench_stage_delay_without_a_settled_transition_fails():
    data = bench_results({("010", "011"): {"sense": "rise", "restored_ps": None},
                          ("011", "010"): {"sense": "fall", "restored_ps": 3700.0}})
    with pytest.raises(study_rings.RingsError, match="does not settle after 010 > 011"):
        study_rings.bench_stage_delay(data, ring_named("fa10"))


def test_bench_stage_delay_without_the_bench_fails():
    with pytest.raises(study_rings.RingsError, match="no bench of reaxt_axa2_1"):
        study_rings.bench_stage_delay(bench_results({}), ring_named("axa2"))


# documents

def test_section_between_markers_is_replaced(tmp_path):
    path = tmp_path / "doc.md"
    path.write_text(f"head\n{study_rings.SHEET_START}\nold\n{study_rings.SHEET_END}\ntail\n", encoding="utf-8")
    study_rings.write_section("new", path, study_rings.SHEET_START, study_rings.SHEET_END)
    assert path.read_text(encoding="utf-8") == "head\nnew\ntail\n"


@pytest.mark.parametrize("text", ["no markers\n", f"{study_rings.SHEET_END}\n{study_rings.SHEET_START}\n",
                                  f"{study_rings.SHEET_START}\n{study_rings.SHEET_START}\n{study_rings.SHEET_END}\n"])
def test_document_without_one_ordered_pair_of_markers_fails(tmp_path, text):
    path = tmp_path / "doc.md"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(study_rings.RingsError, match="no single ring section"):
        study_rings.write_section("new", path, study_rings.SHEET_START, study_rings.SHEET_END)


def test_shuttle_table_lists_every_ring_and_an_unmeasured_corner():
    found = {"fa10": {"tt": {"started": True, "pad_kHz": 104.3}, "ss": {"started": False, "reason": "slow"}}}
    block = study_rings.shuttle_block(found)
    print(block)
    assert "| fa10 | `reaxt_fa10_1` | 8 | `RING_FA10` | `RING_FA10_VDD` | 1/256 | 104.3 kHz | not measured |" in block
    assert block.count("not simulated") == 10


def test_missing_study_results_stop_the_rings(tmp_path, capsys):
    assert study_rings.main(["--results", str(tmp_path), "--corners", "tt"]) == 2
    assert "no study results at" in capsys.readouterr().err
