=================
eletia datasheet
=================

1. Description
==============

eletia is a photocurrent front end in IHP SG13G2. An integrator-differentiator
transimpedance amplifier turns the current of a 5 pF photodiode into a voltage
with a flat transimpedance of Rd Cd / Ci = 1 MOhm between about 1.5 kHz and
1.5 MHz. A DC servo returns the photodiode's ambient current, up to 1 uA,
through a 16-element multi-element pseudo-resistor (MEPR), whose pseudo
current mirror sets its resistance from one tuning current. A chain of N
elements in weak inversion makes a shot noise of 2qI/N, so the ambient current
costs far less noise than a resistor of the same DC drop would.

Every MOS device is sg13_hv, resistors are rppd and capacitors cap_cmim. The
MEPR is drawn in Magic and simulated as extracted from its layout. The other
blocks are schematics with estimated wire loads.

The block diagram is given below.

::

                 Ci 1.5 pF
              +----||-----+
              |           |
     in ------+--[ota_int]+-- vint --+--[diff_amp]--------------- out
     (5 pF    |  (inp=vin)|          |   Cd 6 pF, Rd 250 kOhm
      source) |           |          |
              |           |          +--[servo_filter]-- outdc
              +--[ mepr ]-+---------------------------+
               16 elements, itune

     [bias]  vin, vmid = vin + 0.2 V, three 10 uA bias lines, the gate
             line that the DAC mirrors into a line of its own, start-up
     [tune_dac]  code7..code0 --> itune, trimmed once per die

The photodiode draws its current out of ``in``. The folded-cascode OTA
integrates it on Ci, so ``vint`` rises. The two-stage differentiator turns
``vint`` back into a flat transimpedance, and ``out`` falls by Zt times the
current. The servo filter, a unity inverter followed by an integrator with
gamma = C1/C2 = 64 and a zero from the pseudo-resistor Ra, drives ``outdc`` so
that the MEPR supplies the DC current and ``vint`` returns to ``vmid``. Its
integrator OTA drives ``outdc`` through a source follower, so that the MEPR's
DC current no longer sets its input offset. A slew path, off inside a dead zone of
``in`` about ``vin``, brings the loop back from an overload with a bounded
current, and a clamp keeps ``outdc`` inside its window during a long flash.

2. Pins
=======

The pins of the top level ``tia`` are listed below.

=============  =========  ========================================================
Pin            Direction  Function
=============  =========  ========================================================
``vdd``        supply     3.0 to 3.6 V
``vss``        supply     ground and substrate
``in``         input      photodiode cathode, held at ``vin`` (about 1.25 V)
``itune``      input      MEPR and Ra tuning current, 0.25 uA into the pin
``out``        output     signal, quiescent at ``vmid``, falls with photocurrent
``outdc``      output     servo output, ``vin`` plus the MEPR chord
``pbias_dac``  output     gate line of the bias core, mirrored by the tuning DAC
=============  =========  ========================================================

3. Operating conditions
=======================

Every figure of this datasheet holds under the conditions below unless its
section narrows them. The four corners of the tables are tt (typical, 3.3 V,
27 C), slow (ss, 3.0 V, -40 C, wcs passives), slow_hot (ss, 3.0 V, 85 C, wcs
passives) and fast (ff, 3.6 V, 85 C, bcs passives).

=========================  =================================================
Condition                  Value
=========================  =================================================
Supply                     3.0 to 3.6 V
Temperature                -40 to 85 C
Tuning current             0.25 uA from a source on ``vdd``, at every corner
Source                     5 pF photodiode with its junction
DC input current           0 to 1 uA
Load                       5 pF on ``out``, 2 pF on ``outdc``
=========================  =================================================

4. Electrical characteristics
=============================

The table gives every row of the specification and the project's own rows,
with the smallest, typical and largest figure over the corners that the row
names, or over its mismatch samples. It is written by ``eletia/datasheet.py``
from the release run, ``signoff run signoff/eletia.toml --release`` on a
clean clone of commit 49a569c, made after ``.ci/run`` had passed there with an
empty HOME. It ended with SIGNOFF PASS, as did ``signoff run
signoff/mepr.toml --release`` on the same clone. Every figure comes from ngspice
on the schematic netlists with the MEPR extracted from its layout, except
``model_noise``, which compares the model with that netlist. A row at 0 and
1 uA, or at three temperatures, gives every combination in its range.

