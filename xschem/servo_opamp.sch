v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo_opamp.sch  Two-stage opamp of the servo inverter} -480 -420 0 0 0.5 0.5 {}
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
l=2u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l5 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 -210 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pair near weak inversion} 570 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -240 0 0 {name=M2
l=2u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l9 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
T {matches XM1} 1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -240 0 0 {name=M3
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -240 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {mirror load} 1530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 20 0 0 {name=M4
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 50 0 1 {name=l17 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 20 20 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 20 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matches XM3} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 20 0 0 {name=M6
l=1u
w=32u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 50 0 1 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 20 0 0 {name=l22 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 20 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {output stage, swings to 0.3 V of vdd} 570 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 20 0 0 {name=M7a
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=lm7a1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 20 0 0 {name=lm7a2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 50 0 1 {name=lm7a3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 20 0 1 {name=lm7a4 sig_type=std_logic lab=vss}
T {unit 1 of 2, 20 uA output sink} 1050 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 20 0 0 {name=Rz
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1480 -10 0 0 {name=l29 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l30 sig_type=std_logic lab=zero}
T {20.8 kOhm, zero into the left half plane} 1530 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 280 0 0 {name=Cc
model=cap_cmim
w=41u
l=41u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 40 250 0 0 {name=l31 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 40 310 0 0 {name=l32 sig_type=std_logic lab=out}
T {2.5 pF Miller, crossover below the R2 input pole} 90 220 0 0 0.2 0.2 {}
T {Output sink units. Each unit is its own instance, because the kit draws mismatch once per instance.} 0 1740 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1830 0 0 {name=M7b
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 1800 0 1 {name=lm7b1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 1830 0 0 {name=lm7b2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 1860 0 1 {name=lm7b3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 1830 0 1 {name=lm7b4 sig_type=std_logic lab=vss}
T {unit 2 of 2} 90 1770 0 0 0.2 0.2 {}
