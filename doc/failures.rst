==================================
eletia design failures and fixes
==================================

Each note gives what failed, why, and what the circuit or bench now does. The
runs named are ``signoff sim signoff/eletia.toml BENCH --corner CORNER`` on the
schematic unless a note says otherwise.

1. Design failures
==================

1.1 Integrator OTA offset against the input check
-------------------------------------------------
The first integrator OTA used a 800u/0.5u PMOS input pair. Under mismatch its
offset was 1.5 mV rms, and 11 of 20 samples of the ``ac`` bench at tt failed the
operating point check that holds ``in`` within 1 mV of ``vin``. The short
channel made the threshold follow the 3 nm length mismatch of the kit. The pair
is now 8 units of 100u/2u per side in a common-centroid array, with 16 units of
32u/16u as folding sinks. A follower bench over 48 seeds gives 0.20 mV rms and
0.44 mV worst. Separate units matter, because the kit draws its width and
length mismatch once per instance.

1.2 Inverter load on the integrator output
------------------------------------------
With 500 kOhm for the servo inverter's input resistor, the integrator loop gain
fell to 17 at 1 kHz. Both inverter resistors are now 2 MOhm. The larger
resistors made a pole with the inverting input's capacitance near 0.5 MHz, and
the inverter's phase margin dropped to 3 degrees (``stab_servo`` at tt). A
0.5 pF lead capacitor across the feedback resistor restores 126 degrees.

1.3 Operating point of the servo loop
-------------------------------------
With a two-stage opamp as the H(s) integrator, the dc loop through the
integrator OTA, the inverter, Ra and the integrator had a gain near 1e9, and
ngspice found no operating point at most corners (gmin and source stepping
failed, and the transient fallback left the references unsettled). A bench with
ideal parts showed the limit near a loop gain of 1e5. The integrator amplifier
is now a single-stage OTA. Its finite dc gain moves ``vint`` by a few mV per
volt of ``outdc``, well inside the 50 mV check. Nodesets on the MEPR chain and
gates were also needed at the slow corner with 1 uA.

1.4 Window comparator recovery
------------------------------
The first servo had a window comparator on ``vint`` steering a current into the
integrator's summing node. Its pairs had no headroom with their drains on that
node, and after a redesign with output mirrors the operating point no longer
converged, because the comparator's off state adds a steep current source to a
node that the dc loop must balance to picoamperes. Ra is now four tracking
pseudo-resistor elements whose gates follow taps of the inverter's feedback
resistor. Each element grows in conductance as exp(V / 2nUT), so with ``vint``
pinned the four of them carry about three times their small-signal current and
slew ``outdc`` at 0.43 V/ms at tt, while within 0.1 V of the centre they stay
linear to 1 %. Ra is 0.52 GOhm at tt (servo network alone, dc sweep). The
settling rows pass at every corner for both step directions.

1.5 MEPR gate filter
--------------------
A pseudo-resistor between each gate leg and its gate gave the best noise, but
the gate node then had teraohms to its bias and the operating point failed.
Each leg now sinks 150 pA into a 4 pF capacitor from gate to source node, which
filters the leg noise to about 6 nV/rtHz at 100 kHz.

1.6 MEPR dead after power-up
----------------------------
At power-up the 4 pF gate capacitors couple each gate up with its node, so
every element starts with no gate drive, and the 150 pA legs took about 40 ms
to pull the gates down (power-up transient at tt, 60 ms run). A PMOS pull-down
from the gate to ground did not help the lower elements, because it stops one
threshold above ground. Each element now has a wake sense: a copy of the leg
diode against a quarter-current load, an inverter and an NMOS pull-down that
takes the gate to ground once the gate drive is 50 mV short. In use the sense
sits at its node and the pull-down is off. The TIA now starts in 0.45 ms at tt
and 0.34 ms at slow (``startup``, loop time).

1.7 Input reference and MEPR headroom
-------------------------------------
The first ``vin`` was 4/11 of the supply, 1.09 V at 3.0 V. At the slow corner
the MEPR legs need about 0.9 V below the bottom node, which left the bottom
leg sink without headroom. ``vin`` is now 0.4 of the supply, 1.2 V at 3.0 V and
1.44 V at 3.6 V, and the chain top stays below 2.1 V at every corner.

1.8 Narrow devices in the pseudo mirror
---------------------------------------
A 0.2 um wide leg device carried 2.7 times less current than its width and
length ratio gives, so the MEPR saturated below 0.25 uA. Every device of the
pseudo mirror is now at least 1 um wide.

1.9 Instance names
------------------
The servo's opamps ``XA1`` and ``XA2`` and the Ra elements ``Xa1`` to ``Xa16``
shared names, since SPICE ignores case. The servo instances now have distinct
names.

1.10 Wake sense and the operating point
---------------------------------------
The first wake sense tripped when an element's gate drive was 50 mV short. At
the slow corner with 1 uA, and in some mismatch samples, ngspice then found no
operating point, because Newton steps crossed the trip and the pull-downs
switched between iterations. Without the wake devices the same runs converged.
The sense device is now 40 times the leg diode, so it trips only 180 mV short,
and nodesets cover the wake nodes.

1.11 Servo peaking and vint offset
----------------------------------
With Ra elements of 20 um length the servo showed 0.4 dB of peaking near
2.8 kHz at the slow corner with 1 uA, and up to 1.0 dB in mismatch samples run
at that corner. Lengths of 20, 40 and 80 um gave 2.8, 0.6 and 0.05 dB at slow
(``ac`` hand runs, with the later leg sizes), and the elements are now 80 um
long. The Ra legs drew 2.5 nA each from the taps of the inverter's feedback
resistor, and the single-stage integrator OTA held its summing node 11.5 mV
below ``vmid``. Together they put ``vint`` 34.5 mV above ``vmid`` at the slow
corner with 1 uA. The legs now draw 0.5 nA and the OTA has 4 um devices, and
``vint`` sits 19 mV above ``vmid`` at 1 uA at tt and slow.

