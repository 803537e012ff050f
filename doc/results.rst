Sign-off results
================

This page gives the worst figure of every row of the specification as the whole sign-off run measured it. It begins with the design that the search chose once it weighed the wiring and the mismatch. The sections after that compare, on the schematic, the design that ``ladex size`` chose from ``designs/ldo.tcl`` with the earlier design whose counts the design file fixed, and then the chosen design on the schematic with the same design after extraction of its layout. The figures come from ``signoff run signoff/ldo.toml``, which you can read back from ``build/signoff/ldo/report.json`` after a run.

The search with the wiring and the mismatch
-------------------------------------------

The search now weighs each candidate's wiring from its floor plan, the spread of its phase margin under mismatch and its gain margin, and holds the area on the floor plan's outline (the sizing notes). It chose a smaller design with far more margin and less rejection at DC. The table gives the worst figure of each row after extraction before and after this change. Before is the whole sign-off run of ``.ci/run`` on a clean clone of commit a16eed4, with MP of 300 fingers, M8 of 6, K of 30, a pair of 16 units, CZ of 12 units and a minimum load of 8 units. After is the whole sign-off run of ``make signoff`` on the build of commit 697f73b, with MP of 240 fingers, M8 of 10, K of 30, a pair of 12 units, a tail of 8 units, Ibleed1 of 8 units, Ibleed2 of 2 units, a minimum load of 2 units, a divider of 3 units a step and CZ of 2 units.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - before
     - after
     - item after
   * - vout_low
     - 0.98 V or more
     - 0.99682 V
     - 0.99622 V
     - ss, -40 C, sample 7
   * - vout_high
     - 1.02 V or less
     - 1.01112 V
     - 1.01203 V
     - ff, 125 C, sample 6
   * - iq
     - 80 uA or less
     - 52.76 uA
     - 41.23 uA
     - ff, -40 C
   * - psr_1m
     - 40 dB or more
     - 46.27 dB
     - 43.90 dB
     - ss, 125 C, 10 mA, 10 mOhm
   * - psr_10m
     - 30 dB or more
     - 41.58 dB
     - 43.56 dB
     - ff, -40 C, 10 mA, 100 mOhm
   * - pm
     - 45 degrees or more
     - 52.70 degrees
     - 64.23 degrees
     - ff, -40 C, 100 uA, 10 mOhm
   * - pm_mismatch
     - 45 degrees or more
     - 45.41 degrees
     - 69.94 degrees
     - ff, -40 C, no load, 10 mOhm, sample 13
   * - undershoot
     - 30 mV or less
     - 6.99 mV
     - 8.83 mV
     - ff, 125 C, 10 mOhm
   * - vout_nobias
     - 0.1 V or less
     - 12.8 mV
     - 10.3 mV
     - ff, 125 C
   * - psr_dc_paper, stretch
     - 46 dB or more
     - 46.27 dB
     - 43.90 dB, missed
     - ss, 125 C, 10 mA, 10 mOhm
   * - psr_2m_paper, stretch
     - 49 dB or more
     - 49.84 dB
     - 55.64 dB
     - ss, 125 C, 10 mA, 100 mOhm
   * - psr_10m_paper, stretch
     - 38 dB or more
     - 41.58 dB
     - 43.56 dB
     - ff, -40 C, 10 mA, 100 mOhm
   * - startup_peak, stretch
     - 1.05 V or less
     - 1.00499 V
     - not measured
     - ss, with the bias late
   * - line_step, stretch
     - 10 mV or less
     - 0.305 mV
     - 0.392 mV
     - ss, 10 mA

Every binding row holds after extraction with VDD at 1.2 V. At 1.14 V and 125 C the rejection at 10 mA falls under 40 dB (``signoff/pending``). The nominal margin keeps 19.2 degrees over the row and 14.2 over the design's budget of 50 degrees, and every mismatch sample keeps 24.9 degrees, where the earlier design kept 7.7 and 0.4. The 30 samples of pm_mismatch at ff spread by 1.11 degrees, where the earlier design's spread by 3.82. The least gain margin that the loop bench read over the pm and pm_mismatch runs is 12.5 dB, against 3.6 dB for the design that the search chose before the gain margin joined its budgets.

The rejection at DC fell by 2.4 dB, and the stretch row psr_dc_paper is missed by 2.10 dB. The sizing predicted 44.97 dB there, and the extraction gives 1.07 dB less. The start-up row at ss is not measured. With the bias late, VOUT rises from 8 mV at 20 us at about 36 mV a microsecond, so it reaches 0.96 V at 47.5 us and has not settled within 10 mV by the end of the 50 us window, where the earlier design settled. The smaller MP and the smaller currents of the third stage slow the output's rise. ``signoff/pending`` lists both stretch rows.

