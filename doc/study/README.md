# Study of the REAXT adders

The study walks the four REAXT adders through every ordered pair of input vectors, first as transistor-level schematics and then as the netlists extracted from their layouts. It recomputes their truth tables and total error distances, finds the transitions that do not reach a valid level in time, states the weakest levels that the restoring inverter must tell apart, and places that inverter's trip point under mismatch.

## Cells

The circuits are reconstructed from the text, the equations and Table 1 of "Approximate XOR/XNOR-based Adders for Inexact Computing" (Section III), because the paper's figures are not available. Every device is 0.13 um long, every NMOS (`sg13_lv_nmos`) 0.64 um wide and every PMOS (`sg13_lv_pmos`) 1.0 um wide.

| Cell | Paper's name | Sum | Cout | Devices | Ports |
|---|---|---|---|---|---|
| `reaxt_fa10_1` | accurate adder | XNOR(XNOR(X, Y), Cin) | XNOR(X, Y) ? X : Cin | 10 | X Y Cin Sum Cout VDD VSS |
| `reaxt_axa1_1` | AXA1 | Cin | (X xor Y) ? NOT Cin : X | 8 | X Y Cin Cout VDD VSS |
| `reaxt_axa2_1` | AXA2 | XNOR(X, Y) | XNOR(X, Y) ? X : Cin | 6 | X Y Cin Sum Cout VDD VSS |
| `reaxt_axa3_1` | AXA3 | XNOR(X, Y) AND Cin | XNOR(X, Y) ? X : Cin | 8 | X Y Cin Sum Cout VDD VSS |

In the three XNOR-based cells, an inverter makes XB from X, and the 4-transistor XNOR is an NMOS gated by Y that passes X and a PMOS gated by Y that passes XB. The carry multiplexer is an NMOS gated by the XNOR output that passes X and a PMOS gated by it that passes Cin. The accurate adder forms Sum with a second XNOR of the same kind, selected by Cin between the XNOR output and its inverse. AXA2 uses the XNOR output itself as Sum. AXA3 forms Sum with an NMOS gated by the XNOR output that passes Cin and a PMOS gated by it that passes VSS. AXA1 has no Sum pin, because its Sum is the Cin net, and the benches read its Sum there.

## Benches

