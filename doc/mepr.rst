==============================
eletia MEPR characterisation
==============================

1. Element
==========

Each of the 16 elements is one sg13_hv_pmos pseudo-resistor (100u/2u) whose
gate is held one diode drop below its upper node by a leg: a diode of 1/5000
of its width over length, fed with 150 pA from the tuning line. The element
and its leg form the pseudo current mirror, so the forward current of the
element is about 5000 times the leg current and follows the tuning current,
not the process. A 4 pF capacitor from gate to upper node filters the leg's
noise and keeps the gate drive fixed while the chain moves. A wake sense pulls
the gate to ground whenever its drive falls 180 mV short, which happens only
after power-up, when the capacitors have coupled every gate up with its node.

With 0.25 uA into ``itune`` each element carries about 1.5 uA forward at full
drive, so at 1 uA the chain sits between triode and saturation. Its noise is
then about 2q(I + 2 I_r)/16, with I_r the reverse current component, which is
above the 2qI/16 floor of the specification's introduction.

2. Results of the MEPR-alone bench
==================================

The table gives the chord drop and small-signal resistance at 0 and 1 uA and
the short-circuit current noise at 100 kHz with 0 and 1 uA, from the
``mepr_alone`` bench (``signoff run signoff/eletia.toml``, row ``mepr_chord``),
on the schematic with estimated wire loads, before the MEPR was drawn and
before ``vin`` was taken from the reference. The drawn MEPR's chord at 1 uA
in the ``make test`` run of commit cf6cfb9 is 0.421, 0.481 and 0.546 V at tt,
0.452, 0.509 and 0.573 V at ss and 3.0 V, and 0.386, 0.450 and 0.514 V at ff,
at -40, 27 and 85 C, within 1.2 % of this table. The slow and slow_hot corners
differ only in temperature, so they are listed once as ss at 3.0 V. Each cell
gives -40, 27 and 85 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Chord at 1 uA (V)
     - Rdc at 0 uA (MOhm)
     - Rdc at 1 uA (MOhm)
     - Noise at 0 uA (fA/rtHz)
     - Noise at 1 uA (fA/rtHz)
   * - tt, 3.3 V
     - 0.425 / 0.483 / 0.548
     - 0.279 / 0.327 / 0.373
     - 0.729 / 0.789 / 0.887
     - 217 / 228 / 233
     - 187 / 196 / 200
   * - ss, 3.0 V
     - 0.457 / 0.511 / 0.575
     - 0.291 / 0.338 / 0.384
     - 0.826 / 0.864 / 0.955
     - 213 / 224 / 229
     - 181 / 191 / 196
   * - ff, 3.6 V
     - 0.390 / 0.452 / 0.516
     - 0.266 / 0.314 / 0.359
     - 0.631 / 0.713 / 0.804
     - 223 / 232 / 237
     - 195 / 202 / 206

With no current the chain is a plain channel resistance and shows its thermal
noise, 4kT/Rdc, which is higher than at 1 uA because Rdc is lower. At 1 uA the
reverse current of each element falls and the noise approaches the shot-noise
floor.

Rdc rises with temperature at a fixed tuning current, by 10 to 13 % from 27 to
85 C, and falls by 4 to 12 % at -40 C, close to the U_T dependence of an
element near weak inversion. The process moves it by less than 10 % either way
at a given temperature. The chain top stays at most 0.58 V above ``in``, so the MEPR window
of 1.2 to 2.7 V at 3.0 V is never approached.

3. Limits
=========

At the tuning current of the benches the chain saturates between 1.25 and
1.5 uA at -40 C. The stretch row of 2 uA at 3.0 V is therefore not met: its
operating point has no solution with ``in`` at ``vin``, and the run gives no
value. A higher tuning current would extend the range at the cost of noise at
1 uA.

4. Layout
=========

The MEPR is drawn by ``layout/mepr.tcl`` in Magic, with the kit's generators
for single devices and capacitors, and is built by ``make layout`` into
``build/layout``. It is one row of 16 element columns at a pitch of 58 um, with
an end column of dummies at each side, and measures 976 um by 167 um
(163,109 um2 as ``mepr.area_um2``). The picture ``doc/mepr_layout.png`` is
made from the built GDS by ``layout/plot.py``.

