# wearchar

## 1 Design

wearchar characterises standard cells fresh and after NBTI ageing, and writes Liberty that OpenSTA and Yosys read. It is a Tcl package (tclsh 8.6 with tcllib) with a small C extension for the CET map, and it drives ngspice 45 in batch mode. Every table value in a written library comes from the project's own ngspice runs. The kit's Liberty files are read only for their header, their index values and their pin functions.

A cell is aged in two steps. An operating-point deck sets every input state of the cell and gives each PMOS its stress fraction, the weighted share of states in which its gate-source voltage is at most -0.9 VDD. A mission, an ordered list of stress and idle phases, then turns the stress fraction into a threshold shift. In the timing deck every shifted PMOS has a voltage source in series with its gate, and a parameter steps the deck through the fresh and the aged values, so the fresh and aged tables of a cell come from one ngspice session.

Every cell is simulated from the C-only extraction of the kit's layout that `signoff extract` writes (Magic, flat, with the schematic's port order and net names), because the kit's own tables were characterised from extracted layout and `signoff` simulates this very netlist. The kit file says so (`set netlist_source extracted`) and names the signoff configuration that the extraction is given, kits/sky130_fd_sc_hd/extract.toml, which holds only the kind and the kit. The kit's schematic netlist still names the cells and their port order, and an extraction whose ports differ from it is refused. `cells` runs the extraction once per call for all the cells it names, 1.6 s for one cell and 4.3 s for ten on a loaded 8-core machine, and writes one netlist per cell into the work area. A cell whose layout cannot be extracted fails by name with signoff's message, and then no file of the work area changes. An input is a port that reaches transistor gates and otherwise only capacitors, so a port on a diffusion, a bulk or a resistor is none. The aged netlist places each series source between the PMOS's gate terminal and its gate net, so the net keeps the extraction's capacitors and the device names are the extraction's (X0, X1 and on, in Magic's order rather than the schematic's).

A flip-flop reaches each stored state by a transient rather than by DC sources, because its stored level has two DC solutions. The kit's Liberty ff group names the clock (clocked_on) and the data pin (next_state), and every combination of clock, data and stored level (eight for sky130_fd_sc_hd__dfxtp_1) runs as a transient of its own from a DC start in the one ngspice session. The data pin stands at the stored level while the clock rises at 1 ns, the clock moves to the state's level at 2 ns without another rising edge, and the data pin moves to the state's level at 3 ns. Every node voltage is read at 8 ns, the transient's end. Each stored output must then lie within 0.5 % of VDD of its rail, and every PMOS must be stressed or not alike at 7 ns and at 8 ns, or the cell fails with the state named. The second check is made on the PMOS verdicts rather than on every node, because nodes that two off devices isolate (a_975_413 and a_561_413 of dfxtp_1) keep the charge that the clock edges coupled onto them, up to 2.1 V, far longer than the transient. The clock has probability 0.5 and the stored level takes that of the data pin. `cells` accepts a flip-flop clocked on the rising edge of one pin with one data pin and no clear, preset or other input, and refuses every other sequential cell by name. `lib` and `refine` refuse a cell set that holds a flip-flop, as do `verify` and `delays` for the cell set of their work area, because its timing arcs are not built.

The power law is the static worst case that automotive teams sign off with a flat margin: every PMOS takes stress fraction 1 at the hottest phase for the whole mission, so the stress fractions reach the tables only through the other two methods. Three ageing methods are compared, following the thesis "Abstraction of Aging Models for High Level Degradation Prediction". They are listed in the following table.

| method   | model                                                                                  | thesis section | state     |
|----------|----------------------------------------------------------------------------------------|----------------|-----------|
| powerlaw | a t^b at the hottest phase, stress fraction 1 over the whole mission, a and b fitted to CET | 3.1.4          | built     |
| logmsa   | Equation 3.4 per phase scenario, transitions between degradation and relaxation curves, K, B and beta fitted to CET | 3.1.5 | built |
| cet      | capture-emission-time map of trap occupancy, per PMOS stress fraction                  | 3.1.3          | built     |

The kits are sky130_fd_sc_hd, sg13g2_stdcell and ASAP7 (RVT, 7.5 track). Only sky130_fd_sc_hd has a kit file so far. A kit file in kits/ holds every fact that differs between kits and names its Liberty files exactly, because the kits ship several corners whose index values differ. A cell found in no named file, or in more than one, is an error.

The trap statistics in kits/sky130_fd_sc_hd/ageing.tcl are assumed, not fitted to silicon. The file must say so (`status assumed`), or it is refused, and every shift file and shift report repeats it.

