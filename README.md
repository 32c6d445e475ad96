# eletia

eletia is a photocurrent front end for an optical-sensor chip in IHP SG13G2. It
is an integrator-differentiator transimpedance amplifier (TIA) of 1 MOhm from
about 1.5 kHz to 1.6 MHz. Its DC servo returns the photodiode's ambient current
through a 16-element multi-element pseudo-resistor (MEPR), whose pseudo current
mirror sets its resistance from one tuning current, so that up to 1 uA of DC
photocurrent costs little noise. It runs from 3.0 to 3.6 V over -40 to 85 C,
with sg13_hv MOS, rppd resistors and cap_cmim capacitors only. An on-chip
8-bit current DAC, `tune_dac`, sources that tuning current from a bias line of
its own. Its code is trimmed once per die at 27 C and 3.3 V, so that the MEPR's
chord at 1 uA is that of the typical die, and a second trimmed code of about
2.3 times the first serves the 2 uA range. `tia_dac` is the TIA with its DAC.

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
         three 10 uA bias lines, the gate line pbias_dac, start-up

 [tune_dac]  code7..code0 --> itune into the MEPR and Ra, from a 10 uA
             line of its own off pbias_dac: 1x and 16x PMOS units,
             current-steered, gate line buffer
```

The photodiode draws its current out of `in`. The folded-cascode OTA integrates
it on Ci, the two-stage differentiator turns `vint` back into a flat
transimpedance Rd Cd / Ci at `out`, and the servo filter drives `outdc` so that
the MEPR supplies the DC current. The servo is a unity inverter followed by an
H(s) integrator with gamma = C1/C2 = 64 and a zero from Ra, which is eight
tracking pseudo-resistor elements. The integrator OTA drives `outdc` through
a source follower, so that the MEPR's DC current no longer sets its input
offset.
After a large step a slew path, off while `in` stays within a dead zone of
27 to 44 mV of `vin`, carries a bounded current of 64 to 74 nA into the
servo's summing node in either direction (the `stab_path` bench over the four
corners, schematic servo with the MEPR extracted, runs `build/r6`; the same
bench ran in the release run below). A clamp on the integrator output holds
`vint` near 2 `vmid` meanwhile, and a clamp on `outdc` keeps it inside its
window during a long flash. `vin` and `vmid` are the bias core's 10 uA in
a cascoded resistor string with a 15 us filter, so they do not follow the
supply.

The MEPR is drawn in Magic by `layout/mepr.tcl` as one row of 16 element
columns in a common-centroid order, with dummies at both ends (976 um by
167 um). Every TIA bench simulates it extracted from that layout.

![MEPR layout](doc/mepr_layout.png)

## Results

The table gives every row of the specification and the project's own rows,
with the smallest, typical (tt) and largest figure over the four locked
corners, or over a row's mismatch samples. It is written by
`eletia/datasheet.py` (`make datasheet`) from the release run, `signoff run
signoff/eletia.toml --release`, made on a clean clone of commit e43eaec after
`.ci/run` had passed there with an empty HOME, and the datasheet,
`doc/datasheet.rst`, section 4, holds the same table with the noise breakdown
and the model's parameters from the same run. The corners are tt (3.3 V,
27 C), slow (ss, 3.0 V, -40 C, wcs passives), slow_hot (ss, 3.0 V, 85 C, wcs)
and fast (ff, 3.6 V, 85 C, bcs). Every figure of the TIA comes from ngspice
with the MEPR extracted from its layout and the other blocks as schematic
netlists with estimated wire loads, except `model_noise`, which compares the
model of `eletia/model.py` with that netlist. The DAC is a schematic, and the
`dac` bench loads it with the MEPR's 16 tuning diodes. signoff's own table
labels every row "on the schematic", because most blocks are schematics; its
notes and the runs' netlists show the extracted MEPR.

| Row | Corners | Min | Typ (tt) | Max | Limit | Unit | State (source) |
|---|---|---|---|---|---|---|---|
| zt_100k | tt, slow, slow_hot, fast | 0.909 | 1.01 / 1.00 | 1.12 | 0.8 to 1.2 | MOhm | met (schematic, MEPR extracted) |
| f_high | tt, slow, slow_hot, fast | 1.29 | 1.57 / 1.59 | 1.80 | >= 1 | MHz | met (schematic, MEPR extracted) |
| f_low | tt, slow, slow_hot, fast | 1.27 | 1.67 | 1.93 | 0.8 to 3.2 | kHz | met (schematic, MEPR extracted) |
| f_low_mismatch | 20 samples at tt | 1.50 |  | 1.77 | 0.8 to 3.2 | kHz | met (schematic, MEPR extracted) |
| peaking | tt, slow, slow_hot, fast | 0.0163 | 0.0354 / 0.0322 | 0.0665 | <= 1 | dB | met (schematic, MEPR extracted) |
| noise_100k | tt, slow, slow_hot, fast | 213 | 237 | 257 | <= 300 | fA/rtHz | met (schematic, MEPR extracted) |
| noise_100k_typical | tt | 237 | 237 | 237 | <= 180 | fA/rtHz | missed, stretch (schematic, MEPR extracted) |
| settling | tt, slow, slow_hot, fast | 0.00166 | 0.00194 | 0.00928 | <= 10 | mV | met (schematic, MEPR extracted) |
| dc_range | tt, slow, slow_hot, fast | 0.913 | 1.01 | 1.11 | 0.8 to 1.2 | MOhm | met, stretch (schematic, MEPR extracted) |
| pulse_typical | tt | 0.947 | 0.947 | 0.947 | 0.8 to 1.2 |  | met (schematic, MEPR extracted) |
| pulse | tt, slow, slow_hot, fast | 0.856 | 0.947 | 1.07 | 0.8 to 1.2 |  | met (schematic, MEPR extracted) |
| pm_integrator | tt, slow, slow_hot, fast | 65.0 | 68.1 | 68.4 | >= 45 | deg | met (schematic, MEPR extracted) |
| pm_differentiator | tt, slow, slow_hot, fast | 91.2 | 98.7 | 107 | >= 45 | deg | met (schematic, MEPR extracted) |
| pm_servo | tt, slow, slow_hot, fast | 67.0 | 68.5 | 70.6 | >= 45 | deg | met (schematic, MEPR extracted) |
| startup | tt, slow, slow_hot, fast | 54.2 | 71.3 | 84.1 | <= 100 | us | met (schematic, MEPR extracted) |
| power | tt | 2.26 | 2.26 | 2.26 | <= 5 | mW | met (schematic, MEPR extracted) |
| model_noise | tt, slow, slow_hot, fast | 1.71 | 4.74 | 5.55 | <= 20 | % | met (model against schematic, MEPR extracted) |
| settling_fall | tt, slow, slow_hot, fast | 1.97e-05 | 4.05e-05 | 4.05e-05 | <= 10 | mV | met (schematic, MEPR extracted) |
| startup_slow_ramp | tt, slow, slow_hot, fast | 0 | 0 | 0 | <= 100 | us | met (schematic, MEPR extracted) |
| startup_high_supply | tt, slow, slow_hot, fast | 54.2 | 70.9 | 83.1 | <= 100 | us | met (schematic, MEPR extracted) |
| swing_distortion | tt, slow, slow_hot, fast | 0.0182 | 0.0297 | 0.0533 | <= 1 | % | met (schematic, MEPR extracted) |
| mepr_chord | tt, slow, slow_hot, fast | 0.386 | 0.421 / 0.481 / 0.546 | 0.573 | <= 1 | V | met (schematic, MEPR extracted) |
| startup_loop | tt, slow, slow_hot, fast | 989 | 1153 | 1612 | <= 3000 | us | met (schematic, MEPR extracted) |
| supply_rejection | tt, slow, slow_hot, fast | -52.7 | -51.4 | -46.9 | <= -40 | dB | met (schematic, MEPR extracted) |
| recovery | tt, slow, slow_hot, fast | 1.87 | 2.08 | 2.95 | <= 5 | ms | met (schematic, MEPR extracted) |
| recovery_fall | tt, slow, slow_hot, fast | 0.601 | 0.901 | 1.47 | <= 5 | ms | met (schematic, MEPR extracted) |
| recovery_flash | tt, slow, slow_hot, fast | 1.94 | 2.53 | 3.13 | <= 5 | ms | met (schematic, MEPR extracted) |
| servo_offset | tt, slow, slow_hot, fast | 1.21 | 5.89 | 6.08 | -10 to 10 | mV | met (schematic, MEPR extracted) |
| pm_slew_path | tt, slow, slow_hot, fast | 65.6 | 67.1 | 69.0 | >= 45 | deg | met (schematic, MEPR extracted) |
| recovery_overshoot | tt, slow, slow_hot, fast | -7.28 | -6.04 | -1.43 | <= 50 | mV | met (schematic, MEPR extracted) |
| recovery_fall_overshoot | tt, slow, slow_hot, fast | -0.759 | 4.19 | 4.27 | <= 50 | mV | met (schematic, MEPR extracted) |
| recovery_flash_overshoot | tt, slow, slow_hot, fast | -2.36 | 4.14 | 5.22 | <= 50 | mV | met (schematic, MEPR extracted) |
| dac_lsb | tt, slow, slow_hot, fast | 3.02 | 3.32 | 3.39 | <= 5 | nA | met (schematic, MEPR tuning input as 16 diodes) |
| dac_range | tt, slow, slow_hot, fast | 3.31 | 3.31 | 3.31 | >= 3.2 |  | met (schematic, MEPR tuning input as 16 diodes) |
| dac_nominal | tt, slow, slow_hot, fast | 0.233 | 0.256 | 0.261 | 0.175 to 0.325 | uA | met (schematic, MEPR tuning input as 16 diodes) |
| dac_supply | tt, slow, slow_hot, fast | 11.6 | 12.7 | 13.0 | <= 30 | uA | met (schematic, MEPR tuning input as 16 diodes) |
| dac_dnl | 20 samples at tt, slow, slow_hot, fast | 0.0297 |  | 0.253 | <= 0.5 | LSB | met (schematic, MEPR tuning input as 16 diodes) |
| dac_inl | 20 samples at tt, slow, slow_hot, fast | 0.0263 |  | 0.147 | <= 1 | LSB | met (schematic, MEPR tuning input as 16 diodes) |
| dac_monotonic | 20 samples at tt, slow, slow_hot, fast | 0.747 |  | 0.988 | >= 0 | LSB | met (schematic, MEPR tuning input as 16 diodes) |
| offset_mismatch | 20 samples at fast | -0.105 |  | 0.634 | -1 to 1 | mV | met (schematic, MEPR extracted) |
| recovery_mismatch | 8 samples at slow_hot | 2.62 |  | 3.14 | <= 5 | ms | met (schematic, MEPR extracted) |
| recovery_fall_mismatch | 8 samples at slow_hot | 1.43 |  | 1.54 | <= 5 | ms | met (schematic, MEPR extracted) |
| recovery_flash_mismatch | 8 samples at fast | 3.07 |  | 3.28 | <= 5 | ms | met (schematic, MEPR extracted) |
| startup_loop_mismatch | 8 samples at slow_hot | 1580 |  | 1681 | <= 3000 | us | met (schematic, MEPR extracted) |
| mepr_chord_mismatch | 20 samples at slow_hot | 0.551 |  | 0.599 | <= 1 | V | met (schematic, MEPR extracted) |
| trim_code_1u | tt, slow, slow_hot, fast | 68.0 | 76.0 | 83.0 | >= 51 |  | met (schematic, MEPR extracted) |
| trim_code_2u | tt, slow, slow_hot, fast | 156 | 173 | 190 | <= 204 |  | met (schematic, MEPR extracted) |
| trim_lsb | tt, slow, slow_hot, fast | 1.20 | 1.32 | 1.47 | <= 2 | % | met (schematic, MEPR extracted) |
| trim_zt_100k | tt, slow, slow_hot, fast | 0.908 | 1.00 | 1.11 | 0.8 to 1.2 | MOhm | met (schematic, MEPR extracted) |
| trim_f_low | tt, slow, slow_hot, fast | 1.28 | 1.71 | 1.74 | 0.8 to 3.2 | kHz | met (schematic, MEPR extracted) |
| trim_peaking | tt, slow, slow_hot, fast | 0.0193 | 0.0355 | 0.0686 | <= 1 | dB | met (schematic, MEPR extracted) |
| trim_noise | tt, slow, slow_hot, fast | 221 | 238 | 248 | <= 300 | fA/rtHz | met (schematic, MEPR extracted) |
| dac_noise | tt, slow, slow_hot, fast | 2.65 | 2.84 | 2.89 | <= 10 | fA/rtHz | met (schematic, MEPR extracted) |
| trim_settling | tt, slow, slow_hot, fast | 0.000954 | 0.00192 | 0.00891 | <= 10 | mV | met (schematic, MEPR extracted) |
| trim_recovery | tt, slow, slow_hot, fast | 1.50 | 2.04 | 2.93 | <= 5 | ms | met (schematic, MEPR extracted) |
| trim_settling_fall | tt, slow, slow_hot, fast | 2.37e-05 | 3.28e-05 | 4.94e-05 | <= 10 | mV | met (schematic, MEPR extracted) |
| trim_recovery_fall | tt, slow, slow_hot, fast | 0.558 | 0.894 | 1.47 | <= 5 | ms | met (schematic, MEPR extracted) |
| trim_recovery_flash | tt, slow, slow_hot, fast | 1.72 | 2.50 | 3.44 | <= 5 | ms | met (schematic, MEPR extracted) |
| trim_zt_2u | tt, slow, slow_hot, fast | 0.913 | 1.01 | 1.12 | 0.8 to 1.2 | MOhm | met (schematic, MEPR extracted) |
| trim_f_low_mismatch | 20 samples at tt | 1.66 |  | 1.73 | 0.8 to 3.2 | kHz | met (schematic, MEPR extracted) |
| code_step_swing | slow_hot | 115 |  | 115 | <= 500 | mV | met (schematic, MEPR extracted) |
| code_step_settling | slow_hot | 0.00306 |  | 0.00306 | <= 10 | mV | met (schematic, MEPR extracted) |
| range_change_recovery | slow_hot | 3.19 |  | 3.19 | <= 5 | ms | met (schematic, MEPR extracted) |
| startup_dac | tt, slow, slow_hot, fast | 53.9 | 83.5 | 84.1 | <= 100 | us | met (schematic, MEPR extracted) |
| startup_loop_dac | tt, slow, slow_hot, fast | 1007 | 1160 | 1748 | <= 3000 | us | met (schematic, MEPR extracted) |

Every binding row of the specification is met at every corner on the drawn
MEPR, and so is every row of the project's own. The stretch row `dc_range`
is met at 0.91 to 1.11 MOhm with the bench's tuning current doubled at 2 uA,
as the 2 uA code does on chip, and `noise_100k_typical` (180 fA/rtHz) is
missed at 236.7 fA/rtHz.

The DAC's code is trimmed once per die at 27 C and 3.3 V to the chord of
0.48 V at 1 uA, and held at each corner's own temperature and supply. The
table below gives the trimmed codes and sets the TIA at the trimmed code
beside the TIA with the bench's 0.25 uA, from the CI run of commit 7436020 on
a clean clone, whose figures the release run repeats.

| Figure | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| 1 uA code | 76 | 83 | 83 | 68 |
| 2 uA code | 173 | 190 | 190 | 156 |
| f_low, trimmed / bench's (kHz) | 1.71 / 1.67 | 1.74 / 1.40 | 1.28 / 1.27 | 1.57 / 1.93 |
| noise at 100 kHz, trimmed / bench's (fA/rtHz) | 237.6 / 236.7 | 221.3 / 212.7 | 242.7 / 242.4 | 247.7 / 256.8 |
| DAC's share of the noise (fA/rtHz) | 2.84 | 2.89 | 2.84 | 2.65 |
| recovery after 0 to 1 uA, trimmed (ms) | 2.04 | 1.50 | 2.93 | 2.62 |
| start-up at the power-on code with no photocurrent, lines / loop (us) | 83.5 / 1160 | 84.1 / 1007 | 83.5 / 1748 | 53.9 / 1329 |

Slow and slow_hot trim to the same codes, because the die is trimmed at
27 C on the same process. f_low with the trimmed code spans 1.28 to
1.74 kHz and over 20 trimmed mismatch samples at tt 1.66 to 1.73 kHz. At
slow_hot a one-LSB write with 1 uA flowing moves `vint` 115 mV from `vmid`
and leaves `out` within 0.003 mV of its baseline after 5 ms, and the change
from the 1 uA to the 2 uA code with 2 uA flowing is back in 3.19 ms. The DAC
keeps its DNL within 0.25 LSB and its INL within 0.15 LSB over 20 mismatch
samples at each corner.

`.ci/run` on a clean clone with an empty HOME took 1106 s (18 min 26 s) on
8 cores at commit 5582b51, with nothing else running on the machine, and its
benches used 116 CPU-minutes, summed over the run folders from each run's
start to its last file. The 20 minutes were met there, the 100 CPU-minutes
were not:
the dac bench takes 26 of them over its 84 runs, and the benches of the TIA
alone dropped from about 152 to 68 CPU-minutes. The CPU time stands in
`signoff/pending` (case S16 of the design review). Two earlier runs, at
commits 7436020 and e43eaec, took 1249 and 1346 s while another worker's
simulations ran beside them. The clean-clone run of commit cb09d87 took
2947 s with the same benches on a slower machine, where the startup deck at
tt alone takes 110 CPU-s against 52, so the 20 minutes are not met there.

Both release runs end with SIGNOFF PASS: `signoff run signoff/eletia.toml
--release` and `signoff run signoff/mepr.toml --release` on a clean clone of
commit e43eaec, after `.ci/run` had passed there. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. The planted faults, Ci at
half its length, the differentiator's Miller capacitor at a tenth of its
area, one 16x unit of the DAC's bit 7 tied to the dump, and the MEPR's rails
joined in its layout, are all caught. `signoff/pending`, which CI prints,
holds the CI time (case S16 of the design review), the schematic MEPR's runs
at the corners other than tt (case S7), and the parts of the later work that
are not built yet: the register logic, the level shifters and power-on
default, the logic's planted fault, the second channel, and the drawn
integrator and DAC.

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

Run the ac, noise and dac benches and remake the datasheet plots in `doc/`,
`zt.png` at the four corners, `noise.png` at tt and `dac.png` (output current
and DNL against code) at tt, from the runs in `build/plots`:

```
make plots
```

Trim the DAC code of one die and run the TIA at its trimmed codes, here at
slow_hot (the codes and every figure go to the run's `command.log`, the
search's steps to its `trim.log`):

```
signoff sim signoff/eletia.toml trim --corner slow_hot
```

Run one bench at a corner crossing that the locked corners leave out, as the
one-off runs of the corner crossings document did:

```
signoff sim benches/crossings.toml stab_servo --corner fast_hot_low
```

Run the model bench at the four corners and the noise bench at 0, 0.3 and
1 uA, and write the model's records in `doc/`, `noise_current` (noise against
DC current, model beside `.noise`) and `dynamic_range` (the integrator's
swing-limited dynamic range), each as CSV and PNG:

```
make records
```

Write the datasheet's tables from the sign-off run that `make test` leaves in
`build/signoff`:

```
make datasheet RUN="make test at <commit>"
```

Run the tests, the measurement code's and the model's unit tests and `signoff
run` on every configuration in `signoff/`:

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
| `eletia/` | Measurement code (spot noise, band edges, peaking, phase margin, pulse, settling, start-up, DAC linearity), the model (`model.py`), its command bench (`characterise.py`), the command benches of the ac and noise decks (`smallsignal.py`) and of the trim (`trim.py`) with their run helpers (`runs.py`), the records and the datasheet tables |
| `tests/` | pytest tests with known answers, the run folders they read in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The configurations of the TIA and of the drawn MEPR, the copies of the locked limits, and the pending list |
| `doc/` | Datasheet with its generated tables and plots, model records, design review, failure notes, corner crossings, MEPR characterisation, layout picture |
