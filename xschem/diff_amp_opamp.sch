v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diff_amp_opamp.sch  Two-stage Miller opamp of the differentiator} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -240 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -440 -210 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -440 -180 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -440 -150 0 0 {name=p6 lab=nbias}
T {tail and output sinks} 0 -350 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -240 0 0 {name=M5a
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 -270 0 1 {name=lm5a1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -240 0 0 {name=lm5a2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -210 0 1 {name=lm5a3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -240 0 1 {name=lm5a4 sig_type=std_logic lab=vss}
T {unit 1 of 4, 40 uA tail from the line} 90 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -240 0 0 {name=M7a
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -270 0 1 {name=lm7a1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 -240 0 0 {name=lm7a2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 -210 0 1 {name=lm7a3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -240 0 1 {name=lm7a4 sig_type=std_logic lab=vss}
T {unit 1 of 18, 180 uA, gm6 for 5 pF load} 570 -300 0 0 0.2 0.2 {}
T {input pair} 960 -350 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -240 0 0 {name=M1
l=1.5u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l9 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
T {near weak inversion, area for 1/f noise} 1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -240 0 0 {name=M2
l=1.5u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l13 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1500 -240 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matches XM1} 1530 -300 0 0 0.2 0.2 {}
T {mirror load} 0 -90 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 20 0 0 {name=M3
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 50 0 1 {name=l17 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 20 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 20 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {0.35 V Vdsat, low gm3 for noise} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 20 0 0 {name=M4
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 50 0 1 {name=l21 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 500 20 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 20 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {matches XM3} 570 -40 0 0 0.2 0.2 {}
T {second stage} 960 -90 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 20 0 0 {name=M6
l=0.5u
w=180u
ng=18
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 20 0 0 {name=l26 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {0.17 V Vdsat, gm6 1.8 mS} 1050 -40 0 0 0.2 0.2 {}
T {compensation} 1440 -90 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 1480 20 0 0 {name=RZ
w=0.5u
l=6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1480 -10 0 0 {name=l29 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l30 sig_type=std_logic lab=zero}
T {3.1 kOhm > 1/gm6, Miller zero into LHP} 1530 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 280 0 0 {name=CC
model=cap_cmim
w=22u
l=22u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 40 250 0 0 {name=l31 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 40 310 0 0 {name=l32 sig_type=std_logic lab=out}
T {0.73 pF, GBW 43 MHz with gm1} 90 220 0 0 0.2 0.2 {}
T {Tail units. Each unit is its own instance, because the kit draws mismatch once per instance.} 0 1740 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1830 0 0 {name=M5b
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 1800 0 1 {name=lm5b1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 1830 0 0 {name=lm5b2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 1860 0 1 {name=lm5b3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 1830 0 1 {name=lm5b4 sig_type=std_logic lab=vss}
T {unit 2 of 4} 90 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1830 0 0 {name=M5c
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1800 0 1 {name=lm5c1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 1830 0 0 {name=lm5c2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 1860 0 1 {name=lm5c3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1830 0 1 {name=lm5c4 sig_type=std_logic lab=vss}
T {unit 3 of 4} 570 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1830 0 0 {name=M5d
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=lm5d1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 1830 0 0 {name=lm5d2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 1860 0 1 {name=lm5d3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=lm5d4 sig_type=std_logic lab=vss}
T {unit 4 of 4} 1050 1770 0 0 0.2 0.2 {}
T {Output sink units, own instances as XM5} 0 2070 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2160 0 0 {name=M7b
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 2130 0 1 {name=lm7b1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 2160 0 0 {name=lm7b2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 2190 0 1 {name=lm7b3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 2160 0 1 {name=lm7b4 sig_type=std_logic lab=vss}
T {unit 2 of 18} 90 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2160 0 0 {name=M7c
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2130 0 1 {name=lm7c1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 2160 0 0 {name=lm7c2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 2190 0 1 {name=lm7c3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2160 0 1 {name=lm7c4 sig_type=std_logic lab=vss}
T {unit 3 of 18} 570 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2160 0 0 {name=M7d
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2130 0 1 {name=lm7d1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 2160 0 0 {name=lm7d2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 2190 0 1 {name=lm7d3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2160 0 1 {name=lm7d4 sig_type=std_logic lab=vss}
T {unit 4 of 18} 1050 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 2160 0 0 {name=M7e
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 2130 0 1 {name=lm7e1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1460 2160 0 0 {name=lm7e2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1500 2190 0 1 {name=lm7e3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2160 0 1 {name=lm7e4 sig_type=std_logic lab=vss}
T {unit 5 of 18} 1530 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2420 0 0 {name=M7f
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 2390 0 1 {name=lm7f1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 2420 0 0 {name=lm7f2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 2450 0 1 {name=lm7f3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 2420 0 1 {name=lm7f4 sig_type=std_logic lab=vss}
T {unit 6 of 18} 90 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2420 0 0 {name=M7g
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2390 0 1 {name=lm7g1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 2420 0 0 {name=lm7g2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 2450 0 1 {name=lm7g3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2420 0 1 {name=lm7g4 sig_type=std_logic lab=vss}
T {unit 7 of 18} 570 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2420 0 0 {name=M7h
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2390 0 1 {name=lm7h1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 2420 0 0 {name=lm7h2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 2450 0 1 {name=lm7h3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2420 0 1 {name=lm7h4 sig_type=std_logic lab=vss}
T {unit 8 of 18} 1050 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 2420 0 0 {name=M7i
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 2390 0 1 {name=lm7i1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1460 2420 0 0 {name=lm7i2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1500 2450 0 1 {name=lm7i3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2420 0 1 {name=lm7i4 sig_type=std_logic lab=vss}
T {unit 9 of 18} 1530 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2680 0 0 {name=M7j
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 2650 0 1 {name=lm7j1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 2680 0 0 {name=lm7j2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 2710 0 1 {name=lm7j3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 2680 0 1 {name=lm7j4 sig_type=std_logic lab=vss}
T {unit 10 of 18} 90 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2680 0 0 {name=M7k
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2650 0 1 {name=lm7k1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 2680 0 0 {name=lm7k2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 2710 0 1 {name=lm7k3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2680 0 1 {name=lm7k4 sig_type=std_logic lab=vss}
T {unit 11 of 18} 570 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2680 0 0 {name=M7l
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2650 0 1 {name=lm7l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 2680 0 0 {name=lm7l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 2710 0 1 {name=lm7l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2680 0 1 {name=lm7l4 sig_type=std_logic lab=vss}
T {unit 12 of 18} 1050 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 2680 0 0 {name=M7m
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 2650 0 1 {name=lm7m1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1460 2680 0 0 {name=lm7m2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1500 2710 0 1 {name=lm7m3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2680 0 1 {name=lm7m4 sig_type=std_logic lab=vss}
T {unit 13 of 18} 1530 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2940 0 0 {name=M7n
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 2910 0 1 {name=lm7n1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 2940 0 0 {name=lm7n2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 2970 0 1 {name=lm7n3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 2940 0 1 {name=lm7n4 sig_type=std_logic lab=vss}
T {unit 14 of 18} 90 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2940 0 0 {name=M7o
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2910 0 1 {name=lm7o1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 2940 0 0 {name=lm7o2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 2970 0 1 {name=lm7o3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2940 0 1 {name=lm7o4 sig_type=std_logic lab=vss}
T {unit 15 of 18} 570 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2940 0 0 {name=M7p
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2910 0 1 {name=lm7p1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 2940 0 0 {name=lm7p2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 2970 0 1 {name=lm7p3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2940 0 1 {name=lm7p4 sig_type=std_logic lab=vss}
T {unit 16 of 18} 1050 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 2940 0 0 {name=M7q
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1500 2910 0 1 {name=lm7q1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1460 2940 0 0 {name=lm7q2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1500 2970 0 1 {name=lm7q3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2940 0 1 {name=lm7q4 sig_type=std_logic lab=vss}
T {unit 17 of 18} 1530 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 3200 0 0 {name=M7r
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 60 3170 0 1 {name=lm7r1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 3200 0 0 {name=lm7r2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 3230 0 1 {name=lm7r3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 3200 0 1 {name=lm7r4 sig_type=std_logic lab=vss}
T {unit 18 of 18} 90 3140 0 0 0.2 0.2 {}
