==========================
wearchar study run record
==========================

1 Design
========

`make study` builds the libraries that CI does not: the power-law corner cabin_end_hot_powerlaw and the logmsa corner cabin_end_hot_logmsa, together with fresh_typ, fresh_hot and cabin_end_hot. Since the run of Section 9 it also builds the study cells sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__fa_1 and sky130_fd_sc_hd__o211ai_4 beside the seven cells of CI, and its shifts take the input probabilities A1 0.3 and B1 0.8 (every other input 0.5). The hot corners come from decks that step the fresh, powerlaw, logmsa and cet variants in one ngspice session, one deck per cell and arc since the run of Section 9 and one per cell before. The target then runs the unseen-point gate (`wearchar verify`) and the timed-path gate (`wearchar paths`) on every library written, the chain of the study cells (tests/cases/chain_study.v) since the run of Section 9, the OpenSTA reading gate, `wearchar delays` on the three aged corners, the pending-list check and `signoff run signoff/sky130_study.toml`. The runs of Sections 2 to 4 used every input probability at its default of 0.5.

Each run below is named by its start time and the commit it ran at. The machine has 8 cores, and the decks ran with WEARCHAR_JOBS=3 while other runs shared the cores, so the times are not those of an idle machine.

2 Run of 2026-12-21, 00:09 UTC
==============================

The run started at commit 278a3a0 with cells sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__clkinv_8 and sky130_fd_sc_hd__a21oi_2. Two of its stages failed, and both causes were mended before the stages were run again on the same libraries at 00:31 UTC. The unseen-point gate of cabin_end_hot_logmsa found clkinv_8's energy tables left out without a pending row, and the row was added. Signoff found no committed sample of the logmsa corner, which was then copied from this run into doc/samples. The signoff configuration also gained fresh_hot before signoff ran again. The rerun of signoff ended in SIGNOFF PASS (rebuilt 3 of 3, liberty 65 of 65, reference 1 of 1, logic 15 of 15, arcs 285 of 285).

The cost of the run is given in the following table.

.. list-table::
   :header-rows: 1

   * - stage
     - transients
     - time
   * - characterisation, fresh_typ
     - 1529
     - 915.9 s for both, 3 decks at a time
   * - characterisation, hot group (fresh, powerlaw, logmsa, cet)
     - 6116
     -
   * - shift, three methods
     - none
     - 17.8 s
   * - timed paths, five libraries
     - chain decks
     - 20.8 s to 27.0 s each

The worst unseen-point error of each timing table is below 5 % at every corner. The largest ratios are listed in the following table, from the `wearchar verify` stages of this run (bound 5 % or 2 ps for timing, 10 % or 0.5 fJ for energy).

.. list-table::
   :header-rows: 1

   * - corner
     - worst timing error
     - at
     - worst energy error
   * - cabin_end_hot
     - 4.80 % rise_transition
     - clkinv_8, slew 0.79229 ns, load 0.70638 pF
     - 0.297 fJ fall_power (a21oi_2 A1)
   * - cabin_end_hot_powerlaw
     - 4.76 % rise_transition
     - clkinv_8, same point
     - 0.302 fJ fall_power (a21oi_2 A1)
   * - cabin_end_hot_logmsa
     - 4.77 % rise_transition
     - clkinv_8, same point
     - 0.296 fJ fall_power (a21oi_2 A1)

clkinv_8's fall_power misses at every 125 C corner and its energy tables are left out there. The logmsa corner adds the row power:sky130_fd_sc_hd/cabin_end_hot_logmsa/sky130_fd_sc_hd__clkinv_8/A/Y (1.483 fJ, 53.0 %, at slew 1.2169 ns, load 0.14351 pF) to signoff/pending.

The timed-path errors of the chain were 2.61 % to 7.03 % at every corner, against a bound of 10 %.

3 Run of 2026-12-21, 02:03 UTC
==============================

The run started at commit 012ec0b with the seven cells of the CI sample (sky130_fd_sc_hd__inv_1, __clkinv_8, __a21oi_2, __buf_1, __nand2_1, __nor2_1 and __conb_1) and added the mapping gate, the aged check and the SDF reads. Four stages failed. The three `wearchar delays` stages stopped at conb_1, which has no timing arcs, and the command now names such a cell and goes on. Signoff found the four support cells missing from the configuration's cell list and the committed study samples still holding three cells. The cell list was completed, the samples were copied from this run, and the `delays` stages and signoff were run again on the same libraries at 02:27 UTC. Signoff then ended in SIGNOFF PASS (rebuilt 3 of 3, liberty, reference, logic and arcs all passed).

The cost of the run is given in the following table.

.. list-table::
   :header-rows: 1

   * - stage
     - transients
     - time
   * - characterisation, fresh_typ
     - 2484
     - 918.3 s for both, 3 decks at a time
   * - characterisation, hot group (fresh, powerlaw, logmsa, cet)
     - 9936
     -
   * - shift, three methods
     - none
     - 43.5 s
   * - timed paths, five libraries
     - chain and adder path decks
     - 34.3 s to 42.5 s each

Every timing table met the unseen-point bound. The largest errors were 4.84 % (clkinv_8 cell_rise at fresh_hot, slew 1.2169 ns, load 0.70638 pF) and, among the aged corners, 4.80 % (clkinv_8 rise_transition at cabin_end_hot). clkinv_8's energy tables are left out at the four 125 C libraries and stand in signoff/pending with their errors, as in Section 2.

