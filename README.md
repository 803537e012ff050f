# Ladex

Ladex sizes low-dropout regulators on the IHP SG13G2 process. Its first design is a supply-noise-cancelling regulator that makes a quiet 1.0 V rail for a SAR ADC from a 1.2 V digital supply. The regulator follows Fig. 4 of *Low Drop-Out (LDO) Voltage Regulator with Improved Power Supply Rejection*: a three-stage error amplifier with a diode-loaded third stage and bleed currents, a pMOS pass device, an rppd feedback divider and a cap_cmim zero capacitor.

The tool is a tclsh program. It builds device tables, sizes the regulator and writes its netlists. It tiles the layout of the regulator's core, `ldo_core`, from leaf cells drawn in Magic, places it in the whole regulator, `ldo`, and writes its LEF. The project's sign-off command, `signoff`, judges what was built.

## What you need

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, benches over corners and mismatch |
| ngspice 45 | device tables and benches, with the kit's PSP models |
| Magic 8.3 | leaf cells and extraction |
| KLayout | the kit's DRC deck, run by `signoff` |
| Netgen | LVS, called by `signoff` |
| tclsh 8.6 with tcllib | the tool and its tests |
| GNU make and patch | the build, and the fault entries' patches |
| Python 3 with the klayout module | `make picture`, through `$PYTHON_EXE` |
| Python 3 with matplotlib | `make plots`, through `PLOT_PYTHON` |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |

## Settings

The tool reads three variables of the environment. Your login shell may set `PDK` for another kit, so set `PDK=ihp-sg13g2` before you run `ladex` or the tests by hand. The Makefile sets `PDK` itself and passes `PDK_ROOT` and `JOBS` through.

| variable | read by | when unset | refused |
|---|---|---|---|
| `PDK` | `ladex gmid`, `size`, `layout` and `check`, and the tests' ngspice runs | `ihp-sg13g2` | any other name |
| `PDK_ROOT` | the same commands | `/opt/pdk` | an empty value, or a folder without `ihp-sg13g2` in it |
| `JOBS` | `ladex gmid`, for the ngspice runs it keeps going at once, `ladex check` and `ladex compare`, for the cores they give `signoff sim -j`, and the Makefile's own calls of `signoff run` and `signoff sim` | 2 | anything but a whole number of at least 1 |

Each of these commands checks them before it starts a run, and names the variable it refuses. A `-jobs N` option of `ladex gmid` or `ladex check` wins over `JOBS`.

## Running

You run the whole job from the project's root with

    make all

It draws the leaf cells, builds the gm/ID tables, sizes the regulator, writes its netlists, tiles the layout of its core and of the whole regulator, extracts them, predicts its loop gain and supply rejection, runs `signoff run signoff/ldo.toml` and checks the prediction against the benches. Each step is also a target of its own, so you can rerun one alone. It builds the layouts and the reduced extractions from source, and every row of the sign-off runs on the extracted netlists.

CI runs `bash .ci/run`, which runs `make all` and `make test` and prints the time of each step at its end. `make times` prints the times that make's steps have written into `build/times.txt` in your own tree. One run of `.ci/run` on a clean clone of commit 2553b79, with an empty HOME and pinned to two cores with `taskset`, took 31.3 minutes. Its steps took these times, which it printed at its end.

| step | time |
|---|---|
| gm/ID tables | 154 s |
| sizing, with the search of about 1,960 candidates | 114 s |
| netlists, layout, extraction and prediction | 41 s |
| sign-off rows, pm_mismatch included | 717 s |
| sign-off fault entries | 386 s |
| sign-off in all | 1,104 s |
| check of the prediction against the benches | 135 s |
| sizing and prediction of the second design | 81 s |
| `make test` | 249 s |

