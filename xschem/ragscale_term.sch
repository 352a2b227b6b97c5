v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ragscale output termination} 40 -560 0 0 0.5 0.5 {}
T {R1 high-resistance poly, W 1.41 um, L 10.95 um.
L is set in simulation to 2.80 kOhm at tt, contact
heads included. The 1.41 um width halves the width
error and mismatch of the 0.69 um part for about
20 um2 of poly and carries the 270 uA full scale.} 420 -320 0 0 0.25 0.25 {}
N 300 -290 300 -310 {lab=out}
N 300 -230 300 -210 {lab=vss}
N 280 -260 250 -260 {lab=vss}
C {devices/iopin.sym} 40 -480 0 1 {name=p1 lab=out}
C {devices/iopin.sym} 40 -440 0 1 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -260 0 0 {name=R1
L=10.95
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -310 0 1 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 250 -260 0 0 {name=l3 sig_type=std_logic lab=vss}
