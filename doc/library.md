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

The reduced-swing cells state the levels that their outputs reach at 1 us (`levels`, the highest 0 and the lowest 1), read from signoff's own logic bench with the cyclic 64-vector sequence and `reaxt_rinv_1` and four `sg13g2_inv_1` on every output. The logic check now holds them to the same pair with signoff's own 2 fF load, and with the longer vector time that their Liberty tables give (see below). Drive every output of these cells into `reaxt_rinv_1` and nothing else. Its trip point is placed between their weakest passed levels at tt and ss, with three joint sigmas of mismatch on each side, and it carries no keeper, because a low passed through a PMOS cannot overcome one at cold ss. No trip point reads them at 20 ns, or at cold ss at any time.

| Corner | Process | VDD | Temperature | Role |
|---|---|---|---|---|
| tt | tt | 1.2 V | 25 C | sign-off |
| ss | ss | 1.08 V | 125 C | sign-off, worst resistors and capacitors |
| ss_cold | ss | 1.08 V | -40 C | study (schematic and extracted walks, nominal window run) |

## Liberty

`make characterise` writes two Liberty files for each corner into `build/lib/CORNER/`, and `lib/` holds the committed copies. The full-swing library `reaxt` holds `reaxt_axa1_1`, `reaxt_rinv_1`, the tap and the fill cells, with the kit's thresholds. The reduced-swing library `reaxt_pt` holds `reaxt_fa10_1`, `reaxt_axa2_1` and `reaxt_axa3_1`, with thresholds that every one of their outputs crosses within 1 us at every load of the tables, at tt and at ss.

| Library | Delay, input and output | Slew thresholds | `slew_derate_from_library` |
|---|---|---|---|
| `reaxt` | 50 % | 20 % and 80 % | 1 |
| `reaxt_pt` | 50 % | 47 % and 53 % | 0.1 |

The derate states every slew of `reaxt_pt` as the 20 to 80 % time of a straight ramp, so a slew means the same input edge in both libraries and in the kit's. The reduced-swing thresholds were chosen from the levels that the outputs reach 1 us after each transition at the heaviest load, 20 fF, where the window between the highest low and the lowest high is narrowest. The table below gives that window from the run of `make characterise` named in the README.

| Cell | Highest low at tt (V) | Lowest high at tt (V) | Highest low at ss (V) | Lowest high at ss (V) |
|---|---|---|---|---|
| `reaxt_fa10_1` | 0.503 | 0.687 | 0.395 | 0.658 |
| `reaxt_axa2_1` | 0.537 | 0.653 | 0.434 | 0.619 |
| `reaxt_axa3_1` | 0.497 | 0.694 | 0.389 | 0.667 |
| Thresholds, 47 % and 53 % | 0.564 | 0.636 | 0.508 | 0.572 |

AXA2's Cout sets both sides at both corners, its highest low after 110 to 100 and its lowest high after 100 to 110. The levels are read on the characteriser's trials, which walk four vectors ahead of each change. At lighter loads the window is wider (0.420 to 0.767 V at 1 fF and tt).

Each table has five input slews (10, 25, 60, 120 and 240 ps) and five loads (1, 2.5, 5, 10 and 20 fF). The slews cover every input edge that a kit `sg13g2_buf_4` at 1 fF and a `sg13g2_buf_1` at 20 fF drive into the cells over the cyclic sequence, and the characteriser fails when they do not. The loads reach four `sg13g2_inv_1` (11.5 fF) and a routed net, or `reaxt_rinv_1` (14 fF) and a short net.

Every figure comes from ngspice on the netlist that `signoff extract` writes, with the kit's models, and each trial is the one that signoff's arcs check runs: the cell is started from the operating point of a vector, walks the vectors of the cyclic sequence that lead up to the change with edges of 1/200 of the vector time at 2 fF (at least 50 ps), and then makes the change with a straight ramp at the table's slew, with the table's load on every output. The characteriser starts four vectors ahead of the change, where signoff walks the whole sequence (design review, B6).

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

- **Energy per transition.** The study benches must put the input buffers on a supply of their own and count its energy, less that of the same buffers unloaded on the same transitions, in place of V times I at the input pins, for `kitfa` too. V times I at a pin integrates to +C V^2 / 2 on a rising edge and -C V^2 / 2 on a falling one, so over the cyclic 64 transitions it sums to zero while the buffer's supply spends C V^2 per cycle. The demonstration in `doc/study/README.md` shows this on 5 fF.
- **Slot supplies on the shuttle.** Each adder slot gets its own placement region and its own VDD net, with rail and NWell gaps to the neighbouring slots and rows, and no fill cell across a gap, because fill and tap cells carry the rails and wells and would join every slot supply into one net. The block's LVS netlist keeps these nets apart.
- **Settling of the restored adders.** Each restored adder must read all 64 transitions correctly after its restoring stage within the 20 ns vector period, less the capture register's clock-to-output delay and setup time, at tt and at ss. This becomes a specification row when the restored variants are drawn.