| target | step |
|---|---|
| `make gmid` | writes the gm/ID tables into `build/gmid/` with `ladex gmid` |
| `make size` | sizes the regulator into `build/ldo/` with `ladex size` |
| `make netlist` | writes `build/netlist/ldo_core.spice` and `ldo.spice` with `ladex netlist` |
| `make layout` | tiles `ldo_core` into `build/layout/ldo_core.mag` and `build/gds/ldo_core.gds` with `ladex layout`, then places it in `ldo` and writes `build/layout/ldo.mag`, `build/gds/ldo.gds` and the LEF `build/lef/ldo.lef` |
| `make extraction` | extracts `ldo_core` and `ldo` with resistance and writes the reduced extractions that the rows run on into `build/reduced/` with `ladex extraction` |
| `make reextract` | extracts the layout as it stands with `signoff extract` and reduces it with `ladex extraction`, without looking at any prerequisite. The fault entries call it after they tile the faulted layout |
| `make compare-extraction` | compares the reduced extraction with the full one at tt, 27 C, 10 mA and 10 mOhm and at the four items of least margin with `ladex compare`, outside CI |
| `make picture` | writes `doc/ldo_core.png` from the GDS with `layout/picture.py`, which needs `$PYTHON_EXE` with the klayout module |
| `make predict` | writes `build/ldo/predict.tsv` with `ladex predict` |
| `make check` | compares the prediction with the loop and psr benches and writes `build/ldo/check.tsv` with `ladex check` |
| `make second` | sizes, netlists and predicts the 5 mA design of `designs/ldo_5ma.tcl` into `build/ldo_5ma/` |
| `make second-check` | compares the 5 mA design's prediction with the loop and psr benches, outside CI |
| `make second-null` | compares G_ol of the 5 mA design's extended form with ngspice's at ss_m40 and 1 mA, next to its null, and writes `build/ldo_5ma/null.txt` with `ladex null`, outside CI |
| `make aim-attempts` | sizes each design of `designs/aim/`, each with every count fixed at a design that reaches the rejection aim, and prints the bound that refuses it with the rejection it reaches, outside CI |
| `make fault-attempts` | sizes, lays out and extracts each design of `designs/attempts/` in `build/attempts/NAME/clean`, plants the diode_half fault in `build/attempts/NAME/fault` and prints psr_1m and psr_10m of both, with pm of the clean copy, outside CI. Remove `build/attempts/` before `make signoff`, since signoff copies the whole build folder for every fault entry |
| `make datasheet-runs` | runs the full forms of the transient benches at tt, and the short start-up at ss and 125 C, on the schematic into `build/datasheet/`, outside CI |
| `make plots` | draws the full forms into `doc/*.png` with `doc/plot_benches.py`, which needs a Python with matplotlib (`PLOT_PYTHON`) |
| `make leaf` | redraws the leaf cells from their scripts into `build/leaf/`, which the sign-off compares with the committed ones |
| `make -C layout draw` | redraws the committed leaf cells after you change a script |
| `make signoff` | runs `signoff run signoff/ldo.toml` |
| `make test` | builds the gm/ID tables, the netlists, the layout and the reduced extraction when they are missing or out of date, then runs the project's own tests |
| `make pending` | prints the open items |
| `make times` | prints `build/times.txt`, the time of each step that make has run |
| `make clean` | removes `build/` and `spec/` |

Each step checks its whole input before it writes anything. It writes its files under temporary names and renames them only when all are complete, the file that make checks last. A failed step leaves its old outputs or none, names the key or file at fault on standard error, and runs again on the next `make`. A dry run, `make -n`, only prints the commands.

You run the project's own tests with

    make test

The tests read the gm/ID tables, the netlists, the layout and the reduced extraction, so `make test` builds those first when they are missing or out of date. Test mismatch-1.1 also reads the pm_mismatch samples of the last `make signoff` from `build/signoff/ldo/spec/values.csv`, and fails when they are missing or older than the sizing. You run one test file, or some cases of it, with tcltest's options, for example

    tclsh tests/all.tcl -file size.test -match size-8.*
    tclsh tests/size.test -match size-8.9

