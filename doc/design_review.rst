Design review
=============

These tables carry each finding of the plan's design reviews into the project. For each finding you see the case that fails, how serious it is, what the project does about it and which test or run shows it. Where that test or run is not built yet, the row says so and ``signoff/pending`` holds the open item under the key given. A figure in a row names the run that gives it. The reviews measured first cuts that the project does not keep, so their figures are left out.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - At ff, 125 C and no load, a pass device at L = 0.13 um leaks more than the divider draws, so VOUT rises over the limit of vout_high.
     - serious
     - MP is drawn at L = 0.2 um. The sizing refuses a design whose minimum load at VOUT is less than three times the off current of MP at ff, 125 C.
     - Tests size-1.1 and size-1.2 hold the refusal just past and just inside the limit, size-6.2 refuses a design with a 78 kOhm divider and no minimum load, and size-8.1 compares the off current with ngspice. The vout_high row runs at ff and 125 C with its mismatch samples in every sign-off run, on the extracted netlists.
   * - 2
     - The paper's Eq. (4) gives no supply coupling at DC, and its Eq. (5) leaves out the output resistance of MP and the ESR, so a sizing built on them cannot see the hardest row.
     - serious
     - ``ladex predict`` prints both equations as the paper gives them, and an extended form, a small-signal model of every device at its operating point from the tables, which holds the gds of MP, the ESR, the divider, the conductance at vg, the tracking error of v1 and the split capacitances. The sizing's search predicts every candidate with the extended form.
     - Tests predict-1.1 and predict-1.2 hold the extended form, and predict-2.1 and predict-2.2 the paper's form, against hand calculations at DC and at one frequency. ``ladex check`` in every CI run compares both with the loop and psr benches on the schematic at every corner set, load and ESR, and names every item where the extended form misses its goals (the prediction guide, Goals of the check). The one miss, of the second design, stays open (``ladex:check``).
   * - 3
     - Loop gain alone does not give rejection. The rejection falls short of the loop gain by the open-loop supply gain G_ol, so a design with ample loop gain and a positive G_ol can still fail psr_1m.
     - serious
     - The rejection at 10 mA is budgeted as T minus G_ol, at least 43 dB at ss, 125 C (``rejection_min`` of the design file). ``ladex predict`` prints T and G_ol apart at DC for every item, and the sizing chooses only a design that meets the budget.
     - The sizing report gives T and G_ol at full load per corner set. Test search-1.6 stops a search in which every candidate misses a budget and names it. The psr_1m row runs at every corner in every sign-off run, on the extracted netlists.
   * - 4
     - The pole at vg does not follow the crossover. gm8 falls with the load while the crossover keeps a floor, so the margin at light load depends on the sizing.
     - serious
     - N is a count of the search, through M8, and the design uses N = 50 so that gm8 stays up at no load. Rather than place the pole at vg, the search holds the predicted phase margin at 50 degrees at every item, with the minimum-load bleed among its counts.
     - The pm row at no load, 100 uA, 1 mA and 10 mA runs at every corner in every sign-off run, on the extracted netlists. ``ladex check`` compares the predicted margin with the loop bench at every item. The sizing report names the margin at no load at ff, -40 C as what stops the search short of the 49 dB aim (the sizing notes, The rejection aim).
   * - 5
     - The loop gain spreads widely over the corners. More gain at ss, 125 C pushes the crossover at ff, -40 C among the amplifier poles, and at 100 mOhm the ESR zero flattens the gain.
     - serious
     - Gain at ss, 125 C and phase at ff, -40 C are sized in one pass at both ESR values, by the search over the counts.
     - The pm row at both ESR values, every corner and every temperature, in every sign-off run on the extracted netlists. ``ladex predict`` gives gain and phase per corner set, load and ESR, and the sizing report gives T at full load per corner set. The sizing's search ranks each candidate by the rejection at ss, 125 C and checks the margin at the cold corners in the same pass, and the chosen design at every item.
   * - 6
     - The diode_half fault raises psr_1m instead of failing it, because halving M8 doubles N and raises the loop gain.
     - serious
     - Entries on psr_1m, psr_10m and pm. Each entry tiles and extracts the faulted layout again, so it runs on extracted netlists as the rows do. An entry that does not catch stays listed with its figures. The sizing keeps M8 an even number of fingers so that it can be halved.
     - The fault entries diode_half_psr_1m, diode_half_psr_10m and diode_half_pm in every sign-off run, and the sign-off results say which of them catch. An entry that does not catch stays open under its key (``ldo:faults:diode_half_psr_1m``, ``ldo:faults:diode_half_psr_10m``). The prediction guide gives the predicted figures of the faulted design. The refusal of an odd M8 is test size-4.1.
   * - 7
     - The cz_open fault costs at most 14.5 degrees at a feedback factor of 0.6, so pm cannot fail unless some item sits between 45 and about 60 degrees.
     - serious
     - The fault entry cz_open_pm runs, and pm is predicted with CZ removed by applying the patch to a copy. An entry that does not catch stays listed. CZ is a count of the search, which chooses it by the predicted margin rather than by placing the zero at a crossover.
     - The entry cz_open_pm in every sign-off run, on the faulted layout, and the sign-off results give its figure. Read with the true loop gain (row P4), removing CZ costs the extracted design only a few degrees at the item of least margin and no item falls under 45 degrees, so the entry does not catch and stays open under ``ldo:faults:cz_open_pm``. The catch that earlier runs reported came from a false 0 dB crossing of the voltage reading near 80 MHz.
   * - 8
     - With the bias absent or late, MP turns on with no loop to control it and VOUT rises toward VDD, and only the divider discharges the 1 uF afterwards.
     - serious
     - A bias-loss clamp pulls v1 and vg to VDD and empties VOUT while no bias flows (the start-up notes).
     - The start-up bench with the bias on time and 20 us late runs at every corner in every sign-off run, on the extracted netlists, under the stretch row startup_peak, and its operating point without bias under the row vout_nobias at every corner and temperature. The sign-off results give the worst figure of each. The full forms with the bias 50 us and 1 ms late run on the schematic with ``make datasheet-runs``.
   * - 9
     - The operating-point capacitances of PSP leave out overlap, so the pole at vg would be placed far too high.
     - serious
     - The device tables carry the capacitances with their overlap parts.
     - Test gmid-2.1 compares the table's cgg of a 1 mm pMOS at L = 0.2 um, built of 10 um fingers, with the gate current of an .ac run, within 10%. Test gmid-2.2 does the same for one device of 100 fingers.
   * - 10
     - CI would not finish within 60 minutes with one PSP device per finger of a 740-finger pass device and the full matrix of runs.
     - serious
     - Fingers of 5 to 10 um, at most 300 of them, transient windows of 50 us or less, the two ADC-rail stretch rows at each corner's own temperature, a short load list, and step times printed by CI. The leaf cell ``pass_finger`` is 10 um wide.
     - CI prints the time of each step on every run. Every row and fault entry runs in CI on the extracted netlists with the wiring's resistance and capacitance, the pass array's network reduced (the layout guide).
   * - 11
     - A table with one device per length cannot hold a VSB axis, and M1 and M2 sit at 0.27 to 0.50 V of VSB.
     - minor
     - One device per length and VSB in the same ngspice run.
     - Tests gmid-1.1 and gmid-1.4 compare lookups at VSB = 0.3 V with a direct operating point, and gmid-1.2, 1.3, 1.5 and 1.6 do so between grid values of VSB, within 2% on id and gm.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 12
     - With at most 300 pass fingers and an M8 of at least two of the same fingers, N cannot exceed 150, yet the plan asked for 250 to 1000.
     - serious
     - N is at most 150. The sizing refuses an MP of more than 300 fingers, an M8 of an odd number of fingers or fewer than two, and an MP that is no whole multiple of M8. The design uses N = 50.
     - Tests size-4.1 to size-4.5.
   * - 13
     - The vout rows ran their mismatch samples only at the typical corner, because a row with samples and no corners is judged there. A stand-in check of the project's own covered ss and ff without mismatch.
     - serious
     - The specification's vout rows name tt, ss and ff, so each runs its 30 samples at all three corners. The stand-in check is gone.
     - The whole sign-off run.
   * - 14
     - A sizing that refuses below 49 dB of T minus G_ol gates the build on a stretch row. Halving M8 buys rejection but costs phase margin at ff, -40 C and no load.
     - serious
     - The binding budget is 43 dB at ss, 125 C and 50 degrees at every item, and the 49 dB aim only ranks candidates. A minimum current through MP may buy back the margin at no load.
     - Test size-6.5 sizes with an aim of 60 dB that no candidate reaches, and test size-6.6 stops on a quiescent budget of 5 uA and names it. The chosen design misses the aim, as the sizing notes explain.
   * - 15
     - Laying out the core before the sizing chooses its devices would redo the layout, the extraction and the LEF whenever a length changes or a device is added.
     - serious
     - The work runs in the order predictions, transient benches with the clamp, sizing from targets, then layout. Leaf geometries are inputs of the sizing.
     - The order of the work. CI prints the time of each step with every bench and fault entry on the reduced extractions.
   * - 16
     - The clamp loses when the bias comes late. A fully-on M5 drives n2 high and M7 sinks more from vg than one pMOS on vg can hold, and a device on n2 would have to sink all that a fully-on M5 gives.
     - serious
     - Pull v1 to VDD while the bias is absent, which turns M5 off, and hold vg at VDD as well. Bring the bias 20 us late in the short start-up bench, 50 us and 1 ms late in the full form. An operating point without bias must leave VOUT near 0 V.
     - The start-up bench at every corner and its operating point without bias, in every sign-off run on the extracted netlists (rows startup_peak and vout_nobias). The sizing refuses a clamp whose pull-down does not win without bias at some corner set (test size-5.6).
   * - 17
     - Metal between MP's drains and the divider's tap acts as ESR inside the loop and moves the crossover at ff, -40 C and 10 mA far up.
     - serious
     - R1 senses VOUT at the VOUT pin on a wire of its own, and the 10 mA path has at most 0.5 Ohm.
     - The tiling of ``ldo_core`` runs R1's VOUT on a Metal5 spine that joins the VOUT bus under the pin, and the layout guide estimates the path at about 0.29 Ohm from sheet and via resistances. The reduced extraction keeps Magic's network on VOUT and on the divider's nets, and the pm row runs on it in every sign-off run (the sign-off results).
   * - 18
     - A full resistance extraction of the pass array does not fit the CI time, yet dropping the straps' resistance hides a large drop in the least rejection up to 100 MHz.
     - serious
     - Sign off on the project's own extraction with the pass array's network reduced and the straps kept, compared with the full extraction at tt by a second simulation outside CI.
     - ``ladex extraction`` reduces the array's network and keeps the rest of Magic's extraction with resistance. ``make compare-extraction`` holds it within 1 dB, 2 degrees and 1 mV of the full extraction at tt, 27 C, 10 mA and 10 mOhm and at the four items where the rows keep least margin (the sign-off results). Test extraction-5.1, which prints the array's resistance from pin to pin in both extractions and asks for 5%, is a listed miss at 14% low.

