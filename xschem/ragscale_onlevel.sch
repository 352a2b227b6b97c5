v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ragscale switch on level} 40 -1340 0 0 0.5 0.5 {}
T {The cascodes and switches are lvt and vbc_core comes from an lvt diode, so a
rail a fixed step below vbc_core keeps the cascode and the on switch saturated
together at outp 0.8 V. The rail is the foot of an open chain with no loop:
MF lifts vbc_core by one Vsg, R1 drops the step, and the diode MG comes back
down by the same Vsg. A follower in place of the diode's direct drive was
tried and made the DC sweep slower, because it cuts off in a Newton step.} 300 -1300 0 0 0.25 0.25 {}
T {MUF, 32 array units (W 1.2 / L 7.2 from vbp): 8 uA, half for MF and half
through R1 and MG. MUS, one unit, feeds MNS.
MNS, MNR: W 1 / L 2, a 1:16 mirror that sinks the chain's 4 uA from the rail.} 300 -1060 0 0 0.25 0.25 {}
T {MF, MG: lvt W 16 / L 1 at 4 uA each, body on source, so neither sees body
effect and their two Vsg cancel. The current and width keep the rail near
80 kOhm, so 20 pF recovers in about 1.7 us.
R1: res_high_po_0p35, L 38 um, about 40 kOhm, the step below vbc_core.} 300 -560 0 0 0.25 0.25 {}
T {CDEC: eight cap_mim_m3_1 of 35 um square, about 20 pF. 67 falling gates
dump about 1.5 pC into the rail, a bump of about 75 mV, which stays under the
cascode's least margin of about 93 mV at outp 0.8 V.} 1900 -1060 0 0 0.25 0.25 {}
T {Wire loads, 10 fF per 100 um of planned route} 300 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=MUF[31:0]
W=1.2
L=7.2
nf=1
mult=1
ad=0.348
as=0.348
pd=2.98
ps=2.98
nrd=0.2417
nrs=0.2417
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l2 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -700 0 0 {name=MF
W=16
L=1
nf=1
mult=1
ad=4.64
as=4.64
pd=32.58
ps=32.58
nrd=0.0181
nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l5 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l7 sig_type=std_logic lab=vbc_core}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l8 sig_type=std_logic lab=follow}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -820 0 0 {name=R1
L=38
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -850 0 1 {name=l9 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 700 -790 0 1 {name=l10 sig_type=std_logic lab=shifted}
C {devices/lab_pin.sym} 680 -820 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -620 0 0 {name=MG
W=16
L=1
nf=1
mult=1
ad=4.64
as=4.64
pd=32.58
ps=32.58
nrd=0.0181
nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -650 0 1 {name=l12 sig_type=std_logic lab=shifted}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l13 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 680 -620 0 0 {name=l14 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 720 -620 0 1 {name=l15 sig_type=std_logic lab=shifted}
C {sky130_fd_pr/nfet_01v8.sym} 700 -420 0 0 {name=MNR[15:0]
W=1
L=2
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l16 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l18 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -900 0 0 {name=MUS
W=1.2
L=7.2
nf=1
mult=1
ad=0.348
as=0.348
pd=2.98
ps=2.98
nrd=0.2417
nrs=0.2417
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -930 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -870 0 1 {name=l21 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1080 -900 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1120 -900 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -420 0 0 {name=MNS
W=1
L=2
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l24 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l26 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -700 0 0 {name=CDEC[7:0]
W=35
L=35
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 -730 0 1 {name=l28 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 2000 -670 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 160 0 0 {name=Cwire_follow
m=1
value=1f}
C {devices/lab_pin.sym} 300 130 0 1 {name=l30 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 300 190 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 160 0 0 {name=Cwire_shifted
m=1
value=1f}
C {devices/lab_pin.sym} 520 130 0 1 {name=l32 sig_type=std_logic lab=shifted}
C {devices/lab_pin.sym} 520 190 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/capa.sym} 740 160 0 0 {name=Cwire_sink_gate
m=1
value=1f}
C {devices/lab_pin.sym} 740 130 0 1 {name=l34 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 740 190 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 40 -1260 0 0 {name=p1 lab=vbp}
C {devices/ipin.sym} 40 -1220 0 0 {name=p2 lab=vbc_core}
C {devices/opin.sym} 40 -1180 0 1 {name=p3 lab=on_level}
C {devices/iopin.sym} 40 -1140 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -1100 0 1 {name=p5 lab=vss}
