Sizing notes
============

``ladex size`` sizes the regulator of Fig. 4 of *Low Drop-Out (LDO) Voltage Regulator with Improved Power Supply Rejection* from targets. The design file gives the supply, the load, the budgets the design must meet and the range of each count the tool may choose, and the tool searches those counts with the extended prediction at every corner set, load and ESR. This page tells you how the design file reads, how the search runs, which rules it refuses to break, and what it chose.

Running the sizing
------------------

You run ``make size``, or ``tclsh ladex/ladex size`` after ``ladex gmid``, with ``PDK=ihp-sg13g2`` set. The command reads the design file, opens the tables of every finger width the design uses at every corner set, so that a table cut short stops it at once, then measures one rppd unit and one cap_cmim unit in ngspice at each corner set, measures the spread of the units under the kit's mismatch models, searches, and writes ``build/ldo/sizing.tcl``, ``build/ldo/sizing_report.txt`` and the chosen design's wiring estimate ``build/ldo/wiring.tcl``. It prints the number of candidates it considered and the time the search took. ``ladex netlist`` then writes the netlists and ``build/ldo/layout.tcl`` from the sizing.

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
   * - ``-leaf FOLDER``
     - ``layout/leaf``, the leaf cells that the floor plan and the wiring estimate read
   * - ``-candidate COUNTS``
     - none. With a list of searched counts and their values, the command scores that one candidate through every bound, prints how far it came and writes nothing. Counts it leaves out take the middle of their ranges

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
     - ``rejection_min``, ``rejection_aim``, ``psr_1m_min``, ``psr_2m_min``, ``psr_10m_min``, ``gm_min``
     - no
   * - ``deg``
     - ``pm_min``, ``pm_mismatch_min``
     - no
   * - none
     - the counts, ``mp_gm_gds_min``, ``m7_leak_margin`` and ``pm_sigmas``
     - no

.. list-table:: Budgets
   :header-rows: 1

   * - target
     - held
   * - ``iq_max``
     - the quiescent current at no load at every corner set
   * - ``pm_min``
     - the phase margin with the wiring at every corner set, load and ESR
   * - ``pm_mismatch_min``
     - the phase margin with the wiring at no load, ff_m40 and 10 mOhm, less ``pm_sigmas`` predicted sigmas under mismatch
   * - ``gm_min``
     - the gain margin with the wiring, where the phase first reaches -180 degrees past the crossover, at every corner set, load and ESR
   * - ``rejection_min``
     - T less G_ol at DC at ss_125 and full load, the binding rejection budget
   * - ``rejection_aim``
     - the same figure, as an aim that ranks candidates and refuses none
   * - ``psr_1m_min``
     - the least rejection from 1 Hz to 1 MHz at full load, every corner set and ESR
   * - ``psr_2m_min``
     - the rejection at 2 MHz at full load, every corner set and ESR
   * - ``psr_10m_min``
     - the rejection at 10 MHz at no load and full load, every corner set and ESR
   * - ``offset_max``
     - the sigma of VOUT from mismatch at tt_27
   * - ``area_max``
     - the outline of the floor plan

The budgets on the rejection hold the rows psr_1m and psr_10m and the stretch rows at 2 and 10 MHz with 2 dB to spare, so that a design bought for more rejection at DC does not give up the rejection above 1 MHz.
   * - ``clamp_iq_max``
     - the bias-loss clamp's current with the bias present

``designs/ldo_5ma.tcl`` starts from ``designs/ldo.tcl`` with ``base`` and changes only the full load and the quiescent budget.

The search
----------

The search varies ten counts.

.. list-table::
   :header-rows: 1

   * - name
     - what it sets
   * - ``mp_fingers``
     - MP
   * - ``m8_fingers``
     - M8, so N with MP
   * - ``k``
     - M7 over M6
   * - ``bleed2_units``
     - Ibleed2
   * - ``bleed1_units``
     - Ibleed1
   * - ``pair_units``
     - the units of each of M1, M2, M3 and M4
   * - ``tail_units``
     - the tail current M0
   * - ``minload_units``
     - a minimum-load bleed at VOUT, mirror units from IBIAS
   * - ``divider_scale``
     - R1 and R2 units, in the smallest whole ratio that sets VOUT from VREF
   * - ``cz_units``
     - CZ