1.12 Bias line disturbed at power-up
------------------------------------
At the slow corner the first loop transient after power-up swung ``vint``
from rail to rail, and the differentiator's output stage kicked its bias line
by 6 mV for a fraction of a microsecond, so the start-up figure read 106 us.
Each bias line now has 2 pF to ground at the reference, and the figure is
81 us.

1.13 Supply ripple through the references
-----------------------------------------
``vin`` was 0.4 of the supply and ``vmid`` half of it, each a divider with a
7.5 kHz filter. A ripple on ``vdd`` reached ``out`` at -8.0, -19.8 and -9.7 dB
at 10 kHz, 100 kHz and 1 MHz (``psrr`` at tt, 1 uA), about 100 nA per volt
referred to the input at 100 kHz. The paths were split with a hand run of the
same deck at tt in which every block had its own supply and a series source
in each reference and bias line. The table gives each path at 100 kHz as volts
at ``out`` per volt of ``vdd``.

.. list-table::
   :header-rows: 1

   * - Path
     - Share
   * - ``vin`` (-30 dB) into the integrator's non-inverting input, gain 4.5
     - 0.138
   * - ``vmid`` (-28.5 dB) into the differentiator reference
     - 0.054
   * - ``vmid`` into the servo reference, through ``outdc`` and the MEPR
       conductance into ``in``
     - 0.046
   * - ota_int's own supply
     - 0.0070
   * - servo_filter's own supply
     - 0.0034
   * - diff_amp's own supply
     - 0.0015
   * - bias core and lines
     - 0.0007

The two reference paths partly cancel, so the shares add to more than the
total of 0.103. ``vin`` and ``vmid`` are now the 10 uA reference current in a
cascoded resistor string (125 and 20 kOhm), filtered by 0.36 MOhm and 42 pF.
They follow the Vgs of MN1 over corners and no longer the supply: ``vin`` is
1.25 V at tt, 1.34 V at slow, 1.27 V at slow_hot and 1.15 V at fast, and
``vmid`` is 0.2 V above it.

1.14 Integrator OTA tail and the supply
---------------------------------------
With the references fixed, ota_int's own supply path still gave -43 dB at
100 kHz at tt. XMB1 sinks the 10 uA that sets ``pbias``, and its drain
followed ``vdd`` through XMB2, so its output conductance moved the tail
current by about 5 uA per volt. The tail node then moved, and the 3.4 pF
gate-source capacitance of each side of the input pair put that onto ``in``.
A hand run with an ideal tail source confirmed the path. A cascoded tail was
tried first and gained only 1.4 dB, because ``pbias`` still moved. XMB1 now has
a cascode, XMB1C, whose gate is ``inp``, the quiet ``vin``. ota_int's own path
is -58 dB at 100 kHz at tt, and the tail is not cascoded, so the input pair
keeps its headroom at 3.0 V.

1.15 Start-up with a reference-derived ``vin``
----------------------------------------------
The start-up device MS had its gate on ``vin``. With ``vin`` now taken from
the reference current it stays at 0 V until the core runs, so MS has its own
divider from ``vdd``. With the first filter, 0.5 MOhm and 42 pF (21 us),
``vin`` and ``vmid`` reached 5% only after 105 us at slow and 102 us at
slow_hot (``startup``), since the string starts only once the core runs.
The filter is now 15 us, and the row reads 55 to 84 us. The filter resistor
makes more noise at the shorter time constant, and ``noise`` at tt reads
231.7 fA/rtHz against 228.1 before. 56 pF with 0.27 MOhm gained only
0.7 fA/rtHz and slowed start-up to 91 us at slow, so it was not kept.

