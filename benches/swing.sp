* eletia large-signal distortion bench
* -----------------------------------------------------------------------------
* swing.sp  Distortion of out for a 100 nA, 20 kHz photocurrent sine
* -----------------------------------------------------------------------------
* The peak swings vint by about 0.5 V, near the end of its linear range, so
* any nonlinearity of Ra or the servo shows up in out.
.include ../build/xschem/tia.spice
.include fixture.inc
.include ../build/nodesets/swing.inc

.param idc=1u amplitude=100n frequency=20k settle=1m periods=10
.csparam frequency={frequency} start={settle} stop={settle + periods/frequency}

Vdd     vdd    0      {vdd}
Iph     in     0      dc {idc} sin({idc} {amplitude} {frequency} 0)

.option method=gear reltol=1e-4 klu
.save v(out) v(xdut.vint)
.control
set wr_singlescale
set wr_vecnames
wrdata params.data frequency start
tran 50n $&stop 0 200n
let out  = v(out)
let vint = v(xdut.vint)
linearize out vint
wrdata tran.data out vint
.endc
.end
