# reaxt_fa10_1 datasheet

`reaxt_fa10_1` is the accurate 10-transistor full adder that "Approximate XOR/XNOR-based Adders for Inexact Computing" (Section III.3.1) takes as its reference, built from two 4-transistor XNOR gates and a 2-transistor carry multiplexer, and drawn for IHP SG13G2 at 1.2 V. Both outputs are passed levels, so it is a reduced-swing cell: it is read 1 us after each input change, through `reaxt_rinv_1` on every output.

## Function

| X | Y | Cin | Cout | Sum |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 1 |

I = XNOR(X, Y), Sum = XNOR(I, Cin) and Cout = I ? X : Cin. The table is recomputed from the circuit by `reaxt/study/truth.py` and equals the accurate columns of the paper's Table 1. The Verilog model `verilog/reaxt_fa10_1.v` is generated from it by `python -m reaxt.views`.

## Pins

| Pin | Direction | Gate area (um2) | Diffusion area (um2) | Notes |
|---|---|---|---|---|
| X | input | 0.2132 | 0.5576 | Gate of one first-XNOR NMOS and of the PMOS at VDD, and the source of its other NMOS and of the multiplexer's PMOS |
| Y | input | 0.2132 | 0.2176 | Gate of one first-XNOR NMOS and of the PMOS at I, and the source of its other NMOS |
| Cin | input | 0.2132 | 0.2176 | Gate of the sum XNOR, and the source of the multiplexer's NMOS |
| Sum | output | | 0.5576 | Sum XNOR |
| Cout | output | | 0.5576 | Carry multiplexer |
| VDD, VSS | supply | | | Metal1 rails, 0.44 um wide, shared by abutment |

The areas are those that the LEF gives in `ANTENNAGATEAREA` and `ANTENNADIFFAREA`, from the drawn gate and diffusion that each pin reaches. Because the cell passes its inputs through pass devices, X, Y and Cin reach diffusion.

## Circuit

The paper's figure is missing from the text, so the circuit is reconstructed from the text and Table 1.

| Stage | Devices | Choice |
|---|---|---|
| First XNOR | `XN1`, `XN2`, `XP1`, `XP2` | I = XNOR(X, Y): an NMOS gated by X passes Y, an NMOS gated by Y passes X, and two PMOS in series from VDD, gated by X and Y, pull I up when both are low |
| Inverter of I | `XNIB`, `XPIB` | IB = NOT I |
| Sum XNOR | `XNS`, `XPS` | Sum = Cin ? I : IB: an NMOS gated by Cin passes I, a PMOS gated by Cin passes IB |
| Carry multiplexer | `XNC`, `XPC` | Cout = IB ? Cin : X: an NMOS gated by IB passes Cin, a PMOS gated by IB passes X |

Every NMOS (`sg13_lv_nmos`) is 0.64 um wide and every PMOS (`sg13_lv_pmos`) 1.0 um wide, all 0.13 um long. The first XNOR has one degraded level, its high at X = Y = 1, which its inverter restores, so IB swings from rail to rail and the carry multiplexer passes every level under a full gate. Each output therefore loses at most one threshold: a high passed by an NMOS, or a low passed by a PMOS. The paper's multiplexer is selected by I itself, which passes the carry high after 010 to 110 through two NMOS thresholds and the low into row 100 through two PMOS thresholds (design review, finding 1), and misreads on slow silicon at 25 C.

## Layout

The cell is 10 sites wide, 4.80 um by 3.78 um (18.14 um2), 0.38 times the 47.2 um2 of the kit reference adder `kitfa`. The gates stand in five poly columns, X, Y, IB, Cin and I from the left: the XNOR, the carry multiplexer, the sum XNOR and the inverter of I.

| Row | Diffusion islands |
|---|---|
| NMOS | Y X I Y X, then Cout IB Cin, then Sum Cin I, then IB I VSS |
| PMOS | VDD X IP Y I, then X IB Cout, then Sum Cin IB I VDD |

The XNOR's NMOS pair and the carry, sum and inverter NMOS share no node with one another, so three diffusion breaks are the fewest, and the devices alone need 4.60 um, over 9 sites. In the XNOR the link from the X source to the X column crosses the link between the two drains of I. Carrying I round the X contact in Metal1, as AXA2 does, needs three tracks between the rows and, with 0.13 um gates, a first gap of 0.765 um, which would make the cell 11 sites wide. I therefore takes one Metal2 jumper, from a Via1 on each drain of the XNOR, on the sum XNOR's NMOS source and on a landing on the inverter's column, and the LEF lists it under OBS. The jumper runs level with the landing, above the X, Cin and Cout pins, which stay free below it. The carry multiplexer follows the XNOR, so that X runs on from its NMOS source along the upper track to the multiplexer's PMOS without crossing a strap from row to row, and Cout runs on the lower track beneath it. Cin rises from its NMOS source beside the Cout strap to a pad of the Cin column that passes under the Sum strap, for which the gap before the Cin column is held at 1.085 um, against 0.89 um for a plain break. IB reaches its column over the top track from a pad that runs past the Cout strap, which keeps its run along the VDD rail under the 1 um of M1.e; a longer run would need the top track 0.22 um from the rail, and the NWell enclosure of the PMOS leaves no room to lower it. Pin shapes are at least 0.21 um wide.