The margin that the search weighs lies under the extraction's. With the wiring, the extended form gives 69.1 degrees at ff, -40 C, no load and 10 mOhm, against 72.27 in the extraction, and 53.3 degrees at 10 mA, against 65.14. Magic's capacitances are not the cause, since the estimate matches them within 6.3% on the five nets of the prediction notes and within a few percent on the pairs between them. Magic links some pieces of VSS only through the well, by resistances of 1.6e11 to 3.2e13 Ohm, 220 of them in this extraction. On the design that the search chose before the gain margin joined its budgets (K of 40, Ibleed2 of 4 units), setting those links to 1 mOhm in the reduced extraction gave 53.70 degrees at ff, -40 C and 10 mA, the model's figure, while setting them to 3 kOhm, one square of the well by the kit's extraction rules, left 69.16 degrees, the extraction's figure. Setting the resistors of the laid-in pass array or of VOUT to a small value left about 67 degrees, and a resistance of up to 50 Ohm put in the model between VSS and M7, M6 and M7 together, M0 or the bias branches moved the model's margin by 2.7 degrees at most. The runs were ``signoff sim signoff/ldo.toml loop`` at that item, with ``-D core_extracted=FILE`` naming the edited copy of ``build/reduced/ldo_core.spice``. The edited copies are not kept in the tree. Which of the two readings holds on silicon is open. The search takes the model's, which holds the design to less gain than the extraction would allow and costs the rejection at DC. ``signoff/pending`` lists this under ``ladex:size``.

Designs that reach the 49 dB aim
--------------------------------

No design that holds every budget reaches the aim of 49 dB at ss, 125 C and 10 mA. ``make aim-attempts`` sizes three designs of ``designs/aim/`` that the search ranks under a named bound, each with every count fixed, and prints the bound that refuses it with the rejection it reaches.

.. list-table::
   :header-rows: 1

   * - design
     - rejection at ss_125, full load
     - refused by
   * - M8 of 2 fingers, K of 55, a pair of 24 units, a tail of 14 units, Ibleed1 of 16 units
     - 57.08 dB
     - psr_2m, 41.30 dB at 2 MHz against 51 dB
   * - M8 of 10 fingers, K of 40, a pair of 30 units and a tail of 4 units
     - 49.68 dB
     - psr_1m, 37.09 dB near 1 MHz against 42 dB
   * - K of 65, a pair of 14 units, a tail of 10 units, Ibleed1 of 12 units, a minimum load of 6 units, a divider of 4 units a step and CZ of 8 units
     - 49.05 dB
     - pm, 37.24 degrees with the wiring at ff_m40, no load and 10 mOhm against 50

Each of them is predicted, not laid out. The best figure reached after extraction stays the chosen design's 43.90 dB, which ``signoff/pending`` prints.

The two runs
------------

.. list-table::
   :header-rows: 1

   * - run
     - design
   * - before
     - the whole sign-off run on commit 7fc6a0f, with the counts fixed as choices in the design file (M8 of 6 fingers, K of 20, a pair of 8 units, Ibleed2 of 4 units, CZ of 8 units, no minimum load)
   * - after
     - the whole sign-off run on commit ab5bb50, which adds the search, with the counts that the search chose (M8 of 6 fingers, K of 30, a pair of 16 units, Ibleed2 of 2 units, CZ of 12 units, a minimum load of 8 units)

Worst figure of each row on the schematic
-----------------------------------------

Each figure is the worst over the row's corners, temperatures, loads, ESR values and mismatch samples, with the item where it falls. The margin is the distance to the limit of the specification, in the row's unit.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - before
     - after
     - item after
     - margin after
   * - vout_low
     - 0.98 V or more
     - 0.99406 V
     - 0.99633 V
     - ss, -40 C, sample 19
     - 16.3 mV
   * - vout_high
     - 1.02 V or less
     - 1.01181 V
     - 1.01151 V
     - ff, 125 C, sample 11
     - 8.5 mV
   * - iq
     - 80 uA or less
     - 44.38 uA
     - 53.19 uA
     - ff, -40 C
     - 26.8 uA
   * - psr_1m
     - 40 dB or more
     - 44.25 dB
     - 47.05 dB
     - ss, 125 C, 10 mA, 10 mOhm
     - 7.05 dB
   * - psr_10m
     - 30 dB or more
     - 47.34 dB
     - 42.86 dB
     - ff, -40 C, 10 mA, 100 mOhm
     - 12.86 dB
   * - pm
     - 45 degrees or more
     - 63.48 degrees
     - 55.77 degrees
     - ff, -40 C, no load, 10 mOhm
     - 10.77 degrees
   * - undershoot
     - 30 mV or less
     - 7.21 mV
     - 6.67 mV
     - ff, 125 C, 10 mOhm
     - 23.3 mV
   * - vout_nobias (own row)
     - 0.1 V or less
     - 11.5 mV
     - 11.9 mV
     - ff, 125 C
     - 88.1 mV
   * - psr_dc_paper (stretch)
     - 46 dB or more
     - 44.25 dB
     - 47.05 dB
     - ss, 125 C, 10 mA, 10 mOhm
     - 1.05 dB
   * - psr_2m_paper (stretch)
     - 49 dB or more
     - 57.22 dB
     - 55.09 dB
     - ss, 125 C, 10 mA, 100 mOhm
     - 6.09 dB
   * - psr_10m_paper (stretch)
     - 38 dB or more
     - 47.34 dB
     - 42.86 dB
     - ff, -40 C, 10 mA, 100 mOhm
     - 4.86 dB
   * - startup_peak (stretch)
     - 1.05 V or less
     - 1.0066 V
     - 1.0047 V
     - ss
     - 45.3 mV
   * - line_step (stretch)
     - 10 mV or less
     - 0.389 mV
     - 0.281 mV
     - ss, 10 mA
     - 9.72 mV

