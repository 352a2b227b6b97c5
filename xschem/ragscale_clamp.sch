v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ragscale powered-down cell clamp} 40 -560 0 0 0.5 0.5 {}
T {M1 NMOS, W 0.42 um, L 1 um. In 8-bit mode it holds the
cascode drain of a powered-down cell near vss, so the off
cascode's leakage (2.5 nA at ff, 1.9 V, 70 C) goes to vss
and neither switch can conduct. L 1 um keeps its own off
leakage, taken from the cell in 10-bit mode, in the pA range.} 420 -340 0 0 0.25 0.25 {}
N 300 -290 300 -310 {lab=node}
N 300 -230 300 -210 {lab=vss}
N 300 -260 340 -260 {lab=vss}
N 260 -260 230 -260 {lab=clamp_on}
C {devices/iopin.sym} 40 -480 0 1 {name=p1 lab=node}
C {devices/ipin.sym} 40 -440 0 0 {name=p2 lab=clamp_on}
C {devices/iopin.sym} 40 -400 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 -260 0 0 {name=M1
W=0.42
L=1
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -310 0 1 {name=l1 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -260 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 230 -260 0 0 {name=l4 sig_type=std_logic lab=clamp_on}
