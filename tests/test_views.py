"""Verilog models against the recomputed truth tables."""

import shutil
import subprocess

import pytest

from reaxt import views
from reaxt.characterise import reader
from reaxt.study import sequence, truth

BENCH = """`timescale 1ns/1ps
module bench;
  reg X, Y, Cin;
  wire {wires};
  {name} dut ({ports});
  integer v;
  initial begin
    for (v = 0; v < 8; v = v + 1) begin
      {{X, Y, Cin}} = v[2:0];
      #1 $display("ROW %0d {formats}", v, {values});
    end
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("name", [name for name in views.drawn_logic_cells() if name in truth.CELLS])
def test_model_follows_the_truth_table(name, tmp_path):
    assert shutil.which("iverilog"), "iverilog is missing"
    pins = views.outputs(name)
    (tmp_path / "model.v").write_text(views.verilog(name))
    (tmp_path / "bench.v").write_text(BENCH.format(
        name=name, wires=", ".join(pins), ports=", ".join(f".{p}({p})" for p in [*sequence.INPUTS, *pins]),
        formats=" ".join("%b" for _ in pins), values=", ".join(pins)))
    subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", "model.v"], cwd=tmp_path, check=True)
    printed = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True).stdout
    rows = [line.split() for line in printed.splitlines() if line.startswith("ROW")]
    assert len(rows) == sequence.COUNT
    table = truth.cell_table(name)
    for row in rows:
        vector = int(row[1])
        assert [int(bit) for bit in row[2:]] == [table[vector][pin] for pin in pins], f"row {vector}"


COMMITTED_TT = views.ROOT / "lib" / "tt"


def test_committed_models_equal_rebuilt():
    for name in views.drawn_logic_cells():
        print(f"rebuilding {name} from {COMMITTED_TT}")
        assert (views.ROOT / "verilog" / f"{name}.v").read_text() == views.verilog(name, views.cell_delays(name, COMMITTED_TT))


def test_every_arc_has_a_path_delay():
    for name in views.drawn_logic_cells():
        delays = views.cell_delays(name, COMMITTED_TT)
        text = views.verilog(name, delays)
        print(f"{name}: {len(delays)} path delays")
        assert text.count(" => ") == len(delays) > 0


def test_path_delay_is_the_stated_table_entry(tmp_path):
    slew, load = views.stated_point()
    (tmp_path / "one.lib").write_text(ONE_CELL.format(slew=slew, load=load))
    found = views.cell_delays("reaxt_rinv_1", tmp_path)
    print(found)
    assert found == {("A", "Y"): (0.4, 0.3)}
    assert "(A => Y) = (0.4, 0.3);" in views.verilog("reaxt_rinv_1", found)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(views.ViewError, match="no Liberty file"):
        views.cell_delays("reaxt_rinv_1", tmp_path)


def test_cell_in_two_libraries_fails(tmp_path):
    slew, load = views.stated_point()
    for name in ("one.lib", "two.lib"):
        (tmp_path / name).write_text(ONE_CELL.format(slew=slew, load=load))
    with pytest.raises(reader.ReadError, match="2 Liberty files"):
        views.cell_delays("reaxt_rinv_1", tmp_path)


def test_stated_point_off_the_grid_fails(tmp_path):
    (tmp_path / "one.lib").write_text(ONE_CELL.format(slew=0.01, load=0.001))
    with pytest.raises(reader.ReadError, match="is no slew"):
        views.cell_delays("reaxt_rinv_1", tmp_path)


ONE_CELL = """library (one) {{
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (reaxt_rinv_1) {{
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "A";
        cell_rise (delay_template) {{
          index_1 ("0.001, {slew}");
          index_2 ("{load}, 1");
          values ("0.1, 0.2", "0.4, 0.5");
        }}
        cell_fall (delay_template) {{
          index_1 ("0.001, {slew}");
          index_2 ("{load}, 1");
          values ("0.1, 0.2", "0.3, 0.6");
        }}
      }}
    }}
  }}
}}
"""


def test_unknown_cell_fails():
    with pytest.raises(views.ViewError):
        views.verilog("nocell")


def test_restoring_inverter_model_inverts(tmp_path):
    assert shutil.which("iverilog"), "iverilog is missing"
    (tmp_path / "model.v").write_text(views.verilog("reaxt_rinv_1"))
    (tmp_path / "bench.v").write_text("""`timescale 1ns/1ps
module bench;
  reg A;
  wire Y;
  reaxt_rinv_1 dut (.A(A), .Y(Y));
  initial begin
    A = 0; #1 $display("ROW %b %b", A, Y);
    A = 1; #1 $display("ROW %b %b", A, Y);
    $finish;
  end
endmodule
""")
    print("simulating the reaxt_rinv_1 model at A = 0 and 1")
    subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", "model.v"], cwd=tmp_path, check=True)
    printed = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True).stdout
    assert [line.split()[1:] for line in printed.splitlines() if line.startswith("ROW")] == [["0", "1"], ["1", "0"]]
