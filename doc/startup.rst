Start-up and the bias-loss clamp
================================

The regulator takes its bias, 2 uA into IBIAS, from outside. This page tells you what the regulator does while that bias is missing or late, how the clamp keeps MP off until the amplifier is biased, and how the start-up bench shows it.

Why a clamp
-----------

Without the bias the tail current M0 is off, so v1 falls, M5 turns fully on and drives n2 high, and M7 sinks far more than its biased current from vg. MP then turns on with no loop to control it, and VOUT rises toward VDD. Only the divider would discharge the 1 uF afterwards.

There are three places to stop this chain.

- A pull-up on vg alone must beat a fully-on M7, which is far stronger than any device sized like a bias unit.
- A pull-down on n2 must sink what a fully-on M5 gives, many times its biased current.
- A pull-up on v1 turns M5 off at the start of the chain. It only has to beat the leakage of the unbiased first stage.

The clamp therefore pulls v1 to VDD, which turns M5 off and lets n2 and M7 fall, and holds vg at VDD as well, so that MP stays off whatever M7 leaks. A third switch empties VOUT, since MP itself still leaks several microamperes at ff and 125 C with its gate at VDD, which the divider alone would turn into a few hundred millivolts at VOUT.

The clamp
---------

The clamp senses the bias at pb, the gate node of the pMOS bias mirror. With the bias flowing, pb sits the VSG of that mirror's diode under VDD. Without it nothing pulls pb down, and it rises toward VDD, to between 1.00 and 1.06 V at the five corner sets in the sizing report.

.. list-table::
   :header-rows: 1

   * - device
     - geometry
     - role
   * - MCP
     - ``clamp_pullup_units`` pMOS mirror units, gate pb
     - pulls cg up to VDD while the bias flows
   * - MCN
     - ``clamp_stack`` nMOS in series, 0.15 um by 10 um each, gate pb
     - pulls cg down, weakly, so that it wins only once MCP has no current
   * - MCIP, MCIN
     - pMOS and nMOS of 2 um by 0.5 um, gates at cg
     - invert cg into cn
   * - MCV
     - pMOS of 2 um by 0.5 um from VDD to v1, gate cg
     - holds v1 at VDD, so M5 is off
   * - MCG
     - pMOS of 2 um by 0.5 um from VDD to vg, gate cg
     - holds vg at VDD, so MP is off
   * - MCO
     - nMOS of 2 um by 0.5 um from VOUT to VSS, gate cn
     - empties VOUT of MP's leakage

While the bias flows, cg sits close to VDD, within the 0.1 V that the sizing holds at every corner set, every switch is off, and the clamp draws only the current of the weak stack. When the bias goes, MCP loses its current, the stack pulls cg to VSS, and all three switches turn on.

Sizing the clamp
----------------

``ladex size`` solves the clamp from the tables at every corner set, with the bias present and without it, and refuses a clamp that breaks one of these rules.

.. list-table::
   :header-rows: 1

   * - rule
     - row named
   * - With the bias present, cg lies within 0.1 V of VDD, so the switches are off.
     - vout_low
   * - With the bias present, the clamp draws at most ``clamp_iq_max``, 2 uA.
     - iq
   * - Without the bias, the stack sinks more with cg at 0.1 V than MCP then sources, so cg falls under 0.1 V.
     - vout_nobias

The sizing report lists the clamp's current per corner set, from 0.20 uA at ss to 0.62 uA at ff, -40 C, and the two currents without bias. The narrowest case is ff, 125 C, where MBN's leakage still lets MCP source 0.10 uA against the stack's 0.15 uA. Test size-8.3 compares the clamp's current at tt_27 and ff_125 with the netlist's operating point in ngspice.

The start-up bench
------------------

``benches/startup.sp`` ramps VDD from 0 to 1.2 V in 10 us at no load, with 1 uF and 10 mOhm at VOUT. It runs the start-up twice, first with the bias arriving 20 us after the supply starts and then with the bias present from the start, and prints for each the highest output, ``vout_peak_v``, and the time from the supply's first rise until VOUT stays within 1% of its final value, ``t_settle_us``. A bench of its own, ``benches/nobias.sp``, holds the regulator at its operating point without bias and prints ``vout_nobias_v``, so that the row does not spend two transients on one operating point.

.. list-table::
   :header-rows: 1

   * - form
     - bias late by
     - window
     - where it runs
   * - short
     - 20 us
     - 50 us, 20 ns largest step
     - the whole sign-off run, rows startup_peak and vout_nobias
   * - full
     - 50 us and 1 ms
     - 150 us and 1.2 ms
     - ``make datasheet-runs``, on the schematic and outside CI

The bias reaches the regulator through ``ldo_stimulus`` in ``benches/stimulus.inc``, whose parameters ``bias`` and ``bias_late`` the start-up bench sets. Every other bench uses the same stimulus with the bias present.

``vout_nobias`` is a row of ``signoff/ldo.toml`` itself, beside the rows of the specification. It holds VOUT without bias at 0.1 V or less at every corner and temperature.

Results
-------

The sign-off judges startup_peak and vout_nobias on the extracted netlists at every corner, and vout_nobias at every temperature too. The sign-off results give the worst figure of each with its item.

The plot shows a late-bias start-up at ss and 125 C on the schematic, from the run ``signoff sim signoff/ldo.toml startup --schematic --corner ss --at temp=125`` that ``make datasheet-runs`` keeps. Until the bias arrives at 20 us, cg stays at VSS, v1 and vg follow VDD, n2 stays low and VOUT stays near 0 V. Once the bias flows, cg rises to VDD, the switches open, and the loop brings VOUT up to 1.0 V, limited by how fast MP can charge the 1 uF.

.. image:: startup_nodes.png

With the bias present the clamp's switches are off, and only their leakage reaches the rows of the specification. It matters most for vout_high at ff and 125 C, where MCO's leakage adds to the minimum load and pulls VOUT down.
