v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia.sch  eletia integrator-differentiator TIA, top level} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -240 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -440 -210 0 0 {name=p4 lab=itune}
C {devices/opin.sym} -440 -180 0 0 {name=p5 lab=out}
C {devices/opin.sym} -440 -150 0 0 {name=p6 lab=outdc}
C {devices/opin.sym} -440 -120 0 0 {name=p7 lab=pbias_dac}
C {bias.sym} 40 -240 0 0 {name=xbias}
C {devices/lab_pin.sym} -40 -270 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 -250 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -230 0 0 {name=l3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -40 -210 0 0 {name=l4 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l5 sig_type=std_logic lab=nb_ota}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l6 sig_type=std_logic lab=nb_diff}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l7 sig_type=std_logic lab=nb_servo}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l102 sig_type=std_logic lab=pbias_dac}
C {ota_int.sym} 520 -240 0 0 {name=xota}
C {devices/lab_pin.sym} 440 -260 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -240 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -220 0 0 {name=l10 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 600 -260 0 1 {name=l11 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 600 -240 0 1 {name=l12 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 600 -220 0 1 {name=l13 sig_type=std_logic lab=nb_ota}
C {sg13g2_pr/cap_cmim.sym} 1000 -240 0 0 {name=Ci
model=cap_cmim
w=31.6u
l=31.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l14 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1000 -210 0 0 {name=l15 sig_type=std_logic lab=in}
T {Ci 1.5 pF, sets Zt = Rd Cd / Ci} 1050 -300 0 0 0.2 0.2 {}
C {diff_amp.sym} 1480 -240 0 0 {name=xdiff}
C {devices/lab_pin.sym} 1400 -260 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -240 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=l18 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1560 -260 0 1 {name=l19 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1560 -240 0 1 {name=l20 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1560 -220 0 1 {name=l21 sig_type=std_logic lab=nb_diff}
C {servo_filter.sym} 40 20 0 0 {name=xservo}
C {devices/lab_pin.sym} -40 -20 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 0 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 20 0 0 {name=l24 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} -40 40 0 0 {name=l25 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -40 60 0 0 {name=l26 sig_type=std_logic lab=outdc}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l27 sig_type=std_logic lab=nb_servo}
C {devices/lab_pin.sym} 120 0 0 1 {name=l28 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 120 20 0 1 {name=l100 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 120 40 0 1 {name=l101 sig_type=std_logic lab=vin}
C {mepr.sym} 520 20 0 0 {name=xmepr}
C {devices/lab_pin.sym} 440 0 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 20 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 40 0 0 {name=l31 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 600 0 0 1 {name=l32 sig_type=std_logic lab=outdc}
C {devices/lab_pin.sym} 600 20 0 1 {name=l33 sig_type=std_logic lab=itune}
T {Estimated wire loads} 0 490 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 40 600 0 0 {name=CWin
model=cparasitic
C=100f
spiceprefix=X}
C {devices/lab_pin.sym} 40 570 0 0 {name=l34 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 40 630 0 0 {name=l35 sig_type=std_logic lab=vss}
T {input net, MEPR to OTA and Ci} 70 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 600 0 0 {name=CWvint
model=cparasitic
C=100f
spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 0 {name=l36 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 340 630 0 0 {name=l37 sig_type=std_logic lab=vss}
T {vint to Cd, Ci and servo} 370 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 600 0 0 {name=CWout
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 640 570 0 0 {name=l38 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 640 630 0 0 {name=l39 sig_type=std_logic lab=vss}
T {output net} 670 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 600 0 0 {name=CWoutdc
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 940 570 0 0 {name=l40 sig_type=std_logic lab=outdc}
C {devices/lab_pin.sym} 940 630 0 0 {name=l41 sig_type=std_logic lab=vss}
T {servo output to MEPR top} 970 540 0 0 0.2 0.2 {}