Findings of the sizing
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P1
     - The lv nMOS leaks at ff, 125 C with its gate at 0 V. A wide M7 then sinks more than Ibleed2 at no load, the amplifier loses control of vg and MP lifts VOUT.
     - serious
     - M7 runs near strong inversion at full load, and the sizing refuses an M7 whose leakage at ff, 125 C exceeds half of Ibleed2.
     - Tests size-5.1, size-5.2 and size-6.3, and size-8.4 for the leakage figure, which the sizing report gives for the chosen M7. The vout_high row at ff and 125 C in every sign-off run.
   * - P2
     - A row with mismatch samples is judged only at the typical corner unless it names its corners, so the vout rows could miss ss and ff, where the leakage of MP and M7 is worst.
     - serious
     - The specification's vout_low and vout_high rows name tt, ss and ff.
     - The whole sign-off run, which runs both rows with their 30 samples at every corner and temperature.
   * - P3
     - The bias units run in weak inversion, where the drain voltage moves a mirror's current a good deal. Branch currents taken as ratios of the bias current were off accordingly, and M5 came out one finger short. The sizing report shows the effect: the reference branch of 2 units carries 2.45 uA at tt.
     - serious
     - The sizing solves the operating point from the tables, with every mirror read at its own drain voltage, and takes the quiescent branches and the full-load currents from it.
     - Tests size-8.3 compare each quiescent branch at tt_27 and ff_125 with the device currents of the netlist, within 5%.