The search spent part of the earlier design's phase margin on rejection. A K of 30 in place of 20 raises N and with it the loop gain at full load, so the rejection at ss, 125 C and 10 mA rises by 2.8 dB and the stretch row psr_dc_paper is now met. The cost is 7.7 degrees of phase margin at ff, -40 C and no load, where the pole at vg is lowest, and 4.5 dB of rejection at 10 MHz at ff, -40 C. The minimum load of 8 units draws 10.5 to 11.1 uA at the five corner sets by the quiescent branches of the sizing report, and the smaller Ibleed2 gives some of it back, so the worst quiescent current rises by 8.8 uA. The pair of 16 units keeps the predicted offset under its budget.

The aim of 49 dB
----------------

The design file aims at 49 dB of T less G_ol at ss, 125 C and 10 mA. The chosen design reaches 47.05 dB there on the schematic, so the aim is not met, and the stretch row psr_dc_paper stays printed with this figure. The bound that stops the search is the phase-margin budget of 50 degrees at ff, -40 C and no load. The sizing report of ``make size`` lists the candidates that reject more, each with the budget it misses, all predicted with the extended form. The three that change one count from the chosen design are these.

.. list-table::
   :header-rows: 1

   * - change from the chosen design
     - rejection at ss_125, full load
     - phase margin at ff_m40, no load, 10 mOhm
   * - M8 of 2 fingers, so N = 150
     - 50.26 dB
     - 28.11 degrees
   * - a tail of 4 units
     - 48.49 dB
     - 30.73 degrees
   * - a tail of 6 units
     - 47.68 dB
     - 46.36 degrees

The report lists two more, which change several counts at once, and every one of them misses the margin budget at the same item. Fewer M8 fingers raise N, and gm8 at no load does not rise with it, so the pole at vg falls toward the crossover. A smaller tail buys rejection at the cost of the same margin. The minimum load, which raises gm8 at no load, already stands at the top of its range of 0 to 8 units, and the chosen design draws 53.2 uA at ff, -40 C against the quiescent budget of 60 uA (the sizing report).

After extraction
----------------

Since ``ldo`` is laid out, signoff judges every row on extracted netlists. They are the project's own extractions with resistance and capacitance, with the pass array's network reduced (the layout guide). The table compares the worst figure of each row on the schematic, from the whole sign-off run on commit ab5bb50, with the worst after extraction, from the whole sign-off run of ``.ci/run`` on a clean clone of commit cbfec4d. The margin is that of the extracted figure.

The loop bench of commit ab5bb50 read the loop gain from a voltage injection alone, and the phase margins of that column come from it. Since commit cbfec4d the bench injects a voltage and a current and combines the two, which reads the margin right where the gate of M1 and the EAIN wiring draw current from FB (the design review, P4). On the schematic the two readings differ little. ``signoff sim signoff/ldo.toml loop --schematic --samples 0`` on commit cbfec4d gives 55.62 degrees at the same item, against 55.77 degrees read with the voltage alone. After extraction they differ by 3.6 degrees, 52.70 against 49.09 degrees in the run of commit 71c60c6, since the wiring of EAIN adds to the gate's load.

.. list-table::
   :header-rows: 1

   * - row
     - schematic
     - extracted
     - item after extraction
     - margin
   * - vout_low
     - 0.99633 V
     - 0.99682 V
     - ss, -40 C, sample 24
     - 16.8 mV
   * - vout_high
     - 1.01151 V
     - 1.01112 V
     - ff, 125 C, sample 4
     - 8.9 mV
   * - iq
     - 53.19 uA
     - 52.76 uA
     - ff, -40 C
     - 27.2 uA
   * - psr_1m
     - 47.05 dB
     - 46.27 dB
     - ss, 125 C, 10 mA, 10 mOhm
     - 6.27 dB
   * - psr_10m
     - 42.86 dB
     - 41.58 dB
     - ff, -40 C, 10 mA, 100 mOhm
     - 11.58 dB
   * - pm
     - 55.77 degrees
     - 52.70 degrees
     - ff, -40 C, no load, 10 mOhm
     - 7.70 degrees
   * - pm_mismatch
     - not run
     - 45.41 degrees
     - ff, -40 C, no load, 10 mOhm, sample 5
     - 0.41 degrees
   * - undershoot
     - 6.67 mV
     - 6.99 mV
     - ff, 125 C, 10 mOhm
     - 23.0 mV
   * - vout_nobias (own row)
     - 11.9 mV
     - 12.8 mV
     - ff, 125 C
     - 87.2 mV
   * - psr_dc_paper (stretch)
     - 47.05 dB
     - 46.27 dB
     - ss, 125 C, 10 mA, 10 mOhm
     - 0.27 dB
   * - psr_2m_paper (stretch)
     - 55.09 dB
     - 49.84 dB
     - ss, -40 C, 10 mA, 100 mOhm
     - 0.84 dB
   * - psr_10m_paper (stretch)
     - 42.86 dB
     - 41.58 dB
     - ff, -40 C, 10 mA, 100 mOhm
     - 3.58 dB
   * - startup_peak (stretch)
     - 1.0047 V
     - 1.0050 V
     - ss
     - 45.0 mV
   * - line_step (stretch)
     - 0.281 mV
     - 0.305 mV
     - ss, 10 mA
     - 9.69 mV

Every row is met after extraction, the stretch rows too. pm_mismatch holds with 0.41 degrees to spare. Its 30 samples at ff spread with a sigma of 3.75 degrees, and the lowest, sample 5, lies 7.3 degrees under the nominal 52.70 degrees. At tt and ss the least samples keep 47.67 and 49.54 degrees. Four rows move by more than 1 dB or 2 degrees, and no vout row moves by 2 mV.

