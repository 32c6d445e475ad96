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
MEPR. A fourth review read the plan for the servo's recovery at commit
aa870de and gave the cases S7 to S11: the servo's dc gain, a large-signal
path that must stay off while the integrator is linear and must not overshoot
into the opposite overload, the generated nodesets, and a cheaper settle
record. A fifth review read the plan of the tuning DAC (eletia architecture,
section 9) and gave the cases S12 to S16: automatic ranging in the dark, the
steep slope of f_low against the tuning current, a code step as an overload,
the logic's supply, and the CI time. Each finding below has its failing case, its severity, the fix now in the design or
the reason for none, and the run or test that covers it with its result. A run
named as ``BENCH`` is ``signoff sim signoff/eletia.toml BENCH`` or a row of
``signoff run signoff/eletia.toml``. The results of R1 to C4 come from the
schematic, those of S4 to S16 from runs with the MEPR extracted from its
layout unless an entry says otherwise. The DAC is a schematic in every run. No limit was eased.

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
     - Ra is eight pseudo-resistor elements whose gates track taps of the
       inverter's feedback resistor, and a slew path with a dead zone on
       ``in`` against ``vin`` carries up to 64 to 74 nA into the servo's
       summing node while ota_int is overloaded (S8, S9).
     - Rows ``settling``, ``settling_fall``, ``recovery`` and
       ``recovery_fall`` pass at every corner (runs ``build/r3``).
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
       the voltage across it, and each of its eight elements takes an eighth
       of the swing. The slew path's dead zone on ``in`` lies outside the
       linear swing of ota_int (S8).
     - Row ``swing_distortion``: 100 nA peak at 20 kHz with 1 uA dc gives
       0.018 to 0.053 % THD over the four corners, 0.030 % at tt (release
       run of commit 49a569c).
   * - C3
     - A switch across Ra makes the servo a double integrator that cycles
       between the rails.
     - medium
     - The recovery current is Ra's own and the slew path's, whose current
       is bounded at about 14 times Ra's small-signal current and which stops
       inside its dead zone, before ``vint`` returns (S9).
     - Rows ``settling`` (0 to 1 uA) and ``settling_fall`` (1 to 0 uA) pass
       at every corner with the recovery check.
   * - C4
     - After recovery a saturating Ra leaves ``vint`` up to 0.4 V off, and
       the tail misses the 5 ms check.
     - medium
     - The Ra elements do not saturate, because their gates follow the taps
       of the feedback resistor rather than their own nodes.
     - ``vint`` is within 12.8 mV of ``vmid`` at
       5 ms at every corner (``settle``, figure ``vint_5ms_mv``, runs
       ``build/r3``), with a static offset of at most 10 mV (S7).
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
       extracted MEPR. With the servo of commit cf6cfb9 they gave 3.43, 2.95
       and 4.29 ms at tt, slow and fast and none at slow_hot (S6), and 1.71,
       1.22, 3.19 and 2.78 ms for the falling step (``make test`` run of that
       commit). With the servo of S7 to S9 they give
       2.08, 1.87, 2.95 and 2.19 ms, and 0.90, 0.60, 1.47 and 1.21 ms for
       the falling step (runs
       ``build/r3``). Known-answer tests of the figure, with either node the
       slower one (``tests/test_post.py``).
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
     - Fixed in the servo (S7 to S9): the slew path and the stiffer servo OTA
       leave the gate droop its tail without the static offset. Before that,
       the sinks' long returns were moved onto ``vss``
       and the gate riser over the n-well, which gained a few millivolts. A
       recovery diode pair across Ra made the servo oscillate. Legs twice as
       wide settled in time but raised f_low to 3.52 kHz at slow and the
       noise to 275 fA/rtHz. Up to six parallel 1 um leg units, tried on the
       extracted netlist only, brought the nominal run back in 4.25 ms but
       left the slowest mismatch sample 0.07 ms inside the limit with four
       units, because ``vint`` spends 3.2 ms at its clamp while the servo
       slews. The attempts and the analysis are in the failure notes,
       section 3.4.
     - With the servo of commit cf6cfb9, ``vint`` was 78.0 mV from ``vmid``
       at 5 ms at slow_hot on the extracted MEPR, and rows ``settling``,
       ``recovery`` and ``recovery_mismatch`` stood open. With the servo of
       S7 to S9 it is 12.8 mV and the loop is back
       2.95 ms after the step (0.87 ms of slew, 2.08 ms of tail; ``settle``, run
       ``build/r3``), and the three rows have left the pending list.
   * - S7
     - A servo of 60 dB would bring back the lost operating point of note 1.3
       of the failure notes. The static offset of ``vint`` grew with the DC
       current (22.8 mV at 1 uA at slow_hot), half of the 50 mV test of a
       recovered loop.
     - high
     - The offset was the MEPR's DC current through the integrator OTA's
       output, not a low gain. A follower output stage now carries that
       current, and the OTA's gain is 46 to 48 dB at 1 uA and 37 to 39 dB at
       the lowest ``outdc`` (failure notes 1.18). The Ra legs draw 2 nA in
       all, not 4 nA.
     - Row ``servo_offset`` (``ac``, 1 uA): 5.89,
       5.88, 6.08 and
       1.21 mV at tt, slow, slow_hot and fast, against
       18.7 to 22.8 mV for commit aa870de. Every bench's post-processing fails
       a run whose log shows a transient fallback, a failed operating point
       or a nodeset warning (``tests/test_post.py``). Every bench converged
       at every corner with the solver its deck names (runs ``build/r3``,
       ``build/r4`` and ``build/r6``), and ``ac`` at 0 and 1 uA. At 0.3 uA
       the operating point of ``ac`` and ``noise`` fell back at slow with
       either solver (failure notes 1.24). Both benches now start from the
       last point of a sweep of the photocurrent from the dark wherever they
       have a DC current, and at 0.3 uA at slow they converge (240.1
       fA/rtHz, hand run ``build/sstest``; failure notes 5.3). The mismatch rows and
       the eight-element MEPR runs are in section 2; the schematic MEPR, with
       16 and with 8 elements, ran at tt only, which the pending list also
       names.
   * - S8
     - A recovery path that conducts while ota_int is linear adds integral
       gain without proportional gain and under-damps the servo's
       lower-cutoff pair.
     - high
     - The slew path senses ``in`` against ``vin`` with a dead zone of 27 to
       44 mV, which ``in`` leaves only while ota_int is overloaded (failure
       notes 1.21).
     - Row ``pm_slew_path`` (``stab_path``): the path at 1, 10 and 100 % of
       its current either way, each share entering the loop through the
       path's transconductance there with the working operating point kept,
       loop broken at ``outdc``: at least 67.1,
       68.2, 69 and
       65.6 degrees at tt, slow, slow_hot and fast (runs
       ``build/r6``). Forcing the path's dc current and cancelling it found
       no operating point at slow (failure notes 1.24). Rows
       ``recovery_overshoot``, ``recovery_fall_overshoot`` and
       ``recovery_flash_overshoot`` hold the swing of ``vint`` past ``vmid``
       after the overload, taken with ``meas`` on the solver's time points, to
       50 mV. With the path's output cut, THD in the ``swing`` deck at tt is
       unchanged to five digits.
   * - S9
     - Leaving overload, a strong path overshoots into the opposite overload;
       a copy of the ota_int clamp's current serves neither the falling step
       nor slow.
     - high
     - The path's current is bounded at 64 to 74 nA, about 14 times Ra's current,
       in both directions and at every corner, and ``servo_clamp`` keeps
       ``outdc`` below vdd - 0.4 V during a long flash.
     - The settle, settle_fall and flash benches void a run where ``vint``
       enters the opposite overload or ``outdc`` leaves its window, and print
       the slew and the tail apart. Rows ``recovery``, ``recovery_fall`` and
       ``recovery_flash`` at every corner and ``recovery_mismatch``,
       ``recovery_fall_mismatch``, ``recovery_flash_mismatch`` and
       ``startup_loop_mismatch`` on 8 seeds each; figures in section 2.
   * - S10
     - Nodesets written by hand for 16 elements stop every bench on an 8
       element MEPR and set ``in`` and ``outdc`` from a stale reference.
     - high
     - ``eletia/nodesets.py`` writes each deck's nodesets at build time from
       the netlists, only for nets that both MEPR netlists name alike, with
       values from the reference's operating point and the chord, and servo
       nodes included. ``stab_servo.sp`` has none of its own.
     - Known-answer tests in ``tests/test_nodesets.py``. Every bench at tt
       with the extracted and the schematic MEPR, and with the 8-element
       schematic of ``tests/cases/mepr_eight_elements.patch``; results in
       section 2.
   * - S11
     - A settle record on a coarse grid aliases a ringing loop, and a
       ringing corner breaks the CI time.
     - medium
     - Recovery, the exits of each band, the overshoot and the late
       peak-to-peak of ``vint`` are taken with ``meas`` on the solver's own
       time points, with reltol 1e-5 and the 1 us step limit. The record for
       plots is decimated, and each bench has a time limit that fails its
       row.
     - The settle rows at every corner print ``ring_mv`` and
       ``settle_pp_mv`` (runs ``build/r3``). ``.ci/run`` on a clean clone
       with an empty HOME took 1781 s at commit 49a569c (spec check 1509 s),
       against 1602 s at commit aa870de and the aim of 20 minutes, which is
       not met; it stands in the pending list. The new rows add three
       mismatch rows of 8 transient runs each and the slew-path bench at
       every corner, and no row, corner or sample was dropped.
   * - S12
     - In the dark, automatic ranging runs the code to its floor, where the
       MEPR legs, wake sinks and Ra legs lose their bias, and after a 0 to
       1 uA step the MEPR cannot carry the current for about 18 ms.
     - high
     - No automatic ranging. The code is a register value, trimmed once per
       die and held, and the DAC comes up at its nominal code 77.
     - Rows ``trim_settling``, ``trim_recovery``, ``trim_settling_fall``,
       ``trim_recovery_fall`` and ``trim_recovery_flash`` at the trimmed code
       at every corner, and ``startup_dac`` and ``startup_loop_dac`` at the
       power-on code: all met (the clean-clone CI run of commit 7436020). The 0 to 1 uA step
       recovers in 1.50 to 2.93 ms with ``out`` within 0.009 mV of its
       baseline from 5 ms on, the falling step in 0.56 to 1.47 ms and the
       flash in 1.72 to 3.44 ms. Start-up at code 77 takes 53.9 to 84.1 us
       for the bias lines, the DAC's line and ``itune``, and 1.01 to 1.75 ms
       for the loop.
   * - S13
     - f_low moves 2.3 to 4 times as much as the tuning current, and a bias
       line of Vgs/R is good to about 25 %, so a fixed code loses the loop at
       -25 % and puts f_low at 3.1 to 3.5 kHz at +25 %.
     - high
     - The code is trimmed once per die at 27 C and 3.3 V, on the corner's
       process and the sample's mismatch, to the chord of 0.48 V at 1 uA, and
       the 2 uA code to the same chord with 2 uA flowing
       (``eletia/trim.py``). The LSB is 0.25 uA / 77, and the trimmed codes
       must keep 20 % of the range spare at both ends (1 uA code at least 51,
       2 uA code at most 204).
     - Rows ``trim_f_low``, ``trim_peaking`` (0 and 1 uA), ``trim_noise``,
       ``trim_zt_100k``, ``trim_zt_2u``, ``trim_code_1u``, ``trim_code_2u``
       and ``trim_lsb`` at every corner, and ``trim_f_low_mismatch`` on 20
       trimmed samples at tt: all met (the clean-clone CI run of commit 7436020). The trimmed
       codes are 68 to 83 for 1 uA and 156 to 190 for 2 uA, the LSB 1.20 to
       1.47 % of the trimmed current. f_low lies at 1.28 to 1.74 kHz against
       1.27 to 1.93 kHz with the bench's 0.25 uA, and 1.66 to 1.73 kHz over
       the 20 trimmed samples. The noise is 221 to 248 fA/rtHz, of which the
       DAC's own share is 2.6 to 2.9 fA/rtHz, Zt 0.91 to 1.11 MOhm at 1 uA and
       at 2 uA and 3.0 V, and the peaking at most 0.069 dB.
   * - S14
     - A code step is itself an overload: one LSB of a 6-bit DAC with 1 uA
       flowing is a 62.5 nA step, and a range change is a 1 uA step.
     - high
     - The LSB is 1.2 to 1.5 % of the trimmed current, codes change only by
       a register write, and a range change is treated as an overload that
       recovers as the settle row does.
     - Rows ``code_step_swing``, ``code_step_settling`` and
       ``range_change_recovery`` at slow_hot (``code_step``): all met (the clean-clone CI run of commit 7436020).
       The one-LSB write moves ``vint`` at most 115 mV from ``vmid`` and
       leaves ``out`` within 0.003 mV of its baseline 5 ms after it, and the
       loop is back 3.19 ms after the range change with 2 uA flowing.
   * - S15
     - The kit's standard cells run from 1.2 V and the TIA from 3.0 to
       3.6 V, so logic cannot drive the DAC without level shifters, and
       before the core supply or reset the code is undefined.
     - high
     - The level shifters and a power-on default of the nominal code held in
       the vdd domain come with the register logic, which is not built yet.
       The benches drive the code pins from sources at vdd and vss, and
       start-up runs at the power-on code.
     - Not built; ``level_shift`` and ``tune_ctrl`` stand in the pending
       list. ``startup_dac`` covers the DAC's start-up at the power-on code.
   * - S16
     - A 1 MHz clock in the analog benches breaks the CI time.
     - medium
     - No analog bench runs a clock. The code is held by static sources, or
       stepped once by the bench's drivers, and every new bench has a time
       limit. The existing benches were made cheaper without a row, corner,
       sample or tolerance fewer (startup 5 us step limit on the solver's own
       points, stab_path by superposition, the model's block decks split,
       mepr_alone in 10 mV steps, pulse with a 50 ns step limit).
     - ``.ci/run`` on a clean clone with an empty HOME took 1106 s at
       commit 5582b51 with the machine to itself, and its benches 116
       CPU-minutes, summed over the run folders from each run's start to its
       last file: dac 26, trim_lowcut, startup, flash and ac about 9 to 11
       each, trim and trim_recover about 8 each. Against 9100 CPU-seconds
       (152 minutes) before the DAC, the old benches fell to 68 CPU-minutes.
       The 20 minutes were met there, the 100 CPU-minutes were not. The
       clean-clone run of commit cb09d87 took 2947 s on a slower machine
       with the same benches. S16 stands in the pending list with the
       attempts in the failure notes, section 5.7.
   * - D1
     - The start-up rows, taken in the dark, were stated for 0 to 1 uA, and
       the 2 uA lower cutoff beyond its corners.
     - low
     - Datasheet sections 3, 9 and 12 and the README name their conditions.
     - Words only.

