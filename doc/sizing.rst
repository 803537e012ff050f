Sizing notes
============

``ladex size`` sizes the regulator of Fig. 4 of *Low Drop-Out (LDO) Voltage Regulator with Improved Power Supply Rejection* from targets. The design file gives the supply, the load, the budgets the design must meet and the range of each count the tool may choose, and the tool searches those counts with the extended prediction at every corner set, load and ESR. This page tells you how the design file reads, how the search runs, which rules it refuses to break, and what it chose.

Running the sizing
------------------

You run ``make size``, or ``tclsh ladex/ladex size`` after ``ladex gmid``, with ``PDK=ihp-sg13g2`` set. The command reads the design file, opens the tables of every finger width the design uses at every corner set, so that a table cut short stops it at once, then measures one rppd unit and one cap_cmim unit in ngspice at each corner set, measures the spread of the units under the kit's mismatch models, searches, and writes ``build/ldo/sizing.tcl`` and ``build/ldo/sizing_report.txt``. It prints the number of candidates it tried and the time the search took. ``ladex netlist`` then writes the netlists and ``build/ldo/layout.tcl`` from the sizing.

.. list-table:: Options
   :header-rows: 1

   * - option
     - default
   * - ``-design FILE``
     - ``designs/ldo.tcl``
   * - ``-gmid FOLDER``
     - ``build/gmid``
   * - ``-out FOLDER``
     - ``build/ldo``

The design file
---------------

A design file holds one line per value.

.. list-table::
   :header-rows: 1

   * - line
     - meaning
   * - ``target NAME VALUE UNIT``
     - a figure of the application or a budget, such as ``iload_max`` or ``pm_min``
   * - ``choice NAME VALUE UNIT``
     - a fixed value, a drawn leaf geometry or a count the search keeps
   * - ``range NAME LEAST LARGEST STEP``
     - the values a count may take in the search
   * - ``base FILE``
     - start from another design file, whose lines the later ones may each replace once

A name with both a range and a choice keeps the choice, which must lie in the range. A missing or unknown name, a name given twice, a word or a fraction where a count belongs, a range that holds no value, or a file that Tcl cannot read stops the command with a message that names the file, the line and the line's value. A refusal in a base file names the base file and its line.

Each name of a quantity carries its own unit, and a count or a ratio carries none. The command refuses a missing or different unit, and a value that is zero or negative where the quantity cannot be.

.. list-table:: Units
   :header-rows: 1

   * - unit
     - names
     - more than zero
   * - ``A``
     - ``ibias``, ``iload_max``, ``iq_max``, ``clamp_iq_max``
     - yes
   * - ``V``
     - ``vdd``, ``vout``, ``vref``, ``offset_max``, ``vg_headroom``
     - yes
   * - ``F``
     - ``cload``
     - yes
   * - ``Ohm``
     - ``esr_low``, ``esr_high``
     - yes
   * - ``um``
     - the drawn widths and lengths, such as ``finger_width`` and ``mp_length``
     - yes
   * - ``um2``
     - ``area_max``
     - yes
   * - ``dB``
     - ``rejection_min``, ``rejection_aim``
     - no
   * - ``deg``
     - ``pm_min``
     - no
   * - none
     - the counts, ``mp_gm_gds_min`` and ``m7_leak_margin``
     - no

.. list-table:: Budgets
   :header-rows: 1

   * - target
     - held
   * - ``iq_max``
     - the quiescent current at no load at every corner set
   * - ``pm_min``
     - the phase margin at every corner set, load and ESR
   * - ``rejection_min``
     - T less G_ol at DC at ss_125 and full load, the binding rejection budget
   * - ``rejection_aim``
     - the same figure, as an aim that ranks candidates and refuses none
   * - ``offset_max``
     - the sigma of VOUT from mismatch at tt_27
   * - ``area_max``
     - the estimated area
   * - ``clamp_iq_max``
     - the bias-loss clamp's current with the bias present

``designs/ldo_5ma.tcl`` starts from ``designs/ldo.tcl`` with ``base`` and changes only the full load and the quiescent budget.

The search
----------

The search varies nine counts, one at a time, in this order.

.. list-table::
   :header-rows: 1

   * - name
     - what it sets
   * - ``m8_fingers``
     - M8, so N with MP
   * - ``k``
     - M7 over M6
   * - ``pair_units``
     - the units of each of M1, M2, M3 and M4
   * - ``tail_units``
     - the tail current M0
   * - ``bleed2_units``
     - Ibleed2
   * - ``minload_units``
     - a minimum-load bleed at VOUT, mirror units from IBIAS
   * - ``mp_fingers``
     - MP
   * - ``divider_scale``
     - R1 and R2 units, in the smallest whole ratio that sets VOUT from VREF
   * - ``cz_units``
     - CZ

The design file gives each name's range. The search starts in the middle of every range and tries each value of each name in order, keeping a value whenever its candidate comes before the best so far. It goes through the order twice, or stops once a whole pass moves nothing, and it never evaluates a candidate twice. M5 is not searched, because a rule sets it from the other devices (see the steps below).

