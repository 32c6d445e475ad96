# eletia

eletia is a photocurrent front end for an optical-sensor chip in IHP SG13G2. It
is an integrator-differentiator transimpedance amplifier (TIA) of 1 MOhm from
about 1.5 kHz to 1.6 MHz. Its DC servo returns the photodiode's ambient current
through a 16-element multi-element pseudo-resistor (MEPR), whose pseudo current
mirror sets its resistance from one tuning current, so that up to 1 uA of DC
photocurrent costs little noise. It runs from 3.0 to 3.6 V over -40 to 85 C,
with sg13_hv MOS, rppd resistors and cap_cmim capacitors only.

## Block diagram

```
             Ci 1.5 pF
          +----||-----+
          |           |
 in ------+--[ota_int]+-- vint --+--[diff_amp]------------------ out
 (5 pF    |  (inp=vin)|          |   Cd 6 pF, Rd 250 kOhm
  source) |           |          |
          |           |          +--[servo_filter]-- outdc
          +--[ mepr ]-+---------------------------+
           16 elements, itune                      (outdc = vin + chord)

 [bias]  vin, vmid = vin + 0.2 V from the reference current,
         three 10 uA bias lines, start-up
```

The photodiode draws its current out of `in`. The folded-cascode OTA integrates
it on Ci, the two-stage differentiator turns `vint` back into a flat
transimpedance Rd Cd / Ci at `out`, and the servo filter drives `outdc` so that
the MEPR supplies the DC current. The servo is a unity inverter followed by an
H(s) integrator with gamma = C1/C2 = 64 and a zero from Ra, which is four
tracking pseudo-resistor elements. Ra's conductance rises with the voltage
across it, which recovers the loop after a large step, and a clamp on the
integrator output holds `vint` near 2 `vmid` meanwhile, so that the servo
inverter stays out of its rail. `vin` and `vmid` are the bias core's 10 uA in
a cascoded resistor string with a 15 us filter, so they do not follow the
supply.

The MEPR is drawn in Magic by `layout/mepr.tcl` as one row of 16 element
columns in a common-centroid order, with dummies at both ends (976 um by
167 um). Every TIA bench simulates it extracted from that layout.

![MEPR layout](doc/mepr_layout.png)

## Results

The table gives every row of the specification and the project's own rows,
from the `make test` run of `.ci/run` on a clean clone of commit cf6cfb9
(`signoff run signoff/eletia.toml`), at the four locked corners: tt (3.3 V,
27 C), slow (ss, 3.0 V, -40 C, wcs passives), slow_hot (ss, 3.0 V, 85 C, wcs)
and fast (ff, 3.6 V, 85 C, bcs). Every row runs with the MEPR extracted from
its layout and the other four blocks as schematic netlists with estimated wire
loads. signoff's own table labels every row "on the schematic", because four
of the five blocks are schematics; its notes and the runs' netlists show the
extracted MEPR. Rows at 0 and 1 uA, or at three temperatures, give the range
of their figures. No figure comes from the model, which is not built. The
same rows on the schematic MEPR, and the figures that moved by more than 5 %
on the drawn one, are in the MEPR characterisation, section 5.

| Row | Limit | tt | slow | slow_hot | fast | Status |
|---|---|---|---|---|---|---|
| zt_100k, transimpedance at 100 kHz, 0 and 1 uA | 0.8 to 1.2 MOhm | 1.00 to 1.01 | 1.09 to 1.11 | 1.11 to 1.12 | 0.912 to 0.920 | met |
| f_high, upper -3 dB, 0 and 1 uA | at least 1 MHz | 1.55 to 1.59 | 1.36 to 1.40 | 1.28 to 1.30 | 1.76 to 1.79 | met |
| f_low, lower cutoff at 1 uA | 0.8 to 3.2 kHz | 1.68 | 1.39 | 1.29 | 1.94 | met |
| f_low_mismatch, 20 samples at tt | 0.8 to 3.2 kHz | 1.52 to 1.78 | | | | met |
| peaking, 0 and 1 uA | at most 1 dB | 0.054 | 0.092 | 0.091 | 0.029 | met |
| noise_100k, at 1 uA | at most 300 fA/rtHz | 233 | 210 | 239 | 253 | met |
| noise_100k_typical (stretch) | at most 180 fA/rtHz | 233 | | | | missed by 53, printed only |
| settling, 0 to 1 uA step, error from 5 ms | at most 10 mV | 0.0075 | 0.0046 | no value | 0.017 | open: at slow_hot `vint` is 78 mV from `vmid` at 5 ms |
| dc_range (stretch), 2 uA at 3.0 V | 0.8 to 1.2 MOhm | no value | no value | no value | no value | missed, not planned for |
| pulse_typical, 100 nA for 5 us | 0.8 to 1.2 | 0.957 | | | | met |
| pulse | 0.8 to 1.2 | 0.957 | 1.05 | 1.08 | 0.864 | met |
| pm_integrator | at least 45 deg | 68.1 | 68.4 | 67.3 | 65.0 | met |
| pm_differentiator | at least 45 deg | 98.6 | 107 | 97.4 | 91.2 | met |
| pm_servo (inverter and integrator) | at least 45 deg | 84.8 | 85.3 | 85.3 | 84.4 | met |
| startup, 10 us ramp | at most 100 us | 70.6 | 84.3 | 80.7 | 58.0 | met |
| power, tuning current included | at most 5 mW | 2.10 | | | | met |
| model_noise | at most 20 % | | | | | open, model not built |
| settling_fall, 1 to 0 uA step (own) | at most 10 mV | 0.0000059 | 0.000016 | 0.00045 | 0.000043 | met |
| startup_slow_ramp, 10 ms ramp (own) | at most 100 us | 0 | 0 | 0 | 0 | met |
| startup_high_supply, 10 us ramp to 3.6 V (own) | at most 100 us | 78.3 | 83.3 | 84.1 | 58.0 | met |
| swing_distortion, 100 nA peak at 20 kHz (own) | at most 1 % | 0.067 | 0.068 | 0.035 | 0.086 | met |
| mepr_chord at 1 uA, -40 to 85 C (own) | at most 1.0 V | 0.421 to 0.546 | 0.452 to 0.573 | 0.452 to 0.573 | 0.386 to 0.514 | met |
| startup_loop, whole TIA after a 10 us ramp (own) | at most 3000 us | 1208 | 947 | 1769 | 1492 | met |
| supply_rejection, `out` per volt of `vdd` at 100 kHz (own) | at most -40 dB | -61.4 | -62.5 | -56.0 | -60.3 | met |
| recovery, 0 to 1 uA step (own) | at most 5 ms | 3.43 | 2.95 | no value | 4.29 | open: not back by 5 ms at slow_hot |
| recovery_fall, 1 to 0 uA step (own) | at most 5 ms | 1.71 | 1.22 | 3.19 | 2.78 | met |
| offset_mismatch, `in` against `vin`, 20 samples (own) | -1 to 1 mV | | | | -0.117 to 0.620 | met |
| recovery_mismatch, 8 samples (own) | at most 5 ms | | | no value | | open: `vint` 70 to 104 mV from `vmid` at 5 ms |
| mepr_chord_mismatch, 20 samples (own) | at most 1.0 V | | | 0.551 to 0.599 | | met |

