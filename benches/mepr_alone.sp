* eletia pseudo-resistor bench
* -----------------------------------------------------------------------------
* mepr_alone.sp  Chord drop, small-signal resistance and noise of the MEPR
* -----------------------------------------------------------------------------
* Node a sits at vin as in the TIA. The chord comes from a sweep of the
* voltage on b, the noise from a run with the test current fed into b and b
* held at ac ground by a large capacitor, so that it is the short-circuit
* current noise into a.
.param itune=0.25u idc=1u
.csparam idc={idc} low={0.4*vdd - 0.05} high={0.4*vdd + 1.3}

Vdd     vdd    0      {vdd}
Btune   vdd    itune  i = {itune} * tanh(max(v(vdd, itune), 0) / 0.1)
Va      a      0      {0.4*vdd}
Ib      vdd    b      dc {idc} ac 1
Cb      b      0      1u
Xdut    vdd 0 a b itune mepr
Btune2  vdd    itune2 i = {itune} * tanh(max(v(vdd, itune2), 0) / 0.1)
Va2     a2     0      {0.4*vdd}
Vc      c      0      {0.4*vdd}
Xcurve  vdd 0 a2 c itune2 mepr
Hsense  sense  0      Va 1

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

wrdata params.data idc

* chord drop against current, swept down so that the chain starts awake
dc Vc $&high $&low -2m
let current = -i(Vc)
let drop = v(c) - v(a2)
wrdata drop.data current drop

* current noise into a at the test current
op
noise v(sense) Ib dec 10 1k 10meg
setplot noise1
let inoise = onoise_spectrum
wrdata noise.data inoise
.endc
.end