The cell is tapless. Place `reaxt_tap_1` within 20 um (LU.a and LU.b) of it in every row.

## Operation

Drive the cell's outputs into `reaxt_rinv_1`, which turns the passed levels back into full-swing logic, and read them 1 us after the inputs change, the vector time that the library states for the cell. The table gives the process, supply and temperature in which the cell reads right. The weakest levels come from the run of `signoff run signoff/reaxt.toml` on commit 3610833. The cell reaches its levels sooner: in the schematic walk every transition is valid 20 ns after it at tt and ss (`doc/study/walk_summary.md`), but no Liberty table or sign-off row holds it at 20 ns.

| Condition | Range |
|---|---|
| Vector time | 1 us (`step_ns = 1000`) |
| Process, supply and temperature | tt and ss, 1.08 to 1.2 V, 25 to 125 C. The spec row `fa10_slot_misreads` walks the cell in its shuttle slot (`benches/slot/reaxt_fa10_1.sp`) at both ends of the supply and of the temperature with each process, and every transition reads right at all eight. Points between the ends are not walked |
| Weakest levels in that range | lowest high 0.714 V (Sum, ss, 1.08 V, 25 C), highest low 0.347 V (Cout, ss, 1.2 V, 25 C). The least margins to the trip point of `reaxt_rinv_1` at the same crossing are 197 mV for a high and 183 mV for a low, both at ss, 1.08 V, 25 C |
| Sign-off corners | tt (1.2 V, 25 C) and ss (1.08 V, 125 C), which the Liberty, the logic check and the window rows hold |
| Outside the range | any supply or temperature past the ends above, which no bench walks, and cold ss (1.08 V, -40 C), where the walk finds a lowest high of 0.654 V and a highest low of 0.400 V at 1 us, and the nominal window run reads every transition of its bench right (`doc/study/window.md`), with no mismatch run at that corner |

## Sign-off

The sign-off figures come from `signoff run signoff/reaxt.toml` on the layout that `make cells` draws.

| Check | Result |
|---|---|
| drc, abutment | no violation, alone between taps and beside kit cells in both flips |
| lvs | 10 devices and 7 ports match the schematic `cells/reaxt_fa10_1/reaxt_fa10_1.spice` |
| pex | 5.14 fF of wiring capacitance |
| lef, original | pass |
| logic | all 64 transitions of the cyclic sequence agree with the Verilog model at tt and ss, with signoff's 2 fF load on each output, the levels below, and the vector time that the Liberty gives at that load (at least 1 us) |
| spec | the window margins below |
| liberty, arcs | pass at tt and ss: every delay and slew that signoff simulates again lies within its bound, and so do the pin capacitances, leakage states and energies |

The levels below are the highest low and the lowest high at each output pin in the shuttle-slot walk, `benches/slot/reaxt_fa10_1.sp`, as `signoff run signoff/reaxt.toml` ran it at tt (1.2 V, 25 C) and ss (1.08 V, 125 C) on the working tree that redrew the adders on top of commit 7f1ccb8. The walk loads each output with 2 fF of wire and `reaxt_rinv_1`, holds every vector 1 us and reads 0.5 ns before the next change. The stated pair is the highest 0 rounded up and the lowest 1 rounded down to 10 mV over both corners. The logic check holds the same pair with signoff's own 2 fF load, under which the levels lie further out.

| Output | Corner | Highest 0 (V) | Where | Lowest 1 (V) | Where | Stated levels (V) |
|---|---|---|---|---|---|---|
| Sum | tt | 0.274 | 010 > 110 | 0.890 | 101 > 111 | 0.28, 0.82 |
| Sum | ss | 0.213 | 010 > 110 | 0.820 | 101 > 111 | 0.28, 0.82 |
| Cout | tt | 0.274 | 011 > 001 | 0.923 | 000 > 011 | 0.28, 0.85 |
| Cout | ss | 0.213 | 101 > 001 | 0.853 | 000 > 011 | 0.28, 0.85 |

## Window and readout yield

The restoring inverter's window is a specification row of the project's own bench, `benches/window/reaxt_fa10_1.sp`. The bench drives the cell from kit buffers through 010, 110, 100, 110, 111, 101, 111, 001, 011, 101 and 001, which holds every transition that sets the highest low or the lowest high of the schematic walk at 1 us. It reads each level 1 us after its transition and finds the trip point of the same sample's inverter. The margin on each side must be at least three joint sigmas, that is, the mean less three sigmas of the per-sample margin must stay above zero. The study runs the same bench with seeds 1 to 10 (`python -m reaxt.study.window`, `doc/study/window.md`), and its figures equal signoff's.

