v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo_clamp.sch  Servo output clamp below the top of its window} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -240 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -440 -210 0 0 {name=p4 lab=sum}
C {devices/ipin.sym} -440 -180 0 0 {name=p5 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -240 0 0 {name=Mcr
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l1 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l4 sig_type=std_logic lab=vss}
T {10 uA, one bias unit} 90 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -240 0 0 {name=Rc
w=0.5u
l=77u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l6 sig_type=std_logic lab=cs}
T {0.4 V drop below vdd sets the clamp level} 570 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -240 0 0 {name=Mcd
l=4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l7 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l8 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l9 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l10 sig_type=std_logic lab=cs}
T {100 times XMc, so at equal density XMc turns on near vdd - 0.4 V} 1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -240 0 0 {name=Mc
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l12 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l13 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1500 -240 0 1 {name=l14 sig_type=std_logic lab=out}
T {takes the servo current from out once out nears the window top} 1530 -300 0 0 0.2 0.2 {}