Findings on the first signed-off design
---------------------------------------

These findings come from probes of the first design that met every binding row after extraction, and from a review of the plan as it was changed after them. Most of what they ask is still to be built, and ``signoff/pending`` holds it under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 19
     - Mismatch breaks the phase margin at no load. At ff, -40 C, no load and 10 mOhm the extracted margin stands only a few degrees over the pm row (the sign-off results), and mismatch moves it by more, through the current it leaves in M8 and the loop gain with it. Mismatch samples at that item fall under 45 degrees.
     - serious
     - A locked row, pm_mismatch, runs 30 samples at -40 C, no load and 10 mOhm at tt, ss and ff, and asks for 45 degrees. The sizing is to hold the nominal margin at no load less three predicted sigmas at 45 degrees or more, which it does not do yet.
     - The pm_mismatch row in every sign-off run. Read with the true loop gain (row P4), every sample holds, with well under a degree to spare at ff (the sign-off results). The sizing's budget stays open under ``ladex:size``.
   * - 20
     - The search stops at its own ranges. In the chosen design K, the pair, CZ, the minimum load and MP all stand at the top of their ranges in the design file, so the search cannot tell whether more of any of them would reject more.
     - serious
     - The sizing report is to name the bound that stops each count, and a count stopped by its range counts as a defect of the design file.
     - Open under ``ladex:size``, with a sizing test whose best candidate lies at the edge of a range.
   * - 21
     - The search does not see the wiring. Extraction costs the chosen design several degrees of phase margin at ff, -40 C and no load, most of it through the wiring capacitance of v1 and x3 (the sign-off results, After extraction).
     - serious
     - The floor plan's estimate of each net's wiring capacitance is to enter the extended model before the search. A test is to hold the estimate within 25% of Magic per net, and the predicted margin after extraction within 2 degrees of the bench.
     - Open under ``ladex:size``.
   * - 22
     - At 1.14 V, 5% under the nominal supply, and 125 C, MP leaves saturation as its drop shrinks, and the rejection falls under 40 dB at ss and at ff.
     - serious
     - The crossings study runs fast and hot at 1.14 V. What fails is mended through the sizing and kept as a row, or listed with its attempts.
     - Open under ``study:crossings``.
   * - 23
     - A failed step could leave output that make takes as done, such as a short netlist after a garbled sizing, or a new core layout beside an old LEF. Bad input could pass where it enters, such as negative currents in the design file, gm/ID tables cut short, PDK=nokit or an empty PDK_ROOT, and a bad JOBS setting.
     - serious
     - Each step checks its input before it writes and writes under a temporary name that it renames only once the step succeeds, and the Makefile's ``.DELETE_ON_ERROR`` deletes a target whose recipe failed. Each command refuses bad input where it enters, with a message that names the key.
     - The cases of tests/steps.test for the failed steps. The cases of tests/size.test, tests/gmid.test and tests/kit.test for the inputs.
   * - 24
     - Two measurement bugs would pass every test: an overshoot read with the wrong sign, and a worst margin taken at a 0 dB crossing where the gain rises.
     - minor
     - A test case for each bug, and each bug kept as a patch that a test applies to a copy, so that the case is seen to catch it.
     - The new cases of tests/transient.test and tests/loop.test, and tests/plants.test with its patches in tests/plants/.
   * - 25
     - The CI time stood in two figures that disagreed. The datasheet cannot be a rebuilt view of the sign-off run that writes its report, since signoff empties its folder first and writes the report last. vout_nobias spends two 50 us transients at every item on one operating-point figure.
     - serious
     - One measured CI time, with the time of each step, stands in the README. The datasheet is to be rebuilt and compared in a CI step after the sign-off run. vout_nobias runs on an operating-point bench of its own, and the check of the second design's prediction runs outside CI with ``make second-check``.
     - ``.ci/run`` prints the time of each step on every run. The datasheet stays open under ``view:datasheet``.
   * - 26
     - pm_mismatch needs a nominal margin at no load after extraction well above 50 degrees. With today's counts the tool's model gives such candidates less rejection at ss, 125 C than the aim, and a larger K breaks M7's leakage rule at ff, 125 C. At K of 30 M7 already leaks 0.87 uA against the 1 uA that half of the two units of Ibleed2 allows (the sizing report).
     - serious
     - The budgets are 50 degrees nominal after wiring and, at no load, the nominal margin less three predicted sigmas at 45 degrees or more. The 49 dB aim ranks candidates and may stay out of reach unless the ranges allow more bleed current and a larger K.
     - The pm_mismatch row (``ldo:spec:pm_mismatch``). The budgets are open under ``ladex:size``.
   * - 27
     - 40 dB at 1.14 V and 125 C looks out of reach within the limits. MP's gm/gds at ss, 125 C falls steeply as its drop shrinks, more fingers than the limit of 300 would be needed, and they would leak too much at ff, 125 C.
     - serious
     - The predicted report is to carry the items at 1.14 V, and the crossings study lists the case with attempts at 300, 400 and 500 fingers instead of promising a row.
     - Open under ``study:crossings``.
   * - 28
     - The search checks the area on the sum of the leaf cells, 20,704 um2 with its allowance for wiring in the sizing report, while ``make layout`` draws an outline of 38,111 um2 (the layout guide). The search sees room that the floor plan does not have.
     - serious
     - The area is to come from the floor plan's outline, with a test that holds the estimate equal to the drawn outline and under the 40,000 um2 of the design file.
     - Open under ``ladex:size``.
   * - 29
     - The search is to score 1,000 candidates in under 10 s, but a full score of one candidate takes a few hundred milliseconds. The sizing report gives 55 candidates in about 15 s.
     - serious
     - The search is to refuse most candidates on cheap bounds first, and to report how many each bound refused and how many it scored in full.
     - The time of the size step, which ``make times`` and CI print. Open under ``ladex:size``.

