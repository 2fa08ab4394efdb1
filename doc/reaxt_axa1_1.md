# reaxt_axa1_1 datasheet

`reaxt_axa1_1` is the approximate XOR-based adder AXA1 of "Approximate XOR/XNOR-based Adders for Inexact Computing" (Section III.3.2), drawn for IHP SG13G2 at 1.2 V. Its Sum is the Cin net itself, and its Cout comes from an output inverter, so Cout swings from rail to rail. Both outputs are exact in 4 of the 8 input rows, and the total error distance is 4.

## Function

| X | Y | Cin | Cout | Sum (Cin net) | Exact sum | Error distance |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 0 | 1 | 2 | 1 |
| 1 | 0 | 0 | 1 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | 1 | 2 | 1 |
| 1 | 1 | 0 | 1 | 0 | 2 | 0 |
| 1 | 1 | 1 | 1 | 1 | 3 | 0 |

Cout = (X xor Y) ? NOT Cin : X. The table is the one recomputed from the circuit by `reaxt/study/truth.py`, and it equals the paper's Table 1. Equation 3 as printed in the paper, Cout = NOT((X xor Y) Cin + (NOT X) Y), differs from Table 1 in rows 000, 001 and 010 and would give a total error distance of 8, so the cell follows Table 1. The Verilog model `verilog/reaxt_axa1_1.v` is generated from the recomputed table by `python -m reaxt.views`.

## Pins

| Pin | Direction | Gate area (um2) | Diffusion area (um2) | Notes |
|---|---|---|---|---|
| X | input | 0.2548 | 0.34 | Drives the input inverter and the XOR's PMOS source |
| Y | input | 0.2548 | | Gate of both XOR pass devices |
| Cin | input | | 0.3264 | Source of the multiplexer's NMOS; it is also the adder's Sum, which the block wires from this net |
| Cout | output | | 0.4624 | Output inverter |
| VDD, VSS | supply | | | Metal1 rails, 0.44 um wide, shared by abutment |

The areas are the drawn gate and diffusion areas that each pin reaches, as the LEF gives them in `ANTENNAGATEAREA` and `ANTENNADIFFAREA`. Cin reaches no gate, so its LEF pin carries a diffusion area only.

The cell has no Sum pin, because a schematic cannot short two ports without an element.

## Circuit

The paper's figure is missing from the text, so the circuit is reconstructed from the text and Table 1. These are the reconstruction choices.

| Stage | Devices | Choice |
|---|---|---|
| Input inverter | `XNXB`, `XPXB` | XB = NOT X |
| XOR | `XNI`, `XPI` | I = X xor Y from two pass devices: an NMOS gated by Y passes XB, a PMOS gated by Y passes X |
| Carry multiplexer | `XNM`, `XPM` | N = I ? Cin : XB: an NMOS gated by I passes Cin, a PMOS gated by I passes XB |
| Output inverter | `XNO`, `XPO` | Cout = NOT N |

Every NMOS (`sg13_lv_nmos`) is 0.96 um wide and every PMOS (`sg13_lv_pmos`) 1.0 um wide, all 0.13 um long, except the output inverter's PMOS `XPO`, which is 0.4 um wide to put the inverter's trip point between the weakest levels of N. The NMOS are as wide as the row allows, so that the high that N takes through two NMOS after 010 to 011 is read in time on slow silicon at 25 C. I is one threshold low when X = 0 and Y = 1, and one threshold high when X = 0 and Y = 0, so N can be a degraded level. The output inverter restores it, so Cout is full swing. In the schematic walk (`make study`) every AXA1 transition is valid 20 ns after it at tt and ss, and so is every transition of fa10, while AXA2 misses 4 of its 64 transitions there and AXA3 5 at tt and 1 at ss.

## Layout

The cell is 9 sites wide, 4.32 um by 3.78 um (16.33 um2), 0.35 times the 47.2 um2 of the kit reference adder `kitfa`. The gates stand in one poly column each, in the order X, Y, I, N from the left. The NMOS row holds three diffusion islands and the PMOS row four. The NMOS row is 0.96 um high, which leaves its top NW.d (0.31 um) below the NWell's bottom edge, where the kit's cells have it. The output PMOS island is 0.4 um high (the parameter `wp_out`) from the bottom of the PMOS row, so that its one contact per column lies on the row's lowest contact row and every strap stays where the full-height island had it. Two tracks run between the rows. The lower one holds the poly contacts of Y, of I from the NMOS side and of N, Cnt.e above the NMOS. The upper one carries XB from the input inverter to the multiplexer's PMOS source, under the straps of the X-Y-I PMOS island, which leaves out its lowest contact row to make room. I also reaches its gate from the PMOS side through a poly contact on a track above the PMOS row. X reaches its gate through a poly contact above the PMOS row, moved Gat.b clear of the Y gate, and Y through a pad between the rows beside the XB strap. Pin shapes are at least 0.21 um wide (V1.a plus twice V1.c), so that a router can drop a Via1 on them.

The cell is tapless. Place `reaxt_tap_1` within 20 um (LU.a and LU.b) of it in every row.

## Sign-off

The figures below come from the run `signoff run signoff/reaxt.toml` on the layout drawn by `make cells`.

| Check | Result |
|---|---|
| drc, abutment | no violation, alone between taps and beside kit cells in both flips |
| lvs | 8 devices and 6 ports match the schematic `cells/reaxt_axa1_1/reaxt_axa1_1.spice` |
| pex | 3.95 fF of wiring capacitance |
| lef, original | pass |
| logic | all 64 transitions of the cyclic sequence agree with the Verilog model at tt and ss, read at the 20 ns vector time with signoff's 2 fF load on Cout |
| liberty, arcs | pass at tt and ss: every delay and slew that signoff simulates again lies within its bound, and so do the pin capacitances, leakage states and energies |

