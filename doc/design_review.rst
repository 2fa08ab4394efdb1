REAXT design review table
=========================

This table holds every finding of the plan's design review, the cases of the second review of the plan, and the faults found while building the first cells. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the part is not built yet, the row names its line in ``signoff/pending``, and the rule that the part must keep is written in ``doc/library.md``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - The carry multiplexer of fa10, AXA2 and AXA3 is selected by the XNOR output I, which is a passed high at X = Y = 1, so after 010 to 110 Cout loses a second threshold. A DC truth table still shows a valid 1.
     - blocks the release
     - The schematic walk of all 64 transitions at tt, ss and cold ss ran before any of these layouts. It confirmed the case and found a second one, a low passed by two PMOS devices into row 100. Both misread on slow silicon at 25 C, so the cells were redrawn (B12): no low passes two thresholds, and fa10 selects its carry with the full-swing IB. The carry high of AXA2 and AXA3 at X = Y = 1 still passes two NMOS thresholds, through 0.5 um devices. Truth tables come from timed walks only. The cells are read at 1 us through ``reaxt_rinv_1``, and the restored variants follow.
     - ``make study`` (``doc/study/walk_summary.md``, and the study benches on the extracted netlists in ``doc/study/results.md`` and ``doc/study/bench/``), ``tests/test_walk.py``, ``tests/test_study.py``, ``signoff run`` (logic at 1 us); open as ``plan:cell:restored_variants``
   * - 2
     - A keeper in the restoring inverter holds a PMOS-passed low above the trip point at cold ss, and a carry ring with keepers never starts.
     - wrong result
     - ``reaxt_rinv_1`` has no keeper. Its trip point is placed from the joint mismatch run of finding 11 (0.580 V at tt and 0.529 V at ss). The library reads the XNOR adders through it at 1 us, and the restored variants follow for 20 ns.
     - ``python -m reaxt.study.window`` (``doc/study/window.md``, trip point and static current at three corners); ``python -m reaxt.study.rings`` (``doc/study/rings.md``): the ``reaxt_rinv_1`` ring and the fa10, AXA2 and AXA3 rings, which restore every stage with it, and the AXA1 ring all start and are measured at cold ss
   * - 3
     - The kit's ``.spiceinit`` loads models from ``$PDK_ROOT/$PDK``, and this machine sets ``PDK=sky130A``, so ngspice cannot find the SG13G2 models.
     - blocks the release
     - Every ngspice run goes through ``reaxt/spice.py``, which sets ``PDK=ihp-sg13g2`` and one thread itself, and a missing ``PDK_ROOT`` is a plain error.
     - ``tests/test_spice_env.py`` (a deck run with ``PDK=nokit`` inherited, and one with ``PDK_ROOT`` unset)
   * - 4
     - A 65-word vector ring applies its first self-transition twice per lap.
     - degrades
     - The study walks the cyclic 64-vector de Bruijn sequence, each ordered pair once per lap. The shuttle core's vector source applies the same 64 words from reset, with no loading, and its lap is 64 clocks.
     - ``tests/test_walk.py`` (every pair once, a doubled pair and a 65-word ring fail), ``tests/test_shuttle.py`` (the source in Icarus; laps of 63 and 65 clocks and a repeated pair fail)
   * - 5
     - A rule lowered by less than the 5 nm grid, or on a rule that binds no edge, leaves the planted spacing fault passing DRC.
     - degrades
     - The planted fault lowers Act.b from 0.21 to 0.20 um, and a test shows that Act.b is the spacing between AXA1's diffusion islands.
     - ``tests/test_trace.py`` (lowered by 10 nm or more, binding in AXA1); faults ``act_b_lowered`` (drc) and ``act_b_lowered_table`` (rule-table test)
   * - 6
     - Counting only the cell's supply and inputs hides the crowbar current of the loads at degraded levels, and leakage from the supply alone misses the input pins' share.
     - wrong result
     - The energy bench will report the load's supply beside the cell's and compare totals. Case 1 of the second review changes how the inputs are counted.
     - open as ``plan:study:energy_per_transition`` and ``plan:study:leakage``
   * - 7
     - With all adders on one core supply, one adder's energy is 0.2 % of what the supply measures.
     - wrong result
     - Each adder has its own slot in the shuttle core: input register with hold enable, drivers, restoring stages, capture flip-flops and its own VDD net, and a dummy slot with no adder. Case 2 of the second review adds the rail and well gaps that keep the supplies apart. The supply pads follow with the die.
     - ``make block`` and ``signoff run`` (routed), ``tests/test_shuttle.py`` (every slot's captures at its vector period); the pads are open as ``plan:die:pads_and_seal_ring``
   * - 8
     - A short ``kitfa`` ring divided by 2 is too fast for a 4 mA output pad.
     - wrong result
     - Every ring has eight stages, stated with its sense in ``reaxt/shuttle/rings.py``, and a ripple divider of 2^8 on the core supply feeds its ``ring_out`` port, meant for a 16 mA or 30 mA pad. The fastest ring, ``kitfa``'s, reaches the pad at 1.76 MHz at tt and 1.09 MHz at ss in simulation, and the divider's first flip-flop follows every ring at every corner where it was measured.
     - ``python -m reaxt.study.rings`` (``doc/study/rings.md``, the oscillator table of ``doc/shuttle.md``), ``tests/test_rings.py`` (an even count of inversions fails), ``tests/test_shuttle.py`` (the divider divides by 256 in Icarus); the pads are open as ``plan:die:pads_and_seal_ring``
   * - 9
     - A passed high creeps for microseconds, so swing, leakage and energy depend on when they are read.
     - blocks the release
     - The library states its vector times, 20 ns for the full-swing cells (``step_ns = 20``) and 1 us for the reduced-swing cells (``step_ns = 1000``), at which signoff's logic check reads them at tt and ss. The supply bench takes leakage at the DC operating point.
     - ``signoff run`` (logic, spec); the characteriser is open as ``reaxt:liberty`` and ``reaxt:arcs``
   * - 10
     - Characterising four adders at two corners takes about 11 minutes on 2 cores.
     - degrades
     - The characteriser reports its core-seconds and sizes its grids to the budget. The schematic walk, the study benches and the window study report their own.
     - open as ``reaxt:liberty``
   * - 11
     - The window ignores the adder's own mismatch. An inverter that fits AXA2's nominal window still misreads 0.9 % of pairs of independent samples at tt, because AXA2's high after 010 to 110 has a sigma of 38 mV.
     - wrong result
     - The window comes from one joint run of each XNOR adder with ``reaxt_rinv_1``: 10 samples at tt and ss with seeds 1 to 10, only the transitions that set each side, the trip point taken on the same sample's inverter. A ``[[spec]]`` row holds each side to three joint sigmas. At tt, the mean less three sigmas is 280.0 mV (high) and 296.0 mV (low) for fa10, 255.7 and 266.6 mV for AXA2, and 261.9 and 266.8 mV for AXA3, and at least 265.1 mV at ss. Every sample reads right at tt and ss. The sigma of AXA2's high margin in this bench is 4.8 mV at tt, on the extracted netlist with the restoring inverter as its load.
     - ``signoff run`` (spec rows ``*_high_margin`` and ``*_low_margin``), ``python -m reaxt.study.window`` (``doc/study/window.md``), ``tests/test_window.py`` (margins on stand-in cells just past the trip point, in both orders)
   * - 12
     - Signoff's logic bench applies single-input steps from ideal sources into 2 fF, never 111 to 100, so stated levels pass with 100 mV of slack.
     - degrades
     - Each XNOR adder's entry sets ``vectors`` to the cyclic 64-vector sequence. Its ``levels`` are the weakest levels at its pins in the shuttle-slot walk (``benches/slot/``, ``reaxt_rinv_1`` and 2 fF on every output) at tt and ss, rounded outward to 10 mV. The logic check loads each output with 2 fF (the fixtures were removed, B5) and holds the same levels with more slack. The window rows (finding 11) hold the levels under the restoring inverter's load.
     - ``signoff run`` (logic, and the spec rows ``*_slot_misreads``)
   * - 13
     - Cold ss cannot be a sign-off corner of a configuration that lists the faithful cells, because no pair of levels separates their outputs there even at 1 us.
     - blocks the release
     - Cold ss stays a study corner. With the present cells the walk separates the levels at cold ss at 1 us, but the nominal window run misreads AXA2 and AXA3 there by under 5 mV. Each XNOR adder's datasheet states its operating range. The schematic walk and the study benches run cold ss beside tt and ss.
     - ``doc/study/walk_summary.md``, ``doc/study/results.md``; open as ``plan:corner:ss_cold``
   * - 14
     - A slot's supply brought in on ``sg13g2_IOPadVdd`` lands on the pad ring's own ``vdd`` bus, which the ring joins to the core supply, so every slot pad meets the core VDD and an adder's few femtojoules are read against the core's picojoules.
     - wrong result
     - The core supply alone will use ``sg13g2_IOPadVdd``. Each slot's and each oscillator's supply comes in through its own ``sg13g2_IOPadAnalog``, whose ``pad`` pin reaches the core edge as a port of its own. The rule is written in ``doc/library.md``. The die is not built yet.
     - open as ``plan:die:pads_and_seal_ring``
   * - 15
     - The study cannot meet its budget while transients run twice: the extracted walk beside the study benches, and the window's mismatch samples beside signoff's.
     - degrades
     - Every transient runs once in CI. The study benches replace the extracted walk. Signoff runs the window's mismatch samples, and the window study reads them from signoff's run folder, so ``.ci/run`` runs ``make study`` after ``signoff run``. Every stage that runs ngspice takes its worker count from ``nproc``, and the document of each names no worker count. The schematic walk and the benches integrate with Gear's method at reltol 1e-5 under a 10 ns step ceiling, which cut the walk from about 500 to 163 core-seconds. In a walk of fa10 at tt, no level moved more than 5 mV from a run at reltol 1e-6 under a 0.2 ns ceiling.
     - the CI wall time on 2 cores in ``README.md``, with its run; ``tests/test_window.py`` (a missing, garbled or foreign sample of signoff's run fails)
   * - 16
     - ``kitfa`` taken from the kit's SPICE netlists has no wiring, while every REAXT adder carries 3.3 to 5.6 fF of it, so ``kitfa``'s energy and Cout delay are understated in every headline ratio.
     - wrong result
     - ``kitfa`` is a layout of its own that places two ``sg13g2_xor2_1`` and one ``sg13g2_mux2_1`` of the kit's GDS by reference and wires P, X and Cin in Metal1 and Metal2 (``reference/kitfa``). ``signoff extract signoff/kitfa.toml kitfa`` writes the netlist that the benches simulate, with 14.46 fF of wiring, 3.65 fF of it on P and 3.45 fF on X.
     - ``tests/test_kitfa.py`` (wiring capacitance on P and X, and a netlist without it fails), ``make kitfa-check`` in CI (signoff's drc, lvs, pex, original and logic on ``kitfa``)
   * - 17
     - Yosys has no half-adder cell type, so a map rule for a half adder never fires and ``reaxt_ha_1`` never appears, and a map wired by name joins the ``$fa`` outputs X and Y to REAXT's inputs of the same names.
     - wrong result
     - The map is not written yet. It must test each input's ``_TECHMAP_CONSTVAL_``, place ``reaxt_ha_1`` where one input is constant 0, and wire every pin explicitly. The rule is written in ``doc/library.md``.
     - open as ``plan:cell:restored_variants``
   * - 18
     - Regenerated SVG plots cannot equal the committed ones while matplotlib is unpinned, writes its version and date, and draws text as glyph paths.
     - blocks the release
     - ``pyproject.toml`` pins matplotlib 3.11.2. ``reaxt/study/plot.py`` keeps text as text (``svg.fonttype = "none"``), fixes the hash salt, starts from matplotlib's default style and writes no date or creator.
     - ``tests/test_plot.py`` (one plot rendered twice, also in a second process, compared byte for byte, and no date, creator or version in the file); CI regenerates ``doc/study`` and compares it

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1
     - V times I at an input pin integrates to +C V^2 / 2 on a rise and -C V^2 / 2 on a fall, so over the cyclic 64 transitions it sums to zero while the driver's supply pays C V^2 per cycle. Pass-transistor adders charge most of their nodes through their inputs, so their energy reads low.
     - wrong result
     - Held. A buffer driving 5 fF gives +3.600 and -3.600 fJ at the pin, and 8.018 fJ from its own supply less the unloaded buffer (7.2 fJ by hand). The study benches count the input buffers' own supply, less the same buffers unloaded on the same transitions, for ``kitfa`` too. The study README describes the benches.
     - ``tests/test_study.py`` (pin energy against the hand calculation); the study benches take each driver's energy from its own supply less the same buffer unloaded, ``kitfa``'s too (``python -m reaxt.study.results``), and ``python -m reaxt.study.crosscheck`` holds the cell supply's energy on a known capacitor to C V^2
   * - S2
     - Fill and tap cells carry the rails and the NWell, and flipped rows share a VDD rail, so continuous rows join every slot's supply into one net.
     - wrong result
     - Held by reading the row template: the fill and tap cells draw the rails and NWell edge to edge. Each slot of the shuttle core is a fenced region with its own VDD net, the rows stop one row above and below it and 8 sites to each side, and the routed database keeps every slot's VDD apart, so routed LVS fails where two of them touch. No simulation serves here, because the case is one of connectivity.
     - ``signoff run`` (routed LVS), ``python -m reaxt.shuttle.report`` in ``make block`` (rows clear of every gap, every instance on its domain's supply), ``tests/test_shuttle.py`` (a row one site into a gap and a filler on the wrong supply fail)
   * - S3
     - Nothing holds the restored adders to the shuttle's vector period, so a restored cell that settles in 100 ns passes a 1 us truth table.
     - wrong result
     - Held. The library states the vector period, 20 ns, and the walk shows that AXA2 and AXA3 do not settle in it (010 to 110 at tt). Each restored adder must read all 64 transitions correctly after its restoring stage within 20 ns less register delay and setup, at tt and ss.
     - ``doc/study/walk_summary.md``; open as ``plan:cell:restored_variants:vector_period``

Faults found while building the first cells
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - B1
     - A tapless cell has no substrate-tie implant, so a kit ``sg13g2_fill_1`` beside it keeps a tie implant of 0.22 um2, under pSD.k.
     - blocks the release
     - Every REAXT cell draws the substrate-tie implant under VSS, 0.18 um either side of the rail.
     - ``signoff run`` (abutment)
   * - B2
     - An NMOS gate 0.4 um above the rail sits 0.22 um from the tie implant of a kit cell in the next row, under pSD.j.
     - blocks the release
     - NMOS diffusion starts pSD.j above that implant, at 0.48 um.
     - ``signoff run`` (abutment)
   * - B3
     - A tap contact off the site centre meets a kit cell's tie contact in the next row, under Cnt.b.
     - blocks the release
     - Tap contacts sit on the site centres, as the kit's do.
     - ``signoff run`` (abutment)
   * - B4
     - A signoff configuration that names no tap extracts a tapless cell with its NWell and substrate floating. The floating well charges on the first edge and keeps its charge, so ``reaxt_rinv_1``'s output rises in 355 ps at 25 ps and 5 fF after any earlier edge, against 269 ps from the operating point and 384 ps with the well on VDD.
     - wrong result
     - Every configuration that simulates the cells names ``reaxt_tap_1`` as the library's tap, as ``signoff/reaxt.toml`` does, so that the wells are tied as a row ties them. The second configuration for cold ss must do the same.
     - ``signoff run`` (arcs: ``reaxt_rinv_1`` delays equal the characteriser's)
   * - B5
     - The logic check's fixtures (``reaxt_rinv_1`` and four ``sg13g2_inv_1`` on each output) enter every simulation of the cell, so the Liberty would describe the cell and its load together, a timing tool would count the restoring inverter's 14 fF twice, and its crowbar current would enter the cell's leakage.
     - wrong result
     - The fixtures are gone. Every Liberty table describes the cell alone, with the load on its outputs, and the logic check holds the stated levels with signoff's own 2 fF load.
     - ``signoff run`` (logic, arcs)
   * - B6
     - A trial starts four vectors ahead of its change, where signoff walks the whole sequence from power-up, and nodes that no device drives keep charge for longer. At 10 ps and 1 fF, with the vector times of the committed tables, ``python -m reaxt.characterise.history`` finds the full-swing cells within 0.14 %, and 25 of the reduced-swing cells' 352 delays and slews more than 1 % and 0.2 ps apart. The most is a slew of fa10's Sum after 111 to 011 at tt (27.26 ps against 23.9 ps), and the most for a delay 1.8 %. At a vector time of 4.93 us, two of fa10's Cout slews differ by 20 %. Walking the whole sequence costs about eight times as much, which the budget of 15 minutes on 2 cores does not allow.
     - wrong result
     - The slew tables are the mean over the side states, which lies inside the spread that signoff's own trials give, and the delays, which hardly move, are the slowest side state's. Signoff's arcs check passes every point that it simulates. The largest excess of a table over the range of signoff's own trials is 0.33 % (0.11 ps on 33.6 ps), and the largest in time 0.2 ns on a delay of 141.7 ns (0.14 %). Only the lightest point was compared with the whole path.
     - ``signoff run`` (arcs), ``python -m reaxt.characterise.history``, ``tests/test_characterise_crosscheck.py`` (fa10 at 2.606 us agrees within 1 %; at 4.93 us a listed miss, marked xfail)
   * - B7
     - The reduced-swing library's slew thresholds (47 % and 53 %) are 6 % of the supply apart, and its derate of 0.1 multiplies the time between them by ten, so time-step noise of a fast edge shows ten times over. Cout's slew after 010 to 011 of ``reaxt_fa10_1`` (tt, 10 ps, 1 fF, whole path) is 25.7 ps with 20 time points for each vector and 15.9 ps with 2000.
     - wrong result
     - The thresholds were set when the highest low at 20 fF and 1 us was 0.537 V and the lowest high 0.653 V at tt. The present cells leave 0.311 to 0.835 V there (``doc/library.md``), and the thresholds have not been widened. The characteriser uses signoff's own time points and tolerances, so both read the same noise, and the mean over the side states damps it. Datasheets quote delays, which the noise does not reach.
     - ``signoff run`` (arcs)
   * - B8
     - ``initialize_floorplan`` of OpenROAD 26Q2 writes several overlapping copies of each row, and rows across the gaps, when more than one voltage domain shares a band of rows. The ORFS floorplan step calls it without ``-gap``, and the rows it wrote then were wrong as well.
     - blocks the release
     - The floorplan is initialised with no domains, and ``block/domains.tcl`` then creates the domains and cuts the rows itself, each domain's gap one row above and below and 8 sites to each side.
     - ``python -m reaxt.shuttle.report`` in ``make block`` (no row in a gap, a row in every domain), ``signoff run`` (routed)
   * - B9
     - ``global_connect`` keeps the first rule that matches a pin, and its ``-region`` rules match only the instances that belong to the region. With the core's rule first, every slot was connected to ``VDD``, and the taps and fillers placed in a domain stayed on ``VDD`` under that domain's rails. A ``dont_touch`` instance is also left out of ``global_connect`` (ODB-0383), and the clock tree cannot connect the clock of one (ODB-0370).
     - blocks the release
     - Every slot's rules come before the core's, the slots are connected before they are marked, the taps and fillers that lie in a domain join its region before each ``global_connect``, and the slots' flip-flops are opened only while the clock tree connects them.
     - ``python -m reaxt.shuttle.report`` in ``make block`` (every instance on its domain's supply), ``signoff run`` (routed LVS)
   * - B10
     - The Liberty slew axes stopped at 0.24 ns, while the reduced-swing outputs hand ``reaxt_rinv_1`` slews of 1 to 2.7 us and AXA1's Cout reaches 1.9 ns at 20 fF, so OpenSTA extrapolated the tables far past their ends and printed no warning. The library stated one ``default_max_transition`` of 0.24 ns, which its own cells broke.
     - wrong result
     - Each input's axis reaches the slowest edge that the library lets reach it at tt and ss (200 ns on the adders' inputs, 4 us on ``reaxt_rinv_1``'s A) and is its ``max_transition``; each output states ``max_capacitance`` and, as ``max_transition``, the least axis among the inputs that it may drive.
     - ``python -m reaxt.characterise.closure`` and ``tests/test_closure.py`` (cases just past each limit, both orders, missing and garbled Liberty), ``python -m reaxt.shuttle.report`` in ``make block`` (no slew, capacitance or fanout violation on a REAXT pin of the routed core); the kit pins past their tables are open as ``plan:block:shuttle_core:kit_slews``
   * - B11
     - OpenSTA's arrivals through chains of two adders disagree with ngspice by 11.5 to 65.0 %. A degraded level that settles near ``reaxt_rinv_1``'s trip point leaves it only just past the trip, where its output moves slowly, which a ramp to the rail does not show; the second adder's Cin is a pass input that passes the inverter's slow edge on; and the first adder's delay differs from its table, whose trials move the other inputs shortly before the change. OpenSTA also takes a pin's slew as the worst of every arc into it, those from constant pins too, so a held input's creeping arc sets the slew of a path that it does not drive.
     - wrong result
     - Not fixed: a form with buffered pass inputs is needed (the at-speed step of the plan). The chains take the tied inputs' arcs out of OpenSTA's graph, report every arrival beside ngspice's in ``doc/timing_paths.md``, and ``doc/library.md`` and the datasheets tell users to time such paths by simulation.
     - ``python -m reaxt.characterise.paths`` in ``.ci/run`` (a miss without its row, or a row without a miss, fails), ``tests/test_paths.py``; open as ``plan:cell:restored_variants:path_timing:*``
   * - B12
     - Slow silicon at 25 C: fa10, AXA2 and AXA3 misread at 1 us, AXA1 at 20 ns.
     - wrong result
     - XNOR without inverter, fa10's carry selected by IB, 0.5 um AXA2 and AXA3 devices, AXA1 resized.
     - spec rows ``*_slot_misreads``
