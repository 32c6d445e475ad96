v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mepr_element.sch  One MEPR element with its gate leg} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -440 -240 0 0 {name=p3 lab=lo}
C {devices/iopin.sym} -440 -210 0 0 {name=p4 lab=hi}
C {devices/iopin.sym} -440 -180 0 0 {name=p5 lab=nt}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -240 0 0 {name=Mr
l=2u
w=100u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l1 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l2 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l3 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l4 sig_type=std_logic lab=hi}
T {pseudo-resistor, 1.5 uA forward at moderate inversion} 90 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -240 0 0 {name=Mb
l=100u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -210 0 1 {name=l5 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l6 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l7 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l8 sig_type=std_logic lab=hi}
T {pseudo mirror, 1/5000 of XMr at equal Vsg} 570 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -240 0 0 {name=Ms
l=33u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l9 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l10 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
T {150 pA leg sink, small shot noise into the chain} 1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 -240 0 0 {name=Cf
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -270 0 0 {name=l13 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1480 -210 0 0 {name=l14 sig_type=std_logic lab=hi}
T {4 pF, leg noise 6 nV/rtHz on the gate at 100 kHz} 1530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 20 0 0 {name=Md
l=10u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 50 0 1 {name=l15 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 20 0 0 {name=l16 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l17 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 60 20 0 1 {name=l18 sig_type=std_logic lab=hi}
T {wake sense, 40x XMb, so it trips 180 mV short of the gate bias} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 20 0 0 {name=Mds
l=132u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l19 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 500 20 0 0 {name=l20 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 540 50 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 20 0 1 {name=l22 sig_type=std_logic lab=vss}
T {wake sense load, 1/4 of XMs} 570 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 20 0 0 {name=Mi
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l23 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 980 20 0 0 {name=l24 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l25 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l26 sig_type=std_logic lab=hi}
T {wake inverter, off while d sits at hi} 1050 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 20 0 0 {name=Mis
l=33u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -10 0 1 {name=l27 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1460 20 0 0 {name=l28 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 1500 50 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 20 0 1 {name=l30 sig_type=std_logic lab=vss}
T {wake inverter load, holds e low in use} 1530 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 280 0 0 {name=Mn
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 250 0 1 {name=l31 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 280 0 0 {name=l32 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 60 310 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 280 0 1 {name=l34 sig_type=std_logic lab=vss}
T {pulls the gate down after power-up, off in use} 90 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 280 0 0 {name=Mt
l=2u
w=6.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 250 0 1 {name=l35 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 500 280 0 0 {name=l36 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 540 310 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 280 0 1 {name=l38 sig_type=std_logic lab=vss}
T {tuning diode unit, 1/16 of the reference, own mismatch draw} 570 220 0 0 0.2 0.2 {}
