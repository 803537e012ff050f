Sign-off results
================

This page gives the worst figure of every row of the specification as the whole sign-off run measured it, for the design that ``ladex size`` chose from ``designs/ldo.tcl`` and for the hand-sized design it replaced. Both designs are on the schematic, since the regulator is not laid out yet. The figures come from ``signoff run signoff/ldo.toml``, which you can read back from ``build/signoff/ldo/report.json`` after a run.

The two runs
------------

.. list-table::
   :header-rows: 1

   * - run
     - design
   * - before
     - the whole sign-off run on commit 7fc6a0f, with the counts fixed by hand in the design file (M8 of 6 fingers, K of 20, a pair of 8 units, Ibleed2 of 4 units, CZ of 8 units, no minimum load)
   * - after
     - the whole sign-off run on the commit that adds this page, with the counts that the search chose (M8 of 6 fingers, K of 30, a pair of 16 units, Ibleed2 of 2 units, CZ of 12 units, a minimum load of 8 units)

Worst figure of each row
------------------------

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

The search spent part of the hand design's phase margin on rejection. A K of 30 in place of 20 raises N and with it the loop gain at full load, so the rejection at ss, 125 C and 10 mA rises by 2.8 dB and the stretch row psr_dc_paper is now met. The cost is 7.7 degrees of phase margin at ff, -40 C and no load, where the pole at vg is lowest, and 4.5 dB of rejection at 10 MHz at ff, -40 C. The minimum load of 8 units draws 10.5 to 11.1 uA at the five corner sets by the sizing's quiescent sum, and the smaller Ibleed2 gives some of it back, so the worst quiescent current rises by 8.8 uA. The pair of 16 units keeps the predicted offset under its budget.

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

After the layout of the core
----------------------------

Once ``ldo_core`` has a layout, signoff judges the pm row, whose bench instantiates the core alone, on the core's extracted netlist with capacitance only. In the whole sign-off run on the commit that tiles the core, the least phase margin is 49.34 degrees at ff, -40 C, no load and 10 mOhm, the item of the schematic's worst, where the schematic gave 55.77 degrees. The wiring's capacitance costs 6.4 degrees there and leaves the row 4.3 degrees of margin. Which node's capacitance costs most has not been measured yet. The other rows need ``ldo``, which is not laid out yet, so they stay on the schematic.
