v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo_filter.sch  DC servo filter H(s) with slew path and output clamp} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -240 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -440 -210 0 0 {name=p4 lab=ref}
C {devices/opin.sym} -440 -180 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -440 -150 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} -440 -120 0 0 {name=p7 lab=itune}
C {devices/ipin.sym} -440 -90 0 0 {name=p8 lab=sense}
C {devices/ipin.sym} -440 -60 0 0 {name=p9 lab=vin}
C {servo_network.sym} 40 -240 0 0 {name=xnetwork}
C {devices/lab_pin.sym} -40 -270 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 -250 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -230 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -40 -210 0 0 {name=l4 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l5 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l8 sig_type=std_logic lab=itune}
C {servo_opamp.sym} 520 -240 0 0 {name=xinv}
C {devices/lab_pin.sym} 440 -260 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -240 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -220 0 0 {name=l11 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 600 -260 0 1 {name=l12 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 600 -240 0 1 {name=l13 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 600 -220 0 1 {name=l14 sig_type=std_logic lab=nbias}
C {servo_ota.sym} 1000 -240 0 0 {name=xint}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l17 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1080 -260 0 1 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1080 -240 0 1 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 -220 0 1 {name=l20 sig_type=std_logic lab=nbias}
C {servo_slew.sym} 1480 -240 0 0 {name=xslew}
C {devices/lab_pin.sym} 1400 -260 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -240 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=l23 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1560 -260 0 1 {name=l24 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1560 -240 0 1 {name=l25 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1560 -220 0 1 {name=l26 sig_type=std_logic lab=nbias}
T {drives x only while ota_int is overloaded and in has left vin} 1530 -300 0 0 0.2 0.2 {}
C {servo_clamp.sym} 40 20 0 0 {name=xclamp}
C {devices/lab_pin.sym} -40 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 20 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 40 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 0 0 1 {name=l30 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 120 20 0 1 {name=l31 sig_type=std_logic lab=nbias}
T {holds out inside its window during a long overload} 90 -40 0 0 0.2 0.2 {}
