* eletia supply power bench
* -----------------------------------------------------------------------------
* power.sp  Idle supply power after a start from 0 V
* -----------------------------------------------------------------------------
.include ../build/xschem/tia.spice
.include fixture.inc

.param ramp=10u stop=400u average_from=300u
.csparam average_from={average_from} stop={stop}

Vdd     vdd    0      pwl(0 0 {ramp} {vdd})
Iph     in     0      {idc}

.option method=gear reltol=1e-4 klu
.save v(vdd) vdd#branch
.control
set wr_singlescale
set wr_vecnames
wrdata params.data average_from
tran 50n $&stop 0 1u
let power = -v(vdd)*vdd#branch
linearize power
wrdata tran.data power
.endc
.end