1.16 Mismatch of arrays drawn with m
------------------------------------
ota_int's folding sinks XM3 and XM4 were one m=16 instance each, and the
kit draws the width and length mismatch of an instance once, so the array
behaved as one large device with 16 times its current and the same random
offset in every unit. The same held for XM5 (m=4) and XM7 (m=18) of
diff_amp_opamp and XM7 (m=2) of servo_opamp. Every unit is now its own
instance of the same size. Only the filter capacitors CV and CM keep m=4,
because they are not matched to anything.
The table gives the 20 mismatch samples of ``ac`` at tt with 1 uA, before the
change, with the unit instances alone (a run of the unit netlists with the
old references, outside the project's configuration), and with the final
design.

.. list-table::
   :header-rows: 1

   * - Design
     - ``in`` - ``vin`` (mV)
     - ``vint`` - ``vmid`` (mV)
     - f_low (kHz)
   * - m arrays
     - -0.50 to 0.64, sigma 0.32
     - 12.6 to 21.5, sigma 2.3
     - 1.44 to 1.74
   * - unit instances
     - -0.43 to 0.80, sigma 0.31
     - 11.9 to 22.3, sigma 2.7
     - 1.47 to 1.71
   * - final design
     - -0.27 to 0.46, sigma 0.19
     - 12.5 to 29.0, sigma 3.7
     - 1.46 to 1.75

The spread stays about the same, which suggests that the kit already scales
the draw of an m instance by its size, but each sample now holds separate
draws for each unit, as a drawn array does.

1.17 Servo recovery with a fixed ``vmid``
-----------------------------------------
With ``vmid`` taken from the reference, the 0 to 1 uA step no longer
recovered at tt (``settle``): at 5 ms ``vint`` was still at 3.30 V, ``in``
450 mV below ``vin``, and ``outdc`` moved 6 mV/ms. Once ``vint`` sits at its
rail, the servo inverter wants an output of 2 ``vmid`` - ``vdd``, which is
-0.41 V at tt and -0.93 V at fast. The inverter clips at 0 V, its summing node
rises by half the difference, and the gate taps of Ra rise with it, which
starves the Ra elements. With ``vmid`` at half the supply this difference was
0 V at every corner. Putting ``vmid`` back on a supply divider brought the
supply rejection back to -19.6 to -22.6 dB at 100 kHz (``psrr``), so that was
not kept. ota_int now has an output clamp: XMK, a 200/1 um PMOS from ``vint``
to ground whose gate is 10 uA in 220 kOhm (XMB9, XRG), so it takes the full
output current near 2 ``vmid``. It held ``vint`` at 2.90, 2.63 and 2.86 V at
tt, fast and slow_hot, against 2 ``vmid`` of 2.89, 2.67 and 2.94 V, and the
loop was back at 2.0, 3.4 and 4.2 ms. At slow 2 ``vmid`` is above the supply
and the clamp stays off. A first gate voltage of 1.9 V clamped 0.3 V too low,
and the step then failed at slow_hot and fast. The clamp is off in use, since
its gate sits 0.6 V or more below the largest ``vint`` of the swing row.

1.18 Servo dc gain and the static offset of ``vint``
----------------------------------------------------
The runs of notes 1.18 to 1.25, the hand runs included, simulate the MEPR
extracted from its layout, as every TIA bench of the configuration does, and
the other blocks as schematics.

Operating points of the whole TIA with the extracted MEPR put ``vint`` 18.7,
19.1, 22.8 and 18.5 mV from ``vmid`` at 1 uA at tt, slow, slow_hot and fast,
against 3.2, 4.7, 4.2 and 1.8 mV at 0 uA (``ac`` of commit aa870de, runs
``build/b0`` in a checkout of that commit). Read as a gain, 0.5 V of ``outdc`` for 15 to 19 mV is about
30 dB, but the five-transistor integrator OTA had a voltage gain of 44 to
49 dB (hand dc sweeps of the servo OTA alone at each corner). The offset came
from its output current: the OTA drove ``outdc`` itself and sourced the
MEPR's 1 uA, which needed an input offset of about 15 mV, 1 uA over the
transconductance of its pair. The four Ra legs of 0.5 nA added a constant 4 to 6 mV through R1. The
integrator OTA now has a PMOS input pair of 160u/4u in its own well with a
20 uA tail, an NMOS mirror and a PMOS source follower (XMf, 40u/2u, 10 uA
from XMs) that carries the MEPR current, so that the pair sees none of it.
Ra has eight elements whose legs draw 0.25 nA each (2 nA in all). The OTA's
gain is 37 to 39 dB at the lowest ``outdc`` and 46 to 48 dB at 1 uA (hand dc sweeps),
not 60 dB, so the dc loop gain stays well below the 1e9 of note 1.3. ``vint``
is now 5.89, 5.88,
6.08 and 1.21 mV from
``vmid`` at 1 uA (``ac``, runs ``build/r4``, MEPR extracted), held by the row
``servo_offset``. A 12 pF dominant-pole capacitor on the OTA's first stage
keeps the integrator loop at 68.5 degrees at tt
(``stab_servo``, run ``build/r4``); with 0.9 pF it had 26 degrees.

1.19 Servo OTA with a wide NMOS pair and the supply
---------------------------------------------------
A first stiffer integrator OTA had a wide NMOS pair with a PMOS mirror. It met the offset, but ``out`` followed ``vdd`` at -42.8 dB at
100 kHz at tt against -61.4 dB before (hand run of a copy of ``psrr``): the
gate-drain capacitance of the wide pair coupled the mirror node, which rides
on ``vdd``, into ``vmid`` and the summing node. The slew path's pair had its
wells on ``vdd`` and coupled the ripple into ``in`` the same way. The
integrator pair is now PMOS in its own well with an NMOS mirror, and the slew
pair's wells sit on their tail. ``supply_rejection`` gives
-51.4, -49.8,
-46.9 and -52.7 dB at
100 kHz (``psrr``, runs ``build/r4``). The figure is higher than the -61.4 dB
of commit aa870de at tt: the old servo's ripple at ``outdc`` partly cancelled
the ripple through ``vin``, and the new servo holds ``outdc`` at
-63 dB, so the path through ``vin`` is left alone.

1.20 Recovery diode pair across Ra
----------------------------------
The diode pair of note 3.4 (XMr1 and XMr2, 1u/100u PMOS from ``x`` to ``u``)
was run again at tt for 1.5 ms with its waveform saved (hand run of a copy of
``settle`` with the servo of commit aa870de). From the step on, the loop
cycled from rail to rail with a period of about 42 us: ``vint`` swung
+-1.4 V about ``vmid``, ``u`` from 0 to 2.8 V and back, and ``x`` stayed
within 30 mV of ``vmid``. While a diode conducted it carried about 1 uA into
``x``, two hundred times Ra's current, and ``outdc`` slewed at about 45 V/ms.
``outdc`` passed the 1 uA point by about 0.27 V (1.47 to 2.0 V) before
``vint`` could leave its rail, because ``in`` trails ``outdc`` by the
integrator's own time constant, and the proportional path (C2/C1) absorbs only
about 40 mV of ``vint``. Each half cycle therefore ended in the opposite
overload, which is case C3 of the design review. The saved waveform shows a
cycle of about 42 us, not the 8.6 us read before from the spacing of the
solver's time steps. The path that replaced the diodes is bounded in current and has a dead zone
(note 1.21).

1.21 Slew path of the servo
---------------------------
``servo_slew`` compares ``in`` with ``vin``. Its PMOS pair (4u/2u) shares a
tail of about 130 nA from one bias unit, and each side sinks 0.7 of the tail
in XMka and XMkb, so that neither diode XMda nor XMdb conducts while ``in`` is
within the dead zone of 35.9 mV of ``vin`` at tt
(26.7 to 43.9 mV
over the corners, ``stab_path``, runs ``build/r6``). Past it, the excess is
mirrored into the servo's summing node ``x``, sunk by XMoa for a rising step
and sourced through XMfb, XMpf and XMob for a falling one, up to
72.1 nA at tt (63.6 nA at
slow_hot), about 14 times Ra's small-signal current. The bound keeps the
overshoot after the overload below the proportional path's 35 to 40 mV (case
S9). ``in`` leaves ``vin`` by more than the dead zone only while ota_int is
overloaded, since ota_int holds ``in`` on ``vin`` through Ci while it is
linear; with the path's output cut, the distortion of the swing row did not
change (note 1.25), so the path stays off over the linear swing (case S8). The falling
step is served by the same path, and at slow, where 2 ``vmid`` is above the
supply, the path works as at the other corners. An output clamp
(``servo_clamp``) takes the servo current from ``outdc`` once it nears
vdd - 0.4 V, so a long flash cannot run ``outdc`` out of its window.

