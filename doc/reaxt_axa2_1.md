# reaxt_axa2_1 datasheet

`reaxt_axa2_1` is the approximate XNOR-based adder AXA2 of "Approximate XOR/XNOR-based Adders for Inexact Computing" (Section III.3.3), drawn for IHP SG13G2 at 1.2 V. It has six transistors. Its Sum is the XNOR of X and Y, and its Cout is exact. Both outputs are passed levels, so AXA2 is a reduced-swing cell: it is read 1 us after each input change, through `reaxt_rinv_1` on every output.

## Function

| X | Y | Cin | Cout | Sum | Exact sum | Error distance |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 | 0 | 1 |
| 0 | 0 | 1 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 0 | 0 | 1 | 1 |
| 0 | 1 | 1 | 1 | 0 | 2 | 0 |
| 1 | 0 | 0 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 1 | 0 | 2 | 0 |
| 1 | 1 | 0 | 1 | 1 | 2 | 1 |
| 1 | 1 | 1 | 1 | 1 | 3 | 0 |

Sum = XNOR(X, Y) and Cout = XNOR(X, Y) ? X : Cin. The table is recomputed from the circuit by `reaxt/study/truth.py` and equals the paper's Table 1, with a total error distance of 4. The Verilog model `verilog/reaxt_axa2_1.v` is generated from it by `python -m reaxt.views`.

## Pins

| Pin | Direction | Gate area (um2) | Diffusion area (um2) | Notes |
|---|---|---|---|---|
| X | input | 0.82 | 0.5696 | Gate of one XNOR NMOS and of the PMOS at VDD, and the source of the other XNOR NMOS and of the multiplexer's NMOS |
| Y | input | 0.82 | 0.2176 | Gate of one XNOR NMOS and of the PMOS at the XNOR node, and the source of the other XNOR NMOS |
| Cin | input | | 0.34 | Source of the multiplexer's PMOS |
| Sum | output | 0.82 | 0.5928 | XNOR node, which also selects the carry multiplexer |
| Cout | output | | 0.5576 | Carry multiplexer |
| VDD, VSS | supply | | | Metal1 rails, 0.44 um wide, shared by abutment |

The areas are those that the LEF gives in `ANTENNAGATEAREA` and `ANTENNADIFFAREA`, from the drawn gate and diffusion that each pin reaches. Because the cell passes its inputs through pass devices, X, Y and Cin reach diffusion and Sum reaches gates.

## Circuit

The paper's figure is missing from the text, so the circuit is reconstructed from the text and Table 1.

| Stage | Devices | Choice |
|---|---|---|
| XNOR | `XN1`, `XN2`, `XP1`, `XP2` | Sum = XNOR(X, Y): an NMOS gated by X passes Y, an NMOS gated by Y passes X, and two PMOS in series from VDD, gated by X and Y, pull Sum up when both are low |
| Carry multiplexer | `XNC`, `XPC` | Cout = Sum ? X : Cin: an NMOS gated by Sum passes X, a PMOS gated by Sum passes Cin |

Every NMOS (`sg13_lv_nmos`) is 0.64 um wide and every PMOS (`sg13_lv_pmos`) 1.0 um wide, all 0.5 um long. The XNOR's one degraded level is its high at X = Y = 1, and every low reaches the rail, so the multiplexer's PMOS passes Cin under a full gate and Cout's lows lose one threshold at most. After 010 to 110 and 100 to 110 the multiplexer's NMOS still passes X under a gate that is itself a passed high, so Cout loses two NMOS thresholds and creeps up for microseconds (design review, finding 1). The lv NMOS threshold falls with channel length from its value at 0.13 um, and at 0.5 um that high clears `reaxt_rinv_1` within 1 us on slow silicon at 25 C. The XNOR of an inverter and two pass devices passes a low through a PMOS as well, which puts Cout's low into row 100 two PMOS thresholds above ground.

## Layout

The cell is 8 sites wide, 3.84 um by 3.78 um (14.52 um2), 0.31 times the 47.2 um2 of the kit reference adder `kitfa`. The gates stand in three poly columns, X, Y and Sum from the left.

| Row | Diffusion islands |
|---|---|
| NMOS | Y X Sum Y X Sum Cout |
| PMOS | VDD X SP Y Sum, then Cin Sum Cout |

The carry NMOS shares the X source of the XNOR, but the carry PMOS shares no node with the XNOR's PMOS, so one break is the fewest, and with 0.5 um gates the devices alone need 3.67 um, over 7 sites. In the XNOR the link from the X source to the X column crosses the link between the two drains of Sum. Sum therefore leaves its NMOS drain to the left along the top of the row, rises between the Y strap and the X contact, and crosses over that contact on the middle of three tracks between the rows, for which the PMOS row is raised. The gap after X is held at 0.395 um, against 0.38 um for a shared node, to make room for the Y pin, the rise and the X contact. X runs on the lower track and Y on the upper one. Sum goes on over the middle track to its column, and Cout runs straight from the NMOS to the PMOS. Everything is drawn in Metal1 and poly. Pin shapes are at least 0.21 um wide.