Yosys mapped tests/cases/adder4.v onto each library as 41 cells (inv_1 11, nand2_1 10, nor2_1 18, a21oi_2 2). Its worst path, a[0] rise to sum[3] rise through 10 cells, is given for each library in the following table, from the mapping and aged-check stages. The aged libraries time the netlist mapped onto fresh_hot.

.. list-table::
   :header-rows: 1

   * - library
     - worst path
     - against fresh_hot
     - timed-path error, input rise and fall
   * - fresh_typ
     - 0.75477 ns
     -
     - 1.33 %, 1.71 %
   * - fresh_hot
     - 0.73274 ns
     -
     - 1.32 %, 1.22 %
   * - cabin_end_hot
     - 0.76107 ns
     - +3.87 %
     - 1.14 %, 1.15 %
   * - cabin_end_hot_powerlaw
     - 0.78318 ns
     - +6.88 %
     - 1.04 %, 1.12 %
   * - cabin_end_hot_logmsa
     - 0.74388 ns
     - +1.52 %
     - 1.23 %, 1.17 %

4 Run of 2026-12-21, 02:27 UTC
==============================

The run started at commit 2d8d904 with the same seven cells, on cores 0 to 3 with WEARCHAR_JOBS=3, and every one of its 26 stages passed. It wrote the same transients as the run of Section 3 (2484 at fresh_typ and 9936 in the hot group, characterisation 966.9 s), and its figures equal that run's: the unseen-point errors, the mapped adder (41 cells and the worst paths of Section 3), the timed-path errors and the delay shifts of Section 5. Signoff ended in SIGNOFF PASS (rebuilt 3 of 3, liberty 125 of 125, reference 1 of 1, logic 40 of 40, arcs 573 of 573). The timed-path stages took 227.4 s to 331.9 s each, because a refinement run shared the cores.

5 Delay shifts by method
========================

The change of each cell's mean rise and fall delay at the kit's middle slew and load, against fresh_hot, is given in the following table, from the `wearchar delays` stages of the runs of Sections 3 and 4, which agree to the last digit. conb_1 has no timing arcs and no shift.

.. list-table::
   :header-rows: 1

   * - cell
     - fresh_hot
     - powerlaw
     - logmsa
     - cet
   * - sky130_fd_sc_hd__inv_1
     - 102.784 ps
     - +5.346 ps (+5.20 %)
     - +1.423 ps (+1.38 %)
     - +3.166 ps (+3.08 %)
   * - sky130_fd_sc_hd__clkinv_8
     - 63.218 ps
     - +4.038 ps (+6.39 %)
     - +1.109 ps (+1.75 %)
     - +2.434 ps (+3.85 %)
   * - sky130_fd_sc_hd__a21oi_2
     - 105.175 ps
     - +7.217 ps (+6.86 %)
     - +1.780 ps (+1.69 %)
     - +4.190 ps (+3.98 %)
   * - sky130_fd_sc_hd__buf_1
     - 126.656 ps
     - +7.768 ps (+6.13 %)
     - +2.068 ps (+1.63 %)
     - +4.602 ps (+3.63 %)
   * - sky130_fd_sc_hd__nand2_1
     - 117.064 ps
     - +5.541 ps (+4.73 %)
     - +1.475 ps (+1.26 %)
     - +3.281 ps (+2.80 %)
   * - sky130_fd_sc_hd__nor2_1
     - 114.849 ps
     - +8.467 ps (+7.37 %)
     - +1.816 ps (+1.58 %)
     - +4.750 ps (+4.14 %)

The power law takes every PMOS at stress fraction 1 for the whole mission (79.5 mV), so it moves the delays most. logmsa moves them least, because its fit to CET misses by 20.4 mV rms (Section 6). The three cells of the run of Section 2 gave the same figures.

6 The logmsa fit
================

The logmsa parameters of the kit, from `wearchar shift -method {powerlaw logmsa cet} -mission cabin`, are listed in the following table. The trap statistics behind them are assumed, not fitted to silicon.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - source
   * - tau_C
     - 9.459e5 s
     - geometric mean of the trap list
   * - tau_E
     - 3.125e7 s
     - geometric mean of the trap list
   * - E0
     - 0.50 eV
     - capture activation energy of the ageing file
   * - tox
     - 4.23 nm
     - toxe of the pfet_01v8 tt model card
   * - K
     - 5417.9 V
     - fitted
   * - B
     - 0.10802 eV nm/V
     - fitted
   * - beta
     - 1, at its bound
     - fitted
   * - rms and worst residual
     - 20.4 mV and 38.0 mV
     - 140 points, CET values up to about 61 mV

The fit is poor at short times. With tau_C near 1e6 s the law is nearly linear below 1e6 s and gives about 0.1 mV at 1e4 s, where CET gives about 25 mV, and that accounts for most of the residual. With beta at 1 a duty-cycled scenario saturates: s d = 0.5 at 400 K cannot exceed 36.4 mV however long it runs. A phase of full stress at a lower temperature after a hot one lowers the shift, because its degradation curve lies below the shift and Figure 3.9's rule then relaxes the device, where CET would keep the occupancy rising. These are results of the thesis model with trap-averaged times, and the study reports them rather than correcting them.

The shifts of the runs of Sections 2 and 3 (cabin mission, every probability at 0.5) are given in the following table, as peak over the powered moments and value at the mission's end. Every PMOS of inv_1, clkinv_8, buf_1 and nand2_1, four of a21oi_2 and nor2_1's X0 have stress fraction 0.5, a21oi_2's X4 and X7 have 0.375, and nor2_1's X3, under X0 in the stack, has 0.25.