Ideal PWL sources drive three kit `sg13g2_buf_1` buffers on their own supply, and each buffer reaches its cell pin through a 0 V source (`VPX`, `VPY`, `VPCIN`), so that the pin current can be measured. Each output (the Cin net for AXA1's Sum) drives four `sg13g2_inv_1` loads on a third supply. The deck template is `benches/study/walk.sp`.

The inputs follow the cyclic order-2 de Bruijn sequence over the 8 vectors (named X Y Cin), which holds each of the 64 ordered pairs exactly once per lap, the 8 self-transitions included. The transient starts on the sequence's last vector, so the first transition is the wrap pair 111 to 000. Each vector is held 1 us, and every output and the first load inverter's output are read 20 ns and 1 us after each transition.

A transition reaches a valid level at a read time when the first load inverter's output of every output lies within 10 % of the supply of the rail that it must reach (at most 0.1 VDD for an output that should be high, at least 0.9 VDD for one that should be low). The expected level comes from the cell's function in the table above.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| tt | `mos_tt` | 1.2 V | 25 C |
| ss | `mos_ss` | 1.08 V | 125 C |
| ss_cold | `mos_ss` | 1.08 V | -40 C |

Every ngspice run goes through `reaxt/spice.py`. It runs the deck in its own folder under `build/` with a copy of the kit's `.spiceinit`, sets `PDK=ihp-sg13g2` and one thread itself, and fails on a non-zero exit, on any printed error, on a failed measure and on an ignored netlist line. Every deck carries a step limit (`stop after N` time points), and a run that reaches it fails.

## Running the study

| Command | Writes |
|---|---|
| `python -m reaxt.study.walk --workers 2` | `build/study/walk.json`, `doc/study/walk/CELL_CORNER.md` (all 64 transitions per cell and corner), `doc/study/walk_summary.md` |
| `python -m reaxt.study.truth report` | `doc/study/truth_tables.md` from `build/study/walk.json` |
| `python -m reaxt.study.energy` | `doc/study/pin_energy.md` |

`make study` runs the three commands in this order, and also the extraction and the extracted walk described in the next section. The 12 walks took 246 and 262 s on 2 workers in two runs (about 490 and 520 core-seconds).

To check one netlist against its cell's truth table, run a timed walk at a single vector time:

```
python -m reaxt.study.truth check reaxt_axa1_1 --netlist cells/reaxt_axa1_1/reaxt_axa1_1.spice --corner tt --step-ns 20
```

The check instantiates the subcircuit by the port names of its `.subckt` line, so an extracted netlist with its ports in another order works. It prints every transition that passes or fails and every mismatching row. It exits with 0 when all 64 transitions read the cell's table through the first load inverter, with 1 on any mismatch and with 2 when it cannot run.

## Walking the extracted netlists

The extracted walk takes the netlist extracted from each adder's layout through the same bench, sequence, corners, vector time and read times as the schematic walk, and compares the two walks. `signoff extract` writes these netlists. Each is flat, keeps the schematic's port order and holds the wiring capacitance.

```
signoff extract signoff/reaxt.toml reaxt_fa10_1 reaxt_axa1_1 reaxt_axa2_1 reaxt_axa3_1
python -m reaxt.study.walk --workers 2
python -m reaxt.study.walk --workers 2 --extracted
```

The extraction reads each cell's GDS from `build/gds/`, so build the cells first (`make cells`). Every adder must be listed in the sign-off configuration.

| File | Read or written | Holds |
|---|---|---|
| `build/extracted/CELL.spice` | read | the netlist that `signoff extract` writes |
| `build/study/walk.json` | read | the schematic walk's results |
| `build/study/walk_extracted.json` | written | every transition of every extracted walk |
| `doc/study/walk_extracted/CELL_CORNER.md` | written | all 64 transitions per cell and corner, in the form of the schematic walk's tables |
| `doc/study/walk_extracted.md` | written | the compared levels of both walks and their change |

The comparison covers the levels that the restoring inverter depends on. These are every output level at 1 us that lies further than 10 % of the supply from the rail it should reach in either walk, and the lowest passed high and the highest passed low at each read time. For each of them, the comparison gives both values and the change in mV, and it lists every level that moves by more than 20 mV.

Before it simulates, the walk stops with an error when a cell has no extracted netlist, naming the cell and the `signoff extract` command that writes it, or when the schematic walk's results lack a cell or corner. The comparison fails when a level is present in one walk and missing in the other, or when the two walks differ in ngspice version, vector time or read times.

`make study` runs the extraction first and the extracted walk right after the schematic walk, both walks on `STUDY_WORKERS` workers (2 by default). `signoff extract signoff/reaxt.toml reaxt_fa10_1 reaxt_axa1_1 reaxt_axa2_1 reaxt_axa3_1` took 2 s, and the 12 extracted walks took 345 s on 2 workers (671 core-seconds) in one run of `python -m reaxt.study.walk --workers 2 --extracted`, all with ngspice-45.

In that run, 73 of the 577 compared levels moved by more than 20 mV, 51 of them in AXA3. The largest changes are AXA3's Cout at ss_cold after 011 to 100 (0.322 V in the schematic walk, 0.525 V extracted) and after 100 to 111 (0.528 V, 0.725 V). The lowest passed high at 1 us moved by at most 14.2 mV in every cell and corner. The highest passed low at 1 us moved by at most 16 mV, except in AXA3 at ss_cold, where it rose from 0.634 V to 0.701 V.

## Window of the restoring inverter

The window study places `reaxt_rinv_1` against the levels of the three XNOR adders on their extracted netlists, with the kit's mismatch models on every device of the bench, the adder, its restoring inverters and their loads alike. Each adder drives `reaxt_rinv_1` and four `sg13g2_inv_1` on every output from kit buffers, through only the transitions that set the highest low and the lowest high of the schematic walk at 1 us. The bench is generated into `benches/window/CELL.sp` by `python -m reaxt.study.window --decks`, and it is the same bench that the signoff configuration's window rows simulate.

```
signoff extract signoff/reaxt.toml reaxt_fa10_1 reaxt_axa2_1 reaxt_axa3_1 reaxt_rinv_1
python -m reaxt.study.window --workers 2
```

Each run reads every level 1 us after its transition and then finds the trip point of the inverter on that output by shifting the inverter's input through a 0 V series source, so that the level and the trip point come from one sample. It prints the least high margin, the least low margin and whether every read was right. The study takes 10 samples at tt and at ss with seeds 1 to 10, and a nominal run at each of the three corners. It writes `doc/study/window.md` with the mean, sigma and mean less three sigmas of each margin, the readout yield, and the nominal trip point and static current of `reaxt_rinv_1` beside those of `sg13g2_inv_1` on the weakest levels. The command prints its core-seconds. One run took 355 s on 2 workers and 705 core-seconds, with ngspice-45.

`make study` runs it after the extracted walk.

## Results

The figures below come from the runs `python -m reaxt.study.walk --workers 2`, `python -m reaxt.study.truth report` and `python -m reaxt.study.energy`, all with ngspice-45, at the corners named in each table. The generated files hold the full tables.

### Truth tables and total error distances

Each circuit gives exactly the rows of Table 1. Two of the equations printed in Section III do not.

| Cell | Output | Printed equation | Rows where it differs from Table 1 | Cell follows |
|---|---|---|---|---|
| AXA1 | Cout | equation 3 | 000, 001 and 010 | Table 1 and its circuit, Cout = (X xor Y) ? NOT Cin : X |
| AXA3 | Sum | equation 6 | 000, 010, 100 and 110 | Table 1, Sum = XNOR(X, Y) AND Cin |

| Cell | Paper states | Equations as printed | Table 1 | Circuit |
|---|---|---|---|---|
| `reaxt_fa10_1` | none | 0 | 0 | 0 |
| `reaxt_axa1_1` | 4 | 8 | 4 | 4 |
| `reaxt_axa2_1` | 4 | 4 | 4 | 4 |
| `reaxt_axa3_1` | 2 | 2 | 2 | 2 |

The paper's totals of 4, 4 and 2 agree with Table 1 and with the circuits. Equation 6 as printed also totals 2 although it differs in four rows, so a total error distance alone cannot tell the two functions apart. The pass marks of every truth-table check are the circuits' tables, kept in `reaxt/study/truth.py`. Table 1 is transcribed in `reaxt/study/table1.csv`.

Read at 1 us, the walks reproduce every cell's table at tt, except AXA2 (row 110, Cout), and at ss. At ss_cold, only AXA1 does.

### Transitions without a valid level

| Cell | tt, 20 ns | tt, 1 us | ss, 20 ns | ss, 1 us | ss_cold, 20 ns | ss_cold, 1 us |
|---|---|---|---|---|---|---|
| `reaxt_fa10_1` | 4 | 0 | 4 | 0 | 27 | 5 |
| `reaxt_axa1_1` | 0 | 0 | 0 | 0 | 2 | 0 |
| `reaxt_axa2_1` | 5 | 2 | 4 | 0 | 22 | 5 |
| `reaxt_axa3_1` | 10 | 0 | 10 | 0 | 22 | 10 |

In the three XNOR-based cells at tt and ss, Cout is not valid at 20 ns after 010 to 110 and 100 to 110, where a high has passed two NMOS thresholds (0.39 to 0.50 V), and after 111 to 100 and 110 to 100, where a low has passed two PMOS thresholds (0.59 to 0.73 V, and also 101 to 100 for AXA2 at tt). AXA3's Sum fails in the same way after 010, 011, 100 and 101 to 111 (0.43 to 0.51 V), and after 001 and 111 to 101, where its PMOS passes VSS (0.63 to 0.71 V). By 1 us these transitions are valid at tt and ss, except AXA2's Cout into 110 at tt (0.635 V, undecided).

At ss_cold, a level that has lost one threshold sits at about 0.55 V (NMOS-passed high) or 0.53 V (PMOS-passed low) at 20 ns, inside the load inverter's undecided band, so 22 to 27 of the 64 transitions of the XNOR-based cells are not valid at 20 ns. After 1 us, Cout is still 0.45 V after 010 to 110 and 0.52 to 0.75 V in row 100 (the 100 to 100 self-transition included), and AXA3's Sum is still 0.35 to 0.45 V into 111.

AXA1 fails only at ss_cold, read at 20 ns, where Cout has not fallen after 010 to 011 (0.82 V) and 111 to 011 (1.08 V). It is valid at 1 us. The single-time check with 20 ns per vector also fails 011 to 011 at ss_cold, because the previous vector was held only 20 ns.

### Passed levels

The lowest passed high is the lowest voltage of any output that should be high, over all 64 transitions, and the highest passed low is the highest voltage of any output that should be low. The restoring inverter's trip point must lie between them.

| Cell | Corner | Lowest high at 20 ns (V) | Highest low at 20 ns (V) | Lowest high at 1 us (V) | Highest low at 1 us (V) |
|---|---|---|---|---|---|
| `reaxt_fa10_1` | tt | 0.482 | 0.704 | 0.683 | 0.497 |
| `reaxt_fa10_1` | ss | 0.420 | 0.638 | 0.678 | 0.372 |
| `reaxt_fa10_1` | ss_cold | 0.442 | 1.001 | 0.450 | 0.732 |
| `reaxt_axa1_1` | tt | 1.196 | 0.012 | 1.200 | 0.000 |
| `reaxt_axa1_1` | ss | 1.073 | 0.013 | 1.080 | 0.000 |
| `reaxt_axa1_1` | ss_cold | 1.042 | 1.080 | 1.080 | 0.000 |
| `reaxt_axa2_1` | tt | 0.454 | 0.734 | 0.635 | 0.540 |
| `reaxt_axa2_1` | ss | 0.386 | 0.673 | 0.632 | 0.407 |
| `reaxt_axa2_1` | ss_cold | 0.439 | 0.956 | 0.449 | 0.754 |
| `reaxt_axa3_1` | tt | 0.489 | 0.707 | 0.690 | 0.491 |
| `reaxt_axa3_1` | ss | 0.431 | 0.637 | 0.685 | 0.366 |
| `reaxt_axa3_1` | ss_cold | 0.180 | 0.741 | 0.350 | 0.634 |

Where the lowest high lies below the highest low, no trip point separates the levels at that read time. For the XNOR-based cells this is the case at 20 ns at every corner and at ss_cold even at 1 us, and for AXA1 at ss_cold at 20 ns.

### Pin energy of a driver

The deck `benches/study/pin_energy.sp` drives a 5 fF capacitor from a kit `sg13g2_buf_1` on its own supply through a 0 V source, with one rising and one falling edge at tt (`python -m reaxt.study.energy`, ngspice-45).

| Quantity | Simulated (fJ) | Hand calculation (fJ) |
|---|---|---|
| V times I at the pin over the rise | 3.600 | 3.6 (C V^2 / 2) |
| V times I at the pin over the fall | -3.600 | -3.6 |
| Buffer supply over the cycle, less the same buffer unloaded | 8.018 | 7.2 (C V^2) |

V times I at the pin returns on the fall what it took on the rise, so it sums to zero over a cycle, while the buffer's supply pays C V^2 for the cycle (11 % more than the hand figure, spent inside the buffer). The study's energy must therefore count the drivers' own supply, not V times I at the pins. The test suite fails when a simulated value is more than 15 % off the hand calculation.

## Tests

The three test files below took 24 s on this machine in the run that added the lone-step comparison:

```
.venv/bin/python -m pytest tests/test_spice_env.py tests/test_study.py tests/test_walk.py
```

They cover the runner's environment and failures, the de Bruijn sequence, the error distances and the transcribed Table 1, the valid-level classifier and the level pickers, the output parser, the truth-table check on the AXA1 schematic (tt and ss) and on a copy with X and Cin exchanged (`tests/cases/study/axa1_swapped_x_cin.spice`), and the pin energy. One walk level is compared with a second simulation: a hand-written deck (`tests/cases/study/axa2_lone_step.sp`) takes AXA2 alone through 101, 010 and 110 at tt, and its Sum and Cout 20 ns and 1 us after 010 to 110 must lie within 20 mV of the committed walk table. In the run that added it they agreed within 1 mV (Cout 0.453 V against 0.454 V at 20 ns). The full 12-walk run is `make study`, not a test.

`tests/test_walk_extracted.py` checks the comparison on small hand-made walks, without ngspice. A change of 20.5 mV up or down is named and one of 19.5 mV is not, a level that one walk lacks fails, and a missing extracted netlist stops the walk with its message. Its 29 cases took 0.4 s in the run `.venv/bin/python -m pytest -q tests/test_walk_extracted.py`.
