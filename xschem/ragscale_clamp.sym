v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 0 -50 0 -30 {}
L 4 -60 0 -40 0 {}
L 4 0 50 0 30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=node dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=clamp_on dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {node} 5 -25 0 0 0.15 0.15 {}
T {clamp_on} -35 -6 0 0 0.15 0.15 {}
T {vss} 5 13 0 0 0.15 0.15 {}
T {@symname} -40 -75 0 0 0.2 0.2 {}
T {@name} -40 -55 0 0 0.2 0.2 {}
