# Shuttle core

The shuttle core `reaxt_shuttle_core` drives every REAXT adder and the kit reference adder `kitfa` through all 64 input transitions, each in a slot of its own with its own supply, so that one adder's energy can be read by difference on its own supply pad. Six carry-chain ring oscillators, each on a supply of its own, give the delay and energy of a stage of each adder and of the restoring inverter, and a divider brings each ring's frequency out on a port. The core is placed and routed with OpenROAD on the ORFS `ihp-sg13g2` platform, in rows that use every REAXT row cell, and `signoff run` holds its GDS to the kit's DRC and to LVS against the routed database (the routed check). The sources are in `block/`, and `make block` writes the database, GDS and DEF to `build/block/`.

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk` | input | Vector clock. Each rising edge applies the next of the 64 transitions. |
| `rst_n` | input | Asynchronous reset, active low. It clears every register and restarts the vector source. |
| `hold[5:0]` | input | Hold enable of each slot, in the order dummy, fa10, axa1, axa2, axa3, kitfa. A held slot keeps its vector. |
| `scan_enable` | input | Turns the capture flip-flops into one shift register. |
| `scan_in` | input | Serial input of the chain, into the dummy slot's Sum flip-flop. |
| `scan_out` | output | Serial output of the chain, from kitfa's Cout flip-flop. |
| `ring_enable[5:0]` | input | Enable of each ring, in the order fa10, axa1, axa2, axa3, kitfa, rinv. A ring runs while its enable is high. |
| `ring_out[5:0]` | output | Each ring's frequency divided by 256, in the order of the enables |
| `VDD`, `VSS` | supply | Core supply and the one ground of the whole core |
| `DUMMY_VDD` to `KITFA_VDD` | supply | One supply for each slot, brought out on the slot's TopMetal1 straps |
| `RING_FA10_VDD` to `RING_RINV_VDD` | supply | One supply for each ring, brought out on the ring's TopMetal1 straps |

## Vector source

`reaxt_vector_source` (`block/rtl/vector_source.v`) applies the cyclic order-2 de Bruijn sequence over the eight vectors, 64 words a lap, so that every ordered pair of vectors, the eight self-transitions included, is applied once in each lap. It walks the sequence as its Lyndon words (a, then a b for every b above a) with two 3-bit registers and two state bits, so it needs no loading after reset. Reset leaves the lap's last word (111) on its output, so the first clock applies the wrap transition 111 to 000. The output bits are X, Y and Cin, X the most significant. This takes the place of the plan's 64-word shift register loaded through a scan input.

## Slots

Every slot takes the source's vector into its own input register, so the slot applies each vector one clock after the source. Each slot holds:

| Part | Cells |
|---|---|
| Input register with hold enable | three `sg13g2_mux2_1` and three `sg13g2_dfrbpq_1` |
| Drivers | three `sg13g2_buf_2`, one for each of X, Y and Cin |
| Adder | the slot's adder (two `sg13g2_xor2_1` and one `sg13g2_mux2_1` for `kitfa`, none in the dummy) |
| Restoring stages | one `reaxt_rinv_1` after every reduced-swing output (fa10, AXA2 and AXA3) |
| Capture | two `sg13g2_sdfrbpq_1`, Sum then Cout, which form the scan-out chain |

The flip-flops of a reduced-swing slot capture Sum and Cout inverted, through the restoring stages. AXA1's Sum is its Cin net, so its Sum flip-flop reads the Cin driver. The dummy slot has no adder. Its flip-flops read the driven X and Cin, and its Y driver is kept unloaded so that its drivers match those of the other slots.

Each slot is read at its own vector period. The vector clock comes from outside, so one die serves both periods.

| Slot | Vector period | Why |
|---|---|---|
| dummy, axa1, kitfa | 20 ns | the library's vector time for full-swing cells |
| fa10, axa2, axa3 | 1 us | the `step_ns` of the adder in `signoff/reaxt.toml` |

The constraints (`block/constraint.sdc`) clock the core at 20 ns and give the capture flip-flops of the reduced-swing slots a multicycle path of 50 clocks.

## Ring oscillators

Each ring is a chain of eight stages closed by a `sg13g2_nand2_1`. A stage is an adder with X tied low and Y tied high, so that its Cout follows its Cin, and a reduced-swing adder's stage ends in a `reaxt_rinv_1` after its Cout. The NAND takes the last stage's output on A and the ring's enable on B. Its output, the ring's tap, drives the first stage's Cin and the divider. One `sg13g2_tielo` and one `sg13g2_tiehi` in the ring's domain tie X and Y of all its stages.

| Ring | Enable and output bit | Stage | Inverts | Domain | Supply |
|---|---|---|---|---|---|
| fa10 | 0 | `reaxt_fa10_1` and `reaxt_rinv_1` | yes | RING_FA10 | `RING_FA10_VDD` |
| axa1 | 1 | `reaxt_axa1_1` | yes | RING_AXA1 | `RING_AXA1_VDD` |
| axa2 | 2 | `reaxt_axa2_1` and `reaxt_rinv_1` | yes | RING_AXA2 | `RING_AXA2_VDD` |
| axa3 | 3 | `reaxt_axa3_1` and `reaxt_rinv_1` | yes | RING_AXA3 | `RING_AXA3_VDD` |
| kitfa | 4 | two `sg13g2_xor2_1` and one `sg13g2_mux2_1`, as in the kit reference adder | no | RING_KITFA | `RING_KITFA_VDD` |
| rinv | 5 | `reaxt_rinv_1` | yes | RING_RINV | `RING_RINV_VDD` |

A ring of inverting stages has nine inversions around its loop with the NAND, and the kitfa ring has one, so every ring oscillates while its enable is high. In the kitfa ring the stage's P is the XOR of X and Y and its Cout the multiplexer that P switches between X and Cin. The stage keeps its Sum XOR, which loads Cin as in the reference adder, though nothing reads its output. The rinv ring has no X or Y, and keeps its two ties unloaded, so that every ring holds the same cells as the ring that the study simulates. While the enable is low, the tap stays high and the ring draws only leakage.

The divider after each ring is eight `sg13g2_dfrbp_1` on the core supply `VDD`. Each flip-flop takes its own Q_N as D, the first is clocked by the tap and every other by the Q of the one before, and `rst_n` clears all eight. The last Q is `ring_out`, at the ring's frequency divided by 256 with an even duty cycle. Each flip-flop toggles when the one before rises, so the divider counts down from zero, and `ring_out` first rises on the first rising edge of the tap after reset. `ring_out` is meant for an output pad of 16 mA or 30 mA when the die is built.

To read a ring, release `rst_n`, raise its enable, and measure the frequency of its `ring_out` and the current on its supply. With its enable low, the same supply gives the ring's leakage, and the difference is the ring's switching current. The divider draws from `VDD`, but the NAND charges the tap's wire to the divider and the first flip-flop's clock pin from the ring's supply, so both count in the ring's energy. The study's simulation holds that flip-flop but not the routed wire.

The table below comes from the ring simulations of the study (`python -m reaxt.study.rings`), on the rings' extracted netlists.

<!-- generated by python -m reaxt.study.rings from the ring simulations: start -->

| Ring | Cell | Stages | Domain | VDD net | Divider | Pad frequency at tt | Pad frequency at ss |
|---|---|---|---|---|---|---|---|
| fa10 | `reaxt_fa10_1` | 8 | `RING_FA10` | `RING_FA10_VDD` | 1/256 | 126.9 kHz | 66.6 kHz |
| axa1 | `reaxt_axa1_1` | 8 | `RING_AXA1` | `RING_AXA1_VDD` | 1/256 | 1427.8 kHz | 754.5 kHz |
| axa2 | `reaxt_axa2_1` | 8 | `RING_AXA2` | `RING_AXA2_VDD` | 1/256 | 88.0 kHz | 53.4 kHz |
| axa3 | `reaxt_axa3_1` | 8 | `RING_AXA3` | `RING_AXA3_VDD` | 1/256 | 85.5 kHz | 51.7 kHz |
| kitfa | `kitfa` | 8 | `RING_KITFA` | `RING_KITFA_VDD` | 1/256 | 1760.4 kHz | 1092.3 kHz |
| rinv | `reaxt_rinv_1` | 8 | `RING_RINV` | `RING_RINV_VDD` | 1/256 | 287.0 kHz | 169.7 kHz |

<!-- generated by python -m reaxt.study.rings from the ring simulations: end -->

`block/rtl/rings.v` holds one module for each ring and the divider's module. It is generated from the rings' definitions in `reaxt/shuttle/rings.py` by `python -m reaxt.shuttle.ringgen` (`make ring-rtl`, which `make block` runs first), and a test fails when the committed file differs from a fresh render. The top level instantiates each ring as `ring_<name>` and its divider as `divide_<name>`, and these prefixes put the ring's instances in its domain and the divider's in the core.

## Supplies and domains

Each slot and each ring is an OpenROAD voltage domain with its own VDD net, named after the slot (`FA10_VDD` for fa10) or after the ring (`RING_FA10_VDD` for the fa10 ring). Every instance of the slot or ring, and every tap and filler placed in its domain, is on that net, and everything outside the domains, the dividers included, is on `VDD`. The rows stop one full row above and below each domain and 3.84 um (8 sites) to each side of it, so no rail, NWell, tap or filler crosses from a domain to the core or to another domain. `VSS` is one net for the whole core. `pdngen` builds each domain's grid apart from the core's, so the flow joins every domain's TopMetal1 VSS straps to the core's TopMetal2 VSS strap that crosses the domain with one TopVia2 at each crossing. A ring's tap leaves its domain for the divider's first flip-flop, and the slots' drivers and flip-flops cross between supplies in the same way, all of them at 1.2 V.

| Grid | Layers |
|---|---|
| Core | Metal1 rails, TopMetal1 pairs in the columns between the domains, a TopMetal2 VSS strap across the middle of each band of domains, a TopMetal2 VDD strap between the bands, and a TopMetal1 and TopMetal2 ring |
| Each domain | Metal1 rails, and TopMetal1 straps 20 um apart that alternate VSS and the domain's VDD and are the domain supply's pins |

The routed database keeps every domain's VDD as its own net, so the routed LVS fails where two domain supplies touch.

## Floorplan

The domains lie in four bands of three columns, the slots in the lower two bands and the rings in the upper two, in the order of their enables. The bands are evenly spaced, because the core's grid takes the pitch of its TopMetal2 straps from the first two, and the floorplan module fails on uneven bands. The domain rectangles below are in um from the die's lower left corner. They come from `reaxt/shuttle/floorplan.py`, and `make block` checks the routed core against them.

<!-- generated by python -m reaxt.shuttle.report from the routed core: start -->

| Domain | Supply | x0 (um) | y0 (um) | x1 (um) | y1 (um) |
|---|---|---|---|---|---|
| die | | 0.00 | 0.00 | 307.20 | 158.76 |
| CORE | VDD | 19.20 | 18.90 | 288.00 | 139.86 |
| DUMMY | DUMMY_VDD | 43.20 | 30.24 | 100.80 | 45.36 |
| FA10 | FA10_VDD | 124.80 | 30.24 | 182.40 | 45.36 |
| AXA1 | AXA1_VDD | 206.40 | 30.24 | 264.00 | 45.36 |
| AXA2 | AXA2_VDD | 43.20 | 60.48 | 100.80 | 75.60 |
| AXA3 | AXA3_VDD | 124.80 | 60.48 | 182.40 | 75.60 |
| KITFA | KITFA_VDD | 206.40 | 60.48 | 264.00 | 75.60 |
| RING_FA10 | RING_FA10_VDD | 43.20 | 90.72 | 100.80 | 105.84 |
| RING_AXA1 | RING_AXA1_VDD | 124.80 | 90.72 | 182.40 | 105.84 |
| RING_AXA2 | RING_AXA2_VDD | 206.40 | 90.72 | 264.00 | 105.84 |
| RING_AXA3 | RING_AXA3_VDD | 43.20 | 120.96 | 100.80 | 136.08 |
| RING_KITFA | RING_KITFA_VDD | 124.80 | 120.96 | 182.40 | 136.08 |
| RING_RINV | RING_RINV_VDD | 206.40 | 120.96 | 264.00 | 136.08 |

| Slot | Adder | Domain | VDD pad net | Domain area (um2) | Logic cells | Cell area (um2) | Taps | Fillers | Vector period |
|---|---|---|---|---|---|---|---|---|---|
| dummy | none | DUMMY | `DUMMY_VDD` | 870.91 | 11 | 355.62 | 9 | 55 | 20 ns |
| fa10 | `reaxt_fa10_1` | FA10 | `FA10_VDD` | 870.91 | 14 | 399.17 | 9 | 52 | 1 us |
| axa1 | `reaxt_axa1_1` | AXA1 | `AXA1_VDD` | 870.91 | 12 | 371.95 | 9 | 49 | 20 ns |
| axa2 | `reaxt_axa2_1` | AXA2 | `AXA2_VDD` | 870.91 | 14 | 395.54 | 9 | 53 | 1 us |
| axa3 | `reaxt_axa3_1` | AXA3 | `AXA3_VDD` | 870.91 | 14 | 400.98 | 9 | 49 | 1 us |
| kitfa | `kitfa` | KITFA | `KITFA_VDD` | 870.91 | 14 | 402.80 | 9 | 46 | 20 ns |

| Ring | Stage | Stages | Domain | VDD pad net | Domain area (um2) | Logic cells | Cell area (um2) | Taps | Fillers | Divider bits | Output |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fa10 | `reaxt_fa10_1` and `reaxt_rinv_1` | 8 | RING_FA10 | `RING_FA10_VDD` | 870.91 | 19 | 268.53 | 9 | 65 | 8 | `ring_out[0]` |
| axa1 | `reaxt_axa1_1` | 8 | RING_AXA1 | `RING_AXA1_VDD` | 870.91 | 11 | 152.41 | 9 | 62 | 8 | `ring_out[1]` |
| axa2 | `reaxt_axa2_1` and `reaxt_rinv_1` | 8 | RING_AXA2 | `RING_AXA2_VDD` | 870.91 | 19 | 239.50 | 9 | 64 | 8 | `ring_out[2]` |
| axa3 | `reaxt_axa3_1` and `reaxt_rinv_1` | 8 | RING_AXA3 | `RING_AXA3_VDD` | 870.91 | 19 | 283.05 | 9 | 69 | 8 | `ring_out[3]` |
| kitfa | 2 `sg13g2_xor2_1` and `sg13g2_mux2_1` | 8 | RING_KITFA | `RING_KITFA_VDD` | 870.91 | 27 | 399.17 | 9 | 57 | 8 | `ring_out[4]` |
| rinv | `reaxt_rinv_1` | 8 | RING_RINV | `RING_RINV_VDD` | 870.91 | 11 | 123.38 | 9 | 74 | 8 | `ring_out[5]` |

Outside the domains the core holds 132 logic cells, 48 of them the dividers' flip-flops, 196 taps and 1105 fillers, and the routed core 2421 instances in all.

OpenSTA finds no slew, capacitance or fanout violation on a REAXT pin of the routed core. On the kit's pins it finds these:

| Check | Pin | Cell | Value | Limit |
|---|---|---|---|---|
| max slew | `axa2_capture_capture_cout/D` | `sg13g2_sdfrbpq_1` | 3.39 | 2.51 |
| max slew | `ring_axa2_gate/A` | `sg13g2_nand2_1` | 2.93 | 2.51 |
| max slew | `axa3_capture_capture_sum/D` | `sg13g2_sdfrbpq_1` | 2.72 | 2.51 |
| max slew | `axa3_capture_capture_cout/D` | `sg13g2_sdfrbpq_1` | 2.6 | 2.51 |

<!-- generated by python -m reaxt.shuttle.report from the routed core: end -->

The tables above come from `make block` with `BLOCK_CORES=8` on the working tree that redrew the adders on top of commit 7f1ccb8, and a second run with `BLOCK_CORES=2` wrote the same tables. The domain area is the rectangle of the domain, and the cell area is that of the slot's or ring's logic cells without taps and fillers.

## Flow

`make block` regenerates `block/rtl/rings.v`, writes `build/block/floorplan.tcl` and `floorplan.mk` from the floorplan module, runs the ORFS Makefile with `block/config.mk`, copies `6_final.odb`, `6_final.gds` and `6_final.def` to `build/block/`, and then runs `python -m reaxt.shuttle.report`. The report checks the routed database, renders `build/block/floorplan.png` from the routed GDS with KLayout, writes `build/block/slots.json` and regenerates the tables above. Routed results are never committed.

| Step | Script | What it does |
|---|---|---|
| Before the floorplan | `block/prepare.tcl` | Creates the domains' supplies, connects every slot and ring instance to its own, and then marks the domains' instances and inner nets, each ring's tap and each divider's first flip-flop `dont_touch` |
| After the floorplan | `block/domains.tcl` | Creates a fenced region for each domain and cuts the rows around it |
| Taps | `block/tapcell.tcl` | Places `reaxt_tap_1` in every row, no point of a row more than 15 um from a tap in it |
| Grid | `block/pdn.tcl`, `block/join_vss.tcl` | Builds the core's and the domains' grids and joins the domains' VSS to the core's |
| Clock tree | `block/cts_open.tcl`, `block/cts_close.tcl` | Lets the clock tree connect the slots' flip-flops, then marks them `dont_touch` again |
| Fill | `FILL_CELLS` in `block/config.mk`, `block/fill.tcl` | Fills with `reaxt_fill_8`, `_4`, `_2` and `_1` only, and puts the fillers of a domain on its supply |

Each hook reads the domains from `floorplan.tcl` and prints what it did. ORFS reads the REAXT Liberty through `ADDITIONAL_TYP_LIBS`, the committed LEF through `ADDITIONAL_LEFS` and the GDS as now drawn through `ADDITIONAL_GDS`. The REAXT cells are `DONT_USE`, so neither synthesis nor the resizer picks them, and the slots and rings are instantiated by name. The flow's only seed, `OR_SEED`, is fixed at 1.

The slots and rings are `dont_touch` from before the floorplan, so the resizer neither buffers a reduced-swing output before its restoring stage nor resizes a driver, and the flow's tie repair leaves each ring's two ties shared by all its stages. Each ring's tap and the divider's first flip-flop are `dont_touch` too, so that the tap reaches the same cell as in the study's simulation and nothing is buffered into the loop. They are marked only after their supplies are connected, because `global_connect` skips a `dont_touch` instance (ODB-0383). The flow does not repair timing after the clock tree (`SKIP_CTS_REPAIR_TIMING`), because the slots' flip-flops are open then. No clock is defined on a ring's net, so the clock tree leaves the rings and dividers alone, and OpenSTA reports the six rings as combinational loops and breaks them.

Global placement counts the kitfa ring's cells at 64 % of its domain, so `PLACE_DENSITY` is 0.8, where the core without rings used 0.5. With the present cells, placement failed at 0.6, 0.68, 0.7 and 0.72 (GPL-0305), and at 0.7 with `OR_SEED` 2 and 3, and completed at 0.8 with `OR_SEED` 1, the flow's fixed seed. With the cells before them it had failed at 0.5, 0.65 and 0.75 and completed at 0.7 and 0.8.

In the run of `.ci/run` pinned to 2 cores on commit 2deec0a, before the rings, ORFS took 165 s, of which global route took 64 s and detailed route 78 s, most of each in pin access. With the rings, in the 4-core run named above, ORFS took 118 s, of which global route took 35 s and detailed route 66 s. With the rings, in the run of `.ci/run` pinned to 2 cores on commit 4d178ad, the ORFS steps took 305 s by their own logs, of which global route took 108 s and detailed route 163 s, and the whole `make block` 369 s, within the plan's 12 minutes. With the present cells, in the 8-core run named above, the whole `make block` took 150 s, and in the run of `.ci/run` pinned to 2 cores on commit 3610833 it took 329 s.

## Timing

OpenSTA, in the report that ORFS writes after finish with the tt Liberty, finds no setup or hold violation at 20 ns with the multicycle paths above (worst setup slack 15.6 ns), and no slew, capacitance or fanout violation on a REAXT pin; `make block` fails when one appears. The table above lists the kit's pins that it finds past their limits: the capture flip-flops of AXA2 and AXA3 and the NAND of the AXA2 ring read `reaxt_rinv_1`, whose output follows the creeping edge at its input, and the kit's tables stop at 2.5 ns. That is the row `plan:block:shuttle_core:kit_slews` of `signoff/pending`. The dividers are not timed, because no clock reaches them. The arrival times that OpenSTA gives through the reduced-swing adders are not to be trusted (`doc/library.md`, Creeping edges in a timing tool), which is why the slots' vector periods come from simulation.

## Checks

| Check | Command | Fails when |
|---|---|---|
| Routed DRC and LVS, and every row cell used as now drawn | `signoff run signoff/reaxt.toml` (routed) | a kit rule is broken, a pin is on another net than the database gives it, or a row cell is missing |
| Vector source | `tests/test_shuttle.py` | an ordered pair is missing or repeated within a lap, or the lap is not 64 clocks |
| Slots | `tests/test_shuttle.py`, `python -m reaxt.shuttle.simulation` | a slot captures other than its cell's truth table at its vector period, the chain shifts out other than what was captured, or a held slot changes its vector |
| Domains | `python -m reaxt.shuttle.report` (in `make block`) | a row reaches into a domain's gap, an instance in a domain is not on its supply or one outside is not on `VDD`, or a domain is not where the floorplan puts it |
| Bands | `python -m reaxt.shuttle.floorplan` (in `make block`), `tests/test_shuttle.py` | the bands are not evenly spaced, or a domain with its gap leaves the core or reaches another |
| Ring RTL | `tests/test_shuttle.py`, `python -m reaxt.shuttle.ringgen --check` | `block/rtl/rings.v` differs from a fresh render, a ring module holds other cells than its stages, NAND and ties, or the top level does not enable and read every ring in order |
| Ring stages | `python -m reaxt.shuttle.report` (in `make block`) | a ring's domain holds a stage too few or too many, counted by cell type, a cell that is no part of the ring, or a ring's cell lies outside its domain, or a divider is not eight `sg13g2_dfrbp_1` in the core |
| Dividers | `tests/test_shuttle.py`, `python -m reaxt.shuttle.simulation` | a ring's divided output does not rise once every 256 rising edges of its tap, or a stopped ring's output moves |

The slot test simulates the core's RTL in Icarus with the kit's cell models and the REAXT models, whose path delays come from the tt Liberty. At 20 ns the reduced-swing slots miss (fa10 and AXA2 18 times and AXA3 42 times in three laps), which a test also holds. The core's testbench holds every ring's enable low, because the kit's models have no delay and an enabled kitfa ring would loop in zero time. The divider test enables one ring at a time in a bench of its own and runs the fa10, AXA1, AXA2, AXA3 and rinv rings, whose REAXT models carry the tt delays. It does not run the kitfa ring.

## Not built yet

The pad ring and seal ring follow with the die, and with them the output pads of `ring_out`.