The cell is tapless. Place `reaxt_tap_1` within 20 um (LU.a and LU.b) of it in every row.

## Operation

Drive the cell's outputs into `reaxt_rinv_1`, which turns the passed levels back into full-swing logic, and read them 1 us after the inputs change, the vector time that the library states for the cell. The table gives the process, supply and temperature in which the cell reads right. The weakest levels come from the run of `signoff run signoff/reaxt.toml` on commit 3610833. At 20 ns the schematic walk finds Cout not yet valid after 010 and 100 to 110 and to 111 at tt and ss, a high that has passed two NMOS thresholds (`doc/study/walk_summary.md`).

| Condition | Range |
|---|---|
| Vector time | 1 us (`step_ns = 1000`) |
| Process, supply and temperature | tt and ss, 1.08 to 1.2 V, 25 to 125 C. The spec row `axa2_slot_misreads` walks the cell in its shuttle slot (`benches/slot/reaxt_axa2_1.sp`) at both ends of the supply and of the temperature with each process, and every transition reads right at all eight. Points between the ends are not walked |
| Weakest levels in that range | lowest high 0.648 V (Cout, ss, 1.08 V, 25 C), highest low 0.349 V (Cout, ss, 1.2 V, 25 C). The least margins to the trip point of `reaxt_rinv_1` at the same crossing are 131 mV for a high and 183 mV for a low, both at ss, 1.08 V, 25 C |
| Sign-off corners | tt (1.2 V, 25 C) and ss (1.08 V, 125 C), which the Liberty, the logic check and the window rows hold |
| Outside the range | any supply or temperature past the ends above, which no bench walks, and cold ss (1.08 V, -40 C), where the walk finds a lowest high of 0.517 V and a highest low of 0.387 V at 1 us, and in the nominal window run the high after 100 to 110 lies 4.9 mV below the trip point of `reaxt_rinv_1`, which reads it wrong (`doc/study/window.md`) |

## Sign-off

The sign-off figures come from `signoff run signoff/reaxt.toml` on the layout that `make cells` draws.

| Check | Result |
|---|---|
| drc, abutment | no violation, alone between taps and beside kit cells in both flips |
| lvs | 6 devices and 7 ports match the schematic `cells/reaxt_axa2_1/reaxt_axa2_1.spice` |
| pex | 3.63 fF of wiring capacitance |
| lef, original | pass |
| logic | all 64 transitions of the cyclic sequence agree with the Verilog model at tt and ss, with signoff's 2 fF load on each output, the levels below, and the vector time that the Liberty gives at that load (at least 1 us) |
| spec | the window margins below |
| liberty, arcs | pass at tt and ss: every delay and slew that signoff simulates again lies within its bound, and so do the pin capacitances, leakage states and energies |

The levels below are the highest low and the lowest high at each output pin in the shuttle-slot walk, `benches/slot/reaxt_axa2_1.sp`, as `signoff run signoff/reaxt.toml` ran it at tt (1.2 V, 25 C) and ss (1.08 V, 125 C) on the working tree that redrew the adders on top of commit 7f1ccb8. The walk loads each output with 2 fF of wire and `reaxt_rinv_1`, holds every vector 1 us and reads 0.5 ns before the next change. The stated pair is the highest 0 rounded up and the lowest 1 rounded down to 10 mV over both corners. The logic check holds the same pair with signoff's own 2 fF load, under which the levels lie further out.

| Output | Corner | Highest 0 (V) | Where | Lowest 1 (V) | Where | Stated levels (V) |
|---|---|---|---|---|---|---|
| Sum | tt | 0.000 | 111 > 101 | 1.023 | 101 > 110 | 0.01, 0.97 |
| Sum | ss | 0.000 | 111 > 011 | 0.978 | 101 > 111 | 0.01, 0.97 |
| Cout | tt | 0.306 | 111 > 100 | 0.845 | 100 > 110 | 0.31, 0.84 |
| Cout | ss | 0.231 | 111 > 100 | 0.862 | 100 > 110 | 0.31, 0.84 |

## Window and readout yield

The restoring inverter's window is a specification row of the project's own bench, `benches/window/reaxt_axa2_1.sp`. The bench drives the cell from kit buffers through 010, 110, 100, 110, 111 and 100, which holds every transition that sets the highest low or the lowest high of the schematic walk at 1 us. It reads each level 1 us after its transition and finds the trip point of the same sample's inverter. The margin on each side must be at least three joint sigmas, that is, the mean less three sigmas of the per-sample margin must stay above zero. The study runs the same bench with seeds 1 to 10 (`python -m reaxt.study.window`, `doc/study/window.md`), and its figures equal signoff's.

