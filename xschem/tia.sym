v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vdd dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vss dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=itune dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outdc dir=out}
B 5 77.5 37.5 82.5 42.5 {name=pbias_dac dir=out}
L 4 -80 -20 -60 -20 {}
T {vdd} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {vss} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {in} -55 14 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {itune} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {outdc} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
T {pbias_dac} 55 34 0 1 0.2 0.2 {}
T {@symname} -55 -65 0 0 0.25 0.25 {}
T {@name} -55 65 0 0 0.2 0.2 {}
