v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_dac.sch  eletia TIA with its tuning DAC} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -240 0 0 {name=p3 lab=in}
C {devices/opin.sym} -440 -210 0 0 {name=p4 lab=out}
C {devices/opin.sym} -440 -180 0 0 {name=p5 lab=outdc}
C {devices/ipin.sym} -440 -150 0 0 {name=p6 lab=code7}
C {devices/ipin.sym} -440 -120 0 0 {name=p7 lab=code6}
C {devices/ipin.sym} -440 -90 0 0 {name=p8 lab=code5}
C {devices/ipin.sym} -440 -60 0 0 {name=p9 lab=code4}
C {devices/ipin.sym} -440 -30 0 0 {name=p10 lab=code3}
C {devices/ipin.sym} -440 0 0 0 {name=p11 lab=code2}
C {devices/ipin.sym} -440 30 0 0 {name=p12 lab=code1}
C {devices/ipin.sym} -440 60 0 0 {name=p13 lab=code0}
C {tia.sym} 40 -240 0 0 {name=xtia}
C {devices/lab_pin.sym} -40 -260 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 -240 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l4 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l6 sig_type=std_logic lab=outdc}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l7 sig_type=std_logic lab=pbias_dac}
C {tune_dac.sym} 520 -140 0 0 {name=xdac}
C {devices/lab_pin.sym} 440 -240 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -220 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l10 sig_type=std_logic lab=pbias_dac}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l11 sig_type=std_logic lab=code7}
C {devices/lab_pin.sym} 440 -160 0 0 {name=l12 sig_type=std_logic lab=code6}
C {devices/lab_pin.sym} 440 -140 0 0 {name=l13 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l14 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l15 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 440 -80 0 0 {name=l16 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 440 -60 0 0 {name=l17 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l18 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 600 -240 0 1 {name=l19 sig_type=std_logic lab=itune}
T {Estimated wire loads} 0 230 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 40 340 0 0 {name=CWitune
model=cparasitic
C=100f
spiceprefix=X}
C {devices/lab_pin.sym} 40 310 0 0 {name=l20 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 40 370 0 0 {name=l21 sig_type=std_logic lab=vss}
T {DAC output to the MEPR and the servo's Ra legs} 70 280 0 0 0.2 0.2 {}
