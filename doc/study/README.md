# Study of the REAXT adders

The study measures the four REAXT adders beside `kitfa`, a full adder made of the kit's own cells. It walks every adder through every ordered pair of input vectors, first as a transistor-level schematic and then as the netlist extracted from its layout, with kit buffers driving it, the restoring inverter and kit inverters loading it, and each of these on a supply of its own. From the same waveforms it reads the energy of every transition, the level of every output, the Cout delay and, at the operating point of every input state, the leakage. It also recomputes the truth tables and total error distances, and places the restoring inverter's trip point under mismatch.

## Cells

The circuits are reconstructed from the text, the equations and Table 1 of "Approximate XOR/XNOR-based Adders for Inexact Computing" (Section III), because the paper's figures are not available. Every NMOS is an `sg13_lv_nmos` and every PMOS an `sg13_lv_pmos`.

| Cell | Paper's name | Sum | Cout | Devices | Ports |
|---|---|---|---|---|---|
| `reaxt_fa10_1` | accurate adder | XNOR(XNOR(X, Y), Cin) | XNOR(X, Y) ? X : Cin | 10 | X Y Cin Sum Cout VDD VSS |
| `reaxt_axa1_1` | AXA1 | Cin | (X xor Y) ? NOT Cin : X | 8 | X Y Cin Cout VDD VSS |
| `reaxt_axa2_1` | AXA2 | XNOR(X, Y) | XNOR(X, Y) ? X : Cin | 6 | X Y Cin Sum Cout VDD VSS |
| `reaxt_axa3_1` | AXA3 | XNOR(X, Y) AND Cin | XNOR(X, Y) ? X : Cin | 8 | X Y Cin Sum Cout VDD VSS |
| `kitfa` | kit reference | X xor Y xor Cin | (X xor Y) ? Cin : X | 32 | X Y Cin Sum Cout VDD VSS |

In the three XNOR-based cells, the 4-transistor XNOR is two NMOS, one gated by X that passes Y and one gated by Y that passes X, and two PMOS in series from VDD, gated by X and Y. Its only degraded level is the high at X = Y = 1. AXA2 and AXA3 select the carry with the XNOR output, an NMOS passing X and a PMOS passing Cin. AXA2 uses the XNOR output itself as Sum, and AXA3 forms Sum with an NMOS gated by the XNOR output that passes Cin and a PMOS gated by it that passes VSS. Every device of AXA2 and AXA3 is 0.5 um long, because the lv NMOS threshold falls with channel length from its value at 0.13 um, so that the carry high that passes two NMOS thresholds at X = Y = 1 still reaches the restoring inverter on slow silicon at 25 C. The accurate adder inverts the XNOR output I into IB, forms Sum with a second XNOR selected by Cin between I and IB, and selects the carry with IB (an NMOS passing Cin and a PMOS passing X), so that none of its levels passes two thresholds. Its devices are 0.13 um long, every NMOS 0.64 um and every PMOS 1.0 um wide, as in AXA2 and AXA3. AXA1 keeps the paper's XOR of an inverter and two pass devices and the carry multiplexer into an output inverter. Its NMOS are 0.96 um wide, the most that the row holds, and its PMOS 1.0 um but the output inverter's 0.4 um, which places the output inverter's trip point between the levels of its input at 20 ns. AXA1 has no Sum pin, because its Sum is the Cin net, and the benches read its Sum there. The loads on AXA1's Sum therefore sit on the Cin pin, and their charge is paid by the Cin driver.

The outputs of fa10, AXA2 and AXA3 pass through pass devices and do not reach the rails, so each of them is read through `reaxt_rinv_1`. AXA1's Cout and every output of `kitfa` swing from rail to rail.

## Kit reference adder

`kitfa` is a layout of its own, drawn by `python -m reaxt.reference` from `reference/kitfa/layout.py` into `build/reference/kitfa.gds`. Its top cell places two `sg13g2_xor2_1` and one `sg13g2_mux2_1` of the kit's cell GDS by reference, abutted in one row, so that the three kit cells share their rails and keep their own names and shapes. P runs in Metal1 from the first XOR's output to the second XOR's A pin, and in Metal2 on to the multiplexer's S pin. X runs in Metal2 from the first XOR's A pin to the multiplexer's A0 pin, and Cin runs in Metal2 from the second XOR's B pin to A1. The wire widths, spacings and via enclosures come from the rule table, and the pin positions from the kit's cell LEF. The row is 12.48 um by 3.78 um (47.17 um2), and its schematic is `reference/kitfa/kitfa.spice`.

