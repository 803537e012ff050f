Sizing notes
============

``ladex size`` sizes the regulator of Fig. 4 of *Low Drop-Out (LDO) Voltage Regulator with Improved Power Supply Rejection* from the gm/ID tables and the design file ``designs/ldo.tcl``. This page tells you what each step fixes, which rules it refuses to break and why the design file holds the values it does.

Running the sizing
------------------

You run ``make size``, or ``tclsh ladex/ladex size`` after ``ladex gmid``. The command reads the design file and the ten tables, measures one rppd unit and one cap_cmim unit in ngspice at each corner set, and writes ``build/ldo/sizing.tcl`` and ``build/ldo/sizing_report.txt``. ``ladex netlist`` then writes ``build/netlist/ldo_core.spice``, ``build/netlist/ldo.spice`` and ``build/ldo/layout.tcl`` from the sizing.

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

The design file holds one ``target`` or ``choice`` line per value. A missing, repeated or unknown name, a word where a number belongs, or a file that Tcl cannot read stops the command with a message that names the line's value.

Steps
-----

1. The bias currents follow from IBIAS in mirror units of W = 2 um and L = 2 um, the unit of ``mirror_pair_p`` and ``mirror_pair_n``.
2. MP is a number of 10 um pass fingers at L = 0.2 um. The sizing finds the VSG that carries the full load at ss, 125 C with 0.2 V across MP, and its gm/gds there.
3. MP's off current at ff, 125 C with its gate at VDD is held against the minimum load at VOUT, which is the divider current at ff, 125 C with the bcs resistors.
4. M8 is an even number of the same fingers, so N is the ratio of the finger counts.
5. M7 is K copies of M6. Its VGS at full load and its leakage at ff, 125 C with n2 at 0 V come from the tables.
6. M5 is a number of 2 um fingers at L = 0.5 um, sized so that its VSG at full load at ss, 125 C equals the VSG of the load mirror M3, which puts v1 on the level of the M3 diode where the supply rejection is hardest.
7. The quiescent current at no load is summed branch by branch at every corner set.
8. The zero of CZ with R1 is reported at tt.

Refusals
--------

The sizing stops and names the row it protects when a rule is broken.

.. list-table::
   :header-rows: 1

   * - rule
     - row named
   * - The minimum load at VOUT is at least three times MP's off current at ff, 125 C.
     - vout_high
   * - MP carries the full load at ss, 125 C with 0.2 V across it within the VSG the amplifier can give, VDD less 0.15 V.
     - vout_low
   * - MP's gm/gds at that point is at least the design's floor.
     - psr_1m
   * - MP has at most 300 fingers, M8 an even number of at least two, and MP a whole multiple of M8. N is therefore at most 150.
     - pm, or the diode_half fault
   * - M7 leaks at most half of Ibleed2 at ff, 125 C with n2 at 0 V.
     - vout_high
   * - The quiescent current is at most 60 uA at every corner set.
     - iq

Design choices
--------------

**Mirror ratio.** With the loop gain written per stage, N drops out of the gain at full load, because M8 and MP run at the same current density. N matters at no load, where the pole at vg is set by gm8 on the gate capacitance of MP and the crossover by gm7 times N. A lower N raises gm8 at every load and costs ground current only at full load. The design uses N = 50, an M8 of six fingers, which puts 200 uA into M8 at 10 mA.

**Leakage of M7.** The lv nMOS leaks about 60 to 75 nA per um at ff, 125 C with its gate at 0 V. M7 sinks the current of M8 and of Ibleed2, so when its leakage exceeds Ibleed2 the amplifier loses control of vg at no load and MP, N times M8, lifts VOUT. In an exploratory ngspice run on an earlier hand-sized netlist, not kept in the repository, an 80 um M7 at L = 0.5 um against 1 uA of Ibleed2 drove the amplifier to its rail at ss, 125 C and no load, and VOUT rose to 1.19 V. M7 therefore runs near strong inversion at full load, 15 um at L = 1 um, and the sizing refuses an M7 whose leakage exceeds half of Ibleed2.

**Finger widths.** The lv nMOS leaks about 39 nA per um in fingers 0.75 um wide and 65 nA per um in fingers 10 um wide at ff, 125 C and L = 1 um (tests size-8.4 and gmid-1.w2 compare the tables with ngspice). The sizing therefore reads each device from the table of its own finger width, and refuses a width for which ``ladex gmid`` built no table.

**Pass device against divider.** MP's 3 mm leaks 6.85 uA at ff, 125 C. A 104 kOhm divider draws only about 10 uA there, so the divider is 52 kOhm, four rppd units for R1 and six for R2, which keeps the feedback factor at 0.6.

**Tracking of v1.** The supply reaches VOUT through the output conductance of MP and through the tracking error at vg, which comes mostly from v1 through M5 and the gain of the later stages. In exploratory runs on earlier hand-sized netlists at tt and 10 mA, with the loop opened at EAIN, matching VSG5 to VSG3 took the tracking error of v1 from -22.6 dB to -46.4 dB, so M5 is sized that way. Ibleed1 of 4 uA keeps M5 conducting at no load, where v1 would otherwise rise close to VDD and leave M4 out of saturation.

Figures
-------

The figures of the current design are in ``build/ldo/sizing_report.txt`` after ``make size``. The sign-off run gives the rows measured on the schematic.
