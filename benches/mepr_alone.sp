* eletia pseudo-resistor bench
* -----------------------------------------------------------------------------
* mepr_alone.sp  Chord drop, small-signal resistance and noise of the MEPR
* -----------------------------------------------------------------------------
* Node a sits at the vin of the TIA's own reference, which a bench buffer
* copies. The chord comes from a sweep of the voltage on b above a, the noise
* from a run with the test current fed into b and b held at ac ground by a
* large capacitor, so that it is the short-circuit current noise into a. The
* sweep instance, held at 0 V across, gives the noise with no current.
.include ../build/xschem/bias.spice
.param itune=0.25u idc=1u
.csparam idc={idc} low=-0.05 high=1.0

Vdd     vdd    0      {vdd}
Xbias   vdd 0 vref vmid nbias_ota nbias_diff nbias_servo pgate bias
Eref    aref   0      vref 0 1
Btune   vdd    itune  i = {itune} * tanh(max(v(vdd, itune), 0) / 0.1)
Va      a      aref   0
Ib      vdd    b      dc {idc} ac 1
Cb      b      0      1u
Xdut    vdd 0 a b itune mepr
Btune2  vdd    itune2 i = {itune} * tanh(max(v(vdd, itune2), 0) / 0.1)
Va2     a2     aref   0
Vc      c      aref   0
Xcurve  vdd 0 a2 c itune2 mepr
Hsense  sense  0      Va 1
Hzero   zero   0      Va2 1

* start of the sweep, 1 V above vin
.nodeset v(c)=2.25
.include ../build/nodesets/mepr_alone.inc

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

wrdata params.data idc

* chord drop against current, swept down so that the chain starts awake
* The chord at 1 uA is interpolated and the resistances come from a spline,
* so 10 mV steps give the chord of 2 mV steps within 30 uV.
dc Vc $&high $&low -10m
let current = -i(Vc)
let drop = v(c) - v(a2)
wrdata drop.data current drop

* current noise into a at the test current, and with no current
noise v(sense) Ib dec 10 1k 10meg
setplot noise1
let inoise = onoise_spectrum
wrdata noise.data inoise
noise v(zero) Ib dec 10 1k 10meg
setplot noise3
let inoise = onoise_spectrum
wrdata noise_zero.data inoise
.endc
.end
