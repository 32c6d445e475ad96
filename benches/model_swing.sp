* eletia model integrator swing
* -----------------------------------------------------------------------------
* model_swing.sp  Integrator OTA output range for the model
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param itune=0.25u

Vdd     vdd    0      {vdd}
Xbias   vdd 0 vref vmidref nb_ota nb_diff nb_servo pgate bias
Evin    vin    0      vref    0  1

* -----------------------------------------------------------------------------
* Integrator swing
* -----------------------------------------------------------------------------
* Inverting gain of 10 around vin, swept until the output clips.
Vw      w      vin    dc 0
Rwi     w      nw     1meg
Rwf     ow     nw     10meg
Xotaw   vdd 0 vin nw ow nb_ota ota_int
Clw     ow     0      5p

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

op
let vmid_v = v(vmidref)
wrdata swing_op.data vmid_v
dc Vw -0.3 0.3 1m
let step = v(w) - v(vin)
let vout = v(ow)
wrdata swing.data step vout
.endc
.end
