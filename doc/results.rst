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

Since ``ldo`` is laid out, signoff judges every row on extracted netlists. They are the project's own extractions with resistance and capacitance, with the pass array's network reduced (the layout guide). The table compares the worst figure of each row on the schematic, from the whole sign-off run of the commit that adds the search, with the worst after extraction, from a whole sign-off run of the commit that adds the reduced extraction. The margin is that of the extracted figure.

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
     - 1.01110 V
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
     - 49.09 degrees
     - ff, -40 C, no load, 10 mOhm
     - 4.09 degrees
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

Every row is met after extraction, the stretch rows too. Four rows move by more than 1 dB or 2 degrees, and no vout row moves by 2 mV.

* **pm** falls by 6.7 degrees. In an earlier extraction with capacitance only, of the layout before its wide wiring, 214 fF of wiring sat on v1 and 206 fF on x3, the two outputs of the first stage, against far less device capacitance. The same capacitances added to the schematic as ideal capacitors to VSS gave 49.76 degrees at the same item in one ``signoff sim`` run, against 49.34 degrees extracted then, while the 337 fF on vg alone gave 54.56 degrees. The wiring of v1 and x3 is therefore the cause. Of the 214 fF on v1, 66 fF coupled it to x3 on adjacent Metal4 tracks. A trial layout with the load and second-stage rows next to the pair's rows left both within 3% and gave 48.8 degrees. A second trial kept v1 and x3 on the outermost tracks of every channel, which cut their coupling to 25 fF and raised the margin to 51.47 degrees, but lowered psr_2m_paper to 47.88 dB, under the paper's 49 dB, in a whole sign-off run of that trial. The landed layout keeps the tracks in name order.
* **psr_2m_paper** falls by 5.2 dB and its worst item moves to ss, -40 C, and **psr_10m** with psr_10m_paper by 1.3 dB. Both sit above the crossover, where the poles at v1 and x3 shape the rejection. Lumping their wiring capacitance to VSS in the schematic lowered the rejection at 2 MHz at ss, -40 C, 10 mA and 100 mOhm from 57.2 to 47.3 dB, more than the extraction does, since part of the extracted capacitance goes to VDD.
* **psr_dc_paper** and psr_1m fall by 0.8 dB, which the ground's resistance explains (below). The stretch row keeps 0.27 dB.

The fault entries run on the faulted layout, since their build tiles the layout again from the faulted sizing and extracts it. diode_half_pm is caught at -3.8 degrees and cz_open_pm at -92.5 degrees. diode_half raises psr_1m from 46.3 to 50.8 dB and lowers psr_10m from 41.6 to 37.8 dB, still over its limit of 30 dB, so neither of those is caught.

Resistance of the wiring
------------------------

A full extraction with resistance is too slow for CI. On the first layout it made a loop run 7.5 times and a 50 us load step 12.6 times slower than the schematic (the layout guide), so the rows and fault entries would have taken several hours on two cores.

The wiring outside the pass array turned out to matter more than the array. At tt, 27 C, 10 mA and 10 mOhm, the full extraction of the first layout gave 48.1 dB of rejection at DC, 67.7 dB at 1 MHz and 75.4 degrees, where the extraction with capacitance only gave 50.6 dB, 62.4 dB and 68.4 degrees. Joining the pieces of one net at a time into one node showed the cause. Joining VSS alone gave back the figures of the capacitance-only extraction, while joining VDD or VOUT moved them little. The ground's tracks and spine were 0.3 um wide, and the third stage returns up to 0.2 mA through them at full load, which degenerates M7. The layout now widens the ground's tracks and spine to 2 um, the tracks of vg to 1 um and the spines of vg, VDD and VOUT to 2 um (the layout guide). That costs 4,300 um2 of area, and the core now takes 95% of its budget.

Five ways to shrink the extracted network were tried. Attempts 1 to 3 used the first extraction of the core, with 15,256 resistors on 2,358 nodes.

.. list-table::
   :header-rows: 1

   * - attempt
     - what it did
     - result
   * - 1
     - An exact reduction of the extracted netlist at DC, merging parallel resistors and eliminating every node that only wiring touches when that adds no resistors
     - 3 of 2,354 nodes removed. Only 603 nodes are free of devices and ports, and they join 4 to 80 resistors each.
   * - 2
     - Magic's resistance extraction with its network simplified and a threshold of 10 Ohm
     - 1,881 resistors, but Magic leaves out every net whose resistance is under the threshold, which drops the whole 10 mA path
   * - 3
     - The same with thresholds of 0.05 to 2 Ohm and tolerances from 1 to 1,000
     - 5,744 to 7,819 resistors on 4,000 to 5,500 nodes, more than the full extraction
   * - 4
     - Magic's capacitance-only extraction with the pass array's resistance laid in from the floor plan
     - 50.5 dB, 62.7 dB and 68.5 degrees against 48.1 dB, 67.7 dB and 75.4 degrees with full resistance, so the resistance outside the array is missing
   * - 5
     - Magic's full extraction with the array's network reduced as in attempt 4, Magic's networks on VSS, VOUT and the divider's nets kept, and every other net joined into one node, on the layout with wide wiring
     - within every limit of the comparison, and used

``make compare-extraction`` on the commit that adds the reduced extraction gave the figures below, at tt, 27 C, 10 mA and 10 mOhm.

.. list-table::
   :header-rows: 1

   * - figure
     - reduced
     - full
     - difference
     - limit
   * - rejection at DC
     - 49.73 dB
     - 49.87 dB
     - -0.15 dB
     - 1 dB
   * - rejection at 1 MHz
     - 63.47 dB
     - 62.93 dB
     - +0.55 dB
     - 1 dB
   * - phase margin
     - 70.95 degrees
     - 70.62 degrees
     - +0.33 degrees
     - 2 degrees
   * - VOUT at the operating point
     - 0.99981 V
     - 0.99985 V
     - -0.04 mV
     - 1 mV

Two partial reductions missed. Joining VSS as well raised the error at 1 MHz to -1.7 dB and at the phase margin to -2.9 degrees. Joining the divider's nets raised the error at 1 MHz to +1.07 dB.

The array's own resistance in the reduced extraction, 0.231 Ohm from the VDD pin to the VOUT pin with the fingers shorted, is 14% under the 0.268 Ohm of Magic's full extraction. Test extraction-5.1, which asks for 5%, stays as a listed miss. The comparison above holds in spite of it, since the array's resistance moves the figures little.

In the whole sign-off run on the reduced extraction, the spec check took 553 s and the fault entries 205 s on eight cores.
