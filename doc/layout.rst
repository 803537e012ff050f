Layout guide
============

``ldo_core`` is tiled from the leaf cells by a Magic Tcl script, from the counts that the sizing chose. This page shows the floor plan, tells you how the tiling runs and what it refuses, how the nets are wired, and what the first extraction of the core measured.

The floor plan
--------------

.. image:: ldo_core.png
   :alt: ldo_core as tiled from the sizing of designs/ldo.tcl

From the bottom, the core holds the two TopMetal2 buses of the 10 mA path, the pass array with M8 at its centre, the rows of the amplifier, the divider and the block of the zero capacitor. The signal nets run on Metal5 spines at the left edge, and each row has a channel of Metal4 tracks above it. The picture and the table come from ``make layout`` and ``make picture`` on the design that ``ladex size`` chose from ``designs/ldo.tcl`` (MP of 300 fingers, M8 of 6, K of 30, a pair of 16 units).

.. list-table:: Blocks
   :header-rows: 1

   * - block
     - contents
     - area
   * - pass array
     - 306 pass fingers in 6 rows of 51, M8 split three and three over the two middle rows
     - 5324 um2
   * - pair
     - 16 mirror_pair_n, M1 and M2 in each, in three rows
     - 745 um2
   * - bias_n
     - 12 mirror_pair_n for MB, M0, Ibleed1, the reference and the minimum load
     - 559 um2
   * - third
     - 31 third_finger (M6 in the middle of the M7 fingers), two short_nmos and the clamp_stack
     - 168 um2
   * - load
     - 16 mirror_pair_p, M3 and M4 in each, in three rows
     - 793 um2
   * - bias_p
     - 3 mirror_pair_p for the pb reference, Ibleed2 and the clamp's pull-up
     - 149 um2
   * - second
     - 18 short_pmos, M5 and the clamp's three switches
     - 140 um2
   * - divider
     - 10 rppd_unit, R1 and R2 interleaved in one row
     - 422 um2
   * - zero capacitor
     - 12 cmim_unit in three rows of four
     - 5393 um2
   * - ldo_core
     - the outline, 105.8 um by 319.7 um
     - 33820 um2

The outline is 85% of the 0.04 mm2 that the specification allows. The pass array takes 16% of it and the zero capacitor another 16%. Most of the rest is the channels and the space right of the shorter rows.

Building the layout
-------------------

You run ``make layout``. It runs ``ladex layout``, which runs two Magic scripts. ``layout/tile_core.tcl`` reads ``build/ldo/layout.tcl`` and writes ``build/layout/ldo_core.mag`` and ``build/gds/ldo_core.gds``. ``layout/tile_top.tcl`` places the core in ``ldo``, joins FB to EAIN and writes ``build/layout/ldo.mag``, ``build/gds/ldo.gds`` and the LEF view ``build/lef/ldo.lef``. ``ladex netlist`` writes ``layout.tcl`` with every count the tiling needs, so a new sizing gives a new layout with no edit. The floor plan itself is computed in ``ladex/floorplan.tcl``, which the netlist writer shares, so that the dummies of the mirror pairs in the netlist are the ones the layout draws. ``make picture`` writes ``doc/ldo_core.png`` from the GDS with ``layout/picture.py``.

.. list-table:: Options of ``ladex layout``
   :header-rows: 1

   * - option
     - default
   * - ``-parameters FILE``
     - ``build/ldo/layout.tcl``
   * - ``-out FOLDER``
     - ``build/layout`` for the ``.mag`` files, ``build/gds`` for the GDS and ``build/lef`` for the LEF, or one folder for all

The tiling refuses a parameter file with a missing count or one that is no whole number, a drawn geometry (finger width or length, unit width or length) that differs from the leaf cells, a clamp stack other than two devices, a row count of the pass array that does not divide its fingers, and an M8 that cannot sit symmetrically about the array's centre line. Each message names the key.

The regulator
-------------

``ldo`` holds the core and a TopMetal1 strap from the lowest end of the EAIN spine to the lowest end of the FB spine, which runs over the other spines where no TopMetal1 lies. Its ports are labelled in the top cell over the core's own.

.. list-table:: Ports of ldo
   :header-rows: 1

   * - port
     - layer
   * - VDD, VOUT
     - TopMetal2
   * - VSS, VREF, IBIAS
     - Metal5

Magic writes the LEF with every layer obstructed except the pins. The committed ``lef/ldo.lef`` is a copy of the built one, and the sign-off compares the two on every run. After a change to the layout you copy ``build/lef/ldo.lef`` over it.

The pass array
--------------

The array holds MP and M8 as one grid of pass fingers. ``ladex netlist`` chooses its rows as the squarest grid that divides the fingers evenly and lets M8 sit symmetrically, and writes it as ``mp_rows``. M8 sits in the middle row as one block centred on the vertical centre line, or, with an even number of rows, half in each of the two middle rows. Every other row is flipped, so that each pair of rows shares its gate rail and each pair of pairs its source rail and well.