Each column holds one element. The substrate devices stand in its left part:
the long sinks (``XMds``, ``XMs``, ``XMis``) upright so that the column stays one
capacitor wide, the pull-down ``XMn`` and one unit of the tuning diode. The
right part is the element's own n-well, tied to ``hi``, with ``XMb``, ``XMi``,
``XMd`` and the four-finger pseudo-resistor ``XMr``. The 4 pF gate capacitor
``XCf`` lies on the MIM layer above the devices, with ``g`` on its top plate
and ``hi`` on its bottom plate. Tap strips run beside the long devices over
their whole length. Metal3 rails at the foot of every column carry ``vss`` and
``itune`` through the array and the element's ``lo``, ``hi``, ``g``, ``d`` and
``e`` within it. ``vdd`` reaches only the left end, because a ``vdd`` rail along
the columns coupled 59 fF to the chain nodes and put supply ripple on ``in``
(eletia design failures and fixes, section 3.5). Below the rails, one metal3 track for each chain
node joins ``hi`` of element k to ``lo`` of element k+1 through metal4 risers.

4.1 Placement
-------------

The element in each column, left to right, is given below.

.. list-table::
   :header-rows: 1

   * - Column
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
   * - Element
     - 15
     - 11
     - 4
     - 7
     - 1
     - 3
     - 12
     - 9
     - 8
     - 5
     - 14
     - 16
     - 10
     - 13
     - 6
     - 2

Element k and element 17-k sit mirrored about the array centre, and the
first eight elements also have their centroid there. A linear gradient
therefore leaves the middle node ``n8`` at exactly half the chord and makes
the error of every other node equal to that of its mirror node along the
chain. The largest error is the resistance change over 4 column pitches,
where elements drawn in chain order would give 32. The order is the one of
that kind with the least such error and, after that, the shortest tracks.

The tuning diode is 16 units of 6.25u/2u, one in each column beside the
element's leg sinks, in place of one 100u/2u device with four fingers. The
units spread over the array as the elements do, and each is its own instance
in the schematic, so each draws its own mismatch. The total width is
unchanged. The chord of ``mepr_alone`` at tt on the schematic, before and after
the split, is given below (``signoff sim signoff/eletia.toml mepr_alone
--corner tt``, runs ``build/sim_layout_mepr_before`` and
``build/sim_layout_mepr_after``).

.. list-table::
   :header-rows: 1

   * - Tuning diode
     - -40 C (V)
     - 27 C (V)
     - 85 C (V)
   * - One device, four fingers
     - 0.4249
     - 0.4835
     - 0.5482
   * - 16 units
     - 0.4205
     - 0.4812
     - 0.5459

4.2 Dummies, wells and ports
----------------------------

The left end holds a PMOS dummy of the pseudo-resistor in an n-well, where an
element's n-well would otherwise be the neighbour, and the 0.6 pF tuning-line
capacitor ``XCt`` on the MIM layer. The right end holds NMOS dummies of a leg
sink and of a tuning diode unit with a tap strip, where an element's substrate
devices would be. Every terminal of a dummy is on ``vdd`` (PMOS) or ``vss``
(NMOS), so LVS drops them. NMOS devices share the one substrate, tapped only
to ``vss``.

The ports are labelled on metal3 in the top cell, as given below. The chain
nodes ``n1`` to ``n15`` are labelled on their tracks, so they can be probed.

.. list-table::
   :header-rows: 1

   * - Port
     - Place
   * - ``a``
     - Track of node 0, left edge
   * - ``b``
     - Track of node 16, right edge
   * - ``vss``, ``itune``
     - Through rails, left edge
   * - ``vdd``
     - Rail of the left dummy, left edge

5. Results of the drawn MEPR
============================

