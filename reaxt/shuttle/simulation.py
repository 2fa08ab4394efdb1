"""Icarus runs of the vector source, the shuttle core and its rings"""

import argparse
import dataclasses
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from reaxt import kit
from reaxt.build import ROOT
from reaxt.shuttle import rings, slots
from reaxt.study import sequence

RTL = ROOT / "block" / "rtl"
BENCH = ROOT / "block" / "bench" / "reaxt_shuttle_core_tb.v"
MODELS = ROOT / "verilog"
KIT_MODELS = ("libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v", "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")
LAP = sequence.COUNT ** 2
CHAIN = 2 * len(slots.SLOTS)
LIMIT_SECONDS = 300

SOURCE_BENCH = """`timescale 1ns/1ps
module vector_source_tb;
  reg clk = 1'b0;
  reg rst_n = 1'b0;
  wire [2:0] vector;
  integer k;
  reaxt_vector_source dut (.clk(clk), .rst_n(rst_n), .vector(vector));
  initial begin
    #5 rst_n = 1'b1;
    $display("WORD 0 %0d", vector);
    for (k = 1; k <= {clocks}; k = k + 1) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      $display("WORD %0d %0d", k, vector);
    end
    $finish;
  end
endmodule
"""


# One ring enabled after reset. The bench prints the ring's rising edges at every rising edge of its
# divided output, and stops after a number of those edges or at a time limit.
RING_BENCH = """`timescale 1ns/1ps
module reaxt_ring_tb;
  reg rst_n = 1'b0;
  reg [5:0] ring_enable = 6'b0;
  wire [5:0] ring_out;
  wire scan_out;
  wire tap = dut.ring_tap[{index}];
  integer edges = 0;
  integer outputs = 0;

  reaxt_shuttle_core dut (.clk(1'b0), .rst_n(rst_n), .hold(6'b0), .scan_enable(1'b0), .scan_in(1'b0),
    .scan_out(scan_out), .ring_enable(ring_enable), .ring_out(ring_out));

  always @(posedge tap) edges = edges + 1;

  always @(posedge ring_out[{index}]) begin
    $display("OUT %0d %0d", outputs, edges);
    outputs = outputs + 1;
    if (outputs == {outputs}) begin
      $display("OTHERS %b", ring_out & ~(6'b1 << {index}));
      $display("DONE");
      $finish;
    end
  end

  initial begin
    #10 rst_n = 1'b1;
    // Count from the enable on: the tap's first step from x to 1 is no ring edge.
    #10 edges = 0;
    ring_enable[{index}] = 1'b1;
    #{limit_ns} $display("EDGES %0d", edges);
    $display("DONE");
    $finish;
  end
endmodule
"""
RING_OUTPUTS = 3
RING_LIMIT_NS = 100000


class SimulationError(Exception):
    pass


def _run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=LIMIT_SECONDS)
    except FileNotFoundError:
        raise SimulationError(f"{command[0]} is missing; install Icarus Verilog") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{command[0]} took longer than {LIMIT_SECONDS} s") from None
    if done.returncode != 0:
        raise SimulationError(f"{' '.join(command[:2])} failed:\n{done.stderr[-3000:]}")
    return done.stdout


def _tools():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SimulationError(f"{tool} is missing; install Icarus Verilog")


# vector source

def source_words(clocks=3 * LAP, rtl=RTL / "vector_source.v"):
    """The source's vector after reset and after each of the given clocks."""
    _tools()
    with tempfile.TemporaryDirectory(prefix="reaxt_source_") as folder:
        Path(folder, "bench.v").write_text(SOURCE_BENCH.format(clocks=clocks))
        _run(["iverilog", "-o", "bench.vvp", "bench.v", str(rtl)], folder)
        printed = _run(["vvp", "-n", "bench.vvp"], folder)
    return parse_words(printed, clocks)


def parse_words(printed, clocks):
    words = []
    for line in printed.splitlines():
        fields = line.split()
        if not fields or fields[0] != "WORD":
            continue
        if len(fields) != 3 or not all(field.isdigit() for field in fields[1:]) or int(fields[1]) != len(words):
            raise SimulationError(f"unreadable source line {line!r}")
        word = int(fields[2])
        if not 0 <= word < sequence.COUNT:
            raise SimulationError(f"source word {word} is not a vector")
        words.append(word)
    if len(words) != clocks + 1:
        raise SimulationError(f"the source printed {len(words)} words, {clocks + 1} were expected")
    return words


