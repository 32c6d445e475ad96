v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo_ota.sch  Servo integrator OTA with a follower output} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -240 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -440 -210 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -440 -180 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -440 -150 0 0 {name=p6 lab=nbias}
T {Bias} 0 -350 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -240 0 0 {name=Mb
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l1 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l4 sig_type=std_logic lab=vss}
T {one bias unit, 10 uA} 90 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -240 0 0 {name=Mbd
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 -210 0 1 {name=l7 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -240 0 0 {name=Mt
l=4u
w=32u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {20 uA tail, sets the pair gm for 46 dB at 1 uA and the servo output noise} 1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -240 0 0 {name=Ms
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1500 -240 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {10 uA follower bias, carries the MEPR current as well} 1530 -300 0 0 0.2 0.2 {}
T {Input pair and mirror} 0 -90 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 20 0 0 {name=M1
l=4u
w=160u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 20 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 60 50 0 1 {name=l19 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 60 20 0 1 {name=l20 sig_type=std_logic lab=tail}
T {PMOS pair in its own well, so that no vdd ripple reaches vmid through the drain} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 20 0 0 {name=M2
l=4u
w=160u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 20 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 50 0 1 {name=l23 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 540 20 0 1 {name=l24 sig_type=std_logic lab=tail}
T {matches XM1} 570 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 20 0 0 {name=M3
l=4u
w=48u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 980 20 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 20 0 0 {name=M4
l=4u
w=48u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -10 0 1 {name=l29 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1460 20 0 0 {name=l30 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1500 50 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 20 0 1 {name=l32 sig_type=std_logic lab=vss}
T {weak inversion for a low Vdsat, since o1 sits one Vsg below out} 1530 -40 0 0 0.2 0.2 {}
T {Output} 0 170 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 280 0 0 {name=Mf
l=2u
w=40u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 250 0 1 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 280 0 0 {name=l34 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 60 310 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 280 0 1 {name=l36 sig_type=std_logic lab=out}
T {follower takes the MEPR's dc current off the pair, which alone left 15 mV at 1 uA} 90 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 280 0 0 {name=Co
model=cap_cmim
w=90u
l=90u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 250 0 0 {name=l37 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 520 310 0 0 {name=l38 sig_type=std_logic lab=vss}
T {12 pF, dominant pole, 68 degrees in the loop through C1} 570 220 0 0 0.2 0.2 {}
T {diode of the PMOS bias, 10 uA from XMb, long for matching} 570 -300 0 0 0.2 0.2 {}
T {mirror diode, long and wide for a low offset and Vgs} 1050 -40 0 0 0.2 0.2 {}
