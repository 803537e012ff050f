Prediction of loop gain and supply rejection
============================================

``ladex predict`` tells you, from the sizing and the gm/ID tables alone, what loop gain T, open-loop supply gain G_ol and supply rejection the regulator will have at every corner set, load and ESR. ``ladex check`` runs the loop and supply rejection benches on the schematic through ``signoff sim`` and prints how far each prediction is from ngspice. The prediction never reads an ngspice operating point.

Running them
------------

You run ``make predict`` and then ``make check``, or ``tclsh ladex/ladex predict`` and ``tclsh ladex/ladex check`` after ``make netlist``. ``make all`` runs both, and CI prints the check's worst errors.

.. list-table:: Options of ``ladex predict``
   :header-rows: 1

   * - option
     - default
   * - ``-sizing FILE``
     - ``build/ldo/sizing.tcl``
   * - ``-gmid FOLDER``
     - ``build/gmid``
   * - ``-out FILE``
     - ``build/ldo/predict.tsv``
   * - ``-sets LIST``
     - every corner set
   * - ``-wiring FILE``
     - ``wiring.tcl`` beside the sizing

.. list-table:: Options of ``ladex check``
   :header-rows: 1

   * - option
     - default
   * - ``-config FILE``
     - ``signoff/ldo.toml``
   * - ``-sizing FILE``
     - ``build/ldo/sizing.tcl``
   * - ``-predict FILE``
     - ``build/ldo/predict.tsv``
   * - ``-results FILE``
     - none, so the benches run. A file of lines that ``signoff sim`` printed is read instead.
   * - ``-out FILE``
     - ``build/ldo/check.tsv``

Both commands cover the five corner sets (tt_27, ss_125, ss_m40, ff_m40 and ff_125), the loads 0, 100 uA, 1 mA and the design's full load, and the design's two ESR values, 10 and 100 mOhm. ``ladex predict`` takes about half a minute on one core, most of it to load the tables.

The two forms
-------------

**The paper's form** is Eq. (4) and Eq. (5) of *Low Drop-Out (LDO) Voltage Regulator with Improved Power Supply Rejection*, Section IV, as printed. T is Eq. (5). The closed-loop gain from VDD to VOUT is Eq. (4), and G_ol is its numerator, the supply gain with the loop open. The symbols map onto the sizing's devices as follows, each taken from the tables at the operating point.

