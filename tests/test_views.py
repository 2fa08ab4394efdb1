"""Verilog models against the recomputed truth tables."""

import shutil
import subprocess

import pytest

from reaxt import views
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


def test_committed_models_equal_rebuilt():
    for name in views.drawn_logic_cells():
        assert (views.ROOT / "verilog" / f"{name}.v").read_text() == views.verilog(name)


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
