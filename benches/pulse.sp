* eletia pulse bench
* -----------------------------------------------------------------------------
* pulse.sp  Response to a 100 nA, 5 us photocurrent pulse
* -----------------------------------------------------------------------------
.include ../build/xschem/tia.spice
.include fixture.inc
.include ../build/nodesets/pulse.inc

.param amplitude=100n edge=20u rise=20n width=5u
.csparam amplitude={amplitude} edge={edge}

Vdd     vdd    0      {vdd}
Iph     in     0      pwl(0 {idc} {edge-rise/2} {idc} {edge+rise/2} {idc+amplitude}
+                         {edge+width-rise/2} {idc+amplitude} {edge+width+rise/2} {idc})

.option method=gear reltol=1e-4 klu
.control
set wr_singlescale
set wr_vecnames
wrdata params.data amplitude edge
tran 5n 40u
let out = v(out)
wrdata tran.data out
.endc
.end