The ageing file is generated by `make anchor` (bin/anchor, lib/wearchar/anchor.tcl), and its header names the run: the statistics moved with their bounds and start, the statistics held, the targets with their tolerances, the count of evaluations, the shifts and ratios reached, and the shifts over the cabin mission of the chosen set and of two bracketing sets. The anchor is Figure 1.2 of the thesis (Section 1.2), where ten years of constant stress give a shift at 400 K up to 8 times that at 300 K, and at -1 V up to 2 times that at -0.8 V. The two gate voltages stand in the proportion of the nominal supply to 0.8 of it. The ten-year ratios are taken as goals, the temperature ratio at the nominal supply and the supply ratio at 400 K. At the earlier times a ratio must be within a factor of sqrt(10) of its goal either way, because a lognormal capture tail makes the temperature ratio fall with time wherever the shift still grows (doc/design_review.rst Section 10). The level of 50 mV is the kit file's own assumption for a 130 nm PMOS, not the thesis's.

Constant stress says nothing about recovery, so the emission statistics (the mean and spread of log10 tau_E and the emission activation energy) are held at the values the file states, and the search moves the mean and spread of log10 tau_C, the correlation, the capture activation energy and gamma. A Nelder-Mead search from a stated start gives the chosen set. Two more searches from the chosen set look for the least and the greatest CET peak over the cabin mission, at a stress fraction of 0.5, among statistics that meet every target, and the header gives all three sets with their shifts by method. The targets leave that result wide open (wearchar:kit:anchor in signoff/pending), so the bracket is printed wherever the statistics are. Each search is held within the bounds and runs for at most 1500 evaluations of the CET map. The impact mean is then scaled so that the level meets its goal, and every value is rounded to five significant digits before the last evaluation. Every search must meet every target, or the run stops with an error that names each target missed with the value reached, and the file is left as it was. The seed, the trap count, the reference condition and the logmsa block are kept from the file. The targets are listed in the following table, all under constant stress at 1.80 V unless stated.

| target                                                               | goal    | accepted               |
|----------------------------------------------------------------------|---------|------------------------|
| 400 K / 300 K after ten years                                        | 8       | 7.2 to 8.8             |
| 1.80 V / 1.44 V at 400 K after ten years                             | 2       | 1.8 to 2.2             |
| both ratios at 1 s, 1e4 s, 1e6 s and 1e8 s                           | 8 and 2 | within a factor of sqrt(10) |
| power-law exponent b at 400 K from 1 s to ten years, as the power-law method fits it | 0.17 | 0.12 to 0.25 |
| shift at 398.15 K after ten years                                    | 50 mV   | 45 to 55 mV            |

The exponent target is a fit over the whole span, because a search for the ratios alone can end on statistics whose shift hardly grows after the first second. The local exponent of the late years is lower, and the header prints it. `shift` prints the two ratios after ten years and the level that the kit's statistics give, beside the anchor, and every shift file holds them under `anchor`. `lib` refuses a shift file without them.

The CET map is built from a trap list that splitmix64 generates with the seed of the ageing file: log10 tau_C and log10 tau_E normal and correlated, the threshold impact exponential. Each trap's times are scaled to the mission's stress condition (its hottest stress phase) by Arrhenius factors with their own activation energies for capture and emission, and tau_C also by the voltage acceleration of capture. The impact, weighted by tau_E/(tau_C+tau_E), is binned on 128 by 128 bins of log10 tau from 1e-9 s to 1e11 s (traps outside fall into the edge bins) and smoothed by a Gaussian of one bin width in both axes, cut at four bins and renormalised at the edges so that the total is kept. While powered, a PMOS of stress fraction s moves each bin by P(t+dt) = Pinf + (P - Pinf) exp(-k dt), k = s/tau_C + (1-s)/tau_E, Pinf = s/(tau_C k), and unpowered it decays with tau_E (Equations 3.1 and 3.2 of the thesis). The on and off periods of a stress phase compose into one affine map per bin, and the shift is the weighted sum of the occupancies (Equation 3.3). The generator, the binning, the convolution and the occupancy steps are in src/cet.c, which `make ext` builds against Tcl's stubs into build/ext.

The power law's a and b are fitted by least squares of log10 shift on log10 time to CET runs of constant stress at the mission's hottest phase, at four times a decade from 1 s to the mission's length. a and b are solved for, not searched within bounds. `shift` prints the fit and its rms and worst residual, and writes them to every shift file.

