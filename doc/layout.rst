Layout guide
============

``ldo_core`` is tiled from the leaf cells by a Magic Tcl script, from the counts that the sizing chose. This page shows the floor plan, tells you how the tiling runs and what it refuses, how the nets are wired, and how the layout is extracted for the rows.

The floor plan
--------------

.. image:: ldo_core.png
   :alt: ldo_core as tiled from the sizing of designs/ldo.tcl

From the bottom, the core holds the two TopMetal2 buses of the 10 mA path, the pass array with M8 at its centre, the rows of the amplifier, the divider and the block of the zero capacitor. The signal nets run on Metal5 spines at the left edge, and each row has a channel of Metal4 tracks above it. The picture and the table come from ``make layout`` and ``make picture`` on the build of commit 697f73b, with the design that ``ladex size`` chose from ``designs/ldo.tcl`` (MP of 240 fingers, M8 of 10, K of 30, a pair of 12 units, CZ of 2 units).

.. list-table:: Blocks
   :header-rows: 1

   * - block
     - contents
     - area
   * - pass array
     - 250 pass fingers in 5 rows of 50, M8's 10 fingers at the centre of the middle row
     - 4350 um2
   * - pair
     - 12 mirror_pair_n, M1 and M2 in each, in two rows
     - 559 um2
   * - bias_n
     - 11 mirror_pair_n for MB, M0, Ibleed1, the reference and the minimum load, in two rows
     - 512 um2
   * - third
     - 31 third_finger (M6 in the middle of the M7 fingers), two short_nmos and the clamp_stack, in three rows
     - 168 um2
   * - load
     - 12 mirror_pair_p, M3 and M4 in each, in two rows
     - 594 um2
   * - bias_p
     - 3 mirror_pair_p for the pb reference, Ibleed2 and the clamp's pull-up
     - 149 um2
   * - second
     - 27 short_pmos, M5 and the clamp's three switches, in two rows
     - 210 um2
   * - divider
     - 15 rppd_unit, R1 and R2 interleaved in one row
     - 633 um2
   * - zero capacitor
     - 2 cmim_unit in one row
     - 899 um2
   * - ldo_core
     - the outline, 104.3 um by 270.8 um
     - 28242 um2

The outline is 71% of the 0.04 mm2 that the specification allows. The pass array takes 15% of it and the zero capacitor 3%. Most of the rest is the channels, the wide wiring of the ground and the space right of the shorter rows. An array of an odd number of rows ends in a gate rail of its own, whose join to the collector is drawn no wider than the rail, since a wider join comes within 0.18 um of the first finger's source strip.

Building the layout
-------------------

You run ``make layout``. It runs ``ladex layout``, which runs two Magic scripts. ``layout/tile_core.tcl`` reads ``build/ldo/layout.tcl`` and writes ``build/layout/ldo_core.mag`` and ``build/gds/ldo_core.gds``. ``layout/tile_top.tcl`` places the core in ``ldo``, joins FB to EAIN, brings the ports to the outline and writes ``build/layout/ldo.mag``, ``build/gds/ldo.gds`` and the LEF view ``build/lef/ldo.lef``. Both scripts write into a scratch folder, and ``ladex layout`` moves the views to these names only when both succeeded, ``ldo_core.mag`` last, since make takes it as the target. ``ladex netlist`` writes ``layout.tcl`` with every count the tiling needs, so a new sizing gives a new layout with no edit. The floor plan itself is computed in ``ladex/floorplan.tcl``, which the netlist writer shares, so that the dummies of the mirror pairs in the netlist are the ones the layout draws. ``make picture`` writes ``doc/ldo_core.png`` from the GDS with ``layout/picture.py``.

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

``ldo`` holds the core, a TopMetal1 strap from the lowest end of the EAIN spine to the lowest end of the FB spine, and the stubs that bring the ports to the outline. The strap runs over the other spines where no TopMetal1 lies. VDD and VOUT are labelled over the core's own ports, at the left ends of the two TopMetal2 buses. VREF and IBIAS each run their lowest Metal4 track on to the left edge, under the spines to their left. VSS leaves on a TopMetal1 stub 6 um high, which lies over the ground's spine one TopMetal1 spacing above the strap and joins the spine through an array of TopVia1. The ground takes TopMetal1 rather than Metal4 because each of the ground's tracks joins its spine through a single via4.

