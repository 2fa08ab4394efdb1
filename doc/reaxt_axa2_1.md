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
| Input inverter | `XNXB`, `XPXB` | XB = NOT X |
| XNOR | `XNI`, `XPI` | Sum = Y ? X : XB: an NMOS gated by Y passes X, a PMOS gated by Y passes XB |
| Carry multiplexer | `XNC`, `XPC` | Cout = Sum ? X : Cin: an NMOS gated by Sum passes X, a PMOS gated by Sum passes Cin |

Every NMOS (`sg13_lv_nmos`) is 0.64 um wide and every PMOS (`sg13_lv_pmos`) 1.0 um wide, all 0.13 um long. After 010 to 110 the multiplexer's NMOS passes X under a gate that is itself a passed high, so Cout loses two thresholds and creeps up for microseconds (design review, finding 1).

## Layout

The cell is 8 sites wide, 3.84 um by 3.78 um (14.52 um2), 0.31 times the 47.2 um2 of the kit reference adder `kitfa`. The gates stand in three poly columns, X, Y and Sum from the left.

| Row | Diffusion islands |
|---|---|
| NMOS | Y X Sum Y X Sum Cout |
| PMOS | VDD X SP Y Sum, then Cin Sum Cout |

The carry NMOS shares the X source of the XNOR, but the carry PMOS shares no node with the XNOR's PMOS, so one break is the fewest, and with 0.5 um gates the devices alone need 3.67 um, over 7 sites. In the XNOR the link from the X source to the X column crosses the link between the two drains of Sum. Sum therefore leaves its NMOS drain to the left along the top of the row, rises between the Y strap and the X contact, and crosses over that contact on the middle of three tracks between the rows, for which the PMOS row is raised. The gap after X is held at 0.395 um, against 0.38 um for a shared node, to make room for the Y pin, the rise and the X contact. X runs on the lower track and Y on the upper one. Sum goes on over the middle track to its column, and Cout runs straight from the NMOS to the PMOS. Everything is drawn in Metal1 and poly. Pin shapes are at least 0.21 um wide.

The cell is tapless. Place `reaxt_tap_1` within 20 um (LU.a and LU.b) of it in every row.

## Operation

Drive the cell's outputs into `reaxt_rinv_1`, which turns the passed levels back into full-swing logic, and read them 1 us after the inputs change. No restoring inverter reads the cell at 20 ns at any corner, because the 010 to 110 and 100 to 110 transitions do not reach a level above any trip point in that time (schematic walk, `doc/study/walk_summary.md`).

| Condition | Range |
|---|---|
| Vector time | 1 us (`step_ns = 1000`) |
| Corners | tt (1.2 V, 25 C) and ss (1.08 V, 125 C) |
| Outside the range | cold ss (1.08 V, -40 C): the walk finds a lowest high of 0.448 V against a highest low of 0.754 V at 1 us, so no trip point reads it |

## Sign-off

The sign-off figures come from `signoff run signoff/reaxt.toml` on the layout that `make cells` draws.

| Check | Result |
|---|---|
| drc, abutment | no violation, alone between taps and beside kit cells in both flips |
| lvs | 6 devices and 7 ports match the schematic `cells/reaxt_axa2_1/reaxt_axa2_1.spice` |
| pex | 3.30 fF of wiring capacitance |
| lef, original | pass |
| logic | all 64 transitions of the cyclic sequence agree with the Verilog model at tt and ss, with signoff's 2 fF load on each output, the levels below, and the vector time that the Liberty gives at that load (at least 1 us) |
| spec | the window margins below |
| liberty, arcs | pass at tt and ss: every delay and slew that signoff simulates again lies within its bound, and so do the pin capacitances, leakage states and energies |

The levels below were read by `python -m reaxt.study.logic_levels reaxt_axa2_1` from signoff's logic bench as it ran before the cell had a Liberty file, with 1 us per vector and `reaxt_rinv_1` and four `sg13g2_inv_1` on each output, 900 ns into each vector. The stated pair is the highest 0 rounded up and the lowest 1 rounded down to 10 mV over both corners.

| Output | Corner | Highest 0 (V) | Where | Lowest 1 (V) | Where | Stated levels (V) |
|---|---|---|---|---|---|---|
| Sum | tt | 0.280 | 111 > 101 | 0.917 | 101 > 111 | 0.29, 0.84 |
| Sum | ss | 0.221 | 000 > 101 | 0.846 | 101 > 111 | 0.29, 0.84 |
| Cout | tt | 0.551 | 111 > 100 | 0.647 | 100 > 110 | 0.56, 0.62 |
| Cout | ss | 0.432 | 110 > 100 | 0.621 | 100 > 110 | 0.56, 0.62 |

## Window and readout yield