The mission-aware log law (logmsa) reads Equation 3.4 of the thesis as dVth = A(V,T) ln(1 + ts/tau_C (1/(1 + tr/tau_E))^beta), with the natural logarithm and the exponent beta on the relaxation factor only, so that with tr = 0 it is A(V,T) ln(1 + ts/tau_C) and a longer tr never raises the shift. A(V,T) = K exp(-E0/kB T) exp(B V/(tox kB T)) is Equation 3.5. tau_C and tau_E are the geometric means (the mean of log10 tau) over the kit's trap list of the CET method, and E0 is the capture activation energy that every trap of the list shares. tox is the oxide thickness of the kit's PMOS model card, given with the supplies of the fit in the logmsa block of the ageing file (`set logmsa {tox 4.23 supplies {1.62 1.80 1.98}}`). K, B and beta are fitted by least squares in volts to CET runs at the reference temperature, four times a decade from 1 s to the mission's length: constant stress at each supply of the block, and stress for the whole span then relaxation at the reference supply. K and B separate only over more than one supply. beta is held within 0 to 1, because above 1 the degradation curve of a scenario with relaxation in it falls at long times and the transitions below need a curve that can be inverted. `shift` prints the parameters and the rms and worst residual in mV, and writes them to every shift file.

B is searched as the voltage coefficient c = B/(tox kB T) within 0 to 20 /V. A fitted beta or c within 1e-9 of its search range of a bound is taken to lie on it. A value that a bound holds (the curves would take it past the bound) ends within about 4e-11 of the range from the bound, while one whose least squares are flat there is located only to 2e-9 to 1e-6 of the range, so a fit to curves made with beta exactly 1 is not reported. `shift` prints a line for each such parameter, for example `logmsa: beta = 1 lies on its upper bound 1; the fit is constrained there`, and the fit's entry in every shift file lists them under `at_bound` with the side and the bound, B's in eV nm/V (`at_bound {beta {upper 1.0}}`, empty when none). `lib` refuses a shift file whose power-law or logmsa fit lacks `at_bound`.

A phase of stress fraction s and duty d is a scenario with ts = s d t and tr = (1 - s d) t, t being the degradation time, with A(V,T) at the phase's temperature and supply. Idle phases have s d = 0. The transitions follow Figure 3.9 of the thesis. When a phase starts below the present shift, the device relaxes on Equation 3.4 with the stress time of the curve it followed held and the relaxation time growing, scaled to the shift at the change, until that relaxation curve meets the new phase's degradation curve at the same degradation time, and then follows the degradation curve. When a phase starts at or above the shift, degradation continues on the new curve from the time at which it reaches the shift. Temperature and supply act through A(V,T) only, so relaxation runs at one rate in every phase. The peak is the largest shift at the start and end of every stress phase, where relaxation only falls and degradation only rises, and the shift file also holds the shift at the mission's end and at every phase's end.

## 2 Set-up

`make ext` builds the C extension of the CET map into build/ext/wearchar_cet.so under the repository's root. `shift` loads it for every method and stops with a message naming `make ext` where it is missing, and every other make target builds it first. A first run characterises one cell. It is typed in the repository's root:

```
make ext
bin/wearchar cells sky130_fd_sc_hd__inv_1
bin/wearchar shift -method cet -mission cabin
bin/wearchar lib -corner fresh_typ
```

`cells` extracts the cell's layout and writes the cell set, `shift` runs the operating points of inv_1 and the CET map of the cabin mission and writes the cell's shift file, and `lib` characterises the cell at 25 C. The library lands in build/lib/sky130_fd_sc_hd/fresh_typ/wearchar_sky130_fd_sc_hd__fresh_typ.lib, beside the netlist sky130_fd_sc_hd__inv_1.sp that `signoff` simulates. `bin/wearchar lib -corner cabin_end_hot` then builds the aged library from the same shift file, and fresh_hot from the same decks. The four commands took 32 s on a fresh clone at commit 404e76d (2026-12-21, 15:18 UTC, two cores of the machine while a study run used the other six). Section 5 lists where every file of the run goes.

The full build and the checks are two commands, both run from the repository's root:

```
make lib     # characterise the study cells on the embedded default mission
make check   # unit tests, characterisation, gates and signoff
```

A third target, `make study`, builds the power-law and logmsa libraries with the rest and judges them. It is not run in CI.

`make lib` builds the libraries of the study cells sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__clkinv_8 and sky130_fd_sc_hd__a21oi_2, and of the support cells that Yosys needs to map a design (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor2_1 and the tie cell sky130_fd_sc_hd__conb_1), at cabin_end_hot and the fresh corners fresh_typ and fresh_hot. The cabin mission is kept in missions/cabin.tcl, so no input is needed on a fresh machine.

`make check` runs the unit tests (`tclsh tests/all.tcl`), the aged-point test that guards the aged netlist, the CET point that compares the cabin shift at two supplies with a plain Tcl computation from a committed trap list (`tclsh tests/cet_point.tcl`), the characterisation of the seven cells at fresh_typ and cabin_end_hot (with fresh_hot from the same decks), the mapping gate on every library written (`tclsh synth/map.tcl LIBERTY ...`), the aged check of the mapped adder (`tclsh sta/aged.tcl FRESH AGED ...`), the reading of every SDF written, the unseen-point gate and the timed-path gate on every library written, the OpenSTA reading gate (`tclsh sta/read_all.tcl FILE ...`), a check that signoff/pending holds no accuracy gate, and `signoff run signoff/sky130.toml`. It prints the pending list, the time of each stage and a closing line 'N passed, N failed'. .ci/run calls `make check`.

