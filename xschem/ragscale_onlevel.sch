v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ragscale switch on level} 40 -1340 0 0 0.5 0.5 {}
T {The cascodes and switches are lvt and vbc_core comes from an lvt diode, so a
level a fixed step below vbc_core keeps the cascode and the on switch
saturated together at outp 0.8 V. MF lifts vbc_core by one Vsg, R1 drops the
step and MG comes back down by the same Vsg to xr. MR copies the followers at
their current density, so on_level sits at xr with no loop.} 3300 -1300 0 0 0.25 0.25 {}
T {MUF: four array units from vbp, 1 uA, half for MF and half through R1 and MG.
MUS, MUR, MUK: one unit each, 250 nA, for MNS, MR and MNK.
MNX: three times MNS, so xr sinks the chain's 500 nA and MR's 250 nA.} 3300 -1120 0 0 0.25 0.25 {}
T {MF, MG: lvt W 4 / L 1 at 500 nA, body on source, so neither sees body effect
and their two Vsg cancel.
R1: res_high_po_0p35, L 320 um, about 320 kOhm, the 160 mV step.} 3300 -1000 0 0 0.25 0.25 {}
T {M1, M1E: W 1 / L 1 as MR, so at 250 nA each they sit at xr.
M2, M2E: W 1 / L 2 as MNK, 250 nA each, 8 uA in all in 10-bit mode.
The sinks take their gate from CC, so a falling gate's charge raises their
current at once, and the rail recovers through both followers and sinks.
RG, about 300 kOhm with CC, sets their mean at MNK's level over about 1 us,
so the rail's DC level is the followers' alone.} 3300 -880 0 0 0.25 0.25 {}
T {M1E, M2E: 24 of the 32 pairs, off in 8-bit mode through MSP and MSN, where at
most 19 gates change at once. The 8 pairs left keep the same density, so the
level does not move with the mode. MIP, MIN invert ext_on.} 3300 -670 0 0 0.25 0.25 {}
T {CC: cap_mim_m3_1 40 um square, 3.2 pF, about 9 times the sinks' gates.
CX: two cap_mim_m3_1 of 35 um square, about 5 pF. 67 falling gates put about
0.85 pC on the rail. Injected in 1 ns it gave a bump of 154 mV, 10.5 mV left
after 40 ns and -3.6 mV after 90 ns, at tt.} 3300 -550 0 0 0.25 0.25 {}
C {devices/ipin.sym} 40 -1260 0 0 {name=p1 lab=vbp}
C {devices/ipin.sym} 40 -1220 0 0 {name=p2 lab=vbc_core}
C {devices/ipin.sym} 40 -1180 0 0 {name=p3 lab=ext_on}
C {devices/opin.sym} 40 -1140 0 1 {name=p4 lab=on_level}
C {devices/iopin.sym} 40 -1100 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -1060 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=MUF[3:0]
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
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l5 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l7 sig_type=std_logic lab=vbc_core}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l8 sig_type=std_logic lab=follow}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -820 0 0 {name=R1
L=320
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -850 0 1 {name=l9 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 700 -790 0 1 {name=l10 sig_type=std_logic lab=shifted}
C {devices/lab_pin.sym} 680 -820 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -620 0 0 {name=MG
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -650 0 1 {name=l12 sig_type=std_logic lab=shifted}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l13 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 680 -620 0 0 {name=l14 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 720 -620 0 1 {name=l15 sig_type=std_logic lab=shifted}
C {sky130_fd_pr/nfet_01v8.sym} 700 -420 0 0 {name=MNX[2:0]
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
C {devices/lab_pin.sym} 720 -450 0 1 {name=l16 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l18 sig_type=std_logic lab=nbias}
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
C {devices/lab_pin.sym} 1120 -870 0 1 {name=l21 sig_type=std_logic lab=nbias}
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
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l24 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -900 0 0 {name=MUR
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
C {devices/lab_pin.sym} 1520 -930 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -870 0 1 {name=l29 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 -900 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -620 0 0 {name=MR
W=1
L=1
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
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l32 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1520 -590 0 1 {name=l33 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1480 -620 0 0 {name=l34 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1520 -620 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -900 0 0 {name=M1[7:0]
W=1
L=1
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
C {devices/lab_pin.sym} 1920 -930 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -870 0 1 {name=l37 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 1880 -900 0 0 {name=l38 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1920 -900 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1100 0 0 {name=M1E[23:0]
W=1
L=1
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
C {devices/lab_pin.sym} 1920 -1130 0 1 {name=l40 sig_type=std_logic lab=drain_ext}
C {devices/lab_pin.sym} 1920 -1070 0 1 {name=l41 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 1880 -1100 0 0 {name=l42 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1920 -1100 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1100 0 0 {name=MSP
W=4
L=0.15
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -1130 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -1070 0 1 {name=l45 sig_type=std_logic lab=drain_ext}
C {devices/lab_pin.sym} 1580 -1100 0 0 {name=l46 sig_type=std_logic lab=ext_on_b}
C {devices/lab_pin.sym} 1620 -1100 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MSN
W=4
L=0.15
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l48 sig_type=std_logic lab=foot_ext}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l50 sig_type=std_logic lab=ext_on}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1100 0 0 {name=MIP
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -1130 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -1070 0 1 {name=l53 sig_type=std_logic lab=ext_on_b}
C {devices/lab_pin.sym} 1280 -1100 0 0 {name=l54 sig_type=std_logic lab=ext_on}
C {devices/lab_pin.sym} 1320 -1100 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MIN
W=0.65
L=0.15
nf=1
mult=1
ad=0.1885
as=0.1885
pd=1.88
ps=1.88
nrd=0.4462
nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l56 sig_type=std_logic lab=ext_on_b}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l58 sig_type=std_logic lab=ext_on}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -900 0 0 {name=MUK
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
C {devices/lab_pin.sym} 2320 -930 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -870 0 1 {name=l61 sig_type=std_logic lab=sink_bias}
C {devices/lab_pin.sym} 2280 -900 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2320 -900 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -420 0 0 {name=MNK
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
C {devices/lab_pin.sym} 2320 -450 0 1 {name=l64 sig_type=std_logic lab=sink_bias}
C {devices/lab_pin.sym} 2320 -390 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 -420 0 0 {name=l66 sig_type=std_logic lab=sink_bias}
C {devices/lab_pin.sym} 2320 -420 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -620 0 0 {name=RG
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -650 0 1 {name=l68 sig_type=std_logic lab=sink_bias}
C {devices/lab_pin.sym} 2300 -590 0 1 {name=l69 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 2280 -620 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -620 0 0 {name=CC
W=40
L=40
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 -650 0 1 {name=l71 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 2600 -590 0 1 {name=l72 sig_type=std_logic lab=sink_gate}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -420 0 0 {name=M2[7:0]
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
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l73 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 1920 -390 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 -420 0 0 {name=l75 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -220 0 0 {name=M2E[23:0]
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
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l77 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 1920 -190 0 1 {name=l78 sig_type=std_logic lab=foot_ext}
C {devices/lab_pin.sym} 1880 -220 0 0 {name=l79 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -620 0 0 {name=CX[1:0]
W=35
L=35
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 -650 0 1 {name=l81 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 2900 -590 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 160 0 0 {name=Cwire_follow
m=1
value=1f}
C {devices/lab_pin.sym} 300 130 0 1 {name=l83 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 300 190 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 160 0 0 {name=Cwire_shifted
m=1
value=1f}
C {devices/lab_pin.sym} 520 130 0 1 {name=l85 sig_type=std_logic lab=shifted}
C {devices/lab_pin.sym} 520 190 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/capa.sym} 740 160 0 0 {name=Cwire_xr
m=1
value=1f}
C {devices/lab_pin.sym} 740 130 0 1 {name=l87 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 740 190 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/capa.sym} 960 160 0 0 {name=Cwire_nbias
m=1
value=1f}
C {devices/lab_pin.sym} 960 130 0 1 {name=l89 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 960 190 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1180 160 0 0 {name=Cwire_vin
m=1
value=1f}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l91 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 190 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 160 0 0 {name=Cwire_sink_bias
m=1
value=1f}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l93 sig_type=std_logic lab=sink_bias}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1620 160 0 0 {name=Cwire_sink_gate
m=1
value=1f}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l95 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1840 160 0 0 {name=Cwire_ext_on_b
m=1
value=1f}
C {devices/lab_pin.sym} 1840 130 0 1 {name=l97 sig_type=std_logic lab=ext_on_b}
C {devices/lab_pin.sym} 1840 190 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2060 160 0 0 {name=Cwire_drain_ext
m=1
value=1f}
C {devices/lab_pin.sym} 2060 130 0 1 {name=l99 sig_type=std_logic lab=drain_ext}
C {devices/lab_pin.sym} 2060 190 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2280 160 0 0 {name=Cwire_foot_ext
m=1
value=1f}
C {devices/lab_pin.sym} 2280 130 0 1 {name=l101 sig_type=std_logic lab=foot_ext}
C {devices/lab_pin.sym} 2280 190 0 1 {name=l102 sig_type=std_logic lab=vss}
