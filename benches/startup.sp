* eletia start-up bench
* -----------------------------------------------------------------------------
* startup.sp  Bias lines, references and the loop after a supply ramp
* -----------------------------------------------------------------------------
* The working point comes from an operating point with the supply at its dc
* value, so a reference that stays in its zero-current state after the ramp
* never matches it.
.include ../build/xschem/tia.spice
.include fixture.inc
.include ../build/nodesets/startup.inc

.param ramp=10u stop=4m tolerance=0.05 line_tolerance=0.005
.csparam stop={stop} ramp_end={ramp}
.csparam tolerance={tolerance} line_tolerance={line_tolerance}

Vdd     vdd    0      dc {vdd} pwl(0 0 {ramp} {vdd})
Iph     in     0      {idc}

.option method=gear reltol=1e-4 klu
.save v(xdut.nb_ota) v(xdut.nb_diff) v(xdut.nb_servo) v(xdut.vin) v(xdut.vmid) v(in) v(xdut.vint)
.control
set wr_singlescale
set wr_vecnames
wrdata params.data tolerance line_tolerance ramp_end

* working point
op
let nbias_ota   = v(xdut.nb_ota)
let nbias_diff  = v(xdut.nb_diff)
let nbias_servo = v(xdut.nb_servo)
let vin         = v(xdut.vin)
let vmid        = v(xdut.vmid)
wrdata op.data nbias_ota nbias_diff nbias_servo vin vmid

* 10 us ramp
* The 5 us limit only bounds the loop's slow settling. While the bias lines
* and the MEPR wake up, in the first 100 us, the solver's own steps stay far
* below it. The record keeps the solver's points, and eletia.post interpolates
* each last exit between them.
tran 20n $&stop 0 5u
let nbias_ota   = v(xdut.nb_ota)
let nbias_diff  = v(xdut.nb_diff)
let nbias_servo = v(xdut.nb_servo)
let vin         = v(xdut.vin)
let vmid        = v(xdut.vmid)
let in          = v(in)
let vint        = v(xdut.vint)
wrdata tran.data nbias_ota nbias_diff nbias_servo vin vmid in vint

.endc
.end
