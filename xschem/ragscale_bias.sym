v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 100 -40 80 -40 {}
L 4 100 0 80 0 {}
L 4 100 40 80 40 {}
L 4 -100 40 -80 40 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vbc_core dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vbc_ext dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=vss dir=inout}
T {iref} -75 -46 0 0 0.15 0.15 {}
T {vdd} -75 34 0 0 0.15 0.15 {}
T {vss} -75 64 0 0 0.15 0.15 {}
T {vbp} 75 -46 0 1 0.15 0.15 {}
T {vbc_core} 75 -6 0 1 0.15 0.15 {}
T {vbc_ext} 75 34 0 1 0.15 0.15 {}
T {@symname} -80 -95 0 0 0.2 0.2 {}
T {@name} -80 -115 0 0 0.2 0.2 {}