.. list-table::
   :header-rows: 1

   * - stress fraction
     - powerlaw
     - logmsa
     - cet
   * - 0.5
     - 79.47 mV
     - 22.24 mV peak, 12.68 mV end
     - 48.38 mV peak, 28.00 mV end
   * - 0.375
     - 79.47 mV
     - 19.17 mV peak, 10.55 mV end
     - 46.86 mV peak, 27.14 mV end
   * - 0.25
     - 79.47 mV
     - 15.34 mV peak, 7.97 mV end
     - 44.73 mV peak, 25.92 mV end

7 Refinement run of the study cells
===================================

The grids of sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__fa_1 and sky130_fd_sc_hd__o211ai_4 in kits/sky130_fd_sc_hd/grids.tcl come from `wearchar refine -corners {fresh_typ cabin_end_hot cabin_end_hot_powerlaw} -cells {sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__o211ai_4}`, run at commit 6c2723e with the study's probabilities (A1 0.3, B1 0.8) from 05:45 to 06:52 UTC with WEARCHAR_JOBS=6 on cores 0 to 5, while a CI-sample build and two test runs shared cores 6 and 7. The hot decks stepped fresh, cet and powerlaw. The passes are given in the following table.

.. list-table::
   :header-rows: 1

   * - pass
     - transients, fresh_typ
     - transients, hot group
     - decks
   * - 1
     - 4256
     - 12768
     - 26
   * - 2
     - 2604
     - 7812
     - 26
   * - 3
     - 428
     - 1284
     - 10

The fourth pass found no point to run. Every arc of mux2i_1 ended with its worst midpoint miss below half the bound. fa_1's three SUM arcs filled both timing axes (10 by 10) with misses of 1.22 to 1.91 times half the bound before the last insertion, and o211ai_4's A2 filled both timing axes with 3.96 before the last insertion. o211ai_4's B1 and C1 ended with a full slew axis and 1.03 and 1.13 times half the bound on it. Those arcs are judged at the unseen points by the full bound in the study run.

The cost of one transient, from the first pass's decks (start of the deck's log to its last result, ngspice start included, eight cores busy), is given in the following table.

.. list-table::
   :header-rows: 1

   * - cell
     - fresh_typ
     - hot group
   * - sky130_fd_sc_hd__mux2i_1
     - 0.29 to 0.37 s
     - 0.24 to 0.32 s
   * - sky130_fd_sc_hd__fa_1
     - 0.86 to 1.00 s
     - 0.83 to 0.93 s
   * - sky130_fd_sc_hd__o211ai_4
     - 0.72 to 0.90 s
     - 0.63 to 0.77 s

8 The CI sample after the change to one deck per arc
====================================================

The committed CI sample (doc/samples/wearchar_sky130_fd_sc_hd__cabin_end_hot.lib) was written again at commit 3b7ca8e by `wearchar lib -corner {fresh_typ cabin_end_hot}` on the seven CI cells (WEARCHAR_JOBS=2, 05:50 to 06:17 UTC). Every timing table and every energy table of a single-state arc equals the previous sample to the last printed digit, so starting each arc's deck from the fixed window seed changed no printed value. The energy tables of a21oi_2's B1, the only arc of the sample with more than one sensitising state, changed because an entry is now the mean over the three states and no longer the slowest state's energy. The largest change is 3.70 fJ (21.6 %) in rise_power at the smallest slew and load (0.01 ns, 0.0005 pF), and 0.61 fJ (6.3 %) in fall_power at the largest slew and the smallest load.

9 Run of 2026-12-21, 06:57 UTC, with the ten cells
==================================================

The run started at commit b2b4f81 with the seven cells of CI and mux2i_1, fa_1 and o211ai_4, on cores 0 to 5 with WEARCHAR_JOBS=6, while a CI run on a clean clone used cores 6 and 7. It ended at 08:22 UTC (84 minutes). 30 of its 31 stages passed. Signoff failed only on the rebuilt item, because the committed study samples were those of the seven cells. The three aged samples were then copied from this run into doc/samples/study (commit 796d995), and `signoff run signoff/sky130_study.toml` on the same libraries ended in SIGNOFF PASS (rebuilt 3 of 3, liberty 170 of 170, reference 1 of 1, logic 60 of 60, arcs 1380 of 1380).

The transients of each cell are given in the following table. The characterisation took 4232.9 s. Its longest deck, fa_1's A>SUM in the hot group (3232 transients), ran for 3217 s.

.. list-table::
   :header-rows: 1

   * - cell
     - fresh_typ
     - hot group (fresh, powerlaw, logmsa, cet)
   * - sky130_fd_sc_hd__inv_1
     - 224
     - 896
   * - sky130_fd_sc_hd__clkinv_8
     - 245
     - 980
   * - sky130_fd_sc_hd__a21oi_2
     - 1060
     - 4240
   * - sky130_fd_sc_hd__buf_1
     - 123
     - 492
   * - sky130_fd_sc_hd__nand2_1
     - 416
     - 1664
   * - sky130_fd_sc_hd__nor2_1
     - 416
     - 1664
   * - sky130_fd_sc_hd__conb_1
     - 0
     - 0
   * - sky130_fd_sc_hd__mux2i_1
     - 852
     - 3408
   * - sky130_fd_sc_hd__fa_1
     - 3152
     - 12608
   * - sky130_fd_sc_hd__o211ai_4
     - 1408
     - 5632
   * - all
     - 7896
     - 31584

