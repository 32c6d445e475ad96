v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo_ra_element.sch  One tracking pseudo-resistor of Ra} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=lo}
C {devices/iopin.sym} -440 -240 0 0 {name=p3 lab=hi}
C {devices/iopin.sym} -440 -210 0 0 {name=p4 lab=tap}
C {devices/iopin.sym} -440 -180 0 0 {name=p5 lab=itune}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -240 0 0 {name=Ma
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l1 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l2 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l3 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l4 sig_type=std_logic lab=tap}
T {Ra element, 65 MOhm at tt, eight in series give 0.52 GOhm} 90 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -240 0 0 {name=Mb
l=50u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -210 0 1 {name=l5 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l6 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l7 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l8 sig_type=std_logic lab=tap}
T {gate reference, one Vsg of the leg current below the R2 tap} 570 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -240 0 0 {name=Ms
l=40u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l9 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l10 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
T {0.25 nA leg sink, eight legs draw 2 nA from the R2 taps} 1050 -300 0 0 0.2 0.2 {}
