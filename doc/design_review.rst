==========================
eletia design review
==========================

The plan was reviewed twice against the specification and its locked rows. The
first review gave the findings R1 to R7, the second the cases C1 to C4. A
third review read the netlists of the first transistor design and ran it at
tt with 1 uA, a 0.25 uA tuning current and the 5 pF source. Its cases S1 to
S6 cover supply rejection, the mismatch of arrays, the servo recovery with a
reference that no longer follows the supply, the margin of the loop's
recovery, mismatch where matching matters, and the recovery on the drawn
MEPR. Each finding below has its failing case, its severity, the fix now in the design or
the reason for none, and the run or test that covers it with its result. A run
named as ``BENCH`` is ``signoff sim signoff/eletia.toml BENCH`` or a row of
``signoff run signoff/eletia.toml``. The results of R1 to C4 come from the
schematic, those of S4 to S6 from runs with the MEPR extracted from its
layout. No limit was eased.

1. Findings
===========

The table lists every finding by its key.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Key
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - R1
     - With a fixed tuning current the MEPR chord grows when hot, and at
       slow, 85 C and 3.0 V the chain top would leave its window.
     - high
     - The MEPR runs near weak inversion with a 0.48 V chord at 1 uA (tt),
       ``vin`` is 0.4 of the supply, and the corner slow_hot is locked.
     - Every row runs at slow_hot. ``mepr_alone`` gives a chord of 0.42, 0.48
       and 0.55 V at -40, 27 and 85 C (tt), below the 1.0 V of the row
       ``mepr_chord`` at every corner. The ``ac`` operating point checks pass
       at 1 uA at every corner.
   * - R2
     - ``out`` is ac coupled, so with ``vint`` pinned the settling error reads
       near zero while the loop is dead.
     - high
     - The settle bench checks ``in`` against ``vin`` (1 mV) and ``vint``
       against ``vmid`` (50 mV) at 5 ms, and its post-processing prints no
       figure when either fails.
     - With Ra replaced by a linear 0.8 GOhm resistor (no fast recovery, a
       copy outside the project, tt) the loop had not recovered at 5 ms
       (``vint`` 1.65 V from ``vmid``, ``in`` 80 mV from ``vin``) and the run
       gave no value. Without the check it would have printed 4.3 mV and
       passed. With the design's Ra the row ``settling`` passes at every
       corner.
   * - R3
     - A filter quiet to 3 nV/rtHz on ``vin`` cannot settle within 100 us.
     - medium
     - ``vin`` is filtered to about 7 nV/rtHz at 100 kHz (0.5 MOhm, 42 pF),
       and the start-up figure covers every bias line, ``vin`` and ``vmid``.
     - Row ``startup`` passes at every corner, 57 to 83 us.
   * - R4
     - A failed operating point becomes a short transient, so ac and noise
       linearise a half-settled circuit.
     - medium
     - Nodesets on ``in``, ``vint``, ``outdc``, the servo nodes and every MEPR
       node, and operating point checks in the ``ac``, ``noise`` and
       ``stab_*`` benches that give no figure beyond 1 mV on ``in`` or 50 mV
       on ``vint``. The MEPR current is not readable in these decks, because
       the top level holds no current probe, so that check is not made.
     - The checks pass at every corner and in the 20 mismatch samples of
       ``f_low_mismatch``; their values print as ``op_in_mv`` and
       ``op_vint_mv``. A known-answer test makes the post-processing fail on a
       failed operating point (``tests/test_post.py``).
   * - R5
     - The pulse figure was undefined in sign, timing and overshoot.
     - medium
     - ratio = (baseline - mean of ``out`` 1.5 to 3 us after the edge) /
       (100 nA x 1 MOhm), keeping its sign.
     - ``tests/test_measure.py`` checks a clean, a drooping and ringing, a
       doubled and an inverted pulse with known answers; the inverted one
       reads -1. Row ``pulse`` passes at every corner.
   * - R6
     - The lower cutoff was off-centre, with a small C2 prone to parasitics.
     - medium
     - C2 is 0.4 pF and gamma 64, and f_low sits near 1.6 kHz at tt.
     - Rows ``f_low`` (four corners) and ``f_low_mismatch`` (20 samples at
       tt) pass. The extracted C2 parasitic waits for the servo layout, which
       is not drawn.
   * - R7
     - A diode-connected PMOS across Ra does not conduct at cold, so outdc
       slews at mV/ms.
     - medium
     - Ra is four pseudo-resistor elements whose gates track taps of the
       inverter's feedback resistor. They grow in conductance with the
       voltage across them and slew ``outdc`` at 0.43 V/ms with
       ``vint`` pinned at tt.
     - Rows ``settling`` and ``settling_fall`` at slow and slow_hot pass with
       the recovery check.
   * - C1
     - A reference stuck at zero current meets a start-up figure taken
       against the end of the run, and a 10 us ramp helps a weak start-up.
     - medium
     - The start-up figure compares every bias line, ``vin`` and ``vmid``
       with a separate operating point of the working circuit. A second bench
       ramps the supply over 10 ms.
     - Rows ``startup`` and ``startup_slow_ramp`` pass at every corner. A
       test of the post-processing with a dead bias line fails as it must.
       A block run of the bias reference without its start-up device, made
       once outside CI, still started from leakage in 8 of 8 corner and ramp
       cases, and failed only with a 1 nA leak added on its sense node.
   * - C2
     - A recovery path tripping at 0.4 V lies inside the planned 0.8 V
       ``vint`` swing and would distort a 100 nA, 20 kHz signal.
     - medium
     - There is no window comparator. Ra's conductance rises smoothly with
       the voltage across it, so a 0.5 V swing is only slightly compressed.
     - Row ``swing_distortion``: 100 nA peak at 20 kHz with 1 uA dc, ``vint``
       swinging 0.54 V at tt, gives 0.03 to 0.06 % THD over the corners.
   * - C3
     - A switch across Ra makes the servo a double integrator that cycles
       between the rails.
     - medium
     - The recovery current is limited by Ra itself and falls back to its
       small-signal value as ``vint`` returns.
     - Rows ``settling`` (0 to 1 uA) and ``settling_fall`` (1 to 0 uA) pass
       at every corner with the recovery check.
   * - C4
     - After recovery a saturating Ra leaves ``vint`` up to 0.4 V off, and
       the tail misses the 5 ms check.
     - medium
     - The Ra elements do not saturate, because their gates follow the taps
       of the feedback resistor rather than their own nodes.
     - ``vint`` is within 28 mV of ``vmid`` at 5 ms at every corner
       (``settle``, figure ``vint_5ms_mv``), most of it the servo's static
       offset.
   * - S1
     - ``vin`` and ``vmid`` were dividers of the supply with a 7.5 kHz
       filter. A 1 mV ripple at 100 kHz put about 100 pA on the input, a
       third of the input noise over the band, and ``out`` followed ``vdd`` at
       -8 dB at 10 kHz.
     - high
     - ``vin`` and ``vmid`` are the core current in a cascoded resistor string
       with a 15 us filter, and MS has its own start-up divider. XMB1 of
       ota_int is cascoded from ``inp``, so ``pbias`` and the tail current no
       longer follow ``vdd``.
     - Row ``supply_rejection`` (``psrr``, 1 uA): -64.7, -66.3, -56.1 and
       -63.4 dB at 100 kHz at tt, slow, slow_hot and fast, against -19.8 to
       -18.7 dB before. Rows ``startup`` (55 to 84 us) and ``noise_100k``
       (208 to 251 fA/rtHz) still pass.
   * - S2
     - Arrays written as one instance with m (ota_int XM3 and XM4 at m=16,
       diff_amp_opamp XM5 and XM7, servo_opamp XM7) draw one mismatch for
       all their units, so a mismatch run shows one large device rather than
       the spread of the array.
     - medium
     - Every unit is its own instance of the same size. Only the filter
       capacitors keep m.
     - Row ``f_low_mismatch`` (20 samples) passes, 1.46 to 1.75 kHz at tt,
       and ``in`` stays within 0.46 mV of ``vin`` in every sample
       (``op_in_mv``).
   * - S3
     - With ``vmid`` fixed and below half the supply, ``vint`` at its upper
       rail drives the servo inverter below ground. The inverter clips, the
       Ra gate taps rise and the loop does not recover from a 0 to 1 uA step
       (tt and fast).
     - high
     - An output clamp in ota_int (XMK with XMB9 and XRG) holds ``vint`` near
       2 ``vmid``, where the inverter output is 0 V as in the original design.
     - Rows ``settling`` and ``settling_fall`` at all four corners. At tt
       the loop was back 2.0 ms after the step (``settle``, hand read of
       ``vint``), at slow_hot 4.2 ms.
   * - S4
     - After the 0 to 1 uA step ``vint`` sits at its rail and ``in`` is 0.4
       to 0.55 V below ``vin`` for 1 to 2 ms at tt and for more than 3 ms at
       slow_hot. The 5 ms settling row reads microvolts, so its margin to a
       loop that is still recovering is not visible.
     - medium
     - The settle benches print the loop's recovery time, from the step until
       ``in`` stays within 1 mV of ``vin`` and ``vint`` within 50 mV of
       ``vmid``. Own rows ``recovery`` and ``recovery_fall`` hold it to 5 ms.
     - Rows ``recovery`` and ``recovery_fall`` at every corner on the
       extracted MEPR: 3.43, 2.95 and 4.29 ms at tt, slow and fast, and
       1.71, 1.22, 3.19 and 2.78 ms for the falling step (``make test`` run of
       commit cf6cfb9). At slow_hot the rising step is open (S6). Known-answer
       tests of the figure,
       with either node the slower one (``tests/test_post.py``).
   * - S5
     - Mismatch ran only for the lower cutoff at tt. The integrator's offset
       against the 1 mV operating point check, the recovery time and the
       MEPR chord were never drawn under mismatch.
     - medium
     - Own rows with fixed seeds at the worst corner of each:
       ``offset_mismatch`` (20 samples at fast, where ten seeds gave the
       widest spread of ``in`` against ``vin``), ``recovery_mismatch``
       (8 samples at slow_hot, where the loop recovers last) and
       ``mepr_chord_mismatch`` (20 samples at slow_hot, where the chord is
       largest).
     - In the ``make test`` run of commit cf6cfb9: ``in`` within -0.12 to
       0.62 mV of ``vin`` in 20 samples at fast, and the chord 0.551 to
       0.599 V in 20 samples at slow_hot, both met. ``recovery_mismatch``
       gives no value in any of its 8 samples, with ``vint`` 70 to 104 mV
       from ``vmid`` at 5 ms, and stands open with S6.
   * - S6
     - With the MEPR extracted, each element's gate has about 13 fF to
       ``vss``. When the chain rises after the step, every gate drive falls by
       a few millivolts and the 150 pA leg took about a millisecond to restore
       it. ``vint`` was still 78 mV from ``vmid`` 5 ms after the step at
       slow_hot, so the settling row gave no figure.
     - high
     - No fix is kept yet. The sinks' long returns were moved onto ``vss``
       and the gate riser over the n-well, which gained a few millivolts. A
       recovery diode pair across Ra made the servo oscillate. Legs twice as
       wide settled in time but raised f_low to 3.52 kHz at slow and the
       noise to 275 fA/rtHz. Up to six parallel 1 um leg units, tried on the
       extracted netlist only, brought the nominal run back in 4.25 ms but
       left the slowest mismatch sample 0.07 ms inside the limit with four
       units, because ``vint`` spends 3.2 ms at its clamp while the servo
       slews. The attempts and the analysis are in the failure notes,
       section 3.4.
     - Rows ``settling``, ``recovery`` and ``recovery_mismatch`` stay open at
       slow_hot on the extracted MEPR and stand in the pending list.
       ``vint`` is 78.0 mV from ``vmid`` at 5 ms there, against 28.6 mV on
       the schematic MEPR. The other corners pass (``make test`` run of
       commit cf6cfb9).
