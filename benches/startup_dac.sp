* eletia start-up bench with the tuning DAC
* -----------------------------------------------------------------------------
* startup_dac.sp  Start-up with the DAC at its power-on code
* -----------------------------------------------------------------------------
* As startup.sp, with the DAC's bias line and its output, the MEPR's tuning
* line, among the lines that must settle. The code pins are strapped to vdd
* or vss through 1 kOhm at the power-on code 77 (0100 1101), so that they
* follow the ramp as the power-on default does.
.include ../build/xschem/tia_dac.spice
.include fixture_dac.inc
.include ../build/nodesets/startup_dac.inc

.param ramp=10u stop=4m tolerance=0.05 line_tolerance=0.005
.csparam stop={stop} ramp_end={ramp}
.csparam tolerance={tolerance} line_tolerance={line_tolerance}

Vdd     vdd    0      dc {vdd} pwl(0 0 {ramp} {vdd})
Iph     in     0      {idc}

* power-on code
Rcode7  code7  0      1k
Rcode6  code6  vdd    1k
Rcode5  code5  0      1k
Rcode4  code4  0      1k
Rcode3  code3  vdd    1k
Rcode2  code2  vdd    1k
Rcode1  code1  0      1k
Rcode0  code0  vdd    1k

.option method=gear reltol=1e-4 klu
.save v(xdut.xtia.nb_ota) v(xdut.xtia.nb_diff) v(xdut.xtia.nb_servo) v(xdut.xdac.nbias) v(xdut.itune)
+ v(xdut.xtia.vin) v(xdut.xtia.vmid) v(in) v(xdut.xtia.vint)
.control
set wr_singlescale
set wr_vecnames
wrdata params.data tolerance line_tolerance ramp_end

* working point
op
let nbias_ota   = v(xdut.xtia.nb_ota)
let nbias_diff  = v(xdut.xtia.nb_diff)
let nbias_servo = v(xdut.xtia.nb_servo)
let nbias_dac   = v(xdut.xdac.nbias)
let nbias_tune  = v(xdut.itune)
let vin         = v(xdut.xtia.vin)
let vmid        = v(xdut.xtia.vmid)
wrdata op.data nbias_ota nbias_diff nbias_servo nbias_dac nbias_tune vin vmid

* 10 us ramp, steps as in startup.sp
tran 20n $&stop 0 5u
let nbias_ota   = v(xdut.xtia.nb_ota)
let nbias_diff  = v(xdut.xtia.nb_diff)
let nbias_servo = v(xdut.xtia.nb_servo)
let nbias_dac   = v(xdut.xdac.nbias)
let nbias_tune  = v(xdut.itune)
let vin         = v(xdut.xtia.vin)
let vmid        = v(xdut.xtia.vmid)
let in          = v(in)
let vint        = v(xdut.xtia.vint)
wrdata tran.data nbias_ota nbias_diff nbias_servo nbias_dac nbias_tune vin vmid in vint

.endc
.end
