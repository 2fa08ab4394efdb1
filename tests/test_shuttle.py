"""Shuttle core: vector source, slots, rings, floorplan and routed report"""

import re
import shutil

import pytest

from reaxt import kit
from reaxt.build import ROOT
from reaxt.shuttle import floorplan, report, ringgen, rings, simulation, slots
from reaxt.study import sequence

CASES = ROOT / "tests" / "cases" / "shuttle"
LAP = simulation.LAP
RING_RTL = ROOT / "block" / "rtl" / "rings.v"
TOP_RTL = ROOT / "block" / "rtl" / "reaxt_shuttle_core.v"

# the cells of one stage of each ring, written out here apart from reaxt/shuttle/rings.py
STAGE_CELLS = {
    "fa10": ("reaxt_fa10_1", "reaxt_rinv_1"),
    "axa1": ("reaxt_axa1_1",),
    "axa2": ("reaxt_axa2_1", "reaxt_rinv_1"),
    "axa3": ("reaxt_axa3_1", "reaxt_rinv_1"),
    "kitfa": ("sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_mux2_1"),
    "rinv": ("reaxt_rinv_1",),
}
RING_EXTRAS = {"sg13g2_nand2_1": 1, "sg13g2_tiehi": 1, "sg13g2_tielo": 1}


# vector source

@pytest.fixture(scope="module")
def words():
    return simulation.source_words()


def test_source_repeats_every_64_clocks_with_every_pair_once(words):
    assert simulation.check_laps(words) == LAP
    assert words[1:LAP + 1] == sequence.de_bruijn()


def test_lap_one_clock_short_fails(words):
    lap = words[1:LAP]
    short = [lap[-1]] + lap * 4
    with pytest.raises(simulation.SimulationError, match="every 63 clocks"):
        simulation.check_laps(short)


def test_lap_one_clock_long_fails(words):
    lap = words[1:LAP + 1] + [0]
    long = [lap[-1]] + lap * 4
    with pytest.raises(simulation.SimulationError, match="every 65 clocks"):
        simulation.check_laps(long)


def test_repeated_pair_within_a_lap_fails(words):
    lap = words[1:LAP + 1]
    lap[20], lap[21] = lap[21], lap[20]
    with pytest.raises(simulation.SimulationError, match="within a lap"):
        simulation.check_laps([lap[-1]] + lap * 3)


def test_reset_word_other_than_the_last_fails(words):
    lap = words[1:LAP + 1]
    with pytest.raises(simulation.SimulationError, match="reset holds"):
        simulation.check_laps([lap[0]] + lap * 3)


def test_too_few_clocks_for_two_laps_fails(words):
    with pytest.raises(simulation.SimulationError, match="two laps"):
        simulation.check_laps(words[:2 * LAP])


def test_garbled_or_missing_source_lines_fail():
    with pytest.raises(simulation.SimulationError, match="unreadable"):
        simulation.parse_words("WORD 0 7\nWORD 1 x\n", 1)
    with pytest.raises(simulation.SimulationError, match="not a vector"):
        simulation.parse_words("WORD 0 7\nWORD 1 8\n", 1)
    with pytest.raises(simulation.SimulationError, match="printed 1 words"):
        simulation.parse_words("WORD 0 7\n", 1)


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(simulation.SimulationError, match="missing"):
        simulation.source_words(4)


# slots

@pytest.fixture(scope="module")
def runs():
    return {period: simulation.run_core(period) for period in sorted({slots.period_ns(slot) for slot in slots.SLOTS})}


def test_every_slot_captures_its_truth_table_at_its_vector_period(runs):
    judged = []
    for period, (cycles, scanned) in runs.items():
        print(f"checking the slots at {period} ns")
        judged += simulation.check_captures(cycles, period)
    assert sorted(judged) == sorted(slot.name for slot in slots.SLOTS)


def test_chain_shifts_out_the_captured_pairs(runs):
    for cycles, scanned in runs.values():
        assert simulation.check_scan(cycles, scanned)