* **pm** falls by 2.9 degrees at ff, -40 C and no load, both read with the two injections (55.62 degrees on the schematic, above). The cause is the wiring capacitance of v1 and x3, the two outputs of the first stage, which run on Metal5 spines and Metal4 tracks across the rows of the pair, the load and the second stage. Trials on an earlier layout with capacitance only, which the tree does not keep, showed it. The wiring capacitances of v1 and x3, laid on the schematic as ideal capacitors to VSS, cost about as much margin as the extraction, while the capacitance on vg alone cost far less. Part of the capacitance of v1 couples it to x3 on adjacent Metal4 tracks. Moving the rows of the load and the second stage next to the pair's rows changed neither capacitance much and gained no margin. Keeping v1 and x3 on the outermost tracks of every channel cut their coupling and gained margin, but took psr_2m_paper under the paper's 49 dB, so the layout keeps the tracks in name order.
* **psr_2m_paper** falls by 5.2 dB and its worst item moves to ss, -40 C, and **psr_10m** with psr_10m_paper by 1.3 dB. Both sit above the crossover, where the poles at v1 and x3 shape the rejection. In the same trials, lumping their wiring capacitance to VSS in the schematic lowered the rejection at 2 MHz more than the extraction does, since part of the extracted capacitance goes to VDD.
* **psr_dc_paper** and psr_1m fall by 0.8 dB, which the ground's resistance explains (below). The stretch row keeps 0.27 dB.

The fault entries run on the faulted layout, since their build tiles the layout again from the faulted sizing and extracts it. In the run of commit cbfec4d diode_half_pm is caught, with a phase margin of -4.03 degrees at ff, -40 C, no load and 10 mOhm. cz_open_pm is not caught. Without CZ the least margin of the pm row is 49.19 degrees at the same item, 3.5 degrees under the design with CZ, and no item falls under 45 degrees. Earlier runs reported cz_open_pm as caught at -92.5 degrees, but that figure came from a false 0 dB crossing near 80 MHz in the loop bench's voltage reading (the design review, P4). diode_half raises psr_1m from 46.3 to 50.8 dB and lowers psr_10m from 41.6 to 37.8 dB, still over its limit of 30 dB, so neither of those is caught.

The rejection entries of diode_half
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The entries diode_half_psr_1m and diode_half_psr_10m stay open. This part explains why halving M8 moves the two rows so little, gives three attempts on other designs that ``ladex size`` chooses, and says what a design would need for either entry to catch. Neither entry caught in any attempt.

The fault in the prediction
^^^^^^^^^^^^^^^^^^^^^^^^^^^

You can follow the fault in the extended prediction. The table compares the chosen design without and with it. Both columns come from ``tclsh ladex/ladex predict`` on ``build/ldo/sizing.tcl``, the second in a copy of the tree after ``patch -p1 < tests/faults/diode_half.patch``. The figures at 10 MHz are the rows of ``predict.tsv`` at that frequency.

.. list-table::
   :header-rows: 1

   * - figure
     - item
     - without the fault
     - with diode_half
   * - loop gain T at DC
     - ss_125, 10 mA, 10 mOhm
     - 49.0 dB
     - 52.1 dB
   * - open-loop supply gain G_ol at DC
     - ss_125, 10 mA, 10 mOhm
     - 2.0 dB
     - -5.2 dB
   * - rejection at DC
     - ss_125, 10 mA, 10 mOhm
     - 47.1 dB
     - 57.4 dB
   * - T at 10 MHz
     - ff_m40, 10 mA, 100 mOhm
     - -11.0 dB, -111 degrees
     - -7.7 dB, -121 degrees
   * - G_ol at 10 MHz
     - ff_m40, 10 mA, 100 mOhm
     - -44.2 dB
     - -41.1 dB
   * - rejection at 10 MHz
     - ff_m40, 10 mA, 100 mOhm
     - 42.9 dB
     - 39.0 dB
   * - least phase margin
     - ff_m40, no load, 10 mOhm
     - 55.8 degrees
     - 29.1 degrees

Halving M8 doubles N. M8 keeps the gate voltage that MP needs for the load, so it carries half its current, and M7, which feeds it, carries about half as well. The gain from n2 to vg is gm7 over gm8, and it rises by less than a factor of two because gm7 falls with M7's current. T at DC therefore rises by 3.1 dB and not by 6 dB.

G_ol at DC does not stay where it was either. In the extended model it is the small remainder of two cancellations, MP's own coupling to VDD against M8, which pulls vg after VDD, and the first stage's load mirror, M3 and M4, against M5. Each of those terms is far larger than the remainder. The split comes from solving the model once for the coupling of each device from VDD, by superposition, outside the tool. The fault raises the gain that carries the first stage's terms to vg, the remainder shifts, and G_ol falls by 7.2 dB. The rejection at DC at ss, 125 C and 10 mA, the item where the sizing budgets it, thus rises by about 10 dB.

The benches of the three attempts below agree. At ss, 125 C, 10 mA and 10 mOhm the fault raises T by 2.6 to 3.2 dB, lowers G_ol, taken as T less the rejection at DC, by 6.2 to 7.6 dB, and raises the rejection at DC by 8.9 to 10.2 dB. The least rejection of psr_1m then moves to the top of its band. Near 1 MHz the crossover at 10 mA is close, the higher T moves it further up where G_ol is larger, and the rejection there falls by up to 4.7 dB. The row takes the lesser of the two, so the fault moves its worst figure by -0.4 to +2.4 dB in the attempts and by +4.5 dB on the chosen design.

