# REAXT

REAXT is a library of pass-transistor adder cells for the IHP SG13G2 process. Every cell is drawn by Python from a rule table read out of the kit's SG13G2 Layout Rules document, and every polygon edge traces back to a named rule, a kit constant or a design parameter of the cell. The cells use the 1.2 V devices `sg13_lv_nmos` and `sg13_lv_pmos`, sit in the kit's 3.78 um `CoreSite` rows and abut the kit's `sg13g2_stdcell` cells.

## Cells

| Cell | Function | Devices | Size | Read at |
|---|---|---|---|---|
| `reaxt_fa10_1` | Accurate 10-transistor full adder | 10 | 10 sites, 18.14 um2 | 1 us, through `reaxt_rinv_1` |
| `reaxt_axa1_1` | Approximate XOR-based adder AXA1, Cout only (its Sum is the Cin net) | 8 | 9 sites, 16.33 um2 | 20 ns |
| `reaxt_axa2_1` | Approximate XNOR-based adder AXA2 | 6 | 8 sites, 14.52 um2 | 1 us, through `reaxt_rinv_1` |
| `reaxt_axa3_1` | Approximate XNOR-based adder AXA3 | 8 | 11 sites, 19.96 um2 | 1 us, through `reaxt_rinv_1` |
| `reaxt_rinv_1` | Restoring inverter for the reduced-swing outputs | 4 | 7 sites, 12.70 um2 | 20 ns |
| `reaxt_tap_1` | NWell and substrate ties for the tapless cells | 0 | 1 site | |
| `reaxt_fill_1`, `_2`, `_4`, `_8` | Rails, wells and implant only | 0 | 1, 2, 4 and 8 sites | |

Every cell listed is drawn and passes signoff's drc, abutment, lvs, pex, lef and original checks, every cell with logic passes its logic check at tt and ss, and the Liberty of every cell passes the liberty and arcs checks at tt and ss (`signoff run signoff/reaxt.toml`). The XNOR-based adders pass their levels through pass devices, so their outputs do not reach the rails. They are read 1 us after each input change through `reaxt_rinv_1`, whose trip point lies between their weakest passed levels, and cold ss lies outside their stated range. The supply and temperature range in which every adder reads right is stated in `doc/library.md` (Vector time and corners) and in each adder's datasheet. A row is 3.78 um high, and a site 0.48 um wide.

The adders take the paper's pin names X, Y and Cin. AXA1 has no Sum pin, because a schematic cannot short two ports without an element, so its Sum is wired to the Cin net in the block. The datasheet of each cell is in `doc/`, and the study of the adders' energy, levels, Cout delay, leakage, truth tables, error distances and settling beside `kitfa` at three corners is in `doc/study/`.

