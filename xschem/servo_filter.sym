v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ref dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=out dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=nbias dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=itune dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=sense dir=in}
B 5 77.5 17.5 82.5 22.5 {name=vin dir=in}
L 4 -80 -40 -60 -40 {}
T {vdd} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {vss} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {ref} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {out} -55 34 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
T {nbias} 55 -46 0 1 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {itune} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
T {sense} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {vin} 55 14 0 1 0.2 0.2 {}
T {@symname} -55 -85 0 0 0.25 0.25 {}
T {@name} -55 65 0 0 0.2 0.2 {}