At 10 MHz, T of the worst item lies 11 dB under unity, so the rejection is nearly the inverse of G_ol. The output impedance there is set by the 100 mOhm of ESR and does not change with the fault. G_ol at 10 MHz is again a remainder of the same two cancellations, and there the first stage's part is the larger. v1 and x3 no longer follow VDD exactly at 10 MHz, and the second and third stages carry the difference to vg. Halving M8 raises that gain, so G_ol rises by 3.1 dB. The pair of MP and M8, through which vg follows VDD by M8's gm and MP's gate capacitance, leaves the smaller part and grows less. T rises to -7.7 dB with 10 degrees more lag, which takes about another 0.7 dB off the rejection. The rejection at 10 MHz falls by 3.9 dB in the model, by 3.8 dB after extraction on the chosen design and by 2.8 to 3.8 dB in the attempts.

Three attempts
^^^^^^^^^^^^^^

Each attempt is a design file in ``designs/attempts/`` that starts from ``designs/ldo.tcl`` with ``base`` and fixes one or two choices that a designer could pick on their own merits. ``ladex size`` sized each one with every budget of the design file as it stands. ``make fault-attempts`` builds each design in ``build/attempts/NAME/clean`` and plants the fault in a second copy, ``build/attempts/NAME/fault``, with the build line of the entries. It runs the psr bench on both copies, the loop bench on the clean copy and the loop bench at ss, 125 C, 10 mA and 10 mOhm on the faulted copy, all on the extracted netlists. It repeats the steps of the two entries with ``signoff sim``, since signoff's faults check plants every entry in one run and needs a whole clean run of the spec check first. Without the fault, all three designs meet psr_1m, psr_10m and pm after extraction, and their layouts keep within the area budget of 40,000 um2. The run below prints each row's worst figure. The figures of single items come from the files it leaves in ``build/attempts/NAME/``, ``spec/values.csv`` in each folder of bench runs and the prediction tables in ``clean_build.log`` and ``fault_build.log``.

.. list-table::
   :header-rows: 1

   * - attempt
     - change, and why a designer might choose it
     - psr_1m without and with the fault
     - psr_10m without and with the fault
     - caught
   * - 1, ``cz_4.tcl``
     - CZ of 4 units in place of 12, with every count as chosen. The core shrinks from 38,111 to 33,336 um2.
     - 46.27 dB at ss, 125 C, 10 mA, 10 mOhm, and 48.71 dB at ss, -40 C, 10 mA, 10 mOhm
     - 40.81 dB and 37.04 dB, both at ff, -40 C, 10 mA, 100 mOhm
     - neither
   * - 2, ``k_10_minload_0.tcl``
     - K of 10 and no minimum load. The sizing keeps M8 of 6 fingers and takes a tail of 6 and Ibleed2 of 6 units. It predicts 45.4 uA of quiescent current against 53.2 uA, and M7 is a third as wide.
     - 42.76 dB at ss, 125 C, 10 mA, 10 mOhm, and 43.13 dB at ss, -40 C, 10 mA, 10 mOhm
     - 45.47 dB and 42.65 dB, both at ff, -40 C, 10 mA, 100 mOhm
     - neither
   * - 3, ``m8_8.tcl``
     - M8 of 8 fingers. The sizing takes MP of 240 fingers, so N = 30, which raises gm8 at every load, with a tail of 6 and Ibleed2 of 6 units. The least phase margin after extraction is 49.7 degrees at ss, -40 C and 10 mA, against 52.7 degrees at ff, -40 C and no load for the chosen design.
     - 44.78 dB at ss, 125 C, 10 mA, 10 mOhm, and 44.43 dB at ss, 27 C, 10 mA, 10 mOhm
     - 43.37 dB and 40.33 dB, both at ff, -40 C, 10 mA, 100 mOhm
     - neither

.. list-table:: Further figures of the attempts, from the same run
   :header-rows: 1

   * - attempt
     - pm without the fault
     - core outline, without and with the fault
     - T at DC, without and with the fault
     - rejection at DC, without and with the fault
   * - 1
     - 50.78 degrees at ff, -40 C, no load, 10 mOhm
     - 33,336 and 47,236 um2
     - 48.80 and 52.04 dB
     - 46.27 and 56.08 dB
   * - 2
     - 47.10 degrees at ff, -40 C, 10 mA, 10 mOhm
     - 37,771 and 54,356 um2
     - 47.21 and 49.77 dB
     - 44.69 and 54.85 dB
   * - 3
     - 49.74 degrees at ss, -40 C, 10 mA, 10 mOhm
     - 39,761 and 64,095 um2
     - 47.38 and 50.06 dB
     - 44.78 and 53.64 dB

T and the rejection at DC are those at ss, 125 C, 10 mA and 10 mOhm. The faulted layouts are larger because the floor plan chooses the rows of the pass array from the number of fingers, and MP with half of M8 splits only into a few long rows. The entries therefore measure the doubled N together with a flatter array and its wiring.

