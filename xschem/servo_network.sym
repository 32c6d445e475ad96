v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdd dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=in dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=n1 dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=u dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=x dir=out}
B 5 77.5 7.5 82.5 12.5 {name=out dir=out}
B 5 77.5 27.5 82.5 32.5 {name=itune dir=inout}
L 4 -80 -30 -60 -30 {}
T {vdd} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {vss} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {in} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {n1} -55 24 0 0 0.2 0.2 {}
L 4 60 -30 80 -30 {}
T {u} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {x} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {out} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {itune} 55 24 0 1 0.2 0.2 {}
T {@symname} -55 -75 0 0 0.25 0.25 {}
T {@name} -55 55 0 0 0.2 0.2 {}