1.22 Ra tap feeds and the operating point
-----------------------------------------
A first eight-element Ra fed each element's leg from a current source instead
of the R2 tap, to take the legs' 4 nA off R1. With the feeds, ngspice needed the
transient fallback for the operating point at some corners with 1 uA, and
nodesets a little off gave NaN (hand runs of copies of ``ac``). The feeds put a
current source on every tap, a node the dc loop must balance to picoamperes,
as in note 1.4. The legs now draw 0.25 nA each from the taps without feeds,
and gmin stepping converged at every corner with 0 and 1 uA (note 1.24 gives
the exceptions).

1.23 Four-element Ra after a flash at slow
------------------------------------------
With the slew path and the four-element Ra, ``vint`` rang by about 240 mV
after the flash at slow (hand run of a copy of ``flash``), because Ra's
conductance rises with the voltage across it and each of four elements took a
quarter of the swing, which under-damps the servo's lower-cutoff pair while
``vint`` returns. Eight elements each take an eighth, and the overshoot past
``vmid`` after the flash is now 5.22 mV at slow, and between -2.36 and
4.14 mV at the other corners (``flash``, runs ``build/r3``).

1.24 Operating points at slow
-----------------------------
At slow the operating point of ``stab_integrator`` fell back to a transient
run, and ``stab_path`` found none (runs ``build/r1``). In the dead zone the
gate node ``pf`` of XMob had only XMpf, a diode carrying no current, and the
leakage of XMfb: at -40 C its conductance was near the 1e-15 S of ``rshunt``,
and XMob's off state was set by leakage. A pull-up, XMpu (0.5u/130u, about
5 nA from ``nref``), now holds ``pf`` at ``vdd`` and XMob off. It also took
6 mV off ``vint`` at fast, where XMob's leakage had flowed into ``x``
(``servo_offset``, 7.40 mV before and 1.21 mV after,
runs ``build/r1`` and ``build/r4``).

The operating point at slow stays sensitive to the solver. Hand runs of the
operating point alone, from the decks of runs ``build/r4``, converged at
every corner for ``ac`` at 0 and 1 uA, ``noise`` and ``psrr``, while
``stab_integrator`` fell back with KLU and not with the sparse solver, and
``stab_differentiator`` the other way round. The model's block deck fell
back at slow with the sparse solver and converged with KLU, which has no
noise analysis; with ``noopiter``, which skips the first Newton iterations
and goes straight into gmin stepping, it converges at every corner (``make
records``, run ``build/records/model``). At 0.3 uA the operating point of
``ac`` and ``noise`` converged at tt, slow_hot and fast but fell back at slow
with either solver, and at 0.35 uA too, not at 0.25 uA. A dc sweep of the
photocurrent from 0 to 1 uA at slow passes through 0.3 uA smoothly (``in`` on
``vin``, ``outdc`` 1.438 V), so the working point is there and ngspice's
homotopies miss it. Raising ``itl1``, the gmin and source steps, lowering
gmin, skipping the first Newton iterations (``noopiter``), other abstol,
vntol and reltol, nodesets of the top-level nets only, and nodesets whose
``vin`` follows the supply did not change one of these fallbacks into a
convergence. The point at 0.3 uA and slow stands in the pending list; no row
runs there, and the noise record at 0.3 uA does.
Where ngspice fell back, the transient run ended in a state outside
operation, with ``in`` near -0.7 V and ``outdc`` at the bottom of the
follower's range, so the fallback is not a usable operating point either. Each small-
signal deck now names the solver with which it converges at every corner, and
the post-processing fails any run that falls back, so a netlist change that
moves a deck back into a fallback fails its rows.

``stab_path`` was tried three ways. Forcing the path's current with an offset
on its input and cancelling it at ``x`` with a copy of the path on ``in`` and
a current-controlled source found no operating point at slow. A fixed
cancelling current taken from a sweep of the copy left 0.33 to 0.41 V on
``vint`` at the 10 and 100 % shares, because a cancelling error of a fraction
of a nanoampere meets Ra's 0.5 GOhm (runs ``build/r5``), and at slow the
forced operating points still fell back under every solver option above. The
bench now keeps the working operating point and adds, for each share, the
path's transconductance at that share from ``in`` to ``x``, taken from the
sweep of the copy (``stab_path``, runs ``build/r6``).