Each file and each case runs alone. A case that needs the sizing sizes the design once per run into `build/tests_sizing/`. A case that fails on the real product and stays in is listed in `tests/misses.txt`, and the runner reports it without failing.

On a fresh machine, `bash .ci/run` installs what is missing (tcllib, make, patch), runs both commands, prints the open items and the time of each step.

## gm/ID tables

`ladex gmid` runs ngspice once for each corner and temperature set and writes one table per polarity and finger width into `build/gmid/SET/`. Each run loads cornerMOSlv once, places one single-finger device per finger width, channel length and source-bulk voltage, and sweeps VGS and VDS with `.dc`. The sets run in parallel, one thread and one run folder each, as many at once as `JOBS` or `-jobs N` says, and the command prints the time of each set.

| set | process | temperature |
|---|---|---|
| `tt_27` | tt | 27 C |
| `ss_125` | ss | 125 C |
| `ss_m40` | ss | -40 C |
| `ff_m40` | ff | -40 C |
| `ff_125` | ff | 125 C |

| axis | values |
|---|---|
| finger width | 10 um in `nmos.tsv` and `pmos.tsv`, 2 um in `nmos_w2.tsv` and `pmos_w2.tsv`, 0.75 um in `nmos_w0.75.tsv` and `pmos_w0.75.tsv`, 0.15 um in `nmos_w0.15.tsv` and `pmos_w0.15.tsv` |
| L | 0.13, 0.2, 0.3, 0.5, 1 and 2 um, and 5 and 10 um for the 0.15 um fingers of the clamp |
| VSB | 0 to 0.6 V in 0.1 V steps |
| VGS | 0 to 1.2 V in 20 mV steps |
| VDS | 0 to 1.2 V in 50 mV steps, with 25 mV steps below 0.15 V |

Every value is per um of width of one finger. The widths are those that the regulator's devices are drawn with, the pass finger, the mirror unit and the finger of M6 and M7, because the current and leakage per um change with the finger width. For the pMOS, the voltages are VSG, VSD and VBS and the current flows from source to drain, so both tables read the same way.

| column | quantity |
|---|---|
| `id`, `gm`, `gds`, `gmb` | drain current and conductances |
| `vth` | threshold voltage |
| `cgg`, `cgs`, `cgd` | gate capacitances, with the overlap parts that the operating point leaves out |
| `cdd` | drain capacitance, with the gate-drain overlap and the drain junction |

Each table's header lists every value of its four axes in `# axis` lines, and the rows fill that whole grid. The reader refuses a table whose last line has no line end, a row off the axes and a table that ends before its grid is full, and names the file and the line, with the first missing point. Beside each table, a folder of the same name ending in `.cache` holds its points, one length to a file, for quick loading. The reader uses it only while the table's size and time match those recorded in it, and reads the table itself otherwise.

The package `ladex::gmid` reads a table and interpolates linearly in all four axes. It never extrapolates. A request outside the table is an error that names the axis and the table's range.

| call | returns |
|---|---|
| `::ladex::gmid::openTable SET nmos\|pmos ?FOLDER? ?WIDTH?` | a handle to the table of fingers WIDTH um wide, 10 by default |
| `::ladex::gmid::table FOLDER SET nmos\|pmos WIDTH` | the same handle, loading the table only the first time |
| `::ladex::gmid::lookup HANDLE QUANTITIES L VGS VDS VSB` | the quantities at that point |
| `::ladex::gmid::invert HANDLE GMID L VDS VSB` | a dict of `vgs`, `id` and `gm` where gm/ID equals GMID |
| `::ladex::gmid::solve HANDLE QUANTITY VALUE L VDS VSB ?DIODE?` | the VGS where the quantity reaches the value, with VDS = VGS for a diode |

The tables describe arrays of single fingers, as the leaf cells are drawn. A device of many fingers in one instance (`ng` above 1) has less gate capacitance per um, and test gmid-2.2 only bounds its difference from the table under 10%.

