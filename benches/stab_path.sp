* eletia slew path stability bench
* -----------------------------------------------------------------------------
* stab_path.sp  Servo loop gain with the slew path forced to conduct
* -----------------------------------------------------------------------------
* The slew path senses in through Voff, which forces 1, 10 and 100 % of its
* full current in each direction. A copy of the path with the same offset on
* vin measures that current, and Fcancel takes it out of the summing node x
* again, so that both amplifiers stay linear while the path conducts. The
* loop is broken at outdc, where the servo loop through in and the integrator
* OTA's own loop through C1 both pass.
.include ../build/xschem/tia.spice

.param idc=1u itune=0.25u

Vdd     vdd    0      {vdd}
Btune   vdd    itune  i = {itune} * tanh(max(v(vdd, itune), 0) / 0.1)
Iph     in     0      {idc}
Cpd     in     0      5p
Dpd     0      in     photodiode
.model photodiode d (is=1e-16 n=1.0 cjo=0.2p)

* top level, servo filter opened, probe in outdc
Xbias   vdd 0 vin vmid nb_ota nb_diff nb_servo bias
Xota    vdd 0 vin in vint nb_ota ota_int
XCi     vint in cap_cmim w=31.6u l=31.6u m=1
Xdiff   vdd 0 vint vmid out nb_diff diff_amp
Xsnet   vdd 0 vint n1 u x outdc itune servo_network
Xsinv   vdd 0 vmid n1 u nb_servo servo_opamp
Xsint   vdd 0 vmid x oa nb_servo servo_ota
Vprobe  outdc  oa     dc 0 ac 0
Iprobe  0      oa     dc 0 ac 0
Xclamp  vdd 0 outdc x nb_servo servo_clamp
Voff    sense  in     dc 0
Xslew   vdd 0 sense vin x nb_servo servo_slew
Xmepr   vdd 0 in outdc itune mepr
Cout    out    0      5p
Coutdc  outdc  0      2p

* wire loads of the top level
XCWin   in     0      cparasitic C=100f
XCWvint vint   0      cparasitic C=100f
XCWout  out    0      cparasitic C=50f
XCWodc  outdc  0      cparasitic C=50f

* forced current, measured on a copy and cancelled at x
* The copy senses a buffered copy of in through a filter that passes only its
* dc level, so that the cancellation follows the path's dc current and none of
* its loop gain. A 1 Ohm filter resistor keeps gmin stepping from pulling the
* filtered node away from in.
Ecopy   inbuf  0      in     0      1
Rcopy   inbuf  inlow  1
Ccopy   inlow  0      1meg
Vcopyoff csense inlow dc 0
Xcopy   vdd 0 csense vin csum nb_servo servo_slew
Vcopy   csum   xref   dc 0
Exref   xref   0      vmid 0 1
Fcancel x      0      Vcopy 1

* offsets for each share, from a sweep of a third copy
Vscanoff ssense vin   dc 0
Xscan   vdd 0 ssense vin ssum nb_servo servo_slew
Vscan   ssum   xref   dc 0

.include ../build/nodesets/stab_path.inc

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* path current against the offset of in from vin
dc Vscanoff -0.3 0.3 5m
let path = i(Vscan)
meas dc full_sink min path
meas dc full_source max path
let sink_1    = 0.01 * full_sink
let sink_10   = 0.1 * full_sink
let source_1  = 0.01 * full_source
let source_10 = 0.1 * full_source
meas dc off_sink_1 when path=$&sink_1 cross=last
meas dc off_sink_10 when path=$&sink_10 cross=last
meas dc off_source_1 when path=$&source_1 cross=1
meas dc off_source_10 when path=$&source_10 cross=1
let full_na = 1e9 * min(abs(full_sink), full_source)
let dead_zone_mv = 1e3 * min(abs(off_sink_1), off_source_1)
set sweep_plot = $curplot

* each share in turn, 100 % well past the offset where the path saturates
set shares  = ( none sink_1 sink_10 sink_100 source_1 source_10 source_100 )
set offsets = ( 0 $&off_sink_1 $&off_sink_10 -0.5 $&off_source_1 $&off_source_10 0.5 )
foreach k 1 2 3 4 5 6 7
  alter @Voff[dc] = $offsets[$k]
  alter @Vcopyoff[dc] = $offsets[$k]

  op
  let in     = v(in)
  let vin    = v(vin)
  let vint   = v(vint)
  let vmid   = v(vmid)
  let forced = i(Vcopy)
  wrdata op_$shares[$k].data in vin vint vmid forced
  if $k eq 1
    let full_na      = {$sweep_plot}.full_na
    let dead_zone_mv = {$sweep_plot}.dead_zone_mv
    wrdata path.data full_na dead_zone_mv
  end

  alter @Vprobe[acmag] = 1
  alter @Iprobe[acmag] = 0
  ac dec 10 1 1g
  let tv = -v(oa)/v(outdc)
  set voltage_plot = $curplot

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
