v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diff_amp_feedback.sch  Cd, Rs, Rd and Cf of the differentiator} -480 -420 0 0 0.5 0.5 {}
C {devices/ipin.sym} -440 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -440 -270 0 0 {name=p2 lab=sum}
C {devices/opin.sym} -440 -240 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -440 -210 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 40 -240 0 0 {name=CD
model=cap_cmim
w=63.2u
l=63.2u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 40 -270 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 40 -210 0 0 {name=l2 sig_type=std_logic lab=series}
T {Cd 6.0 pF} 90 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -240 0 0 {name=RS
w=0.5u
l=26.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l3 sig_type=std_logic lab=series}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l4 sig_type=std_logic lab=sum}
T {Rs 13.4 kOhm, upper-band pole} 570 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -240 0 0 {name=RD
w=0.5u
l=492u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 -210 0 0 {name=l6 sig_type=std_logic lab=sum}
T {Rd 250 kOhm, sets gain} 1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 -240 0 0 {name=CF
model=cap_cmim
w=8.6u
l=8.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -270 0 0 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 -210 0 0 {name=l8 sig_type=std_logic lab=sum}
T {Cf 0.11 pF, loop damping} 1530 -300 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 490 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 40 600 0 0 {name=CWsum
model=cparasitic
C=30f
spiceprefix=X}
C {devices/lab_pin.sym} 40 570 0 0 {name=l9 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 40 630 0 0 {name=l10 sig_type=std_logic lab=vss}
T {summing node} 70 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 600 0 0 {name=CWout
model=cparasitic
C=30f
spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 0 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 340 630 0 0 {name=l12 sig_type=std_logic lab=vss}
T {output net} 370 540 0 0 0.2 0.2 {}