The worst unseen-point error of each cell over the five libraries, as a share of its bound (above 1 misses), is given in the following table, read from the state files that `lib` wrote. The timing bound is 5 % or 2 ps and the energy bound 10 % or 0.5 fJ. clkinv_8's energy tables miss at every 125 C library and are left out with their rows in signoff/pending, as before. Every other table of every cell passes.

.. list-table::
   :header-rows: 1

   * - cell
     - timing, worst
     - energy, worst
   * - sky130_fd_sc_hd__inv_1
     - 0.90 (cell_fall, cabin_end_hot_powerlaw)
     - 0.48 (fall_power, fresh_hot)
   * - sky130_fd_sc_hd__clkinv_8
     - 0.97 (cell_rise, fresh_hot)
     - 2.97 (fall_power, cabin_end_hot_logmsa), left out
   * - sky130_fd_sc_hd__a21oi_2
     - 0.88 (B1 cell_fall, fresh_typ)
     - 0.60 (A1 fall_power, cabin_end_hot_powerlaw)
   * - sky130_fd_sc_hd__buf_1
     - 0.46 (cell_rise, fresh_typ)
     - 0.30 (rise_power, fresh_hot)
   * - sky130_fd_sc_hd__nand2_1
     - 0.83 (B cell_fall, fresh_typ)
     - 0.59 (A fall_power, fresh_hot)
   * - sky130_fd_sc_hd__nor2_1
     - 0.78 (B cell_fall, cabin_end_hot_powerlaw)
     - 0.52 (B fall_power, fresh_hot)
   * - sky130_fd_sc_hd__mux2i_1
     - 0.59 (A0 cell_fall, fresh_typ)
     - 0.45 (A0 fall_power, fresh_hot)
   * - sky130_fd_sc_hd__fa_1
     - 0.84 (A to SUM positive_unate, cell_rise, cabin_end_hot_powerlaw)
     - 0.21 (CIN to SUM, rise_power, cabin_end_hot_logmsa)
   * - sky130_fd_sc_hd__o211ai_4
     - 0.80 (C1 cell_rise, fresh_hot)
     - 0.81 (B1 fall_power, fresh_hot)

The stress fraction of each PMOS of the three study cells under A1 0.3 and B1 0.8, and its peak shift, are given in the following table, from the shift files of this run. A cell that lacks a pin named in the probabilities keeps its own pins at 0.5, and its shift file lists the pairs it did not apply (mux2i_1: B1 0.8; fa_1: A1 0.3 and B1 0.8). The power law takes every PMOS at 79.470 mV.

.. list-table::
   :header-rows: 1

   * - cell
     - PMOS
     - stress fraction
     - logmsa
     - cet
   * - sky130_fd_sc_hd__mux2i_1
     - X0, X1, X4
     - 0.5
     - 22.241 mV
     - 48.385 mV
   * - sky130_fd_sc_hd__mux2i_1
     - X2
     - 0.425
     - 20.470 mV
     - 47.522 mV
   * - sky130_fd_sc_hd__mux2i_1
     - X7
     - 0.525
     - 22.794 mV
     - 48.646 mV
   * - sky130_fd_sc_hd__fa_1
     - X2, X4, X5, X7, X9, X14, X21, X23, X25
     - 0.5
     - 22.241 mV
     - 48.385 mV
   * - sky130_fd_sc_hd__fa_1
     - X3, X6, X10, X19
     - 0.375
     - 19.173 mV
     - 46.861 mV
   * - sky130_fd_sc_hd__fa_1
     - X8
     - 0.25
     - 15.338 mV
     - 44.731 mV
   * - sky130_fd_sc_hd__o211ai_4
     - X2, X7, X14, X20 (gate A1)
     - 0.7
     - 26.284 mV
     - 50.214 mV
   * - sky130_fd_sc_hd__o211ai_4
     - X12, X13, X21, X28 (gate A2)
     - 0.44
     - 20.839 mV
     - 47.705 mV
   * - sky130_fd_sc_hd__o211ai_4
     - X5, X17, X19, X22 (gate B1)
     - 0.2
     - 13.449 mV
     - 43.558 mV
   * - sky130_fd_sc_hd__o211ai_4
     - X6, X15, X16, X24 (gate C1)
     - 0.5
     - 22.241 mV
     - 48.385 mV

Yosys maps the adder onto 44 cells at every corner (inv_1 10, nand2_1 14, nor2_1 15, a21oi_2 4 and o211ai_4 1), because the study libraries hold o211ai_4. fa_1 is kept from ABC, which maps single-output cells only. The worst path runs from b[0] rise to sum[3] rise through 8 cells: 0.83674 ns at fresh_typ and 0.79723 ns at fresh_hot. The aged check times the fresh_hot mapping at 0.82926 ns with cabin_end_hot (+4.02 %), 0.85424 ns with cabin_end_hot_powerlaw (+7.15 %) and 0.80975 ns with cabin_end_hot_logmsa (+1.57 %).

The timed-path errors against ngspice (bound 10 %) are given in the following table, input rise and input fall. The study chain runs through mux2i_1's select in both senses, fa_1 from A to SUM (negative, with COUT switching) and from CIN to COUT (with SUM switching), and o211ai_4 from A1.