def test_held_slot_keeps_its_vector():
    # held on clocks 10 to 19, so it keeps what clock 9 loaded
    cycles, _ = simulation.run_core(20, clocks=40, hold=(1, 10, 20))
    assert simulation.check_hold(cycles, "fa10", 9, 19)
    with pytest.raises(simulation.SimulationError, match="did not keep"):
        simulation.check_hold(cycles, "fa10", 9, 20)
    with pytest.raises(simulation.SimulationError, match="did not keep"):
        simulation.check_hold(cycles, "axa1", 9, 19)


@pytest.mark.xfail(strict=True, reason="the Verilog models of fa10, AXA2 and AXA3 take at most 4.4 ns from the Liberty "
                   "at 60 ps and 5 fF, so every slot captures right at 20 ns in Icarus, while ngspice through "
                   "reaxt_rinv_1 leaves 4 of AXA2's transitions unsettled at 20 ns at ss (doc/study/results.md)")
def test_reduced_swing_slots_miss_at_the_full_swing_period(runs):
    cycles, _ = runs[slots.FULL_SWING_PERIOD_NS]
    fast = {name: slots.FULL_SWING_PERIOD_NS for name in slots.REDUCED}
    for name in ("fa10", "axa2", "axa3"):
        with pytest.raises(simulation.SimulationError, match="wrong captures"):
            simulation.check_captures(cycles, slots.FULL_SWING_PERIOD_NS, names=[name], steps=fast)


def test_one_wrong_capture_fails(runs):
    cycles, _ = runs[slots.FULL_SWING_PERIOD_NS]
    changed = list(cycles)
    victim = changed[30]
    first, second = victim.captured["kitfa"]
    captured = dict(victim.captured, kitfa=(first, 1 - second))
    changed[30] = simulation.Cycle(victim.number, victim.source, victim.applied, captured)
    with pytest.raises(simulation.SimulationError, match="1 wrong captures"):
        simulation.check_captures(changed, slots.FULL_SWING_PERIOD_NS)


def test_period_with_no_slot_fails(runs):
    cycles, _ = runs[slots.FULL_SWING_PERIOD_NS]
    with pytest.raises(simulation.SimulationError, match="no slot"):
        simulation.check_captures(cycles, 21)


def test_garbled_or_cut_testbench_output_fails():
    with pytest.raises(simulation.SimulationError, match="unreadable"):
        simulation.parse_core("CYCLE 0 source 7 dummy 0 0x\nDONE\n", 0)
    with pytest.raises(simulation.SimulationError, match="no end"):
        simulation.parse_core("", 0)


def test_slot_periods_follow_the_signoff_configuration():
    steps = slots.stated_steps()
    for slot in slots.SLOTS:
        if slot.reduced:
            assert slots.period_ns(slot) == steps[slot.adder] == 1000
        else:
            assert slots.period_ns(slot) == slots.FULL_SWING_PERIOD_NS
    with pytest.raises(slots.SlotError, match="no step_ns"):
        slots.period_ns(slots.by_name("fa10"), steps={})


def test_constraints_give_reduced_slots_their_period():
    text = (ROOT / "block" / "constraint.sdc").read_text()
    clock = float(re.search(r"set clk_period ([\d.]+)", text)[1])
    assert clock == slots.FULL_SWING_PERIOD_NS
    cycles = int(re.search(r"set_multicycle_path -setup (\d+)", text)[1])
    hold = int(re.search(r"set_multicycle_path -hold (\d+)", text)[1])
    named = re.search(r"foreach slot \{([^}]*)\}", text)[1].split()
    assert sorted(named) == sorted(slot.name for slot in slots.SLOTS if slot.reduced)
    for name in named:
        assert cycles * clock == slots.period_ns(slots.by_name(name))
    assert hold == cycles - 1


# rings

