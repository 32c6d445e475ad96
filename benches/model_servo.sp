* eletia model servo runs
* -----------------------------------------------------------------------------
* model_servo.sp  Servo filter and MEPR admittance runs for the model
* -----------------------------------------------------------------------------
* Run by eletia.characterise beside model_amplifiers.sp. The servo's itune is
* the tuning line of a MEPR at the test current, as in the top level, and the
* same MEPR gives the admittance at a.
.include header.spice
.include cells.spice
.include tia_passives.spice

.param itune=0.25u idc=1u

Vdd     vdd    0      {vdd}

* -----------------------------------------------------------------------------
* Reference and its noiseless copies
* -----------------------------------------------------------------------------
Xbias   vdd 0 vref vmidref nb_ota nb_diff nb_servo pgate bias
Evin    vin    0      vref    0  1
Evmid   vmid   0      vmidref 0  1

* -----------------------------------------------------------------------------
* MEPR admittance at the test current
* -----------------------------------------------------------------------------
* Node a sits at vin, and b is held at ac ground by a large capacitor.
Bty     vdd    ty     i = {itune} * tanh(max(v(vdd, ty), 0) / 0.1)
Iby     vdd    by     dc {idc}
Cby     by     0      1u
Vay     ay     vin    dc 0 ac 0
Xmy     vdd 0 ay by ty mepr

* -----------------------------------------------------------------------------
* Servo filter
* -----------------------------------------------------------------------------
* Open loop, with a slow servo on in that holds outdc near the chord at
* 1 uA. ref takes the reference's vmid, and itune is the MEPR's tuning line
* as in the top level. The slew path senses vin against itself, so it stays in
* its dead zone as it does while ota_int is linear.
Vss     si     sib    dc 0 ac 0
Bs      sib    0      v = v(vmid) - 0.01 * (v(sof) - v(vin) - 0.5)
Rsf     so     sof    1meg
Csf     sof    0      1u
Xservo  vdd 0 si vmidref so nb_servo ty vin vin servo_filter
Cls     so     0      2p
Xpasss  0 0 0 so 0 tia_passives

* noopiter and keepopinfo as in model_amplifiers.sp
.option method=gear reltol=1e-4 noopiter keepopinfo
.control
set wr_singlescale
set wr_vecnames

* small-signal responses
alter @vay[acmag] = 1
alter @vss[acmag] = 1
ac dec 20 10 10meg
let y_mepr_re = real(-i(Vay))
let y_mepr_im = imag(-i(Vay))
let h_servo_re = real(v(so) / (v(si) - v(vmid)))
let h_servo_im = imag(v(so) / (v(si) - v(vmid)))
wrdata admittances_servo.data y_mepr_re y_mepr_im h_servo_re h_servo_im

* operating point of that analysis
setplot previous
let so_v = v(so)
wrdata op_servo.data so_v

* servo output noise
alter @vay[acmag] = 0
noise v(so) Vss dec 20 100 10meg
setplot previous
let e_servo = onoise_spectrum
wrdata noise_servo.data e_servo
.endc
.end
