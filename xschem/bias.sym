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
B 5 -82.5 7.5 -77.5 12.5 {name=vin dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=vmid dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=nbias_ota dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=nbias_diff dir=out}
B 5 77.5 7.5 82.5 12.5 {name=nbias_servo dir=out}
B 5 77.5 27.5 82.5 32.5 {name=pgate dir=out}
L 4 -80 -30 -60 -30 {}
T {vdd} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {vss} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {vin} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {vmid} -55 24 0 0 0.2 0.2 {}
L 4 60 -30 80 -30 {}
T {nbias_ota} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {nbias_diff} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {nbias_servo} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {pgate} 55 24 0 1 0.2 0.2 {}
T {@symname} -55 -75 0 0 0.25 0.25 {}
T {@name} -55 55 0 0 0.2 0.2 {}
