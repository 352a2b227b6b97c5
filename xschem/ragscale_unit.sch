v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ragscale unit current cell} 40 -560 0 0 0.5 0.5 {}
T {M1 PMOS, W 1.2 um, L 7.2 um.
The long channel keeps the 1156 array
cells matched, and W and L stay inside
one model bin (W 1 to 3 um, L 4 to 8 um).
nrd and nrs are the kit model's own default
(0.14 / W squares), which the extracted units
take, so the bias's 64 copies and the drawn
units are one device.} 520 -320 0 0 0.25 0.25 {}
N 320 -290 320 -310 {lab=vdd}
N 320 -230 320 -210 {lab=drain}
N 320 -260 440 -260 {lab=vdd}
N 280 -260 240 -260 {lab=vbp}
C {devices/iopin.sym} 40 -480 0 1 {name=p1 lab=drain}
C {devices/ipin.sym} 40 -440 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} 40 -400 0 1 {name=p3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=M1
W=1.2
L=7.2
nf=1
mult=1
ad=0.348
as=0.348
pd=2.98
ps=2.98
nrd=0.11667
nrs=0.11667
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l2 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 440 -260 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l4 sig_type=std_logic lab=vbp}
