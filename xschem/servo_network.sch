v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo_network.sch  Inverter resistors, Ra, C1 and C2} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -240 0 0 {name=p3 lab=in}
C {devices/opin.sym} -440 -210 0 0 {name=p4 lab=n1}
C {devices/opin.sym} -440 -180 0 0 {name=p5 lab=u}
C {devices/opin.sym} -440 -150 0 0 {name=p6 lab=x}
C {devices/opin.sym} -440 -120 0 0 {name=p7 lab=out}
C {devices/iopin.sym} -440 -90 0 0 {name=p8 lab=itune}
C {sg13g2_pr/rppd.sym} 40 -240 0 0 {name=R1
w=0.5u
l=3846u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 40 -270 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 40 -210 0 0 {name=l2 sig_type=std_logic lab=n1}
T {2 MOhm, light load on vint} 90 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -240 0 0 {name=R2_1
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l4 sig_type=std_logic lab=t1}
T {125 kOhm segment, odd nodes feed the Ra gates} 570 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -240 0 0 {name=R2_2
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l5 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1000 -210 0 0 {name=l6 sig_type=std_logic lab=s1}
C {sg13g2_pr/rppd.sym} 1480 -240 0 0 {name=R2_3
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1480 -270 0 0 {name=l7 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1480 -210 0 0 {name=l8 sig_type=std_logic lab=t2}
C {sg13g2_pr/rppd.sym} 40 20 0 0 {name=R2_4
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 40 -10 0 0 {name=l9 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 40 50 0 0 {name=l10 sig_type=std_logic lab=s2}
C {sg13g2_pr/rppd.sym} 520 20 0 0 {name=R2_5
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l11 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 520 50 0 0 {name=l12 sig_type=std_logic lab=t3}
C {sg13g2_pr/rppd.sym} 1000 20 0 0 {name=R2_6
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1000 -10 0 0 {name=l13 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1000 50 0 0 {name=l14 sig_type=std_logic lab=s3}
C {sg13g2_pr/rppd.sym} 1480 20 0 0 {name=R2_7
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1480 -10 0 0 {name=l15 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l16 sig_type=std_logic lab=t4}
C {sg13g2_pr/rppd.sym} 40 280 0 0 {name=R2_8
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 40 250 0 0 {name=l17 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 40 310 0 0 {name=l18 sig_type=std_logic lab=s4}
C {sg13g2_pr/rppd.sym} 520 280 0 0 {name=R2_9
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 250 0 0 {name=l19 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 520 310 0 0 {name=l20 sig_type=std_logic lab=t5}
C {sg13g2_pr/rppd.sym} 1000 280 0 0 {name=R2_10
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l21 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1000 310 0 0 {name=l22 sig_type=std_logic lab=s5}
C {sg13g2_pr/rppd.sym} 1480 280 0 0 {name=R2_11
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l23 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 1480 310 0 0 {name=l24 sig_type=std_logic lab=t6}
C {sg13g2_pr/rppd.sym} 40 540 0 0 {name=R2_12
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 40 510 0 0 {name=l25 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 40 570 0 0 {name=l26 sig_type=std_logic lab=s6}
C {sg13g2_pr/rppd.sym} 520 540 0 0 {name=R2_13
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 510 0 0 {name=l27 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 520 570 0 0 {name=l28 sig_type=std_logic lab=t7}
C {sg13g2_pr/rppd.sym} 1000 540 0 0 {name=R2_14
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l29 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l30 sig_type=std_logic lab=s7}
C {sg13g2_pr/rppd.sym} 1480 540 0 0 {name=R2_15
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1480 510 0 0 {name=l31 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 1480 570 0 0 {name=l32 sig_type=std_logic lab=t8}
C {sg13g2_pr/rppd.sym} 40 800 0 0 {name=R2_16
w=0.5u
l=240.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 40 770 0 0 {name=l33 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 40 830 0 0 {name=l34 sig_type=std_logic lab=u}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=Cl
model=cap_cmim
w=18.3u
l=18.3u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l35 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 830 0 0 {name=l36 sig_type=std_logic lab=u}
T {0.5 pF lead across R2 against the input pole} 570 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=C2
model=cap_cmim
w=16.3u
l=16.3u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l37 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l38 sig_type=std_logic lab=x}
T {C2 0.4 pF, gamma 64} 1050 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 800 0 0 {name=C1
model=cap_cmim
w=130.6u
l=130.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1480 770 0 0 {name=l39 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 830 0 0 {name=l40 sig_type=std_logic lab=x}
T {C1 25.6 pF, gamma 64} 1530 740 0 0 0.2 0.2 {}
T {Ra, eight tracking pseudo-resistor elements} 0 950 0 0 0.3 0.3 {layer=4}
C {servo_ra_element.sym} 40 1060 0 0 {name=xra1}
C {devices/lab_pin.sym} -40 1040 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 1060 0 0 {name=l42 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -40 1080 0 0 {name=l43 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l44 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l45 sig_type=std_logic lab=itune}
T {eight elements, each sees an eighth of the swing, so Ra stays linear over the signal} 90 1000 0 0 0.2 0.2 {}
C {servo_ra_element.sym} 520 1060 0 0 {name=xra2}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1060 0 0 {name=l47 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 440 1080 0 0 {name=l48 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 600 1040 0 1 {name=l49 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 600 1060 0 1 {name=l50 sig_type=std_logic lab=itune}
C {servo_ra_element.sym} 1000 1060 0 0 {name=xra3}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1060 0 0 {name=l52 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 920 1080 0 0 {name=l53 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1080 1040 0 1 {name=l54 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1080 1060 0 1 {name=l55 sig_type=std_logic lab=itune}
C {servo_ra_element.sym} 1480 1060 0 0 {name=xra4}
C {devices/lab_pin.sym} 1400 1040 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 1060 0 0 {name=l57 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1400 1080 0 0 {name=l58 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 1560 1040 0 1 {name=l59 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1560 1060 0 1 {name=l60 sig_type=std_logic lab=itune}
C {servo_ra_element.sym} 40 1320 0 0 {name=xra5}
C {devices/lab_pin.sym} -40 1300 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 1320 0 0 {name=l62 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} -40 1340 0 0 {name=l63 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l64 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 120 1320 0 1 {name=l65 sig_type=std_logic lab=itune}
C {servo_ra_element.sym} 520 1320 0 0 {name=xra6}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1320 0 0 {name=l67 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 440 1340 0 0 {name=l68 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 600 1300 0 1 {name=l69 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 600 1320 0 1 {name=l70 sig_type=std_logic lab=itune}
C {servo_ra_element.sym} 1000 1320 0 0 {name=xra7}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1320 0 0 {name=l72 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 920 1340 0 0 {name=l73 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 1080 1300 0 1 {name=l74 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1080 1320 0 1 {name=l75 sig_type=std_logic lab=itune}
C {servo_ra_element.sym} 1480 1320 0 0 {name=xra8}
C {devices/lab_pin.sym} 1400 1300 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 1320 0 0 {name=l77 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 1400 1340 0 0 {name=l78 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 1560 1300 0 1 {name=l79 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 1560 1320 0 1 {name=l80 sig_type=std_logic lab=itune}
T {Estimated wire loads} 0 1470 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 40 1580 0 0 {name=CWx
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 40 1550 0 0 {name=l81 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 40 1610 0 0 {name=l82 sig_type=std_logic lab=vss}
T {summing node, under 5 % of C2} 90 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1580 0 0 {name=CWu
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 520 1550 0 0 {name=l83 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 520 1610 0 0 {name=l84 sig_type=std_logic lab=vss}
T {inverter output} 570 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1580 0 0 {name=CWux
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 1000 1550 0 0 {name=l85 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 1000 1610 0 0 {name=l86 sig_type=std_logic lab=x}
T {coupling along Ra, adds to C2} 1050 1520 0 0 0.2 0.2 {}