2. The servo before and after
=============================

The table compares the servo of commit aa870de (runs ``build/b0`` in a checkout of that commit) with the
servo of S7 to S9 (runs ``build/r3`` for the settle benches, ``build/r4`` for
``ac``, ``noise``, ``swing`` and ``stab_servo``, ``build/r6`` for
``stab_path``). Every run is ``signoff sim signoff/eletia.toml BENCH --corner
CORNER --samples 0`` with the MEPR extracted from its layout. ``vint`` at 5 ms
is taken 5 ms after the 0 to 1 uA step, and ``vint`` at 1 uA from the
operating point of ``ac``. The overshoot is ``vint``'s swing past ``vmid``
after it leaves the clamp, negative where it does not cross ``vmid``. The old
servo had no slew path, so it has no ``pm_slew_path``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_hot
     - fast
   * - ``recovery`` before (ms)
     - 3.43
     - 2.95
     - no value
     - 4.29
   * - ``recovery`` after (ms)
     - 2.08
     - 1.87
     - 2.95
     - 2.19
   * - slew and tail after (ms)
     - 0.474 + 1.6
     - 0.348 + 1.52
     - 0.865 + 2.08
     - 0.672 + 1.52
   * - ``vint`` - ``vmid`` at 5 ms before (mV)
     - 23.4
     - 21.3
     - 78.0
     - 32.3
   * - ``vint`` - ``vmid`` at 5 ms after (mV)
     - 7.33
     - 6.78
     - 12.8
     - 3.25
   * - ``vint`` - ``vmid`` at 1 uA before (mV)
     - 18.7
     - 19.1
     - 22.8
     - 18.5
   * - ``vint`` - ``vmid`` at 1 uA after (mV)
     - 5.89
     - 5.88
     - 6.08
     - 1.21
   * - ``pm_servo`` before (deg)
     - 84.8
     - 85.3
     - 85.3
     - 84.4
   * - ``pm_servo`` after (deg)
     - 68.5
     - 69.6
     - 70.6
     - 67
   * - ``pm_slew_path`` after (deg)
     - 67.1
     - 68.2
     - 69
     - 65.6
   * - overshoot after the step, after (mV)
     - -6.04
     - -5.94
     - -7.28
     - -1.43
   * - ``recovery_fall`` after (ms)
     - 0.901
     - 0.601
     - 1.47
     - 1.21
   * - ``recovery_flash`` after (ms)
     - 2.53
     - 1.94
     - 2.42
     - 3.13
   * - noise at 100 kHz, 1 uA, before (fA/rtHz)
     - 233.4
     - 210.1
     - 239.0
     - 253.0
   * - noise at 100 kHz, 1 uA, after (fA/rtHz)
     - 236.7
     - 212.7
     - 242.4
     - 256.8
   * - ``f_low`` before (kHz)
     - 1.68
     - 1.39
     - 1.29
     - 1.94
   * - ``f_low`` after (kHz)
     - 1.67
     - 1.4
     - 1.27
     - 1.93
   * - ``swing_distortion`` before (%)
     - 0.0669
     - 0.0680
     - 0.0354
     - 0.0863
   * - ``swing_distortion`` after (%)
     - 0.0297
     - 0.0253
     - 0.0182
     - 0.0533