`make study` (`tclsh tests/check.tcl study`) runs `shift` with all three methods and the study's input probabilities (`-prob {A1 0.3 B1 0.8}`), and builds the seven cells of `make lib` and the study cells sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__fa_1 and sky130_fd_sc_hd__o211ai_4 at fresh_typ, cabin_end_hot, cabin_end_hot_powerlaw and cabin_end_hot_logmsa in one `lib` call, so each hot deck steps fresh, powerlaw, logmsa and cet in one ngspice session. It then runs the mapping gate, the aged check, the SDF reads and the unseen-point and timed-path gates on the five libraries, the timed-path gate on the chain of the study cells (tests/cases/chain_study.v, both senses of mux2i_1's select, fa_1 with its other output switching, and o211ai_4), the OpenSTA reading gate, `wearchar delays` on the three aged corners, the pending-list check and `signoff run signoff/sky130_study.toml`, which also compares the committed samples of the three aged corners. Its summary is kept in doc/study_runs.rst.

Both commands first install the apt packages they use (tcl-dev, tcllib, gnuplot-nox) where one is missing, and build the C extension. `make bench` times the CET cabin mission over every PMOS of the built cells. ngspice, OpenSTA (`sta`), Yosys and the PDK under $PDK_ROOT come with the machine image, and a missing tool stops the build with its name. A gate's run of Yosys or OpenSTA, and an ngspice run of `paths` or of the second-deck tests, is stopped after 900 s, far above its normal run, and the stage then fails naming the tool (the environment variable WEARCHAR_TOOL_LIMIT sets another whole number of seconds). The project also needs `signoff`, which judges the written libraries against its own ngspice runs, and whose `signoff extract` writes the netlists that `cells` places in the work area. Only a last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list in signoff/pending, and `make check` accepts it as a passing stage without the libraries being signed off. A signoff run that exits with an error fails the stage, whatever its last line says.

## 3 Commands

