* eletia model MEPR chord sweep
* -----------------------------------------------------------------------------
* model_chord.sp  MEPR chord against current for the model
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include mepr_nodeset.spice

.param itune=0.25u

Vdd     vdd    0      {vdd}
Xbias   vdd 0 vref vmidref nb_ota nb_diff nb_servo pgate bias
Evin    vin    0      vref    0  1

* -----------------------------------------------------------------------------
* MEPR chord sweep
* -----------------------------------------------------------------------------
Btc     vdd    tc     i = {itune} * tanh(max(v(vdd, tc), 0) / 0.1)
Vca     ca     vin    0
Vc      c      vin    dc 1.0
Xmc     vdd 0 ca c tc mepr

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* swept down so that the chain starts awake
dc Vc 1.0 -0.05 -2m
let current = i(Vca)
let drop = v(c) - v(ca)
wrdata drop.data current drop
.endc
.end
