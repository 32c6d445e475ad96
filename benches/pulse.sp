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
* Without a step limit of its own, ngspice held the steps at the 5 ns output
* step through the quiet 20 us before the edge. The edges are breakpoints of
* the source, and 50 ns steps resolve the response 1.5 to 3 us after them.
tran 5n 40u 0 50n
let out = v(out)
wrdata tran.data out
.endc
.end
