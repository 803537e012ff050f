Design review
=============

This table carries each finding of the plan's design review and of its second review into the project. For each finding you see the case that fails, how serious it is, what the project does about it and which test or run shows it. Where that test or run is not built yet, the row says so and ``signoff/pending`` holds the open item under the key given.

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
     - Tests size-1.1 and size-1.2 hold the sizing's refusal just past and just inside the one-third limit, and size-6.2 refuses a 104 kOhm divider. ``ladex corners`` runs the regulation bench at ff, 125 C and no load on the schematic. The rows on the extracted netlist wait for the layout (``ldo:spec:vout_high``).
   * - 2
     - The paper's Eq. (4) gives no supply coupling at DC, and its Eq. (5) leaves out the output resistance of MP and the ESR, so the sizing cannot see the hardest row.
     - serious
     - The tool prints both equations as the paper gives them and sizes with an extended form that adds the gds of MP, the ESR, the divider, the conductance at vg, the tracking error of v1 and the split capacitances.
     - Not built yet. Tests of ``ladex predict`` against a hand calculation, and the error table of ``ladex check`` (``ladex:predict``, ``ladex:check``).
   * - 3
     - Loop gain alone does not give rejection. With an open-loop supply gain of +16 dB at ss, 125 C, 50 dB of loop gain gives only 34 dB of rejection.
     - serious
     - The rejection at 10 mA is budgeted as T minus G_ol, at least 43 dB at ss, 125 C, both predicted. The sizing refuses on predicted rejection, not on loop gain.
     - Not built yet. ``ladex check`` printing T and G_ol per corner (``ladex:check``), and the psr_1m row (``ldo:spec:psr_1m*``).
   * - 4
     - The pole at vg does not follow the crossover. gm8 falls with the load while the crossover keeps a floor, and a small-signal model gave 35 to 46 degrees at 100 uA.
     - serious
     - The sizing places the vg pole, with the conductance at vg, at least twice above the crossover at no load, 100 uA, 1 mA and 10 mA. N is a sizing variable.
     - The pm row at no load, 100 uA, 1 mA and 10 mA is met on the schematic. The sizing lowers N to 50 so that gm8 stays up at no load (sizing notes). The predicted placement of the vg pole waits for ``ladex predict`` (``ladex:predict``), and the row on the extracted netlist for the layout (``ldo:spec:pm``).
   * - 5
     - The loop gain spreads by about 15 dB over the corners. More gain at ss, 125 C pushes the crossover at ff, -40 C among the amplifier poles, and at 100 mOhm the ESR zero flattens the gain.
     - serious
     - Gain at ss, 125 C and phase at ff, -40 C are sized in one pass at both ESR values, with stage gains set by device ratios where possible.
     - The pm row at both ESR values, every corner and every temperature is met on the schematic. The gain and phase per corner in the sizing wait for ``ladex predict`` (``ladex:predict``).
   * - 6
     - The diode_half fault raises psr_1m instead of failing it, because halving M8 doubles N and the loop gain.
     - serious
     - Entries on psr_1m, psr_10m and pm, run on the schematic once the sizing exists. An entry that does not catch stays listed with its figures. M8 has an even number of fingers.
     - The sizing refuses an odd M8 (test size-4.1). The fault entries wait for the supply rejection bench (``fault:diode_half``).
   * - 7
     - The cz_open fault costs at most 14.5 degrees at a feedback factor of 0.6, so pm cannot fail unless some item sits between 45 and about 60 degrees.
     - serious
     - The sizing places the zero at the crossover of the item with the least margin and predicts pm with CZ removed. An entry that does not catch stays listed.
     - Not built yet (``fault:cz_open``, ``ladex:predict``).
   * - 8
     - With the bias absent or late, one first cut drove VOUT to 1.199 V and held it above 1.05 V for about 25 ms.
     - serious
     - A bias-loss clamp holds vg at VDD while no bias flows. It is in the netlist that ``ladex netlist`` writes.
     - The start-up bench with the bias on time and 50 us late is not built yet (``stretch:startup_peak``).
   * - 9
     - The operating-point capacitances of PSP leave out overlap, so the pole at vg would be placed three times too high.
     - serious
     - The device tables carry the capacitances with their overlap parts.
     - Test gmid-2.1 compares the table's cgg of a 1 mm pMOS at L = 0.2 um, built of 10 um fingers, with the gate current of an .ac run, within 10%. Test gmid-2.2 does the same for one device of 100 fingers.
   * - 10
     - CI would not finish within 60 minutes with one PSP device per finger of a 740-finger pass device and the full matrix of runs.
     - serious
     - Fingers of 5 to 10 um, at most 300 of them, transient windows of 50 us or less, the two ADC-rail stretch rows at each corner's own temperature, a short load list, and step times printed by CI. The leaf cell ``pass_finger`` is 10 um wide.
     - CI prints the time of each step on every run. The whole regulator is not in CI yet (``ldo:spec:*``).
   * - 11
     - A table with one device per length cannot hold a VSB axis, and M1 and M2 sit at 0.27 to 0.50 V of VSB.
     - minor
     - One device per length and VSB in the same ngspice run.
     - Tests gmid-1.1 and gmid-1.4 compare lookups at VSB = 0.3 V with a direct operating point, and gmid-1.2, 1.3, 1.5 and 1.6 do so between grid values of VSB, within 2% on id and gm.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - With at most 300 pass fingers and an M8 of at least two of the same fingers, N cannot exceed 150, yet the plan asks for 250 to 1000.
     - serious
     - The sizing refuses an MP of more than 300 fingers, an M8 of an odd number of fingers or fewer than two, and an MP that is no whole multiple of M8, so N is at most 150. The design uses N = 50, because N drops out of the loop gain at full load and a lower N keeps gm8 up at no load.
     - Tests size-4.1, size-4.2 and size-4.3.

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
     - The lv nMOS leaks 60 to 75 nA per um at ff, 125 C with its gate at 0 V. A wide M7 then sinks more than Ibleed2 at no load, the amplifier loses control of vg and MP lifts VOUT. An exploratory run with an 80 um M7 reached 1.19 V at ss, 125 C.
     - serious
     - M7 runs near strong inversion at full load, and the sizing refuses an M7 whose leakage at ff, 125 C exceeds half of Ibleed2.
     - Tests size-5.1, size-5.2 and size-6.3. ``ladex corners`` at ff, 125 C.
   * - P2
     - ``signoff`` runs a row with mismatch samples only at the typical corner, so vout_low and vout_high are never judged at ss or ff, where the leakage of MP and M7 is worst.
     - serious
     - ``ladex corners`` runs the regulation bench at ss and ff at three temperatures through ``signoff sim`` and fails on a missed limit.
     - ``tool:vout_corners`` stays open. Tests corners-2.1 to corners-2.4 and corners-4.1.
