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
| Input inverter | `XNXB`, `XPXB` | XB = NOT X |
| First XNOR | `XNI`, `XPI` | I = Y ? X : XB: an NMOS gated by Y passes X, a PMOS gated by Y passes XB |
| Inverter of I | `XNIB`, `XPIB` | IB = NOT I |
| Sum XNOR | `XNS`, `XPS` | Sum = Cin ? I : IB: an NMOS gated by Cin passes I, a PMOS gated by Cin passes IB |
| Carry multiplexer | `XNC`, `XPC` | Cout = I ? X : Cin: an NMOS gated by I passes X, a PMOS gated by I passes Cin |

Every NMOS (`sg13_lv_nmos`) is 0.64 um wide and every PMOS (`sg13_lv_pmos`) 1.0 um wide, all 0.13 um long. After 010 to 110 the multiplexer's NMOS passes X under a gate that is itself a passed high, so Cout loses two thresholds and creeps up for microseconds (design review, finding 1).

## Layout

The cell is 10 sites wide, 4.80 um by 3.78 um (18.14 um2), 0.38 times the 47.2 um2 of the kit reference adder `kitfa`. The gates stand in five poly columns, X, Y, IB, Cin and I from the left: the XNOR, the carry multiplexer, the sum XNOR and the inverter of I.

| Row | Diffusion islands |
|---|---|
| NMOS | Y X I Y X, then Cout IB Cin, then Sum Cin I, then IB I VSS |
| PMOS | VDD X IP Y I, then X IB Cout, then Sum Cin IB I VDD |

The XNOR's NMOS pair and the carry, sum and inverter NMOS share no node with one another, so three diffusion breaks are the fewest, and the devices alone need 4.60 um, over 9 sites. In the XNOR the link from the X source to the X column crosses the link between the two drains of I. Carrying I round the X contact in Metal1, as AXA2 does, needs three tracks between the rows and, with 0.13 um gates, a first gap of 0.765 um, which would make the cell 11 sites wide. I therefore takes one Metal2 jumper, from a Via1 on each drain of the XNOR, on the sum XNOR's NMOS source and on a landing on the inverter's column, and the LEF lists it under OBS. The jumper runs level with the landing, above the X, Cin and Cout pins, which stay free below it. The carry multiplexer follows the XNOR, so that X runs on from its NMOS source along the upper track to the multiplexer's PMOS without crossing a strap from row to row, and Cout runs on the lower track beneath it. Cin rises from its NMOS source beside the Cout strap to a pad of the Cin column that passes under the Sum strap, for which the gap before the Cin column is held at 1.085 um, against 0.89 um for a plain break. IB reaches its column over the top track from a pad that runs past the Cout strap, which keeps its run along the VDD rail under the 1 um of M1.e; a longer run would need the top track 0.22 um from the rail, and the NWell enclosure of the PMOS leaves no room to lower it. Pin shapes are at least 0.21 um wide.

The cell is tapless. Place `reaxt_tap_1` within 20 um (LU.a and LU.b) of it in every row.

## Operation

Drive the cell's outputs into `reaxt_rinv_1`, which turns the passed levels back into full-swing logic, and read them 1 us after the inputs change. No restoring inverter reads the cell at 20 ns at any corner, because the 010 to 110 and 100 to 110 transitions do not reach a level above any trip point in that time (schematic walk, `doc/study/walk_summary.md`).

| Condition | Range |
|---|---|
| Vector time | 1 us (`step_ns = 1000`) |
| Corners | tt (1.2 V, 25 C) and ss (1.08 V, 125 C) |
| Outside the range | cold ss (1.08 V, -40 C): the walk finds a lowest high of 0.450 V against a highest low of 0.732 V at 1 us, so no trip point reads it |

## Sign-off

The sign-off figures come from `signoff run signoff/reaxt.toml` on the layout that `make cells` draws.

| Check | Result |
|---|---|
| drc, abutment | no violation, alone between taps and beside kit cells in both flips |
| lvs | 10 devices and 7 ports match the schematic `cells/reaxt_fa10_1/reaxt_fa10_1.spice` |
| pex | 5.64 fF of wiring capacitance |
| lef, original | pass |
| logic | all 64 transitions of the cyclic sequence agree with the Verilog model at tt and ss, with signoff's 2 fF load on each output, the levels below, and the vector time that the Liberty gives at that load (at least 1 us) |
| spec | the window margins below |
| liberty, arcs | pass at tt and ss: every delay and slew that signoff simulates again lies within its bound, and so do the pin capacitances, leakage states and energies |

The levels below were read by `python -m reaxt.study.logic_levels reaxt_fa10_1` from signoff's logic bench as it ran before the cell had a Liberty file, with 1 us per vector and `reaxt_rinv_1` and four `sg13g2_inv_1` on each output, 900 ns into each vector. The stated pair is the highest 0 rounded up and the lowest 1 rounded down to 10 mV over both corners.

| Output | Corner | Highest 0 (V) | Where | Lowest 1 (V) | Where | Stated levels (V) |
|---|---|---|---|---|---|---|
| Sum | tt | 0.288 | 100 > 101 | 0.880 | 110 > 111 | 0.29, 0.80 |
| Sum | ss | 0.236 | 111 > 101 | 0.807 | 101 > 111 | 0.29, 0.80 |
| Cout | tt | 0.514 | 110 > 100 | 0.679 | 100 > 110 | 0.52, 0.65 |
| Cout | ss | 0.397 | 110 > 100 | 0.654 | 100 > 110 | 0.52, 0.65 |

