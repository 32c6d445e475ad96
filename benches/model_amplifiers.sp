* eletia model amplifier runs
* -----------------------------------------------------------------------------
* model_amplifiers.sp  Amplifier and passive block runs for the model
* -----------------------------------------------------------------------------
* Run by eletia.characterise in a signoff run folder, which holds the corner's
* header and cells. The script writes the other two files from the top level
* and the fixture: the top level's passives on vint, in, out and outdc (Ci and
* the wire loads) and the photodiode on node in. A node that a block run does
* not use is tied to ground there. The MEPR and the servo filter have decks of
* their own, because each operating point of one deck with every block in it
* took several times as long as those of the three parts together.
.include header.spice
.include cells.spice
.include tia_passives.spice
.include photodiode.spice

.param itune=0.25u idc=1u

Vdd     vdd    0      {vdd}

* -----------------------------------------------------------------------------
* Reference and its noiseless copies
* -----------------------------------------------------------------------------
* The copies hold inputs that must not carry the reference's noise.
Xbias   vdd 0 vref vmidref nb_ota nb_diff nb_servo pgate bias
Evin    vin    0      vref    0  1
Evmid   vmid   0      vmidref 0  1

* -----------------------------------------------------------------------------
* Integrator OTA as a follower
* -----------------------------------------------------------------------------
* Loaded as vint is, by Ci to the virtual ground and the differentiator.
* Follower a takes the reference's vin, follower b a noiseless copy.
Vsa     pa     vref   dc 0 ac 1
Xotaa   vdd 0 pa oa oa nb_ota ota_int
Xpassa  oa vin 0 0 0 tia_passives
Xloada  vdd 0 oa vmid la nb_diff diff_amp
Cla     la     0      5p
Vsb     pb     vin    dc 0 ac 0
Xotab   vdd 0 pb ob ob nb_ota ota_int
Xpassb  ob vin 0 0 0 tia_passives
Xloadb  vdd 0 ob vmid lb nb_diff diff_amp
Clb     lb     0      5p

* -----------------------------------------------------------------------------
* Integrator OTA input capacitance
* -----------------------------------------------------------------------------
* Open loop, with a slow servo on inp that holds the output at vmid. The
* servo's filter is far below 100 kHz, so inp stays still at the test.
Vx      nx     vin    dc 0 ac 0
Bx      px     0      v = v(vin) - 0.01 * (v(oxf) - v(vmid))
Rxf     ox     oxf    1meg
Cxf     oxf    0      1u
Xotax   vdd 0 px nx ox nb_ota ota_int
Clx     ox     0      5p

* -----------------------------------------------------------------------------
* Differentiator opamp as a follower
* -----------------------------------------------------------------------------
* inp takes the reference's vmid, which sees the same noise gain as the
* opamp's own noise. The load is Rd and Cf to the virtual ground, Cout and the
* wire load on out.
Vsd     pd     vmidref dc 0 ac 1
Xdop    vdd 0 pd od od nb_diff diff_amp_opamp
Xdfb    vmid vmid od 0 diff_amp_feedback
Cld     od     0      5p
Xpassd  0 0 od 0 0 tia_passives

* -----------------------------------------------------------------------------
* Differentiator input and feedback networks
* -----------------------------------------------------------------------------
Vfi1    fi1    vmid   dc 0 ac 0
Vsum1   s1     vmid   dc 0
Xfb1    fi1 s1 fo1 0 diff_amp_feedback
Vfo1    fo1    vmid   dc 0
Vfi2    fi2    vmid   dc 0
Vsum2   s2     vmid   dc 0
Xfb2    fi2 s2 fo2 0 diff_amp_feedback
Vfo2    fo2    vmid   dc 0 ac 0

* -----------------------------------------------------------------------------
* Ci, the wire load on in, and the photodiode
* -----------------------------------------------------------------------------
Vci     ci     vmid   dc 0 ac 0
Xpassc  ci cin 0 0 0 tia_passives
Vcin    cin    vin    dc 0
Vcw     cwv    vmid   dc 0
Xpassw  cwv cw 0 0 0 tia_passives
Vcw2    cw     vin    dc 0 ac 0
Vpd     in     vin    dc 0 ac 0

* noopiter: from the first Newton iterations the operating point of the deck
* that held every block fell back to a transient run at slow (-40 C); straight
* into gmin stepping it converged at every corner (eletia design failures and
* fixes, note 1.24). keepopinfo keeps the operating point of the first ac
* analysis, so that no separate op is solved.
.option method=gear reltol=1e-4 noopiter keepopinfo
.control
set wr_singlescale
set wr_vecnames

* small-signal responses, one source at a time
alter @vsa[acmag] = 0
alter @vsb[acmag] = 1
alter @vsd[acmag] = 1
ac dec 20 10 10meg
let a_ota_re  = real(v(ob) / (v(pb) - v(ob)))
let a_ota_im  = imag(v(ob) / (v(pb) - v(ob)))
let a_diff_re = real(v(od) / (v(pd) - v(od)))
let a_diff_im = imag(v(od) / (v(pd) - v(od)))
wrdata gains.data a_ota_re a_ota_im a_diff_re a_diff_im

* operating point of that analysis
setplot previous
let vin_v   = v(vin)
let vmid_v  = v(vmid)
let oa_v    = v(oa)
let ox_v    = v(ox)
let od_v    = v(od)
wrdata op.data vin_v vmid_v oa_v ox_v od_v

alter @vsb[acmag] = 0
alter @vsd[acmag] = 0
alter @vx[acmag] = 1
alter @vfi1[acmag] = 1
alter @vfo2[acmag] = 1
alter @vci[acmag] = 1
alter @vcw2[acmag] = 1
alter @vpd[acmag] = 1
ac dec 20 10 10meg
let y_ota_re  = real(-i(Vx))
let y_ota_im  = imag(-i(Vx))
let y_in_re   = real(i(Vsum1))
let y_in_im   = imag(i(Vsum1))
let y_fb_re   = real(i(Vsum2))
let y_fb_im   = imag(i(Vsum2))
let y_ci_re   = real(i(Vcin))
let y_ci_im   = imag(i(Vcin))
let y_cw_re   = real(-i(Vcw2))
let y_cw_im   = imag(-i(Vcw2))
let y_pd_re   = real(-i(Vpd))
let y_pd_im   = imag(-i(Vpd))
wrdata admittances.data y_ota_re y_ota_im y_in_re y_in_im y_fb_re y_fb_im y_ci_re y_ci_im y_cw_re y_cw_im y_pd_re y_pd_im

* input-referred noise of the followers
alter @vx[acmag] = 0
alter @vfi1[acmag] = 0
alter @vfo2[acmag] = 0
alter @vci[acmag] = 0
alter @vcw2[acmag] = 0
alter @vpd[acmag] = 0
alter @vsa[acmag] = 1
noise v(oa) Vsa dec 20 100 10meg
setplot previous
let e_ota_vin = inoise_spectrum
wrdata noise_ota_vin.data e_ota_vin
alter @vsa[acmag] = 0
alter @vsb[acmag] = 1
noise v(ob) Vsb dec 20 100 10meg
setplot previous
let e_ota = inoise_spectrum
wrdata noise_ota.data e_ota
alter @vsb[acmag] = 0
alter @vsd[acmag] = 1
noise v(od) Vsd dec 20 100 10meg
setplot previous
let e_diff = inoise_spectrum
wrdata noise_diff.data e_diff
.endc
.end
