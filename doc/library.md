# REAXT library guide

## Row template

Every REAXT cell is a row cell on the kit's `CoreSite` and abuts the kit's `sg13g2_stdcell` cells on both sides and in both flips. The template below is drawn by `reaxt/row.py` for every cell, and its values are read from the kit at build time (`reaxt/kit.py`) or derived from the rule table.

| Item | Value | Source |
|---|---|---|
| Cell height | 3.78 um | `CoreSite` in the kit's cell LEF |
| Width | a multiple of 0.48 um | `CoreSite` |
| VSS and VDD rails | Metal1, 0.44 um wide, centred on y = 0 and y = 3.78 um | VDD rail of `sg13g2_inv_1` in the kit's cell LEF |
| NWell | y = 1.75 to 4.17 um, 0.24 um past each side | `sg13g2_inv_1` in the kit's GDS |
| PMOS implant (pSD) | y = 1.76 um up to 0.03 um (pSD.d1) below the NWell tie, 0.07 um past each side | `sg13g2_inv_1` and the rule table |
| Substrate tie implant (pSD) | 0.18 um either side of y = 0 (half a tie plus pSD.c1), in every cell | rule table |
| NMOS Activ | from y = 0.48 um, pSD.j above the tie implant that a kit cell in the next row draws | rule table |
| PMOS Activ | at least NW.c inside the NWell | rule table |
| Activ, GatPoly and Metal1 off the rails and ties | at least 0.11, 0.09 and 0.09 um from a side, so that they clear the closest kit shapes (0.11, 0.105 and 0.105 um from their sides) and their own mirror, and the kit's 0.07 um pSD overhang still encloses Activ by pSD.c; `make cells` fails a shape that comes closer | rule table and the kit's GDS |
| Pins | Metal1, each pin shape on Metal1.pin with its name on Metal1.text | kit cell LEF and GDS |
| Wiring | Metal1 and GatPoly, and in `reaxt_fa10_1` one Metal2 jumper, which the LEF lists under OBS | kit cell LEF |
| Boundary | prBoundary from (0, 0) to the cell's width and height | kit cell GDS |

The adders and the fill cells are tapless. `reaxt_tap_1` carries an N+ tie under VDD and a P+ tie under VSS, with one contact each on the site centre, where the kit's cells in the next row put theirs. A row needs a tap within LU.a and LU.b (20 um) of every diffusion. The signoff configuration names `reaxt_tap_1` as the library's tap, so that a lone cell is checked between taps.

## Vector time and corners

A passed high keeps creeping up through subthreshold conduction, so a pass-transistor output has no settled level, only a level at a stated time. Every logic level, truth table and swing that the library states is read at a stated vector time, which the signoff configuration gives as `step_ns`.

| Cells | Vector time | Read through |
|---|---|---|
| `reaxt_axa1_1`, `reaxt_rinv_1` (full swing) | 20 ns, the shuttle's vector period | kit logic |
| `reaxt_fa10_1`, `reaxt_axa2_1`, `reaxt_axa3_1` (reduced swing) | 1 us | `reaxt_rinv_1` on every output |

The reduced-swing cells state the levels that their outputs reach at 1 us (`levels`, the highest 0 and the lowest 1), read from the shuttle-slot walk (`benches/slot/`), with `reaxt_rinv_1` and 2 fF of wire on every output, at tt and ss. The logic check holds them to the same pair with signoff's own 2 fF load, and with the longer vector time that their Liberty tables give (see below). Drive every output of these cells into `reaxt_rinv_1` and nothing else. Its trip point is placed between their weakest passed levels at tt and ss, with three joint sigmas of mismatch on each side, and it carries no keeper, because a low passed through a PMOS cannot overcome one at cold ss. The library states neither 20 ns nor cold ss for these cells. At 20 ns, AXA2 and AXA3 miss some transitions in the schematic walk, and at cold ss the nominal window run misreads AXA2 and AXA3 by a few millivolts at 1 us (`doc/study/walk_summary.md`, `doc/study/window.md`).

| Corner | Process | VDD | Temperature | Role |
|---|---|---|---|---|
| tt | tt | 1.2 V | 25 C | sign-off |
| ss | ss | 1.08 V | 125 C | sign-off, worst resistors and capacitors |
| Operating range | tt and ss | 1.08 to 1.2 V | 25 to 125 C | every adder reads every transition right in its shuttle slot at its vector time, held by the spec rows `*_slot_misreads` (`benches/slot/`) at both ends of the supply and of the temperature with each process. Points between the ends are not walked |
| ss_cold | ss | 1.08 V | -40 C | study (schematic walk, study benches, nominal window run), outside the operating range |

## Liberty

`make characterise` writes two Liberty files for each corner into `build/lib/CORNER/`, and `lib/` holds the committed copies. The full-swing library `reaxt` holds `reaxt_axa1_1`, `reaxt_rinv_1`, the tap and the fill cells, with the kit's thresholds. The reduced-swing library `reaxt_pt` holds `reaxt_fa10_1`, `reaxt_axa2_1` and `reaxt_axa3_1`, with thresholds that every one of their outputs crosses within 1 us at every load of the tables, at tt and at ss.