The design file gives each count a range wide enough that a bound of the circuit, not the range, stops the search. MP's range runs one step past the 300-finger limit, so that the limit itself refuses 330 fingers. The search starts in the middle of every range. In each pass it tries each value of each count alone, then each pair of counts that trade against each other (K with Ibleed2, the pair with the tail and with CZ, MP with M8, the minimum load with Ibleed1, K with CZ and with M8, the tail with Ibleed1) over both their values, and keeps any candidate that comes before the best so far. It runs two passes, or stops once a whole pass moves nothing, and it never evaluates a candidate twice. M5 is not searched, because a rule sets it from the other devices (see the steps below).

Each candidate climbs a ladder of bounds, the cheapest first, and stops at the first that refuses it. The report counts the refusals of each bound.

.. list-table:: The ladder of bounds
   :header-rows: 1

   * - bound
     - what it holds
   * - ``finger_limit``, ``mirror``, ``divider``
     - the 300-finger limit, M8's place on the centre line of the pass array and VREF over VOUT in whole units
   * - ``pass_device``, ``mp_off``, ``m7_off``
     - MP's VSG and gm/gds at ss_125, MP's off current against the minimum load and M7's off current against Ibleed2, each kept by the counts it reads
   * - ``iq_floor``
     - the bias branches at 0.8 of their set current with the divider at its least resistance, against ``iq_max``
   * - ``area``
     - the floor plan's outline, first with M5 of one finger, then with M5 as sized
   * - ``operating``
     - the operating point at ss_125 and full load, which sizes M5
   * - ``rejection_min``, ``psr_1m``, ``psr_2m``, ``psr_10m``
     - T less G_ol at DC at ss_125 and full load, then the rejection at 316 kHz, 1, 2 and 10 MHz there at both ESR values
   * - ``rank``
     - a candidate that cannot come before the best so far, dropped before the costly steps
   * - ``offset``, ``clamp``, ``iq``
     - the sigma of VOUT, the clamp, and the quiescent current at ff_m40, ss_m40 and tt_27
   * - ``pm``, ``gm``
     - the phase and gain margins with the candidate's own wiring at no load at ff_m40 and ss_m40 and both ESR values
   * - ``pm_mismatch``
     - the margin at ff_m40, no load and 10 mOhm less three predicted sigmas

The margin is screened with the wiring of the best candidate so far, which the search estimates once in each move, and a candidate is refused on that screen only 5 degrees under ``pm_min``, since another floor plan's wiring moves the margin by a few degrees. A candidate that passes and could come first has its own wiring estimated and its margin found again before the sigma. The sigma under mismatch (see the prediction notes) solves the loop once for every mirror, so the search predicts it only for such a candidate.

The search is slower than its aim of 10 seconds. On commit 63add6e it considered 1,944 candidates in 85.8 s on one core, 44 ms a candidate on average, and most of that time goes to the operating points, the models and the wiring estimates of the few hundred candidates that climb past the rejection. One candidate scored alone, with ``tclsh ladex/ladex size -candidate COUNTS``, takes a median of 11.8 s of wall time as a whole process, which includes the passive and spread runs in ngspice and the first wiring estimate's reading of the leaf cells. The loop and psr benches at ss, 125 C, 10 mA and 10 mOhm on the extraction, with ``signoff sim signoff/ldo.toml loop psr --corner ss --at temp=125 --at iload=10m --at esr=10m --samples 0 -j 1``, take a median of 14.8 s. The ratio of the two is 0.80, from three timed runs of each in turn after a warm-up, pinned to one core. ``signoff/pending`` holds the search's time under ``ladex:size``.

Candidates are ranked in this order.

1. A candidate scored in full comes first, then one dropped by rank, then one that a bound refused. Among refused candidates, the one that climbed further comes first, then the one nearer its budget.
2. More rejection, counted only up to the aim.
3. More phase margin at the least of the screened items.
4. Less quiescent current.
5. Less area.

Rejections within 0.1 dB, margins within 0.5 degrees, currents within 0.2 uA and areas within 200 um2 count as equal, so that a small difference of one figure does not hide a real one of the next. The tool then checks the best candidates in turn with their own wiring, first the quiescent current at every corner set, then the margin at every corner set, load and ESR, then the rejection rows, and keeps the first two that hold everywhere as the chosen design and the runner-up. It also predicts the rejection at full load with VDD at 1.14 V and 125 C at ss and ff, which the report prints without a budget. When no candidate meets a budget, the command stops and names the budget, its item and the best figure any candidate reached. Missing the aim never stops it.