.. list-table::
   :header-rows: 1

   * - library
     - chain of tests/cases/chain.v
     - mapped adder path
     - study chain
   * - fresh_typ
     - 2.29 %, 3.08 %
     - 1.44 %, 2.71 %
     - 1.43 %, 4.21 %
   * - fresh_hot
     - 1.37 %, 3.48 %
     - 1.77 %, 2.24 %
     - 1.35 %, 3.55 %
   * - cabin_end_hot
     - 1.76 %, 3.40 %
     - 1.48 %, 2.23 %
     - 1.55 %, 3.74 %
   * - cabin_end_hot_powerlaw
     - 2.03 %, 3.33 %
     - 1.27 %, 2.23 %
     - 1.64 %, 3.88 %
   * - cabin_end_hot_logmsa
     - 1.53 %, 3.44 %
     - 1.64 %, 2.22 %
     - 1.45 %, 3.62 %

The change of each cell's mean rise and fall delay at the kit's middle slew and load against fresh_hot is given in the following table, from the `wearchar delays` stages of this run. The shifts take the probabilities A1 0.3 and B1 0.8, so a21oi_2's cet and logmsa shifts differ from those of Section 5. The power law does not use the probabilities.

.. list-table::
   :header-rows: 1

   * - cell
     - fresh_hot
     - powerlaw
     - logmsa
     - cet
   * - sky130_fd_sc_hd__inv_1
     - 102.784 ps
     - +5.346 ps (+5.20 %)
     - +1.423 ps (+1.38 %)
     - +3.166 ps (+3.08 %)
   * - sky130_fd_sc_hd__clkinv_8
     - 63.218 ps
     - +4.038 ps (+6.39 %)
     - +1.109 ps (+1.75 %)
     - +2.434 ps (+3.85 %)
   * - sky130_fd_sc_hd__a21oi_2
     - 105.175 ps
     - +7.217 ps (+6.86 %)
     - +1.564 ps (+1.49 %)
     - +4.039 ps (+3.84 %)
   * - sky130_fd_sc_hd__buf_1
     - 126.656 ps
     - +7.768 ps (+6.13 %)
     - +2.068 ps (+1.63 %)
     - +4.602 ps (+3.63 %)
   * - sky130_fd_sc_hd__nand2_1
     - 117.064 ps
     - +5.541 ps (+4.73 %)
     - +1.475 ps (+1.26 %)
     - +3.281 ps (+2.80 %)
   * - sky130_fd_sc_hd__nor2_1
     - 114.849 ps
     - +8.467 ps (+7.37 %)
     - +1.816 ps (+1.58 %)
     - +4.750 ps (+4.14 %)
   * - sky130_fd_sc_hd__mux2i_1
     - 139.713 ps
     - +9.385 ps (+6.72 %)
     - +2.430 ps (+1.74 %)
     - +5.501 ps (+3.94 %)
   * - sky130_fd_sc_hd__fa_1
     - 302.007 ps
     - +21.685 ps (+7.18 %)
     - +5.039 ps (+1.67 %)
     - +12.360 ps (+4.09 %)
   * - sky130_fd_sc_hd__o211ai_4
     - 100.608 ps
     - +5.626 ps (+5.59 %)
     - +1.440 ps (+1.43 %)
     - +3.302 ps (+3.28 %)

The timed-path stages of this run took 54 to 90 s each. In the CI run on the clean clone of the same commit at cores 6 and 7, the three timed-path stages took 500.5 s, 532.0 s and 601.2 s, because decks/chain.sp left ngspice at its default of two solver threads, and two chains at a time on two cores thrashed. Two copies of that run's fresh_typ chain deck (tests/cases/chain.v), run together on cores 6 and 7 at 08:30 UTC, took 234 s with the default threads and 26 s with one thread each, to the same delays. The chain deck now sets one thread and quits after its run, since batch mode would otherwise run the transient a second time.

10 Run of 2026-12-21, 08:35 UTC
===============================

`make study` ran whole on a clean clone at commit 68d42fc, on cores 0 to 3, 6 and 7 with WEARCHAR_JOBS=6, and ended at 09:55 UTC. All 31 stages passed, and `signoff run signoff/sky130_study.toml` ended in SIGNOFF PASS (rebuilt 3 of 3, liberty 170 of 170, reference 1 of 1, logic 60 of 60, arcs 1380 of 1380), so the three aged libraries of that run equal the committed samples of Section 9 byte for byte. The characterisation took 3786.9 s. The commit differs from b2b4f81 in the chain deck's thread and quit, the merge check on leakage held twice, and documents.

11 Cost of a timing point before and after the window change
=============================================================

