v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mepr.sch  Sixteen-element pseudo-resistor and its mirror} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -440 -240 0 0 {name=p3 lab=a}
C {devices/iopin.sym} -440 -210 0 0 {name=p4 lab=b}
C {devices/iopin.sym} -440 -180 0 0 {name=p5 lab=itune}
T {tuning diode: one unit in each element} -480 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -240 0 0 {name=Ct
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l5 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l6 sig_type=std_logic lab=vss}
T {0.6 pF on the tuning line} 570 -300 0 0 0.2 0.2 {}
C {mepr_element.sym} 1000 -240 0 0 {name=xe1}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1080 -260 0 1 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1080 -240 0 1 {name=l11 sig_type=std_logic lab=itune}
C {mepr_element.sym} 1480 -240 0 0 {name=xe2}
C {devices/lab_pin.sym} 1400 -260 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -240 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=l14 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1560 -260 0 1 {name=l15 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1560 -240 0 1 {name=l16 sig_type=std_logic lab=itune}
C {mepr_element.sym} 40 20 0 0 {name=xe3}
C {devices/lab_pin.sym} -40 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 20 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 40 0 0 {name=l19 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 120 0 0 1 {name=l20 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 120 20 0 1 {name=l21 sig_type=std_logic lab=itune}
C {mepr_element.sym} 520 20 0 0 {name=xe4}
C {devices/lab_pin.sym} 440 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 20 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 40 0 0 {name=l24 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 600 0 0 1 {name=l25 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 600 20 0 1 {name=l26 sig_type=std_logic lab=itune}
C {mepr_element.sym} 1000 20 0 0 {name=xe5}
C {devices/lab_pin.sym} 920 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 20 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 40 0 0 {name=l29 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l30 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1080 20 0 1 {name=l31 sig_type=std_logic lab=itune}
C {mepr_element.sym} 1480 20 0 0 {name=xe6}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 40 0 0 {name=l34 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l35 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 1560 20 0 1 {name=l36 sig_type=std_logic lab=itune}
C {mepr_element.sym} 40 280 0 0 {name=xe7}
C {devices/lab_pin.sym} -40 260 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 280 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 300 0 0 {name=l39 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 120 260 0 1 {name=l40 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 120 280 0 1 {name=l41 sig_type=std_logic lab=itune}
C {mepr_element.sym} 520 280 0 0 {name=xe8}
C {devices/lab_pin.sym} 440 260 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 280 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 300 0 0 {name=l44 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 600 260 0 1 {name=l45 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 600 280 0 1 {name=l46 sig_type=std_logic lab=itune}
C {mepr_element.sym} 1000 280 0 0 {name=xe9}
C {devices/lab_pin.sym} 920 260 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 280 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 300 0 0 {name=l49 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 1080 260 0 1 {name=l50 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 1080 280 0 1 {name=l51 sig_type=std_logic lab=itune}
C {mepr_element.sym} 1480 280 0 0 {name=xe10}
C {devices/lab_pin.sym} 1400 260 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 300 0 0 {name=l54 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 1560 260 0 1 {name=l55 sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} 1560 280 0 1 {name=l56 sig_type=std_logic lab=itune}
C {mepr_element.sym} 40 540 0 0 {name=xe11}
C {devices/lab_pin.sym} -40 520 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 540 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 560 0 0 {name=l59 sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} 120 520 0 1 {name=l60 sig_type=std_logic lab=n11}
C {devices/lab_pin.sym} 120 540 0 1 {name=l61 sig_type=std_logic lab=itune}
C {mepr_element.sym} 520 540 0 0 {name=xe12}
C {devices/lab_pin.sym} 440 520 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 540 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 560 0 0 {name=l64 sig_type=std_logic lab=n11}
C {devices/lab_pin.sym} 600 520 0 1 {name=l65 sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} 600 540 0 1 {name=l66 sig_type=std_logic lab=itune}
C {mepr_element.sym} 1000 540 0 0 {name=xe13}
C {devices/lab_pin.sym} 920 520 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 540 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 560 0 0 {name=l69 sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} 1080 520 0 1 {name=l70 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 1080 540 0 1 {name=l71 sig_type=std_logic lab=itune}
C {mepr_element.sym} 1480 540 0 0 {name=xe14}
C {devices/lab_pin.sym} 1400 520 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 560 0 0 {name=l74 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 1560 520 0 1 {name=l75 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} 1560 540 0 1 {name=l76 sig_type=std_logic lab=itune}
C {mepr_element.sym} 40 800 0 0 {name=xe15}
C {devices/lab_pin.sym} -40 780 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 800 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 820 0 0 {name=l79 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} 120 780 0 1 {name=l80 sig_type=std_logic lab=n15}
C {devices/lab_pin.sym} 120 800 0 1 {name=l81 sig_type=std_logic lab=itune}
C {mepr_element.sym} 520 800 0 0 {name=xe16}
C {devices/lab_pin.sym} 440 780 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 800 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 820 0 0 {name=l84 sig_type=std_logic lab=n15}
C {devices/lab_pin.sym} 600 780 0 1 {name=l85 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 600 800 0 1 {name=l86 sig_type=std_logic lab=itune}
