v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=in dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=sum dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=out dir=out}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
L 4 -80 -10 -60 -10 {}
T {in} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {sum} -55 4 0 0 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {out} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {vss} 55 4 0 1 0.2 0.2 {}
T {@symname} -55 -55 0 0 0.25 0.25 {}
T {@name} -55 35 0 0 0.2 0.2 {}