def test_committed_ring_rtl_equals_a_fresh_render():
    assert RING_RTL.read_text() == ringgen.render()
    assert RING_RTL.read_text().splitlines()[0].startswith("// Generated by python -m reaxt.shuttle.ringgen")
    assert ringgen.main(["--check"]) == 0


def test_changed_or_missing_ring_rtl_fails_the_check(tmp_path):
    changed = tmp_path / "rings.v"
    changed.write_text(RING_RTL.read_text().replace("stage3_add", "stage3_adder", 1))
    assert ringgen.main(["--check", "--out", str(changed)]) == 1
    assert ringgen.main(["--check", "--out", str(tmp_path / "missing.v")]) == 1


def modules(text):
    """{module: [(master, instance, kept)]} of a Verilog text of instances."""
    found = {}
    for name, body in re.findall(r"^module (\w+) .*?\n(.*?)^endmodule", text, re.S | re.M):
        found[name] = [(master, instance, bool(keep)) for keep, master, instance in
                       re.findall(r"^  (\(\* keep \*\) )?(\w+) (\w+) \(", body, re.M)]
    return found


def test_every_ring_module_holds_its_stages_nand_and_ties():
    found = modules(RING_RTL.read_text())
    for ring in rings.RINGS:
        instances = found[f"reaxt_ring_{ring.name}"]
        names = [instance for _, instance, _ in instances]
        assert len(set(names)) == len(names)
        wanted = dict(RING_EXTRAS)
        for master in STAGE_CELLS[ring.name]:
            wanted[master] = wanted.get(master, 0) + 8
        counted = {}
        for master, _, _ in instances:
            counted[master] = counted.get(master, 0) + 1
        assert counted == wanted == ring.parts
    kept = [instance for _, instance, keep in found["reaxt_ring_kitfa"] if keep]
    assert kept == [f"stage{k}_sum" for k in range(1, 9)]
    divider = found["reaxt_ring_divider"]
    assert [(master, instance) for master, instance, _ in divider] == [("sg13g2_dfrbp_1", f"bit{k}") for k in range(8)]


def test_every_ring_loops_through_its_nand_and_ties_x_low_and_y_high():
    text = RING_RTL.read_text()
    assert text.count("sg13g2_nand2_1 gate (.A(back), .B(enable), .Y(tap));") == len(rings.RINGS)
    assert text.count(".X(low), .Y(high), .Cin(tap)") == 4
    assert text.count("sg13g2_xor2_1 stage1_p (.A(low), .B(high), .X(p1));") == 1
    assert text.count("reaxt_rinv_1 stage1_invert (.A(tap), .Y(stage1));") == 1
    assert text.count(".Y(back));") + text.count(".Cout(back));") + text.count(".X(back));") == len(rings.RINGS)
    assert "sg13g2_dfrbp_1 bit1 (.CLK(q[0]), .D(q_n[1]), .RESET_B(rst_n), .Q(q[1]), .Q_N(q_n[1]));" in text
    assert "assign out = q[7];" in text


def test_ring_with_an_even_loop_is_not_rendered():
    even = rings.Ring("even", "reaxt_rinv_1", 7, False)
    with pytest.raises(rings.RingError, match="even count"):
        ringgen.render(rings.RINGS + (even,))


def test_top_level_enables_and_reads_every_ring_in_order():
    text = TOP_RTL.read_text()
    for k, ring in enumerate(rings.RINGS):
        assert f"reaxt_ring_{ring.name} ring_{ring.name} (.enable(ring_enable[{k}]), .tap(ring_tap[{k}]));" in text
        assert f"reaxt_ring_divider divide_{ring.name} (.clk(ring_tap[{k}]), .rst_n(rst_n), .out(ring_out[{k}]));" in text
    assert len(rings.RINGS) == 6 and "input [5:0] ring_enable;" in text and "output [5:0] ring_out;" in text


def test_core_bench_keeps_every_ring_stopped():
    assert ".ring_enable(6'b0)" in simulation.BENCH.read_text()


