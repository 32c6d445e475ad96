* eletia slew path stability bench
* -----------------------------------------------------------------------------
* stab_path.sp  Servo loop gain with the slew path at 1, 10 and 100 % of its
*               current
* -----------------------------------------------------------------------------
* A copy of the slew path, Xscan, whose output goes to a fixed node, is swept
* first against in, from no offset out to either side. The sweep gives the
* offset of in at which the path carries 1, 10 and 100 % of its full current
* in each direction, and the path's transconductance there. For each share
* Gpath adds that transconductance from in to the summing node x, through
* Ebuf, Cac and Rac, which pass in's small signal and none of its dc level.
* The operating point stays the working one, with both amplifiers linear,
* and the loop sees the path as it is at that share. Forcing the path's dc
* current instead, and taking it out of x again, left ngspice with no
* operating point at slow without its transient fallback (eletia design
* failures and fixes, note 1.24). The loop is broken at outdc, where the servo
* loop through in and the integrator OTA's own loop through C1 both pass.
.include ../build/xschem/tia.spice

.param idc=1u itune=0.25u

Vdd     vdd    0      {vdd}
Btune   vdd    itune  i = {itune} * tanh(max(v(vdd, itune), 0) / 0.1)
Iph     in     0      {idc}
Cpd     in     0      5p
Dpd     0      in     photodiode
.model photodiode d (is=1e-16 n=1.0 cjo=0.2p)

* top level, servo filter opened, probe in outdc
Xbias   vdd 0 vin vmid nb_ota nb_diff nb_servo nb_dac bias
Xota    vdd 0 vin in vint nb_ota ota_int
XCi     vint in cap_cmim w=31.6u l=31.6u m=1
Xdiff   vdd 0 vint vmid out nb_diff diff_amp
Xsnet   vdd 0 vint n1 u x outdc itune servo_network
Xsinv   vdd 0 vmid n1 u nb_servo servo_opamp
Xsint   vdd 0 vmid x oa nb_servo servo_ota
Vprobe  outdc  oa     dc 0 ac 0
Iprobe  0      oa     dc 0 ac 0
Xclamp  vdd 0 outdc x nb_servo servo_clamp
Xslew   vdd 0 in vin x nb_servo servo_slew
Xmepr   vdd 0 in outdc itune mepr
Cout    out    0      5p
Coutdc  outdc  0      2p

* wire loads of the top level
XCWin   in     0      cparasitic C=100f
XCWvint vint   0      cparasitic C=100f
XCWout  out    0      cparasitic C=50f
XCWodc  outdc  0      cparasitic C=50f

* the path's transconductance at each share, from in's small signal into x
Ebuf    inbuf  0      in     0      1
Cac     inbuf  inac   1meg
Rac     inac   0      1
Gpath   0      x      inac   0      0
Exref   xref   0      vmid 0 1

* offsets for each share, from sweeps of a copy on in, which start from no
* offset and go out to either side
Vscanoff ssense1 in   dc 0
Vscanneg ssense1 ssense dc 0
Xscan   vdd 0 ssense vin ssum nb_servo servo_slew
Vscan   ssum   xref   dc 0

.include ../build/nodesets/stab_path.inc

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

* path current against the offset of its input from in, with the loop held;
* the source side first, then the sink side, where the offset is -Vscanneg
dc Vscanoff 0 0.2 5m
let path  = i(Vscan)
let slope = deriv(path)
let source_100 = path[length(path) - 1]
let g_source_100 = slope[length(slope) - 1]
let source_1   = 0.01 * source_100
let source_10  = 0.1 * source_100
meas dc off_source_1 when path=$&source_1 cross=1
meas dc off_source_10 when path=$&source_10 cross=1
meas dc g_source_1 find slope at=$&off_source_1
meas dc g_source_10 find slope at=$&off_source_10
set source_plot = $curplot

dc Vscanneg 0 0.2 5m
let path  = i(Vscan)
let slope = -deriv(path)
let sink_100 = path[length(path) - 1]
let g_sink_100 = slope[length(slope) - 1]
let sink_1   = 0.01 * sink_100
let sink_10  = 0.1 * sink_100
meas dc neg_sink_1 when path=$&sink_1 cross=1
meas dc neg_sink_10 when path=$&sink_10 cross=1
meas dc g_sink_1 find slope at=$&neg_sink_1
meas dc g_sink_10 find slope at=$&neg_sink_10
let full_na      = 1e9 * min(abs(sink_100), {$source_plot}.source_100)
let dead_zone_mv = 1e3 * min(neg_sink_1, {$source_plot}.off_source_1)
set sweep_plot = $curplot
let g_source_1   = {$source_plot}.g_source_1
let g_source_10  = {$source_plot}.g_source_10
let g_source_100 = {$source_plot}.g_source_100

* each share in turn, its transconductance in the loop
set shares = ( sink_1 sink_10 sink_100 source_1 source_10 source_100 )
set gains  = ( $&g_sink_1 $&g_sink_10 $&g_sink_100 $&g_source_1 $&g_source_10 $&g_source_100 )
foreach k 1 2 3 4 5 6
  alter @Gpath[gain] = $gains[$k]

  alter @Vprobe[acmag] = 1
  alter @Iprobe[acmag] = 0
  ac dec 10 1 1g
  let tv = -v(oa)/v(outdc)
  set voltage_plot = $curplot

  * operating point of that analysis, kept by keepopinfo
  setplot previous
  let in     = v(in)
  let vin    = v(vin)
  let vint   = v(vint)
  let vmid   = v(vmid)
  let gm_ns  = 1e9 * $gains[$k]
  wrdata op_$shares[$k].data in vin vint vmid gm_ns
  if $k eq 1
    let full_na      = {$sweep_plot}.full_na
    let dead_zone_mv = {$sweep_plot}.dead_zone_mv
    wrdata path.data full_na dead_zone_mv
  end

  alter @Vprobe[acmag] = 0
  alter @Iprobe[acmag] = 1
  ac dec 10 1 1g
  let ib = -i(Vprobe)
  let ti = (1 - ib)/ib
  alter @Iprobe[acmag] = 0

  let t  = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let re = real(t)
  let im = imag(t)
  wrdata loop_path_$shares[$k].data re im
end
.endc
.end
