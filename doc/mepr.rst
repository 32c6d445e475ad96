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
on the schematic with estimated wire loads. The slow and slow_hot corners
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
