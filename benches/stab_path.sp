* eletia slew path stability bench
* -----------------------------------------------------------------------------
* stab_path.sp  Servo loop gain with the slew path at 1, 10 and 100 % of its
*               current
* -----------------------------------------------------------------------------
* Two copies of the slew path, Xsource and Xsink, whose outputs go to a fixed
* node, are swept first against in by one source, each from no offset out to
* its own side. The sweep gives the offset of in at which the path carries 1,
* 10 and 100 % of its full current in each direction, and the path's
* transconductance there. For each share that transconductance is added from
* in to the summing node x, with in's small signal taken through Ebuf, Cac and
* Rac, which pass none of its dc level. The operating point stays the working
* one, with both amplifiers linear, and the loop sees the path as it is at
* that share. Forcing the path's dc current instead, and taking it out of x
* again, left ngspice with no operating point at slow without its transient
* fallback (eletia design failures and fixes, note 1.24). The loop is broken
* at outdc, where the servo loop through in and the integrator OTA's own loop
* through C1 both pass.
*
* Each ac analysis solves the operating point again, which costs far more than
* its sweep. A share moves no dc level, so the responses to the two probes and
* to a unit current into x are solved once each, and every share's loop gain
* is combined from them by superposition, with the path's current gm v(inac)
* fed back into x.
.include ../build/xschem/tia.spice

.param idc=1u itune=0.25u

Vdd     vdd    0      {vdd}
Btune   vdd    itune  i = {itune} * tanh(max(v(vdd, itune), 0) / 0.1)
Iph     in     0      {idc}
Cpd     in     0      5p
Dpd     0      in     photodiode
.model photodiode d (is=1e-16 n=1.0 cjo=0.2p)

* top level, servo filter opened, probe in outdc
Xbias   vdd 0 vin vmid nb_ota nb_diff nb_servo pgate bias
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

* in's small signal without its dc level, and a unit current into x
Ebuf    inbuf  0      in     0      1
Cac     inbuf  inac   1meg
Rac     inac   0      1
Ipath   0      x      dc 0 ac 0
Exref   xref   0      vmid 0 1

* offsets for each share, from one sweep of two copies on in, each starting
* from no offset and going out to its own side
Vsweep  sweep  0      dc 0
Esource ssource in    sweep  0      1
Esink   in     ssink  sweep  0      1
Xsource vdd 0 ssource vin sumsource nb_servo servo_slew
Vsource sumsource xref dc 0
Xsink   vdd 0 ssink vin sumsink nb_servo servo_slew
Vsink   sumsink xref  dc 0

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
* the source side on Xsource, the sink side on Xsink, whose offset is -v(sweep)
dc Vsweep 0 0.2 5m
let source_path  = i(Vsource)
let source_slope = deriv(source_path)
let sink_path    = i(Vsink)
let sink_slope   = -deriv(sink_path)
let source_100   = source_path[length(source_path) - 1]
let g_source_100 = source_slope[length(source_slope) - 1]
let sink_100     = sink_path[length(sink_path) - 1]
let g_sink_100   = sink_slope[length(sink_slope) - 1]
let source_1     = 0.01 * source_100
let source_10    = 0.1 * source_100
let sink_1       = 0.01 * sink_100
let sink_10      = 0.1 * sink_100
meas dc off_source_1 when source_path=$&source_1 cross=1
meas dc off_source_10 when source_path=$&source_10 cross=1
meas dc g_source_1 find source_slope at=$&off_source_1
meas dc g_source_10 find source_slope at=$&off_source_10
meas dc neg_sink_1 when sink_path=$&sink_1 cross=1
meas dc neg_sink_10 when sink_path=$&sink_10 cross=1
meas dc g_sink_1 find sink_slope at=$&neg_sink_1
meas dc g_sink_10 find sink_slope at=$&neg_sink_10
let full_na      = 1e9 * min(abs(sink_100), source_100)
let dead_zone_mv = 1e3 * min(neg_sink_1, off_source_1)
set sweep_plot = $curplot

set shares = ( sink_1 sink_10 sink_100 source_1 source_10 source_100 )
set gains  = ( $&g_sink_1 $&g_sink_10 $&g_sink_100 $&g_source_1 $&g_source_10 $&g_source_100 )

* voltage injection
alter @Vprobe[acmag] = 1
alter @Iprobe[acmag] = 0
alter @Ipath[acmag] = 0
ac dec 10 1 1g
let oa_ac    = v(oa)
let outdc_ac = v(outdc)
let inac_ac  = v(inac)
set voltage_plot = $curplot

* operating point of that analysis, kept by keepopinfo
setplot previous
let in     = v(in)
let vin    = v(vin)
let vint   = v(vint)
let vmid   = v(vmid)
wrdata op.data in vin vint vmid
let full_na      = {$sweep_plot}.full_na
let dead_zone_mv = {$sweep_plot}.dead_zone_mv
wrdata path.data full_na dead_zone_mv

* current injection
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 10 1 1g
let probe_ac = i(Vprobe)
let inac_ac  = v(inac)
set current_plot = $curplot

* unit current into x
alter @Iprobe[acmag] = 0
alter @Ipath[acmag] = 1
ac dec 10 1 1g
let oa_ac    = v(oa)
let outdc_ac = v(outdc)
let probe_ac = i(Vprobe)
let inac_ac  = v(inac)
alter @Ipath[acmag] = 0

* each share in turn, its current gm v(inac) into x
foreach k 1 2 3 4 5 6
  let gm = $gains[$k]
  let feedback = 1 - gm * inac_ac
  let jv = gm * {$voltage_plot}.inac_ac / feedback
  let tv = -({$voltage_plot}.oa_ac + oa_ac * jv) / ({$voltage_plot}.outdc_ac + outdc_ac * jv)
  let ji = gm * {$current_plot}.inac_ac / feedback
  let ib = -({$current_plot}.probe_ac + probe_ac * ji)
  let ti = (1 - ib)/ib
  let t  = (tv*ti - 1)/(tv + ti + 2)
  let re = real(t)
  let im = imag(t)
  wrdata loop_path_$shares[$k].data re im
end
.endc
.end