Each candidate is first sized by the steps below, which refuse it if it breaks a rule. The tool then predicts, with the extended form, T less G_ol at DC at ss_125 and full load, and the phase margin at no load at ff_m40 and ss_m40 at both ESR values, where the pole at vg lies lowest. It adds the quiescent current at every corner set, the sigma of VOUT and the estimated area.

Candidates are ranked in this order.

1. A candidate that meets every budget comes before one that misses, and among those that miss, the one nearer its budgets comes first.
2. More rejection, counted only up to the aim.
3. More phase margin at the least of the screened items.
4. Less quiescent current.
5. Less area.

Rejections within 0.1 dB, margins within 0.5 degrees, currents within 0.2 uA and areas within 200 um2 count as equal, so that a small difference of one figure does not hide a real one of the next. The tool then checks the best candidates in turn at every corner set, load and ESR, and keeps the first two that hold everywhere as the chosen design and the runner-up. When no candidate meets a budget, the command stops and names the budget, its item and the best figure any candidate reached. Missing the aim never stops it.

The steps of one candidate
--------------------------

1. The bias units follow from IBIAS in mirror units, the unit of ``mirror_pair_p`` and ``mirror_pair_n``.
2. The divider sets VOUT from VREF.
3. MP must carry the full load at ss, 125 C with VDD less VOUT across it, within the VSG that the amplifier can give, and with at least the design's gm/gds there.
4. MP's off current at ff, 125 C with its gate at VDD is held against the minimum load at VOUT, the divider current and the minimum-load bleed at ff, 125 C.
5. The operating point at ss, 125 C and full load is solved from the tables, with v1 on the level of the M3 diode. M5 is the number of 2 um fingers whose VSG at that point equals the VSG of M3.
6. M7's leakage at ff, 125 C with n2 at 0 V is held against Ibleed2.
7. The operating point at no load is solved at every corner set, and its branches make the quiescent current. The bias-loss clamp is one of them.
8. The clamp is weighed without bias at every corner set (see the start-up notes).
9. The zero of CZ with R1 and the pole with R1 and R2 are reported at tt.

Operating point
---------------

The package ``ladex::operating`` solves the regulator's DC operating point from the tables alone. The loop sets the currents from the output backwards. MP must carry the load, the divider and the minimum-load bleed, which sets vg. M8 at that gate voltage and Ibleed2 set the current of M7, M7 sets n2, n2 sets M6, Ibleed1 and M5, and M5 sets v1. The first stage then finds the input voltage at which the pair balances the load mirror, and that input over the feedback factor gives VOUT for the next pass. The systematic offset of the amplifier therefore shows in VOUT.

Every mirror is read at its own drain voltage. The bias units run in weak inversion, where the drain voltage moves a mirror's current by about 20%. The reference branch, for example, carries about 2.45 uA at tt rather than the 2 uA of its unit count, because its mirror has 0.7 V across it and the bias diode only 0.28 V.

Refusals
--------

A candidate that breaks one of these rules is refused, and the message names the row it protects.

.. list-table::
   :header-rows: 1

   * - rule
     - row named
   * - The minimum load at VOUT is at least three times MP's off current at ff, 125 C.
     - vout_high
   * - MP carries the full load at ss, 125 C with VDD less VOUT across it within the VSG the amplifier can give, VDD less 0.15 V.
     - vout_low
   * - MP's gm/gds at that point is at least the design's floor.
     - psr_1m
   * - MP has at most ``finger_max`` fingers, M8 an even number of at least two, and MP a whole multiple of M8.
     - pm, or the diode_half fault
   * - M7 leaks at most half of Ibleed2 at ff, 125 C with n2 at 0 V and its drain 0.1 V under VDD, where vg sits while MP is off.
     - vout_high
   * - The quiescent current is at most ``iq_max`` at every corner set.
     - iq
   * - With the bias present the clamp's gate lies within 0.1 V of VDD and the clamp draws at most ``clamp_iq_max``, and without the bias its pull-down beats its pull-up.
     - vout_low, iq, vout_nobias

Offset
------

The tool predicts the sigma of VOUT from the spread of the units. At every run it places 400 separate rppd units, nMOS mirror units and pMOS mirror units in one deck under the kit's mismatch models at tt, with a fixed seed, and measures the relative spread of their currents: 0.386%, 1.66% and 1.52% in the current run. The same deck holds 400 pass fingers and 400 fingers of M6 and M7 at 0.3 V, which spread by 4.36% and 8.49%, for the sigma of the phase margin that the prediction guide describes. Over gm/ID at the spread run's bias, the MOS spreads become spreads of threshold. Each of M1 to M4 is ``pair_units`` separate units, so its spread falls as the square root of their count. The pair and the load, referred to the input through gm3 over gm1, add as squares at the input and reach VOUT over the feedback factor. The divider's ratio adds its own spread at VOUT, 0.4 times the unit spread over the square root of the units on each side.

For the chosen design the prediction is 1.62 mV. The 30 mismatch samples of the vout rows in the whole sign-off run on commit ab5bb50, on the schematic, spread by 1.71 to 1.75 mV at the three corners, 1.73 mV on average, so the prediction is about 7% low. Thirty samples fix a sigma to about 13%. The divider takes about 1.0 mV of the prediction and the pair and its load the rest, so a larger pair alone cannot bring the measured sigma far under the budget.

