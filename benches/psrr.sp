* eletia supply rejection bench
* -----------------------------------------------------------------------------
* psrr.sp  Output and references per volt of supply ripple
* -----------------------------------------------------------------------------
.include ../build/xschem/tia.spice
.include fixture.inc
.include ../build/nodesets/psrr.inc

Vdd     vdd    0      dc {vdd} ac 1
Iph     in     0      dc {idc}

* The default sparse solver: with KLU the operating points of stab_integrator
* and stab_path fell back to a transient run at slow (-40 C). Which solver
* converges there differs from deck to deck (eletia design failures and
* fixes, note 1.24), and this deck converges with this one at every corner.
* keepopinfo keeps each ac analysis's operating point as a plot of its own,
* so that no separate op is solved.
.option method=gear reltol=1e-4 keepopinfo
.control
set wr_singlescale
set wr_vecnames

* ripple on vdd
ac dec 40 1k 10meg
* operating point of that analysis, kept by keepopinfo
set ac_plot = $curplot
setplot previous
let in   = v(in)
let vin  = v(xdut.vin)
let vint = v(xdut.vint)
let vmid = v(xdut.vmid)
wrdata op.data in vin vint vmid
setplot $ac_plot
let out   = mag(v(out))
let vin   = mag(v(xdut.vin))
let vmid  = mag(v(xdut.vmid))
let vint  = mag(v(xdut.vint))
let outdc = mag(v(outdc))
wrdata psrr.data out vin vmid vint outdc
.endc
.end
