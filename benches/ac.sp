* eletia transimpedance bench
* -----------------------------------------------------------------------------
* ac.sp  Transimpedance, band edges and peaking
* -----------------------------------------------------------------------------
.include ../build/xschem/tia.spice
.include fixture.inc
.include ../build/nodesets/ac.inc

Vdd     vdd    0      {vdd}
Iph     in     0      dc {idc} ac 1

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

* transimpedance
ac dec 40 10 100meg
let zt = mag(v(out))
wrdata ac.data zt
.endc
.end
