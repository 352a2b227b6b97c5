v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 70 0 50 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=d dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=gate_p dir=out}
B 5 97.5 17.5 102.5 22.5 {name=gate_n dir=out}
B 5 -102.5 27.5 -97.5 32.5 {name=enable dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {d} -75 -6 0 0 0.15 0.15 {}
T {enable} -75 24 0 0 0.15 0.15 {}
T {gate_p} 75 -26 0 1 0.15 0.15 {}
T {gate_n} 75 14 0 1 0.15 0.15 {}
T {vdd} 5 -45 0 0 0.15 0.15 {}
T {vss} 5 33 0 0 0.15 0.15 {}
T {@symname} -80 -95 0 0 0.2 0.2 {}
T {@name} -80 -75 0 0 0.2 0.2 {}