`make kitfa` draws it and runs `signoff extract signoff/kitfa.toml kitfa`, which extracts it as the REAXT cells are extracted, matches it with its schematic and writes `build/extracted/kitfa.spice`. In the run that added it (signoff 1.6c), that netlist held 14.46 fF of wiring capacitance, of which 3.65 fF touches P and 3.45 fF touches X. These figures include the kit cells' own inner wiring, as the REAXT cells' figures include theirs. `make kitfa-check` runs signoff's drc, lvs, pex, original and logic checks on `kitfa`. This is a partial run, because `kitfa` has no LEF and no Liberty, and CI runs it before the study.

## Schematic walk

Ideal PWL sources drive three kit `sg13g2_buf_1` buffers on their own supply, and each buffer reaches its cell pin through a 0 V source (`VPX`, `VPY`, `VPCIN`), so that the pin current can be measured. Each output (the Cin net for AXA1's Sum) drives four `sg13g2_inv_1` loads on a third supply. The deck template is `benches/study/walk.sp`.

The inputs follow the cyclic order-2 de Bruijn sequence over the 8 vectors (named X Y Cin), which holds each of the 64 ordered pairs exactly once per lap, the 8 self-transitions included. The transient starts on the sequence's last vector, so the first transition is the wrap pair 111 to 000. Each vector is held 1 us, and every output and the first load inverter's output are read 20 ns and 1 us after each transition.

A transition reaches a valid level at a read time when the first load inverter's output of every output lies within 10 % of the supply of the rail that it must reach (at most 0.1 VDD for an output that should be high, at least 0.9 VDD for one that should be low). The expected level comes from the cell's function in the table above.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| tt | `mos_tt` | 1.2 V | 25 C |
| ss | `mos_ss` | 1.08 V | 125 C |
| ss_cold | `mos_ss` | 1.08 V | -40 C |

Every ngspice run goes through `reaxt/spice.py`. It runs the deck in its own folder under `build/` with a copy of the kit's `.spiceinit`, sets `PDK=ihp-sg13g2` and one thread itself, and fails on a non-zero exit, on any printed error, on a failed measure and on an ignored netlist line. Every deck carries a step limit (`stop after N` time points), and a run that reaches it fails.

The walk and the study benches integrate with Gear's method at a relative tolerance of 1e-5 and a step ceiling of 10 ns, or a twentieth of the vector period where that is shorter. The trapezoidal rule rings in the supply currents at large steps, and it moved levels. In a 1 us walk of fa10 at tt, no level lies more than 5 mV from a run at a tolerance of 1e-6 and a 0.2 ns ceiling, where the trapezoidal rule at a 1 ns step was up to 48 mV off. In a 6 us stretch of fa10's study bench at tt, every energy lies within 1 % of a run at a 0.1 ns ceiling.

## Study benches

Each study bench takes one cell's extracted netlist through the same cyclic sequence, once, at one corner and one vector period (20 ns or 1 us). The deck template is `benches/study/transitions.sp`, and `python -m reaxt.study.results` writes one deck for each of the 5 cells, 3 corners and 2 periods.

| Part | Supply | Holds |
|---|---|---|
| Cell | `VDD` | the netlist that `signoff extract` writes (`build/extracted/CELL.spice`) |
| Drivers | `VDDB` | three kit `sg13g2_buf_1`, each reaching its pin through a 0 V source |
| Unloaded drivers | `VDDU` | three more `sg13g2_buf_1` driven by the same sources, with nothing on their outputs |
| Load | `VDDL` | `reaxt_rinv_1` on every reduced-swing output, and four `sg13g2_inv_1` on every full-swing output or restoring stage |

The bench writes the pins, the outputs, the restoring stages' outputs and the current of every supply and pin source with `wrdata`, and `reaxt/study/waveform.py` reads that file. A file that is empty, holds a value that is not a number, a row of the wrong length or a time that does not rise, or lacks a vector, stops the study with a plain message.

| Figure | Definition |
|---|---|
| Energy per transition | For each of the 64 transitions, the energy drawn from each supply over the period that starts at the transition's source edge: the cell's (`VDD`), the drivers' (`VDDB` less `VDDU`), the load's (`VDDL`, which carries the restoring stages' crowbar current) and their total. The mean and the worst case (the greatest) of each are reported. |
| Output swing | Every output's level at the end of the period, at the adder's pin and after the restoring stage, with the lowest high and the highest low |
| Cout delay | From the 50 % crossing of the last input pin that changes to Cout's last 50 % crossing in the period, at the pin and after the restoring stage, for every transition in which Cout changes. The mean and the worst of rises and of falls are reported, and every transition whose Cout does not end on the right side of 50 %, or ends there without crossing, is listed with its reason. |
| Leakage | At the DC operating point of each of the 8 input states, the cell's supply power plus V times I at each input pin, with the load supply's current beside it. The mean and the greatest are reported. |

The energy report (`reaxt/study/energy.py`) checks that its table holds each of the 64 transitions of the walk exactly once, and its worst case is the greatest energy, the first in the walk's order on a tie. A copy with the worst case taken as the least is the planted fault `energy_worst_minimum`, which signoff's faults check holds to `tests/test_energy.py`.

The leakage deck holds 8 copies of the bench, one for each input state, each with its own cell and load supplies, and takes one operating point.

### Second readings

`python -m reaxt.study.crosscheck` reads each kind of figure a second way after the benches have run, writes `doc/study/crosscheck.md` and fails when one differs by more than its limit.

| Figure | Second reading | Limit |
|---|---|---|
| Energy | The same bench with `benches/study/energy_probe.spice` in the adder's place, a kit buffer from X that charges 200 fF and four `sg13g2_inv_1` on Cout, against C V^2 with the inverters' input capacitance from the kit's typical Liberty. The fall of X must draw less than 10 % of C V^2 from the cell supply. | 10 % |
| Level | `benches/study/axa2_two_step.sp`, AXA2 stepped alone from 101 through 010 to 110 with its restoring stages, read by ngspice's own measure at the end of the period, against the bench's levels after 010 to 110 at 1 us | 20 mV |
| Leakage | The transient's power into `kitfa` at the end of each self-transition's 1 us period, against the operating point of the same state | 20 % |
| Cout delay | `benches/study/axa1_lone_walk.sp`, AXA1 stepped alone through 111, 010, 010, 011 and 010 at 20 ns with the bench's drivers and loads, read by ngspice's own trig and targ measures, against the bench's delays after 010 to 011 (a fall) and 011 to 010 (a rise) | 10 % |

The pin energy check below (`python -m reaxt.study.pin_energy`) reads the drivers' energy a second way, on a 5 fF capacitor. The Cout delay is also set beside the tt Liberty of AXA1 at the bench's Cin slew and load, without a gate, because the Liberty's tables come from straight ramps after the characteriser's own input history.

## Window of the restoring inverter

The window study places `reaxt_rinv_1` against the levels of the three XNOR adders on their extracted netlists, with the kit's mismatch models on every device of the bench, the adder, its restoring inverters and their loads alike. Each adder drives `reaxt_rinv_1` and four `sg13g2_inv_1` on every output from kit buffers, through only the transitions that set the highest low and the lowest high of the schematic walk at 1 us. The bench is generated into `benches/window/CELL.sp` by `python -m reaxt.study.window --decks`, and the signoff configuration's benches `window_fa10`, `window_axa2` and `window_axa3` run exactly these files.

Each run reads every level 1 us after its transition and then finds the trip point of the inverter on that output by shifting the inverter's input through a 0 V series source, so that the level and the trip point come from one sample. It prints the least high margin, the least low margin and whether every read was right.

Every transient runs once. Signoff's spec check runs the mismatch samples, 10 at tt and 10 at ss with seeds 1 to 10, and the study reads their figures from signoff's run folder instead of simulating them again. The study simulates only what signoff does not run: one nominal run of each bench at each of tt, ss and ss_cold, and then `reaxt_rinv_1` beside `sg13g2_inv_1` on the weakest nominal levels at each of these corners. Run it after a full `signoff run`:

```
signoff extract signoff/reaxt.toml reaxt_fa10_1 reaxt_axa2_1 reaxt_axa3_1 reaxt_rinv_1
signoff run signoff/reaxt.toml
python -m reaxt.study.window --signoff build/signoff/reaxt
```

| Figure | Source |
|---|---|
| Mean, sigma and mean less three sigmas of each margin, Cout trip point and readout yield at tt and ss | read from `spec/BENCH/CORNER_sample_N/run.log` in the signoff folder |
| Weakest passed levels, and the trip point and static current of both inverters | the study's own runs |
| Nominal margins at tt, ss and ss_cold | the study's own runs |

| Option | Default | Meaning |
|---|---|---|
| `--signoff DIR` | `build/signoff/reaxt` | folder of a full signoff run |
| `--samples N` | 10 | samples wanted at each of tt and ss |
| `--workers N` | the CPUs this process may use | workers for the study's own runs |
| `--cells CELL ...` | the three XNOR adders | cells to study |

Signoff names each sample folder by its seed, and with its default seed it draws seeds 1 to N, the seeds that the study used when it ran the samples itself. Signoff's ss corner also selects the kit's worst-case resistor and capacitor models, and the bench holds no kit resistor or capacitor, so its samples run at the study's ss conditions.

Before it simulates, the study checks signoff's run and stops with exit code 2 and a message in any of these cases:

- The signoff folder or its `report.json` is missing, `report.json` says that the spec check did not run, or it has no item for a window row or one that signoff could not run.
- The bench's folder does not hold exactly the samples 1 to N at tt and ss, or a sample lacks its `run.sp` or `run.log`.
- A sample's `run.sp` runs another seed, corner or deck than the committed bench at that corner and seed.
- A sample's `cells.spice` holds another netlist of the adder or of `reaxt_rinv_1` than `build/extracted`, which the study's own runs use.
- A log holds an ngspice error, lacks a figure, or prints a figure that is not a number.

The document names the signoff folder, signoff's version, its verdict and the status of each window row, and the ngspice version of the study's own runs. Signoff's sample logs do not print the ngspice version. The command prints the core-seconds of its own runs, 119 core-seconds with ngspice-45 in the run of `make study` on 8 workers that the study's results below come from.

`make study` runs it after the schematic walk, and `.ci/run` runs `make study` after `signoff run`.

## Ring oscillators

Each ring oscillator of the shuttle core is simulated on the extracted netlists of its cells by `python -m reaxt.study.rings` (`make rings`), with the stage counts and senses of `reaxt/shuttle/rings.py`, which also generate the core's Verilog. A ring is eight stages with X tied low and Y tied high, so that each stage carries Cin to Cout, a `reaxt_rinv_1` after every reduced-swing Cout, and a `sg13g2_nand2_1` enable in the loop. The ring and its kit tie cells sit on a supply of their own, and the divider's first `sg13g2_dfrbp_1`, which loads the NAND output as it does in the core, sits on the core supply.

| Figure | Definition |
|---|---|
| Period | The mean time between rising edges of the NAND output over three cycles, after the first cycle that follows the enable |
| Delay per stage | The period less the NAND's own delays in both senses, divided by twice the stage count. A reduced-swing stage includes its restoring stage. |
| Energy per cycle | The energy drawn from the ring's supply over the measured cycles, divided by their count |
| Pad frequency | The ring's frequency divided by 256, the divider's ratio |

Each ring runs at tt, ss and cold ss for a simulated time set for it and the corner. A ring that does not make its cycles in that time is listed with its edges, never dropped. At tt, each ring's delay per stage is compared with a second figure, the study bench's mean Cout delay after 010 to 011 and 011 to 010 for an adder, and the tt Liberty at the ring's own slew and load for `reaxt_rinv_1`, and a ring outside a factor of 2 is a listed miss. The command writes `doc/study/rings.md`, the ring section of `doc/study/results.md` and the oscillator table of `doc/shuttle.md`, and it needs the study benches' results, so `make rings` runs after `make study`.

In the run of `make rings` on 8 workers on the working tree that redrew the adders on top of commit 7f1ccb8 (ngspice-45), the 18 runs took 707 core-seconds. Every ring starts at tt, ss and cold ss, and the divider's first flip-flop follows each of them. At tt the periods are 30.8 ns (fa10), 2.7 ns (AXA1), 44.4 ns (AXA2), 45.7 ns (AXA3), 2.2 ns (`kitfa`) and 13.6 ns (`reaxt_rinv_1` alone), and every delay per stage lies within 0.67 to 1.02 of its second figure. A stage of fa10 with its restoring stage takes 15 times as long as a stage of `kitfa`, one of AXA2 or AXA3 21 to 22 times, and one of AXA1 1.3 times. At cold ss the reduced-swing rings run at periods of 99 to 166 ns and the AXA1 ring at 348 ns.

## Running the study

`make study` runs the commands below in this order, after `make cells` and `make kitfa`. The window study and the results read signoff's run folder, so run the whole of `signoff run signoff/reaxt.toml` first, as `.ci/run` does.

| Command | Writes |
|---|---|
| `signoff extract signoff/reaxt.toml reaxt_fa10_1 reaxt_axa1_1 reaxt_axa2_1 reaxt_axa3_1 reaxt_rinv_1` | `build/extracted/CELL.spice` |
| `python -m reaxt.study.walk` | `build/study/walk.json`, `doc/study/walk/CELL_CORNER.md` (all 64 transitions per cell and corner), `doc/study/walk_summary.md` |
| `python -m reaxt.study.truth report` | `doc/study/truth_tables.md` from `build/study/walk.json` |
| `python -m reaxt.study.window --signoff build/signoff/reaxt` | `doc/study/window.md` |
| `python -m reaxt.study.pin_energy` | `doc/study/pin_energy.md` |
| `python -m reaxt.study.results --signoff build/signoff/reaxt` | `build/study/benches.json`, `doc/study/results.md`, `doc/study/bench/CELL_CORNER_PERIOD.md` (all 64 transitions of each bench), `doc/study/energy_tt_20ns.svg` and `doc/study/energy_tt_1us.svg`, and the study section of each adder's datasheet |
| `python -m reaxt.study.crosscheck` | `doc/study/crosscheck.md` |

`make rings` (`python -m reaxt.study.rings`) follows `make study`, as the previous section describes.

Every command that runs ngspice takes `--workers N`, by default the number of CPUs that it may use (`nproc`), and prints its core-seconds. No document names the worker count, and every run is single-threaded, so the documents are the same on any count. The results read each REAXT cell's area from the figures of signoff's report, and `kitfa`'s from the sizes of its kit cells in the kit's cell LEF.

In the 2-core CI run given under Continuous integration in the top-level guide, `make kitfa-check` and `make study` took 589 s together on 2 workers, and `make rings` 302 s.

The plots keep their text as text and carry no date, creator or version. matplotlib is pinned to one version in `pyproject.toml`, so a regenerated plot equals the committed one byte for byte.

To check one netlist against its cell's truth table, run a timed walk at a single vector time:

```
python -m reaxt.study.truth check reaxt_axa1_1 --netlist cells/reaxt_axa1_1/reaxt_axa1_1.spice --corner tt --step-ns 20
```

The check instantiates the subcircuit by the port names of its `.subckt` line, so an extracted netlist with its ports in another order works. It prints every transition that passes or fails and every mismatching row. It exits with 0 when all 64 transitions read the cell's table through the first load inverter, with 1 on any mismatch and with 2 when it cannot run.

## Results

The figures below come from one run of `make study` with ngspice-45 on the working tree that redrew the adders on top of commit 7f1ccb8, at the corners named in each table. The generated files hold the full tables.

### The adders beside kitfa

At tt with each vector held 20 ns, the study benches give the figures below (`doc/study/results.md`, which also holds 1 us, ss and cold ss). The ratios divide by `kitfa`'s figure. The Cout delay is read after the restoring stage for fa10, AXA2 and AXA3 and at the pin for AXA1 and `kitfa`, and its worst case is taken over the transitions that settle.

| Cell | Mean energy (fJ) | Ratio | Worst energy (fJ) | Ratio | Worst Cout delay (ps) | Ratio | Cout not settled | Lowest high (V) | Highest low (V) |
|---|---|---|---|---|---|---|---|---|---|
| `reaxt_fa10_1` | 113 | 2.14 | 316 | 2.43 | 3783 | 11.89 | 0 | 0.755 | 0.407 |
| `reaxt_axa1_1` | 39.33 | 0.74 | 119 | 0.92 | 1230 | 3.86 | 0 | 1.197 | 0.000 |
| `reaxt_axa2_1` | 98.99 | 1.87 | 442 | 3.40 | 18031 | 56.66 | 0 | 0.632 | 0.430 |
| `reaxt_axa3_1` | 132 | 2.50 | 627 | 4.82 | 13492 | 42.40 | 0 | 0.630 | 0.430 |
| `kitfa` | 52.91 | 1.00 | 130 | 1.00 | 318 | 1.00 | 0 | 1.200 | 0.000 |

Only AXA1 costs less energy than `kitfa`, 0.74 of it on average at 20 ns and 0.97 at 1 us. The reduced-swing cells draw little from their own supply (3.7 to 25 fJ on average, against `kitfa`'s 36 fJ), but their passed levels hold `reaxt_rinv_1` between its rails, and the load supply pays that crowbar current: 77 to 110 fJ per transition at 20 ns and 156 to 261 fJ at 1 us. At 20 ns every Cout settles after the restoring stage at tt, and at ss all but 4 of AXA2's. With their two restoring stages, they cover 0.85 to 0.96 of `kitfa`'s area (`doc/study/results.md`, Area).

### Truth tables and total error distances

Each circuit gives exactly the rows of Table 1. Two of the equations printed in Section III do not.

| Cell | Output | Printed equation | Rows where it differs from Table 1 | Cell follows |
|---|---|---|---|---|
| AXA1 | Cout | equation 3 | 000, 001 and 010 | Table 1 and its circuit, Cout = (X xor Y) ? NOT Cin : X |
| AXA3 | Sum | equation 6 | 000, 010, 100 and 110 | Table 1, Sum = XNOR(X, Y) AND Cin |

| Cell | Paper states | Equations as printed | Table 1 | Circuit |
|---|---|---|---|---|
| `reaxt_fa10_1` | none | 0 | 0 | 0 |
| `reaxt_axa1_1` | 4 | 8 | 4 | 4 |
| `reaxt_axa2_1` | 4 | 4 | 4 | 4 |
| `reaxt_axa3_1` | 2 | 2 | 2 | 2 |

The paper's totals of 4, 4 and 2 agree with Table 1 and with the circuits. Equation 6 as printed also totals 2 although it differs in four rows, so a total error distance alone cannot tell the two functions apart. The pass marks of every truth-table check are the circuits' tables, kept in `reaxt/study/truth.py`. Table 1 is transcribed in `reaxt/study/table1.csv`.

Read at 1 us, the walks reproduce every cell's table at tt and ss. At ss_cold, those of fa10 and AXA1 do.

### Transitions without a valid level

| Cell | tt, 20 ns | tt, 1 us | ss, 20 ns | ss, 1 us | ss_cold, 20 ns | ss_cold, 1 us |
|---|---|---|---|---|---|---|
| `reaxt_fa10_1` | 0 | 0 | 0 | 0 | 25 | 0 |
| `reaxt_axa1_1` | 0 | 0 | 0 | 0 | 7 | 0 |
| `reaxt_axa2_1` | 4 | 0 | 4 | 0 | 4 | 4 |
| `reaxt_axa3_1` | 5 | 0 | 1 | 0 | 6 | 6 |

In fa10 no level passes two thresholds, and every transition is valid at 20 ns at tt and ss. In AXA2 at tt and ss, Cout is not valid at 20 ns after 010 and 100 to 110 and to 111, and in AXA3 after 010 and 100 to 110 at tt and 100 to 110 at ss, where a high has passed two NMOS thresholds (0.56 to 0.62 V). AXA3's Sum fails in the same way after 011, 100 and 101 to 111 at tt. By 1 us every transition is valid at tt and ss.

At ss_cold, fa10's levels sit close to the load inverter's trip point at 20 ns, so 25 of its transitions are not valid then, and all are by 1 us. AXA2's and AXA3's highs that have passed two NMOS thresholds are still 0.52 V or lower after 1 us, so they stay invalid into 110 and 111.

AXA1 fails only at ss_cold, read at 20 ns, where Cout has not risen after the moves from 000, 001 and 011 to 110 and 111 (0.53 V), because N is XB passed low by a PMOS and the narrow output PMOS puts the inverter's trip point low, and has not fallen after 111 to 011 (0.79 V), where N is Cin passed by an NMOS under a passed-high gate. It is valid at 1 us. The single-time check with 20 ns per vector also fails 010 to 011 and 011 to 011 at ss_cold, because the previous vector was held only 20 ns.

### Passed levels

The lowest passed high is the lowest voltage of any output that should be high, over all 64 transitions, and the highest passed low is the highest voltage of any output that should be low. The restoring inverter's trip point must lie between them.

| Cell | Corner | Lowest high at 20 ns (V) | Highest low at 20 ns (V) | Lowest high at 1 us (V) | Highest low at 1 us (V) |
|---|---|---|---|---|---|
| `reaxt_fa10_1` | tt | 0.770 | 0.388 | 0.900 | 0.264 |
| `reaxt_fa10_1` | ss | 0.665 | 0.354 | 0.831 | 0.204 |
| `reaxt_fa10_1` | ss_cold | 0.531 | 0.543 | 0.654 | 0.400 |
| `reaxt_axa1_1` | tt | 1.197 | 0.000 | 1.200 | 0.000 |
| `reaxt_axa1_1` | ss | 1.077 | 0.000 | 1.080 | 0.000 |
| `reaxt_axa1_1` | ss_cold | 0.526 | 0.786 | 1.080 | 0.000 |
| `reaxt_axa2_1` | tt | 0.614 | 0.414 | 0.863 | 0.298 |
| `reaxt_axa2_1` | ss | 0.564 | 0.376 | 0.879 | 0.222 |
| `reaxt_axa2_1` | ss_cold | 0.438 | 0.520 | 0.517 | 0.387 |
| `reaxt_axa3_1` | tt | 0.622 | 0.414 | 0.870 | 0.298 |
| `reaxt_axa3_1` | ss | 0.577 | 0.376 | 0.889 | 0.222 |
| `reaxt_axa3_1` | ss_cold | 0.383 | 0.520 | 0.520 | 0.387 |

Where the lowest high lies below the highest low, no trip point separates the levels at that read time. That is the case for fa10, AXA2, AXA3 and AXA1 at ss_cold at 20 ns. At every other corner and read time a trip point exists, though the restoring stage's own delay decides whether it is read in time (`doc/study/results.md`).

### Pin energy of a driver

The deck `benches/study/pin_energy.sp` drives a 5 fF capacitor from a kit `sg13g2_buf_1` on its own supply through a 0 V source, with one rising and one falling edge at tt (`python -m reaxt.study.pin_energy`, ngspice-45).

| Quantity | Simulated (fJ) | Hand calculation (fJ) |
|---|---|---|
| V times I at the pin over the rise | 3.600 | 3.6 (C V^2 / 2) |
| V times I at the pin over the fall | -3.600 | -3.6 |
| Buffer supply over the cycle, less the same buffer unloaded | 8.018 | 7.2 (C V^2) |

V times I at the pin returns on the fall what it took on the rise, so it sums to zero over a cycle, while the buffer's supply pays C V^2 for the cycle (11 % more than the hand figure, spent inside the buffer). The study's energy must therefore count the drivers' own supply, not V times I at the pins. The test suite fails when a simulated value is more than 15 % off the hand calculation.

## Tests

The test files below cover the study. Each took the time given in one run on this machine, on the commit that added the study benches.

| File | Time | Covers |
|---|---|---|
| `tests/test_spice_env.py` | 3.5 s | the runner's environment and failures |
| `tests/test_study.py` | 31 s | the error distances and the transcribed Table 1, the truth-table check on the AXA1 schematic and on a copy with X and Cin exchanged (`tests/cases/study/axa1_swapped_x_cin.spice`), and the pin energy against C V^2 |
| `tests/test_walk.py` | 10 s | the de Bruijn sequence, the valid-level classifier and level pickers, the output parser, and one walk level against a second simulation |
| `tests/test_energy.py` | 1.0 s | the energy report: the greatest of unequal values in both orders, a tie, a missing, repeated or garbled transition, and empty or garbled waveform files (`tests/cases/study/waveform/`) |
| `tests/test_study_benches.py` | 5.2 s | the bench decks, the figures on hand-made waveforms, the summaries in both orders, the second readings just inside and past each limit, and the study's inputs, with one small leakage run in ngspice |
| `tests/test_plot.py` | 13 s | one plot rendered twice, also in a second process, and compared byte for byte, and every bad input to the plot |
| `tests/test_kitfa.py` | 2.8 s | `kitfa`'s GDS (three kit references, no kit shape copied) and its extracted wiring capacitance on P and X |
| `tests/test_window.py` | 27 s | the window margins, and a missing, garbled or foreign sample of signoff's run |

In the walk test, a hand-written deck (`tests/cases/study/axa2_lone_step.sp`) takes AXA2 alone through 101, 010 and 110 at tt, and its Sum and Cout 20 ns and 1 us after 010 to 110 must lie within 20 mV of the committed walk table. On the present cells they agree within 2 mV (Cout 0.613 V against 0.615 V at 20 ns). The full study is `make study`, not a test.