def check_laps(words, lap=LAP):
    """Fail unless the words after reset repeat every lap clocks, with every ordered pair once in a lap,
    and the word held in reset is the lap's last, so that the first clock applies the wrap pair."""
    applied = words[1:]
    if len(applied) < 2 * lap + 1:
        raise SimulationError(f"{len(applied)} clocks cannot show two laps of {lap}")
    period = next((p for p in range(1, len(applied) // 2 + 1)
                   if all(applied[k] == applied[k + p] for k in range(len(applied) - p))), None)
    if period != lap:
        raise SimulationError(f"the source repeats every {period} clocks, not every {lap}" if period
                              else f"the source does not repeat within {len(applied)} clocks")
    try:
        sequence.check_walk(applied[:lap])
    except sequence.SequenceError as error:
        raise SimulationError(f"within a lap: {error}") from None
    if words[0] != applied[lap - 1]:
        raise SimulationError(f"reset holds {words[0]}, not the lap's last word {applied[lap - 1]}")
    return period


# shuttle core

@dataclasses.dataclass(frozen=True)
class Cycle:
    number: int
    source: int
    applied: dict
    captured: dict


def compile_core(folder, bench=BENCH, top="reaxt_shuttle_core_tb"):
    """Build a testbench of the core with the REAXT and kit cell models, the REAXT path delays honoured."""
    _tools()
    models = sorted(MODELS.glob("*.v"))
    if not models:
        raise SimulationError(f"no Verilog models in {MODELS}")
    kit_models = [str(kit.path(relative)) for relative in KIT_MODELS]
    command = ["iverilog", "-gspecify", "-o", "core.vvp", "-s", top, str(bench),
               *map(str, sorted(RTL.glob("*.v"))), *map(str, models), *kit_models]
    _run(command, folder)
    return Path(folder) / "core.vvp"


def run_core(period_ns, clocks=3 * LAP, hold=None, folder=None):
    """Cycles and scanned bits of one run at a vector period; hold is (slot index, first, last) clocks."""
    with tempfile.TemporaryDirectory(prefix="reaxt_core_") as scratch:
        folder = folder or scratch
        image = compile_core(folder)
        arguments = [f"+period_ns={period_ns}", f"+clocks={clocks}"]
        if hold:
            arguments += [f"+hold_slot={hold[0]}", f"+hold_from={hold[1]}", f"+hold_to={hold[2]}"]
        printed = _run(["vvp", "-n", str(image), *arguments], folder)
    return parse_core(printed, clocks)


def parse_core(printed, clocks):
    cycles, scanned, done = [], [], False
    names = [slot.name for slot in slots.SLOTS]
    for line in printed.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("CYCLE", "SCAN", "DONE"):
            continue
        try:
            if fields[0] == "CYCLE":
                if len(fields) != 4 + 3 * len(names) or fields[2] != "source":
                    raise ValueError
                applied, captured = {}, {}
                for k, name in enumerate(names):
                    label, vector, pair = fields[4 + 3 * k: 7 + 3 * k]
                    if label != name or len(pair) != 2 or set(pair) - {"0", "1"}:
                        raise ValueError
                    applied[name] = int(vector)
                    captured[name] = (int(pair[0]), int(pair[1]))
                cycles.append(Cycle(int(fields[1]), int(fields[3]), applied, captured))
            elif fields[0] == "SCAN":
                if len(fields) != 3 or fields[2] not in ("0", "1"):
                    raise ValueError
                scanned.append(int(fields[2]))
            else:
                done = True
        except ValueError:
            raise SimulationError(f"unreadable testbench line {line!r}") from None
    if not done or len(cycles) != clocks + 1 or len(scanned) != CHAIN:
        raise SimulationError(f"the testbench printed {len(cycles)} cycles and {len(scanned)} scanned bits "
                              f"of {clocks + 1} and {CHAIN}, and {'' if done else 'no '}end")
    return cycles, scanned


def check_captures(cycles, period_ns, names=None, steps=None):
    """Fail when a slot whose vector period is period_ns captures other than its truth table,
    or loads other than the source's last vector. Returns the slots judged."""
    judged = [slot for slot in slots.SLOTS if (names is None or slot.name in names)
              and slots.period_ns(slot, steps) == period_ns]
    if not judged:
        raise SimulationError(f"no slot has a vector period of {period_ns} ns")
    misses = []
    for before, after in zip(cycles[1:], cycles[2:]):
        for slot in judged:
            if after.applied[slot.name] != before.source:
                misses.append(f"{slot.name} loaded {after.applied[slot.name]} at clock {after.number}, "
                              f"the source held {before.source}")
            wanted = slots.captured(slot, before.applied[slot.name])
            if after.captured[slot.name] != wanted:
                misses.append(f"{slot.name} captured {after.captured[slot.name]} at clock {after.number} "
                              f"after {sequence.vector_name(before.applied[slot.name])}, its table gives {wanted}")
    if misses:
        raise SimulationError(f"{len(misses)} wrong captures at {period_ns} ns; first: {misses[0]}")
    return [slot.name for slot in judged]


def check_scan(cycles, scanned):
    """The chain shifts out the last captured pairs, the last slot's Cout first."""
    wanted = []
    for slot in reversed(slots.SLOTS):
        first, second = cycles[-1].captured[slot.name]
        wanted += [second, first]
    if scanned != wanted:
        raise SimulationError(f"the chain shifted out {scanned}, the flip-flops held {wanted}")
    return True


def check_hold(cycles, name, first, last):
    """A held slot keeps its vector from clock first to clock last."""
    kept = [cycle.applied[name] for cycle in cycles if first <= cycle.number <= last]
    if len(kept) < 2 or len(set(kept)) != 1:
        raise SimulationError(f"{name} did not keep its vector while held: {kept}")
    return True


# rings

def run_ring(ring, outputs=RING_OUTPUTS, limit_ns=RING_LIMIT_NS):
    """The ring's rising edges counted at each rising edge of its divided output, and the other outputs."""
    index = rings.RINGS.index(ring)
    if ring.cell == rings.REFERENCE:
        raise SimulationError(f"ring {ring.name} is made of kit cells, whose models have no delay, so it cannot run here")
    with tempfile.TemporaryDirectory(prefix="reaxt_ring_") as folder:
        bench = Path(folder, "ring_bench.v")
        bench.write_text(RING_BENCH.format(index=index, outputs=outputs, limit_ns=limit_ns))
        image = compile_core(folder, bench, "reaxt_ring_tb")
        printed = _run(["vvp", "-n", str(image)], folder)
    return parse_ring(printed)


def parse_ring(printed):
    counts, others, done = [], None, False
    for line in printed.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("OUT", "OTHERS", "EDGES", "DONE"):
            continue
        try:
            if fields[0] == "OUT":
                if len(fields) != 3 or int(fields[1]) != len(counts):
                    raise ValueError
                counts.append(int(fields[2]))
            elif fields[0] == "OTHERS":
                if len(fields) != 2 or set(fields[1]) - {"0", "1", "x", "z"}:
                    raise ValueError
                others = fields[1]
            elif fields[0] == "EDGES":
                if len(fields) != 2:
                    raise ValueError
                int(fields[1])
            else:
                done = True
        except ValueError:
            raise SimulationError(f"unreadable ring bench line {line!r}") from None
    if not done:
        raise SimulationError("the ring bench printed no end")
    return counts, others


def check_division(counts, others, ratio=2 ** rings.DIVIDER_BITS, outputs=RING_OUTPUTS):
    """Fail unless the divided output rises once every ratio ring edges, the first time within the first ratio,
    while every other ring's output stays low."""
    if len(counts) < outputs:
        raise SimulationError(f"the divided output rose {len(counts)} times, {outputs} were wanted")
    if not 1 <= counts[0] <= ratio:
        raise SimulationError(f"the divided output first rose after {counts[0]} ring edges, not within {ratio}")
    steps = [later - earlier for earlier, later in zip(counts, counts[1:])]
    if any(step != ratio for step in steps):
        raise SimulationError(f"the divided output rose every {steps} ring edges, not every {ratio}")
    if others is None or set(others) != {"0"}:
        raise SimulationError(f"the outputs of the stopped rings read {others}, not all low")
    return ratio


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Simulate the vector source, every slot at its vector period and every ring's divider")
    parser.parse_args(arguments)
    try:
        print("simulating the vector source")
        words = source_words()
        print(f"the source repeats every {check_laps(words)} clocks with every pair once")
        periods = sorted({slots.period_ns(slot) for slot in slots.SLOTS})
        for period in periods:
            print(f"simulating the core at {period} ns")
            cycles, scanned = run_core(period)
            judged = check_captures(cycles, period)
            check_scan(cycles, scanned)
            print(f"at {period} ns: {', '.join(judged)} capture their truth tables, and the chain shifts them out")
        for ring in rings.RINGS:
            if ring.cell == rings.REFERENCE:
                print(f"ring {ring.name} is not simulated: its kit cells' models have no delay")
                continue
            print(f"simulating ring {ring.name}")
            ratio = check_division(*run_ring(ring))
            print(f"ring {ring.name}: its divider divides by {ratio}")
    except (SimulationError, slots.SlotError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
