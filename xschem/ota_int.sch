v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_int.sch  Folded-cascode integrator OTA} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -240 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -440 -210 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -440 -180 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -440 -150 0 0 {name=p6 lab=nbias}
T {Bias from nbias line} 0 -350 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -240 0 0 {name=MB1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l1 sig_type=std_logic lab=pb1}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l4 sig_type=std_logic lab=vss}
T {k=1, 10 uA into PMOS reference through XMB1C} 90 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -240 0 0 {name=MB2
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -210 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {PMOS reference, 1/26 of XMT} 570 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -240 0 0 {name=MB3
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l9 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {10 uA into NMOS cascode bias} 1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -240 0 0 {name=MB4
l=1u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l13 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l14 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l15 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1500 -240 0 1 {name=l16 sig_type=std_logic lab=vss}
T {replica of XM5/XM6 density} 1530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 20 0 0 {name=R1
w=0.5u
l=70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 40 -10 0 0 {name=l17 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 40 50 0 0 {name=l18 sig_type=std_logic lab=vss}
T {36 kOhm, sink Vds 0.37 V at tt} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 20 0 0 {name=MB5
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l19 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 500 20 0 0 {name=l20 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 50 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 20 0 1 {name=l22 sig_type=std_logic lab=vss}
T {k=1, 10 uA for PMOS cascode bias} 570 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 20 0 0 {name=MB6
l=1u
w=13u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 980 20 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l25 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {replica of XM7/XM8 density} 1050 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 20 0 0 {name=R2
w=0.5u
l=78u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1480 -10 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l28 sig_type=std_logic lab=rp}
T {40 kOhm, mirror Vsd 0.41 V at tt} 1530 -40 0 0 0.2 0.2 {}
T {XMB7 feeds a one-unit replica of XM3/XM4 from the same PMOS reference as the tail.} 0 170 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 280 0 0 {name=MB7
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 310 0 1 {name=l29 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 20 280 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 60 250 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 280 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {10 uA, same reference as XMT} 90 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 280 0 0 {name=MB8
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 250 0 1 {name=l33 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 500 280 0 0 {name=l34 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 540 310 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 280 0 1 {name=l36 sig_type=std_logic lab=vss}
T {one unit of XM3/XM4} 570 220 0 0 0.2 0.2 {}
T {Tail and input pair} 960 170 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 280 0 0 {name=MT
l=2u
w=260u
ng=26
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 310 0 1 {name=l37 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 980 280 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {260 uA tail, 26x XMB2} 1050 220 0 0 0.2 0.2 {}
T {to keep Cin under 3 pF.} 1440 170 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 280 0 0 {name=M1a
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 310 0 1 {name=l41 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 1460 280 0 0 {name=l42 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1500 250 0 1 {name=l43 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1500 280 0 1 {name=l44 sig_type=std_logic lab=common}
T {unit of 8 per side, common-centroid array} 1530 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 540 0 0 {name=M1b
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 570 0 1 {name=l45 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 20 540 0 0 {name=l46 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 60 510 0 1 {name=l47 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 60 540 0 1 {name=l48 sig_type=std_logic lab=common}
T {unit 2 of 8} 90 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 540 0 0 {name=M1c
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 1 {name=l49 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 500 540 0 0 {name=l50 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 540 510 0 1 {name=l51 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 540 540 0 1 {name=l52 sig_type=std_logic lab=common}
T {unit 3 of 8} 570 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 540 0 0 {name=M1d
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l53 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 980 540 0 0 {name=l54 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l55 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l56 sig_type=std_logic lab=common}
T {unit 4 of 8} 1050 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 540 0 0 {name=M1e
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l57 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 1460 540 0 0 {name=l58 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1500 510 0 1 {name=l59 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1500 540 0 1 {name=l60 sig_type=std_logic lab=common}
T {unit 5 of 8} 1530 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 800 0 0 {name=M1f
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 830 0 1 {name=l61 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 20 800 0 0 {name=l62 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 60 770 0 1 {name=l63 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 60 800 0 1 {name=l64 sig_type=std_logic lab=common}
T {unit 6 of 8} 90 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=M1g
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 830 0 1 {name=l65 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 500 800 0 0 {name=l66 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 540 770 0 1 {name=l67 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 540 800 0 1 {name=l68 sig_type=std_logic lab=common}
T {unit 7 of 8} 570 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=M1h
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l69 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 980 800 0 0 {name=l70 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l71 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l72 sig_type=std_logic lab=common}
T {unit 8 of 8} 1050 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 800 0 0 {name=M2a
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l73 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l74 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l75 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1500 800 0 1 {name=l76 sig_type=std_logic lab=common}
T {matches XM1a} 1530 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1060 0 0 {name=M2b
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 1090 0 1 {name=l77 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 20 1060 0 0 {name=l78 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 60 1030 0 1 {name=l79 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 60 1060 0 1 {name=l80 sig_type=std_logic lab=common}
T {unit 2 of 8} 90 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1060 0 0 {name=M2c
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1090 0 1 {name=l81 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 500 1060 0 0 {name=l82 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l83 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 540 1060 0 1 {name=l84 sig_type=std_logic lab=common}
T {unit 3 of 8} 570 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1060 0 0 {name=M2d
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 1090 0 1 {name=l85 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 980 1060 0 0 {name=l86 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l87 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1020 1060 0 1 {name=l88 sig_type=std_logic lab=common}
T {unit 4 of 8} 1050 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 1060 0 0 {name=M2e
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 1090 0 1 {name=l89 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 1460 1060 0 0 {name=l90 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l91 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1500 1060 0 1 {name=l92 sig_type=std_logic lab=common}
T {unit 5 of 8} 1530 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1320 0 0 {name=M2f
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 1350 0 1 {name=l93 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l94 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 60 1290 0 1 {name=l95 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 60 1320 0 1 {name=l96 sig_type=std_logic lab=common}
T {unit 6 of 8} 90 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1320 0 0 {name=M2g
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1350 0 1 {name=l97 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 500 1320 0 0 {name=l98 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 1290 0 1 {name=l99 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 540 1320 0 1 {name=l100 sig_type=std_logic lab=common}
T {unit 7 of 8} 570 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1320 0 0 {name=M2h
l=2u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 1350 0 1 {name=l101 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 980 1320 0 0 {name=l102 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1020 1290 0 1 {name=l103 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1020 1320 0 1 {name=l104 sig_type=std_logic lab=common}
T {unit 8 of 8} 1050 1260 0 0 0.2 0.2 {}
T {Folding sinks and NMOS cascodes} 1440 1210 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1320 0 0 {name=M3a
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 1290 0 1 {name=lm3a1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 1460 1320 0 0 {name=lm3a2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1500 1350 0 1 {name=lm3a3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 1320 0 1 {name=lm3a4 sig_type=std_logic lab=vss}
T {unit 1 of 16, 10 uA each, 8200 um2 for matching} 1530 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1580 0 0 {name=M4a
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 1550 0 1 {name=lm4a1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 20 1580 0 0 {name=lm4a2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 60 1610 0 1 {name=lm4a3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 1580 0 1 {name=lm4a4 sig_type=std_logic lab=vss}
T {unit 1 of 16, matches XM3a} 90 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1580 0 0 {name=M5
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1550 0 1 {name=l113 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 500 1580 0 0 {name=l114 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 540 1610 0 1 {name=l115 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 540 1580 0 1 {name=l116 sig_type=std_logic lab=vss}
T {Vdsat 0.14 V for low-side swing} 570 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1580 0 0 {name=M6
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 1550 0 1 {name=l117 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 1580 0 0 {name=l118 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1020 1610 0 1 {name=l119 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 1020 1580 0 1 {name=l120 sig_type=std_logic lab=vss}
T {matches XM5} 1050 1520 0 0 0.2 0.2 {}
T {PMOS cascode mirror load} 1440 1470 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 1580 0 0 {name=M7
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 1610 0 1 {name=l121 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1460 1580 0 0 {name=l122 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1500 1550 0 1 {name=l123 sig_type=std_logic lab=top_l}
C {devices/lab_pin.sym} 1500 1580 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {Vdsat 0.17 V for high-side swing} 1530 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1840 0 0 {name=M8
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 1870 0 1 {name=l125 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 1840 0 0 {name=l126 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 60 1810 0 1 {name=l127 sig_type=std_logic lab=top_r}
C {devices/lab_pin.sym} 60 1840 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {matches XM7} 90 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1840 0 0 {name=M9
l=2u
w=50u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1870 0 1 {name=l129 sig_type=std_logic lab=top_l}
C {devices/lab_pin.sym} 500 1840 0 0 {name=l130 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 540 1810 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1840 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {narrow for low gm, mirror pole above GBW} 570 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1840 0 0 {name=M10
l=2u
w=50u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 1870 0 1 {name=l133 sig_type=std_logic lab=top_r}
C {devices/lab_pin.sym} 980 1840 0 0 {name=l134 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1020 1810 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1840 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {matches XM9} 1050 1780 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 1690 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 40 1800 0 0 {name=CWfp
model=cparasitic
C=100f
spiceprefix=X}
C {devices/lab_pin.sym} 40 1770 0 0 {name=l137 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 40 1830 0 0 {name=l138 sig_type=std_logic lab=vss}
T {folding node, 16 pair units and sinks} 70 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 1800 0 0 {name=CWfn
model=cparasitic
C=100f
spiceprefix=X}
C {devices/lab_pin.sym} 340 1770 0 0 {name=l139 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 340 1830 0 0 {name=l140 sig_type=std_logic lab=vss}
T {folding node, as CWfp} 370 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1800 0 0 {name=CWcom
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 640 1770 0 0 {name=l141 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 640 1830 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {tail node of the pair array} 670 1740 0 0 0.2 0.2 {}
T {Folding sink units. Each unit is its own instance, because the kit draws mismatch once per instance.} 0 2080 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2170 0 0 {name=M3b
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 2140 0 1 {name=lm3b1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 20 2170 0 0 {name=lm3b2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 60 2200 0 1 {name=lm3b3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 2170 0 1 {name=lm3b4 sig_type=std_logic lab=vss}
T {unit 2 of 16} 90 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2170 0 0 {name=M3c
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2140 0 1 {name=lm3c1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 500 2170 0 0 {name=lm3c2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 540 2200 0 1 {name=lm3c3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2170 0 1 {name=lm3c4 sig_type=std_logic lab=vss}
T {unit 3 of 16} 570 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2170 0 0 {name=M3d
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2140 0 1 {name=lm3d1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 980 2170 0 0 {name=lm3d2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1020 2200 0 1 {name=lm3d3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2170 0 1 {name=lm3d4 sig_type=std_logic lab=vss}
T {unit 4 of 16} 1050 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 2170 0 0 {name=M3e
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 2140 0 1 {name=lm3e1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 1460 2170 0 0 {name=lm3e2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1500 2200 0 1 {name=lm3e3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2170 0 1 {name=lm3e4 sig_type=std_logic lab=vss}
T {unit 5 of 16} 1530 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2430 0 0 {name=M3f
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 2400 0 1 {name=lm3f1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 20 2430 0 0 {name=lm3f2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 60 2460 0 1 {name=lm3f3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 2430 0 1 {name=lm3f4 sig_type=std_logic lab=vss}
T {unit 6 of 16} 90 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2430 0 0 {name=M3g
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2400 0 1 {name=lm3g1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 500 2430 0 0 {name=lm3g2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 540 2460 0 1 {name=lm3g3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2430 0 1 {name=lm3g4 sig_type=std_logic lab=vss}
T {unit 7 of 16} 570 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2430 0 0 {name=M3h
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=lm3h1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 980 2430 0 0 {name=lm3h2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1020 2460 0 1 {name=lm3h3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=lm3h4 sig_type=std_logic lab=vss}
T {unit 8 of 16} 1050 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 2430 0 0 {name=M3i
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 2400 0 1 {name=lm3i1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 1460 2430 0 0 {name=lm3i2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1500 2460 0 1 {name=lm3i3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2430 0 1 {name=lm3i4 sig_type=std_logic lab=vss}
T {unit 9 of 16} 1530 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2690 0 0 {name=M3j
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 2660 0 1 {name=lm3j1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 20 2690 0 0 {name=lm3j2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 60 2720 0 1 {name=lm3j3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 2690 0 1 {name=lm3j4 sig_type=std_logic lab=vss}
T {unit 10 of 16} 90 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2690 0 0 {name=M3k
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2660 0 1 {name=lm3k1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 500 2690 0 0 {name=lm3k2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 540 2720 0 1 {name=lm3k3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2690 0 1 {name=lm3k4 sig_type=std_logic lab=vss}
T {unit 11 of 16} 570 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2690 0 0 {name=M3l
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2660 0 1 {name=lm3l1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 980 2690 0 0 {name=lm3l2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1020 2720 0 1 {name=lm3l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2690 0 1 {name=lm3l4 sig_type=std_logic lab=vss}
T {unit 12 of 16} 1050 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 2690 0 0 {name=M3m
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 2660 0 1 {name=lm3m1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 1460 2690 0 0 {name=lm3m2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1500 2720 0 1 {name=lm3m3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2690 0 1 {name=lm3m4 sig_type=std_logic lab=vss}
T {unit 13 of 16} 1530 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2950 0 0 {name=M3n
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 2920 0 1 {name=lm3n1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 20 2950 0 0 {name=lm3n2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 60 2980 0 1 {name=lm3n3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 2950 0 1 {name=lm3n4 sig_type=std_logic lab=vss}
T {unit 14 of 16} 90 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2950 0 0 {name=M3o
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2920 0 1 {name=lm3o1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 500 2950 0 0 {name=lm3o2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 540 2980 0 1 {name=lm3o3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2950 0 1 {name=lm3o4 sig_type=std_logic lab=vss}
T {unit 15 of 16} 570 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2950 0 0 {name=M3p
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2920 0 1 {name=lm3p1 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 980 2950 0 0 {name=lm3p2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1020 2980 0 1 {name=lm3p3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2950 0 1 {name=lm3p4 sig_type=std_logic lab=vss}
T {unit 16 of 16} 1050 2890 0 0 0.2 0.2 {}
T {XM4 units, own instances as XM3} 0 3190 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 3280 0 0 {name=M4b
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 3250 0 1 {name=lm4b1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 20 3280 0 0 {name=lm4b2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 60 3310 0 1 {name=lm4b3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 3280 0 1 {name=lm4b4 sig_type=std_logic lab=vss}
T {unit 2 of 16} 90 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3280 0 0 {name=M4c
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3250 0 1 {name=lm4c1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 500 3280 0 0 {name=lm4c2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 540 3310 0 1 {name=lm4c3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 3280 0 1 {name=lm4c4 sig_type=std_logic lab=vss}
T {unit 3 of 16} 570 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3280 0 0 {name=M4d
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 3250 0 1 {name=lm4d1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 980 3280 0 0 {name=lm4d2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1020 3310 0 1 {name=lm4d3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 3280 0 1 {name=lm4d4 sig_type=std_logic lab=vss}
T {unit 4 of 16} 1050 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 3280 0 0 {name=M4e
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 3250 0 1 {name=lm4e1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 1460 3280 0 0 {name=lm4e2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1500 3310 0 1 {name=lm4e3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 3280 0 1 {name=lm4e4 sig_type=std_logic lab=vss}
T {unit 5 of 16} 1530 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 3540 0 0 {name=M4f
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 3510 0 1 {name=lm4f1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 20 3540 0 0 {name=lm4f2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 60 3570 0 1 {name=lm4f3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 3540 0 1 {name=lm4f4 sig_type=std_logic lab=vss}
T {unit 6 of 16} 90 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3540 0 0 {name=M4g
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3510 0 1 {name=lm4g1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 500 3540 0 0 {name=lm4g2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 540 3570 0 1 {name=lm4g3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 3540 0 1 {name=lm4g4 sig_type=std_logic lab=vss}
T {unit 7 of 16} 570 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3540 0 0 {name=M4h
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 3510 0 1 {name=lm4h1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 980 3540 0 0 {name=lm4h2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1020 3570 0 1 {name=lm4h3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 3540 0 1 {name=lm4h4 sig_type=std_logic lab=vss}
T {unit 8 of 16} 1050 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 3540 0 0 {name=M4i
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 3510 0 1 {name=lm4i1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 1460 3540 0 0 {name=lm4i2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1500 3570 0 1 {name=lm4i3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 3540 0 1 {name=lm4i4 sig_type=std_logic lab=vss}
T {unit 9 of 16} 1530 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 3800 0 0 {name=M4j
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 3770 0 1 {name=lm4j1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 20 3800 0 0 {name=lm4j2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 60 3830 0 1 {name=lm4j3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 3800 0 1 {name=lm4j4 sig_type=std_logic lab=vss}
T {unit 10 of 16} 90 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3800 0 0 {name=M4k
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3770 0 1 {name=lm4k1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 500 3800 0 0 {name=lm4k2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 540 3830 0 1 {name=lm4k3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 3800 0 1 {name=lm4k4 sig_type=std_logic lab=vss}
T {unit 11 of 16} 570 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3800 0 0 {name=M4l
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 3770 0 1 {name=lm4l1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 980 3800 0 0 {name=lm4l2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1020 3830 0 1 {name=lm4l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 3800 0 1 {name=lm4l4 sig_type=std_logic lab=vss}
T {unit 12 of 16} 1050 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 3800 0 0 {name=M4m
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 3770 0 1 {name=lm4m1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 1460 3800 0 0 {name=lm4m2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1500 3830 0 1 {name=lm4m3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 3800 0 1 {name=lm4m4 sig_type=std_logic lab=vss}
T {unit 13 of 16} 1530 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 4060 0 0 {name=M4n
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 4030 0 1 {name=lm4n1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 20 4060 0 0 {name=lm4n2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 60 4090 0 1 {name=lm4n3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 4060 0 1 {name=lm4n4 sig_type=std_logic lab=vss}
T {unit 14 of 16} 90 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 4060 0 0 {name=M4o
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 4030 0 1 {name=lm4o1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 500 4060 0 0 {name=lm4o2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 540 4090 0 1 {name=lm4o3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 4060 0 1 {name=lm4o4 sig_type=std_logic lab=vss}
T {unit 15 of 16} 570 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 4060 0 0 {name=M4p
l=16u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 4030 0 1 {name=lm4p1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 980 4060 0 0 {name=lm4p2 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1020 4090 0 1 {name=lm4p3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 4060 0 1 {name=lm4p4 sig_type=std_logic lab=vss}
T {unit 16 of 16} 1050 4000 0 0 0.2 0.2 {}
T {XMB1 is cascoded from inp, the quiet vin reference. Without it, vdd moved pbias through the Vds of XMB1 and the tail current followed.} 0 4300 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 4390 0 0 {name=MB1C
l=1u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 4360 0 1 {name=lmb1c1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 4390 0 0 {name=lmb1c2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 60 4420 0 1 {name=lmb1c3 sig_type=std_logic lab=pb1}
C {devices/lab_pin.sym} 60 4390 0 1 {name=lmb1c4 sig_type=std_logic lab=vss}
T {cascode, XMB1 Vds 0.44 V} 90 4330 0 0 0.2 0.2 {}
T {Output clamp. vint is held near twice vmid, so that the servo inverter does not clip while the loop recovers from a step.} 0 4630 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 4720 0 0 {name=MB9
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 4690 0 1 {name=lmb91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 4720 0 0 {name=lmb92 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 60 4750 0 1 {name=lmb93 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 60 4720 0 1 {name=lmb94 sig_type=std_logic lab=vdd}
T {10 uA, same reference as XMT} 90 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 4720 0 0 {name=RG
w=1u
l=859u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 4690 0 0 {name=lrg1 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 520 4750 0 0 {name=lrg2 sig_type=std_logic lab=vss}
T {220 kOhm, 2.2 V at tt} 570 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 4720 0 0 {name=MK
l=1u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 4690 0 1 {name=lmk1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 4720 0 0 {name=lmk2 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 1020 4750 0 1 {name=lmk3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 4720 0 1 {name=lmk4 sig_type=std_logic lab=out}
T {off in use, sinks the full output current near 2.8 V} 1050 4660 0 0 0.2 0.2 {}