| Library | Delay, input and output | Slew thresholds | `slew_derate_from_library` |
|---|---|---|---|
| `reaxt` | 50 % | 20 % and 80 % | 1 |
| `reaxt_pt` | 50 % | 47 % and 53 % | 0.1 |

The derate states every slew of `reaxt_pt` as the 20 to 80 % time of a straight ramp, so a slew means the same input edge in both libraries and in the kit's. The reduced-swing thresholds were chosen from the levels that the outputs reach 1 us after each transition at the heaviest load, 20 fF, where the window between the highest low and the lowest high is narrowest. The table below gives that window from the run of `make characterise` named in the README.

| Cell | Highest low at tt (V) | Lowest high at tt (V) | Highest low at ss (V) | Lowest high at ss (V) |
|---|---|---|---|---|
| `reaxt_fa10_1` | 0.280 | 0.884 | 0.224 | 0.809 |
| `reaxt_axa2_1` | 0.311 | 0.835 | 0.240 | 0.840 |
| `reaxt_axa3_1` | 0.311 | 0.852 | 0.241 | 0.863 |
| Thresholds, 47 % and 53 % | 0.564 | 0.636 | 0.508 | 0.572 |

The levels are read on the characteriser's trials, which walk four vectors ahead of each change. At lighter loads the window is wider (0.258 to 0.910 V at 1 fF and tt). The window now leaves room for wider thresholds than 47 % and 53 %, which were chosen when the cells' levels passed two thresholds and the window at 20 fF and tt was 0.537 to 0.653 V. They have not been widened.

## Grids and limits

Each table has five loads (1, 2.5, 5, 10 and 20 fF), which reach four `sg13g2_inv_1` (11.5 fF) and a routed net, or `reaxt_rinv_1` (14 fF) and a short net. Every output states the heaviest, 20 fF, as its `max_capacitance`.

An input's slew axis reaches the slowest edge that the library lets reach it, at tt and at ss, and the Liberty states the axis's end as the pin's `max_transition`. `lib/characterise.toml` holds the axes. The slowest edges below are those of the committed Liberty at 20 fF.

| Inputs | Slew axis (ns) | The slowest edges that reach them, at tt and ss (ns) |
|---|---|---|
| X, Y and Cin of every adder | 0.01, 0.06, 0.24, 2, 20, 200 | `reaxt_rinv_1` reading a creeping edge: 111.8 and 143.2; AXA1's Cout: 13.5 and 15.2; the kit's buffers: 0.013 to 0.162 |
| A of `reaxt_rinv_1` | 0.01, 0.06, 0.24, 2, 20, 200, 1000, 4000 | fa10's Cout: 206.9 and 216.7 |

The kit's edges are those that a `sg13g2_buf_4` at 1 fF and a `sg13g2_buf_1` at 20 fF drive into each cell over the cyclic sequence; `make characterise` prints them and fails when an axis does not reach them. Every output states as its `max_transition` the least axis among the inputs that it may drive: 4000 ns for the reduced-swing outputs, which drive `reaxt_rinv_1` and nothing else, and 200 ns for `reaxt_axa1_1` and `reaxt_rinv_1`, which may drive any input. The library's `default_max_transition` is the end of its common axis, 200 ns.

`python -m reaxt.characterise.closure` (`make closure`, and a test in `make test`) reads the committed Liberty of both corners and fails when an output's slowest slew at its `max_capacitance`, over every input slew that its cell allows, lies past its own `max_transition` or past the axis or `max_transition` of an input that it may drive, when an input's `max_transition` lies past its axis, or when a `max_capacitance` or `max_transition` is missing. `lib/characterise.toml` names the inputs that each library's outputs may drive (`receivers`).

The kit's own tables stop at 2.5074 ns. `reaxt_rinv_1` reading a creeping edge hands on up to 143 ns at ss, so a kit cell that it drives is timed past the kit's tables, and OpenSTA reports a slew violation on the kit's pin. The shuttle's capture flip-flops are such cells (`doc/shuttle.md`, and the row `plan:block:shuttle_core:kit_slews` of `signoff/pending`).

### Creeping edges in a timing tool

A reduced-swing output moves quickly to near its passed level and then creeps on, so it is not a ramp. The library keeps straight ramps in every table and relies on the way the reduced-swing library states a slew: the time through a narrow band, 47 to 53 % of the supply, divided by 0.1, which is the slope of the edge through the middle of the supply. `reaxt_rinv_1`'s trip point (0.580 V at tt and 0.529 V at ss, `doc/reaxt_rinv_1.md`) lies inside that band at both corners, so a ramp of the stated slew crosses the trip point close to when the creeping edge does, and the inverter's tables reach 4 us of such slews. The reasons for this form: signoff's arcs check drives every input with straight ramps (or one waveform for all cells), so tables made from the adders' own waveforms could not be compared by it; the adders give no single waveform for a slew (a Cin edge passes quickly and an X edge creeps, with the same band slew); and restored cells that hold an adder and its restoring stages would still take Cin and X through pass devices from whatever drives them, which is the second of the causes below.