The noise rose by 1.2 to 1.5 % and f_low moved by -1.4 to +1.1 %, within 2 %
of commit aa870de. ``swing_distortion`` fell by 38 to 63 %, which is more than
2 %, in the direction of less distortion (failure notes 1.25).

Mismatch, with the fixed seeds of the rows (``signoff sim
signoff/eletia.toml BENCH --corner CORNER --samples 8``, runs ``build/mm``):
``recovery_mismatch`` 2.62 to 3.14 ms and ``recovery_fall_mismatch`` 1.43 to
1.54 ms at slow_hot, ``recovery_flash_mismatch`` 3.07 to 3.28 ms at fast, and
``startup_loop_mismatch`` 1580 to 1681 us at slow_hot, with no operating point
fallen back, no ``vint`` in the opposite overload and ``outdc`` inside its
window in every sample.

The eight-element MEPR of ``tests/cases/mepr_eight_elements.patch`` and the
sixteen-element schematic MEPR ran every bench of the configuration at tt
with ``--schematic`` (runs ``build/s8`` in a patched copy and ``build/s16``):
every operating point converged without a fallback or a nodeset warning. With
sixteen elements every row passes except the stretch rows ``dc_range`` and
``noise_100k_typical``, as on the drawn MEPR. With eight elements the MEPR is
a different resistor and its rows move as they should: f_low is 11.7 kHz and
the noise 468 fA/rtHz at 1 uA, both out of their limits.
