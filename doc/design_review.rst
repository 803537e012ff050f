Design review
=============

This table carries each finding of the plan's design reviews into the project. For each finding you see the case that fails, how serious it is, what the project does about it and which test or run shows it. Where that test or run is not built yet, the row says so and ``signoff/pending`` holds the open item under the key given.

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
     - At ff, 125 C and no load, a pass device at L = 0.13 um leaks more than the divider draws, so VOUT rises to about 1.08 V and fails vout_high.
     - serious
     - MP is drawn at L = 0.2 um. The sizing refuses a design whose minimum load at VOUT is less than three times the off current of MP at ff, 125 C.
     - Tests size-1.1 and size-1.2 hold the refusal just past and just inside the limit, size-6.2 refuses a 104 kOhm divider, and size-8.1 compares the off current with ngspice. The vout_high row runs at ff and 125 C with its mismatch samples in the whole sign-off run, on the schematic until the layout exists (``ldo:spec:vout_high``).
   * - 2
     - The paper's Eq. (4) gives no supply coupling at DC, and its Eq. (5) leaves out the output resistance of MP and the ESR, so a sizing built on them cannot see the hardest row.
     - serious
     - ``ladex predict`` prints both equations as the paper gives them, and an extended form, a small-signal model of every device at its operating point from the tables, which holds the gds of MP, the ESR, the divider, the conductance at vg, the tracking error of v1 and the split capacitances. The sizing does not yet size with it.
     - Tests predict-1.1 to predict-2.2 hold both forms against hand calculations at DC and at one frequency. ``ladex check`` in every CI run compares both with the loop and psr benches at every corner set, load and ESR. The extended form is within 1.2 dB of loop gain, 0.6 degrees of phase margin and 0.6 dB of rejection at DC and 1 MHz at every item (the prediction guide).
   * - 3
     - Loop gain alone does not give rejection. With an open-loop supply gain of +16 dB at ss, 125 C, 50 dB of loop gain gives only 34 dB of rejection.
     - serious
     - The rejection at 10 mA is budgeted as T minus G_ol, at least 43 dB at ss, 125 C. ``ladex predict`` prints T and G_ol apart at DC for every item. The sizing does not yet refuse on them.
     - ``ladex predict`` in every CI run. The psr_1m row runs at every corner in the whole sign-off run, on the schematic until the layout exists (``ldo:spec:psr_1m``). The sizing's refusal waits for the sizing from targets.
   * - 4
     - The pole at vg does not follow the crossover. gm8 falls with the load while the crossover keeps a floor, and a small-signal model gave 35 to 46 degrees at 100 uA.
     - serious
     - N is a sizing variable, and the design uses N = 50 so that gm8 stays up at no load. Placing the vg pole twice above the crossover at each load needs the prediction, which does not exist yet.
     - The pm row at no load, 100 uA, 1 mA and 10 mA runs at every corner in the whole sign-off run, on the schematic. ``ladex predict`` gives the margin at every item, within about a degree of the bench. The sizing's search keeps 50 degrees at every item, with the minimum-load bleed among its counts, and reports that the margin at no load at ff, -40 C is what stops it short of the 49 dB aim (the sizing notes).
   * - 5
     - The loop gain spreads by about 15 dB over the corners. More gain at ss, 125 C pushes the crossover at ff, -40 C among the amplifier poles, and at 100 mOhm the ESR zero flattens the gain.
     - serious
     - Gain at ss, 125 C and phase at ff, -40 C are sized in one pass at both ESR values, by the search over the counts.
     - The pm row at both ESR values, every corner and every temperature, in the whole sign-off run on the schematic. ``ladex predict`` gives gain and phase per corner, load and ESR. The sizing's search ranks each candidate by the rejection at ss, 125 C and checks the margin at the cold corners in the same pass, and the chosen design at every item.
   * - 6
     - The diode_half fault raises psr_1m instead of failing it, because halving M8 doubles N and raises the loop gain.
     - serious
     - Entries on psr_1m, psr_10m and pm, run on the schematic once the supply rejection bench exists. An entry that does not catch stays listed with its figures. The sizing keeps M8 an even number of fingers so that it can be halved.
     - The fault entries diode_half_psr_1m, diode_half_psr_10m and diode_half_pm run in the whole sign-off run, on the schematic. The pm entry catches the fault. The two rejection entries do not and stay open (``ldo:faults:diode_half_psr_1m``, ``ldo:faults:diode_half_psr_10m``), with the predicted and simulated figures in the prediction guide. The refusal of an odd M8 is test size-4.1.
   * - 7
     - The cz_open fault costs at most 14.5 degrees at a feedback factor of 0.6, so pm cannot fail unless some item sits between 45 and about 60 degrees.
     - serious
     - The fault entry cz_open_pm runs, and pm is predicted with CZ removed by applying the patch to a copy. An entry that does not catch stays listed. Placing the zero at the crossover of the item with least margin waits for the sizing from targets.
     - The entry cz_open_pm in the whole sign-off run. On the design that the search chose it catches: pm goes to -94.1 degrees at ss, -40 C and no load, against a prediction of -91.6 degrees (the prediction guide). On the earlier design with fixed counts it did not catch, with pm falling only from 63.5 to 60.4 degrees.
   * - 8
     - With the bias absent or late, one first cut drove VOUT to 1.199 V and held it above 1.05 V for about 25 ms.
     - serious
     - A bias-loss clamp pulls v1 and vg to VDD and empties VOUT while no bias flows (the start-up notes).
     - The start-up bench with the bias on time and 20 us late, at every corner in the whole sign-off run on the schematic, peaks at 1.0066 V at worst (``stretch:startup_peak``), and its operating point without bias holds VOUT at 11.5 mV at worst (row vout_nobias). The full forms with the bias 50 us and 1 ms late run with ``make datasheet-runs``.
   * - 9
     - The operating-point capacitances of PSP leave out overlap, so the pole at vg would be placed three times too high.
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
     - The clamp loses when the bias comes late. A fully-on M5 drives n2 high and M7 sinks more from vg than one pMOS on vg can hold, and a device on n2 would have to sink about half a milliampere.
     - serious
     - Pull v1 to VDD while the bias is absent, which turns M5 off, and hold vg at VDD as well. Bring the bias 20 us late in the short start-up bench, 50 us and 1 ms late in the full form. An operating point without bias must leave VOUT near 0 V.
     - The start-up bench at every corner and its operating point without bias, in the whole sign-off run on the schematic (rows startup_peak and vout_nobias). The sizing refuses a clamp whose pull-down does not win without bias at some corner set (test size-5.6).
   * - 17
     - Metal between MP's drains and the divider's tap acts as ESR inside the loop and moves the crossover at ff, -40 C and 10 mA by a decade.
     - serious
     - R1 senses VOUT at the VOUT pin on a wire of its own, and the 10 mA path has at most 0.5 Ohm.
     - The tiling of ``ldo_core`` runs R1's VOUT on a Metal5 spine that joins the VOUT bus under the pin, and the layout guide estimates the path at about 0.28 Ohm from sheet and via resistances. One loop run on the core extracted with resistance, at tt, 27 C and 10 mA, gave 75.4 degrees against 84.2 on the schematic (the layout guide). The pm row runs on the core extracted with resistance in every sign-off run (the sign-off results).
   * - 18
     - A full resistance extraction of the pass array does not fit the CI time, yet dropping the straps' resistance hides a drop of about 10 dB in the least rejection up to 100 MHz.
     - serious
     - Sign off on the project's own extraction with the pass array's network reduced and the straps kept, compared with the full extraction at tt by a second simulation outside CI.
     - ``ladex extraction`` reduces the array's network and keeps the rest of Magic's extraction with resistance. ``make compare-extraction`` holds it within 1 dB, 2 degrees and 1 mV of the full extraction at tt, 27 C, 10 mA and 10 mOhm (the sign-off results). Test extraction-5.1, the resistance from pin to pin within 5%, is a listed miss at 14% low.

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
     - The lv nMOS leaks tens of nA per um at ff, 125 C with its gate at 0 V. A wide M7 then sinks more than Ibleed2 at no load, the amplifier loses control of vg and MP lifts VOUT.
     - serious
     - M7 runs near strong inversion at full load, and the sizing refuses an M7 whose leakage at ff, 125 C exceeds half of Ibleed2.
     - Tests size-5.1, size-5.2 and size-6.3, and size-8.4 for the leakage figure. The vout_high row at ff and 125 C in the whole sign-off run.
   * - P2
     - A row with mismatch samples is judged only at the typical corner unless it names its corners, so the vout rows could miss ss and ff, where the leakage of MP and M7 is worst.
     - serious
     - The specification's vout_low and vout_high rows name tt, ss and ff.
     - The whole sign-off run, which runs both rows with their 30 samples at every corner and temperature.
   * - P3
     - The bias units run in weak inversion, where the drain voltage moves a mirror's current by up to about 20%. Branch currents taken as ratios of the bias current were off by that much, and M5 came out one finger short.
     - serious
     - The sizing solves the operating point from the tables, with every mirror read at its own drain voltage, and takes the quiescent branches and the full-load currents from it.
     - Tests size-8.3 compare each quiescent branch at tt_27 and ff_125 with the device currents of the netlist, within 5%.