| Corner | High margin mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Low margin mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Readout yield at 1 us |
|---|---|---|---|---|---|---|---|
| tt | 270.0 | 4.8 | 255.7 | 278.7 | 4.0 | 266.6 | 10 of 10 samples |
| ss | 340.4 | 4.5 | 327.0 | 303.7 | 4.0 | 291.8 | 10 of 10 samples |

The readout yield is the share of mismatch samples in which the inverters read every one of these transitions right. Ten samples can show a yield below 100 % but cannot bound the yield near 100 %. The mean less three sigmas from ten samples is an estimate, not a bound.

<!-- Generated by python -m reaxt.characterise.sheet from the committed Liberty; do not edit this section. -->
## Timing and energy

The figures below are read from `lib/tt/reaxt_pt_typ_1p20V_25C.lib` and `lib/ss/reaxt_pt_slow_1p08V_125C.lib` at an input slew of 60 ps and a load of 5 fF on every output. Delays and slews use the thresholds of the cell's library (`doc/library.md`), and the internal energy is that of one edge.

| Arc | Sense | Rise at tt (ns) | Fall at tt (ns) | Rise at ss (ns) | Fall at ss (ns) | Rise energy at tt (fJ) | Fall energy at tt (fJ) |
|---|---|---|---|---|---|---|---|
| X to Sum | non unate | 0.5394 | 0.1341 | 0.7997 | 0.2194 | 3.704 | 4.509 |
| Y to Sum | non unate | 0.4791 | 0.1113 | 0.7155 | 0.1778 | 3.656 | 2.825 |
| X to Cout | positive unate | 3.877 | 0.6728 | 3.897 | 1.042 | -3.63 | 8.02 |
| Y to Cout | positive unate | 4.136 | 0.6124 | 4.163 | 0.9578 | -0.6639 | 5.495 |
| Cin to Cout | positive unate | 0.09859 | 0.4343 | 0.1793 | 0.7379 | -5.071 | -2.229 |

| Pin | Capacitance at tt (fF) | Capacitance at ss (fF) | Input slews, `max_transition` (ns) |
|---|---|---|---|
| X | 13.9 | 13.52 | 0.01 to 200 |
| Y | 9.634 | 9.322 | 0.01 to 200 |
| Cin | 3.35 | 3.334 | 0.01 to 200 |

| Output | `max_capacitance` (fF) | `max_transition` (ns) | Slowest slew at `max_capacitance`, tt and ss (ns) |
|---|---|---|---|
| Sum | 20 | 4000 | 106.1 and 107.8 |
| Cout | 20 | 4000 | 205.6 and 209.7 |

The mean leakage over the input states is 385.6 pW at tt and 2467 pW at ss.
<!-- End of the generated section. -->

<!-- Generated by python -m reaxt.study.results from the study benches; do not edit this section. -->
## Study figures at tt

These figures come from the study benches (`doc/study/results.md`), which walk all 64 transitions on the extracted netlist at tt (mos_tt, 1.2 V, 25 C) with kit buffers as drivers, `reaxt_rinv_1` on every reduced-swing output and four `sg13g2_inv_1` after it. `kitfa` is the kit's full adder in the same bench. The energy is the total of the cell's, the drivers' and the load's supplies.

| Figure | 20 ns | Ratio to kitfa | 1 us | Ratio to kitfa |
|---|---|---|---|---|
| Mean energy per transition (fJ) | 98.99 | 1.87 | 180 | 3.30 |
| Worst energy per transition (fJ) | 442 | 3.40 | 775 | 5.90 |
| Worst Cout delay to a full-swing level (ps) | 18031 | 56.66 | 18067 | 56.24 |
| Transitions whose Cout does not settle | 0 | - | 0 | - |
| Lowest high at the pins (V) | 0.632 | - | 0.851 | - |
| Highest low at the pins (V) | 0.430 | - | 0.303 | - |

The mean leakage over the 8 input states is 0.736 nW (1.11 of `kitfa`'s), with 5.06 nA drawn by the load. The cell covers 14.52 um2 (0.31 of `kitfa`'s), and 39.92 um2 (0.85) with its 2 restoring stages.
<!-- End of the study section. -->

## Notes

The Liberty delays come from ideal ramps, which are optimistic for a weak driver, because X, Y and Cin load their drivers through pass devices (see the pin capacitances above). The study benches therefore drive the cell with kit buffers. The tables describe the cell alone, so the input capacitance of `reaxt_rinv_1` (14 fF) belongs to the load of every output.