`python -m reaxt.characterise.paths` (`make paths`, in CI) tests the form on chains of two adders of each kind, launched into Cin and into X, with a `reaxt_rinv_1` on every reduced-swing output, between kit flip-flops: OpenSTA on the committed Liberty against ngspice on the netlists of `signoff extract`, at tt and ss (`doc/timing_paths.md`). OpenSTA finds no slew or capacitance violation on a REAXT pin of any chain, but its arrivals disagree with ngspice's by more than 10 %: 22.3 to 65.0 % short for fa10, 15.4 to 48.1 % short for AXA2, 15.0 to 49.0 % short for AXA3, and 11.5 to 17.6 % long for AXA1 in 10 of its 16 figures. Runs taken stage by stage on the earlier circuits of these cells, whose levels passed two thresholds, pointed at three causes. They have not been repeated on the present circuits.

- A degraded level that settles near the restoring stage's trip point leaves the inverter only just past it, where its output moves slowly. A ramp with the band's slope runs on to the rail, so the inverter's table is faster than the circuit.
- The second adder's Cin is a pass input. Its Cout follows the restoring stage's slow output through the pass device and charges its load from that weak driver, so it passes the slow edge on. The tables are made with an ideal ramp on the input and do not hold the driver.
- The first adder's own delay differs from its table. Its trials walk four vectors of the cyclic sequence at the vector time of the load, with the other inputs moving before the change, while the chains hold them still from power-up. AXA1's chains, in which OpenSTA is the slower, were not taken apart.

The launching flip-flop was not a cause on the earlier circuits: with an ideal 20 ps ramp on Q in its place, the time from Q to the second Cout changed by 0.14 ns at most in the chains tried (fa10 from Cin and X, AXA2 from X and AXA1 from Cin, at tt).

Each adder therefore has a row `plan:cell:restored_variants:path_timing:CELL` in `signoff/pending`, and `make paths` fails when a chain misses without its row or a row's chain agrees. Until a form with buffered pass inputs exists (the at-speed step of the plan), time paths through these cells by simulation; their tables serve area, power and the checks that signoff makes.

Every figure comes from ngspice on the netlist that `signoff extract` writes, with the kit's models, and each trial is the one that signoff's arcs check runs: the cell is started from the operating point of a vector, walks the vectors of the cyclic sequence that lead up to the change with edges whose slew (20 to 80 %) is 1/200 of the vector time at 2 fF (at least 50 ps), and then makes the change with a straight ramp at the table's slew, with the table's load on every output. The characteriser starts four vectors ahead of the change, where signoff walks the whole sequence (design review, B6).

| Figure | Definition |
|---|---|
| Delay | From the input's crossing of its threshold to the output's last crossing of its own, for the slowest side state |
| Slew | Between the output's last crossings of the two slew thresholds, divided by the derate, averaged over the side states |
| Vector time | The longer of `step_ns` and four delays plus five slews of the cell's slowest arc at the load, which is the rule that signoff's arcs and logic checks apply to the tables. The characteriser repeats its runs until the two agree within 2 % |
| Pin capacitance | Charge that the input's source delivers over the whole trial, less its standing current, over the swing, at the lightest slew and load, averaged over the changes that move the pin alone, with its range |
| Internal energy | Energy from VDD over the whole trial, less standing current, plus what the inputs that hold still deliver through the pass devices, less half C V squared of the load for each output that switches, shared among the switching outputs and averaged over the side states. The inputs' own energy, when no output switches, is on the input pins |
| Leakage | Power from every source at the DC operating point of each input state, and their mean |

Because the reduced-swing outputs creep towards their levels, their delays, slews and energies depend on the time they are given. The vector time of these cells grows with the load, and the datasheets give the delays at 60 ps and 5 fF.

## Rules for parts that are not built yet

These parts are on the list of open items, and the rules below hold for them when they are built.

- **Slot supplies on the shuttle.** Each adder slot gets its own placement region and its own VDD net, with rail and NWell gaps to the neighbouring slots and rows, and no fill cell across a gap, because fill and tap cells carry the rails and wells and would join every slot supply into one net. The block's LVS netlist keeps these nets apart.
- **Settling of the restored adders.** Each restored adder must read all 64 transitions correctly after its restoring stage within the 20 ns vector period, less the capture register's clock-to-output delay and setup time, at tt and at ss. This becomes a specification row when the restored variants are drawn.
- **Supplies of the die.** The core supply alone comes in on `sg13g2_IOPadVdd`, because that pad drives the pad ring's own `vdd` bus, which the ring joins to the core supply. Each slot's and each oscillator's supply comes in on its own `sg13g2_IOPadAnalog`, whose `pad` pin reaches the core edge as a port of its own, so that each can be measured apart from the core.
- **Adder map.** Yosys has no half-adder cell type, and `extract_fa` writes a half adder as a `$fa` with one input tied to 0. The map must test each input's `_TECHMAP_CONSTVAL_` and place `reaxt_ha_1` where one input is constant 0, and it must connect every pin explicitly, because the `$fa` outputs are named X and Y like REAXT's inputs, and a map that connects pins by matching names joins outputs to inputs.