.. list-table:: Ports of ldo
   :header-rows: 1

   * - port
     - layer
     - where
   * - VDD
     - TopMetal2
     - left edge, at the left end of the VDD bus
   * - VOUT
     - TopMetal2
     - bottom edge, at the left end of the VOUT bus
   * - VSS
     - TopMetal1
     - left edge, on the stub over the ground's spine
   * - VREF, IBIAS
     - Metal4
     - left edge, on the net's lowest track

Magic writes the LEF with ``lef write -hide``, which obstructs each layer over the extent of its metal and leaves a ring of one spacing around each pin. Every pin touches the outline, so a router reaches it from outside on the pin's own layer. The committed ``lef/ldo.lef`` is a copy of the built one, and the sign-off compares the two on every run. After a change to the layout you copy ``build/lef/ldo.lef`` over it.

``ladex access`` reads a LEF view and the kit's technology LEF, and looks for a free path from each pin to the outline. It grows every obstruction and every other pin by the layer's least spacing and half its least width, so that what stays free is where a wire's centre line may run, and it lets a path change layer wherever both layers are free. It prints where each pin's path leaves the outline, and fails when a pin has none. ``make test`` runs it on ``build/lef/ldo.lef``.

.. list-table:: Options of ``ladex access``
   :header-rows: 1

   * - option
     - default
     - what it gives
   * - ``-lef FILE``
     - ``build/lef/ldo.lef``
     - the view to check
   * - ``-tech FILE``
     - the kit's ``sg13g2_tech.lef``
     - the layer stack, with each routing layer's width and spacing

The pass array
--------------

The array holds MP and M8 as one grid of pass fingers. ``ladex netlist`` chooses its rows as the squarest grid that divides the fingers evenly and lets M8 sit symmetrically, and writes it as ``mp_rows``. M8 sits in the middle row as one block centred on the vertical centre line, or, with an even number of rows, half in each of the two middle rows. Every other row is flipped, so that each pair of rows shares its gate rail and each pair of pairs its source rail and well.

Each finger's source strip is tied by via1 and via2 to a Metal3 band of VDD, and each drain strip to a band of VOUT, one band of each in every row. An M8 finger takes a short Metal1 link from its drain to the gate rail instead. Twenty-one vertical straps, alternately VDD and VOUT, stack Metal4, Metal5 and TopMetal1 over the array and carry the bands to the TopMetal2 buses below it. The two buses stand 5 um apart, the space that TopMetal2 needs beside a line wider than 5 um over a run of more than 50 um (TM2.bR). The kit's deck does not flag a smaller space between these buses, so test layout-4.1 of ``make test`` measures the space in the GDS of both cells. The gate rails join on a Metal2 collector at the array's left edge, which reaches vg's track in the channel above the array.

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
     - from the pin to the array (26.5 um for VDD, 6.4 um for VOUT), then half of the 76.5 um along it
     - 59
     - 41
   * - TopVia2
     - 5 cuts under each strap, 11 VDD and 10 VOUT straps
     - 20
     - 22
   * - straps
     - TopMetal1, Metal5 and Metal4 in parallel over half the array's height
     - 20
     - 22
   * - strap lead
     - TopMetal1 alone from the array down to the bus, 25 um for VOUT past the VDD bus
     - 2
     - 23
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
     - 138
     - 147

The whole path is therefore about 0.29 Ohm, under the budget of 0.5 Ohm for the 10 mA path. The estimate is rough. It adds the far end of each bus to the top of the straps, so the average finger sees less.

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

Most tracks and spines are 0.3 um wide. The nets that carry current are wider, as the table shows.