1.25 Distortion with eight Ra elements
--------------------------------------
``swing_distortion`` fell from 0.0669, 0.0680, 0.0354 and 0.0863 % (commit
aa870de, runs ``build/b0`` in a checkout of that commit) to 0.0297, 0.0253,
0.0182 and 0.0533 % at tt, slow, slow_hot and
fast (``swing``, runs ``build/r4``). This moves the figure by more than 2 %
from commit aa870de, in the direction of less distortion. At 20 kHz the servo
still carries about a tenth of the signal, and Ra's conductance grows with the
voltage across each element: with eight elements each sees an eighth of the
swing. With four elements and the same servo the figure was 9 % higher than
before. The slew path adds none of it: with the path's output cut in a copy of
the ``swing`` deck at tt, THD was 0.0296733 % against 0.0296731 % with the path in
(hand runs of the deck of run ``build/r1/swing_tt``).

1.26 MEPR elements wake one after another at power-up
-----------------------------------------------------
The start-up bench takes most of its solver steps between 45 and 72 us at
tt, where every gate node of the extracted MEPR steps up and down while
``outdc`` dips. Hand runs of the ``startup`` deck with every chain, gate and
wake node saved (extracted and schematic MEPR, tt, slow and fast, and the
corner crossings) show a wake sequence, not an oscillation. At power-up each
gate capacitor carries its gate up with the element's upper node, so every
element is off and the chain nodes ``n1`` to ``n15`` have no dc path. Each
wake sense runs from its element's upper node, so only the top element, whose
upper node is ``outdc``, can wake by itself. Its pull-down takes the gate to
ground, the element conducts and lifts the next node to ``outdc``, and that
element's wake sense trips in turn. At tt the top element wakes at 45.6 us
and the bottom one at 71.1 us, 0.6 to 3.3 us apart, and at slow the sequence
runs from 73.7 to 121.9 us. At fast an overshoot of ``in`` wakes the bottom
element first. Each step lasts as long as the wake inverter takes to bring
``e`` to the threshold of XMn (0 to 2 us), plus the time XMn needs to take
0.5 V off the 4 pF gate capacitor at 2 to 8 uA (0.3 to 0.9 us). Reltol 1e-5
with a 20 ns step limit moved no wake time by more than 0.06 us.

Every element wakes once, and no element woke again in any of the runs. The
sequence ends when the bottom element joins ``in`` to ``outdc``: ``in`` jumps
0.3 to 0.6 V above ``vin``, ``vint`` swings from rail to rail, and the
differentiator kicks ``nbias_diff`` by 0.39 to 0.69 % (eletia corner
crossings, section 3.1). That kick sets the start-up figure wherever it
passes the 0.5 % tolerance, 71.3 us at tt. At slow it is 0.39 % at 3.0 V and
0.46 % at 3.6 V, so the rows read 84.1 and 83.1 us although the sequence ends
at 122 us, and a kick 0.04 % larger at slow and 3.6 V would move
``startup_high_supply`` to about 123 us. A fix would wake all elements
together, with a power-on line to the 16 pull-downs or with wake senses
powered from a node that is up early, and its line across the array would
have to be checked against supply rejection (section 3.5). No change has been
made, and the margin stands as measured.

2. Bench failures
=================

2.1 Photodiode junction
-----------------------
The kit's antenna diode as photodiode junction, and then a plain junction with
no capacitance or with series resistance, stalled supply-ramp and step
transients with 'timestep too small' at the diode. The bench junction now has
0.2 pF of zero-bias capacitance (0.12 pF at the operating point, beside the
5 pF source), and every run uses ``trtol=1``. The 10 ms supply ramp still
stalled at the slow corner near 1.5 V of supply, while most devices were off
and some nodes had no dc path, so every run also uses ``rshunt=1e15``. That
carries 1 fA at 1 V, against 37 pA for the smallest bias current.

2.2 MEPR curve from a floating node
-----------------------------------
Driving the MEPR alone with a current that starts at zero let the operating
point settle with the whole chain at 0 V at -40 C. The ``mepr_alone`` bench now
sweeps the voltage on the chain top downward. Starting 1.3 V above ``vin``, the
first point still needed ngspice's transient fallback at the fast corner at
-40 C, so the sweep now starts 1.0 V above ``vin`` with nodesets along the
chain, and the figures did not move.

2.3 Ideal tuning source during supply ramps
-------------------------------------------
An ideal tuning current forced its node while the supply was still near 0 V and
stopped the ``power`` run. The bench source now loses its current below 0.2 V
of headroom, as a mirror output would.

2.4 Steps after a photocurrent edge
-----------------------------------
The falling-step bench stalled with 'timestep too small' just after the edge,
at the fast corner with a 2 us step limit and at the slow corner with 1 us.
Both settling benches now run with reltol=1e-5 and a 1 us limit, which ran at
every corner.

3. Layout failures
==================

The layout notes name ``make layout`` (Magic running ``layout/mepr.tcl``) and
the signoff runs given in each note.

