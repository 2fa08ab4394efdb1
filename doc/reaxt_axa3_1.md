# reaxt_axa3_1 datasheet

`reaxt_axa3_1` is the approximate XNOR-based adder AXA3 of "Approximate XOR/XNOR-based Adders for Inexact Computing" (Section III.3.4), drawn for IHP SG13G2 at 1.2 V. It has eight transistors. Its Sum is the XNOR of X and Y gated by Cin, and its Cout is exact. Both outputs are passed levels, so AXA3 is a reduced-swing cell: it is read 1 us after each input change, through `reaxt_rinv_1` on every output.

## Function

| X | Y | Cin | Cout | Sum | Exact sum | Error distance |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 0 | 0 | 1 | 1 |
| 0 | 1 | 1 | 1 | 0 | 2 | 0 |
| 1 | 0 | 0 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 1 | 0 | 2 | 0 |
| 1 | 1 | 0 | 1 | 0 | 2 | 0 |
| 1 | 1 | 1 | 1 | 1 | 3 | 0 |

Sum = XNOR(X, Y) AND Cin and Cout = XNOR(X, Y) ? X : Cin. The table is recomputed from the circuit by `reaxt/study/truth.py` and equals the paper's Table 1, with a total error distance of 2. Equation 6 as printed differs from Table 1 in rows 000, 010, 100 and 110, so the cell follows Table 1 (`doc/study/truth_tables.md`). The Verilog model `verilog/reaxt_axa3_1.v` is generated from the table by `python -m reaxt.views`.

## Pins

| Pin | Direction | Gate area (um2) | Diffusion area (um2) | Notes |
|---|---|---|---|---|
| X | input | 0.82 | 0.5696 | Gate of one XNOR NMOS and of the PMOS at VDD, and the source of the other XNOR NMOS and of the multiplexer's NMOS |
| Y | input | 0.82 | 0.2176 | Gate of one XNOR NMOS and of the PMOS at the XNOR node, and the source of the other XNOR NMOS |
| Cin | input | | 0.5576 | Source of the sum gate's NMOS and the multiplexer's PMOS |
| Sum | output | | 0.5576 | Sum gate |
| Cout | output | | 0.5576 | Carry multiplexer |
| VDD, VSS | supply | | | Metal1 rails, 0.44 um wide, shared by abutment |

The areas are those that the LEF gives in `ANTENNAGATEAREA` and `ANTENNADIFFAREA`, from the drawn gate and diffusion that each pin reaches. Because the cell passes its inputs through pass devices, X, Y and Cin reach diffusion.

## Circuit

The paper's figure is missing from the text, so the circuit is reconstructed from the text and Table 1.

| Stage | Devices | Choice |
|---|---|---|
| Input inverter | `XNXB`, `XPXB` | XB = NOT X |
| XNOR | `XNI`, `XPI` | I = Y ? X : XB: an NMOS gated by Y passes X, a PMOS gated by Y passes XB |
| Sum gate | `XNS`, `XPS` | Sum = I ? Cin : 0: an NMOS gated by I passes Cin, a PMOS gated by I passes VSS |
| Carry multiplexer | `XNC`, `XPC` | Cout = I ? X : Cin: an NMOS gated by I passes X, a PMOS gated by I passes Cin |

Every NMOS (`sg13_lv_nmos`) is 0.64 um wide and every PMOS (`sg13_lv_pmos`) 1.0 um wide, all 0.13 um long. I is a passed level, so the Sum gate and the multiplexer pass under a degraded gate, and the PMOS that passes VSS leaves a low one threshold above ground (design review, finding 1).

## Layout

The cell is 11 sites wide, 5.28 um by 3.78 um (19.96 um2), 0.42 times the 47.2 um2 of the kit reference adder `kitfa`. The gates stand in four poly columns, X, Y, I and I from the left, and the two I columns are joined by a poly bar under the NMOS row.

| Row | Diffusion islands |
|---|---|
| NMOS | Y X I Y X I Cout, then Sum I Cin |
| PMOS | VDD X IP Y I, then VSS I Sum, then Cout I Cin |

