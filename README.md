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

RESULTS_SECTION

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
| `benches/` | One ngspice deck per bench, with the shared photodiode fixture and nodesets, and `crossings.toml`, the corner crossings for one-off runs |
| `layout/` | Magic script of the common-centroid MEPR, and the script of its picture |
| `eletia/` | Measurement code: spot noise, band edges, peaking, phase margin, pulse, settling, start-up |
| `tests/` | pytest tests with known answers, the run folders they read in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The configurations of the TIA and of the drawn MEPR, the copies of the locked limits, and the pending list |
| `doc/` | Design review, failure notes, corner crossings, MEPR characterisation and layout picture |
