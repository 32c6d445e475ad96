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
Xbias   vdd 0 vref vmid nbias_ota nbias_diff nbias_servo bias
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

* start of the sweep, 1 V across the chain
.nodeset v(c)={0.4*vdd + 1.0}
+ v(xcurve.n1)={0.4*vdd + 1.0*1/16} v(xcurve.xe1.g)={0.4*vdd + 1.0*1/16 - 0.8} v(xcurve.xe1.d)={0.4*vdd + 1.0*1/16} v(xcurve.xe1.e)=0
+ v(xcurve.n2)={0.4*vdd + 1.0*2/16} v(xcurve.xe2.g)={0.4*vdd + 1.0*2/16 - 0.8} v(xcurve.xe2.d)={0.4*vdd + 1.0*2/16} v(xcurve.xe2.e)=0
+ v(xcurve.n3)={0.4*vdd + 1.0*3/16} v(xcurve.xe3.g)={0.4*vdd + 1.0*3/16 - 0.8} v(xcurve.xe3.d)={0.4*vdd + 1.0*3/16} v(xcurve.xe3.e)=0
+ v(xcurve.n4)={0.4*vdd + 1.0*4/16} v(xcurve.xe4.g)={0.4*vdd + 1.0*4/16 - 0.8} v(xcurve.xe4.d)={0.4*vdd + 1.0*4/16} v(xcurve.xe4.e)=0
+ v(xcurve.n5)={0.4*vdd + 1.0*5/16} v(xcurve.xe5.g)={0.4*vdd + 1.0*5/16 - 0.8} v(xcurve.xe5.d)={0.4*vdd + 1.0*5/16} v(xcurve.xe5.e)=0
+ v(xcurve.n6)={0.4*vdd + 1.0*6/16} v(xcurve.xe6.g)={0.4*vdd + 1.0*6/16 - 0.8} v(xcurve.xe6.d)={0.4*vdd + 1.0*6/16} v(xcurve.xe6.e)=0
+ v(xcurve.n7)={0.4*vdd + 1.0*7/16} v(xcurve.xe7.g)={0.4*vdd + 1.0*7/16 - 0.8} v(xcurve.xe7.d)={0.4*vdd + 1.0*7/16} v(xcurve.xe7.e)=0
+ v(xcurve.n8)={0.4*vdd + 1.0*8/16} v(xcurve.xe8.g)={0.4*vdd + 1.0*8/16 - 0.8} v(xcurve.xe8.d)={0.4*vdd + 1.0*8/16} v(xcurve.xe8.e)=0
+ v(xcurve.n9)={0.4*vdd + 1.0*9/16} v(xcurve.xe9.g)={0.4*vdd + 1.0*9/16 - 0.8} v(xcurve.xe9.d)={0.4*vdd + 1.0*9/16} v(xcurve.xe9.e)=0
+ v(xcurve.n10)={0.4*vdd + 1.0*10/16} v(xcurve.xe10.g)={0.4*vdd + 1.0*10/16 - 0.8} v(xcurve.xe10.d)={0.4*vdd + 1.0*10/16} v(xcurve.xe10.e)=0
+ v(xcurve.n11)={0.4*vdd + 1.0*11/16} v(xcurve.xe11.g)={0.4*vdd + 1.0*11/16 - 0.8} v(xcurve.xe11.d)={0.4*vdd + 1.0*11/16} v(xcurve.xe11.e)=0
+ v(xcurve.n12)={0.4*vdd + 1.0*12/16} v(xcurve.xe12.g)={0.4*vdd + 1.0*12/16 - 0.8} v(xcurve.xe12.d)={0.4*vdd + 1.0*12/16} v(xcurve.xe12.e)=0
+ v(xcurve.n13)={0.4*vdd + 1.0*13/16} v(xcurve.xe13.g)={0.4*vdd + 1.0*13/16 - 0.8} v(xcurve.xe13.d)={0.4*vdd + 1.0*13/16} v(xcurve.xe13.e)=0
+ v(xcurve.n14)={0.4*vdd + 1.0*14/16} v(xcurve.xe14.g)={0.4*vdd + 1.0*14/16 - 0.8} v(xcurve.xe14.d)={0.4*vdd + 1.0*14/16} v(xcurve.xe14.e)=0
+ v(xcurve.n15)={0.4*vdd + 1.0*15/16} v(xcurve.xe15.g)={0.4*vdd + 1.0*15/16 - 0.8} v(xcurve.xe15.d)={0.4*vdd + 1.0*15/16} v(xcurve.xe15.e)=0
+ v(xcurve.xe16.g)={0.4*vdd + 1.0*16/16 - 0.8} v(xcurve.xe16.d)={0.4*vdd + 1.0*16/16} v(xcurve.xe16.e)=0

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

* current noise into a at the test current, and with no current
op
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
