* eletia model MEPR noise run
* -----------------------------------------------------------------------------
* model_mepr.sp  MEPR current noise at the test current for the model
* -----------------------------------------------------------------------------
* Run by eletia.characterise beside model_amplifiers.sp. The current noise
* into a is taken with b held at ac ground, as in the MEPR bench, and a at vin.
.include header.spice
.include cells.spice

.param itune=0.25u idc=1u

Vdd     vdd    0      {vdd}

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
Xbias   vdd 0 vref vmidref nb_ota nb_diff nb_servo pgate bias
Evin    vin    0      vref    0  1

* -----------------------------------------------------------------------------
* MEPR at the test current
* -----------------------------------------------------------------------------
Btm     vdd    tm     i = {itune} * tanh(max(v(vdd, tm), 0) / 0.1)
Ibm     vdd    bm     dc {idc} ac 1
Cbm     bm     0      1u
Vam     am     vin    0
Xmn     vdd 0 am bm tm mepr
Hsense  sense  0      Vam 1

* noopiter as in model_amplifiers.sp
.option method=gear reltol=1e-4 noopiter
.control
set wr_singlescale
set wr_vecnames

* operating point
op
let mepr_i  = i(Vam)
wrdata op_mepr.data mepr_i

* MEPR current noise into a
noise v(sense) Ibm dec 20 100 10meg
setplot previous
let i_mepr = onoise_spectrum
wrdata noise_mepr.data i_mepr
.endc
.end