Each command can be typed in tclsh after `package require wearchar` (start tclsh from the repository's root with `TCLLIBPATH=lib`), or in a shell as `bin/wearchar CMD ...`, which runs one command and exits. The commands are listed in the following table.

| command        | example                                                                                          | reads                                | writes |
|----------------|--------------------------------------------------------------------------------------------------|--------------------------------------|--------|
| cells          | `wearchar cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__a21oi_2`                                 | kit schematic, layout (by `signoff extract`) and Liberty | cell set, extracted netlists |
| mission define | `wearchar mission define cabin -phase {stress 400K duty 0.5 years 3} -phase {idle 300K years 7}` | the mission it replaces, if any      | mission file |
| shift          | `wearchar shift -method {powerlaw logmsa cet} -mission cabin -prob {A1 0.3 B1 0.8}`              | cells, mission, kit ageing file      | shift file per cell, operating-point runs |
| lib            | `wearchar lib -corner {fresh_typ cabin_end_hot}`                                                 | cells, mission, shift, kits/KIT/grids.tcl | timing decks, library with its netlists and plots, library states |
| verify         | `wearchar verify -corner fresh_hot`                                                              | library states                       | report of the worst unseen-point error per table |
| paths          | `wearchar paths -corner cabin_end_hot_powerlaw`                                                  | a written library and its CELL.sp    | report of OpenSTA against ngspice arrival times |
| delays         | `wearchar delays -corner cabin_end_hot_logmsa`                                                   | library states of the corner and the fresh corner | report of each cell's mean rise and fall delay change at the kit's middle slew and load |
| refine         | `wearchar refine -corners {fresh_typ cabin_end_hot cabin_end_hot_powerlaw} -cells {CELL ...}`    | cells, shift, kits/KIT/grids.tcl     | kits/KIT/grids.tcl |
| help           | `wearchar help lib`                                                                              | nothing                              | the command's options with their forms and defaults |

Section 5 gives the place of every file. Bad input gets a message that names the argument and the accepted form, exit status 1, and no state file is changed. Pins left out of `-prob` take 0.5, and the shift file lists them as defaulted. A flip-flop's clock is listed there with source clock and its stored output with source stored and the data pin it follows, and `-prob` naming either fails. A key may be given once in a phase. A mission file is checked whenever a command reads it, before any deck runs: each of its keys and those of each phase must stand exactly once, each phase must read as the `-phase` it was defined with, and its totals must follow from its phases. `lib` reads the mission and every shift file of its aged corners before it makes a run folder, and where a shift file is missing it names the `shift` command to run first. `mission define` of a name that exists replaces that mission and says so. Where the phases or the period changed, it lists the shift files made from the old mission, which `lib` refuses as stale until `shift` runs again, with the `shift` command that made them.

`wearchar help` (or `-h` or `--help`) prints one line per command, the command's name followed by its options, with optional ones in brackets. `wearchar help CMD` adds each option of CMD with its accepted form and its default. Both take the option names and defaults from the command's own option parser. An unknown command fails with the list of commands.

The lines in the table can be typed in bash exactly as printed. Bash splits a braced list into words, so `-phase {stress 400K duty 0.5 years 3}` reaches bin/wearchar as `-phase`, `{stress`, `400K`, `duty`, `0.5`, `years` and `3}`. When the words fail the command's options, bin/wearchar joins each run of words from one that opens a brace to the one that closes it, with single spaces, and reads the run as one braced argument, as tclsh would. The rule is given in the following table.

| shell words                                                        | run as |
|--------------------------------------------------------------------|--------|
| parse as the command's options                                     | given, braces and all |
| fail, and every brace run closes as one list                       | joined, with the message tclsh gives if they still fail |
| fail, and a brace never closes or a run holds a word with a space  | given, with the usual message and a hint to quote the list |

A word with a space inside a brace run comes from quotes that the shell has already removed, so the run is not joined. In a shell a list is quoted without its braces (`-phase 'stress 400K duty 0.5 years 3'`). A list quoted with its braces (`'{stress ...}'`) keeps them as part of the value, and a line that then fails gets a hint to drop them.

`verify` fails when a table in a library misses the ngspice value at an off-grid point (one third into every interval of both axes) by more than its bound: 5% or 2 ps, whichever is larger, for cell_rise, cell_fall, rise_transition and fall_transition, and 10% or 0.5 fJ, whichever is larger, for rise_power and fall_power. The internal energy of an edge is the supply's energy over the edge's window, less the leakage of the settled input state after the edge (from its operating point) over that window, less the capacitance times the supply times the actual swing of every output that rises in that window. A table entry is the mean of that energy over the arc's sensitising states, where a transient that switches two outputs (fa_1's SUM and COUT) gives each output half, so that a power tool which adds the tables of every toggling output counts one input edge once. `lib` leaves a cell with an arc that misses out of the library whole, so no input of a written cell lacks its arcs, and `verify` then fails unless each missing arc stands in signoff/pending as arc:KIT/CORNER/CELL/PIN/OUTPUT with its error, followed by /positive_unate or /negative_unate where the pin has a timing group per sense. An energy table that misses leaves out only that arc's internal_power group, and `verify` then needs the row power:KIT/CORNER/CELL/PIN/OUTPUT, so the cell keeps its timing. A pending row for an arc or energy table that is written fails `verify` too. `verify` takes each cell's function from the kit's Liberty, and every arc that the function gives must stand in the cell's state, kept or left out, so a state without the arcs of an input pin fails, as does an arc that the function does not give. A tie cell has none. The unseen points of each judged table must also cover its grid: every interval of index_1 crossed with every interval of index_2, the last ones included and the energy tables on their own axes, must hold a point strictly inside it. A table with an empty interval fails, named with the interval's indices and bounds, and an unseen point that is not a slew, a load, a table kind and a finite value fails its state file. `paths` times the cell chain of tests/cases/chain.v with OpenSTA (sta/paths.tcl) and simulates the same chain at transistor level in ngspice. It also maps tests/cases/adder4.v onto the library as the mapping gate does and takes the worst path of the mapped netlist. That path's cells are simulated as a chain in which each side input is tied to a state that sensitises the path, and every other cell input on a path net is copied as a load. A library arc holds the slowest of its sensitising states, so the chain is run for each combination of the path cells' states (at most 27) and the slowest delay is taken. OpenSTA times the same path through the same pins in the whole mapped netlist. Both input edges are compared in ns, and `paths` fails when an arrival time differs by more than 10%. The input transition and output load (`-slew` and `-load`, 0.05 ns and 0.01 pF by default) are given to OpenSTA in ns and pF, and to ngspice in seconds and farads. `-verilog` names another chain, and an empty `-design` times that chain without the mapped design. `refine` is a separate run that inserts index points where interpolation misses half the bound, at most 10 per axis, and writes them to kits/KIT/grids.tcl, which is committed. The timing tables and the energy tables start from the kit's index values and are refined apart, so an arc's rise_power and fall_power tables may have axes of their own; a point of those axes that lies on a timing point is not run twice. Without `-cells` every cell of the cell set is refined. With it only the cells named are, and the entries of all other cells and their comment lines are copied from the committed file unchanged. The file's header names the run that made each entry. Library builds and CI read that file and never refine.