The XNOR, sum and carry PMOS share no node, so two breaks are the fewest, and with 0.5 um gates the devices alone need 5.06 um, over 10 sites. The XNOR is drawn as in AXA2, with I jogging round the X contact on the middle of three tracks between the rows. The carry NMOS shares the X source of the XNOR, and the sum PMOS stands over that shared diffusion, so that its VSS source drops to the rail across NMOS diffusion that holds no contact. A Metal1 channel for VSS past the end of the rows would cost a twelfth site. I reaches the first I column over the upper track on a pad that passes under the VSS drop. Sum and Cout then cross between the two I columns. A poly jumper there would need the end caps of its contacts at their sides, to clear the middle track, and so a gap 0.27 um wider than a plain break, where the cell has 0.205 um to spare. Sum therefore crosses on a Metal2 jumper from a Via1 on its PMOS drain to a Via1 on its NMOS drain, and the LEF lists it under OBS. The jumper runs level with the PMOS via, which leaves the Cout pin and the upper part of the Sum pin free. Cout runs over the middle track, and Cin straight from the NMOS to the PMOS. Pin shapes are at least 0.21 um wide.

The cell is tapless. Place `reaxt_tap_1` within 20 um (LU.a and LU.b) of it in every row.

## Operation

Drive the cell's outputs into `reaxt_rinv_1`, which turns the passed levels back into full-swing logic, and read them 1 us after the inputs change. No restoring inverter reads the cell at 20 ns at any corner, because Cout after 010 to 110 and Sum after 011 to 111 do not reach a level above any trip point in that time (schematic walk, `doc/study/walk_summary.md`).

| Condition | Range |
|---|---|
| Vector time | 1 us (`step_ns = 1000`) |
| Corners | tt (1.2 V, 25 C) and ss (1.08 V, 125 C) |
| Outside the range | cold ss (1.08 V, -40 C): the walk finds a lowest high of 0.350 V against a highest low of 0.634 V at 1 us, so no trip point reads it |

## Sign-off

The sign-off figures come from `signoff run signoff/reaxt.toml` on the layout that `make cells` draws.

| Check | Result |
|---|---|
| drc, abutment | no violation, alone between taps and beside kit cells in both flips |
| lvs | 8 devices and 7 ports match the schematic `cells/reaxt_axa3_1/reaxt_axa3_1.spice` |
| pex | 4.92 fF of wiring capacitance |
| lef, original | pass |
| logic | all 64 transitions of the cyclic sequence agree with the Verilog model at tt and ss, with signoff's 2 fF load on each output, the levels below, and the vector time that the Liberty gives at that load (at least 1 us) |
| spec | the window margins below |
| liberty, arcs | pass at tt and ss: every delay and slew that signoff simulates again lies within its bound, and so do the pin capacitances, leakage states and energies |

The levels below were read by `python -m reaxt.study.logic_levels reaxt_axa3_1` from signoff's logic bench as it ran before the cell had a Liberty file, with 1 us per vector and `reaxt_rinv_1` and four `sg13g2_inv_1` on each output, 900 ns into each vector. The stated pair is the highest 0 rounded up and the lowest 1 rounded down to 10 mV over both corners.

| Output | Corner | Highest 0 (V) | Where | Lowest 1 (V) | Where | Stated levels (V) |
|---|---|---|---|---|---|---|
| Sum | tt | 0.508 | 111 > 101 | 0.687 | 101 > 111 | 0.51, 0.66 |
| Sum | ss | 0.390 | 111 > 101 | 0.664 | 101 > 111 | 0.51, 0.66 |
| Cout | tt | 0.504 | 110 > 100 | 0.688 | 100 > 110 | 0.51, 0.66 |
| Cout | ss | 0.387 | 110 > 100 | 0.665 | 100 > 110 | 0.51, 0.66 |

## Window and readout yield

The restoring inverter's window is a specification row of the project's own bench, `benches/window/reaxt_axa3_1.sp`. The bench drives the cell from kit buffers through 010, 110, 100, 110, 111, 101, 111, 011, 111, 001 and 101, which holds every transition that sets the highest low or the lowest high of the schematic walk at 1 us. It reads each level 1 us after its transition and finds the trip point of the same sample's inverter. The margin on each side must be at least three joint sigmas, that is, the mean less three sigmas of the per-sample margin must stay above zero. The study runs the same bench with seeds 1 to 10 (`python -m reaxt.study.window`, `doc/study/window.md`), and its figures equal signoff's.

| Corner | High margin mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Low margin mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Readout yield at 1 us |
|---|---|---|---|---|---|---|---|
| tt | 106.7 | 19.4 | 48.5 | 83.6 | 5.3 | 67.6 | 10 of 10 samples |
| ss | 137.7 | 19.6 | 78.9 | 149.8 | 4.4 | 136.6 | 10 of 10 samples |