## Window and readout yield

The restoring inverter's window is a specification row of the project's own bench, `benches/window/reaxt_fa10_1.sp`. The bench drives the cell from kit buffers through 010, 110, 100, 110, 111 and 100, which holds every transition that sets the highest low or the lowest high of the schematic walk at 1 us. It reads each level 1 us after its transition and finds the trip point of the same sample's inverter. The margin on each side must be at least three joint sigmas, that is, the mean less three sigmas of the per-sample margin must stay above zero. The study runs the same bench with seeds 1 to 10 (`python -m reaxt.study.window`, `doc/study/window.md`), and its figures equal signoff's.

| Corner | High margin mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Low margin mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Readout yield at 1 us |
|---|---|---|---|---|---|---|---|
| tt | 107.0 | 11.5 | 72.7 | 78.0 | 5.1 | 62.8 | 10 of 10 samples |
| ss | 136.8 | 10.5 | 105.2 | 143.1 | 4.5 | 129.5 | 10 of 10 samples |

The readout yield is the share of mismatch samples in which the inverters read every one of these transitions right. Ten samples can show a yield below 100 % but cannot bound the yield near 100 %. The mean less three sigmas from ten samples is an estimate, not a bound.

<!-- Generated by python -m reaxt.characterise.sheet from the committed Liberty; do not edit this section. -->
## Timing and energy

The figures below are read from `lib/tt/reaxt_pt_typ_1p20V_25C.lib` and `lib/ss/reaxt_pt_slow_1p08V_125C.lib` at an input slew of 60 ps and a load of 5 fF on every output. Delays and slews use the thresholds of the cell's library (`doc/library.md`), and the internal energy is that of one edge.

| Arc | Sense | Rise at tt (ns) | Fall at tt (ns) | Rise at ss (ns) | Fall at ss (ns) | Rise energy at tt (fJ) | Fall energy at tt (fJ) |
|---|---|---|---|---|---|---|---|
| X to Sum | non unate | 0.5684 | 1.208 | 1.116 | 2.777 | 72.17 | 35.61 |
| Y to Sum | non unate | 0.5418 | 1.009 | 1.07 | 2.228 | 65.44 | 50.3 |
| Cin to Sum | non unate | 0.1783 | 1.053 | 0.3351 | 2.278 | 45.35 | 41.22 |
| X to Cout | positive unate | 112.5 | 0.1693 | 88.22 | 0.3193 | 58.79 | 7.012 |
| Y to Cout | positive unate | 113 | 96.91 | 88.77 | 62.34 | 31.44 | 20.74 |
| Cin to Cout | positive unate | 0.07317 | 0.1547 | 0.114 | 0.321 | 26.77 | 2.736 |

| Pin | Capacitance at tt (fF) | Capacitance at ss (fF) | Input slews, `max_transition` (ns) |
|---|---|---|---|
| X | 9.273 | 9.247 | 0.01 to 200 |
| Y | 2.394 | 2.357 | 0.01 to 200 |
| Cin | 4.241 | 4.314 | 0.01 to 200 |

| Output | `max_capacitance` (fF) | `max_transition` (ns) | Slowest slew at `max_capacitance`, tt and ss (ns) |
|---|---|---|---|
| Sum | 20 | 4000 | 128.2 and 131.6 |
| Cout | 20 | 4000 | 1443 and 840.5 |

The mean leakage over the input states is 1475 pW at tt and 3212 pW at ss.
<!-- End of the generated section. -->

<!-- Generated by python -m reaxt.study.results from the study benches; do not edit this section. -->
## Study figures at tt

These figures come from the study benches (`doc/study/results.md`), which walk all 64 transitions on the extracted netlist at tt (mos_tt, 1.2 V, 25 C) with kit buffers as drivers, `reaxt_rinv_1` on every reduced-swing output and four `sg13g2_inv_1` after it. `kitfa` is the kit's full adder in the same bench. The energy is the total of the cell's, the drivers' and the load's supplies.

| Figure | 20 ns | Ratio to kitfa | 1 us | Ratio to kitfa |
|---|---|---|---|---|
| Mean energy per transition (fJ) | 120 | 2.27 | 587 | 10.79 |
| Worst energy per transition (fJ) | 384 | 2.96 | 5563 | 42.38 |
| Worst Cout delay to a full-swing level (ps) | 3821 | 12.01 | 332499 | 1035.10 |
| Transitions whose Cout does not settle | 8 | - | 0 | - |
| Lowest high at the pins (V) | 0.474 | - | 0.688 | - |
| Highest low at the pins (V) | 0.722 | - | 0.504 | - |

The mean leakage over the 8 input states is 4.11 nW (6.22 of `kitfa`'s), with 32.5 nA drawn by the load. The cell covers 19.96 um2 (0.42 of `kitfa`'s), and 45.36 um2 (0.96) with its 2 restoring stages.
<!-- End of the study section. -->

## Notes

The Liberty delays come from ideal ramps, which are optimistic for a weak driver, because X and Cin load their drivers through pass devices (see the pin capacitances above). The study benches therefore drive the cell with kit buffers. The tables describe the cell alone, so the input capacitance of `reaxt_rinv_1` (14 fF) belongs to the load of every output.
