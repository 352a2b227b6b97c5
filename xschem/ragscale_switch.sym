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
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 100 -40 80 -40 {}
L 4 100 0 80 0 {}
L 4 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=src dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=gate_p dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=gate_n dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=outn dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
T {gate_p} -75 -46 0 0 0.15 0.15 {}
T {gate_n} -75 -6 0 0 0.15 0.15 {}
T {vdd} -75 34 0 0 0.15 0.15 {}
T {outp} 75 -46 0 1 0.15 0.15 {}
T {outn} 75 -6 0 1 0.15 0.15 {}
T {src} 5 -65 0 0 0.15 0.15 {}
T {@symname} -80 -115 0 0 0.2 0.2 {}
T {@name} -80 -95 0 0 0.2 0.2 {}