3.1 Kit generator changes the edit cell
---------------------------------------
The first script called the kit's device generator (``magic::gencell_makecell``)
while drawing the element. The generator leaves its new device as the cell
being edited, so the next placements were made inside the device ("circular
structure") and the top cell was never saved. Every kit cell is now generated
once, before any drawing, and its port label positions are read at that time.

3.2 Magic exits 0 after a script error
--------------------------------------
A Tcl error in the script (an array index with a space) was printed as "Error
parsing" while Magic still exited 0, so make would have gone on with whatever
cells were left from an earlier run. The layout rule now empties
``build/layout`` first and fails unless the script's last line was printed and
``mepr.mag`` exists.

3.3 Nodesets and the flat extracted MEPR
----------------------------------------
With the extracted MEPR, every run of ``signoff sim signoff/eletia.toml ac
--corner tt`` stopped with ".nodeset syntax error". The extracted netlist is
flat and names an element's gate ``xe1_g`` where the schematic has ``xe1.g``.
signoff renames such nets only for a drawn cell that the deck instantiates
itself (``mepr_alone`` and the loop benches), not for the MEPR inside the
included ``tia``. ngspice only warns about a nodeset of a missing node when its
value is a plain number. When the value is an expression, it reports a syntax
error and runs nothing. The TIA nodesets now set the chain nodes, which both
netlists share, and each wake inverter output at 0 V under both of its names.
The gate and wake sense nodes are no longer set. Every TIA bench then found
its operating point at every corner on the extracted MEPR (``signoff run
signoff/eletia.toml``, run ``build/sim_layout_eletia``).

3.4 Loop recovery at slow_hot on the extracted MEPR
---------------------------------------------------
In ``signoff run signoff/eletia.toml`` (run ``build/sim_layout_eletia``) the
``settle`` bench at slow_hot gave no figure: 5 ms after the 0 to 1 uA step
``vint`` was still 67.7 mV from ``vmid``, against 50 mV for a recovered loop.
On the schematic the same run gives 27.5 mV
(``build/sim_layout_settle_sch``). In both, the recovery path slews ``outdc``
until about 2.7 ms. On the extracted MEPR the tail after it is slower, because
each gate node has about 13 fF to ``vss`` and 18 fF to nodes other than
``vss`` and its own ``hi``. When the chain rises by up to 0.58 V these capacitors pull every
gate drive down by a few millivolts, and the 150 pA leg takes about a
millisecond to restore it. Hand runs of the extracted deck with the
capacitors taken out confirm it: without the 16 gate-to-``vss`` capacitors
``vint`` is 35 mV from ``vmid`` at 5 ms, and without any gate capacitor 26 mV.

The long leg and wake sinks were turned so that their long metal2 returns
carry ``vss``, and the gate riser was moved over the element's n-well. The
gate-to-``vss`` capacitance fell to 12.4 fF and ``vint`` to 62.1 mV
(``signoff sim signoff/eletia.toml settle --corner slow_hot``, run
``build/sim_layout_settle2``). Magic gives the 52 um top plate of ``XCf``
alone 7.4 fF to the substrate, whatever is drawn around or under it (a bare
capacitor extracted with a wider bottom plate, a TopMetal1 ring or an n-well
beneath). Interpolating between the hand runs, that alone leaves ``vint``
about 53 mV from ``vmid``, so the layout by itself cannot give the 50 mV test
a useful margin at slow_hot.

After the reference changes of notes 1.13 to 1.17 the same bench gave 78.0 mV
at slow_hot, and the loop came back 4.29 ms after the step at fast
(``signoff sim signoff/eletia.toml settle``, run ``build/sim_me_settle2``,
extracted MEPR). Three changes were tried, each on a copy of that slow_hot run
with the extracted netlist edited by hand:

.. list-table::
   :header-rows: 1

   * - Change
     - ``vint`` from ``vmid`` at 5 ms
   * - none
     - 78.0 mV
   * - gate capacitors ``XCf`` halved to 2 pF
     - 67.8 mV
   * - leg diode ``XMb`` and leg sink ``XMs`` twice as wide (2 um)
     - 25.8 mV
   * - both
     - 23.7 mV

A recovery diode pair across Ra was tried first, on the schematic servo
(``XMr1`` and ``XMr2``, 1u/100u PMOS from ``x`` to ``u``, one for each step
direction). The 7 ms ``settle`` runs at the four corners had not finished
after 11 minutes, and a copy at tt cut to 1.5 ms not after 10, against about
2 minutes for a whole run without the diodes. The time steps of the tt copy
repeated with a period near 8.6 us from the step on, which points to a
servo oscillation near 115 kHz while a diode conducts. The waveform was not
saved, and the diodes were removed.

With ``XMb`` and ``XMs`` 2 um wide on the drawn MEPR, the loop was back
2.05, 1.39, 3.99 and 3.09 ms after the step at tt, slow, slow_hot and fast,
with ``vint`` at most 25.9 mV from ``vmid`` at 5 ms, but the whole run
(``signoff run signoff/eletia.toml``, run ``build/run_final``) showed what the
wider legs cost. The narrow 1 um devices had carried less than their ratio
(note 1.8), so the 2 um legs carried more than twice the current, and Rdc at
1 uA fell from 0.83 to 0.36 MOhm at slow and -40 C (``mepr_alone``). The
chord at 1 uA fell to 0.25 to 0.45 V, f_low rose to
3.52 kHz at slow against the limit of 3.2 kHz, and the input noise rose to
254 to 275 fA/rtHz. A longer leg diode brings the chord back at -40 C but
not at 85 C: with ``XMb`` at 2u/60u the chord was 0.55 V at slow and -40 C,
while at slow_hot the chain saturated below 1 uA (hand runs of the
``mepr_alone`` deck on the extracted netlist). A lower tuning current with the
2 um legs behaved the same, and it would also have moved Ra, whose legs
mirror the same line. The legs are therefore back at 1 um and 150 pA.

The settling row and the two recovery rows stay open at slow_hot on the drawn
MEPR, after the three recorded attempts above (the layout changes, the
recovery diodes and the wider legs). The analysis points at the leg's
time constant, Cf over the leg diode's transconductance, about 1.1 ms at
150 pA, against the 50 mV test on ``vint`` that the 25 mV static offset of
the servo already half uses.

A fourth attempt was tried on the netlist before any layout work: each
element's leg sink ``Ms`` and leg diode ``Mb`` were repeated as 2, 3 and 4
parallel 1 um units in the extracted MEPR of the ``settle`` run at slow_hot
(run ``build/sim_settle_base``, netlist edited by hand, ngspice run by hand
in ``build/exp_leg``, ``build/exp_leg3`` and ``build/exp_leg4``). The units
keep the narrow-device ratio, so the element's gate drive and the chord stay
where they were. The results are given below.

=======================  ===========================  ==============
Leg units per element    ``vint`` from ``vmid`` at    Recovery (ms)
                         5 ms (mV)
=======================  ===========================  ==============
1 (drawn)                78.0                         no value
2                        43.8                         4.85
3                        31.9                         4.54
4                        27.5                         4.38
6                        24.9                         4.25
=======================  ===========================  ==============

With four units, the eight mismatch samples of ``recovery_mismatch`` (sample
run folders of ``build/sim_leg_mm``, netlists edited the same way) recovered
in 4.20 to 4.93 ms with ``vint`` 22.6 to 46.9 mV from ``vmid`` at 5 ms, and
the slowest of them (sample 4) in 4.82 ms with six units (``build/exp6_s4``).
That sample's ``vint`` ends 33.5 mV from ``vmid`` at 7 ms, against 23.2 mV
for the nominal run, so its mismatch uses two thirds of the 50 mV test before
any tail is left. The
MEPR's chord at 1 uA moved from 0.509 to 0.503 V and its noise at 100 kHz rose
from 193 to 201 fA/rtHz (``mepr_alone`` at slow_hot and 27 C, ``build/exp_ma``).
The waveforms show where the rest of the time goes: ``vint`` stays at its
clamp for 3.2 ms while Ra's current of about 5 nA recharges C1 and ``outdc``
climbs by the chord, and the legs only shorten the tail after it. The four
units were not drawn. The worst sample passes by 0.07 ms before the new
devices add their own wiring to the gate nodes, which is the capacitance
that causes the miss, and three more 100 um leg diodes need about 9 um more
column pitch. The servo's slew through Ra is the lever that is left, and it
moves fz and with it the lower cutoff, so it is a change of the servo's
design rather than of the MEPR.

The servo was changed instead (notes 1.18 to 1.25), with the MEPR as drawn.
At slow_hot the loop is now back 2.95 ms after the step, 0.865 ms of slew and
2.08 ms of tail, with ``vint`` 12.8 mV from ``vmid`` at 5 ms (``settle``, run
``build/r3``), and the eight mismatch samples recover in 2.62 to 3.14 ms (run
``build/mm``). The settling row and the two recovery rows have left the
pending list.

3.5 Supply ripple through the MEPR's vdd rail
---------------------------------------------
With the drawn MEPR, ``out`` followed ``vdd`` at -33.9 dB at 100 kHz at tt,
against -51.8 dB with the schematic MEPR (``signoff sim signoff/eletia.toml
psrr``, runs ``build/sim_fix_psrr`` and ``build/sim_fix_psrr_sch``), and
-32.6 to -34.8 dB at every corner crossing. The ``vdd`` rail ran in metal3
along every column, next to the element's ``lo`` rail, and the extraction gave
it 59 fF to the chain nodes ``n1`` to ``n15`` and 3.9 fF to ``a``. No element
device uses ``vdd``, so the rail now stops at the left dummy. The same bench
then gave -51.4 dB at tt and -64.2 dB at slow_hot (run ``build/sim_fix_psrr2``),
and DRC and LVS still pass (``signoff run signoff/mepr.toml --only drc,lvs``).


4. Model failures
=================

4.1 Plot names of repeated noise analyses
-----------------------------------------
The block deck of the model runs five ``noise`` analyses after an operating
point and two ``ac`` runs. It read each spectrum from ``noise1``, ``noise3``
and so on, as the MEPR bench does, and the first read failed with "no such
plot named noise1": ngspice numbers new plots from one counter for every
analysis type, so the first noise plots were ``noise2`` and ``noise3``. Each
read now follows its analysis with ``setplot previous``, which selects the
spectrum plot whatever its number (hand run of a three-line deck).

4.2 Signs of the sense currents
-------------------------------
The first model run stopped at its own check that the MEPR carries the 1 uA
test current: it read -0.994 uA, and the chord sweep read -1.4 to 0.16 uA.
Both had taken the current of a sense source with the sign of the MEPR bench,
whose sources sit the other way round. Current that flows from the chain into
the sense source's positive node is positive in ngspice, so both now read
``i()`` without the minus sign (0.994 uA, 6 nA going to the 16 leg sinks).

4.3 Block deck solved as one circuit
------------------------------------
With the chord and swing sweeps in the same deck as the followers, the servo
and three MEPR copies, every point of each sweep solved the whole deck, and a
corner took 7 minutes before the first noise analysis. The sweeps now run in
decks of their own with only the reference and the swept block, 10 s each,
and the block deck takes 2.6 minutes at tt (hand runs in the run folder of
``signoff sim signoff/eletia.toml model --corner tt``).

4.4 A MEPR of eight elements stops the TIA benches
--------------------------------------------------
The first choice for the planted fault that moves the model was the MEPR drawn
with 8 columns. Every TIA bench that includes the shared nodesets then stopped
with ".nodeset syntax error", because the nodesets of the chain nodes ``n9``
to ``n15`` carry expressions, and ngspice rejects an expression on a node that
the netlist lacks (run ``build/sim_m8`` in a patched copy). A crashed run is
no catch, so the planted fault that moves the model is Ci at half its length,
which doubles Zt (2.02 MOhm at tt, run ``build/sim_ci`` in a patched copy) and
the model's Zt with it. The model itself reads the element count from the
netlist, and its own chord sweep sets nodesets for the elements it finds. The
nodesets of every bench are now written at build time from the netlists
(``eletia/nodesets.py``), for the nets that both MEPR netlists name alike,
and with the eight-element schematic of ``tests/cases/mepr_eight_elements.patch``
every bench ran at tt without a nodeset warning (``signoff sim
signoff/eletia.toml BENCH --corner tt --schematic``, runs ``build/s8`` in a
patched copy).

5. Tuning DAC and trim failures
===============================

5.1 Trim search in one run
--------------------------
The first trim search stepped the tuning current with alterparam and reset
in one ngspice run. Reset re-loads the circuit and drops the trim
temperature set by ``option temp``, and every operating point started again
with gmin stepping, 12 to 13 s each (hand runs at tt and slow with a
behavioural stand-in of the DAC). Each code is now a deck of its own. After
the first code every node starts from the last operating point, which takes
1.2 s instead of 12.5 s, and the same netlist in every deck keeps the
sample's mismatch (in one mismatch sample at tt the offsets of ``in`` and
``vint`` agreed to five digits between two decks).

