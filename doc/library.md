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

The reduced-swing cells state the levels that their outputs reach at 1 us (`levels`, the highest 0 and the lowest 1), read from signoff's own logic bench with the cyclic 64-vector sequence and `reaxt_rinv_1` and four `sg13g2_inv_1` on every output. Drive every output of these cells into `reaxt_rinv_1` and nothing else. Its trip point is placed between their weakest passed levels at tt and ss, with three joint sigmas of mismatch on each side, and it carries no keeper, because a low passed through a PMOS cannot overcome one at cold ss. No trip point reads them at 20 ns, or at cold ss at any time.

| Corner | Process | VDD | Temperature | Role |
|---|---|---|---|---|
| tt | tt | 1.2 V | 25 C | sign-off |
| ss | ss | 1.08 V | 125 C | sign-off, worst resistors and capacitors |
| ss_cold | ss | 1.08 V | -40 C | study (schematic and extracted walks, nominal window run) |

## Rules for parts that are not built yet

These parts are on the list of open items, and the rules below hold for them when they are built.

- **Energy per transition.** The study benches must put the input buffers on a supply of their own and count its energy, less that of the same buffers unloaded on the same transitions, in place of V times I at the input pins, for `kitfa` too. V times I at a pin integrates to +C V^2 / 2 on a rising edge and -C V^2 / 2 on a falling one, so over the cyclic 64 transitions it sums to zero while the buffer's supply spends C V^2 per cycle. The demonstration in `doc/study/README.md` shows this on 5 fF.
- **Slot supplies on the shuttle.** Each adder slot gets its own placement region and its own VDD net, with rail and NWell gaps to the neighbouring slots and rows, and no fill cell across a gap, because fill and tap cells carry the rails and wells and would join every slot supply into one net. The block's LVS netlist keeps these nets apart.
- **Settling of the restored adders.** Each restored adder must read all 64 transitions correctly after its restoring stage within the 20 ns vector period, less the capture register's clock-to-output delay and setup time, at tt and at ss. This becomes a specification row when the restored variants are drawn.