@pytest.mark.parametrize("ring", [ring for ring in rings.RINGS if ring.cell != "kitfa"], ids=lambda ring: ring.name)
def test_ring_divider_divides_by_256(ring):
    counts, others = simulation.run_ring(ring)
    print(f"ring {ring.name}: divided output rose at ring edges {counts}")
    assert simulation.check_division(counts, others) == 256


def test_kitfa_ring_is_not_simulated():
    with pytest.raises(simulation.SimulationError, match="no delay"):
        simulation.run_ring(rings.RINGS[4])


def test_division_one_edge_off_fails_in_either_order():
    assert simulation.check_division([1, 257, 513], "000000") == 256
    with pytest.raises(simulation.SimulationError, match="not every 256"):
        simulation.check_division([1, 256, 512], "000000")
    with pytest.raises(simulation.SimulationError, match="not every 256"):
        simulation.check_division([1, 258, 514], "000000")
    with pytest.raises(simulation.SimulationError, match="not every 256"):
        simulation.check_division([1, 256, 513], "000000")
    with pytest.raises(simulation.SimulationError, match="not within 256"):
        simulation.check_division([257, 513, 769], "000000")


def test_too_few_divided_edges_or_a_moving_stopped_ring_fails():
    with pytest.raises(simulation.SimulationError, match="rose 2 times, 3 were wanted"):
        simulation.check_division([1, 257], "000000")
    with pytest.raises(simulation.SimulationError, match="stopped rings read 000100"):
        simulation.check_division([1, 257, 513], "000100")
    with pytest.raises(simulation.SimulationError, match="stopped rings read None"):
        simulation.check_division([1, 257, 513], None)


def test_garbled_or_cut_ring_bench_output_fails():
    assert simulation.parse_ring("OUT 0 1\nOUT 1 257\nOTHERS 000000\nDONE\n") == ([1, 257], "000000")
    with pytest.raises(simulation.SimulationError, match="unreadable"):
        simulation.parse_ring("OUT 0 1\nOUT 2 257\nDONE\n")
    with pytest.raises(simulation.SimulationError, match="unreadable"):
        simulation.parse_ring("OUT 0 x\nDONE\n")
    with pytest.raises(simulation.SimulationError, match="no end"):
        simulation.parse_ring("OUT 0 1\n")


# floorplan

def test_domains_fit_with_their_gaps():
    assert floorplan.check()


def test_every_slot_and_ring_has_a_domain_of_its_own():
    names = [entry.name for entry in floorplan.DOMAINS]
    assert names == [slot.domain for slot in slots.SLOTS] + [ring.domain for ring in rings.RINGS]
    places = {(entry.column, entry.band) for entry in floorplan.DOMAINS}
    assert len(places) == len(names)
    for ring in rings.RINGS:
        entry = floorplan.by_name(ring.domain)
        assert (entry.prefix, entry.vdd, entry.kind) == (ring.prefix, ring.supply, "ring")
        assert entry.band in floorplan.RING_BANDS
    with pytest.raises(floorplan.FloorplanError, match="no domain is named RING_NOKIT"):
        floorplan.by_name("RING_NOKIT")


def test_uneven_bands_fail_in_either_order():
    assert floorplan.check_bands((3, 11, 19, 27))
    with pytest.raises(floorplan.FloorplanError, match="even steps"):
        floorplan.check(bands=(3, 12, 19, 27))
    with pytest.raises(floorplan.FloorplanError, match="even steps"):
        floorplan.check(bands=(3, 10, 19, 27))
    with pytest.raises(floorplan.FloorplanError, match="even steps"):
        floorplan.check_bands((27, 19, 11, 3))
    with pytest.raises(floorplan.FloorplanError, match="even steps"):
        floorplan.check_bands((3,))


def test_domain_in_a_missing_band_fails():
    entry = floorplan.Domain("RING_NOKIT", "ring_nokit_", "RING_NOKIT_VDD", 0, len(floorplan.BANDS), "ring")
    with pytest.raises(floorplan.FloorplanError, match="no band"):
        floorplan.domain(entry)


