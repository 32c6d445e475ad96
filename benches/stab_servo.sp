* eletia servo amplifier stability bench
* -----------------------------------------------------------------------------
* stab_servo.sp  Loop gains of the servo inverter and integrator
* -----------------------------------------------------------------------------
* The blocks are wired as in the top level, with the servo filter opened into its
* network and two amplifiers, and one probe at each amplifier output. The
* probes are measured one at a time.
.include ../build/xschem/tia.spice

.param idc=0 itune=0.25u

Vdd     vdd    0      {vdd}
Btune   vdd    itune  i = {itune} * tanh(max(v(vdd, itune), 0) / 0.1)
Iph     in     0      {idc}
Cpd     in     0      5p
Dpd     0      in     photodiode
.model photodiode d (is=1e-16 n=1.0 cjo=0.2p)

* top level with the probes in u and outdc
Xbias   vdd 0 vin vmid nb_ota nb_diff nb_servo pgate bias
Xota    vdd 0 vin in vint nb_ota ota_int
XCi     vint in cap_cmim w=31.6u l=31.6u m=1
Xdiff   vdd 0 vint vmid out nb_diff diff_amp
Xsnet   vdd 0 vint n1 u x outdc itune servo_network
Xsinv   vdd 0 vmid n1 ua nb_servo servo_opamp
Vprobe_inv u ua dc 0 ac 0
Iprobe_inv 0 ua dc 0 ac 0
Xsint   vdd 0 vmid x oa nb_servo servo_ota
Xslew   vdd 0 in vin x nb_servo servo_slew
Xclamp  vdd 0 outdc x nb_servo servo_clamp
Vprobe_int outdc oa dc 0 ac 0
Iprobe_int 0 oa dc 0 ac 0
Xmepr   vdd 0 in outdc itune mepr
Cout    out    0      5p
Coutdc  outdc  0      2p

* wire loads of the top level
XCWin   in     0      cparasitic C=100f
XCWvint vint   0      cparasitic C=100f
XCWout  out    0      cparasitic C=50f
XCWodc  outdc  0      cparasitic C=50f

.include ../build/nodesets/stab_servo.inc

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

* inv: voltage injection
alter @Vprobe_inv[acmag] = 1
alter @Iprobe_inv[acmag] = 0
ac dec 20 1 1g
* operating point of that analysis, kept by keepopinfo
set ac_plot = $curplot
setplot previous
let in   = v(in)
let vin  = v(vin)
let vint = v(vint)
let vmid = v(vmid)
wrdata op.data in vin vint vmid
setplot $ac_plot
let tv = -v(ua)/v(u)

* inv: current injection
alter @Vprobe_inv[acmag] = 0
alter @Iprobe_inv[acmag] = 1
ac dec 20 1 1g
let ib = -i(Vprobe_inv)
let ti = (1 - ib)/ib
alter @Iprobe_inv[acmag] = 0

let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let re = real(t)
let im = imag(t)
wrdata loop_inverter.data re im

* int: voltage injection
alter @Vprobe_int[acmag] = 1
alter @Iprobe_int[acmag] = 0
ac dec 20 1 1g
let tv = -v(oa)/v(outdc)

* int: current injection
alter @Vprobe_int[acmag] = 0
alter @Iprobe_int[acmag] = 1
ac dec 20 1 1g
let ib = -i(Vprobe_int)
let ti = (1 - ib)/ib
alter @Iprobe_int[acmag] = 0

let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let re = real(t)
let im = imag(t)
wrdata loop_integrator.data re im

.endc
.end
