v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diff_amp.sch  Two-stage Miller differentiator} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -240 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -440 -210 0 0 {name=p4 lab=ref}
C {devices/opin.sym} -440 -180 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -440 -150 0 0 {name=p6 lab=nbias}
C {diff_amp_opamp.sym} 40 -240 0 0 {name=xopamp}
C {devices/lab_pin.sym} -40 -260 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 -240 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l3 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l4 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l6 sig_type=std_logic lab=nbias}
T {non-inverting input on ref} 90 -300 0 0 0.2 0.2 {}
C {diff_amp_feedback.sym} 520 -240 0 0 {name=xfeedback}
C {devices/lab_pin.sym} 440 -250 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l8 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 600 -250 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l10 sig_type=std_logic lab=vss}
T {Cd, Rs, Rd, Cf} 570 -300 0 0 0.2 0.2 {}
