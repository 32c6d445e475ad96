* eletia overload flash bench
* -----------------------------------------------------------------------------
* flash.sp  Loop recovery after a 4 uA, 2 ms flash on 1 uA DC
* -----------------------------------------------------------------------------
.include ../build/xschem/tia.spice
.include fixture.inc
.include ../build/nodesets/flash.inc

.param rise=100u edge=10u idc=1u flash=4u length=2m after=5m
.param stop={rise + length + 5.5m}

* The loop is timed from the start of the falling edge (step), which drives
* vint below vmid into its overload (side -1).
.param side=-1 in_limit=1m vint_limit=50m overload_limit=0.5
.csparam step={rise + length} stop={stop} check={rise + length + after} late={stop - 1m}
.csparam side={side} in_limit={in_limit} vint_limit={vint_limit}
.csparam overload_limit={overload_limit} supply={vdd}

Vdd     vdd    0      {vdd}
Iph     in     0      pwl(0 {idc} {rise} {idc} {rise+edge} {idc+flash}
+                             {rise+length} {idc+flash} {rise+length+edge} {idc})

* reltol=1e-5 and the 1 us step limit of the settling benches, which ran
* through both photocurrent edges
.option method=gear reltol=1e-5 klu
.save v(out) v(in) v(xdut.vin) v(xdut.vint) v(xdut.vmid) v(outdc)
.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* fine steps over the edges, coarse elsewhere
tran 20n $&stop 0 1u

* Every figure is measured on the solver's own time points, so that a ring
* faster than any fixed output grid still shows.
let in_offset   = v(in) - v(xdut.vin)
let in_error    = abs(in_offset)
let vint_offset = v(xdut.vint) - v(xdut.vmid)
let vint_error  = abs(vint_offset)
let overshoot   = side * vint_offset
let outdc_rise  = v(outdc) - v(xdut.vin)

* vint during the flash
meas tran flash_high MAX vint_offset FROM=0 TO=$&step
meas tran flash_low MIN vint_offset FROM=0 TO=$&step

* loop 5 ms after the flash and at the end
meas tran in_at_check FIND in_offset AT=$&check
meas tran vint_at_check FIND vint_offset AT=$&check
meas tran in_final FIND in_error AT=$&stop
meas tran vint_final FIND vint_error AT=$&stop

* Last exits. A node that never leaves its band exits at the step, so that
* no crossing measure is left to fail.
meas tran in_peak MAX in_error FROM=$&step TO=$&stop
if in_peak > in_limit
  meas tran in_exit WHEN in_error=$&in_limit CROSS=LAST FROM=$&step
else
  let in_exit = step
end
meas tran vint_peak MAX vint_error FROM=$&step TO=$&stop
if vint_peak > vint_limit
  meas tran vint_exit WHEN vint_error=$&vint_limit CROSS=LAST FROM=$&step
else
  let vint_exit = step
end
meas tran overload_peak MAX overshoot FROM=$&step TO=$&stop
if overload_peak > overload_limit
  meas tran overload_exit WHEN overshoot=$&overload_limit CROSS=LAST FROM=$&step
else
  let overload_exit = step
end

* swing about vmid after the overload, and ringing at the end
meas tran swing_high MAX vint_offset FROM=$&overload_exit TO=$&stop
meas tran swing_low MIN vint_offset FROM=$&overload_exit TO=$&stop
meas tran vint_late_pp PP v(xdut.vint) FROM=$&late TO=$&stop

* servo output window
meas tran outdc_low MIN v(outdc) FROM=0 TO=$&stop
meas tran outdc_high MAX v(outdc) FROM=0 TO=$&stop
meas tran outdc_floor MIN outdc_rise FROM=0 TO=$&stop

* A failed measure leaves no vector, and is written as failed.
echo "* flash measures" > measures.data
foreach name step side in_limit vint_limit overload_limit supply flash_high flash_low in_at_check vint_at_check in_final vint_final in_peak vint_peak overload_peak in_exit vint_exit overload_exit swing_high swing_low vint_late_pp outdc_low outdc_high outdc_floor
  if length($name) > 0
    print $name >> measures.data
  else
    echo "$name failed" >> measures.data
  end
end

* record for plots only, on the same time points
let out   = v(out)
let in    = v(in)
let vin   = v(xdut.vin)
let vint  = v(xdut.vint)
let vmid  = v(xdut.vmid)
let outdc = v(outdc)
wrdata record.data out in vin vint vmid outdc
.endc
.end