.. include:: datasheet_characteristics.rst

The rows that stand open are listed in ``signoff/pending`` with their reason.
No row of the specification and no row of the project's own stands open
there. The pending list holds the CI time of the design review's case S16,
the schematic MEPR's runs at the corners other than tt, and the parts of the
later work that are not built yet: the register logic, the level shifters,
the second channel and the drawn integrator and DAC. The stretch row
``dc_range`` (2 uA at 3.0 V) is met with the bench's tuning current doubled
at 2 uA, as the 2 uA code of the DAC does on chip (section 12), and
``noise_100k_typical`` (180 fA/rtHz) is missed.

5. Transimpedance
=================

The transimpedance against frequency at 1 uA is shown below for the four
corners (ac bench, ``make plots`` at commit 192336a, whose circuits and benches
are those of the sign-off run of section 4). The band edges and the flat value at
100 kHz are the rows ``f_low``, ``f_high`` and ``zt_100k`` of section 4.

.. image:: zt.png

6. Input noise
==============

Input noise against frequency at tt, with 0 and 1 uA of DC current, is shown
below (noise bench, ``make plots`` at commit 192336a). By the model's terms at tt, the MEPR
dominates from about 30 to 300 kHz. Below that the terms of the OTA, of the
servo and of the differentiator's opamp rise and take over, and above it the
OTA's noise on Cp + Ci and the thermal noise of Rs rise with frequency. The model gives 2990 fA/rtHz at 1 kHz
and 550 fA/rtHz at 1 MHz (``make records`` at commit d1d7987, run
``build/records/model``) against 3130 and 735 from ``.noise`` (``make plots``,
run ``build/plots/noise``).

.. image:: noise.png

The model of section 11 splits the noise at 100 kHz with 1 uA by source. The
table gives each term in fA/rtHz, the model's total, the transistors' own
figure from ``.noise`` on the whole TIA and the model's error, from the
``model`` runs of the sign-off run of section 4.

.. include:: datasheet_noise.rst

Input noise at 100 kHz against DC current is shown below, from the model
(lines) and from ``.noise`` on the transistors at 0, 0.3 and 1 uA (dots). The
figures are in ``noise_current.csv`` beside this document, from ``make
records`` at commit e43eaec (runs ``build/records/model`` and
``build/records/noise``). The noise bench now starts from a sweep of the
photocurrent wherever it has a DC current, so the point at 0.3 uA at slow,
which fell back to a transient operating point before, is in the record. The
transistors give 276, 264 and 237 fA/rtHz at 0, 0.3 and 1 uA at tt, and 296
fA/rtHz at 0 uA at fast, the highest of the record. The model reads 0.4 to 5.5 %
above the transistors over the whole range, and every corner meets the noise
limit at 1 uA.

.. image:: noise_current.png

7. Supply rejection
===================

``vin`` and ``vmid`` are the reference's current in a cascoded resistor string
with a 15 us filter, so they do not follow the supply. The row
``supply_rejection`` of section 4 gives ``out`` per volt of ``vdd`` ripple at
100 kHz with 1 uA (``psrr`` bench). The bench also prints the rejection at
10 kHz and at 1 MHz. At 1 MHz it is poor, and it is printed, not bounded.

8. Recovery after a DC step
===========================

A DC step of the photocurrent drives ``vint`` to its clamp within
microseconds, because the servo is far slower than the integrator. ``in`` then
leaves ``vin``, and once it is past the dead zone of the servo's slew path,
27 to 44 mV over the corners, the path carries up to 64 to 74 nA into the
servo's summing node (``stab_path``, runs ``build/r6``, schematic servo with
the MEPR extracted),
about 14 times Ra's small-signal current, in either step direction. The bound keeps
``vint`` from being thrown into the opposite overload when it leaves the
clamp, and the dead zone keeps the path off while ota_int is linear. An output
clamp holds ``outdc`` below vdd - 0.4 V during a long flash. The rows
``recovery`` and ``recovery_fall`` of section 4 give the time from a 0 to
1 uA and a 1 to 0 uA step with a 10 us edge until ``in`` is within 1 mV of
``vin`` and ``vint`` within 50 mV of ``vmid``, and ``recovery_flash`` the
same after a 5 uA flash of 2 ms on 1 uA. ``settling`` and ``settling_fall``
give the error of ``out`` from 5 ms after the step. The rows
``recovery_overshoot``, ``recovery_fall_overshoot`` and
``recovery_flash_overshoot`` give how far ``vint`` swings past ``vmid`` after
it leaves the clamp, and ``pm_slew_path`` the servo loop's phase margin with
the path at 1, 10 and 100 % of its current. The benches print the slew
(until ``vint`` leaves its overload) and the tail apart; at slow_hot, the
slowest corner, the rising step takes 0.865 ms of slew and 2.08 ms of tail
(``signoff sim signoff/eletia.toml settle --corner slow_hot``, run
``build/r3``, MEPR extracted).