``signoff run signoff/mepr.toml`` (run ``build/sim_layout_run2``) ends with
SIGNOFF PASS. The kit's KLayout deck finds no violation, LVS matches 161
devices and the 5 ports, and the extracted netlist carries 4246 fF of wiring
capacitance. Of that, 43 fF is on ``a`` and 107 fF on each gate node, 78 fF
to its own ``hi`` and 12 to 14 fF to ``vss``. The gate's capacitance to
anything but its own ``hi`` slows the loop's return after a large step, which
the settling row at slow_hot does not survive (eletia design failures and
fixes, section 3.4). The planted fault (section 6) is caught by LVS.

The chord of ``mepr_alone`` at 1 uA on the extracted layout (run
``build/sim_layout_run2``) and on the schematic is given below, at -40, 27 and
85 C. The schematic figures are from ``signoff sim signoff/mepr.toml
mepr_alone --schematic`` (run ``build/sim_layout_mepr_sch``). The slow and
slow_hot corners differ only in temperature, so they are listed once as ss at
3.0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted (V)
     - Schematic (V)
   * - tt, 3.3 V
     - 0.4205 / 0.4812 / 0.5458
     - 0.4205 / 0.4812 / 0.5459
   * - ss, 3.0 V
     - 0.4529 / 0.5091 / 0.5730
     - 0.4530 / 0.5091 / 0.5730
   * - ff, 3.6 V
     - 0.3858 / 0.4500 / 0.5134
     - 0.3858 / 0.4500 / 0.5134

The TIA's rows with the drawn MEPR and with the schematic one are compared
below, at tt, slow, slow_hot and fast. The extracted figures are those of the
``make test`` run of ``.ci/run`` on a clean clone of commit cf6cfb9, the
schematic ones from ``signoff sim signoff/eletia.toml ac noise settle
--schematic --samples 0`` on the same commit (run ``build/run_sch``). The other
four blocks are schematics in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic MEPR
     - Extracted MEPR
   * - zt_100k, 0 and 1 uA (MOhm)
     - 1.00 to 1.12
     - 1.00 to 1.12
   * - f_high, 0 and 1 uA (MHz)
     - 1.30 to 1.82
     - 1.28 to 1.79
   * - f_low at 1 uA (kHz)
     - 1.64 / 1.34 / 1.26 / 1.89
     - 1.68 / 1.39 / 1.29 / 1.94
   * - peak, worse of 0 and 1 uA (dB)
     - 0.049 / 0.086 / 0.083 / 0.025
     - 0.054 / 0.092 / 0.091 / 0.029
   * - in_100k at 1 uA (fA/rtHz)
     - 232 / 209 / 237 / 251
     - 233 / 210 / 239 / 253
   * - ``vint`` from ``vmid`` 5 ms after the step (mV)
     - 19.6 / 19.6 / 28.6 / 20.0
     - 23.4 / 21.3 / 78.0 / 32.3
   * - recovery after the 0 to 1 uA step (ms)
     - 1.90 / 1.57 / 4.08 / 3.32
     - 3.43 / 2.95 / over 5 / 4.29

Three figures move by more than 5 %. The recovery time grows by 29 to 88 %,
and ``vint`` at 5 ms by up to 50 mV, because each gate node of the drawn MEPR
has capacitance to ``vss`` and to nodes other than its own ``hi``. A step of
the chain then pulls every gate drive down by a few millivolts, and the
150 pA leg restores it only over about a millisecond, so the servo keeps
moving ``outdc`` after its slew has ended. At slow_hot this takes the loop
beyond the 5 ms test (eletia design failures and fixes, section 3.4). The
peaking grows by 7 to 17 %, from hundredths of a dB, and f_low rises by 2.5
to 3.3 %. The drawn MEPR adds wiring capacitance on ``a`` and from the chain to
``vss`` that the schematic does not have, which is the likely cause, but it
was not isolated by a run. The settling error itself is a
few microvolts to 17 uV in both, so its relative change says nothing.

6. Planted layout fault
=======================

``tests/faults/mepr_rails_joined.patch`` draws the element's own rails across
the whole column pitch, as the through rails are, so each column's chain nodes
touch those of its neighbours. The ``faults`` check of ``signoff/mepr.toml``
applies it to a copy, rebuilds the layout there and requires LVS to fail. In
run ``build/sim_layout_run2`` LVS reported ``a`` and ``b`` shorted.