.. list-table::
   :header-rows: 1

   * - symbol
     - value in Ladex
   * - g_m1
     - gm of M1, all its units
   * - r_o2 // r_o4
     - 1 / (gds of M2 + gds of M4)
   * - C_P1
     - every capacitance at v1
   * - g_m5, g_m6, C_P2
     - gm of M5 and M6, every capacitance at n2
   * - g_m7, g_m8, C_P3
     - gm of M7 and M8, every capacitance at vg
   * - g_mp
     - gm of MP, all its fingers
   * - R_L
     - VOUT over the load current. At no load the paper's R_L is infinite, so the divider R1 + R2 stands in for it
   * - C_L
     - the design's output capacitor, 1 uF
   * - R_FB1, R_FB2, C_Z
     - R1, R2 and CZ, from the measured units at the corner set
   * - beta(s)
     - R_FB2 / (R_FB1 // 1/(s C_Z) + R_FB2)
   * - Z_TOT(s)
     - (R_FB1 // 1/(s C_Z) + R_FB2) // 1/(s C_L) // R_L, reading the paper's beta(s) inside Z_TOT as the feedback network's impedance

Eq. (4) gives no supply gain at all at DC, because its bracket is 1 - 1 + 0 there, and neither equation has the output resistance of MP or the ESR. Eq. (5) also keeps its crossover nearly fixed as the load falls. A2 and A3 are ratios of transconductances, g_m5 / g_m6 and g_m7 / g_m8, and R_L is VOUT over the load current, so the conductances of the bleeds, MBL1 at n2 and MBL2 at vg, never enter the loop gain, while in the circuit they weigh more against g_m6 and g_m8 as the load falls. In ``build/ldo/predict.tsv`` from ``make predict``, the paper's crossover therefore stays between about 0.3 and 1.6 MHz at every corner set and load, and at every corner set it lies higher at 100 uA than at 1 mA, while the extended form's crossover falls with the load, to about 2 kHz at ff_125 and no load. The paper's form is printed so that you can see how far the printed equations are from the circuit, and nothing is sized with it.

**The extended form** is a small-signal nodal model of every device of ``ldo_core``, solved at each frequency. ``ladex predict`` writes the netlist in memory from the sizing, solves the operating point from the tables (see the sizing notes), and gives each MOS its gm, gds and gmb between drain and source and its capacitances from gate to source, gate to drain, gate to bulk and drain to bulk, all with their overlap parts. Resistor units in series merge into R1 and R2, CZ sits across R1, and the output capacitor with its ESR and the ideal load sit at VOUT. The model therefore holds every term that the paper leaves out.

- the gds of MP, both in the path from VDD and in the output impedance
- the ESR and the divider in the output impedance
- the conductance of M7 and Ibleed2 at vg, and the reference branch that biases Ibleed2
- the tracking error of v1 to VDD through the load mirror M3 and M4 and the pair
- the zero and pole of CZ with R1 and R2
- the capacitances at v1, n2 and vg, split by where their far plates go, VDD, VSS, VOUT or another node

The loop is broken exactly as the loop bench breaks it, between FB and EAIN, and read by the same two injections. A 1 V source between the two gives the voltage reading Tv = -v(FB)/v(EAIN), and 1 A driven into FB with the two joined gives the share y that enters the gate of M1. The loop gain is (Tv (1 - y) - y) / (1 + y (Tv + 1)), which is exact for a single loop. The voltage reading alone counts the current that M1's gate draws from FB as loop gain, and it misreads the margin where that current matters, near the crossover and above it. Test predict-1.4 checks the combination against a hand calculation. The rejection is the closed loop's, and G_ol is VOUT over VDD with EAIN held at ground.

**The schematic form** is the extended form without the wiring, with the devices as the schematic gives them. ``ladex check`` holds it to the goals below, since its benches run on the schematic, and prints the extended form's errors against the same benches without a goal, so that you can see what the wiring costs.

The margin that the search reads from the extended form steps through the loop gain a few points a decade from 1 Hz and halves a step wherever the phase turns more than 45 degrees over it. It gives the first crossover and its phase margin, and past the crossover the gain margin, the loss where the phase first reaches -180 degrees, as the loop bench reads it. A crossover whose phase has risen above 0 degrees, which a doublet near the crossover leaves, is refused. Test predict-1.5 checks both margins on a made-up loop of three equal poles against a hand calculation.

A device whose geometry no table holds is left out of the model, and ``ladex predict`` names it as it runs. The current design has none, since the tables carry the 0.15 um fingers of the clamp.

Wiring of the layout
--------------------

The extended form carries the capacitance of the layout's wiring, so that it predicts the regulator as it is laid out. ``ladex size`` estimates the chosen design's wiring from its floor plan and writes it into ``build/ldo/wiring.tcl``, beside ``sizing.tcl``. ``ladex predict`` reads that file, or the one that ``-wiring FILE`` names, and stops when it is missing. The paper's form keeps its symbols without the wiring.

The estimate plans the core as ``ladex layout`` tiles it, but counts the pass array's fingers instead of painting each one, and weighs every shape that the plan draws for a net. These are the stubs and tracks on Metal3 and Metal4, the spines on Metal5, the joins to the buses, the array's gate rails and collector, and the capacitor's plate joins. Each shape gives the following to the nets around it.

- its area, to the nearest conductor under it, or to the substrate or the n-well under it
- the fringe of each edge, to the conductors under and over the strip beside the edge, nearest layer first, and the rest to the substrate
- side coupling from each edge to the nearest shape on its layer within 3.2 um, four track pitches

The shapes inside the leaf cells count as well. Each cell of a row has a model of its own, weighed alone or with a copy abutted on either side, and the pass array counts one finger among its neighbours, once for each finger. The area capacitances and the layer heights come from the SG13G2 Process Specification, sections 2.16 and 2.17. The specification gives no fringe or side capacitance, so the fringe of an edge is Sakurai and Tamaru's term for a line over a plane, 1.40 (T/H)^0.222 times the permittivity, spread sideways as 2/pi atan(d/H), and the side coupling k/(s + offset) takes k and the offset of each layer from the kit's Magic technology.

The kit's device models lengthen each gate overlap by 9 nm in the nMOS and 8.85 nm in the pMOS while ``pre_layout`` is 1, their default, as an allowance for the wiring, and the extracted netlist sets it to 0. Once the wiring is in the model, each MOS therefore drops that overlap, about 0.14 to 0.16 fF per um of width on each side, read from the kit's parameters at the corner. The wiring of the nets between the divider's units is left out, since the model merges those units, and ``ladex predict`` names those nets.

The table compares the estimate of each net's capacitance to all other nets with the sum of Magic's capacitors on the same net in ``build/extracted/ldo_core.spice``. Tests wiring-2.1 to wiring-2.5 of ``make test`` print it. The first figures are from the build of commit a16eed4, the design with MP of 300 fingers, and the second from the build of commit 63add6e, the design that the search chose with the wiring.

.. list-table::
   :header-rows: 1

   * - net
     - estimate, a16eed4
     - Magic, a16eed4
     - estimate, 63add6e
     - Magic, 63add6e
     - difference, 63add6e
   * - v1
     - 234.4 fF
     - 226.8 fF
     - 207.7 fF
     - 201.4 fF
     - +3.1%
   * - x3
     - 217.6 fF
     - 215.2 fF
     - 163.7 fF
     - 162.1 fF
     - +1.0%
   * - n2
     - 149.1 fF
     - 145.4 fF
     - 186.0 fF
     - 180.6 fF
     - +3.0%
   * - vg
     - 346.9 fF
     - 370.4 fF
     - 322.2 fF
     - 342.2 fF
     - -5.8%
   * - FB
     - 46.9 fF
     - 45.5 fF
     - 20.6 fF
     - 19.4 fF
     - +6.3%

Test wiring-3.1 predicts the phase margin at ff_m40, no load and 10 mOhm with the wiring and compares it with the extracted loop bench in the sign-off values. On the build of commit a16eed4 it gave 49.1 degrees against 52.70, and on that of commit 63add6e 69.10 against 72.27. It misses its 2 degrees and is listed in ``tests/misses.txt``. At 10 mA the gap is larger, 53.3 against 65.14 degrees on the later build. The estimate is not what is missing, since it holds Magic's capacitances closely. Magic links some pieces of VSS only through the well, by resistances of 1e11 to 3e13 Ohm, and the loop bench on the reduced extraction with those links set to 1 mOhm gives the model's figure (the results page, The search with the wiring and the mismatch). The same bench on a copy that keeps Magic's resistors but holds the estimate between the nets in place of Magic's capacitors gave 52.66 degrees on the earlier build, the extraction's figure. Whether the model lacks a resistance of the ground network or the extraction holds a doubtful link is open, and the search takes the model's lower figure.

``ladex check`` runs its benches on the schematic, so it holds the schematic form to its goals and prints the extended form's errors, which include the wiring and the devices as laid out, without a goal.

One estimate takes about 2 s the first time a process weighs the leaf cells, and about 0.14 s for a design whose rows it has met, on one core. A design with one changed count takes 0.16 to 0.5 s, since only the tiles that changed are weighed again. The plan alone takes about 20 ms in its wiring mode, against about 60 ms when it draws every finger.

Output files
------------

``build/ldo/predict.tsv`` has one line per form, corner set, load, ESR and frequency, from 0.01 Hz to 100 MHz at 20 points a decade, the loop bench's own sweep.

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - form
     - paper, schematic or extended
   * - set, load, esr
     - the corner set, the load in A and the ESR in Ohm
   * - frequency_hz
     - frequency
   * - t_db, t_deg
     - loop gain T, magnitude and phase
   * - g_ol_db
     - open-loop gain from VDD to VOUT
   * - psr_db
     - supply rejection, the loss from VDD to VOUT

``ladex predict`` prints, per item, the loop gain at DC, the unity-gain frequency, the phase and gain margins, the rejection at DC, 1, 2 and 10 MHz, the least rejection from 1 Hz to 1 MHz, G_ol at DC and T minus G_ol. It measures them with the same code as the benches, ``ladex loop`` and ``ladex psr``, so "at DC" means 0.01 Hz for the loop gain and 1 Hz for the rejection, as in the benches.

``build/ldo/check.tsv`` has one line per form, item and figure with the predicted and simulated values and the error. The error is predicted less simulated, in dB or degrees, and in percent of the simulation for the unity-gain frequency. ``build/ldo/check_worst.txt`` holds the worst error of each figure for each form, with its item.

Goals of the check
------------------

The schematic form is to stay within 2 dB of the loop gain at DC, 5 degrees of phase margin and 3 dB of the rejection at DC and at 1 MHz, at every item. ``ladex check`` names every item that misses. A miss is an open item under ``ladex:check`` in ``signoff/pending``, with its error and the term of the model that is missing. The check fails outright when a prediction or a simulation is missing or cannot be read.

Errors of the current design
----------------------------

The table gives the worst error of each figure over the 40 items, from the ``make check`` step of ``.ci/run`` on a clean clone of commit b456fd6, on the design that ``ladex size`` chose from ``designs/ldo.tcl``. The loop bench and the model both read the loop gain from the two injections.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic form
     - item
     - extended form, with the wiring
     - item
   * - loop gain at DC
     - -2.29 dB, misses 2 dB
     - ff_125, no load
     - -2.29 dB
     - ff_125, no load
   * - unity-gain frequency
     - -21.9%
     - ff_125, no load, 100 mOhm
     - -21.9%
     - ff_125, no load, 100 mOhm
   * - phase margin
     - +0.56 degrees
     - ff_m40, no load
     - -15.3 degrees
     - ss_m40, 10 mA, 100 mOhm
   * - rejection at DC
     - +2.65 dB
     - ff_125, no load
     - +2.65 dB
     - ff_125, no load
   * - rejection at 1 MHz
     - +0.58 dB
     - ss_125, no load, 100 mOhm
     - -8.97 dB
     - ss_m40, no load, 100 mOhm
   * - rejection at 2 MHz
     - -0.65 dB
     - ff_m40, 10 mA, 100 mOhm
     - -7.36 dB
     - ss_m40, 10 mA
   * - rejection at 10 MHz
     - +0.62 dB
     - ff_125, 100 uA, 100 mOhm
     - +4.42 dB
     - tt_27, no load, 100 mOhm

The schematic form meets its goals except the loop gain at DC at ff_125 and no load, where it reads 2.29 dB low at both ESR values. There MP carries only the divider and minimum-load current in deep weak inversion and M7 leaks a good part of its current, so small errors of the tables in that region move the gain most, and this design's smaller minimum load puts MP deeper there than the earlier design's, which missed by 1.70 dB. ``signoff/pending`` holds the miss under ``ladex:check``. The extended form's errors against the schematic benches are the wiring's own effect, up to 15.3 degrees of margin and 9 dB of rejection near 1 MHz, and carry no goal.

The second design at the null of G_ol
-------------------------------------

The second design, sized from ``designs/ldo_5ma.tcl``, misses the goal of the rejection at DC at one item. ``make second-check`` gives an error of -4.14 dB at ss_m40 and 1 mA with either ESR, 88.30 dB predicted against 92.44 dB in the psr bench. G_ol passes through zero close to that load. ``make second`` predicts its size at DC at ss_m40 as 25.8 dB at 100 uA and 6.5 dB at 5 mA, but -19.8 dB at 1 mA.

You compare the model with ngspice at such an item with ``make second-null``, which runs ``ladex null`` at ss_m40 and 1 mA and writes ``build/ldo_5ma/null.txt``. ``ladex null`` solves the extended form at the load and at a second load a little below it. It then runs one ngspice deck on the same netlist at both loads, with the loop opened as in the loop bench. Two ac runs at 0.01 Hz, one driven from VDD and one from the probe, are combined so that EAIN carries no signal, which gives G_ol as the model defines it. The report lists the operating point and the gm, gds and gmb of every device group from both, G_ol three ways, the device values that move G_ol most, and the load where G_ol crosses zero on the line through the two loads.

.. list-table:: Options of ``ladex null``
   :header-rows: 1

   * - option
     - default
   * - ``-set SET``
     - none, a corner set is needed
   * - ``-load A``
     - none, a load above zero is needed
   * - ``-step A``
     - a twentieth of the load, the distance of the second load below the first
   * - ``-sizing FILE``
     - ``build/ldo/sizing.tcl``
   * - ``-gmid FOLDER``
     - ``build/gmid``
   * - ``-terms N``
     - 10 device values listed
   * - ``-out FILE``
     - ``null.txt`` beside the sizing, with the ngspice run in ``null_run`` beside it

``make second-null`` gives these gains at 0.01 Hz.

.. list-table::
   :header-rows: 1

   * - source
     - G_ol
     - rejection
   * - extended form
     - +0.1019 V/V (-19.84 dB)
     - 88.30 dB
   * - extended form with ngspice's gm, gds and gmb
     - +0.0639 V/V (-23.89 dB)
     - 92.44 dB
   * - ngspice
     - +0.0640 V/V (-23.88 dB)
     - 92.44 dB

No term is missing from the model. Its operating point lies within 1.1 mV of ngspice's at every node, and with ngspice's own gm, gds and gmb in place of the tables' values it gives ngspice's G_ol within 0.1%. The resistors at -40 C and the capacitances therefore play no part in the miss, and outside the input pair no device value moves G_ol by more than 0.02 V/V when it takes ngspice's value.

The miss comes from the input pair. G_ol moves by +93 V/V per unit change of ln gm of M1 and by -93 V/V for M2, and by -106 V/V and +106 V/V for their gds. At this item G_ol is set by how much the two halves differ, and they differ because their drains sit 13 mV apart, x3 at 0.7496 V and v1 at 0.7626 V in ngspice. The tables read both halves about 1% low, M1's gm by 1.19% and M2's by 1.15%, M1's gds by 1.04% and M2's by 0.97%. The six values of M1 and M2 together move G_ol by -0.046 V/V when they take ngspice's values, a little more than the 0.038 V/V by which the model exceeds ngspice.

.. list-table::
   :header-rows: 1

   * - source
     - G_ol at 950 uA
     - G_ol at 1 mA
     - null
   * - extended form
     - -0.0317 V/V
     - +0.1019 V/V
     - 961.9 uA
   * - ngspice
     - -0.0605 V/V
     - +0.0640 V/V
     - 974.3 uA

The model places the null 12 uA low, 1.3% of the load, and the 1 mA item lies only 26 uA above ngspice's null. Within 3 dB there, the model's G_ol would have to lie between 0.045 and 0.090 V/V, within -0.019 and +0.026 V/V of ngspice's. Since each 1% of difference between the halves moves G_ol by about 1 V/V, the tables would have to hold that difference to about 0.02%. Read by linear interpolation in 20 mV steps of VGS and 50 mV steps of VDS, they hold it to 0.04% in gm and 0.07% in gds here, so the goal cannot be met this close to a null. Elsewhere an absolute error of this size is small in dB. At tt_27 and 1 mA the first design has G_ol of -6.167 V/V in ngspice, and the extended form misses it by 0.096 V/V and the rejection by 0.02 dB (``tclsh ladex/ladex null -sizing build/ldo/sizing.tcl -set tt_27 -load 1e-3``). ``ladex check`` keeps the 3 dB goal at every item, and the miss stays open under ``ladex:check``.

Phase margin under mismatch
---------------------------

At no load M8 carries only its share of the divider and minimum-load current, about 0.7 uA at ff_m40, so the pole at vg that gm8 sets lies near the crossover. Mismatch of the mirrors that set the currents of the third stage moves the margin there more than any corner does, and the row pm_mismatch holds 30 samples at -40 C, no load and 10 mOhm at tt, ss and ff. ``::ladex::mismatch::pmSigma design flat tables set load esr spreads ?wiring?`` predicts the sigma of that margin from the sizing, the tables and the spreads that ``ladex size`` measures. A call solves seven operating points and finds seven margins, the nominal one and one for each mirror. A list of extra capacitance stamps, such as an estimate of the wiring, goes to the model's build unchanged.

The prediction moves one mirror at a time. It solves the operating point again with the mirror's output current 1% above its nominal share at the same voltages, builds the extended form with that device's gm, gds and gmb raised by the same 1%, and finds the margin. The change of the margin over the step is the mirror's slope. The mirror's spread is the threshold spread of one unit or finger, over the square root of the units on each side, times gm/ID of the output device at the operating point. Each mirror's part is its slope times its spread, and the parts add as squares.

The threshold spreads come from the spread run of ``ladex size``. It measures the currents of 400 separate mirror units, 400 pass fingers and 400 fingers of M6 and M7 under the kit's mismatch models at tt, with a fixed seed, and divides each relative spread by gm/ID at the run's bias. The kit has one mismatch file for every process corner, so the spreads at tt serve every corner set, and the corner and the temperature enter through gm/ID at the operating point.

.. list-table:: Result of ``pmSigma``
   :header-rows: 1

   * - key
     - value
   * - ``sigma``
     - the predicted sigma of the phase margin, in degrees
   * - ``pm``
     - the nominal phase margin, in degrees
   * - ``parts``
     - each mirror's part of the sigma, in degrees
   * - ``slopes``
     - each mirror's change of margin for a relative current error of one, in degrees
   * - ``spreads``
     - each mirror's sigma of the relative current error

The bias diode MB feeds the tail, the minimum load and the reference branch, so those mirrors count their output units alone. The first table gives the parts at ff_m40, no load and 10 mOhm for the design with MP of 300 fingers on commit 81ebfc0, without the wiring, and for the design that the search chose with the wiring on commit 63add6e, with its own wiring. Test mismatch-1.1 printed both.

.. list-table::
   :header-rows: 1

   * - mirror
     - devices
     - part, MP of 300 and M8 of 6, K of 30
     - part, MP of 240 and M8 of 10, K of 30
   * - pass
     - MP to M8
     - 0.82 degrees
     - 0.30 degrees
   * - third
     - M6 to M7
     - 2.62 degrees
     - 1.14 degrees
   * - tail
     - M0 off MB
     - 0.21 degrees
     - 0.19 degrees
   * - bleed2
     - MBP to MBL2
     - 0.08 degrees
     - 0.02 degrees
   * - reference
     - MBN off MB, which sets Ibleed2 through MBP
     - 0.16 degrees
     - 0.04 degrees
   * - minload
     - MBV off MB
     - 0.06 degrees
     - 0.03 degrees
   * - sum of squares
     -
     - 2.76 degrees
     - 1.19 degrees

The single finger of M6 makes the third-stage mirror the largest part in both designs. More current in M8 raises gm8 and the pole at vg, which gains margin. More current in M7 against M6 leaves M6 less, which raises the second stage's gain and lowers the pole at n2, and loses margin. The later design's larger M8 and gain margin make the margin far less sensitive to either. Four further mirrors are left out: MB's own share, Ibleed1 off MB, the load mirror M3 and M4, and the input pair, whose offset moves VOUT. Test mismatch-1.2 adds all four for one call and holds the change of the sigma under 2%. On the earlier design it was 0.09% at ff_m40 and 0.21% at ss_m40. On the later design MB's own share grows to 0.36 degrees, and the four raise the sigma by 5.4% at ff_m40 and 7.1% at ss_m40, so the case is listed as a miss.

The table compares the prediction with the samples of pm_mismatch from the sign-off runs on the extracted netlists, the CI run on a clean clone of commit a16eed4 for the earlier design and ``make signoff`` on the build of commit 63add6e for the later one. Test mismatch-1.1 prints it and holds the prediction at ff within 30% of the samples. The tables hold no tt at -40 C, so the prediction at tt_27 stands beside tt's samples for information only.

.. list-table::
   :header-rows: 1

   * - corner
     - earlier design, predicted
     - earlier design, samples
     - later design, predicted
     - later design, samples
     - later design, difference
   * - ff, -40 C
     - 2.76 degrees
     - 3.82 degrees
     - 1.19 degrees
     - 0.96 degrees
     - +24%
   * - ss, -40 C
     - 2.74 degrees
     - 3.90 degrees
     - 1.11 degrees
     - 0.88 degrees
     - +26%
   * - tt, -40 C
     - 1.67 degrees at tt_27
     - 3.84 degrees
     - 0.44 degrees at tt_27
     - 0.90 degrees
     -

The earlier design's prediction had no wiring and lay 28% under the extracted samples, while on the schematic it lay 28% over them (2.15 degrees in 100 samples of ``signoff sim signoff/ldo.toml loop --schematic --corner ff --samples 100 --at temp=-40 --at iload=0 --at esr=10m``). With the wiring, the later design's prediction lies 24% over the extracted samples at ff. The least sample of the later design, 69.94 degrees, sits 2.3 degrees under its nominal 72.27, so the budget of three predicted sigmas holds with room.

Faults predicted
----------------

You predict a faulted design by applying its patch to a copy of the project and running ``ladex predict`` there on the project's sizing and tables. In the copy you run ``patch -p1 < tests/faults/diode_half.patch``, or ``cz_open.patch``, and then ``tclsh ladex/ladex predict -sizing SIZING -gmid TABLES -out FILE``, with SIZING the project's ``build/ldo/sizing.tcl`` and TABLES its ``build/gmid``. The patch changes the sizing reader, so the prediction sees the fault as the netlist and the layout do. The table gives the extended form from such runs at the item where each entry's row is worst without the fault, beside the same item of ``make predict``, for the design with MP of 300 fingers and M8 of 6 and before the wiring joined the model. These runs were not made again for the design of commit 63add6e, whose fault entries the sign-off run simulates. The sign-off's fault entries simulate each fault on the faulted layout, and the sign-off results give their figures.

.. list-table::
   :header-rows: 1

   * - entry
     - item
     - predicted with the fault
     - predicted without it
   * - diode_half on psr_1m
     - ss_125, 10 mA, 10 mOhm
     - 57.4 dB
     - 47.1 dB
   * - diode_half on psr_10m
     - ff_m40, 10 mA, 100 mOhm
     - 39.0 dB
     - 42.9 dB
   * - diode_half on pm
     - ff_m40, no load, 10 mOhm
     - 29.1 degrees
     - 55.8 degrees
   * - cz_open on pm
     - ff_m40, no load, 10 mOhm
     - 50.3 degrees
     - 55.8 degrees

Halving M8 doubles N. At 10 mA M7 runs near strong inversion, so the loop gain rises and the rejection with it, and the fault cannot fail psr_1m. At 10 MHz the rejection falls by a few dB, which leaves psr_10m over its limit of 30 dB. At no load gm8 is least, and the pole at vg falls toward the crossover, which is what the pm entry catches.

Removing CZ costs little at the crossover. At ff_m40, no load and 10 mOhm the faulted prediction keeps 50.3 degrees, 5.5 degrees less than with CZ, and the extracted design in the fault entry keeps more than 45 degrees at every item, so cz_open does not fail pm (the sign-off results). A prediction that reads the voltage alone, as the loop bench did before it took both injections, sees the loop gain rise again above a few MHz, where the capacitance at EAIN draws its current from FB through the divider alone, and crosses 0 dB a second time near 80 MHz with a negative margin. That false crossing is gone from both the bench and the prediction.

The faulted predictions come from ``ladex predict -sets "ss_125 ff_m40"`` in patched copies of commit cbfec4d, with the project's sizing and tables, and the prediction without the fault from the same command in the project itself.
