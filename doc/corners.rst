==========================
eletia corner crossings
==========================

The locked corners pair slow transistors with the low supply and wcs
passives, and fast transistors with the high supply and bcs passives. The
specification's ranges also allow the crossings below, which each block's
shortest bench ran once, outside CI, on the design of this release with the
MEPR extracted from its layout. Every figure comes from
``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0``
(runs ``build/cross_rev`` for ``ac`` and ``noise`` and ``build/cross_rev2``
for the rest, on commit cf6cfb9), which judges the printed figures by the
locked rows. Every figure at every crossing meets its row, but for the runs at
slow_bcs_hot that give no value. ``benches/crossings.toml`` includes the main configuration and adds the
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

The table gives each crossing's figures, worst of 0 and 1 uA where a row
runs at both, and the chord at -40, 27 and 85 C. "no value" marks a run in
which ngspice found no operating point (section 3.3).

.. list-table::
   :header-rows: 1

   * - Crossing
     - pm int / diff / servo (deg)
     - startup (us)
     - chord -40 / 27 / 85 C (V)
     - zt_100k (MOhm)
     - f_high (MHz)
     - f_low (kHz)
     - peak (dB)
     - noise (fA/rtHz)
     - supply at 100 kHz (dB)
   * - slow_cold_high
     - 68.3 / 107.8 / 85.3
     - 83.3
     - 0.452 / 0.509 / 0.573
     - 1.09 to 1.11
     - 1.36 to 1.4
     - 1.39
     - 0.058 to 0.093
     - 210
     - -61.1
   * - fast_hot_low
     - 64.7 / 90.9 / 84.4
     - 55.4
     - 0.386 / 0.450 / 0.514
     - 0.912 to 0.92
     - 1.76 to 1.79
     - 1.95
     - 0.026 to 0.029
     - 253
     - -60.0
   * - fast_cold
     - 68.1 / 98.9 / 84.5
     - 87.8
     - 0.386 / 0.450 / 0.514
     - 0.898 to 0.91
     - 1.91 to 1.97
     - 2.28
     - 0.025 to 0.025
     - 227
     - -52.3
   * - fast_cold_low
     - 68.1 / 98.5 / 84.5
     - 58.8
     - 0.386 / 0.450 / 0.514
     - 0.898 to 0.91
     - 1.91 to 1.97
     - 2.29
     - 0.025 to 0.025
     - 227
     - -51.5
   * - slow_bcs_hot
     - 66.9 / no value / 84.3
     - 57.9
     - 0.452 / 0.509 / 0.573
     - 0.92 (1 uA: no value)
     - 1.8 (1 uA: no value)
     - no value
     - 0.027 (1 uA: no value)
     - no value
     - no value
   * - slow_bcs_cold
     - 69.1 / 100.4 / 84.4
     - 59.2
     - 0.452 / 0.509 / 0.573
     - 0.896 to 0.909
     - 1.94 to 2
     - 1.72
     - 0.024 to 0.024
     - 216
     - -56.1
   * - fast_wcs
     - 65.5 / 95.4 / 85.5
     - 83.6
     - 0.386 / 0.451 / 0.514
     - 1.11 to 1.12
     - 1.26 to 1.28
     - 1.56
     - 0.065 to 0.097
     - 248
     - -54.9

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
2 pF, and the figure reads 83.3 us there (run ``build/cross_rev2``). The
case is kept as the own row ``startup_high_supply``, which runs the start-up
bench at 3.6 V at every locked corner. At fast_cold a smaller kick still
sets the figure, at 87.8 us.

3.2 Supply rejection at every crossing
--------------------------------------
``out`` followed ``vdd`` at -32.6 to -34.8 dB at 100 kHz at every crossing
(run ``build/sim_cross1``), and at -33.9 dB at tt. The ``vdd`` rail of the
drawn MEPR coupled ripple into the chain. The rail was removed from the
columns (eletia design failures and fixes, section 3.5).

3.3 No operating point at slow_bcs_hot
--------------------------------------
At slow_bcs_hot ngspice finds no operating point for the TIA at 1 uA: gmin
stepping, source stepping and the transient fallback fail. The ``ac``,
``noise`` and ``psrr`` benches at 1 uA and ``stab_differentiator`` therefore
give no figure there. Nodesets on the bias nodes, and a hand run with 2000
iterations and 200 gmin and source steps, did not help. The same crossing
works in every transient and at 0 uA: the start-up bench reads 57.9 us with
its target operating point found, ``ac`` at 0 uA gives 0.92 MOhm and
1.80 MHz, and ``stab_integrator`` and ``stab_servo`` give 66.9 and 84.3 deg.
The case is listed here and not mended.

3.4 Reference at fast_hot_low
-----------------------------
``vin`` follows the Vgs of the reference and is lowest at fast and hot,
1.149 V at 3.0 V (``ac`` operating point, run ``build/cross_rev``), below the 1.2 V that the plan gave the MEPR gates as
headroom. The MEPR chord and every row at that crossing still hold (table
above).
