Sign-off results
================

This page gives the worst figure of every row of the specification as the whole sign-off run measured it. It first compares, on the schematic, the design that ``ladex size`` chose from ``designs/ldo.tcl`` with the earlier design whose counts the design file fixed, and then the chosen design on the schematic with the same design after extraction of its layout. The figures come from ``signoff run signoff/ldo.toml``, which you can read back from ``build/signoff/ldo/report.json`` after a run.

The two runs
------------

.. list-table::
   :header-rows: 1

   * - run
     - design
   * - before
     - the whole sign-off run on commit 7fc6a0f, with the counts fixed as choices in the design file (M8 of 6 fingers, K of 20, a pair of 8 units, Ibleed2 of 4 units, CZ of 8 units, no minimum load)
   * - after
     - the whole sign-off run on the commit that adds this page, with the counts that the search chose (M8 of 6 fingers, K of 30, a pair of 16 units, Ibleed2 of 2 units, CZ of 12 units, a minimum load of 8 units)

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

The search spent part of the earlier design's phase margin on rejection. A K of 30 in place of 20 raises N and with it the loop gain at full load, so the rejection at ss, 125 C and 10 mA rises by 2.8 dB and the stretch row psr_dc_paper is now met. The cost is 7.7 degrees of phase margin at ff, -40 C and no load, where the pole at vg is lowest, and 4.5 dB of rejection at 10 MHz at ff, -40 C. The minimum load of 8 units draws 10.5 to 11.1 uA at the five corner sets by the sizing's quiescent sum, and the smaller Ibleed2 gives some of it back, so the worst quiescent current rises by 8.8 uA. The pair of 16 units keeps the predicted offset under its budget.

The aim of 49 dB
----------------

The design file aims at 49 dB of T less G_ol at ss, 125 C and 10 mA. The chosen design reaches 47.05 dB there, so the aim is not met, and the stretch row psr_dc_paper stays printed with this figure. The bound that stops the search is the phase-margin budget of 50 degrees at ff, -40 C and no load. Three attempts, each sized by ``ladex size`` from a scratch design file with the phase-margin budget lowered to 25 degrees so that the tool would size it, and simulated with ``signoff sim`` on the schematic at the two items, show it.

.. list-table::
   :header-rows: 1

   * - attempt
     - change from the chosen design
     - rejection at ss, 125 C, 10 mA
     - phase margin at ff, -40 C, no load
     - bound it breaks
   * - 1
     - M8 of 2 fingers, so N = 150
     - 50.28 dB
     - 27.9 degrees
     - phase margin
   * - 2
     - M8 of 2 fingers and a minimum load of 12 units
     - 50.27 dB
     - 29.1 degrees, with 58.3 uA of quiescent current at ff, -40 C
     - phase margin, and the quiescent budget of 60 uA at 16 units
   * - 3
     - M8 of 4 fingers, so N = 75
     - 47.54 dB
     - 45.9 degrees
     - phase margin

Fewer M8 fingers raise N, and gm8 at no load does not rise with it, so the pole at vg falls toward the crossover. Going from 6 to 4 fingers buys only 0.5 dB for 10 degrees, and from 4 to 2 fingers 2.7 dB for another 18 degrees. A larger minimum load buys only 1.2 degrees per 4 units, because gm8 at no load grows with the square root of the current in weak inversion, and at 16 units the quiescent current at tt reaches 60.5 uA, over the design's budget. The area and the off current are not the binding bounds here.

After extraction
----------------

