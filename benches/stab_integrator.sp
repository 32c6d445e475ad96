* eletia integrator loop stability bench
* -----------------------------------------------------------------------------
* stab_integrator.sp  Loop gain of the integrator OTA with the 5 pF source
* -----------------------------------------------------------------------------
* The blocks are wired as in the top level, with the probe at the OTA output.
.include ../build/xschem/tia.spice

.param idc=0 itune=0.25u

Vdd     vdd    0      {vdd}
Btune   vdd    itune  i = {itune} * tanh(max(v(vdd, itune), 0) / 0.1)
Iph     in     0      {idc}
Cpd     in     0      5p
Dpd     0      in     photodiode
.model photodiode d (is=1e-16 n=1.0 cjo=0.2p)

* top level with the probe in vint
Xbias   vdd 0 vin vmid nb_ota nb_diff nb_servo pgate bias
Xota    vdd 0 vin in a nb_ota ota_int
Vprobe  vint   a      dc 0 ac 0
Iprobe  0      a      dc 0 ac 0
XCi     vint in cap_cmim w=31.6u l=31.6u m=1
Xdiff   vdd 0 vint vmid out nb_diff diff_amp
Xservo  vdd 0 vint vmid outdc nb_servo itune in vin servo_filter
Xmepr   vdd 0 in outdc itune mepr
Cout    out    0      5p
Coutdc  outdc  0      2p

* wire loads of the top level
XCWin   in     0      cparasitic C=100f
XCWvint vint   0      cparasitic C=100f
XCWout  out    0      cparasitic C=50f
XCWodc  outdc  0      cparasitic C=50f

.include ../build/nodesets/stab_integrator.inc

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

* voltage injection
alter @Vprobe[acmag] = 1
alter @Iprobe[acmag] = 0
ac dec 20 1k 1g
* operating point of that analysis, kept by keepopinfo
set ac_plot = $curplot
setplot previous
let in   = v(in)
let vin  = v(vin)
let vint = v(vint)
let vmid = v(vmid)
wrdata op.data in vin vint vmid
setplot $ac_plot
let tv = -v(a)/v(vint)

* current injection
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 20 1k 1g
let ib = -i(Vprobe)
let ti = (1 - ib)/ib

* combined
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let re = real(t)
let im = imag(t)
wrdata loop_integrator.data re im
.endc
.end