## Sizing and netlists

`ladex size` chooses the regulator's devices from the targets of `designs/ldo.tcl`, which gives the supply, the load, the budgets and the range of each count the tool may choose. It refuses a target or choice whose unit is not the name's own, and a current, voltage, capacitance, resistance, length or area that is not more than zero, naming the file, the line and the name. It then opens the tables of every finger width the design uses, at every corner set and for both polarities, before its first ngspice run. It searches the counts one at a time, predicts each candidate with the extended form at the corner sets, loads and ESR values that bind, refuses a candidate that breaks a rule or misses a budget, and checks the best at every item. It solves the operating point from the tables, with every mirror read at its own drain voltage, and predicts the sigma of VOUT from a mismatch run of the units. `ladex netlist` writes the two cells from the sizing. The sizing notes describe the design file, the search, the rules and the chosen design. A second design, `designs/ldo_5ma.tcl`, sizes the same regulator for a 5 mA load, and `make second` sizes it, writes its netlists and predicts it. `make second-check` checks that prediction against the benches, outside CI.

| cell | ports | use |
|---|---|---|
| `ldo_core` | VDD, VSS, VREF, IBIAS, VOUT, FB, EAIN | the regulator with the feedback tap and the amplifier input apart, so that the loop bench can open the loop at a gate |
| `ldo` | VDD, VSS, VREF, IBIAS, VOUT | `ldo_core` with FB and EAIN joined, the cell handed over |

## Benches

Each bench is a plain ngspice deck in `benches/` that `signoff` runs at every corner, temperature, load and ESR value that a row names. The external parts, the reference, the 2 uA bias fed from VDD, the load and the 1 uF capacitor with its ESR, are ideal and exist only in the benches. The reference, the bias and the output capacitor are written once, as the subcircuits `ldo_stimulus` and `ldo_output` in `benches/stimulus.inc`, which `signoff/ldo.toml` includes in every run.

| bench | cell | prints |
|---|---|---|
| `regulation` | `ldo` | vout_min_v, vout_max_v and load_reg_mv_ma over loads of 0 to 10 mA |
| `iq` | `ldo` | iq_ua at no load and ignd_10ma_ua at 10 mA |
| `loop` | `ldo_core` | loop_dc_db, ugf_hz, pm_deg and gm_db, through `ladex loop` |
| `psr` | `ldo` | psr_dc_db, psr_min_db (least from 1 Hz to 1 MHz), psr_1m_db, psr_2m_db and psr_10m_db, through `ladex psr` |
| `load_step` | `ldo` | undershoot_mv, overshoot_mv and settle_us for a 0 to 10 mA step in 100 ns and back, through `ladex transient` |
| `line_step` | `ldo` | deviation_mv for a 1.2 to 1.3 V supply step in 1 us and back, through `ladex transient` |
| `startup` | `ldo` | vout_peak_v and t_settle_us with the bias late and on time, through `ladex transient` |
| `nobias` | `ldo` | vout_nobias_v, the output at the operating point without bias |

The loop bench opens the loop between FB and EAIN and injects a voltage and then a current at that break. It writes both readings to `loop.dat` in its run folder, the voltage ratio `tv` and the `share` of the injected current that enters EAIN. `ladex loop` combines the two into the loop gain, which stays exact where the gate of M1 draws current from FB near the crossover. It then unwraps the phase, finds every 0 dB crossing and prints the least phase margin. It refuses a file that is cut short or garbled, a file of the voltage reading alone, a sweep with no crossing, and a loop whose phase at the lowest frequency shows positive feedback, which is what a probe placed the wrong way round gives.

The psr bench puts 1 V of ripple on VDD, sweeps from 1 Hz to 100 MHz and writes VOUT over VDD to `psr.dat`. `ladex psr` reads it and prints the rejection in dB at 1 Hz, 1, 2 and 10 MHz, interpolated against the logarithm of the frequency, and the least rejection from 1 Hz to 1 MHz, band edges included. It refuses a sweep that does not reach a figure's frequency.