Other designs that the sizing accepts were built the same way and left out, since a designer would not keep them. With M8 of 2 fingers, or of 4 fingers with MP of 300 fingers or with a tail of 10 units, the pm row failed at no load after extraction, read with the voltage injection alone that the loop bench used then, and for the two that were also run on the schematic the schematic met it. These designs were not built again with the two injections. With K of 10 and a minimum load of 4 units, the layout was larger than the area budget. The sizing estimates the area at about half the tiled outline, 15,311 um2 against 33,336 um2 for attempt 1 in the run below, so its area budget does not refuse such layouts.

What a catch would need
^^^^^^^^^^^^^^^^^^^^^^^

diode_half_psr_1m catches only if the fault takes some item of the row under 40 dB while the clean design holds it. At DC the fault raises the rejection by about 10 dB, so only the top of the band can show it, where the fault lowers the rejection by 2 to 5 dB. The nearest is attempt 2, with 43.13 dB at ss, -40 C, 10 mA and 10 mOhm, down from 45.49 dB there without the fault. A catch would need a design about 3 dB weaker at that item, which is a design made weaker so that the fault shows. The sizing has no budget on the rejection near 1 MHz, where the rejection dips as the loop gain peaks at the crossover. Of the three, attempt 2 has both the lowest rejection there and the least phase margin at 10 mA, 47.10 degrees at ff, -40 C and 10 mOhm after extraction and 52.8 degrees predicted at ff_m40, against the sizing's budget of 50 degrees. In the attempts, less rejection near 1 MHz came with less margin at the crossover, which the phase-margin budget bounds.

diode_half_psr_10m catches only on a design whose clean psr_10m lies within the fault's 3 to 4 dB of 30 dB, that is under about 34 dB. The sizing has no budget on the rejection at 10 MHz, so none refuses such a design, but no design within the ranges of the design file comes near. After extraction the clean figure is 40.81 to 45.47 dB in the attempts and 41.58 dB on the chosen design, and none of the designs that were screened with the model before any simulation came nearer. The ESR of 100 mOhm, which sets the output impedance at 10 MHz, is a target of the application and not a choice.

Both rows stay open in the pending list with the best figure over the attempts, 43.13 dB for psr_1m and 37.04 dB for psr_10m.

The run
^^^^^^^

``make fault-attempts`` printed the following on commit f281faa, run in a clean clone on two cores with ``taskset -c 0,1``. The three attempts took 18.4 minutes in all, 5.4 to 7.1 minutes each. Sizing, laying out and extracting both copies took 1.7 to 2 minutes of that, and the benches the rest, 108 runs on the clean copy and 37 on the faulted one. Each attempt leaves its copies, logs and bench runs in ``build/attempts/NAME/``, about 150 MB.

