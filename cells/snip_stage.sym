v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -90 80 90 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=in dir=inout}
L 4 -100 -70 -80 -70 {}
T {in} -75 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=out dir=inout}
L 4 -100 -50 -80 -50 {}
T {out} -75 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=pa dir=inout}
L 4 -100 -30 -80 -30 {}
T {pa} -75 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=pb dir=inout}
L 4 -100 -10 -80 -10 {}
T {pb} -75 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pc dir=inout}
L 4 -100 10 -80 10 {}
T {pc} -75 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=pd dir=inout}
L 4 -100 30 -80 30 {}
T {pd} -75 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=pz dir=inout}
L 4 -100 50 -80 50 {}
T {pz} -75 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vss dir=inout}
L 4 -100 70 -80 70 {}
T {vss} -75 64 0 0 0.2 0.2 {}
