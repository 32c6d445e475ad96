==========================
eletia corner crossings
==========================

The locked corners pair slow transistors with the low supply and wcs
passives, and fast transistors with the high supply and bcs passives. The
specification's ranges also allow the crossings below, which each block's
shortest bench ran once, outside CI, on the design of this release with the
MEPR extracted from its layout. Every figure comes from
``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0``
(run ``build/cross_rev``), which judges the printed figures by the locked
rows. ``benches/crossings.toml`` includes the main configuration and adds the
crossings as corners.

1. Crossings
============

The crossings are defined as follows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Passives
   * - slow_cold_high
     - ss
     - 3.6
     - -40
     - wcs
   * - fast_hot_low
     - ff
     - 3.0
     - 85
     - bcs
   * - fast_cold
     - ff
     - 3.6
     - -40
     - bcs
   * - fast_cold_low
     - ff
     - 3.0
     - -40
     - bcs
   * - slow_bcs_hot
     - ss
     - 3.0
     - 85
     - bcs
   * - slow_bcs_cold
     - ss
     - 3.0
     - -40
     - bcs
   * - fast_wcs
     - ff
     - 3.6
     - 85
     - wcs

2. Results
==========

CROSSING_RESULTS

3. Cases found at the crossings
===============================

Four cases were found. The first two were mended, and the mended design is
the one of the table above.

3.1 Start-up at slow_cold_high
------------------------------
The start-up figure read 138.4 us against the limit of 100 us (run
``build/sim_cross1``, before the mend). The references had settled by
83 us, but each time ``vint`` swung between its rails during the loop's own
start, the differentiator's output stage kicked its bias line ``nbias_diff``
by up to 17 mV for a fraction of a microsecond, beyond the 0.5 % the figure
allows. The line's capacitor ``XCLD`` at the reference is now 6 pF in place of
2 pF, and the figure reads 83.3 us there (run ``build/sim_fix_startup``). The
case is kept as the own row ``startup_high_supply``, which runs the start-up
bench at 3.6 V at every locked corner. At fast_cold a kick of 5.9 mV still
sets the figure, at 92.0 us.

3.2 Supply rejection at every crossing
--------------------------------------
``out`` followed ``vdd`` at -32.6 to -34.8 dB at 100 kHz at every crossing
(run ``build/sim_cross1``), and at -33.9 dB at tt. The ``vdd`` rail of the
drawn MEPR coupled ripple into the chain. The rail was removed from the
columns (eletia design failures and fixes, section 3.5).

3.3 No operating point at slow_bcs_hot
--------------------------------------
At slow_bcs_hot ngspice finds no operating point for the TIA at 1 uA: gmin
stepping, source stepping and the transient fallback fail, or the fallback
ends in the reference's zero-current state. The ``ac``, ``noise`` and
``psrr`` benches at 1 uA therefore give no figure there, and the start-up
bench, whose target is an operating point, fails its comparison. Nodesets on
the bias nodes, and a hand run with 2000 iterations and 200 gmin and source
steps, did not help. The start-up transient itself shows the TIA working at
this crossing: the bias lines reach 0.985 V and ``vin`` 1.333 V within
100 us, and the loop settles with ``vint`` at ``vmid``. The case is listed
here and not mended.

3.4 Reference at fast_hot_low
-----------------------------
``vin`` follows the Vgs of the reference and is lowest at fast and hot,
1.149 V at 3.0 V (``ac`` operating point, run ``build/cross_rev``), below the 1.2 V that the plan gave the MEPR gates as
headroom. The MEPR chord and every row at that crossing still hold (table
above).