For every count, the report names what stops the chosen value one step further either way: a bound, a worse rank on a named figure, or the end of the range, in which case the tool evaluates the step past the range as well and names what would stop it there.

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

The area bound is the outline that the floor plan computes, the same plan that ``ladex layout`` tiles, measured without drawing the pass array's fingers or the routes, which lie inside it. The measure takes about 2 ms. Test layout-3.1 of ``make test`` holds the drawn outline of ``ldo_core`` in its GDS equal to this measure and within ``area_max``.

The chosen design
-----------------

The figures below come from ``make size`` on commit 63add6e, in ``build/ldo/sizing_report.txt``.

.. list-table::
   :header-rows: 1

   * - name
     - chosen
     - runner-up
   * - mp_fingers
     - 240
     - 240
   * - m8_fingers, so N
     - 10, N = 24
     - 10
   * - k
     - 30
     - 25
   * - bleed2_units
     - 2
     - 12
   * - bleed1_units
     - 8
     - 8
   * - pair_units
     - 12
     - 12
   * - tail_units
     - 8
     - 8
   * - minload_units
     - 2
     - 2
   * - divider_scale
     - 3, R1 of 6 and R2 of 9 units
     - 3
   * - cz_units
     - 2
     - 2

The search considered 1,944 candidates in 85.8 s on one core, and 21 of them met every bound. The area bound refused 791, M7's off current 314, and 413 were ranked out against the best so far before their costly steps. The chosen design predicts 44.97 dB of rejection at ss_125 and full load, 69.1 degrees of least phase margin with the wiring at the screened items, 65.5 degrees less three sigmas of 1.19 degrees, a gain margin of 11.6 dB, 41.5 uA of quiescent current at ff_m40 and an outline of 27,982 um2. At every item the least phase margin is 53.3 degrees at ff_m40, 10 mA and 10 mOhm, and the least gain margin 12.2 dB at ff_m40 and no load.

Every count stops at a named bound or a worse rank. K stops at 35 on M7's off current and Ibleed2 at 0 on the same bound below its range. MP stops at 270 fingers on its off current against the minimum load, M8 at 8 fingers on the gain margin, and the minimum load at 0 on MP's off current. The report also shows where the search itself falls short. A pair of 14 units ranks higher, with 45.35 dB, but an earlier best ranked it out on the screen of the margin, and a tail of 6 units and Ibleed1 of 10 units rank higher but miss at the check of every item.

The rejection aim
-----------------

The search does not reach the 49 dB aim. Candidates that reject more fall to the rejection at 2 MHz or near 1 MHz, to the phase margin with the wiring, or, with fewer M8 fingers, to the gain margin. ``make aim-attempts`` sizes three such designs, each with every count fixed, and the results page gives their figures.

The model with the wiring gives less margin than the extraction, since it leaves out the ground's wire resistance, which degenerates the third stage (the results). The budgets therefore hold the design to less gain than its layout would bear. The rejection at DC falls to 44.97 dB, under the stretch row psr_dc_paper at 46 dB, where the design with fixed ranges predicted 47.0 dB. That design keeps 49.1 degrees with the wiring at ff_m40, no load and 10 mOhm, under the budget of 50 degrees, and its margin less three sigmas is under 45 degrees.

The second design
-----------------

``designs/ldo_5ma.tcl`` asks for a 5 mA load and 40 uA of quiescent current. CI sizes it, writes its netlist into ``build/ldo_5ma/`` and predicts it. It is not laid out. With the budgets of this landing the search chose MP of 270 fingers, M8 of 6, K of 20, Ibleed2 of 2 units, Ibleed1 of 2, a pair of 14 units, a tail of 4, a minimum load of 8, a divider of 3 units a step and CZ of 8 units, with 39.9 uA of quiescent current and 48.59 dB of rejection at ss_125 and full load (``tclsh ladex/ladex size -design designs/ldo_5ma.tcl``). The table and the paragraph below are from ``make second-check`` on the design of the earlier landing (k of 20, a pair of 12 units, a tail of 4, a minimum load of 6, MP of 240 fingers and a divider of 3), which has not been run again.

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
     - search-1.1 to search-1.9
   * - what stops each count
     - made-up results at the edge of a range, and a design file whose best candidate lies at the top of its range
     - search-2.1 to search-2.3, size-6.7
   * - the outline of the floor plan
     - the drawn outline of ldo_core in its GDS
     - layout-3.1