The mapping gate (`tclsh synth/map.tcl LIBERTY ...`) maps tests/cases/adder4.v, a 4-bit ripple-carry adder, onto each library with Yosys and synth/map.ys. Yosys runs in build/map/LIBRARY, where it writes mapped.v. ABC maps onto the library's cells, hilomap places sky130_fd_sc_hd__conb_1 for constants and insbuf places sky130_fd_sc_hd__buf_1 between two ports. ABC maps without a buffer, so the gate itself checks that the library holds every cell that synth/map.ys names, with the function its role needs. dfflibmap is left out until a flip-flop is characterised. The gate fails on a library that the Liberty reader or Yosys cannot read, on any warning or error in the Yosys log (ABC's included), and on a mapped netlist with an unmapped Yosys gate, a cell the library lacks or an assign statement. OpenSTA then reads the mapped netlist with the same library, links it and reports the worst path at an input transition of 0.05 ns and an output load of 0.01 pF, and writes mapped.sdf beside it. The OpenSTA scripts set the command and report units to ns and pF (`set_cmd_units`) and the gates check OpenSTA's `report_units`, so these values and every reported time are the same physical quantities whatever the library's time_unit and capacitive_load_unit. mapped.sdf keeps the library's time unit. The gate prints the cell count per cell and the worst path.

The Liberty reader refuses a file that holds a number that is not finite (nan, inf or infinity in any case and sign, or an exponent beyond the range of a double) in any table, index or numeric attribute, and names the line, cell and group of each. OpenSTA reads such a table without a warning and drops its arc, and Yosys maps onto the cell regardless. For the same reason the Liberty writer fails, naming the cell and group, rather than write such a number.

`tclsh sta/aged.tcl FRESH AGED ...` times the netlist mapped onto the fresh library with the fresh library and with each aged library of the same temperature and supply. Each aged worst path must be slower than the fresh one. The arrival times are compared in ns, so libraries with different time units are compared correctly. The same netlist is timed throughout, because ABC may map differently onto an aged library.

The reading gate takes SDF files as `-sdf SDF NETLIST LIBERTY`, each read in its own OpenSTA session after its library and netlist. OpenSTA accepts a wrong DESIGN and a TIMESCALE other than the library's without a warning, so the gate also compares the header's DESIGN, SDFVERSION, TIMESCALE and TEMPERATURE with the netlist's module and the library's time_unit and nom_temperature. Every Liberty file that OpenSTA reads cleanly, in either form, is then read in full by the project's Liberty reader, and a file that the reader refuses fails the gate. Every arc that report_annotated_delay counts must be annotated. Without arguments the gate reads every library under build/lib and every build/map/*/mapped.sdf with the netlist and library copy beside it.

