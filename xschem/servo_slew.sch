v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo_slew.sch  Servo slew path, dead zone on in against vin} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -240 0 0 {name=p3 lab=sense}
C {devices/ipin.sym} -440 -210 0 0 {name=p4 lab=vin}
C {devices/iopin.sym} -440 -180 0 0 {name=p5 lab=sum}
C {devices/ipin.sym} -440 -150 0 0 {name=p6 lab=nbias}
T {Reference and tail} 0 -350 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -240 0 0 {name=Mr
l=40u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l1 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l4 sig_type=std_logic lab=vss}
T {about 130 nA from one bias unit} 90 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -240 0 0 {name=Mrp
l=20u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l6 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 540 -210 0 1 {name=l7 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -240 0 0 {name=Mt
l=20u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l10 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pair tail, copy of Mrp} 1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -240 0 0 {name=Mkp
l=20u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l14 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l15 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 1500 -240 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {second copy for the dead-zone sinks} 1530 -300 0 0 0.2 0.2 {}
T {Input pair on in and vin} 0 -90 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 20 0 0 {name=Ma
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 20 0 0 {name=l18 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 60 50 0 1 {name=l19 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 60 20 0 1 {name=l20 sig_type=std_logic lab=tail}
T {takes the tail when in falls below vin, well on the tail so that vdd ripple stays off in} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 20 0 0 {name=Mb
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 20 0 0 {name=l22 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 540 50 0 1 {name=l23 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 540 20 0 1 {name=l24 sig_type=std_logic lab=tail}
T {takes the tail when in rises above vin} 570 -40 0 0 0.2 0.2 {}
T {Dead zone} 0 170 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 280 0 0 {name=Mkr
l=20u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 250 0 1 {name=l25 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 20 280 0 0 {name=l26 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 60 310 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 280 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 280 0 0 {name=Mka
l=20u
w=3.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 250 0 1 {name=l29 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 500 280 0 0 {name=l30 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 540 310 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 280 0 1 {name=l32 sig_type=std_logic lab=vss}
T {0.7 of the tail, so both sides idle at 0.5 with margin} 570 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 280 0 0 {name=Mkb
l=20u
w=3.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l33 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 980 280 0 0 {name=l34 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 1020 310 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l36 sig_type=std_logic lab=vss}
T {matches XMka} 1050 220 0 0 0.2 0.2 {}
T {Excess current into the servo summing node} 0 430 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 540 0 0 {name=Mda
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 510 0 1 {name=l37 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 20 540 0 0 {name=l38 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 60 570 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 540 0 1 {name=l40 sig_type=std_logic lab=vss}
T {carries only the excess over 0.7 of the tail} 90 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 540 0 0 {name=Mdb
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 510 0 1 {name=l41 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 500 540 0 0 {name=l42 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 540 570 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 540 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 540 0 0 {name=Moa
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l45 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 980 540 0 0 {name=l46 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l48 sig_type=std_logic lab=vss}
T {rising step, twice the diode: sinks up to 64 to 74 nA, about 14 times Ra} 1050 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 540 0 0 {name=Mfb
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 510 0 1 {name=l49 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 1460 540 0 0 {name=l50 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 540 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 800 0 0 {name=Mpf
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 770 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l54 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 60 830 0 1 {name=l55 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 60 800 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=Mob
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 800 0 0 {name=l58 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 540 830 0 1 {name=l59 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 540 800 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {falling step, sources the same bound less the 5 nA of XMpu} 570 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=Mpu
l=130u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 800 0 0 {name=l62 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l63 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {about 5 nA from nref, holds pf at vdd and XMob off in the dead zone, where XMpf alone leaves pf floating on leakage at -40 C} 1050 740 0 0 0.2 0.2 {}
T {diode of the 130 nA reference, sets nref for the tail and the sink copies} 570 -300 0 0 0.2 0.2 {}
T {diode of the sink reference, long for matching at 130 nA} 90 220 0 0 0.2 0.2 {}
T {matches XMda} 570 480 0 0 0.2 0.2 {}
T {twice XMdb, drives the sourcing mirror} 1530 480 0 0 0.2 0.2 {}
T {diode of the sourcing mirror, as XMob} 90 740 0 0 0.2 0.2 {}
