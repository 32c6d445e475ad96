* eletia falling-step settling bench
* -----------------------------------------------------------------------------
* settle_fall.sp  Output error 5 ms after a 1 to 0 uA photocurrent step
* -----------------------------------------------------------------------------
.include ../build/xschem/tia.spice
.include fixture.inc
.include ../build/nodesets/settle_fall.inc

.param step=100u edge=10u idc=1u stop=7m
.csparam step={step} stop={stop}

Vdd     vdd    0      {vdd}
Iph     in     0      pwl(0 {idc} {step} {idc} {step+edge} 0)

* reltol=1e-5: with 1e-4 the steps stalled at the photodiode node right
* after the photocurrent edge, at the slow and fast corners
.option method=gear reltol=1e-5
.save v(out) v(in) v(xdut.vin) v(xdut.vint) v(xdut.vmid) v(outdc)
.control
set wr_singlescale
set wr_vecnames
wrdata params.data step

* fine steps over the edge, coarse over the tail
tran 20n $&stop 0 1u
let out  = v(out)
let in   = v(in)
let vin  = v(xdut.vin)
let vint = v(xdut.vint)
let vmid = v(xdut.vmid)
let outdc = v(outdc)
linearize out in vin vint vmid outdc
wrdata tran.data out in vin vint vmid outdc
.endc
.end