.. list-table:: Wide wiring
   :header-rows: 1

   * - net
     - track
     - spine
     - why
   * - VSS
     - 2.0 um
     - 2.0 um
     - it returns the third stage's current, up to 0.2 mA at full load, and a thin return degenerates M7
   * - vg
     - 1.0 um
     - 2.0 um
     - it carries M8's current from M7 to the gate rails, and its resistance moves the rejection at 1 MHz
   * - VDD, VOUT
     - 0.3 um
     - 2.0 um
     - the divider's current flows in R1's VOUT spine, and a drop along a thin spine moves the regulated VOUT

The gate rails of the pass array join on a Metal2 collector 1 um wide.

Every cell carries its own substrate or well tie, so every device has a tie within the cell, and all substrate ties are on VSS.

Sign-off of the layout
----------------------

``ldo_core`` and ``ldo`` pass the drc, lvs and pex items of ``signoff run signoff/ldo.toml``, as do the nine leaf cells, and the LEF of ``ldo`` passes the lef item. LVS matches 547 MOS devices, 10 rppd units and 12 cap_cmim units with the seven ports. The netlist that LVS compares carries the two end dummies of every mirror pair, so the schematic's figures include their junctions.

Extraction with resistance
--------------------------

The rows run on an extraction of the project's own, which ``make extraction`` writes into ``build/reduced/``. It first extracts ``ldo_core`` and ``ldo`` with Magic's full resistance through ``signoff extract``, and then ``ladex extraction`` reduces the network.

* It takes the 306 pass fingers out and lays in 124 devices, each the fingers of one row that share their nearest VDD and VOUT straps, with a resistor network of the array's bands, straps, vias and buses computed from the floor plan and the kit's typical sheet and via resistances.
* It keeps Magic's network on VSS, on VOUT and on the nets of the divider and the zero capacitor. The third stage's current on VSS degenerates M7, the divider's current on VOUT sets the output, and the wiring of FB shapes the rejection near 1 MHz.
* It joins the pieces of every other net, VDD and the amplifier's nodes among them, into one node each, with their capacitance kept.

signoff's ``extracted`` setting points each cell at the result, and signoff checks that it matches the schematic. An empty ``core_extracted`` and ``ldo_extracted`` with ``wiring=rc``, given to signoff with ``-D``, run Magic's full extraction instead.

.. list-table:: Extractions of the core, on one core
   :header-rows: 1

   * - figure
     - full extraction
     - reduced extraction
   * - resistors
     - 16,703 in ``build/extracted/ldo_core.spice``, which ``make extraction`` writes
     - 5,199 of Magic's kept and 1,156 laid in, as ``make extraction`` prints
   * - time to write
     - 12.0 s for ldo_core
     - about 1 s more for both cells
   * - one loop .ac run
     - 27.6 s against 3.7 s on the schematic, on an idle machine
     - 9.3 s against 5.6 s on the schematic, on a busy machine
   * - one 50 us load step of ldo
     - 285 s against 22.7 s on the schematic, on an idle machine
     - 58.5 s against 30.0 s on the schematic, on a busy machine

``make compare-extraction`` runs ``ladex compare``, which runs the psr and loop benches through ``signoff sim`` once on the reduced extraction and once on the full one at five items. At each item it holds the figures that decide the row within 1 dB of rejection, 2 degrees of phase margin and 1 mV of VOUT, writes ``build/compare/report.txt`` and fails when a figure misses. It runs outside CI, and the sign-off results give its figures.

.. list-table::
   :header-rows: 1

   * - item
     - corner and operating point
     - figures compared
   * - typical
     - tt, 27 C, 10 mA, 10 mOhm
     - rejection at DC and 1 MHz, phase margin, VOUT
   * - pm_least
     - ff, -40 C, no load, 10 mOhm
     - phase margin
   * - psr_dc_least
     - ss, 125 C, 10 mA, 10 mOhm
     - rejection at DC, VOUT
   * - psr_2m_least
     - ss, -40 C, 10 mA, 100 mOhm
     - rejection at 2 MHz, VOUT
   * - psr_10m_least
     - ff, -40 C, 10 mA, 100 mOhm
     - rejection at 10 MHz, VOUT