Findings of the project's own probes
------------------------------------

These findings came up while the repairs above were made, in runs of the project's own benches and in reading its code.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P4
     - The loop bench opened the loop with a voltage source alone, which is exact only where the load side draws no current. Near the crossover the gate of M1 and the EAIN wiring of the extracted core draw current from FB through the probe, so the bench read the phase margin about 3.6 degrees low at ff, -40 C and no load, and with CZ removed the reading rose again above a few MHz and crossed 0 dB a second time near 80 MHz.
     - serious
     - The bench injects a voltage and then a current at the same break and combines the two readings into the loop gain, which is exact for a single loop. ``ladex predict`` breaks its model the same way. Every simulation runs with KLU, which keeps the second sweep within the CI time.
     - Tests loop-6.1 to loop-6.3 on a loaded network of known margin, predict-1.4 against a hand calculation, and tests/plants.test with the patch voltage_only.patch. The sign-off results give the figures before and after.
   * - P5
     - Magic names the pieces of VSS and VOUT differently on every extraction of the same layout, so two runs of ``make extraction`` give reduced netlists that differ in node names, though not in any value.
     - minor
     - None needed for the rows. A byte comparison of the reduced extraction must start from the same Magic extraction.
     - The comparison of the split procedures, which reduced one extraction with both versions of the code.
   * - P6
     - The search took any error of a candidate as its refusal, so a fault in the tool would read as "no candidate passes".
     - minor
     - The design file and the tables are checked before the search starts, and the ladder of bounds now refuses a candidate only on an error that names its bound. Any other error stops the search with its message.
     - No test plants a tool error in the ladder.
   * - P7
     - The extended form with the wiring gives less phase margin than the extracted loop bench, 67.95 against 74.25 degrees at ff, -40 C, no load and 10 mOhm, and 53.53 against 67.13 at 10 mA. The capacitances agree. With every VSS resistor of the extraction set to 1 mOhm the bench gives 53.70 degrees, so the ground's wire resistance, which degenerates the third stage, is the term the model lacks.
     - serious
     - None yet. The search holds the design to less gain than its layout would bear, and the rejection at DC falls under the stretch row psr_dc_paper.
     - Test wiring-3.1, listed as a miss, and ``ladex:size`` and ``stretch:psr_dc_paper`` in ``signoff/pending``.
   * - P8
     - A pass array of an odd number of rows ends in a gate rail of its own, and its join to the collector came within 0.18 um of the first finger's source strip at its corner (M1.b). Every earlier design had an even number of rows.
     - serious
     - The join of a single rail is no wider than the rail.
     - The sign-off's DRC on the chosen design, whose array has five rows.
   * - P9
     - The design that the search chose on the phase margin alone kept 68 degrees but only 3.8 dB of gain margin at ff, -40 C and no load in the model, and 3.6 to 4.1 dB in the extracted pm_mismatch samples. The specification has no row on the gain margin.
     - serious
     - The design file budgets 10 dB of gain margin with the wiring at every screened item and at every item of the final check.
     - Test predict-1.5 on a made-up loop of three poles.
   * - P10
     - The search is local and screens the margin with the wiring of the best candidate so far. A pair of 14 units ranks above the chosen design with its own wiring, 45.35 against 44.97 dB, but an earlier best ranked it out on that screen.
     - minor
     - None. The report names every neighbour that the screen ranked out and that ranks higher.
     - The sizing report, What stops each count one step further.
   * - P11
     - The LEF walled VSS, VREF and IBIAS in with obstructions.
     - serious
     - Stubs bring the three to the left edge.
     - Test access-5.1, ``ladex access`` on the built LEF.
   * - P12
     - Two TopMetal2 buses 12 um wide and 2.5 um apart break TM2.bR, a recommended rule of the kit that asks 5 um beside a line wider than 5 um over a run of more than 50 um. The kit's deck measures the rule shielded and does not flag them.
     - serious
     - The buses stand 5 um apart.
     - Test layout-4.1 measures the space unshielded in the GDS of ``ldo`` and ``ldo_core``, and layout-4.2 to layout-4.6 hold the measurement at its limits.