5.2 A dc sweep of the tuning current for the trim
-------------------------------------------------
A sweep of the tuning current from 0.8 to 0.1 uA at tt took 92 s and fell
back to gmin stepping at several points and to a transient run at its first.
The search now runs a secant on ln code against -ln(1 - exp(-chord / N UT)),
which rises as ln code in weak inversion, from the nominal code, and ends
when two adjacent codes bracket the target. It takes two to four operating
points for each current.

5.3 Operating points at -40 C
-----------------------------
At slow the operating point fell back to a transient run for ac at 2 uA and
3.0 V with the bench's doubled tuning current, from the generated nodesets
with the chord set for 1 or 2 uA, from the trim's operating point at 27 C,
and with KLU. With the DAC the dark operating point and the one at 1 uA fell
back too, and with them ac at 0 and 1 uA, settle and the start-up deck. For
the TIA alone, a sweep of the photocurrent from the dark, with the tuning
current moving from its base value to the deck's own, reaches every corner.
Its first point fell back with behavioural sources and converges with linear
ones. With the DAC at -40 C that sweep fell back at its first point too, so
each working point is found at 27 C and carried to the corner by a sweep of
the temperature. The same continuation ends case S7 of the design review.

5.4 DAC gate line slewed by its reference
-----------------------------------------
In the first DAC the reference diode sat on the unit gate line, and its
208 nA had to pull about 30 pF of unit gates down from vdd after power-up.
``itune`` stayed near 0 V until 110 us and came within 0.5 % of its value
209 us after the start of the supply ramp at tt (``startup_dac``, hand run
``build/t/sdac_tt``). A gate line buffer, a five-transistor OTA with a
1.7 uA tail from the DAC's line, now follows the reference diode's node onto
the unit gates, and ``startup_dac`` gives 83.6 us at tt and 84.1 us at slow
(run ``build/t/sdac4``).

