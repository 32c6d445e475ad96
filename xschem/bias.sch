v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  Self-biased reference, vin and vmid} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -440 -240 0 0 {name=p3 lab=vin}
C {devices/opin.sym} -440 -210 0 0 {name=p4 lab=vmid}
C {devices/opin.sym} -440 -180 0 0 {name=p5 lab=nbias_ota}
C {devices/opin.sym} -440 -150 0 0 {name=p6 lab=nbias_diff}
C {devices/opin.sym} -440 -120 0 0 {name=p7 lab=nbias_servo}
C {devices/opin.sym} -440 -90 0 0 {name=p8 lab=pgate}
T {Vgs/R current reference} 0 -350 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -240 0 0 {name=MP1
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l3 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {mirror unit, 0.4 V overdrive} 90 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -240 0 0 {name=MP2
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 540 -210 0 1 {name=l7 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {mirror unit, feeds MN1} 570 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -240 0 0 {name=MN1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l9 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l10 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
T {same as line diode, near zero TC} 1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -240 0 0 {name=MN2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l13 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l14 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l15 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 1500 -240 0 1 {name=l16 sig_type=std_logic lab=vss}
T {follower closing the loop} 1530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 20 0 0 {name=R1
w=1u
l=357u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 40 -10 0 0 {name=l17 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 40 50 0 0 {name=l18 sig_type=std_logic lab=vss}
T {Vgs1/R1 sets 10 uA per line} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 20 0 0 {name=CP
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l19 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 520 50 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {2.4 pF, holds pgate on vdd} 570 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 20 0 0 {name=MS
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l21 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 980 20 0 0 {name=l22 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l23 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l24 sig_type=std_logic lab=vss}
T {start-up, off once running} 1050 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 20 0 0 {name=MPO
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -10 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 20 0 0 {name=l26 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1500 50 0 1 {name=l27 sig_type=std_logic lab=nbias_ota}
C {devices/lab_pin.sym} 1500 20 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {1:1 copy, 10 uA} 1530 -40 0 0 0.2 0.2 {}
T {Bias lines} 0 170 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 280 0 0 {name=MPD
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 250 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 280 0 0 {name=l30 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 60 310 0 1 {name=l31 sig_type=std_logic lab=nbias_diff}
C {devices/lab_pin.sym} 60 280 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {1:1 copy, 10 uA} 90 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 280 0 0 {name=MPS
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 250 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 280 0 0 {name=l34 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 540 310 0 1 {name=l35 sig_type=std_logic lab=nbias_servo}
C {devices/lab_pin.sym} 540 280 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1:1 copy, 10 uA} 570 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 280 0 0 {name=MNO
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l37 sig_type=std_logic lab=nbias_ota}
C {devices/lab_pin.sym} 980 280 0 0 {name=l38 sig_type=std_logic lab=nbias_ota}
C {devices/lab_pin.sym} 1020 310 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l40 sig_type=std_logic lab=vss}
T {line diode per interface} 1050 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 280 0 0 {name=MND
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 250 0 1 {name=l41 sig_type=std_logic lab=nbias_diff}
C {devices/lab_pin.sym} 1460 280 0 0 {name=l42 sig_type=std_logic lab=nbias_diff}
C {devices/lab_pin.sym} 1500 310 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 280 0 1 {name=l44 sig_type=std_logic lab=vss}
T {line diode per interface} 1530 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 540 0 0 {name=MNS
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 510 0 1 {name=l45 sig_type=std_logic lab=nbias_servo}
C {devices/lab_pin.sym} 20 540 0 0 {name=l46 sig_type=std_logic lab=nbias_servo}
C {devices/lab_pin.sym} 60 570 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 540 0 1 {name=l48 sig_type=std_logic lab=vss}
T {line diode per interface} 90 480 0 0 0.2 0.2 {}
T {The start-up gate has its own divider, because vin is 0 V until the core runs.} 480 430 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 520 540 0 0 {name=RS1
w=0.5u
l=2404u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 510 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 570 0 0 {name=l50 sig_type=std_logic lab=start}
T {1.25 MOhm} 570 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 540 0 0 {name=RS2
w=0.5u
l=1603u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l51 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l52 sig_type=std_logic lab=vss}
T {0.83 MOhm, MS gate at 0.4 vdd} 1050 480 0 0 0.2 0.2 {}
T {vin and vmid are the reference current in a resistor string, cascoded so that vdd stays out of it.} 0 690 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 800 0 0 {name=MPR
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 770 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l54 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 60 830 0 1 {name=l55 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 60 800 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {1:1 copy, 10 uA} 90 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MPC
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 1 {name=l57 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 500 800 0 0 {name=l58 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 540 830 0 1 {name=l59 sig_type=std_logic lab=vmid_raw}
C {devices/lab_pin.sym} 540 800 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {cascode, matches MPB} 570 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MNC
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l61 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 980 800 0 0 {name=l62 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l64 sig_type=std_logic lab=vss}
T {10 uA copy of MN1} 1050 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 800 0 0 {name=MPB
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l65 sig_type=std_logic lab=pcas_top}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l66 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l67 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1500 800 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {cascode bias diode} 1530 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 1060 0 0 {name=RB
w=1u
l=234u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 40 1030 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 1090 0 0 {name=l70 sig_type=std_logic lab=pcas_top}
T {60 kOhm, 0.6 V across MPR} 90 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1060 0 0 {name=RM
w=1u
l=78u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l71 sig_type=std_logic lab=vmid_raw}
C {devices/lab_pin.sym} 520 1090 0 0 {name=l72 sig_type=std_logic lab=vin_raw}
T {20 kOhm, vmid 0.2 V above vin} 570 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1060 0 0 {name=RV
w=1u
l=488u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l73 sig_type=std_logic lab=vin_raw}
C {devices/lab_pin.sym} 1000 1090 0 0 {name=l74 sig_type=std_logic lab=vss}
T {125 kOhm, vin 1.25 V at tt, 1.27 V at slow_hot} 1050 1000 0 0 0.2 0.2 {}
T {Filters, 0.36 MOhm and 42 pF with the string} 0 1210 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 40 1320 0 0 {name=RFV
w=0.5u
l=452u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 40 1290 0 0 {name=l75 sig_type=std_logic lab=vin_raw}
C {devices/lab_pin.sym} 40 1350 0 0 {name=l76 sig_type=std_logic lab=vin}
T {235 kOhm} 90 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1320 0 0 {name=CV
model=cap_cmim
w=84u
l=84u
m=4
spiceprefix=X}
C {devices/lab_pin.sym} 520 1290 0 0 {name=l77 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 520 1350 0 0 {name=l78 sig_type=std_logic lab=vss}
T {42 pF, 15 us} 570 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1320 0 0 {name=RFM
w=0.5u
l=413u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1000 1290 0 0 {name=l79 sig_type=std_logic lab=vmid_raw}
C {devices/lab_pin.sym} 1000 1350 0 0 {name=l80 sig_type=std_logic lab=vmid}
T {215 kOhm} 1050 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 1320 0 0 {name=CM
model=cap_cmim
w=84u
l=84u
m=4
spiceprefix=X}
C {devices/lab_pin.sym} 1480 1290 0 0 {name=l81 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1480 1350 0 0 {name=l82 sig_type=std_logic lab=vss}
T {42 pF, 15 us} 1530 1260 0 0 0.2 0.2 {}
T {Bias line decoupling} 0 1470 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 40 1580 0 0 {name=CLO
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 40 1550 0 0 {name=l83 sig_type=std_logic lab=nbias_ota}
C {devices/lab_pin.sym} 40 1610 0 0 {name=l84 sig_type=std_logic lab=vss}
T {2 pF, holds the line through output slews of the blocks} 90 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1580 0 0 {name=CLD
model=cap_cmim
w=63.2u
l=63.2u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 1550 0 0 {name=l85 sig_type=std_logic lab=nbias_diff}
C {devices/lab_pin.sym} 520 1610 0 0 {name=l86 sig_type=std_logic lab=vss}
T {6 pF, the differentiator output stage kicks this line while vint slews} 570 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1580 0 0 {name=CLS
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 1550 0 0 {name=l87 sig_type=std_logic lab=nbias_servo}
C {devices/lab_pin.sym} 1000 1610 0 0 {name=l88 sig_type=std_logic lab=vss}
T {2 pF, as CLO} 1050 1520 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 1730 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 40 1840 0 0 {name=CWlo
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 40 1810 0 0 {name=l89 sig_type=std_logic lab=nbias_ota}
C {devices/lab_pin.sym} 40 1870 0 0 {name=l90 sig_type=std_logic lab=vss}
T {bias line to ota_int} 70 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 1840 0 0 {name=CWld
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 340 1810 0 0 {name=l91 sig_type=std_logic lab=nbias_diff}
C {devices/lab_pin.sym} 340 1870 0 0 {name=l92 sig_type=std_logic lab=vss}
T {bias line to diff_amp} 370 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1840 0 0 {name=CWls
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 640 1810 0 0 {name=l93 sig_type=std_logic lab=nbias_servo}
C {devices/lab_pin.sym} 640 1870 0 0 {name=l94 sig_type=std_logic lab=vss}
T {bias line to servo_filter} 670 1780 0 0 0.2 0.2 {}