An arc is a related pin and one output. Its timing tables hold at every point the slowest of its sensitising side states, and its transition tables the largest. Where a pin drives the output positive-unate in some side states and negative-unate in others (mux2i_1's S, every input of fa_1 to SUM), the arc is written as two timing groups, positive_unate and negative_unate, each the slowest over the states of its sense, as the kit's own library writes fa_1. Such a pair is named PIN+ and PIN- in state files and reports. Internal power stays one group per related pin and output. In a cell with several outputs each arc sweeps its own output's load, and every other output carries a fixed load, the smallest load index of the kit's tables for it (0.5 fF for fa_1). Such a deck also requires every other output at a rail at the end of each edge's window. Arcs of a cell with several outputs are named PIN>OUTPUT (A>SUM) in results files and in kits/KIT/grids.tcl.

Each point of a timing deck switches the input twice, and its first edge is the one that makes the output fall. An inverting arc therefore starts with its input low and a non-inverting arc (buf_1) with its input high, and the output rise is always the second edge. Each edge runs in a transient of its own that starts from the DC operating point of its input state, because internal nodes that an NMOS pulls high (fa_1's carry stacks) creep for microseconds after an edge, and a second edge in the same transient moved with the first edge's window by about 0.15 % per doubling out to 1 us (a copy of the timing deck at commit f3d0700 for fa_1's A to SUM with B = CIN = 1 at fresh_typ, its first window stepped from 0.6 ns to 1 us, run on 2026-12-21 at about 12:05 UTC). The inputs' sources and the loads are set with `alter` for each transient, and `alterparam` with `reset` is used only where the variant (fresh or an aged method) changes and for the leakage operating points. An edge's window closes when its crossings are found, its output is within 0.5 % of its rail and every other output at a rail, the time step is finer than a twelfth of its output transition, and the supply current at the window's end is within 1e-3 of the window's peak supply current from the leakage of the new state, which is the supply current at the start of the other edge's transient. A window that fails doubles (a step that is too coarse is refined instead), at most three times, and a value still missing fails the cell and corner by name. The charge that flows after a window closes is counted in no window. A cell without inputs (conb_1) has no arc. Its deck runs only its operating point, and the library gives its outputs their constant functions ("1" and "0") and the cell its leakage, with no capacitance or table on the outputs. The leakage of conb_1 is zero, because its kit netlist holds two poly resistors and no path between the rails.

While its decks run, `lib` prints for each corner the points finished of the total and the decks ended, and the deck that has run longest, at least once a minute and whenever a deck ends.

The commands `map`, `grid`, `inversion` and `report` are not built yet. Each stops with a message saying so, is marked "(not built)" by `help` and stands in signoff/pending.

## 4 Corners

A corner name has the form MISSION_end_TEMP[_METHOD], or fresh_TEMP for unaged cells. TEMP is cold, typ or hot for -40 C, 25 C and 125 C. The process is typical and the supply is the kit's nominal. A name without METHOD means cet. The corners built now are listed in the following table.

| corner                 | temperature | supply | threshold shift |
|------------------------|-------------|--------|-----------------|
| fresh_typ              | 25 C        | 1.80 V | none |
| fresh_hot              | 125 C       | 1.80 V | none, written from the same decks as the aged hot corners |
| cabin_end_hot          | 125 C       | 1.80 V | CET, each PMOS at its largest shift over the powered moments of the cabin mission |
| cabin_end_hot_powerlaw | 125 C       | 1.80 V | power law at the end of the cabin mission, built by `make study` |
| cabin_end_hot_logmsa   | 125 C       | 1.80 V | logmsa, each PMOS at its largest shift over the powered moments of the cabin mission, built by `make study` |

Aged corners of one mission and temperature share their decks, which step the fresh variant and every aged method in one ngspice session.

The cabin mission is three years of stress at 400 K with duty 0.5, then seven idle years at 300 K. Its stress phase lies above 125 C, so the mission, every shift file and shift report made from it and the header comment of every aged library are marked extrapolated. Each aged library takes the largest shift at any powered moment of the mission (the start and end of every on period), because that is when the cell is slowest in use. For the power law this equals the value at the mission's end, and for logmsa it is the larger of the shifts at the start and end of each stress phase. A CET segment whose bins all start on one side of their fixed points moves monotonically, so only its first and last on periods are evaluated; otherwise every on period is, up to 4096, and beyond that 4096 spread evenly in log.

For an aged corner `lib` also plots the aged minus fresh delay of every arc against load (CELL.shift.png beside the library), at the smallest, middle and largest input slew.

The netlist written beside each library (CELL.sp) is the one that `signoff` simulates. For a fresh corner it is the cell's extraction unchanged, and for an aged corner the aged netlist derived from it with the corner's shift fixed in. Its first line names the source and the start of the extraction's digest. `signoff` judges a netlist that holds capacitors against the kit's tables at the extracted bound of 10 %, and both signoff configurations also hold the plain bound to 10 %, so a fresh netlist written without the extraction cannot pass at 25 %.

## 5 Work area

A work area holds the state of one study: the cell set, the missions, the shift files and the library states that `verify` and `delays` read. It is the folder named by `-work DIR`, else the one named by the environment variable WEARCHAR_WORK, else build/work in the current folder. A work area named in either way also holds its own run folder and library folder, so two work areas used from one folder keep their decks and libraries apart. The default work area keeps them beside it, in build/runs and build/lib, where `make check`, the gates and the signoff configuration read them. In a tclsh session `-work` holds for the commands that follow it.

The files are placed as listed in the following table, for the default work area, for a work area WORK named by `-work WORK` or WEARCHAR_WORK=WORK, and for a library folder DIR named by `-out DIR` of `lib` and `paths`. KIT, CORNER, CELL, MISSION and LIBRARY are the names of the run, and TAG is the start of the digest of an operating-point deck.

| file                                          | default work area                             | work area WORK                          | with `-out DIR` |
|-----------------------------------------------|-----------------------------------------------|-----------------------------------------|-----------------|
| cell set                                      | build/work/cells.tcl                          | WORK/cells.tcl                          | unchanged |
| extracted netlists                            | build/work/extracted/CELL.spice               | WORK/extracted/CELL.spice               | unchanged |
| missions                                      | build/work/missions/MISSION.tcl               | WORK/missions/MISSION.tcl               | unchanged |
| shift files                                   | build/work/shift/KIT/CELL.MISSION.tcl         | WORK/shift/KIT/CELL.MISSION.tcl         | unchanged |
| library states, read by `verify` and `delays` | build/work/lib/KIT/CORNER/CELL.tcl            | WORK/lib/KIT/CORNER/CELL.tcl            | unchanged |
| libraries                                     | build/lib/KIT/CORNER/wearchar_KIT__CORNER.lib | WORK/lib/KIT/CORNER/wearchar_KIT__CORNER.lib | DIR/KIT/CORNER/wearchar_KIT__CORNER.lib |
| netlists that `signoff` simulates             | build/lib/KIT/CORNER/CELL.sp                  | WORK/lib/KIT/CORNER/CELL.sp             | DIR/KIT/CORNER/CELL.sp |
| delay shift plots of aged corners             | build/lib/KIT/CORNER/CELL.shift.png           | WORK/lib/KIT/CORNER/CELL.shift.png      | DIR/KIT/CORNER/CELL.shift.png |
| extraction run of `cells` (logs, netlists)    | build/runs/extract                            | WORK/runs/extract                       | unchanged |
| operating-point runs of `shift`               | build/runs/op/CELL-TAG                        | WORK/runs/op/CELL-TAG                   | unchanged |
| timing decks of `lib`                         | build/runs/KIT/CORNER/CELL                    | WORK/runs/KIT/CORNER/CELL               | unchanged |
| chains and mapped design of `paths`           | build/runs/paths/KIT/CORNER                   | WORK/runs/paths/KIT/CORNER              | unchanged |
| refinement passes                             | build/runs/refine/KIT/CORNER/passN            | WORK/runs/refine/KIT/CORNER/passN       | unchanged |
| maps of the mapping gate and sta/aged.tcl     | build/map/LIBRARY in the repository           | build/map/LIBRARY in the repository     | unchanged (the gate's own `-out DIR` names another folder) |
| C extension                                   | build/ext in the repository                   | build/ext in the repository             | unchanged |

The default folders lie in the current folder, which the make targets and the gates take to be the repository's root. Aged corners of one mission and temperature share the run folder MISSION_end_TEMP, and the Makefile of a `lib` call is written in the run folder of its first corner. `-out DIR` moves only the libraries with their netlists and plots, because `verify` and `delays` read the library states in the work area. sta/read_all.tcl without arguments reads every library under the repository's build/lib and every build/map/*/mapped.sdf. `make check` keeps each stage's output in build/check, and the unit tests work in build/tests.

Every state file is a Tcl dict in text form, written to a temporary name and renamed, so an interrupted command leaves the previous file intact. A shift file stores a digest of the wearchar version, the kit file, the mission, the ageing file, the probabilities and the cell netlist it was made from. `lib` stops with an error naming a shift file whose inputs have changed since. The cell set, every shift file and every library state also record the source and digest of each cell's netlist (`netlist {source extracted digest ...}`). `shift` and `lib` refuse a cell set whose extraction has changed since `cells` wrote it, and `delays` refuses a library state whose cell now has another netlist.

Each ngspice run works single threaded in its own folder under the run folder (deck.sp, results.txt and deck.log, beside the cell's cell.sp). A cell with several arcs has one deck per arc, in the folders arc1, arc2 and on, so that a cell with many side states runs on several cores. Each deck steps the fresh and every aged variant of its arc, and the first one also runs the leakage. A deck prints its point count first and a progress line per arc, and appends every finished point to results.txt. The decks of one `lib` call run through `make -j` on a generated makefile. WEARCHAR_JOBS sets the number of parallel decks, which defaults to the number of cores.

## 6 Repository layout

The repository is laid out as follows.

| path           | contents |
|----------------|----------|
| bin/wearchar   | shell entry |
| bin/anchor     | trap statistics search, writes kits/KIT/ageing.tcl |
| lib/wearchar/  | Tcl package: commands, kit access, Liberty reader and writer, missions, CET map and fits, shifts, decks, measurement, tables, refinement, unseen-point, timed-path and mapping gates |
| src/           | C extension: trap generator, binning, convolution and occupancy steps of the CET map |
| decks/         | SPICE templates of the operating-point and timing decks |
| kits/          | kit files, assumed ageing parameters generated by `make anchor`, committed index grids |
| missions/      | embedded default missions |
| signoff/       | signoff configuration and the pending list |
| sta/           | OpenSTA scripts: reading gate for Liberty and SDF (read_all.tcl), path arrival times (paths.tcl), worst paths and SDF of a mapped netlist (mapped.tcl), aged check (aged.tcl) |
| synth/         | Yosys mapping script (map.ys) and mapping gate (map.tcl) |
| tests/         | tcltest files, check stages, cases/ (written here), fixtures/ (taken from elsewhere), faults/ (fault patches) |
| doc/           | design review table, study run record; samples/ holds the cabin_end_hot library as `make lib` writes it, and samples/study/ the aged libraries of `make study`, which signoff compares with the ones just built |
| .ci/run        | CI entry |
