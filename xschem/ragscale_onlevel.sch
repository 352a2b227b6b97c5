v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ragscale switch on level} 40 -1340 0 0 0.5 0.5 {}
T {The cascodes and switches are both lvt and vbc_core comes from an lvt diode,
so an on level a fixed step below vbc_core keeps the cascode and the on switch
saturated together at outp 0.8 V. The window for both is about 0.27 to 0.37 V
at ss_1v70_0C, 0.38 to 0.57 V at tt and 0.58 to 0.77 V at ff_1v90_70C.} 300 -1300 0 0 0.25 0.25 {}
T {MU*: the array's unit, pfet_01v8 W 1.2 / L 7.2, 250 nA each from vbp.
MUF, 8 units: 1 uA for MF and 1 uA through R1 and MG. MUS, 1 unit, feeds MNS.
MUT, 4 units: the pair's 1 uA tail. MUO, 8 units: the rail's 2 uA pull-up.
MNS, MNR: W 1 / L 2, a 1:4 mirror that sinks the reference's 1 uA.
MNB: two W 1 / L 1 in parallel, the pair's diode at 500 nA.} 300 -1060 0 0 0.25 0.25 {}
T {MF, MG: lvt W 2 / L 2 at 1 uA, body on source, so neither sees body effect.
MF lifts vbc_core by one Vsg, R1 drops about 177 mV at 1 uA, and MG comes
back down by the same Vsg, so reference sits about 180 mV below vbc_core.
R1: res_high_po_0p35, L 178 um, about 178 kOhm.} 300 -560 0 0 0.25 0.25 {}
T {MA, MB: lvt W 8 / L 1 at 500 nA each, near weak inversion
for gain and 4 mV of threshold mismatch (sigma), body on the tail.} 1300 -1060 0 0 0.25 0.25 {}
T {R2: res_high_po_0p35, L 150 um, about 150 kOhm. At balance it lifts
MNO's gate 74 mV above the MNB mirror, so MNO (W 2 / L 1) sinks the
2 uA of MUO standing and about 8 uA once the rail is 0.2 V high.} 1300 -300 0 0 0.25 0.25 {}
T {CDEC, CSTACK: 20 pF of MIM, m3 and m4 stacked over one 70 um square.
67 falling gates dump about 1.3 pC, a bump of about 70 mV.} 2300 -1060 0 0 0.25 0.25 {}
T {Wire loads, 10 fF per 100 um of planned route} 300 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=MUF[7:0]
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
model=pfet_01v8
sa=0 sb=0 sd=0
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l2 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -700 0 0 {name=MF
W=2
L=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
model=pfet_01v8_lvt
sa=0 sb=0 sd=0
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l5 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l7 sig_type=std_logic lab=vbc_core}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l8 sig_type=std_logic lab=follow}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -620 0 0 {name=MG
W=2
L=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
model=pfet_01v8_lvt
sa=0 sb=0 sd=0
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -650 0 1 {name=l9 sig_type=std_logic lab=shifted}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l10 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 680 -620 0 0 {name=l11 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 720 -620 0 1 {name=l12 sig_type=std_logic lab=shifted}
C {sky130_fd_pr/nfet_01v8.sym} 700 -420 0 0 {name=MNR[3:0]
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
model=nfet_01v8
sa=0 sb=0 sd=0
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l14 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l15 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 0 {name=MUS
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
model=pfet_01v8
sa=0 sb=0 sd=0
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l18 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -420 0 0 {name=MNS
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
model=nfet_01v8
sa=0 sb=0 sd=0
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l22 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l23 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=MUT[3:0]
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
model=pfet_01v8
sa=0 sb=0 sd=0
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -930 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -870 0 1 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 -900 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -700 0 0 {name=MA
W=8
L=1
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.0362
nrs=0.0362
model=pfet_01v8_lvt
sa=0 sb=0 sd=0
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l31 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l32 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -700 0 0 {name=MB
W=8
L=1
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.0362
nrs=0.0362
model=pfet_01v8_lvt
sa=0 sb=0 sd=0
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l34 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l35 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l36 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -420 0 0 {name=MNB[1:0]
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
model=nfet_01v8
sa=0 sb=0 sd=0
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l38 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l39 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -900 0 0 {name=MUO[7:0]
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
model=pfet_01v8
sa=0 sb=0 sd=0
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -930 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -870 0 1 {name=l42 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 -900 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -420 0 0 {name=MNO
W=2
L=1
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
model=nfet_01v8
sa=0 sb=0 sd=0
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -390 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -450 0 1 {name=l46 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 1980 -420 0 0 {name=l47 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2020 -420 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -820 0 0 {name=R1
L=178.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -850 0 1 {name=l49 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 700 -790 0 1 {name=l50 sig_type=std_logic lab=shifted}
C {devices/lab_pin.sym} 680 -820 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -560 0 0 {name=R2
L=150.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -590 0 1 {name=l52 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1600 -530 0 1 {name=l53 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -700 0 0 {name=CDEC[3:0]
W=35
L=35
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 -730 0 1 {name=l55 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 2400 -670 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2600 -700 0 0 {name=CSTACK[3:0]
W=35
L=35
MF=1
model=cap_mim_m3_2
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 -730 0 1 {name=l57 sig_type=std_logic lab=on_level}
C {devices/lab_pin.sym} 2600 -670 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 160 0 0 {name=Cwire_follow
m=1
value=1f}
C {devices/lab_pin.sym} 300 130 0 1 {name=l59 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 300 190 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 160 0 0 {name=Cwire_shifted
m=1
value=1f}
C {devices/lab_pin.sym} 520 130 0 1 {name=l61 sig_type=std_logic lab=shifted}
C {devices/lab_pin.sym} 520 190 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/capa.sym} 740 160 0 0 {name=Cwire_reference
m=1
value=1.5f}
C {devices/lab_pin.sym} 740 130 0 1 {name=l63 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 740 190 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 960 160 0 0 {name=Cwire_sink_gate
m=1
value=1f}
C {devices/lab_pin.sym} 960 130 0 1 {name=l65 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 960 190 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1180 160 0 0 {name=Cwire_tail
m=1
value=1f}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 190 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 160 0 0 {name=Cwire_sense
m=1
value=1.5f}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l69 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1620 160 0 0 {name=Cwire_mirror
m=1
value=1f}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l71 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 40 -1260 0 0 {name=p1 lab=vbp}
C {devices/ipin.sym} 40 -1220 0 0 {name=p2 lab=vbc_core}
C {devices/opin.sym} 40 -1180 0 1 {name=p3 lab=on_level}
C {devices/iopin.sym} 40 -1140 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -1100 0 1 {name=p5 lab=vss}
