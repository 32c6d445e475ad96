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

 [bias]  vin 1.25 V, vmid 1.45 V, three 10 uA bias lines, start-up
```

The photodiode draws its current out of `in`. The folded-cascode OTA integrates
it on Ci, the two-stage differentiator turns `vint` back into a flat
transimpedance Rd Cd / Ci at `out`, and the servo filter drives `outdc` so that
the MEPR supplies the DC current. The servo is a unity inverter followed by an
H(s) integrator with gamma = C1/C2 = 64 and a zero from Ra, which is four
tracking pseudo-resistor elements. Ra's conductance rises with the voltage
across it, which recovers the loop after a large step.

The references `vin` and `vmid` are the bias core's current in a cascoded
resistor string, filtered to 15 us, so they follow the Vgs of the core over
corners and not the supply. Because `vmid` no longer sits at half the
supply, the integrator OTA clamps `vint` near twice `vmid`, where the servo
inverter's output reaches 0 V and the Ra elements recover the loop.

## Results

The table gives every row of the specification and the project's own rows, from
`signoff sim signoff/eletia.toml BENCH` runs of every bench on the schematic
netlists with estimated wire loads, at the four locked corners: tt (3.3 V,
27 C), slow (ss, 3.0 V, -40 C, wcs passives), slow_hot (ss, 3.0 V, 85 C, wcs)
and fast (ff, 3.6 V, 85 C, bcs). Rows at 0 and 1 uA give the worse of the two.
No figure comes from an extracted layout yet, and none from the model, which
is not built.

| Row | Limit | tt | slow | slow_hot | fast | Status |
|---|---|---|---|---|---|---|
| zt_100k, transimpedance at 100 kHz, 0 and 1 uA | 0.8 to 1.2 MOhm | 1.01 | 1.11 | 1.12 | 0.911 | met |
| f_high, upper -3 dB, 0 and 1 uA | at least 1 MHz | 1.57 | 1.37 | 1.29 | 1.78 | met |
| f_low, lower cutoff at 1 uA | 0.8 to 3.2 kHz | 1.62 | 1.32 | 1.25 | 1.88 | met |
| f_low_mismatch, 20 samples at tt | 0.8 to 3.2 kHz | 1.46 to 1.75 | | | | met |
| peaking, 0 and 1 uA | at most 1 dB | 0.049 | 0.087 | 0.084 | 0.025 | met |
| noise_100k, at 1 uA | at most 300 fA/rtHz | 232 | 208 | 237 | 251 | met |
| noise_100k_typical (stretch) | at most 180 fA/rtHz | 232 | | | | missed by 52, printed only |
| settling, 0 to 1 uA step, error from 5 ms | at most 10 mV | 0.0016 | 0.0010 | 0.0099 | 0.0019 | met |
| dc_range (stretch), 2 uA at 3.0 V | 0.8 to 1.2 MOhm | no value | no value | no value | no value | missed, not planned for |
| pulse_typical, 100 nA for 5 us | 0.8 to 1.2 | 0.956 | | | | met |
| pulse | 0.8 to 1.2 | 0.956 | 1.05 | 1.08 | 0.863 | met |
| pm_integrator | at least 45 deg | 67.3 | 67.7 | 66.5 | 64.1 | met |
| pm_differentiator | at least 45 deg | 98.7 | 107 | 97.4 | 91.3 | met |
| pm_servo (inverter and integrator) | at least 45 deg | 82.4 | 83.0 | 83.1 | 81.9 | met |
| startup, 10 us ramp | at most 100 us | 69.2 | 84.4 | 80.8 | 55.3 | met |
| power, tuning current included | at most 5 mW | 2.10 | | | | met |
| model_noise | at most 20 % | | | | | open, model not built |
| settling_fall, 1 to 0 uA step (own) | at most 10 mV | 0.0000088 | 0.0000027 | 0.00042 | 0.000018 | met |
| startup_slow_ramp, 10 ms ramp (own) | at most 100 us | 0 | 0 | 0 | 0 | met |
| swing_distortion, 100 nA peak at 20 kHz (own) | at most 1 % | 0.063 | 0.063 | 0.033 | 0.082 | met |
| mepr_chord at 1 uA, -40 to 85 C (own) | at most 1.0 V | 0.548 | 0.575 | 0.575 | 0.516 | met |
| startup_loop, whole TIA after a 10 us ramp (own) | at most 3000 us | 1200 | 906 | 1760 | 1510 | met |
| supply_rejection, `out` per volt of `vdd` at 100 kHz, 1 uA (own) | at most -40 dB | -64.7 | -66.3 | -56.1 | -63.4 | met |

The supply rejection bench also prints `out` at 10 kHz and 1 MHz, which no
row limits. They read -49.6, -48.1, -49.6 and -50.7 dB at 10 kHz and -12.3,
-11.7, -9.7 and -13.1 dB at 1 MHz, at tt, slow, slow_hot and fast.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. The design
is not signed off: the model, the drawn MEPR, the planted faults and the
datasheet are still open, and stand in `signoff/pending`, which CI prints.

## Use

Build the netlists and run the main bench, the 100 nA pulse, at the typical
corner:

```
make pulse
```

Run the tests, the measurement code's unit tests and `signoff run` on every
configuration in `signoff/`:

```
make test
```

`.ci/run` installs what the tests need and calls `make test`.

## Tools

The following are needed. `signoff`, ngspice, xschem and the kit come with the
machine image, and `.ci/run` stops if one is missing.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs the benches at every corner and judges each row. |
| ngspice 45 | Every bench, with the kit's OSDI models |
| xschem | Netlists the schematics at build time (`-n -s -q -x`) |
| IHP SG13G2 kit under `$PDK_ROOT` | Models, xschem symbols |
| Python 3.11 with numpy, scipy and pytest | Bench post-processing (`eletia/`) and its tests |

## Contents

| Folder | Content |
|---|---|
| `xschem/` | One schematic per block with its symbol, and the `xschemrc` |
| `benches/` | One ngspice deck per bench, with the shared photodiode fixture and nodesets |
| `eletia/` | Measurement code: spot noise, band edges, peaking, phase margin, pulse, settling, start-up |
| `tests/` | pytest tests with known answers, and the run folders they read in `tests/cases/` |
| `signoff/` | The configuration, the copy of the locked limits, and the pending list |
| `doc/` | Design review, failure notes and MEPR characterisation |