Since ``ldo`` is laid out, signoff judges every row on the netlists that Magic extracts from the layout, with the capacitance of the wiring and without its resistance (``parasitics = "c"``, signoff's default). The table compares the worst figure of each row on the schematic, from the whole sign-off run of the commit that adds the search, with the worst after extraction, from the whole sign-off run of the commit that lays out ``ldo``. The margin is that of the extracted figure.

.. list-table::
   :header-rows: 1

   * - row
     - schematic
     - extracted
     - item after extraction
     - margin
   * - vout_low
     - 0.99633 V
     - 0.99705 V
     - ss, -40 C, sample 30
     - 17.1 mV
   * - vout_high
     - 1.01151 V
     - 1.01090 V
     - ff, 125 C, sample 28
     - 9.1 mV
   * - iq
     - 53.19 uA
     - 53.19 uA
     - ff, -40 C
     - 26.8 uA
   * - psr_1m
     - 47.05 dB
     - 47.05 dB
     - ss, 125 C, 10 mA, 10 mOhm
     - 7.05 dB
   * - psr_10m
     - 42.86 dB
     - 41.77 dB
     - ff, -40 C, 10 mA, 100 mOhm
     - 11.77 dB
   * - pm
     - 55.77 degrees
     - 49.34 degrees
     - ff, -40 C, no load, 10 mOhm
     - 4.34 degrees
   * - undershoot
     - 6.67 mV
     - 6.68 mV
     - ff, 125 C, 10 mOhm
     - 23.3 mV
   * - vout_nobias (own row)
     - 11.9 mV
     - 11.9 mV
     - ff, 125 C
     - 88.1 mV
   * - psr_dc_paper (stretch)
     - 47.05 dB
     - 47.05 dB
     - ss, 125 C, 10 mA, 10 mOhm
     - 1.05 dB
   * - psr_2m_paper (stretch)
     - 55.09 dB
     - 50.08 dB
     - ss, -40 C, 10 mA, 100 mOhm
     - 1.08 dB
   * - psr_10m_paper (stretch)
     - 42.86 dB
     - 41.77 dB
     - ff, -40 C, 10 mA, 100 mOhm
     - 3.77 dB
   * - startup_peak (stretch)
     - 1.0047 V
     - 1.0047 V
     - ss
     - 45.3 mV
   * - line_step (stretch)
     - 0.281 mV
     - 0.281 mV
     - ss, 10 mA
     - 9.72 mV

Every row is met after extraction. Three rows move by more than 1 dB or 2 degrees, and no vout row moves by 2 mV.

* **pm** falls by 6.4 degrees. The extraction puts 214 fF of wiring on v1 and 206 fF on x3, the two outputs of the first stage, which run on Metal5 spines and Metal4 tracks across the pair, load and second-stage rows. The same capacitances added to the schematic as ideal capacitors to VSS give 49.76 degrees at the same item in one ``signoff sim`` run, against 49.34 degrees extracted, while the 337 fF that the extraction puts on vg alone gives 54.56 degrees. The wiring of v1 and x3 is therefore the cause. Of the 214 fF on v1, 66 fF couple it to x3, the two running on adjacent Metal4 tracks in the channels of the six rows of the pair and its load, and 60 fF go to VDD. A trial layout with the load and second-stage rows moved next to the pair's rows left both capacitances within 3% and gave 48.8 degrees, so the length of the spines is not what costs. A second trial kept v1 and x3 on the outermost tracks of every channel, which cut their coupling from 66 to 25 fF and raised the least phase margin to 51.47 degrees. It also lowered psr_10m to 40.07 dB and psr_2m_paper to 47.88 dB at tt, -40 C, 10 mA and 10 mOhm, under the paper's 49 dB, in a whole sign-off run of that trial. The coupling between the two outputs of the mirror load appears to help the rejection near 2 MHz, so the landed layout keeps the tracks in name order and the 4.3 degrees of margin.
* **psr_2m_paper** falls by 5.0 dB and its worst item moves to ss, -40 C, and **psr_10m** with psr_10m_paper by 1.1 dB. Both sit above the crossover, where the poles at v1 and x3 shape the rejection. Lumping the wiring capacitance of v1 and x3 to VSS in the schematic lowers the rejection at 2 MHz at ss, -40 C, 10 mA and 100 mOhm from 57.2 to 47.3 dB, more than the extraction does, since part of the extracted capacitance goes to VDD rather than to VSS.

The fault entries run on the faulted layout, since their build tiles the layout again from the faulted sizing. diode_half_pm is caught at 7.0 degrees, and cz_open_pm at -92.4 degrees. diode_half on psr_1m raises the rejection from 47.1 to 50.7 dB, and on psr_10m lowers it from 41.8 to 37.9 dB, still over its limit of 30 dB, so neither is caught.

Resistance of the wiring
------------------------

The rows are not yet judged with the resistance of the wiring. One extraction of ``ldo_core`` with resistance made a loop run 7.5 times and a 50 us load step 12.6 times slower than the schematic (the layout guide), so the rows and fault entries would take several hours on two cores. Four ways to shrink the extracted network were tried, none of which fits. Attempts 1 to 3 used the first extraction of the core, made before the straps took their stacked metals, with 15,256 resistors on 2,358 nodes.

.. list-table::
   :header-rows: 1

   * - attempt
     - what it did
     - result
   * - 1
     - An exact reduction of the extracted netlist at DC, merging parallel resistors and eliminating every node that only wiring touches when that adds no resistors
     - 3 of 2,354 nodes removed. Only 603 nodes are free of devices and ports, and they join 4 to 80 resistors each, so eliminating them all would leave about 208,000 resistors.
   * - 2
     - Magic's resistance extraction with its network simplified and a threshold of 10 Ohm
     - 1,881 resistors and 1,621 nodes, but Magic leaves out every net whose resistance is under the threshold, which drops the whole 10 mA path, whose estimate is 0.28 Ohm
   * - 3
     - The same with a threshold of 0.05, 0.5 and 2 Ohm, and tolerances from 1 to 1,000
     - 5,744 to 7,819 resistors, but on 4,000 to 5,500 nodes, more than the 2,358 of the full extraction
   * - 4
     - Magic's extraction with capacitance only, and the pass array's bands, straps, vias and buses laid in as resistors computed from the floor plan, with the fingers of each row merged into one device for each pair of nearest VDD and VOUT straps (124 devices and 1,156 resistors in place of 306 fingers). signoff accepted it through ``extracted``.
     - At tt, 27 C, 10 mA and 10 mOhm it gave 50.5 dB of rejection at DC, 62.7 dB at 1 MHz and 68.5 degrees of phase margin, where the full extraction with resistance gave 48.1 dB, 67.7 dB and 75.4 degrees and the extraction with capacitance only 50.6 dB, 62.4 dB and 68.4 degrees. VOUT at full load was 2 mV lower than with the full extraction. The array's own resistance, 0.22 Ohm from pin to pin by this model against 0.26 Ohm in the full extraction, therefore moves these figures little. The resistance of the rest of the wiring moves them more, so the model missed every limit of the comparison and is not used.

What would fit is an extraction that keeps Magic's resistance outside the pass array and replaces only the array's network, since the fourth attempt shows that the wiring outside the array has to keep its resistance. That has not been built. Until it is, the resistance of the 10 mA path and of the straps inside the loop is estimated in the layout guide and measured at one item only, where a loop run on the core extracted with resistance gave 75.4 degrees against 84.2 on the schematic at tt, 27 C and 10 mA.
