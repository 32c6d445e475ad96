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

 [bias]  vin = 0.4 vdd, vmid = vdd/2, three 10 uA bias lines, start-up
```

The photodiode draws its current out of `in`. The folded-cascode OTA integrates
it on Ci, the two-stage differentiator turns `vint` back into a flat
transimpedance Rd Cd / Ci at `out`, and the servo filter drives `outdc` so that
the MEPR supplies the DC current. The servo is a unity inverter followed by an
H(s) integrator with gamma = C1/C2 = 64 and a zero from Ra, which is four
tracking pseudo-resistor elements. Ra's conductance rises with the voltage
across it, which recovers the loop after a large step.

## Results

The table gives every row of the specification and the project's own rows, from
`signoff run signoff/eletia.toml -j 3` (run `build/sim_layout_eletia2`) with
the MEPR extracted from its layout and the other blocks as schematic netlists
with estimated wire loads, at the four locked corners: tt (3.3 V, 27 C), slow
(ss, 3.0 V, -40 C, wcs passives), slow_hot (ss, 3.0 V, 85 C, wcs) and fast
(ff, 3.6 V, 85 C, bcs). Rows at 0 and 1 uA give the worse of the two. No
figure comes from the model, which is not built.

| Row | Limit | tt | slow | slow_hot | fast | Status |
|---|---|---|---|---|---|---|
| zt_100k, transimpedance at 100 kHz, 0 and 1 uA | 0.8 to 1.2 MOhm | 1.02 | 1.11 | 1.12 | 0.913 | met |
| f_high, upper -3 dB, 0 and 1 uA | at least 1 MHz | 1.59 | 1.39 | 1.31 | 1.82 | met |
| f_low, lower cutoff at 1 uA | 0.8 to 3.2 kHz | 1.68 | 1.38 | 1.29 | 1.94 | met |
| f_low_mismatch, 20 samples at tt | 0.8 to 3.2 kHz | 1.48 to 1.82 | | | | met |
| peaking, 0 and 1 uA | at most 1 dB | 0.052 | 0.091 | 0.088 | 0.027 | met |
| noise_100k, at 1 uA | at most 300 fA/rtHz | 229 | 207 | 237 | 247 | met |
| noise_100k_typical (stretch) | at most 180 fA/rtHz | 229 | | | | missed by 49, printed only |
| settling, 0 to 1 uA step, error from 5 ms | at most 10 mV | 0.0054 | 0.0041 | no value | 0.0060 | open, loop not recovered at 5 ms at slow_hot |
| dc_range (stretch), 2 uA at 3.0 V | 0.8 to 1.2 MOhm | no value | no value | no value | no value | missed, not planned for |
| pulse_typical, 100 nA for 5 us | 0.8 to 1.2 | 0.958 | | | | met |
| pulse | 0.8 to 1.2 | 0.958 | 1.05 | 1.08 | 0.866 | met |
| pm_integrator | at least 45 deg | 66.1 | 66.1 | 65.3 | 62.9 | met |
| pm_differentiator | at least 45 deg | 98.9 | 107 | 97.3 | 91.6 | met |
| pm_servo (inverter and integrator) | at least 45 deg | 84.8 | 85.5 | 85.5 | 84.4 | met |
| startup, 10 us ramp | at most 100 us | 68.6 | 81.2 | 82.8 | 57.3 | met |
| power, tuning current included | at most 5 mW | 2.08 | | | | met |
| model_noise | at most 20 % | | | | | open, model not built |
| settling_fall, 1 to 0 uA step (own) | at most 10 mV | 0.0000053 | 0.000019 | 0.00028 | 0.000028 | met |
| startup_slow_ramp, 10 ms ramp (own) | at most 100 us | 0 | 0 | 0 | 0 | met |
| swing_distortion, 100 nA peak at 20 kHz (own) | at most 1 % | 0.058 | 0.064 | 0.030 | 0.060 | met |
| mepr_chord at 1 uA, -40 to 85 C (own) | at most 1.0 V | 0.546 | 0.573 | 0.573 | 0.513 | met |
| startup_loop, whole TIA after a 10 us ramp (own) | at most 3000 us | 1270 | 1130 | 2120 | 1390 | met |

At slow_hot the settle bench finds `vint` 62.1 mV from `vmid` 5 ms after the
step, beyond the 50 mV of a recovered loop, so the run gives no figure. The
schematic MEPR gives 27.5 mV there. The cause is the gate nodes' wiring
capacitance, described in section 3.4 of the failure notes. The drawn MEPR itself passes its
own configuration, `signoff/mepr.toml` (DRC, LVS, the chord row and the
planted fault).

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. The design
is not signed off: the settling row at slow_hot, the model, two planted circuit
faults, the corner crossings and the datasheet are still open, and stand in
`signoff/pending`, which CI prints.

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
| Python 3.11 with numpy, scipy and pytest | Bench post-processing (`eletia/`) and its tests |

## Contents

| Folder | Content |
|---|---|
| `xschem/` | One schematic per block with its symbol, and the `xschemrc` |
| `benches/` | One ngspice deck per bench, with the shared photodiode fixture and nodesets |
| `layout/` | Magic script of the common-centroid MEPR, and the script of its picture |
| `eletia/` | Measurement code: spot noise, band edges, peaking, phase margin, pulse, settling, start-up |
| `tests/` | pytest tests with known answers, the run folders they read in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The configurations of the TIA and of the drawn MEPR, the copies of the locked limits, and the pending list |
| `doc/` | Design review, failure notes, MEPR characterisation and layout picture |