def test_domain_one_site_inside_another_gap_fails():
    first = floorplan.domain(slots.by_name("dummy"))
    second = floorplan.Box(first.x1 + floorplan.GAP_SITES - 1, first.y0, first.x1 + floorplan.GAP_SITES + 20, first.y1)
    with pytest.raises(floorplan.FloorplanError, match="within a gap"):
        floorplan.check({"A": first, "B": second})
    clear = floorplan.Box(first.x1 + floorplan.GAP_SITES, first.y0, first.x1 + floorplan.GAP_SITES + 20, first.y1)
    assert floorplan.check({"A": first, "B": clear})


def test_domain_one_row_into_the_core_edge_fails():
    core = floorplan.core()
    low = floorplan.Box(core.x0 + 20, core.y0, core.x0 + 40, core.y0 + 4)
    with pytest.raises(floorplan.FloorplanError, match="inside the core"):
        floorplan.check({"A": low})
    assert floorplan.check({"A": floorplan.Box(low.x0, low.y0 + 1, low.x1, low.y1 + 1)})


def test_settings_name_every_domain_and_supply():
    text = floorplan.settings()
    for entry in floorplan.DOMAINS:
        assert re.search(rf"\{{{entry.name} {entry.prefix} {entry.vdd} \{{[\d. ]+\}}\}}", text)
    for ring in rings.RINGS:
        assert f"{{{ring.domain} ring_{ring.name}_gate divide_{ring.name}_bit0}}" in text
    assert "export DIE_AREA" in floorplan.make_variables()


def test_core_straps_lie_between_the_domains():
    site_nm, _ = kit.site()
    pitch = floorplan.core_strap_pitch_um(site_nm)
    offset = floorplan.core_strap_offset_um(site_nm)
    pair = 2 * floorplan.STRAP_UM + floorplan.CORE_STRAP_SPACING_UM
    for k in range(len(floorplan.COLUMNS) + 1):
        left = offset + k * pitch - floorplan.STRAP_UM / 2
        right = left + pair
        for column in floorplan.COLUMNS:
            x0 = (column - floorplan.GAP_SITES) * site_nm / 1000
            x1 = (column + floorplan.SLOT_SIZE[0] + floorplan.GAP_SITES) * site_nm / 1000
            assert right <= x0 or left >= x1


# routed report

@pytest.fixture
def small():
    return (CASES / "figures_small.txt").read_text()


def _gaps(units):
    site_nm, row_nm = kit.site()
    return report.gaps(site_nm, row_nm, units)


def ring_lines(small, stages=None, bits=8):
    """Instance lines of every ring at the corner of its region and of its divider in the core;
    stages maps a ring's name to another stage count."""
    regions = report.parse(small).regions
    lines = []
    for ring in rings.RINGS:
        x0, y0 = regions[ring.domain][:2]
        box = f"{x0} {y0} {x0 + 1920} {y0 + 3780}"
        cells = [(f"part{k}", master) for k, master in enumerate(RING_EXTRAS)]
        for k in range(1, (stages or {}).get(ring.name, 8) + 1):
            cells += [(f"stage{k}_{j}", master) for j, master in enumerate(STAGE_CELLS[ring.name])]
        lines += [f"instance ring_{ring.name}_{name} {ring.domain} {master} {ring.supply} 7.2576 {box}" for name, master in cells]
        lines += [f"instance divide_{ring.name}_bit{b} CORE sg13g2_dfrbp_1 VDD 52.6176 19200 18900 32640 22680" for b in range(bits)]
    return lines


def with_rings(small, extra=(), **options):
    return report.parse(small + "\n".join([*ring_lines(small, **options), *extra]) + "\n")


