v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo_ota.sch  Single-stage OTA of the servo integrator} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -240 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -440 -210 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -440 -180 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -440 -150 0 0 {name=p6 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -240 0 0 {name=Mt
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l4 sig_type=std_logic lab=vss}
T {10 uA tail, one bias unit} 90 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -240 0 0 {name=M1
l=4u
w=40u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l5 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 540 -210 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pair near weak inversion, long for gain} 570 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -240 0 0 {name=M2
l=4u
w=40u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
T {matches XM1} 1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -240 0 0 {name=M3
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -240 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {mirror load, single stage keeps the dc loop gain finite} 1530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 20 0 0 {name=M4
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 50 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 20 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 20 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matches XM3} 90 -40 0 0 0.2 0.2 {}