The transient benches keep their windows at 50 us or less with a largest step of 20 ns, and measure settling only within the window. `ladex transient` finds the edges from the stimulus it reads beside VOUT, and takes settling as the time after which VOUT stays within 1% of the step's own deviation, or of its final value for a start-up, until the end of the segment, with at least the last tenth of the segment settled. A step that never settles, a dip still falling when the load is released or a peak still rising at the end fails the run and names the figure. The full forms, with 1 ms of recovery after the load step and the bias 50 us and 1 ms late, run with `make datasheet-runs`. The start-up notes describe the start-up bench and the clamp that holds MP off until the bias arrives.

## Prediction

`ladex predict` predicts the loop gain, the open-loop supply gain and the supply rejection of the sizing at every corner set, load and ESR, in two forms. The paper's form is Eq. (4) and Eq. (5) as printed, and the extended form is a small-signal model of every device at its operating point from the tables, with the wiring of the layout. `ladex size` estimates that wiring from the floor plan of the chosen design and writes it into `build/ldo/wiring.tcl` beside the sizing. `ladex check` runs the loop and psr benches through `signoff sim`, on `JOBS` cores, and prints the error of both forms. The prediction guide describes both forms, maps the paper's symbols onto the devices and gives the errors of the current design.

## Sign-off