Each input edge of a point now runs in a transient of its own from the operating point of its input state, and sources and loads are set with `alter` instead of `alterparam` and `reset` (README Section 3). `tclsh tests/bench_deck.tcl LIBDIR` runs the first arc of each cell, every state and every grid point, at fresh_typ, and takes off the time of the same deck without points (ngspice's start and the model load, 4.9 s to 6.7 s). Both versions were timed in one run on core 7 at 12:20 UTC, the version before the change from a worktree of f3d0700 and the version after it from commit 04c1648, while a library build used cores 0 to 5. Their figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - cell
     - points
     - transients before
     - transients after
     - s per point before
     - s per point after
     - s per transient before
     - s per transient after
   * - sky130_fd_sc_hd__inv_1
     - 100
     - 112
     - 224
     - 0.054
     - 0.027
     - 0.048
     - 0.012
   * - sky130_fd_sc_hd__fa_1
     - 112
     - 130
     - 286
     - 0.564
     - 0.452
     - 0.486
     - 0.177
   * - sky130_fd_sc_hd__o211ai_4
     - 72
     - 73
     - 210
     - 0.452
     - 0.444
     - 0.446
     - 0.152

A transient costs a third of what it did, because `reset` no longer runs for every point. A point costs two transients and, because the supply current settles later than the output, about one rerun with a doubled window in two points, so the cost per point fell by a fifth for fa_1 and stayed for o211ai_4. The figure of inv_1 is small beside the spread of the model load and is not more than a bound.

12 The CI sample after the window change
========================================

The committed CI sample was written again at commit 04c1648 by `wearchar cells` on the seven CI cells, `wearchar shift -method cet -mission cabin` and `wearchar lib -corner {fresh_typ cabin_end_hot}` (WEARCHAR_JOBS=6 on cores 0 to 5, 12:20 to 12:26 UTC, 327 s in all). Against the previous sample, fall_transition moved by at most 0.01 ps and cell_fall by at most 0.01 ps, because the output fall is the first edge and its transient started from the same operating point before. The output rise, which used to follow the fall in the same transient, moved most in a21oi_2's A1: cell_rise by 4.18 ps (4.8 %) and rise_transition by 2.95 ps (4.7 %), both at one point. rise_power moved by at most 0.66 fJ (3.0 %, a21oi_2's A2), and fall_power by at most 0.22 fJ, a large share of a near-zero entry (a21oi_2's A1, -0.34 fJ before and -0.12 fJ after).

13 Run of 2026-12-21, 12:23 UTC, after the window change
========================================================

`make study` ran on a clean clone at commit 7e7172c with an empty HOME, on cores 2 to 7 with WEARCHAR_JOBS=6, while CI runs used cores 0 and 1, and ended at 13:13 UTC (3022 s). 30 of its 31 stages passed: every study library passed the mapping gate, the aged check, the SDF reads, the unseen-point and timed-path gates and the study chains. Signoff failed only on the rebuilt item, because the committed study samples were those of Section 9. The three aged samples were then copied from this run into doc/samples/study, and `signoff run signoff/sky130_study.toml` on the same libraries ended in SIGNOFF PASS (rebuilt 3 of 3, liberty 170 of 170, reference 1 of 1, logic 60 of 60, arcs 1380 of 1380). The characterisation took 2610.4 s, against 3786.9 s in the run of Section 10.

Against the samples of Section 9, the output fall, the first edge of each point, moved by at most 0.08 ps. The output rise moved most in fa_1's A to SUM, where cell_rise grew by 10.7 ps (11.9 %) at cabin_end_hot, 12.2 ps (13.6 %) at cabin_end_hot_powerlaw and 9.7 ps (10.8 %) at cabin_end_hot_logmsa, all at one point, because SUM's rise now starts from the operating point with the carry stack settled. rise_power moved by at most 2.1 fJ (4.1 %, o211ai_4's A1) and fall_power by at most 0.33 fJ (3.4 %, fa_1's CIN to SUM).

The mean delay change of each cell at the kit's middle slew and load, from `wearchar delays` on each aged corner of this run, is given in the following table.

.. list-table::
   :header-rows: 1

   * - cell
     - fresh_hot
     - cet
     - powerlaw
     - logmsa
   * - sky130_fd_sc_hd__a21oi_2
     - 105.984 ps
     - +4.168 ps (+3.93 %)
     - +7.435 ps (+7.01 %)
     - +1.621 ps (+1.53 %)
   * - sky130_fd_sc_hd__buf_1
     - 126.656 ps
     - +4.602 ps (+3.63 %)
     - +7.768 ps (+6.13 %)
     - +2.068 ps (+1.63 %)
   * - sky130_fd_sc_hd__clkinv_8
     - 63.218 ps
     - +2.434 ps (+3.85 %)
     - +4.038 ps (+6.39 %)
     - +1.109 ps (+1.75 %)
   * - sky130_fd_sc_hd__fa_1
     - 302.648 ps
     - +12.368 ps (+4.09 %)
     - +21.721 ps (+7.18 %)
     - +5.045 ps (+1.67 %)
   * - sky130_fd_sc_hd__inv_1
     - 102.784 ps
     - +3.166 ps (+3.08 %)
     - +5.346 ps (+5.20 %)
     - +1.423 ps (+1.38 %)
   * - sky130_fd_sc_hd__mux2i_1
     - 140.071 ps
     - +5.555 ps (+3.97 %)
     - +9.475 ps (+6.76 %)
     - +2.454 ps (+1.75 %)
   * - sky130_fd_sc_hd__nand2_1
     - 117.064 ps
     - +3.281 ps (+2.80 %)
     - +5.541 ps (+4.73 %)
     - +1.475 ps (+1.26 %)
   * - sky130_fd_sc_hd__nor2_1
     - 115.230 ps
     - +4.811 ps (+4.18 %)
     - +8.568 ps (+7.44 %)
     - +1.842 ps (+1.60 %)
   * - sky130_fd_sc_hd__o211ai_4
     - 100.884 ps
     - +3.333 ps (+3.30 %)
     - +5.677 ps (+5.63 %)
     - +1.455 ps (+1.44 %)

14 Extracted netlists
=====================

From commit a1936ac on, every sky130 cell is simulated from the C-only extraction of the kit's layout that `signoff extract` writes. The committed CI sample was written again at that commit by `wearchar cells` on the seven CI cells, `wearchar shift -method cet -mission cabin` and `wearchar lib -corner {fresh_typ cabin_end_hot}` (WEARCHAR_JOBS=6 on cores 2 to 7, 14:22 to 14:31 UTC, 524 s). The unseen-point gate passed at fresh_typ, fresh_hot and cabin_end_hot with the committed grids. The CI run on a clean clone of commit 404e76d (two cores, empty HOME, TERM unset, 14:47 to 15:14 UTC, 1609 s) passed all 20 stages and signoff. `make study` on a clean clone of commit a1936ac (cores 2 to 7, WEARCHAR_JOBS=6, 14:23 to 15:25 UTC, characterisation 3150.7 s) passed 30 of its 31 stages; signoff failed only on the rebuilt item, the three aged samples were copied from that run, and `signoff run signoff/sky130_study.toml` on the same libraries then ended in SIGNOFF PASS (rebuilt 3 of 3, liberty 170 of 170, reference 1 of 1, logic 60 of 60, arcs 1380 of 1380). Its unseen-point gate passed at every corner, clkinv_8's energy tables standing in signoff/pending with their new errors.

The median error of delays and slews against the kit's fresh_typ tables, from signoff's reference check, is given per cell in the following table. The plain figures come from the `make study` run of 13:16 UTC at commit af7a84f (31 of 31 stages, SIGNOFF PASS with rebuilt 3 of 3), the extracted ones from the run above.

.. list-table::
   :header-rows: 1

   * - cell
     - plain netlist
     - extracted netlist
   * - sky130_fd_sc_hd__inv_1
     - 11.60 %
     - 9.03 %
   * - sky130_fd_sc_hd__clkinv_8
     - 17.02 %
     - 7.26 %
   * - sky130_fd_sc_hd__a21oi_2
     - 6.94 %
     - 3.90 %
   * - sky130_fd_sc_hd__buf_1
     - 11.86 %
     - 10.01 %
   * - sky130_fd_sc_hd__nand2_1
     - 6.27 %
     - 8.43 %
   * - sky130_fd_sc_hd__nor2_1
     - 8.81 %
     - 9.09 %
   * - sky130_fd_sc_hd__mux2i_1
     - 7.97 %
     - 6.13 %
   * - sky130_fd_sc_hd__fa_1
     - 20.70 %
     - 9.37 %
   * - sky130_fd_sc_hd__o211ai_4
     - 18.01 %
     - 10.03 %
   * - all study cells
     - 13.79 %
     - 8.26 %

The trap statistics are those of Section 9, so each PMOS keeps its shift; the extraction names a21oi_2's PMOS X4 to X8 where the schematic named them X1 to X4 and X6. The mean delay change of each cell at the kit's middle slew and load, from `wearchar delays` on each aged corner of the two study runs, is given in the following table.

.. list-table::
   :header-rows: 1

   * - cell
     - fresh_hot, plain / extracted
     - cet, plain / extracted
     - powerlaw, plain / extracted
     - logmsa, plain / extracted
   * - sky130_fd_sc_hd__a21oi_2
     - 105.984 / 118.471 ps
     - +3.93 / +3.89 %
     - +7.01 / +6.93 %
     - +1.53 / +1.51 %
   * - sky130_fd_sc_hd__buf_1
     - 126.656 / 152.233 ps
     - +3.63 / +3.45 %
     - +6.13 / +5.82 %
     - +1.63 / +1.55 %
   * - sky130_fd_sc_hd__clkinv_8
     - 63.218 / 69.238 ps
     - +3.85 / +3.64 %
     - +6.39 / +6.03 %
     - +1.75 / +1.66 %
   * - sky130_fd_sc_hd__fa_1
     - 302.648 / 424.209 ps
     - +4.09 / +4.34 %
     - +7.18 / +7.63 %
     - +1.67 / +1.76 %
   * - sky130_fd_sc_hd__inv_1
     - 102.784 / 107.964 ps
     - +3.08 / +3.11 %
     - +5.20 / +5.25 %
     - +1.38 / +1.40 %
   * - sky130_fd_sc_hd__mux2i_1
     - 140.071 / 160.921 ps
     - +3.97 / +3.94 %
     - +6.76 / +6.72 %
     - +1.75 / +1.74 %
   * - sky130_fd_sc_hd__nand2_1
     - 117.064 / 124.632 ps
     - +2.80 / +2.83 %
     - +4.73 / +4.77 %
     - +1.26 / +1.27 %
   * - sky130_fd_sc_hd__nor2_1
     - 115.230 / 125.137 ps
     - +4.18 / +4.22 %
     - +7.44 / +7.53 %
     - +1.60 / +1.61 %
   * - sky130_fd_sc_hd__o211ai_4
     - 100.884 / 117.425 ps
     - +3.30 / +3.27 %
     - +5.63 / +5.56 %
     - +1.44 / +1.43 %

15 Anchored trap statistics
===========================

From this section on, the trap statistics are the ones that `make anchor` chose against the thesis's Figure 1.2 (README Section 1). The emission statistics are those of Section 9, and capture is slower, spread wider and more strongly activated (log10 tau_C mean 9.1643 and spread 4.0124 against 6.0 and 3.5, capture activation energy 0.72962 eV against 0.50, gamma 3.836 /V against 3.0). Ten years of constant stress then give a shift at 400 K 7.88 times that at 300 K (1.35 with the statistics of Section 9, the same computation at commit 6523279) and a shift at 1.80 V 1.99 times that at 1.44 V. The shifts under constant stress, from `::wearchar::cet::constant` on the committed statistics, run at commit 893a0bf on 2026-12-21 at about 18:45 UTC, are given in the following table.

.. list-table::
   :header-rows: 1

   * - condition
     - 1 s
     - 1e4 s
     - 1e6 s
     - 1e8 s
     - ten years
   * - 300 K, 1.80 V
     - 0.17 mV
     - 1.42 mV
     - 3.25 mV
     - 5.86 mV
     - 6.50 mV
   * - 400 K, 1.80 V
     - 3.33 mV
     - 20.01 mV
     - 34.15 mV
     - 48.17 mV
     - 51.17 mV
   * - 400 K, 1.60 V
     - 2.26 mV
     - 13.59 mV
     - 23.55 mV
     - 33.36 mV
     - 35.44 mV
   * - 400 K, 1.44 V
     - 1.62 mV
     - 9.65 mV
     - 16.97 mV
     - 24.13 mV
     - 25.66 mV
   * - ratio 400 K to 300 K
     - 20.19
     - 14.13
     - 10.51
     - 8.22
     - 7.88
   * - ratio 1.80 V to 1.60 V at 400 K
     - 1.47
     - 1.47
     - 1.45
     - 1.44
     - 1.44
   * - ratio 1.80 V to 1.44 V at 400 K
     - 2.06
     - 2.07
     - 2.01
     - 2.00
     - 1.99

`make study` ran on a clean clone of commit 7e0b4cc (cores 2 to 7, WEARCHAR_JOBS=6, 17:10 to 17:51 UTC). That commit holds the statistics committed since, under a header that was worded again later without a change of value. It passed 30 of its 31 stages. signoff failed only on the rebuilt item, the three aged samples were copied from that run, and `signoff run signoff/sky130_study.toml` on the same libraries then ended in SIGNOFF PASS (rebuilt 3 of 3, liberty 170 of 170, reference 1 of 1, logic 60 of 60, arcs 1380 of 1380). The unseen-point gate passed at every corner, clkinv_8's energy tables standing in signoff/pending with their new errors. The fresh corners do not depend on the statistics, so the kit medians of Section 14 stand.

The peak and end shift of each PMOS of a21oi_2 over the cabin mission, with A1 at 0.3 and B1 at 0.8, from the shift file of that run, are given in the following table.

.. list-table::
   :header-rows: 1

   * - PMOS
     - stress fraction
     - cet peak / end
     - logmsa peak / end
     - powerlaw peak / end
   * - X5, X9
     - 0.70
     - 28.60 / 5.53 mV
     - 1.49 / 0.44 mV
     - 69.69 / 69.69 mV
   * - X7, X8
     - 0.50
     - 23.92 / 4.60 mV
     - 0.96 / 0.30 mV
     - 69.69 / 69.69 mV
   * - X4, X6
     - 0.17
     - 13.68 / 2.46 mV
     - 0.28 / 0.10 mV
     - 69.69 / 69.69 mV

The power law (a = 4.7045 mV, b = 0.13774) treats every PMOS as stressed at 400 K for the whole ten years, so it stands about three times above CET's peak. The log law's fit puts beta on its upper bound with an rms residual of 22.3 mV, because tau_C, the geometric mean of the trap list, is now 1.4e9 s and ln(1 + t/tau_C) stays nearly linear over the mission. That miss stands in signoff/pending as wearchar:logmsa:beta_bound. The mean delay change of each cell at the kit's middle slew and load, from `wearchar delays` on each aged corner, is given in the following table beside the run of Section 14, which had the statistics of Section 9 on the same extracted netlists. fresh_hot does not depend on the statistics and is that of Section 14.

.. list-table::
   :header-rows: 1

   * - cell
     - fresh_hot
     - cet, before / anchored
     - powerlaw, before / anchored
     - logmsa, before / anchored
   * - sky130_fd_sc_hd__a21oi_2
     - 118.471 ps
     - +3.89 / +1.65 %
     - +6.93 / +6.03 %
     - +1.51 / +0.06 %
   * - sky130_fd_sc_hd__buf_1
     - 152.233 ps
     - +3.45 / +1.67 %
     - +5.82 / +5.06 %
     - +1.55 / +0.07 %
   * - sky130_fd_sc_hd__clkinv_8
     - 69.238 ps
     - +3.64 / +1.79 %
     - +6.03 / +5.27 %
     - +1.66 / +0.07 %
   * - sky130_fd_sc_hd__fa_1
     - 424.209 ps
     - +4.34 / +1.90 %
     - +7.63 / +6.60 %
     - +1.76 / +0.07 %
   * - sky130_fd_sc_hd__inv_1
     - 107.964 ps
     - +3.11 / +1.50 %
     - +5.25 / +4.57 %
     - +1.40 / +0.06 %
   * - sky130_fd_sc_hd__mux2i_1
     - 160.921 ps
     - +3.94 / +1.88 %
     - +6.72 / +5.83 %
     - +1.74 / +0.07 %
   * - sky130_fd_sc_hd__nand2_1
     - 124.632 ps
     - +2.83 / +1.37 %
     - +4.77 / +4.15 %
     - +1.27 / +0.05 %
   * - sky130_fd_sc_hd__nor2_1
     - 125.137 ps
     - +4.22 / +1.75 %
     - +7.53 / +6.53 %
     - +1.61 / +0.06 %
   * - sky130_fd_sc_hd__o211ai_4
     - 117.425 ps
     - +3.27 / +1.55 %
     - +5.63 / +5.56 %
     - +1.44 / +0.06 %

With these statistics the seven cool idle years of the cabin mission recover most of what the three hot years built, and CET's mission-aware delay change falls to between a quarter and a third of the flat power-law margin. That ratio holds for the chosen set only. The header of the ageing file gives two other sets that meet every target, with CET cabin peaks of 1.31 and 37.42 mV at stress fraction 0.5 against 23.92 mV, while the power law stays between 66 and 70 mV, so the anchor does not yet settle how far the flat margin overshoots (wearchar:kit:anchor in signoff/pending).