def test_small_core_passes(small):
    figures = with_rings(small)
    assert report.check_rows(figures, *_gaps(figures.units))
    assert report.check_supplies(figures)
    site_nm, row_nm = kit.site()
    table = report.slot_figures(figures, site_nm, row_nm)
    assert [row["logic_cells"] for row in table] == [1] * len(slots.SLOTS)
    assert [row["fillers"] for row in table] == [1] * len(slots.SLOTS)
    ring_table = report.ring_figures(figures, site_nm, row_nm)
    assert [row["stages"] for row in ring_table] == [8] * len(rings.RINGS)
    assert [row["divider_bits"] for row in ring_table] == [8] * len(rings.RINGS)
    assert [row["output"] for row in ring_table] == [f"ring_out[{k}]" for k in range(len(rings.RINGS))]
    assert report.core_figures(figures)["divider_flip_flops"] == 8 * len(rings.RINGS)


@pytest.mark.parametrize("name", ["fa10", "kitfa", "rinv"])
@pytest.mark.parametrize("stages", [7, 9])
def test_ring_a_stage_short_or_over_fails(small, name, stages):
    site_nm, row_nm = kit.site()
    figures = with_rings(small, stages={name: stages})
    with pytest.raises(report.ReportError, match=rf"ring {name} holds \d+ \w+ where its 8 stages"):
        report.ring_figures(figures, site_nm, row_nm)


def test_ring_without_one_restoring_stage_fails(small):
    site_nm, row_nm = kit.site()
    text = small + "\n".join(line for line in ring_lines(small) if not line.startswith("instance ring_axa3_stage5_1 ")) + "\n"
    with pytest.raises(report.ReportError, match="ring axa3 holds 7 reaxt_rinv_1 where its 8 stages"):
        report.ring_figures(report.parse(text), site_nm, row_nm)


def test_foreign_cell_in_a_ring_domain_fails(small):
    site_nm, row_nm = kit.site()
    region = report.parse(small).regions["RING_AXA1"]
    box = f"{region[0]} {region[1]} {region[0] + 2400} {region[1] + 3780}"
    buffer = f"instance ring_axa1_buffer RING_AXA1 sg13g2_buf_2 RING_AXA1_VDD 9.0720 {box}"
    with pytest.raises(report.ReportError, match="ring axa1 holds 1 sg13g2_buf_2, which is no part of it"):
        report.ring_figures(with_rings(small, [buffer]), site_nm, row_nm)
    stray = buffer.replace("ring_axa1_buffer", "source_buffer").replace("sg13g2_buf_2", "sg13g2_nand2_1")
    with pytest.raises(report.ReportError, match="source_buffer, which are not instances of ring axa1"):
        report.ring_figures(with_rings(small, [stray]), site_nm, row_nm)


def test_ring_cell_outside_its_domain_fails(small):
    site_nm, row_nm = kit.site()
    outside = "instance ring_rinv_extra CORE reaxt_rinv_1 VDD 12.7 19200 18900 22560 22680"
    with pytest.raises(report.ReportError, match="ring_rinv_extra of ring rinv lie outside domain RING_RINV"):
        report.ring_figures(with_rings(small, [outside]), site_nm, row_nm)


def test_divider_a_bit_short_or_over_fails(small):
    site_nm, row_nm = kit.site()
    for bits in (7, 9):
        with pytest.raises(report.ReportError, match=f"holds {bits} instances, not 8 flip-flops"):
            report.ring_figures(with_rings(small, bits=bits), site_nm, row_nm)
    text = small + "\n".join(ring_lines(small)).replace(
        "divide_kitfa_bit3 CORE sg13g2_dfrbp_1", "divide_kitfa_bit3 CORE sg13g2_dfrbpq_1") + "\n"
    with pytest.raises(report.ReportError, match="divide_kitfa_bit3 .* is not a sg13g2_dfrbp_1 of the core"):
        report.ring_figures(report.parse(text), site_nm, row_nm)


