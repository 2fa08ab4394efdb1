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
| XNOR | `XN1`, `XN2`, `XP1`, `XP2` | I = XNOR(X, Y): an NMOS gated by X passes Y, an NMOS gated by Y passes X, and two PMOS in series from VDD, gated by X and Y, pull I up when both are low |
| Sum gate | `XNS`, `XPS` | Sum = I ? Cin : 0: an NMOS gated by I passes Cin, a PMOS gated by I passes VSS |
| Carry multiplexer | `XNC`, `XPC` | Cout = I ? X : Cin: an NMOS gated by I passes X, a PMOS gated by I passes Cin |

Every NMOS (`sg13_lv_nmos`) is 0.64 um wide and every PMOS (`sg13_lv_pmos`) 1.0 um wide, all 0.5 um long. The XNOR's one degraded level is its high at X = Y = 1, and every low reaches the rail, so the PMOS devices pass under a full gate and every low loses one threshold at most. At X = Y = 1 the Sum gate passes Cin and the multiplexer passes X through NMOS under a gate that is itself a passed high, so Sum at 111 and Cout at 110 and 111 lose two NMOS thresholds and creep up for microseconds (design review, finding 1). The lv NMOS threshold falls with channel length from its value at 0.13 um, and at 0.5 um those highs clear `reaxt_rinv_1` within 1 us on slow silicon at 25 C.

## Layout

The cell is 11 sites wide, 5.28 um by 3.78 um (19.96 um2), 0.42 times the 47.2 um2 of the kit reference adder `kitfa`. The gates stand in four poly columns, X, Y, I and I from the left, and the two I columns are joined by a poly bar under the NMOS row.

| Row | Diffusion islands |
|---|---|
| NMOS | Y X I Y X I Cout, then Sum I Cin |
| PMOS | VDD X IP Y I, then VSS I Sum, then Cout I Cin |

The XNOR, sum and carry PMOS share no node, so two breaks are the fewest, and with 0.5 um gates the devices alone need 5.06 um, over 10 sites. The XNOR is drawn as in AXA2, with I jogging round the X contact on the middle of three tracks between the rows. The carry NMOS shares the X source of the XNOR, and the sum PMOS stands over that shared diffusion, so that its VSS source drops to the rail across NMOS diffusion that holds no contact. A Metal1 channel for VSS past the end of the rows would cost a twelfth site. I reaches the first I column over the upper track on a pad that passes under the VSS drop. Sum and Cout then cross between the two I columns. A poly jumper there would need the end caps of its contacts at their sides, to clear the middle track, and so a gap 0.27 um wider than a plain break, where the cell has 0.205 um to spare. Sum therefore crosses on a Metal2 jumper from a Via1 on its PMOS drain to a Via1 on its NMOS drain, and the LEF lists it under OBS. The jumper runs level with the PMOS via, which leaves the Cout pin and the upper part of the Sum pin free. Cout runs over the middle track, and Cin straight from the NMOS to the PMOS. Pin shapes are at least 0.21 um wide.

The cell is tapless. Place `reaxt_tap_1` within 20 um (LU.a and LU.b) of it in every row.

## Operation

Drive the cell's outputs into `reaxt_rinv_1`, which turns the passed levels back into full-swing logic, and read them 1 us after the inputs change, the vector time that the library states for the cell. The table gives the process, supply and temperature in which the cell reads right. The weakest levels come from the run of `signoff run signoff/reaxt.toml` on commit 3610833. At 20 ns the schematic walk finds Cout after 010 and 100 to 110, or Sum after 011, 100 and 101 to 111, not yet valid at tt, and Cout after 100 to 110 at ss, highs that have passed two NMOS thresholds (`doc/study/walk_summary.md`).