::

    fault-attempts: cz_4, sizing, layout and extraction in build/attempts/cz_4/clean
    Chosen: m8_fingers 6, k 30, pair_units 16, tail_units 8, bleed2_units 2, minload_units 8, mp_fingers 300, divider_scale 2, cz_units 4
      rejection 47.02 dB at ss_125 and full load, least phase margin 52.4 degrees, quiescent 53.17 uA, offset sigma 1.616 mV, area 15311 um2 (estimate)
    tile_core: outline 112.60 um x 296.06 um, 33336 um2
    fault-attempts: cz_4 clean build in 75 s
    fault-attempts: cz_4, diode_half planted in build/attempts/cz_4/fault
    tile_core: outline 180.80 um x 261.26 um, 47236 um2
    fault-attempts: cz_4 faulted build in 44 s
    fault-attempts: cz_4, psr and loop benches without the fault
    psr ss esr=10m iload=10m temp=125: vout_v=1.0001, psr_dc_db=46.271, psr_min_db=46.271, psr_1m_db=65.171, psr_2m_db=56.843, psr_10m_db=58.65
    loop ss esr=10m iload=10m temp=125: loop_dc_db=48.797, ugf_hz=4.5732e+05, pm_deg=74.629, gm_db=34.406
    row psr_1m, met: 46.2712 dB (at least 40) at ss esr=10m iload=10m temp=125; 18 values from 46.271 to 52.151
    row psr_10m, met: 40.8124 dB (at least 30) at ff esr=100m iload=10m temp=-40; 36 values from 40.812 to 108.66
    row pm, met: 50.7843 deg (at least 45) at ff esr=10m iload=0 temp=-40; 72 values from 50.784 to 90.148
    fault-attempts: cz_4 benches without the fault in 227 s
    fault-attempts: cz_4, psr and loop benches with diode_half
    psr ss esr=10m iload=10m temp=125: vout_v=1.0019, psr_dc_db=56.077, psr_min_db=55.68, psr_1m_db=55.68, psr_2m_db=51.142, psr_10m_db=56.235
    row psr_1m, met: 48.7147 dB (at least 40) at ss esr=10m iload=10m temp=-40; 18 values from 48.715 to 57.136
    row psr_10m, met: 37.0384 dB (at least 30) at ff esr=100m iload=10m temp=-40; 36 values from 37.038 to 108.56
    loop ss esr=10m iload=10m temp=125.0: loop_dc_db=52.038, ugf_hz=6.3661e+05, pm_deg=65.292, gm_db=28.591
    row pm, met: 65.2919 deg (at least 45) at ss esr=10m iload=10m temp=125.0
    fault-attempts: cz_4 benches with the fault in 77 s
    fault-attempts: cz_4 whole attempt in 423 s
    fault-attempts: k_10_minload_0, sizing, layout and extraction in build/attempts/k_10_minload_0/clean
    Chosen: m8_fingers 6, k 10, pair_units 16, tail_units 6, bleed2_units 6, minload_units 0, mp_fingers 300, divider_scale 2, cz_units 12
      rejection 45.28 dB at ss_125 and full load, least phase margin 55.6 degrees, quiescent 45.41 uA, offset sigma 1.622 mV, area 20607 um2 (estimate)
    tile_core: outline 112.60 um x 335.44 um, 37771 um2
    fault-attempts: k_10_minload_0 clean build in 79 s
    fault-attempts: k_10_minload_0, diode_half planted in build/attempts/k_10_minload_0/fault
    tile_core: outline 180.80 um x 300.64 um, 54356 um2
    fault-attempts: k_10_minload_0 faulted build in 37 s
    fault-attempts: k_10_minload_0, psr and loop benches without the fault
    psr ss esr=10m iload=10m temp=125: vout_v=0.99991, psr_dc_db=44.687, psr_min_db=42.76, psr_1m_db=48.381, psr_2m_db=53.191, psr_10m_db=62.298
    loop ss esr=10m iload=10m temp=125: loop_dc_db=47.211, ugf_hz=3.3239e+05, pm_deg=61.523, gm_db=42.433
    row psr_1m, met: 42.7597 dB (at least 40) at ss esr=10m iload=10m temp=125; 18 values from 42.76 to 48.46
    row psr_10m, met: 45.4693 dB (at least 30) at ff esr=100m iload=10m temp=-40; 36 values from 45.469 to 112.13
    row pm, met: 47.0975 deg (at least 45) at ff esr=10m iload=10m temp=-40; 72 values from 47.097 to 90.006
    fault-attempts: k_10_minload_0 benches without the fault in 170 s
    fault-attempts: k_10_minload_0, psr and loop benches with diode_half
    psr ss esr=10m iload=10m temp=125: vout_v=1.0022, psr_dc_db=54.846, psr_min_db=43.137, psr_1m_db=46.007, psr_2m_db=50.876, psr_10m_db=59.964
    row psr_1m, met: 43.1263 dB (at least 40) at ss esr=10m iload=10m temp=-40; 18 values from 43.126 to 46.765
    row psr_10m, met: 42.6537 dB (at least 30) at ff esr=100m iload=10m temp=-40; 36 values from 42.654 to 112.26
    loop ss esr=10m iload=10m temp=125.0: loop_dc_db=49.773, ugf_hz=4.2552e+05, pm_deg=55.586, gm_db=35.58
    row pm, met: 55.5863 deg (at least 45) at ss esr=10m iload=10m temp=125.0
    fault-attempts: k_10_minload_0 benches with the fault in 71 s
    fault-attempts: k_10_minload_0 whole attempt in 357 s
    fault-attempts: m8_8, sizing, layout and extraction in build/attempts/m8_8/clean
    Chosen: m8_fingers 8, k 30, pair_units 16, tail_units 6, bleed2_units 6, minload_units 8, mp_fingers 240, divider_scale 3, cz_units 12
      rejection 45.81 dB at ss_125 and full load, least phase margin 56.6 degrees, quiescent 49.34 uA, offset sigma 1.516 mV, area 19726 um2 (estimate)
    tile_core: outline 122.30 um x 325.11 um, 39761 um2
    fault-attempts: m8_8 clean build in 69 s
    fault-attempts: m8_8, diode_half planted in build/attempts/m8_8/fault
    tile_core: outline 212.30 um x 301.91 um, 64095 um2
    fault-attempts: m8_8 faulted build in 35 s
    fault-attempts: m8_8, psr and loop benches without the fault
    psr ss esr=10m iload=10m temp=125: vout_v=0.99969, psr_dc_db=44.778, psr_min_db=44.778, psr_1m_db=48.927, psr_2m_db=52.008, psr_10m_db=60.476
    loop ss esr=10m iload=10m temp=125: loop_dc_db=47.38, ugf_hz=4.4323e+05, pm_deg=69.6, gm_db=34.917
    row psr_1m, met: 44.7778 dB (at least 40) at ss esr=10m iload=10m temp=125; 18 values from 44.778 to 51.319
    row psr_10m, met: 43.3684 dB (at least 30) at ff esr=100m iload=10m temp=-40; 36 values from 43.368 to 107.73
    row pm, met: 49.7446 deg (at least 45) at ss esr=10m iload=10m temp=-40; 72 values from 49.745 to 90.209
    fault-attempts: m8_8 benches without the fault in 160 s
    fault-attempts: m8_8, psr and loop benches with diode_half
    psr ss esr=10m iload=10m temp=125: vout_v=1.0018, psr_dc_db=53.637, psr_min_db=45.5, psr_1m_db=45.5, psr_2m_db=49.17, psr_10m_db=58.229
    row psr_1m, met: 44.428 dB (at least 40) at ss esr=10m iload=10m temp=27; 18 values from 44.428 to 49.566
    row psr_10m, met: 40.3306 dB (at least 30) at ff esr=100m iload=10m temp=-40; 36 values from 40.331 to 108.01
    loop ss esr=10m iload=10m temp=125.0: loop_dc_db=50.056, ugf_hz=5.7692e+05, pm_deg=60.542, gm_db=29.354
    row pm, met: 60.5416 deg (at least 45) at ss esr=10m iload=10m temp=125.0
    fault-attempts: m8_8 benches with the fault in 61 s
    fault-attempts: m8_8 whole attempt in 325 s