def test_ring_cell_on_the_core_supply_fails(small):
    text = small + "\n".join(ring_lines(small)).replace("ring_fa10_part0 RING_FA10 sg13g2_nand2_1 RING_FA10_VDD",
                                                        "ring_fa10_part0 RING_FA10 sg13g2_nand2_1 VDD") + "\n"
    with pytest.raises(report.ReportError, match="ring_fa10_part0 .* is on VDD, not on RING_FA10_VDD"):
        report.check_supplies(report.parse(text))


def test_row_one_site_into_a_gap_fails(small):
    figures = report.parse(small)
    gap_x, gap_y = _gaps(figures.units)
    site_nm, _ = kit.site()
    region = figures.regions["FA10"]
    edge = region[0] - gap_x
    figures.rows["ROW_NEAR"] = (edge - 10 * site_nm, region[1], edge + site_nm, region[1] + 3780)
    with pytest.raises(report.ReportError, match="ROW_NEAR reaches into the gap around domain FA10"):
        report.check_rows(figures, gap_x, gap_y)
    figures.rows["ROW_NEAR"] = (edge - 10 * site_nm, region[1], edge, region[1] + 3780)
    assert report.check_rows(figures, gap_x, gap_y)


def test_domain_without_a_row_fails(small):
    figures = report.parse(small)
    del figures.rows["ROW_AXA2"]
    with pytest.raises(report.ReportError, match="AXA2 holds no row"):
        report.check_rows(figures, *_gaps(figures.units))


def test_filler_on_the_core_supply_in_a_domain_fails(small):
    text = small.replace("FILLER_AXA3 AXA3 reaxt_fill_8 AXA3_VDD", "FILLER_AXA3 AXA3 reaxt_fill_8 VDD")
    with pytest.raises(report.ReportError, match="FILLER_AXA3 .* is on VDD, not on AXA3_VDD"):
        report.check_supplies(report.parse(text))


def test_core_cell_on_a_slot_supply_fails(small):
    text = small.replace("sg13g2_dfrbpq_1 VDD", "sg13g2_dfrbpq_1 KITFA_VDD")
    with pytest.raises(report.ReportError, match="is on KITFA_VDD, not on VDD"):
        report.check_supplies(report.parse(text))


def test_cell_across_a_domain_edge_fails(small):
    figures = report.parse(small)
    region = figures.regions["AXA1"]
    figures.instances.append(report.Instance("across", "CORE", "sg13g2_buf_2", "VDD", 9.07,
                                             (region[0] - 480, region[1], region[0] + 1920, region[1] + 3780)))
    with pytest.raises(report.ReportError, match="across straddles the edge of domain AXA1"):
        report.check_supplies(figures)


def test_garbled_or_incomplete_figures_fail(small):
    with pytest.raises(report.ReportError, match="cannot be read"):
        report.parse(small + "instance broken\n")
    with pytest.raises(report.ReportError, match="no database units"):
        report.parse(small.replace("units 1000\n", ""))
    with pytest.raises(report.ReportError, match="no region for KITFA"):
        report.parse("\n".join(line for line in small.splitlines() if not line.startswith("region KITFA")))
    with pytest.raises(report.ReportError, match="no region for RING_RINV"):
        report.parse("\n".join(line for line in small.splitlines() if not line.startswith("region RING_RINV")))
    with pytest.raises(report.ReportError, match="no instance or no row"):
        report.parse("units 1000\n")


def test_domain_moved_from_the_floorplan_fails(small):
    text = small.replace("region AXA3 124800", "region AXA3 125280")
    site_nm, row_nm = kit.site()
    with pytest.raises(report.ReportError, match="the floorplan places it"):
        report.slot_figures(report.parse(text), site_nm, row_nm)


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "shuttle.md"
    document.write_text("# Shuttle core\n")
    with pytest.raises(report.ReportError, match="no single generated section"):
        report.write_document("table", document)
    with pytest.raises(report.ReportError, match="cannot be read"):
        report.write_document("table", tmp_path / "missing.md")