The readout yield is the share of mismatch samples in which the inverters read every one of these transitions right. Ten samples can show a yield below 100 % but cannot bound the yield near 100 %. The mean less three sigmas from ten samples is an estimate, not a bound.

<!-- Generated by python -m reaxt.characterise.sheet from the committed Liberty; do not edit this section. -->
## Timing and energy

The figures below are read from `lib/tt/reaxt_pt_typ_1p20V_25C.lib` and `lib/ss/reaxt_pt_slow_1p08V_125C.lib` at an input slew of 60 ps and a load of 5 fF on every output. Delays and slews use the thresholds of the cell's library (`doc/library.md`), and the internal energy is that of one edge.

| Arc | Sense | Rise at tt (ns) | Fall at tt (ns) | Rise at ss (ns) | Fall at ss (ns) | Rise energy at tt (fJ) | Fall energy at tt (fJ) |
|---|---|---|---|---|---|---|---|
| X to Sum | non unate | 97.71 | 87.19 | 76.11 | 55.82 | -0.02679 | 2.952 |
| Y to Sum | non unate | 99.63 | 88.69 | 77.21 | 56.03 | 0.9532 | 1.423 |
| Cin to Sum | positive unate | 0.08498 | 0.05504 | 0.1854 | 0.07241 | -5.756 | -0.83 |
| X to Cout | positive unate | 94.55 | 0.1295 | 73.96 | 0.2445 | -2.806 | 3.649 |
| Y to Cout | positive unate | 94.62 | 83.75 | 74.06 | 53.04 | 2.429 | 1.098 |
| Cin to Cout | positive unate | 0.0577 | 0.1021 | 0.07858 | 0.2205 | -4.707 | -2.177 |

| Pin | Capacitance at tt (fF) | Capacitance at ss (fF) | Input slews, `max_transition` (ns) |
|---|---|---|---|
| X | 7.782 | 7.788 | 0.01 to 200 |
| Y | 2.27 | 2.242 | 0.01 to 200 |
| Cin | 3.67 | 3.88 | 0.01 to 200 |

| Output | `max_capacitance` (fF) | `max_transition` (ns) | Slowest slew at `max_capacitance`, tt and ss (ns) |
|---|---|---|---|
| Sum | 20 | 4000 | 1552 and 844.7 |
| Cout | 20 | 4000 | 1248 and 729.9 |

The mean leakage over the input states is 98.97 pW at tt and 837.7 pW at ss.
<!-- End of the generated section. -->

<!-- Generated by python -m reaxt.study.results from the study benches; do not edit this section. -->
## Study figures at tt

These figures come from the study benches (`doc/study/results.md`), which walk all 64 transitions on the extracted netlist at tt (mos_tt, 1.2 V, 25 C) with kit buffers as drivers, `reaxt_rinv_1` on every reduced-swing output and four `sg13g2_inv_1` after it. `kitfa` is the kit's full adder in the same bench. The energy is the total of the cell's, the drivers' and the load's supplies.

| Figure | 20 ns | Ratio to kitfa | 1 us | Ratio to kitfa |
|---|---|---|---|---|
| Mean energy per transition (fJ) | 75.10 | 1.42 | 822 | 15.12 |
| Worst energy per transition (fJ) | 316 | 2.43 | 5167 | 39.36 |
| Worst Cout delay to a full-swing level (ps) | 8463 | 26.59 | 289645 | 901.69 |
| Transitions whose Cout does not settle | 6 | - | 0 | - |
| Lowest high at the pins (V) | 0.480 | - | 0.697 | - |
| Highest low at the pins (V) | 0.715 | - | 0.497 | - |

The mean leakage over the 8 input states is 0.291 nW (0.44 of `kitfa`'s), with 39.2 nA drawn by the load. The cell covers 18.14 um2 (0.38 of `kitfa`'s), and 43.55 um2 (0.92) with its 2 restoring stages.
<!-- End of the study section. -->

## Notes

The Liberty delays come from ideal ramps, which are optimistic for a weak driver, because X and Cin load their drivers through pass devices (see the pin capacitances above). The study benches therefore drive the cell with kit buffers. The tables describe the cell alone, so the input capacitance of `reaxt_rinv_1` (14 fF) belongs to the load of every output.
