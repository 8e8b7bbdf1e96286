=============================
wearchar design review record
=============================

1 Review of the plan
====================

The plan was reviewed before any design work by three reviewers who had no part in it and were given only the requirements and the plan. One worked through ordinary operation, one through limits, errors and mode changes, and one through the run-time budgets. Each worked concrete cases through the plan and reported only faults that it could show, and the plan was changed for every finding. A second review of the plan, by reading alone, added five cases (Section 3).

Each row below names the test or CI stage that covers the finding. A test is named by its tcltest id in tests/ or by its script. The status is covered when that test or stage runs in `make check` now, and otherwise names the part of the specification the finding waits for. Every part that is not built stands in signoff/pending.

2 Findings of the first review
==============================

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 27 6 26 22 14

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR-1
     - The timing deck switched one aged value on or off, so only one of the three methods could reach a table, and a library of a second method would have overwritten the first under the same corner name.
     - high
     - Each PMOS gate source selects its shift by the parameter variant (fresh or a method), stepped in one ngspice session. The method is part of the corner name, so each method has its own folder and library.
     - netlist-1.7 and netlist-1.8 (each variant selects its own shift), corner-1.4 (method in the corner name), tests/aged_point.tcl (fresh and power-law delays of inv_1 from one deck)
     - covered for fresh and powerlaw. Four distinct delays from one deck, and two libraries from two methods, wait for logmsa and cet.
   * - DR-2
     - A PMOS-only shift moves the inv_1 fall delay a long way at a slow input edge and a small load. The thesis statement then fails on a correct design, and a fault test on that delay passes without the fault.
     - high
     - The NMOS fault is judged at the smallest slew and largest load, where a PMOS-only shift moves the fall delay by far less than the limit of 1 ps: -0.104 ps at 46.4 mV (678.610 ps fresh, 678.506 ps aged; ``tclsh tests/aged_point.tcl`` on main at 196e468, 2026-12-20, with the power law's assumed parameters) and -0.178 ps at 79.5 mV (678.432 ps aged; the same script on 2026-12-20 with the power law fitted to CET), together with the netlist check. The PMOS-only statement is judged at the kit's middle slew and load, with the move over the whole table reported. Shifts are given in ps.
     - tests/aged_point.tcl with the faults shift_on_nmos and shift_sign_reversed in signoff/sky130.toml, netlist-2.3 (a source on an NMOS gate fails)
     - covered for both faults. The PMOS-only statement waits for ``report``.
   * - DR-3
     - A file pattern misses the only ASAP7 typical file with flip-flops, and in sky130 and sg13g2 it matches several corners whose index values differ, in no defined order.
     - high
     - Each kit file names its Liberty files exactly. A cell found in no named file, or in more than one, is an error (``kit::liberty_of``).
     - kits/sky130_fd_sc_hd.tcl, kit-1.7 (a cell in two named files fails), kit-1.8 (a cell in no named file fails), shift-2.2 and shift-2.3 (``cells`` looks up every cell through ``kit::liberty_of``)
     - covered for sky130_fd_sc_hd. The test that every study and support cell lies in exactly one file per kit waits for the sg13g2_stdcell and ASAP7 kit files.
   * - DR-4
     - Every sg13g2 flip-flop has a reset input, so matching by exact or complemented function finds no flip-flop in that kit.
     - medium
     - A match may hold extra inputs at a non-controlling value, recorded in the map and applied in the decks (see also case 3 of Section 3).
     - a test that ``map`` finds a flip-flop in every kit
     - waits for ``map`` and the sg13g2_stdcell kit
   * - DR-5
     - Probabilities given by sky130 pin name leave a pin of another kit's equivalent cell at 0.5, so the kits are aged under different workloads without notice.
     - high
     - Probabilities reach other kits through the stored pin correspondence. An unknown pin name fails, and defaulted pins are listed in the shift file.
     - stress-2.3 (unknown pin fails), stress-2.5 (defaulted pins listed)
     - covered within sky130_fd_sc_hd. The cross-kit comparison of stress fractions waits for ``map``.
   * - DR-6
     - A supply list in volts runs the 0.70 V kit far beyond its rating, and the planned comparison with header k-factors has no source, since no kit header carries them.
     - medium
     - ``grid -vdd`` takes fractions of each kit's nominal supply, and volts only with ``-kit``. Scaling factors are set beside the ratios of each kit's own corner libraries.
     - a test that ``grid`` refuses volts without ``-kit``, and the report showing both columns
     - waits for ``grid``
   * - DR-7
     - A slow aged point crosses its threshold after a fixed window closes. ngspice then prints an empty value and exits 0, so a failed state could be dropped and a faster one written as the worst.
     - high
     - The window is set per point and doubled at most three times. The deck prints one line for every expected measurement, failed ones included. A missing value fails the cell and corner by name, and the worst is taken only over a complete set.
     - deck-5.4 (an ok and a failed line for every point and variant), measure-1.8 (the missing-value sentinel fails), measure-2.2 (a missing point fails naming cell and corner), tables-1.5 (worst over states needs every state), window-1.1 (a slow inv_1 point is run again wider and passes), window-1.2 (a point that never switches fails by cell and corner after three doublings)
     - covered
   * - DR-8
     - In sky130 the inverter rise is slower cold than hot over most of the supply range, and a bisection started from the range ends misses a range with two crossings.
     - medium
     - The slope of delay against temperature is reported against supply, per arc and for the cell, fresh and per method. A sweep runs first and every interval that changes sign is bisected. A range without a crossing is reported with its end slopes.
     - a test on synthetic slope curves with zero, one and two crossings
     - waits for ``inversion``
   * - DR-9
     - At the first plan's rates the CI sample alone needed most of the one-hour limit on two cores, before signoff and faults.
     - high
     - Stop time per point, both edges in one transient, committed grids, and no refinement or midpoint checks in CI.
     - the transient count that ``lib`` prints before its decks start, and the stage times printed by ``make check`` (tests/check.tcl)
     - covered for the sky130_fd_sc_hd cells built. The full CI sample of three kits waits for the other cells and kits.
   * - DR-10
     - Refinement limited by passes rather than points can turn a 7 by 7 table into 25 by 25 and one deck into hours.
     - high
     - At most 10 points per axis (``refine::cap``), refinement only in a refinement run, and the chosen grids committed in kits/KIT/grids.tcl for builds to read.
     - refine-1.1 to refine-1.5 (insertion stops at the cap), refine-4.1 (a synthetic refinement stops at the cap), corner-4.2 (builds read the committed grids)
     - covered
   * - DR-11
     - Each fault in each configuration made its own project copy, and two of them characterised the inverter again in full.
     - medium
     - Each fault is one ``[[fault]]`` entry in signoff/sky130.toml, and its build reruns only the points its test reads.
     - signoff/sky130.toml, whose faults run tests/aged_point.tcl on one inv_1 point, and the signoff stage time in the ``make check`` log
     - covered for the two faults built. The other two faults wait for cet.
   * - DR-12
     - One study deck runs longer than a single foreground command and shows no sign of progress.
     - medium
     - Each deck prints its transient count first and a progress line per arc, and appends each finished point to its run folder.
     - deck-5.3 (count first), deck-5.5 (every result appended to the run folder), the progress lines in build/runs/KIT/CORNER/CELL/deck.log
     - covered for the cells built. The run log of the full study waits for the study cells.

3 Cases of the second review
============================

The second review worked from the plan and the specification without simulation. Its cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 30 22 15

   * - case
     - failing case
     - fix or reason
     - covered by
     - status
   * - 1
     - The aged library takes the shift after the idle years of the mission, when much of it has relaxed, so the block is slower at the end of its powered years than the library says.
     - Each shift file stores a peak and an end value per method, and libraries use the peak. For the power law the peak equals the end. The log law and CET must use the largest shift at any powered moment, the ends of on periods included.
     - shift-1.12 (power law gives peak and end alike), ``lib::prepare`` reads the peak
     - covered for powerlaw. The log law and CET wait for logmsa and cet.
   * - 2
     - A mission or probability changed after ``shift`` leaves the old shifts in use under the same name, and signoff passes because the netlist holds the same old shift.
     - Each shift file stores a digest of the mission, the ageing file, the probabilities and the cell netlist. ``lib`` stops with an error naming a stale file.
     - shift-3.4 (what the digest covers), shift-3.6 (other probabilities refused), shift-3.10 (a redefined mission fails naming the file)
     - covered
   * - 3
     - An input tied for matching, such as a flip-flop reset, gets no timing arc, so reset-to-output, recovery and removal are never checked, and every gate still passes.
     - Ties serve only comparisons between kits. A written library characterises every input of a cell, or leaves the cell out and lists it.
     - a test that a written cell has an arc or check from every input
     - waits for ``map`` and the sequential cells
   * - 4
     - The plan allowed a measured reason to double a bound for a class of arcs, so arcs with errors over the bound would be written into a library reported as meeting its gates.
     - No bound is widened. An arc that misses is left out of the library and listed by name with its error.
     - verify-3.1 and verify-3.3 (a missing arc is left out with its error), verify-4.3 and verify-4.4 (it must stand in signoff/pending)
     - covered
   * - 5
     - The inversion sweep and its bisection share any error in the deck, such as swapped edges, and always agree within the allowed distance, so the check can never fail.
     - For one cell and edge, a separate hand-written deck at supplies just below and above the reported crossing must show the cold-minus-hot delay difference change sign in the stated direction.
     - a hand-written deck beside ``inversion``
     - waits for ``inversion``

4 Review of the plan changes
============================

The changes made to the plan while the first cells were built were reviewed by one reviewer who had no part in them and was given only the requirements (the specification of the first cells and the cases of the second review) and a description of the changes. The changes were: libraries take each PMOS's peak shift (C1), shift files carry a digest of their inputs (C2), no bound is widened and missing arcs are left out and listed (C3), leakage comes from operating points at the end of each timing deck (C4), the refinement run ``wearchar refine`` (C5), the settling window of each transient (C6), the timed-path chain (C7), and the rules for tied inputs and for the inversion check (C8). C3's deletion of the wider bound, C4 and the rule on ties held. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 6 28 28 18 14

   * - change
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - C1
     - medium
     - Peak and end are equal for the power law, so a build that read the end value would pass every gate and go unnoticed until the log law or CET arrives.
     - A test writes a shift file whose peak (50 mV) and end (30 mV) differ and requires the aged netlists to hold the peak. The power law takes stress fraction 1 by design: it is the static worst case that the study compares against, so the stress fractions reach the aged netlists only through logmsa and cet.
     - lib-1.1
     - covered
   * - C2
     - medium
     - Only shift files carried a digest, so a study that read a grid made from an older shift would mix two stress conditions. The digest also left out the kit file and the tool version.
     - The digest now covers the wearchar version and the kit file too. Every later state file (grid, inversion, report, map) must record the digests of the state files it read; the rule stands in their pending rows.
     - lib-1.2, shift-3.10
     - covered for shift files; waits for the later commands
   * - C3
     - medium
     - Dropping one missing arc keeps a cell whose input has no arc, so OpenSTA sees no path through that input and reports no violation.
     - A cell with any arc that misses is left out of that corner's library whole, and each missing arc stands in signoff/pending with its error.
     - verify-4.4, ``lib::write_corner``
     - covered
   * - C3
     - low
     - A pending row for an arc that refinement has since fixed would stay on the list, and an arc key without its output pin cannot tell two outputs apart.
     - ``verify`` fails on a row for an arc that is written, and the key is arc:KIT/CORNER/CELL/PIN/OUTPUT.
     - verify-4.9, verify-4.3
     - covered
   * - C5
     - low
     - Refinement checks midpoints on grid lines while the gate checks points one third into both axes, so an S-shaped miss inside an interval can pass refinement and fail the gate.
     - Not changed yet. An arc whose cell then fails the gate is left out and listed with its error, so no wrong table is written.
     - the unseen-point stages of ``make check``, which pass at every corner built
     - open; the refinement method is not changed yet
   * - C6
     - low
     - The first point of a row has no close neighbour, and the 20 kohm floor covers settling only for weak drives, so large loads may be run twice and a cell with a long intrinsic delay may run out of doublings.
     - A point that runs out of doublings fails the cell and corner by name, which is safe. The cost of reruns shows in the stage times; the window is not seeded from kit tables, because no kit table value enters a run.
     - measure-2.2
     - accepted
   * - C7
     - low
     - A cell left out of a library breaks the chain, and the plan did not say what the gate then does.
     - OpenSTA finding no path fails the gate, so a chain cell can never be left out silently.
     - paths-2.3
     - covered
   * - C8
     - low
     - The inversion check runs only where a crossing is reported, so swapped edges that hide every crossing pass, and an offset of a few millivolts is within simulator noise.
     - The check must also judge the sign at both ends of a range reported without a crossing, at an offset of 20 mV, and require a difference above a stated noise floor. The rule stands in the pending row of ``inversion``.
     - a hand-written deck beside ``inversion``
     - waits for ``inversion``

5 Review of the CET map and energy changes
==========================================

The changes made with the CET map and the repairs of the internal energy were reviewed by one reviewer who had no part in them and was given only the requirements (the specification's gates, index grids, CET method and power law, and the repair of the internal energy) and a description of the changes. The changes were: the internal energy from the settled state's leakage and the output's actual swing, judged by the unseen-point gate at 10% or 0.5 fJ (E1), refinement that judges the energy tables too (E2), aged corners of one mission and temperature sharing their decks (E3), the details of the CET map and its peak search (E4), the power-law fit (E5), and the test runner and progress lines (E6). E5 held, and so did the test runner of E6. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 6 28 28 18 14

   * - change
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - E1
     - high
     - In a cell with two outputs that switch in one window (fa_1, a flip-flop with Q and Q_N), the energy that charges the other output's load is counted as internal energy of the arc, because only the swept output's load is subtracted.
     - For every output that rises in the window, its load times the supply times its swing must be subtracted, and the deck must state the load of each output that is not swept. No cell with two outputs is built yet.
     - the study-cell row of signoff/pending
     - waits for fa_1
   * - E1
     - medium
     - An output that is still 0.5% from its rail when the next edge starts leaves the supply charge that completes it in the next window. For an output rise on the first edge (a positive-unate arc) that charge lands in the output fall's window, where nothing is subtracted.
     - Every transient now starts with the input edge that makes the output fall, so a positive-unate state starts with its input high, and in every arc the output rise is the second edge, whose tail falls outside both windows. At the middle slew (0.1224745 ns) and largest load (0.130015 pF) of buf_1, the order that put the rise first gave a fall energy of 8.111 fJ against 7.962 fJ from a fully settled hand-written deck (1.9%), and the new order gives 7.963 fJ (one-point runs of both orders, 2026-12-21).
     - second-1.5 (output rise at two large loads against a fully settled hand-written deck, within 2%), second-2.1 (buf_1 energies and delays against a hand-written deck in the reverse edge order, within 1%), deck-6.1 to deck-6.4, tables-2.3, tables-2.7 to tables-2.9, tables-5.6 and tables-5.7
     - covered
   * - E2
     - high
     - clkinv_8's axes were full with points chosen for timing, so its fall_power miss at 125 C (2.67 fJ, 27.5%, slew 1.217 ns, load 0.706 pF) could not be fixed by refinement.
     - Judging all six tables on one grid moved a load point from timing to energy and left clkinv_8's timing missing at every corner (``wearchar verify`` on the libraries of that grid, 2026-12-20). The energy tables now start from the kit's points and are refined on axes of their own, written as power_1 and power_2 in kits/sky130_fd_sc_hd/grids.tcl. With both energy axes full, clkinv_8's fall_power still misses at the three 125 C corners (1.631 fJ, 1.323 fJ and 1.146 fJ at slew 1.2169 ns, load 0.14351 pF; ``wearchar verify`` on the libraries built from those grids, 2026-12-20). An energy miss now leaves out only that arc's internal_power group, which stands in signoff/pending as power:KIT/CORNER/CELL/PIN/OUTPUT with its error; the cell keeps its timing arcs, so the timed-path chain still runs through it.
     - refine-2.3, corner-4.4 to corner-4.6, tables-3.7 to tables-3.9, verify-3.4, verify-4.10, verify-4.14 to verify-4.16
     - open for clkinv_8 at 125 C, listed
   * - E3
     - low
     - Two missions at one temperature form two groups, and both step and write the fresh library of that temperature.
     - The second group no longer writes the fresh library. Its decks still step the fresh variant, which costs time but no wrong file.
     - ``lib::build``
     - covered
   * - E4
     - medium
     - The occupancy weights were taken at the reference condition, not at the stress condition the specification names, so a stress phase at another supply or temperature kept the wrong weights.
     - The map is now made at the mission's stress condition (its hottest stress phase), with each trap's times scaled there before its weight is taken. Other phases scale the bins from that condition.
     - cet_point.tcl (the plain computation makes the map at the stress phase's condition), cet-3.3, cet-3.4
     - covered
   * - E4
     - low
     - In a segment whose bins move apart, with s below 1, the sum can peak inside an on period, where only the starts and ends of on periods are evaluated.
     - Not changed. Every built mission starts fresh with stress, where the sum is monotone and the peak lies at the last on period. The peak is documented as taken at the starts and ends of on periods.
     - cet-3.9 (a peak between on periods is found)
     - open
   * - E4
     - medium
     - The extrapolated mark was missing from the printed fit and the map line and from the aged libraries.
     - The map and fit lines say extrapolated when their temperature is above 125 C, and every aged library's header comment does when its mission has such a phase.
     - shift-3.3 (the shift file's mark), the header comment of doc/samples
     - covered
   * - E6
     - low
     - A deck still loading its models has no results file, so it was not counted as running.
     - A deck whose log was written since the run began counts as running.
     - progress-1.5
     - covered

6 Review of the mission-aware log law
=====================================

The logmsa method and the split of the library builds between CI and `make study` were reviewed by one reviewer who had no part in them and was given only the requirements (the logmsa specification, with the thesis Section 3.1.5 and the plan's Sections 6, 7, 9 and 13) and a description of the change. The change was: the reading of Equation 3.4 (L1), the parameters taken from the trap list and the logmsa block of the ageing file (L2), the fit of K, B and beta (L3), the transitions of Figure 3.9 and the peak (L4), the logmsa corner from the shared hot deck (L5), the CI sample and `make study` (L6), and the command `wearchar delays` (L7). L1, L3, L5 and L7 held. The reviewer reproduced the cabin peak and end of 31.3 mV and 18.8 mV from the stated parameters. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 6 28 28 18 14

   * - change
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - L6
     - medium
     - `make study` writes fresh_hot, but the signoff configuration held only four corners, so fresh_hot was never signed off. CI's configuration lacked it too.
     - fresh_hot is a corner of signoff/sky130.toml and signoff/sky130_study.toml.
     - the signoff stages of `make check` and `make study`
     - covered
   * - L6
     - medium
     - The mapping gate is not run on the libraries of `make study`, so a logmsa library that left out its buffer would still end green.
     - The mapping gate is run on every library written, in `make check` and `make study`, once the support cells and the gate are built.
     - the mapping row of signoff/pending
     - waits for the support cells
   * - L2
     - medium
     - Only sky130_fd_sc_hd has a logmsa block, so the method cannot reach sg13g2_stdcell or ASAP7 cells.
     - Neither kit has a kit file yet, so no cell of theirs is built. Each kit's ageing file must bring its own block (oxide thickness of its PMOS model and supplies around its nominal) when the kit is added.
     - the kit rows of signoff/pending
     - waits for the kits
   * - none
     - low
     - The pending row on the peak shift, the README's method table and reading of Equation 3.4, and the committed study summary had no item.
     - The peak-shift row is replaced by a row on CET's search inside on periods only. The README states the reading and the method, and doc/study_runs.rst holds the study summary.
     - signoff/pending, README Section 1, doc/study_runs.rst
     - covered
   * - L4
     - low
     - "A relaxation that lasts through a phase continues on the same curve" can be read as unconditional, which would keep a device relaxing into a phase whose degradation curve lies above the shift.
     - The comparison with the new curve comes first at every phase start; the held relaxation curve continues only while the shift is still above it.
     - logmsa-3.2 (the third phase degrades), logmsa-3.3
     - covered
   * - L5
     - low
     - The test of four distinct delays had no home in CI, and four fall delays could tie, because a PMOS-only shift barely moves the fall delay.
     - The test runs in the unit tests of `make check` on one inv_1 point and compares output-rise delays, which must differ and rise with the shift.
     - lib-1.4
     - covered
   * - L2, L3
     - low
     - The fit cannot give a negative K or B, so the parameter check matters where parameters are read, and the plain computation of a cabin shift would pass a swap of tau_C and tau_E made upstream if it took both from the fit.
     - Every logmsa mission checks its parameters first. The fit recovery test uses beta 0.7 with a tolerance of 1e-4, and the plain computation takes tau_C and tau_E from the trap list itself.
     - logmsa-2.1 to logmsa-2.3, logmsa-4.1, logmsa-4.4, logmsa-5.1
     - covered

The reviewer also noted three consequences of the thesis model that are results of the study, not faults: with beta at its bound a duty-cycled scenario saturates (36.4 mV for s d = 0.5 at 400 K), full stress at a lower temperature after a hot phase lowers the shift, and the law with tau_C near 1e6 s gives 0.1 mV at 1e4 s where CET gives about 25 mV, which is most of the 20.4 mV rms residual. doc/study_runs.rst states them.

7 Review of timing senses, cells with several outputs and one deck per arc
==========================================================================

Three changes to the plan were reviewed by one reviewer who had no part in them and was given only the requirements (the specification of the remaining combinational study cells and the plan's Sections 7, 8 and 13) and a description of the change. The change was: one timing group per sense where a pin drives the output both ways, cells with several outputs with a fixed load on the output not swept and the energy of every rising output taken off, and one deck per cell, corner and arc instead of one per cell and corner, with mux2i_1, fa_1 and o211ai_4 joining `make study`. The reviewer worked the side states of mux2i_1, fa_1 and o211ai_4 through the change and found the senses and the counts of 4, 18 and 8 arc-states right, OpenSTA's use of two groups of opposite sense from one related pin sound, the fixed load of 0.5 fF and the rail check on the other output sound, and the fresh and aged tables of an arc still from one session. The findings, S1 to S8, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 6 28 28 18 14

   * - finding
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - S1
     - high
     - When A rises with B = 0 and CIN = 1, SUM falls and COUT rises in one transient. Its whole energy went into both the A to SUM and the A to COUT internal_power groups, and a power tool adds both, so fa_1's internal energy was counted about 1.5 times under random inputs. Taking the slowest state's energy also charged SUM-only events for the carry stage.
     - A table entry is the mean of the energy over the arc's sensitising states, and a transient that switches two outputs gives each half. Under equal state probabilities a tool that adds every toggling output's table then counts one input edge once.
     - senses-5.3, senses-5.4, tables-1.4, second-4.2
     - covered
   * - S2
     - medium
     - The energy of the slowest state jumps where the delay surfaces of two states cross (mux2i_1 S, fa_1's states with B = CIN against B != CIN), and no inserted midpoint removes a step.
     - The mean over states is continuous (the fix of S1).
     - tables-1.4, the energy gate of `make study`
     - covered
   * - S3
     - medium
     - A run folder named A>SUM would be read by the shell as a redirection in a make recipe.
     - Deck folders are named arc1, arc2 and on. The name A>SUM is only written inside results files and as a key of kits/KIT/grids.tcl.
     - senses-6.2, the makefiles of `make study` and the refinement run
     - covered
   * - S4
     - medium
     - The study set, the scope of `make lib` and the condition "logmsa where built" were not stated.
     - `make study` builds ten cells: the seven of CI and mux2i_1, fa_1 and o211ai_4. `make lib` and CI keep the seven. logmsa is built, so every study corner holds it. The other kits wait for their kit files, which stand in signoff/pending. The refinement run steps fresh, cet and powerlaw, three variants; the study's hot decks step four.
     - README Section 2, doc/study_runs.rst
     - covered
   * - S5
     - low
     - Three naming forms, and the pending key of a one-sense arc not stated. Section 8 said grids per pin, but fa_1's A needs two.
     - Pending keys keep the form arc:KIT/CORNER/CELL/PIN/OUTPUT, with /positive_unate or /negative_unate only after a pin that has a group per sense. Power keys never carry a sense. Grids are per kit, cell and arc.
     - senses-8.1 to senses-8.3, README Section 3
     - covered
   * - S6
     - low
     - Which deck runs the leakage and the pin capacitance, and at which gmin, was not defined.
     - Every deck has the same options (reltol 1e-4, gmin 1e-15). The first arc in plan order (outputs sorted, then pins) runs the leakage, A>COUT for fa_1. Each pin's capacitance comes from the first arc it drives. Constraint arcs wait for dfxtp_1.
     - senses-6.1, senses-6.2
     - covered
   * - S7
     - low
     - Arcs other than a cell's first now start their window from the fixed seed, so committed tables may change in the last digits.
     - The committed CI sample was written again from a run of this change. Its largest difference from the previous sample is given in doc/study_runs.rst.
     - the rebuilt item of `signoff run signoff/sky130.toml`
     - covered
   * - S8
     - low
     - The cost of a transient of the new cells was an estimate.
     - The measured cost per transient of each new cell is given with the refinement and study runs in doc/study_runs.rst.
     - doc/study_runs.rst
     - covered

8 Review of the timing windows
==============================

One change to the plan was reviewed by one reviewer who had no part in it and was given only the requirements (the plan's Sections 7 to 9 and 13, and the requirement that a window close only when the supply current has settled to the leakage of the new state, with doubling every window moving no delay or slew by more than 0.1 %) and a description of the change with the measurements behind it. The change was: each input edge of a point runs in a transient of its own that starts from the DC operating point of its input state, instead of both edges in one transient; a window closes when its crossings are found, its output is at its rail, every other output is at a rail, the step is fine enough and the supply current at the window's end is within 1e-3 of the window's peak from the new state's leakage; and sources and loads are set with `alter`, with `alterparam` and `reset` kept for the variant and the leakage. The measurement behind it showed that after fa_1's A falls with B = CIN = 1, two nodes pulled high through an NMOS creep for microseconds, so a second edge in the same transient moved by about 0.15 % per doubling of the first window out to 1 us (a copy of the timing deck at commit f3d0700, run on 2026-12-21 at about 12:05 UTC). The reviewer found the start from DC a sound reading of the requirement for delay and transition, and the use of `alter` sound. The findings, W1 to W6, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 6 28 28 18 14

   * - finding
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - W1
     - high
     - A flip-flop's DC operating point does not follow from its inputs: for dfxtp_1 at CLK = 1 and D = 1 the operating point gives Q = 4.7 nV, the wrong state, so a transient started from it would time the wrong edge.
     - A cell that holds state must start each transient from a state clocked in by the deck itself, and the deck must check Q at the start. Combinational cells are not affected.
     - none yet
     - waits for the flip-flop (wearchar:cells:study)
   * - W2
     - medium
     - The starting state, the delay and the leakage used by the current test depend on gmin: fa_1 at A = 0, B = CIN = 1 gives 90.38 ps at gmin 1e-12 and 90.91 ps at 1e-15 (the reviewer's own ngspice decks).
     - Every timing deck runs with gmin 1e-15, as the leakage does, and the transients' operating points are solved with the same options.
     - deck-5.6
     - covered for the option. The start current of a transient is not compared with the leakage of the same state.
   * - W3
     - medium
     - The current test is relative to the window's peak, so for fa_1's creeping nodes the window closes at about 0.7 ns while 2.9 % of the edge's charge is still to flow, and the leakage of the new state plays no part (the reviewer's own ngspice decks, run to 10 us).
     - The charge after a window is counted in no window. Doubling every window moves fa_1's and mux2i_1's energies by up to 0.42 % on the plain netlists (window-3.3 in the CI run at af7a84f) and 0.28 % on the extracted ones (the CI run at 404e76d), and the miss is listed with its figures until an energy hold that meets 0.1 % is built.
     - window-3.3
     - open, listed as wearchar:energy:creep_tail
   * - W4
     - medium
     - When fa_1's A rises with B = 1 and CIN = 0, SUM falls and COUT rises in one transient, and the energy could be counted under both outputs.
     - Each output's table takes half the energy of a transient that switches both (finding S1).
     - senses-5.4, second-4.2
     - covered
   * - W5
     - low
     - The other output of a cell with several outputs only had to be at a rail, so one that had not yet left its old rail passed.
     - Every other output must end each window within 0.5 % of the supply of its level in the new state's operating point, the start of the other edge's transient, as well as at a rail.
     - senses-7.5, window-2.3
     - covered
   * - W6
     - low
     - The cost per transient before and after, and the doubling test on mux2i_1, were not given.
     - tests/bench_deck.tcl times both versions on one core in one run, and the figures are given in doc/study_runs.rst. A point now costs two transients and about one rerun in two.
     - window-3.2, doc/study_runs.rst
     - covered

9 Review of extracted netlists and anchored trap statistics
============================================================

Two changes to the plan were reviewed by one reviewer who had no part in them and was given only the requirements (the specification of netlists from the kit's layout and of trap statistics anchored to the thesis, and the plan's Sections 3 and 6) and a description of both changes with their measurements. The first change characterises sky130 cells from the C-only extraction of the kit's layout that `signoff extract` writes: `cells` extracts each cell once into the work area, checks its ports against the schematic and records the netlist's digest in the cell set, the shift files and the library states; an input is a port that reaches transistor gates and otherwise only capacitors; the fresh netlist beside each library is the extraction and the aged one is derived from it. The second change chose the assumed trap statistics by a count-limited search against the ratios of the thesis "Abstraction of Aging Models for High Level Degradation Prediction" (Section 1.2, Figure 1.2). The reviewer found the netlist source, the port check, the failure by name of a cell that cannot be extracted, the placing of each gate source between the device and its net, and a committed, deterministic search that fails by name sound. The first change is built; the second is not, because of finding X1, and stands in signoff/pending as wearchar:kit:anchor. The findings, X1 to X7, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 6 28 28 18 14

   * - finding
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - X1
     - high
     - Every target of the search is under constant stress, so recovery is free. The searched set (log10 tau_E mean 3.31, emission activation energy 0.072 eV, from `make anchor` on the unmerged branch i17-stats, commit 96211ea) and a second set with log10 tau_E mean 7.31 meet the same targets, and their cabin end shifts differ elevenfold (the reviewer's own recomputation of the map), while logmsa, whose tau_C and tau_E are the list's geometric means, fell to 0.002 mV against CET's 11 mV on a21oi_2's X4 (`shift` on that branch).
     - Hold the emission statistics at stated values and search only capture, gamma and the impact, or add a recovery anchor with a stated source, and give the cabin results of a second set that meets the anchor.
     - anchor-1.4, the header of kits/sky130_fd_sc_hd/ageing.tcl
     - emission held (Section 10); the spread stays open as R1, wearchar:kit:anchor
   * - X2
     - medium
     - The searched power-law exponent at 400 K was 0.080 (`make anchor` on the branch i17-stats), below the usual 1/6 to 0.25 for NBTI, so the shift barely grows over the mission and the power law extrapolates unlike the one automotive teams use.
     - Narrow the accepted exponent to 0.12 to 0.25, or add a growth target.
     - anchor-1.1, anchor-2.5
     - covered, exponent 0.12 to 0.25 (Section 10, R6 on the late slope)
   * - X3
     - low
     - The thesis gives its ratios as "up to" 8 and 2, while the searched set reached 9.3 at 1 s (the same run), and the 50 mV level is the kit file's own assumption, not the thesis's.
     - State the level's source apart from the anchor, and decide whether the ratios are bounds or goals.
     - the header of kits/sky130_fd_sc_hd/ageing.tcl, README Section 1
     - covered, the ten-year ratios are goals and the level is the file's own (Section 10, R5)
   * - X4
     - medium
     - With `netlist` naming the characterised file, signoff's arcs check simulates the very netlist that was characterised, and a library built from the schematic still meets 10 % (8.78 % on the CI cells in the CI run at af7a84f).
     - `cells` extracts every cell afresh in each CI run and the fresh netlist beside a library is that extraction, named with its digest on its title line. signoff's `parasitics` key is a library key, so it cannot judge the fresh corners against signoff's own extraction and the aged corners against the aged netlist in one configuration. The plain bound is tightened to 10 % in both configurations.
     - the cells stage of `make check`, kit-2.2 to kit-2.7, lib-1.3
     - covered for the source of the netlist; signoff's own extraction is not compared
   * - X5
     - medium
     - A port that reaches a gate through a resistor or a parasitic subcircuit (ASAP7's PM_ subcircuits) would not be taken as an input.
     - Classify each port over the network it reaches through resistors and parasitic subcircuits.
     - none yet
     - waits for the ASAP7 kit file (wearchar:kit:asap7)
   * - X6
     - low
     - Each consumer trusts the recorded digest, and `verify` does not check a state's netlist record.
     - shift, lib, refine and delays compare the recorded digest with the cell set's, which `cells` takes from the extracted text. verify does not.
     - shift-2.5, shift-3.15, verify-5.8
     - open for verify
   * - X7
     - low
     - The fresh_typ measurement ran signoff's reference check only.
     - The CI run of this change runs every check of signoff on the rebuilt libraries.
     - the signoff stage of `make check`
     - covered

10 Review of the trap statistics with emission held
===================================================

The second version of the anchored statistics was reviewed by one reviewer who had no part in it and was given only the requirements (the specification of statistics anchored to the thesis's Figure 1.2, the thesis, and the plan's Section 6), the findings X1 to X3 of Section 9 and a description of the change with its measurements. The change held the emission statistics at the values the file stated (log10 tau_E mean 7.5 and spread 3.5, emission activation energy 0.40 eV) and searched the mean and spread of log10 tau_C, the correlation, the capture activation energy and gamma. It accepted the power-law exponent from 0.12 to 0.25, and it read "of that order" at 1 s, 1e4 s, 1e6 s and 1e8 s as within a factor of sqrt(10) of the goal. The measurements behind that band came from runs on the branch on 2026-12-21 between 16:35 and 17:00 UTC. Under the factor of 1.5 of Section 9, a search from the file's old values ended after 244 evaluations at an exponent of 0.79. Searches from four other starts met every ratio, but their exponents were 0.083 to 0.106. A scan over capture mean 7 to 12, spread 3 to 4 and correlation 0.8 to 0.99 bisected the capture activation energy to a ten-year temperature ratio of 8. It found the ratio at 1 s at 15 or more wherever the exponent was 0.12 or more. The reviewer reproduced the committed file byte for byte with `bin/anchor` and every figure of its header. It found the held emission values, the failure by name of a search that misses, the level's stated source and the anchor facts of the shift files sound. It did not examine src/cet.c beyond its agreement with a plain computation, missions other than cabin, stress fractions other than 0.5, or the reading of the log law itself. The findings, R1 to R7, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 6 28 28 18 14

   * - finding
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - R1
     - high
     - Holding emission does not close X1. With correlation, capture activation energy and gamma free, sets that meet every target give CET cabin peaks at stress 0.5 from 1.1 to 37.9 mV (the reviewer's own runs of the product), while the power law stays at 66 to 71 mV. The chosen set was not even the search's own minimum of the cost. The thesis (Section 3.1.3) calls capture and emission times weakly correlated and usually of the same order, while the chosen set has a correlation of 0.946 and a capture mean 1.66 decades above the emission mean.
     - The search now also looks for the least and the greatest CET peak over the cabin mission among statistics that meet every target, from starts near the reviewer's extreme sets, and the header prints the chosen set beside both: 1.31 / 0.02 mV and 37.42 / 17.44 mV against 23.92 / 4.60 mV (`make anchor` at the landing commit). No bound from Section 3.1.3 or recovery anchor with a source is built. With a correlation of at most 0.5 the reviewer found no set that met every target.
     - anchor-2.8, anchor-2.9, the header of kits/sky130_fd_sc_hd/ageing.tcl
     - open, wearchar:kit:anchor
   * - R2
     - medium
     - The log law falls from 22.2 to 0.97 mV at the cabin peak (CET 48.4 and 23.9 mV), because its tau_C, the geometric mean of the trap list, is now 1.4e9 s. Its fit puts beta on the upper bound of 1 with an rms residual of 22.3 mV. Every set that meets the targets gives 1.5 mV or less.
     - The miss is listed as wearchar:logmsa:beta_bound. logmsa-4.7 and shift-5.1 report it as a listed miss and fail once the row is stale, instead of pinning the new values. The reading of the thesis's averaged tau is not changed.
     - logmsa-4.7, shift-5.1, signoff/pending
     - open, wearchar:logmsa:beta_bound
   * - R3
     - medium
     - Twelve unit tests failed at the reviewed commit: anchor-1.2, 2.2, 2.4 and 3.1, and eight in the cet, logmsa and shift tests.
     - The header's prose no longer matches the target table's title, the expected messages follow the new bands, and the values that follow the statistics were taken again. anchor-3.1 keeps its 0.2 % against the trap-by-trap computation. At 1e4 s the map's binning misses that by 0.42 %, listed as wearchar:cet:map_binning.
     - the unit tests of `make check`
     - covered, wearchar:cet:map_binning open
   * - R4
     - medium
     - Each ratio is taken at one level of the other variable. With the chosen set, the supply ratio at 300 K is 2.79 and the temperature ratio at 1.44 V is 11.0 after ten years, while the thesis's "up to" covers every curve of its figure.
     - The header prints both ratios at the other condition. As targets they were met only from one start, by a set whose cabin peak was 0.52 mV (runs on the branch at about 18:20 UTC), so they are not searched for.
     - anchor-1.6
     - printed, not a target
   * - R5
     - low
     - The early band of sqrt(10) is wider than the data force. The reviewer found a set that meets every target with every early ratio within a factor of 2, with the exponent at 0.1201 and the supply ratios at the edge. The header repeated "up to 8" above a ratio of 20.19 at 1 s.
     - The header says that the temperature ratio can exceed the thesis's 8 at short times. Searches with a factor of 2 from three starts failed (runs on the branch at about 18:20 UTC), so the band stays the reading of "of that order".
     - anchor-2.6
     - covered
   * - R6
     - low
     - The exponent is met only as a fit over the whole span. The local exponent of the 400 K curve is 0.053 from 1e8 s to ten years, and the power law overshoots CET at ten years by 36 %.
     - The header prints the late local exponent and no longer says that the shift grows over the years.
     - the header of kits/sky130_fd_sc_hd/ageing.tcl
     - covered
   * - R7
     - low
     - README pointed to a Section 10 of this record that did not exist.
     - This section.
     - none
     - covered

11 Review of the flip-flop's stored states and constraint searches
==================================================================

Two parts of the flip-flop sky130_fd_sc_hd__dfxtp_1 were reviewed by one reviewer who had no part in them and was given only the requirements (the specification of the flip-flop and the plan's Sections 5, 7 and 9) and a description of both parts with their measurements. The first part reaches each of the eight stored states of CLK, D and Q by its own short transient in one ngspice session, clocking Q in before CLK and D take the state's levels, and reads every node at the transient's end. CLK takes 0.5 and the stored Q the probability of D. The second part finds setup, hold and pulse width by bisection on the offset inside one ngspice session, against the criterion that the capture fails or clock-to-Q exceeds its settled value by 10 %. The reviewer ran both test files and an independent Python and ngspice search of its own. It found the offset convention, the 10 % criterion with its own reference per edge, the fixed window, the failure marker of a bracket that does not hold, the eight stored states and X9's hand sum of 0.20 under `-prob {D 0.8}` sound. It did not examine other kits, aged netlists in the constraint deck, the cold corner, the dependence on the Q load, the planned Liberty groups and gates, or a whole `make check`. The stored-state part is built; the searches are not yet part of `lib`. The findings, Y1 to Y4, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 6 28 28 18 14

   * - finding
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - Y1
     - high
     - A fresh_typ deck of 36 setup and hold searches on 3 by 3 slews and 12 pulse-width searches printed 808 transients and hit the 900 s tool limit after 451. The time step of a twentieth of the fastest ramp over the whole transient costs up to 5.2 s a transient at mixed slews, each search starts from a bracket of several ns, and every step runs `reset`. The reviewer's projection adds about 84 core-minutes to CI, with a cabin_end_hot deck of about 47 minutes on the critical path.
     - Halve at a 10 ps step until the bracket is a few ps wide, then finish at the fine step. Start each aged variant from the fresh value with a narrow bracket checked at both ends. Set the offset with `alter` on the sources. Split the deck by kind, each still stepping every variant, and derive the time limit from the transient count.
     - none yet
     - open, waits for the searches to join `lib` (wearchar:cells:study)
   * - Y2
     - low
     - No test compares a setup and a hold value with a separately written deck and search. The reviewer's own deck gave setup 95.70 ps and hold between -64.60 and -64.75 ps against the built 95.87 and -64.78 ps at CLK 0.5 ns, D 0.5 ns and 9 fF.
     - Commit such a deck under tests/cases and compare within 2 ps.
     - none yet
     - open, waits for the searches to join `lib`
   * - Y3
     - low
     - sky130_fd_sc_hd__dlclkp_1, a clock gate whose latch is a state table, passed `cells` and `shift` as combinational, with X5 at a stress fraction of 0.5 where the stored enable gives 0.25.
     - `cells` refuses a cell with clock_gating_integrated_cell, an internal pin or a state_function by name.
     - sequential-1.3
     - covered
   * - Y4
     - low
     - The stored points carried supply currents read 8 ns into each state, 3.07 nA against 0.029 nA at 500 ns in one state, where leakage per state will be needed.
     - The stored points carry no supply currents. Leakage per state will come from a settled run.
     - sequential-3.1
     - covered