Sign-off is `signoff run signoff/ldo.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and such a build is not released. A whole run takes about 18 minutes on two cores (see Running), and its report is `build/signoff/ldo/report.json`. The sign-off results give the worst figure of every row with its item, for the design that the search chose with the wiring and for the earlier designs, on the schematic and after extraction.

`signoff/ldo.toml` includes `signoff/ldo.limits.toml`, a byte copy of the locked specification. You never edit the copy. `signoff lock` tells you whether it still equals the locked file.

The sign-off also plants two faults, each a patch in `tests/faults/` that says in its first lines that it is a deliberate test bug. `diode_half.patch` halves M8 after the sizing and `cz_open.patch` removes CZ. Both change the sizing reader, so the netlist, the layout parameters and the prediction all see the fault. Each entry of `[[fault]]` writes the faulted netlist, tiles the faulted layout and extracts it with `make reextract`, then runs one row on it. An entry that does not catch stays open in `signoff/pending` with the figure it reached.

## Layout of the core

`ladex layout` runs `layout/tile_core.tcl` in Magic, which tiles `ldo_core` from the counts in `build/ldo/layout.tcl`. The core holds the pass array with M8 at its centre, the mirror pairs with their dummies, the rows of single fingers, the divider and the zero capacitor, wired on Metal3 to Metal5 and fed through TopMetal buses. `layout/tile_top.tcl` then places the core in `ldo`, joins FB to EAIN, brings VSS, VREF and IBIAS out to the left edge and writes `build/lef/ldo.lef`, which must equal the committed `lef/ldo.lef`. `ladex access` looks in that view for a free path from each pin to the outline past the obstructions, and `make test` runs it. Both scripts write into a scratch folder, and `ladex layout` moves the views into `build/` only when both succeeded, so a failed tiling leaves the old layout and prints Magic's reason. `make extraction` extracts both cells with resistance and reduces the pass array's part of the network, so that every row runs on the extracted netlists within the time of CI. The layout guide shows the floor plan and gives the blocks' areas, the estimate of the 10 mA path's resistance, and the size and run times of the full and the reduced extraction.

## Open items

`signoff/pending` lists every row of the specification that is not met yet, and every cell, view, fault and study of the plan that is not built yet, each with its reason. A row leaves the list only when nothing under it fails.

## Leaf cells

The regulator is tiled from leaf cells drawn in Magic with the kit's tech file. Each `.mag` file is written by the hand-written Magic Tcl script beside it (`layout/leaf/draw_*.tcl`), which paints every rectangle itself and calls no kit generator. The scripts share `layout/leaf/common.tcl`, which sets the unit to microns, picks the output folder and holds the paint, port and save helpers. Saving stamps each cell with its outline as FIXED_BBOX and with the name of the script that drew it. The schematics in `cells/` are hand-written.

| cell | contents | ports |
|---|---|---|
| `pass_finger` | one sg13_lv_pmos finger of the pass device, W = 10 um, L = 0.2 um, with its n-well tie on the source | D, G, S |
| `mirror_pair_p`, `mirror_pair_n` | two matched devices A and B, W = 2 um, L = 2 um each, with a dummy at each end and a well or substrate tie | DA, GA, DB, GB, S, B |
| `cmim_unit` | one 20 um by 20 um cap_cmim plate | PLUS (top plate), MINUS |
| `rppd_unit` | one rppd segment, 1 um wide and 20 um long, 5.21 kOhm at tt_27 and 4.65 to 5.83 kOhm over the corner sets, as `ladex size` measures it into `build/ldo/sizing.tcl` | A, B, BULK |
| `short_pmos` | one sg13_lv_pmos, W = 2 um, L = 0.5 um, for M5 and the clamp's pMOS switches, with its n-well tie | D, G, S, B |
| `short_nmos` | one sg13_lv_nmos, W = 2 um, L = 0.5 um, for the clamp's nMOS switches, with its substrate tie | D, G, S, B |
| `third_finger` | one sg13_lv_nmos finger of M6 and M7, W = 0.75 um, L = 1 um, with its substrate tie | D, G, S, B |
| `clamp_stack` | the clamp's pull-down, two sg13_lv_nmos of W = 0.15 um and L = 10 um in series under one gate, with their substrate tie | D, G, S, B |

The mirror pairs are built from a core cell (`mirror_core_p`, `mirror_core_n`) between two end dummies (`mirror_dummy_p`, `mirror_dummy_n`), so that a tiling script can repeat the core and keep one dummy at each end.

The four cells with ports D, G, S and B are placed in rows by the tiler of `ldo_core`, which reaches each port from above with a metal3 wire. So that it can, each of these cells keeps to the rules below, and tests leaf-5 to leaf-7 check them on every drawing.

| rule | value |
|---|---|
| port pad | a metal1 rectangle of at least 0.40 um by 0.40 um |
| port column | an x-range of at least 0.40 um that no other port's pad shares |
| column pitch | at least 0.60 um between the centres of two columns |
| column margin | at least 0.30 um between a column and the left or right edge |
| metals | metal1 and below only |
| frame | width and height on a 0.01 um grid |
| n-well margin | at least 0.30 um to the top and bottom edges |
| diffusion margin | at least 0.18 um to the top and bottom edges |

Body ties are drawn inside each cell and tied to B, which is a port of its own. The cells stay clean when two copies abut side by side, and the n-wells of abutted `short_pmos` cells merge.

## Folders

| folder | holds |
|---|---|
| `layout/leaf/` | the leaf cells and the Magic Tcl scripts that draw them |
| `layout/` | the tiling scripts of `ldo_core` (`tile_core.tcl`) and `ldo` (`tile_top.tcl`), the picture script, and the Makefile that draws the leaf cells |
| `cells/` | their schematics, written apart from the layouts |
| `lef/` | the committed LEF of `ldo`, which the sign-off compares with the built one |
| `signoff/` | the sign-off configuration, the specification and the open items |
| `designs/` | the regulator's targets and fixed choices |
| `ladex/` | the tool |
| `benches/` | ngspice decks |
| `doc/` | the design review table, the sizing notes, the prediction guide, the start-up notes, the layout guide, the sign-off results and the bench plots |
| `tests/` | the project's own tests, their inputs in `tests/cases/` and the fault patches in `tests/faults/` |
| `.ci/` | `run`, the CI script |
| `build/` | everything that make writes, never committed |
