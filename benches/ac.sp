* eletia transimpedance bench
* -----------------------------------------------------------------------------
* ac.sp  Transimpedance, band edges and peaking
* -----------------------------------------------------------------------------
* Run by eletia.smallsignal, which starts it from a swept working point
* wherever it has a DC current.
.include ../build/xschem/tia.spice
.include fixture.inc
.include ../build/nodesets/ac.inc

Vdd     vdd    0      {vdd}
Iph     in     0      dc {idc} ac 1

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

* transimpedance
ac dec 40 10 100meg
* operating point of that analysis, kept by keepopinfo
set ac_plot = $curplot
setplot previous
let in   = v(in)
let vin  = v(xdut.vin)
let vint = v(xdut.vint)
let vmid = v(xdut.vmid)
wrdata op.data in vin vint vmid
setplot $ac_plot
let zt = mag(v(out))
wrdata ac.data zt
.endc
.end