Each finger's source strip is tied by via1 and via2 to a Metal3 band of VDD, and each drain strip to a band of VOUT, one band of each in every row. An M8 finger takes a short Metal1 link from its drain to the gate rail instead. Twenty-one vertical straps, alternately VDD and VOUT, stack Metal4, Metal5 and TopMetal1 over the array and carry the bands to the TopMetal2 buses below it. The gate rails join on a Metal2 collector at the array's left edge, which reaches vg's track in the channel above the array.

The 10 mA path
--------------

The table gives the estimate of the resistance from the VDD pin through MP to the VOUT pin, for the finger farthest from the pins. It uses the kit's typical sheet and via resistances from its Magic extraction file (Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018 and TopMetal2 0.011 Ohm a square, 9 Ohm a cut of via1 to via4, 2.2 Ohm a TopVia1 and 1.1 Ohm a TopVia2) and the cut counts of the GDS of this landing.

.. list-table:: Resistance of each side, in mOhm
   :header-rows: 1

   * - part
     - how it counts
     - VDD side
     - VOUT side
   * - TopMetal2 bus, 12 um tall
     - from the pin to the array (20.5 um for VDD, 5.5 um for VOUT), then half of the 76.5 um along it
     - 54
     - 40
   * - TopVia2
     - 5 cuts under each strap, 11 VDD and 10 VOUT straps
     - 20
     - 22
   * - straps
     - TopMetal1, Metal5 and Metal4 in parallel over half the array's height
     - 20
     - 22
   * - strap lead
     - TopMetal1 alone from the array down to the bus, 22 um for VOUT past the VDD bus
     - 2
     - 20
   * - via3, via4 and TopVia1
     - 25, 25 and 4.5 cuts at each crossing of a strap and a row
     - 18
     - 20
   * - Metal3 band
     - 3.6 um either side of a strap, 4.1 um wide
     - 1
     - 1
   * - via1, via2 and the strips
     - about 4 cuts of each per strip, 300 fingers in parallel
     - 18
     - 18
   * - total
     -
     - 133
     - 143

The whole path is therefore about 0.28 Ohm, under the budget of 0.5 Ohm for the 10 mA path. The estimate is rough. It adds the far end of each bus to the top of the straps, so the average finger sees less.

R1 senses VOUT on a wire of its own. Its Metal5 spine joins the VOUT bus at the bus's left end, under the VOUT pin, and no current of MP flows in it.

Wiring the rows
---------------

Each row holds cells of one kind of well, placed left to right and wrapped at 90 um. Cells of one kind abut where their rails carry the same nets, and otherwise stand 2.5 um apart. The tiler reads each leaf cell's ports from its ``.mag`` file. A port that spans the whole cell is a rail, which abutted cells share, and gets one wire at the left end of its run. Every other port gets a Metal3 wire of its own, dropped on it with a via stack and run up into the channel, where it meets the Metal4 track of its net. A net that appears in more than one row, or is a port, runs to a Metal5 spine at the left. The zero capacitor's Metal5 plate joins the VOUT spine and its TopMetal1 plate the FB spine.

.. list-table:: Ports of ldo_core
   :header-rows: 1

   * - port
     - layer
     - place
   * - VDD
     - TopMetal2
     - left end of the upper bus
   * - VOUT
     - TopMetal2
     - left end of the lower bus
   * - VSS, VREF, IBIAS, FB, EAIN
     - Metal5
     - lowest end of the net's spine

Every cell carries its own substrate or well tie, so every device has a tie within the cell, and all substrate ties are on VSS.

Sign-off of the layout
----------------------

``ldo_core`` and ``ldo`` pass the drc, lvs and pex items of ``signoff run signoff/ldo.toml``, as do the nine leaf cells, and the LEF of ``ldo`` passes the lef item. LVS matches 547 MOS devices, 10 rppd units and 12 cap_cmim units with the seven ports. The netlist that LVS compares carries the two end dummies of every mirror pair, so the schematic's figures include their junctions.

Extraction with resistance
--------------------------

One extraction of ``ldo_core`` with ``parasitics = "rc"`` by ``signoff extract``, on one core, gave the figures below. The timing runs used the loop bench at tt, 27 C, 10 mA and 10 mOhm, and the short load step of 50 us at tt, 27 C and 10 mOhm, each in ngspice with one thread, once on the schematic and once with the extracted core in its place.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - devices in the extracted netlist
     - 569 (547 MOS, 22 passive), with 17,000 resistors and 556 capacitors on 2,433 nodes
   * - time of the extraction
     - 12.0 s
   * - one loop .ac run, schematic
     - 3.7 s
   * - one loop .ac run, extracted
     - 27.6 s, 7.5 times the schematic
   * - one 50 us load step, schematic
     - 22.7 s
   * - one 50 us load step, extracted core
     - 285 s, 12.6 times the schematic

The loop of the core extracted with resistance has 75.4 degrees of phase margin at that item, against 84.2 degrees on the schematic and 68.4 degrees with capacitance only, so the wiring's resistance moves the crossover.

The rows need about 320 .ac runs and 70 transients. At these times that is about 8,800 s of .ac and 20,000 s of transient, some 8 hours on one core and 4 hours on two, far over the hour that CI has. The rows in CI therefore run on the extraction with capacitance only, as the sign-off results explain.