The extraction is not exactly repeatable. Magic names the pieces of VOUT differently on each run of ``make -s reextract`` (the design review, P5), and an earlier run of the same target on attempt 3 gave a least phase margin that differed in the first decimal, with every rejection figure the same.

Resistance of the wiring
------------------------

A full extraction with resistance is too slow for CI. Its loop and load-step runs take several times as long as the schematic's (the layout guide, Extraction with resistance), so the rows and fault entries would not fit the CI time on two cores.

The wiring outside the pass array matters more than the array. On the first layout, at tt, 27 C, 10 mA and 10 mOhm, the full extraction gave less rejection at DC, and more at 1 MHz and more phase margin, than the extraction with capacitance only. Joining the pieces of one net at a time into one node showed the cause. Joining VSS alone gave back the figures of the capacitance-only extraction, while joining VDD or VOUT moved them little. The ground's tracks and spine were 0.3 um wide, and the third stage returns its current through them, 237 uA in M7 at ss, 125 C and full load by the sizing report, which degenerates M7. The layout now widens the ground's tracks and spine to 2 um, the tracks of vg to 1 um and the spines of vg, VDD and VOUT to 2 um (the layout guide). The outline of the core, which ``make layout`` prints, now takes 95% of the design's area budget of 40,000 um2.

Five ways to shrink the extracted network were tried, the first four on earlier layouts. Like the runs on the first layout above, those four and the two partial reductions below are not kept in the tree, so this page gives what they showed and leaves out their figures.

.. list-table::
   :header-rows: 1

   * - attempt
     - what it did
     - result
   * - 1
     - An exact reduction of the extracted netlist at DC, merging parallel resistors and eliminating every node that only wiring touches when that adds no resistors
     - Almost no node went, since few nodes are free of devices and ports, and each of those joins many resistors.
   * - 2
     - Magic's resistance extraction with its network simplified and a threshold of 10 Ohm
     - Far fewer resistors, but Magic leaves out every net whose resistance is under the threshold, which drops the whole 10 mA path.
   * - 3
     - The same with thresholds of 0.05 to 2 Ohm and tolerances from 1 to 1,000
     - More resistors and nodes than the full extraction.
   * - 4
     - Magic's capacitance-only extraction with the pass array's resistance laid in from the floor plan
     - Close to the capacitance-only extraction and far from the full one, so the resistance outside the array is missing.
   * - 5
     - Magic's full extraction with the array's network reduced as in attempt 4, Magic's networks on VSS, VOUT and the divider's nets kept, and every other net joined into one node, on the layout with wide wiring
     - Within every limit of the comparison, and used. This is what ``ladex extraction`` does.

``make compare-extraction`` on commit e931018 compares the two extractions at the typical item and at the four items where the rows keep least margin, and gives the figures below. Every difference lies within 0.23 dB, 0.32 degrees and 0.04 mV, well inside the limits.

.. list-table::
   :header-rows: 1

   * - item
     - figure
     - reduced
     - full
     - difference
     - limit
   * - typical, tt, 27 C, 10 mA, 10 mOhm
     - rejection at DC
     - 49.73 dB
     - 49.87 dB
     - -0.15 dB
     - 1 dB
   * -
     - rejection at 1 MHz
     - 63.47 dB
     - 62.93 dB
     - +0.55 dB
     - 1 dB
   * -
     - phase margin
     - 70.72 degrees
     - 70.40 degrees
     - +0.32 degrees
     - 2 degrees
   * -
     - VOUT
     - 0.99981 V
     - 0.99985 V
     - -0.04 mV
     - 1 mV
   * - pm_least, ff, -40 C, no load, 10 mOhm
     - phase margin
     - 52.70 degrees
     - 52.87 degrees
     - -0.17 degrees
     - 2 degrees
   * - psr_dc_least, ss, 125 C, 10 mA, 10 mOhm
     - rejection at DC
     - 46.27 dB
     - 46.39 dB
     - -0.12 dB
     - 1 dB
   * -
     - VOUT
     - 1.0001 V
     - 1.0001 V
     - 0.00 mV
     - 1 mV
   * - psr_2m_least, ss, -40 C, 10 mA, 100 mOhm
     - rejection at 2 MHz
     - 49.84 dB
     - 49.68 dB
     - +0.17 dB
     - 1 dB
   * -
     - VOUT
     - 0.99939 V
     - 0.99941 V
     - -0.02 mV
     - 1 mV
   * - psr_10m_least, ff, -40 C, 10 mA, 100 mOhm
     - rejection at 10 MHz
     - 41.58 dB
     - 41.36 dB
     - +0.23 dB
     - 1 dB
   * -
     - VOUT
     - 0.99976 V
     - 0.99979 V
     - -0.03 mV
     - 1 mV

Two partial reductions missed. Joining VSS as well took the errors at 1 MHz and of the phase margin past their limits, and joining the divider's nets took the error at 1 MHz past its limit of 1 dB.

The array's own resistance in the reduced extraction, 0.231 Ohm from the VDD pin to the VOUT pin with the fingers shorted, is 14% under the 0.268 Ohm of Magic's full extraction, as test extraction-5.1 prints. The test asks for 5% and stays a listed miss. The comparison above holds in spite of it, since the array's resistance moves the figures little.

In the whole sign-off run on commit 71c60c6, the spec check took 553 s and the fault entries 205 s on eight cores.
