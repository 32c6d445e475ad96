v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdd dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vss dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=pbias dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=code7 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=code6 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=code5 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=code4 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=code3 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=code2 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=code1 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=code0 dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=itune dir=inout}
L 4 -80 -100 -60 -100 {}
T {vdd} -55 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
T {vss} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
T {pbias} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
T {code7} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {code6} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {code5} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {code4} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {code3} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {code2} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
T {code1} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
T {code0} -55 94 0 0 0.2 0.2 {}
L 4 60 -100 80 -100 {}
T {itune} 55 -106 0 1 0.2 0.2 {}
T {@symname} -55 -145 0 0 0.25 0.25 {}
T {@name} -55 125 0 0 0.2 0.2 {}