| Corner | High margin mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Low margin mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Readout yield at 1 us |
|---|---|---|---|---|---|---|---|
| tt | 315.5 | 11.8 | 280.0 | 307.1 | 3.7 | 296.0 | 10 of 10 samples |
| ss | 298.0 | 11.0 | 265.1 | 316.2 | 3.6 | 305.2 | 10 of 10 samples |

The readout yield is the share of mismatch samples in which the inverters read every one of these transitions right. Ten samples can show a yield below 100 % but cannot bound the yield near 100 %. The mean less three sigmas from ten samples is an estimate, not a bound.

<!-- Generated by python -m reaxt.characterise.sheet from the committed Liberty; do not edit this section. -->
## Timing and energy

The figures below are read from `lib/tt/reaxt_pt_typ_1p20V_25C.lib` and `lib/ss/reaxt_pt_slow_1p08V_125C.lib` at an input slew of 60 ps and a load of 5 fF on every output. Delays and slews use the thresholds of the cell's library (`doc/library.md`), and the internal energy is that of one edge.

| Arc | Sense | Rise at tt (ns) | Fall at tt (ns) | Rise at ss (ns) | Fall at ss (ns) | Rise energy at tt (fJ) | Fall energy at tt (fJ) |
|---|---|---|---|---|---|---|---|
| X to Sum | non unate | 0.3275 | 0.5149 | 0.7398 | 1.02 | 23.39 | 9.081 |
| Y to Sum | non unate | 0.3262 | 0.5037 | 0.7452 | 1.008 | 24.36 | 10.07 |
| Cin to Sum | non unate | 0.1809 | 0.1373 | 0.3641 | 0.2522 | 18.81 | 2.651 |
| X to Cout | positive unate | 0.5118 | 0.2727 | 0.9992 | 0.4835 | 7.657 | 6.651 |
| Y to Cout | positive unate | 0.5007 | 0.2727 | 0.988 | 0.4783 | 12.98 | 5.524 |
| Cin to Cout | positive unate | 0.1142 | 0.04797 | 0.2391 | 0.06336 | -4.641 | 2.939 |

| Pin | Capacitance at tt (fF) | Capacitance at ss (fF) | Input slews, `max_transition` (ns) |
|---|---|---|---|
| X | 7.798 | 7.815 | 0.01 to 200 |
| Y | 4.956 | 4.954 | 0.01 to 200 |
| Cin | 3.958 | 3.946 | 0.01 to 200 |

| Output | `max_capacitance` (fF) | `max_transition` (ns) | Slowest slew at `max_capacitance`, tt and ss (ns) |
|---|---|---|---|
| Sum | 20 | 4000 | 123.7 and 126.3 |
| Cout | 20 | 4000 | 206.9 and 216.7 |

The mean leakage over the input states is 352.2 pW at tt and 1011 pW at ss.
<!-- End of the generated section. -->

<!-- Generated by python -m reaxt.study.results from the study benches; do not edit this section. -->
## Study figures at tt

These figures come from the study benches (`doc/study/results.md`), which walk all 64 transitions on the extracted netlist at tt (mos_tt, 1.2 V, 25 C) with kit buffers as drivers, `reaxt_rinv_1` on every reduced-swing output and four `sg13g2_inv_1` after it. `kitfa` is the kit's full adder in the same bench. The energy is the total of the cell's, the drivers' and the load's supplies.

| Figure | 20 ns | Ratio to kitfa | 1 us | Ratio to kitfa |
|---|---|---|---|---|
| Mean energy per transition (fJ) | 113 | 2.14 | 205 | 3.77 |
| Worst energy per transition (fJ) | 316 | 2.43 | 719 | 5.48 |
| Worst Cout delay to a full-swing level (ps) | 3783 | 11.89 | 3807 | 11.85 |
| Transitions whose Cout does not settle | 0 | - | 0 | - |
| Lowest high at the pins (V) | 0.755 | - | 0.894 | - |
| Highest low at the pins (V) | 0.407 | - | 0.270 | - |

The mean leakage over the 8 input states is 1.98 nW (3.00 of `kitfa`'s), with 5.87 nA drawn by the load. The cell covers 18.14 um2 (0.38 of `kitfa`'s), and 43.55 um2 (0.92) with its 2 restoring stages.
<!-- End of the study section. -->

## Notes

The Liberty delays come from ideal ramps, which are optimistic for a weak driver, because X, Y and Cin load their drivers through pass devices (see the pin capacitances above). The study benches therefore drive the cell with kit buffers. The tables describe the cell alone, so the input capacitance of `reaxt_rinv_1` (14 fF) belongs to the load of every output.
