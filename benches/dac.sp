* eletia tuning DAC bench
* -----------------------------------------------------------------------------
* dac.sp  Output and supply current of tune_dac at every code
* -----------------------------------------------------------------------------
* The DAC runs from the bias core's own 10 uA line into its real load, the
* tuning input of the MEPR, whose ends sit at vin as in the TIA. The DAC has a
* supply source of its own, so that its current and its line's add up to the
* DAC's share of the supply. The code pins are driven as a tester would,
* through a series resistor from sources at vdd or 0 V.
.include ../build/xschem/bias.spice
.include ../build/xschem/tune_dac.spice
.include ../build/xschem/mepr.spice

.param rcode=1k
.csparam supply={vdd}

* supplies
Vdd     vdd    0      {vdd}
Vdac    vdac   0      {vdd}

* bias core and the DAC's line
Xbias   vdd 0 vin vmid nb_ota nb_diff nb_servo nb_line bias
Vline   nb_line nbias 0

* code pins
Vc7     s7     0      0
Vc6     s6     0      0
Vc5     s5     0      0
Vc4     s4     0      0
Vc3     s3     0      0
Vc2     s2     0      0
Vc1     s1     0      0
Vc0     s0     0      0
Rc7     s7     c7     {rcode}
Rc6     s6     c6     {rcode}
Rc5     s5     c5     {rcode}
Rc4     s4     c4     {rcode}
Rc3     s3     c3     {rcode}
Rc2     s2     c2     {rcode}
Rc1     s1     c1     {rcode}
Rc0     s0     c0     {rcode}

* DAC and its load
Xdut    vdac 0 nbias c7 c6 c5 c4 c3 c2 c1 c0 itune tune_dac
Vout    itune  tuning 0
Xload   vdd 0 vin vin tuning mepr

* Without nodesets on the DAC's gate line and output every operating point
* fell back to gmin stepping through the MEPR, at about 2 CPU-seconds a code.
* At code 0 the tuning node carries only leakage and floats, and at slow the
* operating point fell back to a transient run with the global rshunt of
* 1e15 Ohm. 1e12 Ohm anchors it and leaks at most 4 pA from any node, about
* a thousandth of an LSB. gminfactor=100 takes larger gmin steps where a code
* still falls back, with the same currents to seven digits.
.include ../build/nodesets/dac.inc
.option method=gear reltol=1e-4 gminfactor=100 rshunt=1e12

* The tuning node starts near its value at mid-scale. It sits highest at
* slow, 0.62 V at code 255, and a start of 0.45 V there sent most codes into
* gmin stepping, as 0.7 V did at tt.
.nodeset v(itune)={vdd < 3.15 ? 0.7 : 0.45}
.control
set wr_singlescale
set wr_vecnames

* A dc sweep of the code from one code to the next fails to converge at
* about every code once the MEPR is the load, so each code gets an operating
* point of its own. The results are kept in the constant plot, and each
* operating point's own plot is dropped after it is read.
setplot const
let code = vector(256)
let iout = vector(256)
let isupply = vector(256)
let level = supply

let n = 0
while n < 256
  let rest = n
  let k = 0
  while k < 8
    let bit = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let v = level * bit
    alter vc$&k dc = $&v
    let k = k + 1
  end
  op
  let const.iout[const.n] = i(vout)
  let const.isupply[const.n] = i(vline) - i(vdac)
  destroy $curplot
  setplot const
  let n = n + 1
end

setscale code
wrdata dac.data iout isupply
.endc
.end
