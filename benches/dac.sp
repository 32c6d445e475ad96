* eletia tuning DAC bench
* -----------------------------------------------------------------------------
* dac.sp  Output and supply current of tune_dac at every code
* -----------------------------------------------------------------------------
* The DAC runs from the bias core's gate line, which it mirrors into its own
* 10 uA line, into the tuning input of
* the MEPR as it loads the DAC at dc: the 16 diodes XMt of its elements, one
* instance each at their size. The rest of the tuning line is gates. With the
* whole MEPR as the load, a sweep of the code fell back to gmin stepping and
* then to a transient run at nearly every code. The DAC has a supply source
* of its own, which carries its line's current too. Each code pin is driven as a tester would, through a series
* resistor from a source at vdd or 0 V, here the bit of the swept code.
.include ../build/xschem/bias.spice
.include ../build/xschem/tune_dac.spice

.param rcode=1k
.csparam supply={vdd}

* supplies
Vdd     vdd    0      {vdd}
Vdac    vdac   0      {vdd}

* bias core and its gate line
Xbias   vdd 0 vin vmid nb_ota nb_diff nb_servo pbias bias

* tester channels
Vcode   code   0      0
B7      s7     0      v = {vdd} * (floor(v(code) / 128 + 1e-6) - 2 * floor(v(code) / 256 + 1e-6))
B6      s6     0      v = {vdd} * (floor(v(code) / 64 + 1e-6) - 2 * floor(v(code) / 128 + 1e-6))
B5      s5     0      v = {vdd} * (floor(v(code) / 32 + 1e-6) - 2 * floor(v(code) / 64 + 1e-6))
B4      s4     0      v = {vdd} * (floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6))
B3      s3     0      v = {vdd} * (floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6))
B2      s2     0      v = {vdd} * (floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6))
B1      s1     0      v = {vdd} * (floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6))
B0      s0     0      v = {vdd} * (floor(v(code) + 1e-6) - 2 * floor(v(code) / 2 + 1e-6))
Rc7     s7     c7     {rcode}
Rc6     s6     c6     {rcode}
Rc5     s5     c5     {rcode}
Rc4     s4     c4     {rcode}
Rc3     s3     c3     {rcode}
Rc2     s2     c2     {rcode}
Rc1     s1     c1     {rcode}
Rc0     s0     c0     {rcode}

* DAC and its load
Xdut    vdac 0 pbias c7 c6 c5 c4 c3 c2 c1 c0 itune tune_dac
Vout    itune  tuning 0
XMt1    tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt2    tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt3    tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt4    tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt5    tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt6    tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt7    tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt8    tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt9    tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt10   tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt11   tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt12   tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt13   tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt14   tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt15   tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1
XMt16   tuning tuning 0 0 sg13_hv_nmos w=6.25u l=2u ng=1 m=1

* The sweep runs down from full scale, where every node is driven, and each
* code starts from the last. At code 0 the tuning node carries only leakage,
* and at slow it fell back to a transient run with the global rshunt of
* 1e15 Ohm. 1e12 Ohm anchors it and leaks at most 4 pA from any node, about a
* thousandth of an LSB. At slow a code still falls into gmin stepping now and
* then, and in one mismatch sample of 20 into a transient run. 200 Newton
* iterations a point and larger gmin steps halve the gmin steppings and kept
* that sample out of the transient run.
.include ../build/nodesets/dac.inc
.option method=gear reltol=1e-4 rshunt=1e12 itl2=200 gminfactor=100
.control
set wr_singlescale
set wr_vecnames
dc Vcode 255 0 -1
let code = v(code)
let iout = i(vout)
let isupply = -i(vdac)
wrdata dac.data code iout isupply
.endc
.end
