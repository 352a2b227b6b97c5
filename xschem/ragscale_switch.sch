v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ragscale current steering switch} 40 -560 0 0 0.5 0.5 {}
T {M1, M2 low-Vt PMOS, W 1.4 um, L 0.35 um (minimum L).
Low Vt keeps src at 1.03 V for 16 uA at ss, 1.7 V, 0 C
with the drain at 0.8 V, under the 1.05 V the cascode
allows. W 1.3 um would leave 15 mV, so 1.4 um is the
smallest step with 20 mV of margin. The small gate area
keeps the charge injected on each edge small.} 340 -140 0 0 0.25 0.25 {}
N 420 -290 420 -310 {lab=src}
N 420 -230 420 -210 {lab=outp}
N 420 -260 540 -260 {lab=vdd}
N 380 -260 340 -260 {lab=gate_p}
N 820 -290 820 -310 {lab=src}
N 820 -230 820 -210 {lab=outn}
N 820 -260 940 -260 {lab=vdd}
N 780 -260 740 -260 {lab=gate_n}
C {devices/iopin.sym} 40 -480 0 1 {name=p1 lab=src}
C {devices/ipin.sym} 40 -440 0 0 {name=p2 lab=gate_p}
C {devices/ipin.sym} 40 -400 0 0 {name=p3 lab=gate_n}
C {devices/iopin.sym} 40 -360 0 1 {name=p4 lab=outp}
C {devices/iopin.sym} 40 -320 0 1 {name=p5 lab=outn}
C {devices/iopin.sym} 40 -280 0 1 {name=p6 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -260 0 0 {name=M1
W=1.4
L=0.35
nf=1
mult=1
ad=0.406
as=0.406
pd=3.38
ps=3.38
nrd=0.2071
nrs=0.2071
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l1 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l2 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 540 -260 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -260 0 0 {name=l4 sig_type=std_logic lab=gate_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -260 0 0 {name=M2
W=1.4
L=0.35
nf=1
mult=1
ad=0.406
as=0.406
pd=3.38
ps=3.38
nrd=0.2071
nrs=0.2071
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l5 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l6 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 940 -260 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -260 0 0 {name=l8 sig_type=std_logic lab=gate_n}
