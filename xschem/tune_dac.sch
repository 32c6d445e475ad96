v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tune_dac.sch  8-bit current-steered tuning DAC} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -240 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} -440 -210 0 0 {name=p4 lab=code7}
C {devices/ipin.sym} -440 -180 0 0 {name=p5 lab=code6}
C {devices/ipin.sym} -440 -150 0 0 {name=p6 lab=code5}
C {devices/ipin.sym} -440 -120 0 0 {name=p7 lab=code4}
C {devices/ipin.sym} -440 -90 0 0 {name=p8 lab=code3}
C {devices/ipin.sym} -440 -60 0 0 {name=p9 lab=code2}
C {devices/ipin.sym} -440 -30 0 0 {name=p10 lab=code1}
C {devices/ipin.sym} -440 0 0 0 {name=p11 lab=code0}
C {devices/iopin.sym} -440 30 0 0 {name=p12 lab=itune}
T {Own 10 uA line: a copy of the bias core's mirror on its gate line pbias} 0 -1000 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -880 0 0 {name=MPL
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -910 0 1 {name=l921 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -880 0 0 {name=l922 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 60 -850 0 1 {name=l923 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -880 0 1 {name=l924 sig_type=std_logic lab=vdd}
T {16u/4u as the core's own mirrors, 10 uA into MNB} 90 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 -860 0 0 {name=CWline
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 520 -890 0 0 {name=l925 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -830 0 0 {name=l926 sig_type=std_logic lab=vss}
T {gate line from the bias core} 550 -920 0 0 0.2 0.2 {}
T {Gate line buffer: 1.7 uA slews the 30 pF of unit gates on pg, which 208 nA took 180 us to pull down} 0 -750 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -600 0 0 {name=MBT
l=4u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -630 0 1 {name=l901 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l902 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -570 0 1 {name=l903 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -600 0 1 {name=l904 sig_type=std_logic lab=vss}
T {buffer tail, 2 fingers of the line diode, 1.7 uA} 90 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -600 0 0 {name=MBA
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -630 0 1 {name=l905 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 500 -600 0 0 {name=l906 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l907 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 -600 0 1 {name=l908 sig_type=std_logic lab=vss}
T {input on ref, 10u/2u near weak inversion for a small offset} 570 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -600 0 0 {name=MBB
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l909 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l910 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l911 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l912 sig_type=std_logic lab=vss}
T {follower input on pg, matched to MBA} 1050 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -600 0 0 {name=MBP1
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -630 0 1 {name=l913 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 -600 0 0 {name=l914 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=l915 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1500 -600 0 1 {name=l916 sig_type=std_logic lab=vdd}
T {mirror diode, 4u/4u keeps its Vsg below the units' so MBP2 stays saturated} 1530 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -600 0 0 {name=MBP2
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 -630 0 1 {name=l917 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 -600 0 0 {name=l918 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1980 -570 0 1 {name=l919 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1980 -600 0 1 {name=l920 sig_type=std_logic lab=vdd}
T {mirror output drives pg, whose gates and CG make the dominant pole} 2010 -660 0 0 0.2 0.2 {}
T {Bias line to the unit current: 10 uA over 48 into the reference diode} 0 -350 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -240 0 0 {name=MNB
l=4u
w=24u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l4 sig_type=std_logic lab=vss}
T {line diode, 12 fingers of the stack unit, 10 uA} 90 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -240 0 0 {name=MNS1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l5 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 -210 0 1 {name=l7 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l8 sig_type=std_logic lab=vss}
T {stack unit 1 of 4, in series 1/48 of the diode, 208 nA} 570 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -240 0 0 {name=MNS2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l9 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l11 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
T {stack unit 2 of 4, in series 1/48 of the diode, 208 nA} 1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -240 0 0 {name=MNS3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l13 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l15 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1500 -240 0 1 {name=l16 sig_type=std_logic lab=vss}
T {stack unit 3 of 4, in series 1/48 of the diode, 208 nA} 1530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -240 0 0 {name=MNS4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 -270 0 1 {name=l17 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1940 -240 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1980 -210 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {stack unit 4 of 4, in series 1/48 of the diode, 208 nA} 2010 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -240 0 0 {name=MPR1
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 -270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -240 0 0 {name=l22 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2460 -210 0 1 {name=l23 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2460 -240 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {reference diode, 16x unit 1 of 4, 208 nA in all, on ref} 2490 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 20 0 0 {name=MPR2
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 20 0 0 {name=l26 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 60 50 0 1 {name=l27 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 60 20 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {reference diode, 16x unit 2 of 4, 208 nA in all} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 20 0 0 {name=MPR3
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 20 0 0 {name=l30 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 540 50 0 1 {name=l31 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 540 20 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {reference diode, 16x unit 3 of 4, 208 nA in all} 570 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 20 0 0 {name=MPR4
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 20 0 0 {name=l34 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l35 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {reference diode, 16x unit 4 of 4, 208 nA in all} 1050 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 20 0 0 {name=CG
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -10 0 0 {name=l37 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {2 pF gate line filter to vdd, beside about 20 pF of unit gates} 1530 -40 0 0 0.2 0.2 {}
T {Bit 0: 1 1x unit, 1 LSB} 0 230 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 340 0 0 {name=MU0_1
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 310 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 340 0 0 {name=l40 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 60 370 0 1 {name=l41 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 60 340 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 340 0 0 {name=MSO0
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 310 0 1 {name=l43 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 500 340 0 0 {name=l44 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 540 370 0 1 {name=l45 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 540 340 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {switch to itune, on while code is high, 1 V drive up to 416 nA} 570 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 340 0 0 {name=MSD0
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 310 0 1 {name=l47 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 980 340 0 0 {name=l48 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 340 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {switch to the dump, on while code is low, as the itune switch} 1050 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 340 0 0 {name=MIP0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 310 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 340 0 0 {name=l52 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l53 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 1500 340 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {code inverter, minimum drive, no static current at vdd levels} 1530 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 340 0 0 {name=MIN0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 310 0 1 {name=l55 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 1940 340 0 0 {name=l56 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1980 370 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 340 0 1 {name=l58 sig_type=std_logic lab=vss}
T {code inverter, as its PMOS} 2010 280 0 0 0.2 0.2 {}
T {Bit 1: 2 1x units, 2 LSB} 0 550 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 660 0 0 {name=MU1_1
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 630 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 660 0 0 {name=l60 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 60 690 0 1 {name=l61 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 60 660 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 90 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 660 0 0 {name=MU1_2
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 660 0 0 {name=l64 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 540 690 0 1 {name=l65 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 540 660 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 570 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 660 0 0 {name=MSO1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l67 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 980 660 0 0 {name=l68 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 1020 690 0 1 {name=l69 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 1020 660 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {switch to itune, on while code is high, 1 V drive up to 416 nA} 1050 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 660 0 0 {name=MSD1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l71 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1460 660 0 0 {name=l72 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1500 690 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 660 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {switch to the dump, on while code is low, as the itune switch} 1530 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 660 0 0 {name=MIP1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 630 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 660 0 0 {name=l76 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1980 690 0 1 {name=l77 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 1980 660 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {code inverter, minimum drive, no static current at vdd levels} 2010 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 660 0 0 {name=MIN1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 630 0 1 {name=l79 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 2420 660 0 0 {name=l80 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 2460 690 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 660 0 1 {name=l82 sig_type=std_logic lab=vss}
T {code inverter, as its PMOS} 2490 600 0 0 0.2 0.2 {}
T {Bit 2: 4 1x units, 4 LSB} 0 870 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 980 0 0 {name=MU2_1
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 950 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 980 0 0 {name=l84 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 60 1010 0 1 {name=l85 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 60 980 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 90 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 980 0 0 {name=MU2_2
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 950 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 980 0 0 {name=l88 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l89 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 540 980 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 570 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 980 0 0 {name=MU2_3
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 980 0 0 {name=l92 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1020 1010 0 1 {name=l93 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1020 980 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 1050 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 980 0 0 {name=MU2_4
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 950 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 980 0 0 {name=l96 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1500 1010 0 1 {name=l97 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1500 980 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 1530 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 980 0 0 {name=MSO2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 950 0 1 {name=l99 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1940 980 0 0 {name=l100 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 1980 1010 0 1 {name=l101 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 1980 980 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {switch to itune, on while code is high, 1 V drive up to 416 nA} 2010 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 980 0 0 {name=MSD2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 950 0 1 {name=l103 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2420 980 0 0 {name=l104 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 2460 1010 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 980 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {switch to the dump, on while code is low, as the itune switch} 2490 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1240 0 0 {name=MIP2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 1210 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l108 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 60 1270 0 1 {name=l109 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 60 1240 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {code inverter, minimum drive, no static current at vdd levels} 90 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1240 0 0 {name=MIN2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1210 0 1 {name=l111 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 500 1240 0 0 {name=l112 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1240 0 1 {name=l114 sig_type=std_logic lab=vss}
T {code inverter, as its PMOS} 570 1180 0 0 0.2 0.2 {}
T {Bit 3: 8 1x units, 8 LSB} 0 1450 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1560 0 0 {name=MU3_1
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 1530 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l116 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 60 1590 0 1 {name=l117 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 60 1560 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 90 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1560 0 0 {name=MU3_2
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l120 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l121 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 540 1560 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 570 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1560 0 0 {name=MU3_3
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1560 0 0 {name=l124 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1020 1590 0 1 {name=l125 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1020 1560 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 1050 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 1560 0 0 {name=MU3_4
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1560 0 0 {name=l128 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1500 1590 0 1 {name=l129 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1500 1560 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 1530 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1560 0 0 {name=MU3_5
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 1530 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 1560 0 0 {name=l132 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1980 1590 0 1 {name=l133 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1980 1560 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 2010 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 1560 0 0 {name=MU3_6
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 1530 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1560 0 0 {name=l136 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2460 1590 0 1 {name=l137 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2460 1560 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 2490 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1820 0 0 {name=MU3_7
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 1790 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l140 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 60 1850 0 1 {name=l141 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 60 1820 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 90 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1820 0 0 {name=MU3_8
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1790 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1820 0 0 {name=l144 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 540 1850 0 1 {name=l145 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 540 1820 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {1x unit, 3.25 nA, 50 um2 for 0.5 % current match} 570 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1820 0 0 {name=MSO3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 1790 0 1 {name=l147 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 980 1820 0 0 {name=l148 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 1020 1850 0 1 {name=l149 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 1020 1820 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {switch to itune, on while code is high, 1 V drive up to 416 nA} 1050 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 1820 0 0 {name=MSD3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 1790 0 1 {name=l151 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1460 1820 0 0 {name=l152 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 1500 1850 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 1820 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {switch to the dump, on while code is low, as the itune switch} 1530 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1820 0 0 {name=MIP3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 1790 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 1820 0 0 {name=l156 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 1980 1850 0 1 {name=l157 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 1980 1820 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {code inverter, minimum drive, no static current at vdd levels} 2010 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 1820 0 0 {name=MIN3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 1790 0 1 {name=l159 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 2420 1820 0 0 {name=l160 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 2460 1850 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 1820 0 1 {name=l162 sig_type=std_logic lab=vss}
T {code inverter, as its PMOS} 2490 1760 0 0 0.2 0.2 {}
T {Bit 4: 1 16x unit, 16 LSB} 0 2030 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2140 0 0 {name=MU4_1
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 2110 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2140 0 0 {name=l164 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 60 2170 0 1 {name=l165 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 60 2140 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 90 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2140 0 0 {name=MSO4
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2110 0 1 {name=l167 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 500 2140 0 0 {name=l168 sig_type=std_logic lab=code4_b}
C {devices/lab_pin.sym} 540 2170 0 1 {name=l169 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 540 2140 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {switch to itune, on while code is high, 1 V drive up to 416 nA} 570 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2140 0 0 {name=MSD4
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2110 0 1 {name=l171 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 980 2140 0 0 {name=l172 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 1020 2170 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2140 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {switch to the dump, on while code is low, as the itune switch} 1050 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 2140 0 0 {name=MIP4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 2110 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 2140 0 0 {name=l176 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 1500 2170 0 1 {name=l177 sig_type=std_logic lab=code4_b}
C {devices/lab_pin.sym} 1500 2140 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {code inverter, minimum drive, no static current at vdd levels} 1530 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 2140 0 0 {name=MIN4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 2110 0 1 {name=l179 sig_type=std_logic lab=code4_b}
C {devices/lab_pin.sym} 1940 2140 0 0 {name=l180 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 1980 2170 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 2140 0 1 {name=l182 sig_type=std_logic lab=vss}
T {code inverter, as its PMOS} 2010 2080 0 0 0.2 0.2 {}
T {Bit 5: 2 16x units, 32 LSB} 0 2350 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2460 0 0 {name=MU5_1
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 2430 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2460 0 0 {name=l184 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 60 2490 0 1 {name=l185 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 60 2460 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 90 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2460 0 0 {name=MU5_2
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2430 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 2460 0 0 {name=l188 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 540 2490 0 1 {name=l189 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 540 2460 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 570 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2460 0 0 {name=MSO5
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=l191 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 980 2460 0 0 {name=l192 sig_type=std_logic lab=code5_b}
C {devices/lab_pin.sym} 1020 2490 0 1 {name=l193 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 1020 2460 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {switch to itune, on while code is high, 1 V drive up to 416 nA} 1050 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 2460 0 0 {name=MSD5
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 2430 0 1 {name=l195 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1460 2460 0 0 {name=l196 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 1500 2490 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2460 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {switch to the dump, on while code is low, as the itune switch} 1530 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 2460 0 0 {name=MIP5
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 2430 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 2460 0 0 {name=l200 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 1980 2490 0 1 {name=l201 sig_type=std_logic lab=code5_b}
C {devices/lab_pin.sym} 1980 2460 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {code inverter, minimum drive, no static current at vdd levels} 2010 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 2460 0 0 {name=MIN5
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 2430 0 1 {name=l203 sig_type=std_logic lab=code5_b}
C {devices/lab_pin.sym} 2420 2460 0 0 {name=l204 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 2460 2490 0 1 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 2460 0 1 {name=l206 sig_type=std_logic lab=vss}
T {code inverter, as its PMOS} 2490 2400 0 0 0.2 0.2 {}
T {Bit 6: 4 16x units, 64 LSB} 0 2670 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2780 0 0 {name=MU6_1
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 2750 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2780 0 0 {name=l208 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 60 2810 0 1 {name=l209 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 60 2780 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 90 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2780 0 0 {name=MU6_2
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2750 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 2780 0 0 {name=l212 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 540 2810 0 1 {name=l213 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 540 2780 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 570 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2780 0 0 {name=MU6_3
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2750 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 2780 0 0 {name=l216 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1020 2810 0 1 {name=l217 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1020 2780 0 1 {name=l218 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 1050 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 2780 0 0 {name=MU6_4
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 2750 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 2780 0 0 {name=l220 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1500 2810 0 1 {name=l221 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1500 2780 0 1 {name=l222 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 1530 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 2780 0 0 {name=MSO6
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 2750 0 1 {name=l223 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1940 2780 0 0 {name=l224 sig_type=std_logic lab=code6_b}
C {devices/lab_pin.sym} 1980 2810 0 1 {name=l225 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 1980 2780 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {switch to itune, on while code is high, 1 V drive up to 416 nA} 2010 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 2780 0 0 {name=MSD6
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 2750 0 1 {name=l227 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 2420 2780 0 0 {name=l228 sig_type=std_logic lab=code6}
C {devices/lab_pin.sym} 2460 2810 0 1 {name=l229 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 2780 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {switch to the dump, on while code is low, as the itune switch} 2490 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 3040 0 0 {name=MIP6
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 3010 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3040 0 0 {name=l232 sig_type=std_logic lab=code6}
C {devices/lab_pin.sym} 60 3070 0 1 {name=l233 sig_type=std_logic lab=code6_b}
C {devices/lab_pin.sym} 60 3040 0 1 {name=l234 sig_type=std_logic lab=vdd}
T {code inverter, minimum drive, no static current at vdd levels} 90 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3040 0 0 {name=MIN6
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3010 0 1 {name=l235 sig_type=std_logic lab=code6_b}
C {devices/lab_pin.sym} 500 3040 0 0 {name=l236 sig_type=std_logic lab=code6}
C {devices/lab_pin.sym} 540 3070 0 1 {name=l237 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 3040 0 1 {name=l238 sig_type=std_logic lab=vss}
T {code inverter, as its PMOS} 570 2980 0 0 0.2 0.2 {}
T {Bit 7: 8 16x units, 128 LSB} 0 3250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 3360 0 0 {name=MU7_1
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 3330 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3360 0 0 {name=l240 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 60 3390 0 1 {name=l241 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 60 3360 0 1 {name=l242 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 90 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 3360 0 0 {name=MU7_2
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3330 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 3360 0 0 {name=l244 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 540 3390 0 1 {name=l245 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 540 3360 0 1 {name=l246 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 570 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3360 0 0 {name=MU7_3
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 3330 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 3360 0 0 {name=l248 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1020 3390 0 1 {name=l249 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 1020 3360 0 1 {name=l250 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 1050 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 3360 0 0 {name=MU7_4
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 3330 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 3360 0 0 {name=l252 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1500 3390 0 1 {name=l253 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 1500 3360 0 1 {name=l254 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 1530 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 3360 0 0 {name=MU7_5
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 3330 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 3360 0 0 {name=l256 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1980 3390 0 1 {name=l257 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 1980 3360 0 1 {name=l258 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 2010 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 3360 0 0 {name=MU7_6
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 3330 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 3360 0 0 {name=l260 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2460 3390 0 1 {name=l261 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 2460 3360 0 1 {name=l262 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 2490 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 3620 0 0 {name=MU7_7
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 3590 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3620 0 0 {name=l264 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 60 3650 0 1 {name=l265 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 60 3620 0 1 {name=l266 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 90 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 3620 0 0 {name=MU7_8
l=100u
w=8u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3590 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 3620 0 0 {name=l268 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 540 3650 0 1 {name=l269 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 540 3620 0 1 {name=l270 sig_type=std_logic lab=vdd}
T {16x unit, 16 fingers of the 1x unit, 52 nA} 570 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3620 0 0 {name=MSO7
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 3590 0 1 {name=l271 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 980 3620 0 0 {name=l272 sig_type=std_logic lab=code7_b}
C {devices/lab_pin.sym} 1020 3650 0 1 {name=l273 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 1020 3620 0 1 {name=l274 sig_type=std_logic lab=vdd}
T {switch to itune, on while code is high, 1 V drive up to 416 nA} 1050 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 3620 0 0 {name=MSD7
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 3590 0 1 {name=l275 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 1460 3620 0 0 {name=l276 sig_type=std_logic lab=code7}
C {devices/lab_pin.sym} 1500 3650 0 1 {name=l277 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 3620 0 1 {name=l278 sig_type=std_logic lab=vdd}
T {switch to the dump, on while code is low, as the itune switch} 1530 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 3620 0 0 {name=MIP7
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 3590 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 3620 0 0 {name=l280 sig_type=std_logic lab=code7}
C {devices/lab_pin.sym} 1980 3650 0 1 {name=l281 sig_type=std_logic lab=code7_b}
C {devices/lab_pin.sym} 1980 3620 0 1 {name=l282 sig_type=std_logic lab=vdd}
T {code inverter, minimum drive, no static current at vdd levels} 2010 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 3620 0 0 {name=MIN7
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 3590 0 1 {name=l283 sig_type=std_logic lab=code7_b}
C {devices/lab_pin.sym} 2420 3620 0 0 {name=l284 sig_type=std_logic lab=code7}
C {devices/lab_pin.sym} 2460 3650 0 1 {name=l285 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 3620 0 1 {name=l286 sig_type=std_logic lab=vss}
T {code inverter, as its PMOS} 2490 3560 0 0 0.2 0.2 {}