Findings of the reviews of the comparator and the DAC
-----------------------------------------------------

The plan's reviews of the next release's two blocks changed their plans and locked specifications before any work on them began. Nothing of either block is built yet, so ``signoff/pending`` holds each finding under the block's key.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix in the plan
     - held by
   * - 30
     - An SR latch of NAND gates on P and Q loads them according to the state it holds, so a small input after a decision of the other sign repeats the earlier decision, an offset that depends on the previous bit.
     - serious
     - Two inverters in each of P and Q before the latch, the offset taken as the midpoint of the thresholds after decisions of either sign, and a hysteresis row.
     - ``next:comparator``
   * - 31
     - Offset rows at three corners with 30 samples each, each threshold found by stepping the input over many clock cycles, take far more than the CI time.
     - serious
     - One transient for each threshold search at a short clock, and the sampled row at tt only, with the tool predicting the sigma at every corner.
     - ``next:comparator``
   * - 32
     - A noise check that shares the noise row's frozen operating point checks only arithmetic, and TRNOISE sources do not repeat, so a tolerance test would pass or fail by chance.
     - serious
     - The check uses repeatable TRRANDOM sources, scaled by each device's current at each instant, outside CI and in a committed report.
     - ``next:comparator``
   * - 33
     - An operating point with the clock low finds the SR latch at its balance point, where it draws far more than in either held state.
     - serious
     - The leakage figure is the larger current of the two held states.
     - ``next:comparator``
   * - 34
     - Thirty samples cannot resolve a sigma of 3 mV. A design just over it passes often, and one just under it fails often.
     - serious
     - The sizing aims at a predicted sigma of 2.5 mV or less.
     - ``next:comparator``
   * - 35
     - A row that asks every one of 30 samples for a DNL under 0.5 LSB is close to a two-sigma test, so it often passes units with too much spread.
     - serious
     - A row on the mid-scale step's DNL at three sigma over the samples, with the row on every sample kept for systematic errors.
     - ``next:cdac``
   * - 36
     - A signed largest DNL passes a missing code, and a mis-wired dummy changes only the gain, which no row sees.
     - serious
     - The rows take the largest absolute DNL and INL, and a test checks the array's total capacitance.
     - ``next:cdac``
   * - 37
     - A group of units written with m= gets one mismatch draw, which misstates the DNL by whole LSBs.
     - serious
     - Every unit is an instance of its own in every netlist that runs with samples, and a test compares the spread of the largest group with its expected figure.
     - ``next:cdac``
   * - 38
     - The settling row tested the rising edge only, so a weak falling driver passed, and the plan's array was half its real size.
     - serious
     - The row takes the larger error of the two edges, and the plan's capacitances are corrected.
     - ``next:cdac``
   * - 39
     - Transient figures have a numerical floor at a coarse time step, and too large a parasitic ratio would shrink the full scale under what the comparator assumes.
     - serious
     - Short transients at fine steps, a test that a nominal run reads under 0.01 LSB, capacitance-only extraction of the array, and the parasitic ratio held at 0.05.
     - ``next:cdac``