9. Start-up
===========

The reference starts from a supply ramp of 10 us from 0 V. The row
``startup`` gives the time until every bias line, ``vin`` and ``vmid`` are
within 5 % of their working values, ``startup_high_supply`` the same at
3.6 V, and ``startup_slow_ramp`` after a 10 ms ramp. ``startup_loop`` gives
the time until the whole TIA, servo included, has settled. The rows
``startup_loop``, ``startup_loop_mismatch`` and ``startup_loop_dac`` are taken
with no photocurrent. With 1 uA flowing at power-up the loop misses their
3 ms limit, and no row bounds that case.

10. Mismatch
============

Mismatch is drawn with fixed seeds, one instance per matched unit. The rows
``f_low_mismatch`` (20 samples at tt), ``offset_mismatch`` (20 samples at
fast, where the integrator's offset spreads most), ``mepr_chord_mismatch``
(20 samples at slow_hot, where the chord is largest), ``recovery_mismatch``
and ``recovery_fall_mismatch`` (8 samples at slow_hot),
``recovery_flash_mismatch`` (8 samples at fast) and ``startup_loop_mismatch``
(8 samples at slow_hot), each at the corner where its nominal run is slowest,
are in section 4.

11. Model
=========

``eletia/model.py`` is a small-signal model of the TIA. KCL at ``in`` gives
vint / I = A / D, with D = jw(Cp + Ci) + G + A (jw Ci + G H_s), where A is the
OTA's gain, G the MEPR's conductance and H_s the servo's transfer. The
differentiator multiplies by -Zf/Zin closed around its opamp's gain. The input
noise is the root sum of squares of the MEPR's 2qI/N and 4kT G, the OTA's
noise on jw(Cp + Ci) + G, the servo's output noise through G, and the thermal
noise of Zf and Zin and the differentiator opamp's noise referred through the
transfer.

Its parameters come from block runs at the same corner, in the command bench
``model`` (``eletia/characterise.py``): the OTA and the differentiator opamp
as followers for their gain and noise, the OTA's input capacitance open loop,
the servo filter for H_s and its output noise, the differentiator's networks,
Ci and the photodiode for their admittances, and the extracted MEPR for its
chord sweep and admittance. The bench then runs the TIA's own noise deck and
prints the model's error, the row ``model_noise``, which is met at every
corner. The block figures of the sign-off run of section 4 are given below.
The model's band edges and Zt come from the same runs and are printed beside
the rows. Zt agrees within 1 % and the upper cutoff within 2 %, and the lower
cutoff reads 6 to 10 % below the ac bench's.

.. include:: datasheet_parameters.rst

The integrator's swing-limited dynamic range is shown below: the largest sine
input current at each frequency that keeps ``vint`` within its measured swing
(where the gain of a gain-of-ten stage stays above 90 %), in rms, over the rms
input noise between the band edges. It comes from the model (``make records``
at commit e43eaec, run ``build/records/model``, ``dynamic_range.csv``). At
100 kHz it is 60.9 dB at tt and 56.5 dB at fast, where the swing is smallest.

.. image:: dynamic_range.png

12. Tuning DAC and trim
=======================

``tune_dac`` is an 8-bit current DAC that sources the tuning current into
``itune`` from vdd. It mirrors the bias core's gate line ``pbias_dac`` into a
10 uA line of its own, which an NMOS mirror scales to 208 nA into a PMOS
reference diode. A five-transistor buffer with a 1.7 uA tail copies the
reference's gate voltage onto the unit gate line, so that the 30 pF of unit
gates settle within the start-up time. Bits 0 to 3 are made of 1, 2, 4 and 8
instances of a 0.5u/100u PMOS unit, bits 4 to 7 of 1, 2, 4 and 8 instances of
a 16x unit that repeats the same finger 16 times. Each bit's units feed a node
that a PMOS pair steers to ``itune`` or to vss, so that no unit ever turns off,
and an inverter inside the block makes each code pin's complement. The code
pins take vdd logic levels. Code 77 gives 0.25 uA at tt, so the LSB is
0.25 uA / 77, and the power-on code is 77. ``tia_dac`` is the TIA with its
DAC; its pins are those of ``tia`` less ``itune`` and ``pbias_dac``, plus
``code7`` to ``code0``.

The DAC's own figures come from the ``dac`` bench: one dc sweep of the code
from 255 down to 0, each pin driven through 1 kOhm from a source at vdd or
0 V, into the MEPR's tuning input as it loads the DAC at dc, its 16 tuning
diodes. The rows ``dac_lsb``, ``dac_range``, ``dac_nominal``, ``dac_supply``,
``dac_dnl``, ``dac_inl`` and ``dac_monotonic`` are in section 4, the last
three on 20 mismatch samples at each corner. The plot below shows the output
current and the DNL at tt.

.. image:: dac.png

Through the weak-inversion chord of the MEPR, f_low moves 2.3 to 4 times as
much as the tuning current, and the bias line alone is good to about 25 %
(eletia architecture, section 9.1). The code is therefore trimmed once per
die at 27 C and 3.3 V, as a production test would, to the chord of 0.48 V at
1 uA that the bench's 0.25 uA gives at tt, and the 2 uA code to the same
chord with 2 uA flowing, so that I/Is at 2 uA is that of 1 uA. The codes are
then held at the corner's own temperature and supply. The command bench
``trim`` (``eletia/trim.py``) searches both codes on the corner's process and
the sample's mismatch and runs the ac, noise and settle decks at the trimmed
code, ``trim_recover`` the falling step and the flash, ``trim_lowcut`` the
lower cutoff on 20 trimmed mismatch samples at tt, ``code_step`` a one-LSB
write at 1 uA and the change from the 1 uA to the 2 uA code with 2 uA flowing
at slow_hot, and ``startup_dac`` the start-up at the power-on code. Their rows
carry the prefixes ``trim_``, ``code_step_`` and ``range_change_`` in
section 4, and ``dac_noise`` is the DAC's own share of the input noise at
100 kHz with 1 uA, from the noise analysis's device contributions.

The trimmed codes are given below. It comes from the clean-clone CI run of commit 7436020 on a clean clone, as the table of
section 4 does, and sets the trimmed figures beside those with the bench's
0.25 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_hot
     - fast
   * - 1 uA code
     - 76
     - 83
     - 83
     - 68
   * - 2 uA code
     - 173
     - 190
     - 190
     - 156
   * - LSB over the trimmed current (%)
     - 1.32
     - 1.20
     - 1.20
     - 1.47
   * - f_low, trimmed / bench's 0.25 uA (kHz)
     - 1.71 / 1.67
     - 1.74 / 1.40
     - 1.28 / 1.27
     - 1.57 / 1.93
   * - noise at 100 kHz, trimmed / bench's (fA/rtHz)
     - 237.6 / 236.7
     - 221.3 / 212.7
     - 242.7 / 242.4
     - 247.7 / 256.8
   * - DAC's own share of the noise (fA/rtHz)
     - 2.84
     - 2.89
     - 2.84
     - 2.65

The 2 uA code is 2.26 to 2.29 times the 1 uA code, not twice it, because the
tuning line also biases the mirror legs of every element. The locked stretch
row ``dc_range`` runs the ``ac`` bench at 2 uA and 3.0 V with the bench's
tuning current doubled above 1.5 uA, as the 2 uA code does on chip. With the
2 uA code the lower cutoff at 2 uA lies near 3.0 to 3.8 kHz at the four
corners of section 4, and higher with fast transistors at -40 C, because the
MEPR's conductance doubles with its current. No row bounds it.

13. Layout
==========

The MEPR is drawn by ``layout/mepr.tcl`` as one row of 16 element columns in a
common-centroid order, with dummies at both ends, and measures 976 um by
167 um (163,109 um2). Its DRC, LVS and extraction pass in
``signoff/mepr.toml``, and its layout is described in the eletia MEPR
characterisation, section 4. The other blocks are not drawn.

.. image:: mepr_layout.png
