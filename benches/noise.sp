* eletia input noise bench
* -----------------------------------------------------------------------------
* noise.sp  Input-referred noise density with the photodiode current
* -----------------------------------------------------------------------------
* Run by eletia.smallsignal, which starts it from a swept working point
* wherever it has a DC current.
.include ../build/xschem/tia.spice
.include fixture.inc
.include ../build/nodesets/noise.inc

Vdd     vdd    0      {vdd}
Iph     in     0      dc {idc} ac 1

.option method=gear reltol=1e-4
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

* noise referred to the photocurrent
noise v(out) Iph dec 20 1k 10meg
setplot noise1
let inoise = inoise_spectrum
wrdata noise.data inoise
.endc
.end