Area
----

The estimate counts the drawn leaf cells at their areas from the sign-off run: 17.4 um2 for a pass finger, 24.8 um2 for each device of a mirror pair with its share of the dummies, 449.4 um2 for a cmim unit and 43.6 um2 for an rppd unit. M5, M6, M7, the switches and the clamp's pull-down count as 6 um2 a finger, although their leaf cells are drawn now. The sum is multiplied by 1.5 for the wiring between the cells. For the chosen design the sizing report gives 20,704 um2, while ``make layout`` draws an outline of 38,111 um2 (the layout guide), so the search sees room that the floor plan does not have. The design review lists this as finding 28, and ``signoff/pending`` holds it under ``ladex:size``.

The chosen design
-----------------

The figures below come from ``make size`` of this landing, in ``build/ldo/sizing_report.txt``.

.. list-table::
   :header-rows: 1

   * - name
     - chosen
     - runner-up
   * - m8_fingers, so N
     - 6, N = 50
     - 6
   * - k
     - 30
     - 30
   * - pair_units
     - 16
     - 16
   * - tail_units
     - 8
     - 8
   * - bleed2_units
     - 2
     - 2
   * - minload_units
     - 8
     - 8
   * - mp_fingers
     - 300
     - 300
   * - divider_scale
     - 2, R1 of 4 and R2 of 6 units
     - 3
   * - cz_units
     - 12
     - 12

The chosen design predicts 47.0 dB of rejection at ss_125 and full load, 56.0 degrees of least phase margin, at ff_m40, no load and 10 mOhm, and 53.2 uA of quiescent current at ff_m40. The runner-up differs only in its divider, 78 kOhm against 52 kOhm. It draws 7.3 uA less but loses 1.1 degrees of margin at no load, where the divider carries much of MP's current.

The rejection aim
-----------------

The search does not reach the 49 dB aim. What stops it is the phase margin at no load at ff, -40 C. Every candidate that rejects more misses the margin budget there, as the report lists. Halving M8 to two fingers (N = 150) reaches 50.3 dB but only 28 degrees, and a smaller tail reaches 48.5 dB with 31 degrees. Neither the quiescent budget, the off current against the minimum load nor the area stops the search before the margin does.

On the schematic the chosen design rejects 47.05 dB at ss, 125 C and 10 mA, against 44.25 dB for the earlier design with fixed counts, so the stretch row psr_dc_paper at 46 dB is now met (see the results).

The second design
-----------------

``designs/ldo_5ma.tcl`` asks for a 5 mA load and 40 uA of quiescent current. CI sizes it, writes its netlist into ``build/ldo_5ma/`` and runs ``ladex check`` on it, with the loop and psr benches on its schematic. It is not laid out. The search chose different counts: k of 20, pair_units of 12, tail_units of 4, minload_units of 6, mp_fingers of 240 and divider_scale of 3, with 39.0 uA of quiescent current. It reaches the aim, 49.3 dB.

.. list-table:: Second design, extended form against the benches
   :header-rows: 1

   * - figure
     - predicted
     - simulated
     - item
   * - least phase margin
     - 56.5 degrees
     - 55.9 degrees
     - ff_m40, no load, 10 mOhm
   * - rejection at DC at full load
     - 49.3 dB
     - 49.3 dB
     - ss_125, 5 mA, 10 mOhm

The check's worst errors for this design are within its goals except the rejection at DC at ss_m40 and 1 mA, where the prediction is 4.1 dB under the bench. There the open-loop supply gain passes through a null, -19.8 dB, so the rejection is 88 to 92 dB and a small error of the tracking terms moves the figure in dB most. ``signoff/pending`` holds this item under ``ladex:check``.

Checks against ngspice
----------------------

Each kind of figure that the sizing reports is compared once with a second simulation or a hand value in ``tests/size.test``.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - test
   * - MP's off current at ff, 125 C
     - its fingers in ngspice, within 5%
     - size-8.1
   * - MP's VSG at full load
     - the current it gives in ngspice, within 3%
     - size-8.2
   * - each quiescent branch
     - the device currents of the netlist's operating point at tt_27 and ff_125, within 5%
     - size-8.3
   * - M7's leakage
     - its fingers in ngspice, within 10%
     - size-8.4
   * - R1
     - 260 Ohm per square, within 5%
     - size-8.5
   * - the cmim unit
     - 1.5 fF per um2 and 40 aF per um of the kit's process specification, within 2%
     - size-8.6
   * - the zero and the pole of CZ
     - an .ac run of the divider and CZ alone, within 5%
     - size-8.7, size-8.8
   * - VSG3 and VSG8
     - diode-connected devices in ngspice, within 2 mV
     - size-8.9, size-8.10
   * - gm/gds of MP
     - gds against a direct operating point at MP's full-load point, within 5%
     - gmid-6.1
   * - the search
     - a made-up table whose best candidate is worked out from the table
     - search-1.1 to search-1.6