| Condition | Range |
|---|---|
| Vector time | 1 us (`step_ns = 1000`) |
| Process, supply and temperature | tt and ss, 1.08 to 1.2 V, 25 to 125 C. The spec row `axa3_slot_misreads` walks the cell in its shuttle slot (`benches/slot/reaxt_axa3_1.sp`) at both ends of the supply and of the temperature with each process, and every transition reads right at all eight. Points between the ends are not walked |
| Weakest levels in that range | lowest high 0.660 V (Cout, ss, 1.08 V, 25 C), highest low 0.349 V (Cout, ss, 1.2 V, 25 C). The least margins to the trip point of `reaxt_rinv_1` at the same crossing are 143 mV for a high and 183 mV for a low, both at ss, 1.08 V, 25 C |
| Sign-off corners | tt (1.2 V, 25 C) and ss (1.08 V, 125 C), which the Liberty, the logic check and the window rows hold |
| Outside the range | any supply or temperature past the ends above, which no bench walks, and cold ss (1.08 V, -40 C), where the walk finds a lowest high of 0.520 V and a highest low of 0.387 V at 1 us, and in the nominal window run a high lies 1.8 mV below the trip point of `reaxt_rinv_1`, which reads it wrong (`doc/study/window.md`) |

## Sign-off

The sign-off figures come from `signoff run signoff/reaxt.toml` on the layout that `make cells` draws.

| Check | Result |
|---|---|
| drc, abutment | no violation, alone between taps and beside kit cells in both flips |
| lvs | 8 devices and 7 ports match the schematic `cells/reaxt_axa3_1/reaxt_axa3_1.spice` |
| pex | 5.21 fF of wiring capacitance |
| lef, original | pass |
| logic | all 64 transitions of the cyclic sequence agree with the Verilog model at tt and ss, with signoff's 2 fF load on each output, the levels below, and the vector time that the Liberty gives at that load (at least 1 us) |
| spec | the window margins below |
| liberty, arcs | pass at tt and ss: every delay and slew that signoff simulates again lies within its bound, and so do the pin capacitances, leakage states and energies |

The levels below are the highest low and the lowest high at each output pin in the shuttle-slot walk, `benches/slot/reaxt_axa3_1.sp`, as `signoff run signoff/reaxt.toml` ran it at tt (1.2 V, 25 C) and ss (1.08 V, 125 C) on the working tree that redrew the adders on top of commit 7f1ccb8. The walk loads each output with 2 fF of wire and `reaxt_rinv_1`, holds every vector 1 us and reads 0.5 ns before the next change. The stated pair is the highest 0 rounded up and the lowest 1 rounded down to 10 mV over both corners. The logic check holds the same pair with signoff's own 2 fF load, under which the levels lie further out.

| Output | Corner | Highest 0 (V) | Where | Lowest 1 (V) | Where | Stated levels (V) |
|---|---|---|---|---|---|---|
| Sum | tt | 0.306 | 001 > 101 | 0.866 | 101 > 111 | 0.31, 0.86 |
| Sum | ss | 0.231 | 001 > 101 | 0.884 | 101 > 111 | 0.31, 0.86 |
| Cout | tt | 0.307 | 110 > 100 | 0.858 | 100 > 110 | 0.31, 0.85 |
| Cout | ss | 0.231 | 110 > 100 | 0.876 | 100 > 110 | 0.31, 0.85 |

## Window and readout yield

The restoring inverter's window is a specification row of the project's own bench, `benches/window/reaxt_axa3_1.sp`. The bench drives the cell from kit buffers through 010, 110, 100, 110, 111, 101, 111, 011, 111, 001 and 101, which holds every transition that sets the highest low or the lowest high of the schematic walk at 1 us. It reads each level 1 us after its transition and finds the trip point of the same sample's inverter. The margin on each side must be at least three joint sigmas, that is, the mean less three sigmas of the per-sample margin must stay above zero. The study runs the same bench with seeds 1 to 10 (`python -m reaxt.study.window`, `doc/study/window.md`), and its figures equal signoff's.

| Corner | High margin mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Low margin mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Readout yield at 1 us |
|---|---|---|---|---|---|---|---|
| tt | 280.5 | 6.2 | 261.9 | 274.0 | 2.4 | 266.8 | 10 of 10 samples |
| ss | 351.6 | 5.8 | 334.3 | 298.8 | 2.2 | 292.1 | 10 of 10 samples |

The readout yield is the share of mismatch samples in which the inverters read every one of these transitions right. Ten samples can show a yield below 100 % but cannot bound the yield near 100 %. The mean less three sigmas from ten samples is an estimate, not a bound.