The restoring inverter's window is a specification row of the project's own bench, `benches/window/reaxt_axa2_1.sp`. The bench drives the cell from kit buffers through 010, 110, 100, 110, 111 and 100, which holds every transition that sets the highest low or the lowest high of the schematic walk at 1 us. It reads each level 1 us after its transition and finds the trip point of the same sample's inverter. The margin on each side must be at least three joint sigmas, that is, the mean less three sigmas of the per-sample margin must stay above zero. The study runs the same bench with seeds 1 to 10 (`python -m reaxt.study.window`, `doc/study/window.md`), and its figures equal signoff's.

| Corner | High margin mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Low margin mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Readout yield at 1 us |
|---|---|---|---|---|---|---|---|
| tt | 84.4 | 15.8 | 37.0 | 43.7 | 5.0 | 28.7 | 10 of 10 samples |
| ss | 111.9 | 15.7 | 64.9 | 111.4 | 4.4 | 98.3 | 10 of 10 samples |

The readout yield is the share of mismatch samples in which the inverters read every one of these transitions right. Ten samples can show a yield below 100 % but cannot bound the yield near 100 %. The mean less three sigmas from ten samples is an estimate, not a bound.

<!-- Generated by python -m reaxt.characterise.sheet from the committed Liberty; do not edit this section. -->
## Timing and energy

The figures below are read from `lib/tt/reaxt_pt_typ_1p20V_25C.lib` and `lib/ss/reaxt_pt_slow_1p08V_125C.lib` at an input slew of 60 ps and a load of 5 fF on every output. Delays and slews use the thresholds of the cell's library (`doc/library.md`), and the internal energy is that of one edge.

| Arc | Sense | Rise at tt (ns) | Fall at tt (ns) | Rise at ss (ns) | Fall at ss (ns) | Rise energy at tt (fJ) | Fall energy at tt (fJ) |
|---|---|---|---|---|---|---|---|
| X to Sum | non unate | 0.1385 | 0.2243 | 0.2952 | 0.4167 | 1.26 | 0.1854 |
| Y to Sum | non unate | 0.1879 | 0.1786 | 0.3364 | 0.3315 | 3.779 | -1.348 |
| X to Cout | positive unate | 121 | 0.1526 | 94.1 | 0.2409 | -2.453 | 2.139 |
| Y to Cout | positive unate | 121.1 | 106.2 | 94.31 | 67.39 | 1.059 | 0.7317 |
| Cin to Cout | positive unate | 0.05305 | 0.3047 | 0.06789 | 0.4883 | -4.632 | -2.521 |

| Pin | Capacitance at tt (fF) | Capacitance at ss (fF) | Input slews, `max_transition` (ns) |
|---|---|---|---|
| X | 7.204 | 7.125 | 0.01 to 200 |
| Y | 2.409 | 2.319 | 0.01 to 200 |
| Cin | 1.902 | 2.006 | 0.01 to 200 |

| Output | `max_capacitance` (fF) | `max_transition` (ns) | Slowest slew at `max_capacitance`, tt and ss (ns) |
|---|---|---|---|
| Sum | 20 | 4000 | 123.5 and 125 |
| Cout | 20 | 4000 | 2690 and 1575 |

The mean leakage over the input states is 94.37 pW at tt and 646.5 pW at ss.
<!-- End of the generated section. -->

<!-- Generated by python -m reaxt.study.results from the study benches; do not edit this section. -->
## Study figures at tt

These figures come from the study benches (`doc/study/results.md`), which walk all 64 transitions on the extracted netlist at tt (mos_tt, 1.2 V, 25 C) with kit buffers as drivers, `reaxt_rinv_1` on every reduced-swing output and four `sg13g2_inv_1` after it. `kitfa` is the kit's full adder in the same bench. The energy is the total of the cell's, the drivers' and the load's supplies.

| Figure | 20 ns | Ratio to kitfa | 1 us | Ratio to kitfa |
|---|---|---|---|---|
| Mean energy per transition (fJ) | 84.27 | 1.59 | 599 | 11.02 |
| Worst energy per transition (fJ) | 220 | 1.69 | 7453 | 56.78 |
| Worst Cout delay to a full-swing level (ps) | 3807 | 11.96 | 524119 | 1631.63 |
| Transitions whose Cout does not settle | 8 | - | 0 | - |
| Lowest high at the pins (V) | 0.460 | - | 0.661 | - |
| Highest low at the pins (V) | 0.764 | - | 0.536 | - |

The mean leakage over the 8 input states is 0.43 nW (0.65 of `kitfa`'s), with 59.5 nA drawn by the load. The cell covers 12.70 um2 (0.27 of `kitfa`'s), and 38.10 um2 (0.81) with its 2 restoring stages.
<!-- End of the study section. -->

## Notes

The Liberty delays come from ideal ramps, which are optimistic for a weak driver, because X and Cin load their drivers through pass devices (see the pin capacitances above). The study benches therefore drive the cell with kit buffers. The tables describe the cell alone, so the input capacitance of `reaxt_rinv_1` (14 fF) belongs to the load of every output.
