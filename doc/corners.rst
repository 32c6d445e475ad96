==========================
eletia corner crossings
==========================

The locked corners pair slow transistors with the low supply and wcs
passives, and fast transistors with the high supply and bcs passives. The
specification's ranges also allow the crossings below, which each block's
shortest bench ran once, outside CI, on the design of this release with the
MEPR extracted from its layout. Every figure comes from
``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0``
(run ``build/cross_final``), which judges the printed figures by the locked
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

CROSSING_CASES
