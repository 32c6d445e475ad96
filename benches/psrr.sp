* eletia supply rejection bench
* -----------------------------------------------------------------------------
* psrr.sp  Output and references per volt of supply ripple
* -----------------------------------------------------------------------------
.include ../build/xschem/tia.spice
.include fixture.inc
.include ../build/nodesets/psrr.inc

Vdd     vdd    0      dc {vdd} ac 1
Iph     in     0      dc {idc}

.option method=gear reltol=1e-4 klu
.control
set wr_singlescale
set wr_vecnames

* operating point
op
let in   = v(in)
let vin  = v(xdut.vin)
let vint = v(xdut.vint)
let vmid = v(xdut.vmid)
wrdata op.data in vin vint vmid

* ripple on vdd
ac dec 40 1k 10meg
let out   = mag(v(out))
let vin   = mag(v(xdut.vin))
let vmid  = mag(v(xdut.vmid))
let vint  = mag(v(xdut.vint))
let outdc = mag(v(outdc))
wrdata psrr.data out vin vmid vint outdc
.endc
.end