<!-- Generated by python -m reaxt.characterise.sheet from the committed Liberty; do not edit this section. -->
## Timing and energy

The figures below are read from `lib/tt/reaxt_pt_typ_1p20V_25C.lib` and `lib/ss/reaxt_pt_slow_1p08V_125C.lib` at an input slew of 60 ps and a load of 5 fF on every output. Delays and slews use the thresholds of the cell's library (`doc/library.md`), and the internal energy is that of one edge.

| Arc | Sense | Rise at tt (ns) | Fall at tt (ns) | Rise at ss (ns) | Fall at ss (ns) | Rise energy at tt (fJ) | Fall energy at tt (fJ) |
|---|---|---|---|---|---|---|---|
| X to Sum | non unate | 4.219 | 0.6228 | 4.19 | 1.091 | -1.399 | 11.26 |
| Y to Sum | non unate | 4.426 | 0.6097 | 4.393 | 1.061 | -0.5996 | 9.406 |
| Cin to Sum | positive unate | 0.05506 | 0.06861 | 0.1125 | 0.1077 | -8.399 | 1.617 |
| X to Cout | positive unate | 4.217 | 0.6261 | 4.165 | 0.9701 | -5.866 | 11.88 |
| Y to Cout | positive unate | 4.439 | 0.5667 | 4.406 | 0.8875 | -0.7136 | 8.194 |
| Cin to Cout | positive unate | 0.1004 | 0.4443 | 0.1841 | 0.7549 | -5.084 | -2.217 |

| Pin | Capacitance at tt (fF) | Capacitance at ss (fF) | Input slews, `max_transition` (ns) |
|---|---|---|---|
| X | 15.07 | 14.7 | 0.01 to 200 |
| Y | 10.53 | 10.23 | 0.01 to 200 |
| Cin | 6.111 | 6.245 | 0.01 to 200 |

| Output | `max_capacitance` (fF) | `max_transition` (ns) | Slowest slew at `max_capacitance`, tt and ss (ns) |
|---|---|---|---|
| Sum | 20 | 4000 | 200.6 and 201.3 |
| Cout | 20 | 4000 | 205.7 and 209.8 |

The mean leakage over the input states is 426.7 pW at tt and 2679 pW at ss.
<!-- End of the generated section. -->

<!-- Generated by python -m reaxt.study.results from the study benches; do not edit this section. -->
## Study figures at tt

These figures come from the study benches (`doc/study/results.md`), which walk all 64 transitions on the extracted netlist at tt (mos_tt, 1.2 V, 25 C) with kit buffers as drivers, `reaxt_rinv_1` on every reduced-swing output and four `sg13g2_inv_1` after it. `kitfa` is the kit's full adder in the same bench. The energy is the total of the cell's, the drivers' and the load's supplies.

| Figure | 20 ns | Ratio to kitfa | 1 us | Ratio to kitfa |
|---|---|---|---|---|
| Mean energy per transition (fJ) | 132 | 2.50 | 285 | 5.25 |
| Worst energy per transition (fJ) | 627 | 4.82 | 1007 | 7.67 |
| Worst Cout delay to a full-swing level (ps) | 13492 | 42.40 | 13328 | 41.49 |
| Transitions whose Cout does not settle | 0 | - | 0 | - |
| Lowest high at the pins (V) | 0.630 | - | 0.861 | - |
| Highest low at the pins (V) | 0.430 | - | 0.303 | - |

The mean leakage over the 8 input states is 0.637 nW (0.96 of `kitfa`'s), with 11.7 nA drawn by the load. The cell covers 19.96 um2 (0.42 of `kitfa`'s), and 45.36 um2 (0.96) with its 2 restoring stages.
<!-- End of the study section. -->

## Notes

The Liberty delays come from ideal ramps, which are optimistic for a weak driver, because X, Y and Cin load their drivers through pass devices (see the pin capacitances above). The study benches therefore drive the cell with kit buffers. The tables describe the cell alone, so the input capacitance of `reaxt_rinv_1` (14 fF) belongs to the load of every output.