The kit has no full-adder cell in this release, so the kit reference adder `kitfa` used by the study is a small layout of the project's own, drawn from `reference/kitfa/`. It places two `sg13g2_xor2_1` and one `sg13g2_mux2_1` of the kit's GDS by reference and wires them in Metal1 and Metal2 (P = X xor Y, Sum = P xor Cin, Cout = P ? Cin : X), and it is extracted with its wiring as the REAXT cells are.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is on the list of open items. |
| IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) | Layout rules document, layer map, LEF, cell GDS, device models |
| Python 3.11 | The `reaxt` package, installed by `make` into `.venv` with gdstk, NumPy, matplotlib (one pinned version, for the study's plots) and pytest |
| `pdftotext` (Debian's `poppler-utils`) | Reading the layout rules document; `make` installs it when it is missing |
| ngspice, Magic, KLayout | Simulation, extraction and the kit's DRC (the last two through `signoff`), and the shuttle core's floorplan picture |
| OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), with OpenROAD and Yosys | Placing and routing the shuttle core on the `ihp-sg13g2` platform |
| Icarus Verilog | The Verilog models' tests and the shuttle core's simulations |

Every ngspice run that the project starts sets `PDK=ihp-sg13g2` itself, because the kit's `.spiceinit` loads its models from `$PDK_ROOT/$PDK` and a machine may set `PDK` to another kit.

## Building and testing

The two commands below do all the set-up on a fresh machine.

```
make          # build every view from source and run the sign-off
make test     # run the test suite
```

Other targets are available while you work:

| Target | Does |
|---|---|
| `make rules` | Regenerates `rules/sg13g2_layout_rules.csv` from the kit's SG13G2 Layout Rules document |
| `make cells` | Draws `build/gds`, `build/lef` and `build/trace` for every cell, and `kitfa`'s GDS into `build/reference` |
| `make kitfa` | Draws `kitfa` and extracts it with `signoff extract signoff/kitfa.toml kitfa` into `build/extracted/kitfa.spice` |
| `make kitfa-check` | Runs signoff's drc, lvs, pex, original and logic checks on `kitfa` (a partial run, because `kitfa` has no LEF or Liberty) |
| `make trace CELL=name` | Draws one cell and fails on any edge that names no rule, kit constant or design parameter |
| `make update-views` | Copies the rebuilt LEF, Liberty and Verilog over the committed views after a change, and rewrites the timing sections of the datasheets |
| `make characterise` | Extracts the logic cells with `signoff extract` and characterises them into `build/lib/tt` and `build/lib/ss`, printing the core-seconds of each cell and corner |
| `make views` | Writes the Verilog models from the recomputed truth tables, with path delays from `build/lib/tt` |
| `make closure` | Checks the committed Liberty against itself: every output states `max_capacitance` and `max_transition`, and no slew that an output may hand on lies past the table of an input that it may drive |
| `make paths` | Times chains of two adders between kit flip-flops with OpenSTA on the committed Liberty and simulates them in ngspice, and regenerates `doc/timing_paths.md`; a chain that disagrees by more than 10 % needs its row in `signoff/pending` |
| `make check-extracted CELL=name` | Extracts the cell's own layout with Magic and walks it through its truth table |
| `make block` | Places and routes the shuttle core from `block/` into `build/block/`, checks its domains, renders `build/block/floorplan.png` and regenerates the tables of `doc/shuttle.md` |
| `make study` | Walks the schematics of all four adders, runs the study benches of the four adders and `kitfa` on their extracted netlists at tt, ss and cold ss with vectors held 20 ns and 1 us, reads the restoring inverter's mismatch window from signoff's run, checks each kind of figure a second way, and regenerates `doc/study` and the study sections of the datasheets. Run the whole of `make signoff` first |
| `make slot-walk` | Walks each adder on its extracted netlist through all 64 transitions as its shuttle slot drives and reads it, at tt and ss, 1.08 and 1.2 V, and 25 and 125 C, and prints the misreads and the weakest passed levels. `signoff run` runs the same benches, `benches/slot/`, which `python -m reaxt.study.slot_walk --decks` writes |
| `make rings` | Simulates the shuttle core's ring oscillators on the extracted netlists at tt, ss and cold ss, and regenerates `doc/study/rings.md`, the ring section of `doc/study/results.md` and the oscillator table of `doc/shuttle.md`. Run `make study` first |
| `make ring-rtl` | Regenerates `block/rtl/rings.v` from the rings' definitions in `reaxt/shuttle/rings.py`; `make block` runs it first |
| `make test-energy` | Runs the energy report's tests, which the planted fault `energy_worst_minimum` must fail |
| `make deck-rules` | Compares the rule table with the values that the kit's KLayout DRC deck reads, into `rules/deck_comparison.md` |
| `make signoff` | Runs `signoff run signoff/reaxt.toml` |
| `make pending` | Prints the open items |

## Open items

Every figure that is not met yet, and every cell, row and fault of the plan that is not built yet, is a row of `signoff/pending`. CI prints the list, and no release is cut while it holds a row.

## Continuous integration

`.ci/run` installs what the project uses, runs `make test`, builds every view, times the adder chains (`make paths`), places and routes the shuttle core, runs `signoff run signoff/reaxt.toml`, checks `kitfa` (`make kitfa-check`), regenerates the study (`make study`), simulates the ring oscillators (`make rings`) and prints `signoff/pending`, with the time that each stage took. It fails when the regenerated shuttle tables, chain timing, study, study sections of the datasheets or ring table differ from the committed ones.

Pinned to 2 cores (`taskset -c 0,1 .ci/run`) on a fresh clone of commit 3610833, with an empty HOME, it took 4771 s and ended in `SIGNOFF PASS`, while a second clone of the same commit ran on the other 6 cores (`taskset -c 2-7`, 1854 s, also `SIGNOFF PASS`) for its first 31 minutes. Both stay under the plan's 100 minutes on 2 cores. The stages of the two runs took:

| Stage | 2 cores (s) | 6 cores (s) |
|---|---|---|
| install | 36 | 33 |
| test | 117 | 118 |
| views (cells, characterisation, Verilog) | 630 | 220 |
| paths | 168 | 56 |
| block | 329 | 153 |
| signoff | 2600 | 763 |
| study (`make kitfa-check` and `make study`) | 589 | 320 |
| rings | 302 | 191 |

The signoff stage now also runs the shuttle-slot walks of every adder at eight crossings of process, supply and temperature (32 transients, `benches/slot/`). It took 2600 s on 2 cores, against 1232 s on commit 4d178ad, and its arcs check alone took 1211 s. The study stage stays within the plan's 10 minutes. On commit 4d178ad, before the slot walks, the same 2-core run took 3388 s.

## Repository layout

| Folder | Holds |
|---|---|
| `rules/` | The generated rule table |
| `cells/NAME/` | Hand-written schematic `NAME.spice` and layout description `layout.py` |
| `reference/kitfa/` | The kit reference adder's schematic, layout description and Verilog model |
| `reaxt/` | Python package: rules, traced geometry, drawing, LEF, extraction, characterisation, study |
| `lef/`, `lib/`, `verilog/` | Committed LEF, Liberty and Verilog views, equal to the rebuilt ones, and `lib/characterise.toml`, the characteriser's libraries, thresholds and grids |
| `benches/` | ngspice benches of the specification and the study |
| `block/` | Shuttle core: RTL, testbench, constraints, ORFS configuration and the flow's floorplan, tap, grid and fill scripts |
| `signoff/` | `reaxt.toml`, `kitfa.toml` (the kit reference adder's extraction and checks), the locked `reaxt.limits.toml` and `pending` |
| `tests/` | pytest suites, `tests/cases` (inputs written here), `tests/fixtures` (taken from elsewhere), `tests/faults` (planted faults) |
| `doc/` | Datasheets, the study and `design_review.rst` |

GDS, extracted netlists, waveforms and routed databases stay in `build/` and are never committed.

## Shuttle core

The shuttle core drives every adder and the kit reference adder through all 64 transitions, each in a slot with its own supply. It also holds six carry-chain ring oscillators, one for each adder, the kit reference adder and the restoring inverter, each on a supply of its own and each with a divider by 256 to an output port. It is the routed block that signoff's routed check holds the row cells to. `doc/shuttle.md` describes it. `make block` regenerates the rings' Verilog (`make ring-rtl`) and places and routes the core with ORFS on the `ihp-sg13g2` platform with `OR_SEED` fixed. In the 2-core run of `.ci/run` above, `make block` took 369 s in all, within the plan's 12 minutes for place and route. `make block` takes its core count from `nproc` unless `BLOCK_CORES` is given.

## Liberty

The two libraries of each corner, their thresholds and what each figure means are described in `doc/library.md`. `make characterise` prints the core-seconds of each cell and corner. Its run with 2 workers on the commit that added the characteriser took 854 s and 1688 core-seconds for both corners of the whole library, within the plan's 15 minutes on 2 cores. `reaxt_fa10_1` at tt was the most expensive cell and corner, at 305 core-seconds. Like every stage that runs ngspice, it takes its worker count from `nproc` unless `CHARACTERISE_WORKERS` is given, and its figures do not depend on the count.
