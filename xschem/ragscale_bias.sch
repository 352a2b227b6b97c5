v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ragscale bias generator} 40 -1160 0 0 0.5 0.5 {}
C {devices/ipin.sym} 40 -1080 0 0 {name=p1 lab=iref}
C {devices/opin.sym} 40 -1040 0 1 {name=p2 lab=vbp}
C {devices/opin.sym} 40 -1000 0 1 {name=p3 lab=vbc_core}
C {devices/opin.sym} 40 -960 0 1 {name=p4 lab=vbc_ext}
C {devices/iopin.sym} 40 -920 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -880 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MNIN
W=2
L=7
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 -230 320 -250 {lab=iref}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l1 sig_type=std_logic lab=iref}
N 320 -170 320 -150 {lab=vss}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l2 sig_type=std_logic lab=vss}
N 320 -200 360 -200 {lab=vss}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l3 sig_type=std_logic lab=vss}
N 280 -200 240 -200 {lab=iref}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l4 sig_type=std_logic lab=iref}
T {MNIN reference diode, W 2 um L 7 um, at 250 nA.
Long L for matching and output resistance,
one model bin (W 1 to 3, L 4 to 8).} 200 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MNP[63:0]
W=2
L=7
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 720 -230 720 -250 {lab=vbp}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l5 sig_type=std_logic lab=vbp}
N 720 -170 720 -150 {lab=vss}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l6 sig_type=std_logic lab=vss}
N 720 -200 760 -200 {lab=vss}
C {devices/lab_pin.sym} 760 -200 0 1 {name=l7 sig_type=std_logic lab=vss}
N 680 -200 640 -200 {lab=iref}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l8 sig_type=std_logic lab=iref}
T {MNP 64 copies of MNIN, 16 uA into the PMOS diode.
Each copy is its own device, so the 1:64
ratio is exact and mismatch averages.} 600 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MNC[15:0]
W=2
L=7
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1120 -230 1120 -250 {lab=vbc_core}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l9 sig_type=std_logic lab=vbc_core}
N 1120 -170 1120 -150 {lab=vss}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l10 sig_type=std_logic lab=vss}
N 1120 -200 1160 -200 {lab=vss}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l11 sig_type=std_logic lab=vss}
N 1080 -200 1040 -200 {lab=iref}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l12 sig_type=std_logic lab=iref}
T {MNC 16 copies, 4 uA for the vbc_core diode.} 1000 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MNE[15:0]
W=2
L=7
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1520 -230 1520 -250 {lab=vbc_ext}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l13 sig_type=std_logic lab=vbc_ext}
N 1520 -170 1520 -150 {lab=vss}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l14 sig_type=std_logic lab=vss}
N 1520 -200 1560 -200 {lab=vss}
C {devices/lab_pin.sym} 1560 -200 0 1 {name=l15 sig_type=std_logic lab=vss}
N 1480 -200 1440 -200 {lab=iref}
C {devices/lab_pin.sym} 1440 -200 0 0 {name=l16 sig_type=std_logic lab=iref}
T {MNE 16 copies, 4 uA for the vbc_ext replica.} 1400 -120 0 0 0.25 0.25 {}
C {ragscale_unit.sym} 720 -700 0 0 {name=XU[63:0]}
N 720 -750 720 -770 {lab=vdd}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 720 -650 720 -630 {lab=tail}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l18 sig_type=std_logic lab=tail}
N 660 -700 620 -700 {lab=vbp}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l19 sig_type=std_logic lab=vbp}
T {XU 64 array units in parallel carry 16 uA,
so vbp is set at exactly the array's current density.} 800 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -480 0 0 {name=MPC[3:0]
W=4
L=1.2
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
N 720 -510 720 -530 {lab=tail}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l20 sig_type=std_logic lab=tail}
N 720 -450 720 -430 {lab=vbp}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l21 sig_type=std_logic lab=vbp}
N 720 -480 760 -480 {lab=vdd}
C {devices/lab_pin.sym} 760 -480 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 680 -480 640 -480 {lab=vbc_core}
C {devices/lab_pin.sym} 640 -480 0 0 {name=l23 sig_type=std_logic lab=vbc_core}
T {MPC four slot cascodes, W 4 um L 1.2 um, 4 uA each.
The units' gates take the cascode drain, so the
units see the same Vsd as in the array.} 800 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -600 0 0 {name=MPD
W=1.2
L=3.6
nf=1
mult=1
ad=0.348
as=0.348
pd=2.98
ps=2.98
nrd=0.2417
nrs=0.2417
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1120 -630 1120 -650 {lab=vdd}
C {devices/lab_pin.sym} 1120 -650 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 1120 -570 1120 -550 {lab=vbc_core}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l25 sig_type=std_logic lab=vbc_core}
N 1120 -600 1160 -600 {lab=vdd}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 1080 -600 1040 -600 {lab=vbc_core}
C {devices/lab_pin.sym} 1040 -600 0 0 {name=l27 sig_type=std_logic lab=vbc_core}
T {MPD low-Vt diode, W 1.2 um L 3.6 um, at 4 uA.
Its Vsg exceeds the cascode's by the unit Vsd,
0.35 to 0.42 V over the corners, 0.15 V over Vdsat.} 1200 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -600 0 0 {name=MPE
W=1.2
L=3.6
nf=1
mult=1
ad=0.348
as=0.348
pd=2.98
ps=2.98
nrd=0.2417
nrs=0.2417
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1520 -630 1520 -650 {lab=vdd}
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 1520 -570 1520 -550 {lab=vbc_ext}
C {devices/lab_pin.sym} 1520 -550 0 1 {name=l29 sig_type=std_logic lab=vbc_ext}
N 1520 -600 1560 -600 {lab=vdd}
C {devices/lab_pin.sym} 1560 -600 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 1480 -600 1440 -600 {lab=vbc_ext}
C {devices/lab_pin.sym} 1440 -600 0 0 {name=l31 sig_type=std_logic lab=vbc_ext}
T {MPE copy of MPD for the extension cascodes,
so their charge never lands on vbc_core.} 1600 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -850 0 0 {name=CCORE
W=35
L=35
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 1100 -880 1100 -900 {lab=vbc_core}
C {devices/lab_pin.sym} 1100 -900 0 1 {name=l32 sig_type=std_logic lab=vbc_core}
N 1100 -820 1100 -800 {lab=vdd}
C {devices/lab_pin.sym} 1100 -800 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {CCORE MIM cap, W 35 um L 35 um, 2.5 pF from vbc_core to vdd.
It holds the kick that the cascodes' gate charge gives vbc_core at a mode
change to 4.4 mV at tt and 5.2 mV at ff, down from 24 and 30 mV.
A 30 um square leaves 5.5 mV at tt. The bottom plate (c1, metal 3)
is on vdd, to shield vbc_core from the routing below.} 1200 -880 0 0 0.25 0.25 {}