## Levels and settling

Read the cell's Cout 20 ns after the inputs change. It reads right on tt and ss silicon from 1.08 to 1.2 V and from 25 to 125 C: the spec row `axa1_slot_misreads` walks the cell in its shuttle slot (`benches/slot/reaxt_axa1_1.sp`, `sg13g2_buf_2` drivers, 2 fF and a flip-flop's D pin on Cout) at both ends of the supply and of the temperature with each process, and every transition reads right at all eight. Points between the ends are not walked. In the run of `signoff run signoff/reaxt.toml` on commit 3610833, Cout's weakest levels in that range are a high of 1.068 V and a low of 0.005 V, both at ss, 1.08 V, 25 C, 0.5 ns before the next change. Cold ss lies outside the range.

The schematic walk (`make study`, ngspice-45) drives the cell from kit buffers through the 64 transitions of the cyclic de Bruijn sequence, with four `sg13g2_inv_1` on each output. Full tables are in `doc/study/walk/`.

| Corner | Transitions not valid at 20 ns | Lowest high at 20 ns | Highest low at 20 ns |
|---|---|---|---|
| tt (1.2 V, 25 C) | none | 1.197 V | 0.000 V |
| ss (1.08 V, 125 C) | none | 1.077 V | 0.000 V |
| ss_cold (1.08 V, -40 C) | 000, 001 and 011 to 110 and to 111, 111 to 011 | 0.526 V | 0.786 V |

At cold ss Cout has not risen 20 ns after the inputs move to 110 or 111, where N is XB passed low by a PMOS and the narrow output PMOS has put the inverter's trip point low, and it has not fallen after 111 to 011, where N is Cin passed by an NMOS whose gate I is itself a passed high. Every transition is valid after 1 us at all three corners. The single-time check with 20 ns per vector (`python -m reaxt.study.truth check`) also fails 010 to 011 and 011 to 011 at cold ss, because the vector before each was held only 20 ns.

<!-- Generated by python -m reaxt.characterise.sheet from the committed Liberty; do not edit this section. -->
## Timing and energy

The figures below are read from `lib/tt/reaxt_typ_1p20V_25C.lib` and `lib/ss/reaxt_slow_1p08V_125C.lib` at an input slew of 60 ps and a load of 5 fF on every output. Delays and slews use the thresholds of the cell's library (`doc/library.md`), and the internal energy is that of one edge.

| Arc | Sense | Rise at tt (ns) | Fall at tt (ns) | Rise at ss (ns) | Fall at ss (ns) | Rise energy at tt (fJ) | Fall energy at tt (fJ) |
|---|---|---|---|---|---|---|---|
| X to Cout | positive unate | 0.8028 | 0.5181 | 1.499 | 0.9586 | 17.78 | 23.08 |
| Y to Cout | positive unate | 0.7379 | 0.462 | 1.381 | 0.8391 | 23.48 | 18.37 |
| Cin to Cout | negative unate | 0.1028 | 0.1903 | 0.1489 | 0.3651 | 8.616 | -2.535 |

| Pin | Capacitance at tt (fF) | Capacitance at ss (fF) | Input slews, `max_transition` (ns) |
|---|---|---|---|
| X | 6.348 | 6.232 | 0.01 to 200 |
| Y | 2.895 | 2.804 | 0.01 to 200 |
| Cin | 2.592 | 2.6 | 0.01 to 200 |

| Output | `max_capacitance` (fF) | `max_transition` (ns) | Slowest slew at `max_capacitance`, tt and ss (ns) |
|---|---|---|---|
| Cout | 20 | 200 | 13.5 and 15.15 |

The mean leakage over the input states is 871 pW at tt and 2602 pW at ss.
<!-- End of the generated section. -->

<!-- Generated by python -m reaxt.study.results from the study benches; do not edit this section. -->
## Study figures at tt

These figures come from the study benches (`doc/study/results.md`), which walk all 64 transitions on the extracted netlist at tt (mos_tt, 1.2 V, 25 C) with kit buffers as drivers, `reaxt_rinv_1` on every reduced-swing output and four `sg13g2_inv_1` after it. `kitfa` is the kit's full adder in the same bench. The energy is the total of the cell's, the drivers' and the load's supplies.

| Figure | 20 ns | Ratio to kitfa | 1 us | Ratio to kitfa |
|---|---|---|---|---|
| Mean energy per transition (fJ) | 39.33 | 0.74 | 52.75 | 0.97 |
| Worst energy per transition (fJ) | 119 | 0.92 | 160 | 1.22 |
| Worst Cout delay to a full-swing level (ps) | 1230 | 3.86 | 1235 | 3.85 |
| Transitions whose Cout does not settle | 0 | - | 0 | - |
| Lowest high at the pins (V) | 1.197 | - | 1.200 | - |
| Highest low at the pins (V) | 0.000 | - | 0.000 | - |

The mean leakage over the 8 input states is 0.973 nW (1.47 of `kitfa`'s), with 0.316 nA drawn by the load. The cell covers 16.33 um2 (0.35 of `kitfa`'s), and its outputs need no restoring stage.
<!-- End of the study section. -->

## Notes

The Liberty delays come from ideal ramps, which are optimistic for a weak driver, because X and Cin load their drivers through pass devices (see the pin capacitances above). The study benches therefore drive the cell with kit buffers.