The drawn MEPR passes its own configuration, `signoff/mepr.toml`, with
SIGNOFF PASS in the same run: no DRC error in the kit's deck, an LVS match,
the chord row at every corner and the planted layout fault caught.

The settling row and the two recovery rows miss at slow_hot on the drawn
MEPR. Each gate node of the drawn MEPR has about 13 fF to `vss`, so a step of
the chain pulls every gate drive down by a few millivolts, and the 150 pA leg
needs about a millisecond to restore it. `vint` then reaches the 50 mV test of
a recovered loop only after 5 ms. Three attempts to mend it are recorded in
the failure notes, section 3.4, and the rows stand in `signoff/pending`. The
schematic MEPR meets them, with `vint` 28.6 mV from `vmid` at 5 ms and the loop back 4.08 ms after the step at slow_hot (`signoff sim signoff/eletia.toml settle --schematic`, run `build/run_sch`).

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. The main
configuration ends with SIGNOFF OPEN: the settling and recovery rows at
slow_hot, the model, the planted circuit fault that moves a model figure and
the datasheet are still open, and stand in `signoff/pending`, which CI prints.

The faults check of the main configuration plants a schematic slip in a copy
of the project and remakes its netlists. In `tests/faults/diff_miller_cap_length.patch`
the length of the differentiator opamp's Miller capacitor CC is entered as
2.2 um in place of 22 um. The row pm_differentiator catches it, because the
phase margin drops below 45 degrees at every corner (32.3 to 36.9 degrees,
against 91.2 to 107 degrees on the clean design, from `signoff sim` of
stab_differentiator at the four corners).

## Use

Build the netlists and run the main bench, the 100 nA pulse, at the typical
corner:

```
make pulse
```

Draw the MEPR in Magic into `build/layout`, and remake its picture in `doc/`
after a layout change:

```
make layout
make picture
```

Run the ac and noise benches and remake the datasheet plots in `doc/`,
`zt.png` at the four corners and `noise.png` at tt, from the runs in
`build/plots`:

```
make plots
```

Run one bench at a corner crossing that the locked corners leave out, as the
one-off runs of the corner crossings document did:

```
signoff sim benches/crossings.toml stab_servo --corner fast_hot_low
```

Run the tests, the measurement code's unit tests and `signoff run` on every
configuration in `signoff/`:

```
make test
```

`.ci/run` installs what the tests need and calls `make test`.

## Tools

The following are needed. `signoff`, ngspice, xschem, Magic, KLayout and the kit
come with the machine image, and `.ci/run` stops if one is missing.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs the benches at every corner and judges each row. |
| ngspice 45 | Every bench, with the kit's OSDI models |
| xschem | Netlists the schematics at build time (`-n -s -q -x`) |
| Magic 8.3 | Draws the MEPR from `layout/mepr.tcl` (`make layout`) |
| KLayout | The kit's DRC deck (through signoff), and the layout picture (`layout/plot.py`, run with `$PYTHON_EXE`) |
| IHP SG13G2 kit under `$PDK_ROOT` | Models, xschem symbols, Magic device generators |
| Python 3.11 with numpy, scipy, pytest and matplotlib | Bench post-processing (`eletia/`), the datasheet plots (`doc/plots.py`) and their tests |

## Contents

| Folder | Content |
|---|---|
| `xschem/` | One schematic per block with its symbol, and the `xschemrc` |
| `benches/` | One ngspice deck per bench, with the shared photodiode fixture and nodesets, and `crossings.toml`, the corner crossings for one-off runs |
| `layout/` | Magic script of the common-centroid MEPR, and the script of its picture |
| `eletia/` | Measurement code: spot noise, band edges, peaking, phase margin, pulse, settling, start-up |
| `tests/` | pytest tests with known answers, the run folders they read in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The configurations of the TIA and of the drawn MEPR, the copies of the locked limits, and the pending list |
| `doc/` | Design review, failure notes, corner crossings, MEPR characterisation, layout picture, and the datasheet plots with their script |
