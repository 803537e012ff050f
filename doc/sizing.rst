Sizing notes
============

``ladex size`` sizes the regulator of Fig. 4 of *Low Drop-Out (LDO) Voltage Regulator with Improved Power Supply Rejection* from the gm/ID tables and the design file ``designs/ldo.tcl``. This page tells you what each step fixes, which rules it refuses to break and why the design file holds the values it does.

Running the sizing
------------------

You run ``make size``, or ``tclsh ladex/ladex size`` after ``ladex gmid``. The command reads the design file and the tables, measures one rppd unit and one cap_cmim unit in ngspice at each corner set, and writes ``build/ldo/sizing.tcl`` and ``build/ldo/sizing_report.txt``. ``ladex netlist`` then writes ``build/netlist/ldo_core.spice``, ``build/netlist/ldo.spice`` and ``build/ldo/layout.tcl`` from the sizing.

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

The design file holds one ``target`` or ``choice`` line per value. A missing, repeated or unknown name, a word where a number belongs, a fraction where a count belongs, or a file that Tcl cannot read stops the command with a message that names the value.

Steps
-----

1. The bias units follow from IBIAS in mirror units of W = 2 um and L = 2 um, the unit of ``mirror_pair_p`` and ``mirror_pair_n``.
2. The divider must set 1.0 V from the 0.6 V reference.
3. MP is a number of 10 um pass fingers at L = 0.2 um. The sizing finds the VSG that carries the full load at ss, 125 C with VDD less VOUT across MP, and its gm/gds there.
4. MP's off current at ff, 125 C with its gate at VDD is held against the minimum load at VOUT, which is the divider current at ff, 125 C with the bcs resistors.
5. The operating point at ss, 125 C and full load is solved from the tables (see below). It gives the currents of M8, M7, M6 and M5, the VGS of M7 and the VSG of M3.
6. M7's leakage at ff, 125 C with n2 at 0 V is held against Ibleed2.
7. M5 is a number of 2 um fingers at L = 0.5 um, sized so that its VSG at full load at ss, 125 C equals the VSG of the load diode M3. That puts v1 on the level of the M3 diode.
8. The operating point at no load is solved at every corner set, and its branch currents make the quiescent current. The bias-loss clamp is one of the branches.
9. The clamp is weighed without bias at every corner set (see the start-up notes).
10. The zero of CZ with R1 and the pole with R1 and R2 are reported at tt.

Operating point
---------------

The package ``ladex::operating`` solves the regulator's DC operating point from the tables alone. The loop sets the currents from the output backwards. MP must carry the load and the divider, which sets vg. M8 at that gate voltage and Ibleed2 set the current of M7, M7 sets n2, n2 sets M6, Ibleed1 and M5, and M5 sets v1. The first stage then finds the input voltage at which the pair balances the load mirror, and that input over the feedback factor gives VOUT for the next pass. The systematic offset of the amplifier therefore shows in VOUT.

Every mirror is read at its own drain voltage. The bias units run in weak inversion, where the drain voltage moves a mirror's current by about 20%. The reference branch, for example, carries about 2.45 uA at tt rather than the 2 uA of its unit count, because its mirror has 0.7 V across it and the bias diode only 0.28 V.

Refusals
--------

The sizing stops and names the row it protects when a rule is broken.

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
   * - MP has at most 300 fingers, M8 an even number of at least two, and MP a whole multiple of M8. N is therefore at most 150.
     - pm, or the diode_half fault
   * - M7 leaks at most half of Ibleed2 at ff, 125 C with n2 at 0 V and its drain 0.1 V under VDD, where vg sits while MP is off.
     - vout_high
   * - The quiescent current is at most 60 uA at every corner set.
     - iq
   * - With the bias present the clamp's gate lies within 0.1 V of VDD and the clamp draws at most 2 uA, and without the bias its pull-down beats its pull-up.
     - vout_low, iq, vout_nobias

Design choices
--------------

**Mirror ratio.** N sets how the current of MP is shared back onto M8 and M7. At no load the pole at vg is set by gm8 on the gate capacitance of MP, so a lower N raises gm8 at every load and costs ground current only at full load. The design uses N = 50, an M8 of six fingers. N would drop out of the loop gain at full load only if M7 ran in weak inversion, where gm7 falls as 1/N. At 10 mA M7 carries about 240 uA and is near strong inversion, so the gain grows about as the square root of N. The loop bench at 10 mA run with ``signoff sim signoff/ldo.toml loop --schematic --at iload=10m`` on a copy with ``tests/faults/diode_half.patch`` applied (M8 of three fingers, N = 100) gave 3.1 to 3.5 dB more loop gain at DC than the design, at all nine corner and temperature points, and both ESR values.

**Leakage of M7.** The lv nMOS leaks tens of nA per um at ff, 125 C with its gate at 0 V. M7 sinks the current of M8 and of Ibleed2, so when its leakage exceeds Ibleed2 the amplifier loses control of vg at no load and MP, N times M8, lifts VOUT. M7 therefore runs near strong inversion at full load, 15 um at L = 1 um, and the sizing refuses an M7 whose leakage exceeds half of Ibleed2. Test size-8.4 compares the leakage of the design's M7 with ngspice.

**Finger widths.** The current per um of an lv device changes with the finger width, and most in leakage. The sizing therefore reads each device from the table of its own finger width, and refuses a width for which ``ladex gmid`` built no table. Tests gmid-1.w1 to gmid-1.w4 compare the narrow tables with ngspice at off-grid points, one of them at VGS = 0.07 V on a 0.75 um nMOS at ff, 125 C.

**Pass device against divider.** MP's 3 mm leaks 6.85 uA at ff, 125 C. A 104 kOhm divider draws only about 10 uA there (test size-6.2 refuses it), so the divider is 52 kOhm, four rppd units for R1 and six for R2, which keeps the feedback factor at 0.6.

**Tracking of v1.** The supply reaches VOUT through the output conductance of MP and through the tracking error at vg, which comes mostly from v1 through M5 and the gain of the later stages. M5 is sized so that its VSG equals that of the M3 diode, which puts v1 on the level of x3. The supply rejection bench that would show the effect on the rejection is not built yet. Ibleed1 keeps M5 conducting at no load, where v1 would otherwise rise close to VDD and leave M4 out of saturation.

Checks against ngspice
----------------------

Each kind of figure that the sizing reports is compared once with a second simulation or a hand value in ``tests/size.test``.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - test
   * - MP's off current at ff, 125 C
     - one pass finger in ngspice, within 5%
     - size-8.1
   * - MP's VSG at full load
     - the current it gives in ngspice, within 3%
     - size-8.2
   * - each quiescent branch
     - the device currents of the netlist's operating point at tt_27 and ff_125, within 5%
     - size-8.3
   * - M7's leakage
     - twenty 0.75 um fingers in ngspice, within 10%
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

Figures
-------

The figures of the current design are in ``build/ldo/sizing_report.txt`` after ``make size``. The sign-off run gives the rows measured on the schematic.