def test_committed_tables_follow_the_floorplan():
    site_nm, row_nm = kit.site()
    text = report.DOCUMENT.read_text()
    for entry in floorplan.DOMAINS:
        box = " | ".join(f"{value:.2f}" for value in floorplan.domain(entry).um(site_nm, row_nm))
        assert f"| {entry.name} | {entry.vdd} | {box} |" in text


def test_guide_holds_the_ring_study_markers_once():
    text = report.DOCUMENT.read_text()
    start = "<!-- generated by python -m reaxt.study.rings from the ring simulations: start -->"
    end = "<!-- generated by python -m reaxt.study.rings from the ring simulations: end -->"
    assert text.count(start) == 1 and text.count(end) == 1
    assert text.index(start) < text.index(end)


# OpenSTA's limits on the routed core

FINISH_MASTERS = {
    "axa2_add": "reaxt_axa2_1", "axa2_restore_cout": "reaxt_rinv_1", "fa10_add": "reaxt_fa10_1", "fa10_restore_cout": "reaxt_rinv_1",
    "axa3_add": "reaxt_axa3_1", "axa3_restore_cout": "reaxt_rinv_1", "axa3_restore_sum": "reaxt_rinv_1", "fa10_restore_sum": "reaxt_rinv_1",
    "axa2_restore_sum": "reaxt_rinv_1", "axa1_add": "reaxt_axa1_1", "axa2_capture_cout": "sg13g2_sdfrbpq_1",
    "fa10_capture_sum": "sg13g2_sdfrbpq_1", "axa2_driver_x": "sg13g2_buf_2",
}


def finish_case(name):
    return (CASES / f"finish_{name}.rpt").read_text(encoding="utf-8")


def test_slews_on_reaxt_pins_fail():
    violations = report.read_limits(finish_case("reaxt_slews"), FINISH_MASTERS)
    assert len(violations) == 17
    assert violations[0] == report.Violation("max slew", "axa2_add/Cout", "reaxt_axa2_1", 0.24, 1980.0)
    with pytest.raises(report.ReportError, match=r"violations on REAXT pins of the routed core: max slew on axa2_add/Cout \(reaxt_axa2_1\), 1980"):
        report.check_limits(violations)


def test_kit_pins_are_listed():
    kit = report.check_limits(report.read_limits(finish_case("kit_slews"), FINISH_MASTERS))
    assert [(entry.kind, entry.pin) for entry in kit] == [("max slew", "axa2_capture_cout/D"), ("max slew", "fa10_capture_sum/D"),
                                                        ("max capacitance", "axa2_driver_x/X")]
    lines = report.limits_lines(kit)
    assert "| max slew | `axa2_capture_cout/D` | `sg13g2_sdfrbpq_1` | 76.3 | 2.51 |" in lines


def test_a_clean_report_has_no_violation():
    assert report.read_limits(finish_case("clean"), FINISH_MASTERS) == []
    assert report.limits_lines([]) == ["OpenSTA finds no slew, capacitance or fanout violation on any pin of the routed core."]


def test_a_missing_limits_section_fails():
    with pytest.raises(report.ReportError, match="holds 0 sections"):
        report.read_limits(finish_case("clean").replace("-max_fanout", ""), FINISH_MASTERS)


def test_a_limits_section_without_end_fails():
    text = finish_case("kit_slews").split("\n\n\n")[0]
    with pytest.raises(report.ReportError, match="has no end"):
        report.read_limits(text, FINISH_MASTERS)


def test_an_unread_limits_line_fails():
    text = finish_case("kit_slews").replace("fa10_capture_sum/D                      2.51    3.10   -0.59 (VIOLATED)", "fa10_capture_sum/D slow")
    with pytest.raises(report.ReportError, match="cannot be read: .fa10_capture_sum/D slow."):
        report.read_limits(text, FINISH_MASTERS)


def test_a_pin_of_no_instance_fails():
    with pytest.raises(report.ReportError, match="axa2_capture_cout/D belongs to no instance"):
        report.read_limits(finish_case("kit_slews"), {"fa10_capture_sum": "x", "axa2_driver_x": "y"})
