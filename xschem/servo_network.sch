v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo_network.sch  Inverter resistors, Ra, C1 and C2} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -440 -270 0 0 {name=p2 lab=in}
C {devices/opin.sym} -440 -240 0 0 {name=p3 lab=n1}
C {devices/opin.sym} -440 -210 0 0 {name=p4 lab=u}
C {devices/opin.sym} -440 -180 0 0 {name=p5 lab=x}
C {devices/opin.sym} -440 -150 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -440 -120 0 0 {name=p7 lab=itune}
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
l=481u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l4 sig_type=std_logic lab=t1}
T {250 kOhm segment, taps feed the Ra gates} 570 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -240 0 0 {name=R2_2
w=0.5u
l=481u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l5 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1000 -210 0 0 {name=l6 sig_type=std_logic lab=s1}
T {250 kOhm segment, taps feed the Ra gates} 1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 -240 0 0 {name=R2_3
w=0.5u
l=481u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1480 -270 0 0 {name=l7 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1480 -210 0 0 {name=l8 sig_type=std_logic lab=t2}
T {250 kOhm segment, taps feed the Ra gates} 1530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 20 0 0 {name=R2_4
w=0.5u
l=481u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 40 -10 0 0 {name=l9 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 40 50 0 0 {name=l10 sig_type=std_logic lab=s2}
T {250 kOhm segment, taps feed the Ra gates} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 20 0 0 {name=R2_5
w=0.5u
l=481u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l11 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 520 50 0 0 {name=l12 sig_type=std_logic lab=t3}
T {250 kOhm segment, taps feed the Ra gates} 570 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 20 0 0 {name=R2_6
w=0.5u
l=481u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1000 -10 0 0 {name=l13 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1000 50 0 0 {name=l14 sig_type=std_logic lab=s3}
T {250 kOhm segment, taps feed the Ra gates} 1050 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 20 0 0 {name=R2_7
w=0.5u
l=481u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1480 -10 0 0 {name=l15 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l16 sig_type=std_logic lab=t4}
T {250 kOhm segment, taps feed the Ra gates} 1530 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 280 0 0 {name=R2_8
w=0.5u
l=481u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 40 250 0 0 {name=l17 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 40 310 0 0 {name=l18 sig_type=std_logic lab=u}
T {250 kOhm segment, taps feed the Ra gates} 90 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 280 0 0 {name=Cl
model=cap_cmim
w=18.3u
l=18.3u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 250 0 0 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 310 0 0 {name=l20 sig_type=std_logic lab=u}
T {0.5 pF lead across R2 against the input pole} 570 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 280 0 0 {name=C2
model=cap_cmim
w=16.3u
l=16.3u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l21 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 1000 310 0 0 {name=l22 sig_type=std_logic lab=x}
T {C2 0.4 pF, gamma 64} 1050 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 280 0 0 {name=C1
model=cap_cmim
w=130.6u
l=130.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l23 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 310 0 0 {name=l24 sig_type=std_logic lab=x}
T {C1 25.6 pF, gamma 64} 1530 220 0 0 0.2 0.2 {}
C {servo_ra_element.sym} 40 540 0 0 {name=xra1}
C {devices/lab_pin.sym} -40 520 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 540 0 0 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -40 560 0 0 {name=l27 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 120 520 0 1 {name=l28 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 120 540 0 1 {name=l29 sig_type=std_logic lab=itune}
T {four elements, three times their small-signal current with vint pinned} 90 480 0 0 0.2 0.2 {}
C {servo_ra_element.sym} 520 540 0 0 {name=xra2}
C {devices/lab_pin.sym} 440 520 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 540 0 0 {name=l31 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 440 560 0 0 {name=l32 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 600 520 0 1 {name=l33 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 600 540 0 1 {name=l34 sig_type=std_logic lab=itune}
C {servo_ra_element.sym} 1000 540 0 0 {name=xra3}
C {devices/lab_pin.sym} 920 520 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 540 0 0 {name=l36 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 920 560 0 0 {name=l37 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1080 520 0 1 {name=l38 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1080 540 0 1 {name=l39 sig_type=std_logic lab=itune}
C {servo_ra_element.sym} 1480 540 0 0 {name=xra4}
C {devices/lab_pin.sym} 1400 520 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l41 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1400 560 0 0 {name=l42 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 1560 520 0 1 {name=l43 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1560 540 0 1 {name=l44 sig_type=std_logic lab=itune}
T {Estimated wire loads} 0 890 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 40 1000 0 0 {name=CWx
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 40 970 0 0 {name=l45 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 40 1030 0 0 {name=l46 sig_type=std_logic lab=vss}
T {summing node, under 5 % of C2} 70 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 1000 0 0 {name=CWu
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 340 970 0 0 {name=l47 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 340 1030 0 0 {name=l48 sig_type=std_logic lab=vss}
T {inverter output} 370 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1000 0 0 {name=CWux
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 640 970 0 0 {name=l49 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 640 1030 0 0 {name=l50 sig_type=std_logic lab=x}
T {coupling along Ra, adds to C2} 670 940 0 0 0.2 0.2 {}