5.5 DAC bench with an operating point for each code
---------------------------------------------------
The first DAC bench solved an operating point for each of the 256 codes with
the whole MEPR as the load, 8 to 10 minutes a run, far beyond 84 runs in CI.
A sweep of the code with the MEPR as the load fell back to gmin stepping and
to a transient run at nearly every code. The load is now the MEPR's tuning
input as the DAC sees it at dc, its 16 diodes XMt at their size, and one dc
sweep runs down from full scale with rshunt 1e12 Ohm. At tt the DNL and INL
moved from 0.0023 and 0.0014 LSB with the MEPR as the load to 0.0013 and
0.0016 LSB (the DAC had gained its gate buffer between the two runs), and a
run takes 10 to 25 s.

5.6 The DAC's bias line in the bias core
----------------------------------------
The DAC's 10 uA line was first a fourth PMOS mirror output of the bias core,
left open wherever the TIA runs without its DAC. With that one device on the
core's gate line, the operating points at -40 C of ``stab_integrator``,
``stab_servo``, ``psrr``, ``swing`` and the model's TIA noise deck fell back
to a transient run (run ``build/t/slowcheck``), also with the line ended in
a diode and with a nodeset on it. With the device taken out of a copy of the
netlist, the model's noise deck converged in 17 s. The bias core now brings
out its gate line, ``pgate``, and the DAC holds the mirror of its own line
(MPL). The TIA alone is the circuit it was before the DAC, and at slow every
one of those benches gives the figures it gave then (``stab_integrator``
68.418 degrees, run ``build/t/slowcheck4``).

5.7 CI time
-----------
Three attempts on the time of ``.ci/run`` were made, and none reached the
aim of 100 CPU-minutes of benches. First, the existing benches were made
cheaper with no row, corner, sample or tolerance fewer: startup with a 5 us
step limit on the solver's own points in place of a 0.5 us limit and a 20 ns
record (123 to 52 CPU-s a run), stab_path by superposition of three ac
analyses in place of twelve (232 to 56 CPU-s at slow), the model's block
decks split (182 to 52 CPU-s at slow), mepr_alone in 10 mV steps and pulse
with a 50 ns step limit, and one OpenBLAS thread for each post-processing
run. The operating points, 9 to 12 s each with gmin stepping, and the
settle, settle_fall and flash decks with reltol 1e-5 and their 1 us step
limit were left as they are, and the old benches fell from about 152 to 68
CPU-minutes. Second, every new bench starts its decks from warm operating
points where it can (the trim search at 1.2 s an operating point, the ac and
noise decks from a sweep at 11 to 15 s a run). Third, the dac bench became
one dc sweep in place of an operating point for each code (8 to 10 minutes
to 10 to 40 s a run). The CI run of commit 5582b51 on a clean clone, with the
machine to itself, then took 1106 s and its benches 116 CPU-minutes, the dac
bench 26 of them over its 84 runs of 20 mismatch samples and the nominal run
at four corners.
