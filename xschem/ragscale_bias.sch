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
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MCIN
W=8
L=1.5
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.03625
nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 -230 320 -250 {lab=iref}
C {devices/lab_pin.sym} 320 -250 0 1 {name=n1 sig_type=std_logic lab=iref}
N 320 -170 320 -150 {lab=ref_d}
C {devices/lab_pin.sym} 320 -150 0 1 {name=n2 sig_type=std_logic lab=ref_d}
N 320 -200 360 -200 {lab=vss}
C {devices/lab_pin.sym} 360 -200 0 1 {name=n3 sig_type=std_logic lab=vss}
N 280 -200 240 -200 {lab=vcas}
C {devices/lab_pin.sym} 240 -200 0 0 {name=n4 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MNIN1
W=2
L=20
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
N 320 -70 320 -90 {lab=ref_d}
C {devices/lab_pin.sym} 320 -90 0 1 {name=n5 sig_type=std_logic lab=ref_d}
N 320 -10 320 10 {lab=ref_1}
C {devices/lab_pin.sym} 320 10 0 1 {name=n6 sig_type=std_logic lab=ref_1}
N 320 -40 360 -40 {lab=vss}
C {devices/lab_pin.sym} 360 -40 0 1 {name=n7 sig_type=std_logic lab=vss}
N 280 -40 240 -40 {lab=iref}
C {devices/lab_pin.sym} 240 -40 0 0 {name=n8 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MNIN2
W=2
L=20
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
N 320 50 320 30 {lab=ref_1}
C {devices/lab_pin.sym} 320 30 0 1 {name=n9 sig_type=std_logic lab=ref_1}
N 320 110 320 130 {lab=ref_2}
C {devices/lab_pin.sym} 320 130 0 1 {name=n10 sig_type=std_logic lab=ref_2}
N 320 80 360 80 {lab=vss}
C {devices/lab_pin.sym} 360 80 0 1 {name=n11 sig_type=std_logic lab=vss}
N 280 80 240 80 {lab=iref}
C {devices/lab_pin.sym} 240 80 0 0 {name=n12 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNIN3
W=2
L=20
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
N 320 170 320 150 {lab=ref_2}
C {devices/lab_pin.sym} 320 150 0 1 {name=n13 sig_type=std_logic lab=ref_2}
N 320 230 320 250 {lab=ref_3}
C {devices/lab_pin.sym} 320 250 0 1 {name=n14 sig_type=std_logic lab=ref_3}
N 320 200 360 200 {lab=vss}
C {devices/lab_pin.sym} 360 200 0 1 {name=n15 sig_type=std_logic lab=vss}
N 280 200 240 200 {lab=iref}
C {devices/lab_pin.sym} 240 200 0 0 {name=n16 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MNIN4
W=2
L=20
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
N 320 290 320 270 {lab=ref_3}
C {devices/lab_pin.sym} 320 270 0 1 {name=n17 sig_type=std_logic lab=ref_3}
N 320 350 320 370 {lab=vss}
C {devices/lab_pin.sym} 320 370 0 1 {name=n18 sig_type=std_logic lab=vss}
N 320 320 360 320 {lab=vss}
C {devices/lab_pin.sym} 360 320 0 1 {name=n19 sig_type=std_logic lab=vss}
N 280 320 240 320 {lab=iref}
C {devices/lab_pin.sym} 240 320 0 0 {name=n20 sig_type=std_logic lab=iref}
T {MCIN cascode, W 8 um L 1.5 um, in weak inversion
at 250 nA, so its Vdsat is only about 45 mV.} 400 -240 0 0 0.25 0.25 {}
T {MNIN1 to MNIN4 reference stack, four W 2 um L 20 um in
series, 160 um2 (11 times the single W 2 / L 7 device).
At 250 nA it has a Vov near 0.3 V and a gm/Id of 6.5 /V
(5.9 to 6.9 over the corners). The kit's Vth mismatch,
3.356 mV um over sqrt(WL) with its narrow-width factor,
gives 0.57 mV a device and 0.29 mV for the stack, so
the 1:128 ratio into the vbp sink has a sigma of about
0.19 % from this stack alone. With the PMOS diode and
the array, full scale spread by 0.27 % over 16 samples
at tt (CI run of commit ed6b699). L 20 um is the
longest in the kit's last length bin, so the stack
stands in for one device of L 80 um.} 400 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -40 0 0 {name=MNA1
W=2
L=20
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
N 1120 -70 1120 -90 {lab=drive}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=n21 sig_type=std_logic lab=drive}
N 1120 -10 1120 10 {lab=drive_1}
C {devices/lab_pin.sym} 1120 10 0 1 {name=n22 sig_type=std_logic lab=drive_1}
N 1120 -40 1160 -40 {lab=vss}
C {devices/lab_pin.sym} 1160 -40 0 1 {name=n23 sig_type=std_logic lab=vss}
N 1080 -40 1040 -40 {lab=iref}
C {devices/lab_pin.sym} 1040 -40 0 0 {name=n24 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=MNA2
W=2
L=20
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
N 1120 50 1120 30 {lab=drive_1}
C {devices/lab_pin.sym} 1120 30 0 1 {name=n25 sig_type=std_logic lab=drive_1}
N 1120 110 1120 130 {lab=drive_2}
C {devices/lab_pin.sym} 1120 130 0 1 {name=n26 sig_type=std_logic lab=drive_2}
N 1120 80 1160 80 {lab=vss}
C {devices/lab_pin.sym} 1160 80 0 1 {name=n27 sig_type=std_logic lab=vss}
N 1080 80 1040 80 {lab=iref}
C {devices/lab_pin.sym} 1040 80 0 0 {name=n28 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MNA3
W=2
L=20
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
N 1120 170 1120 150 {lab=drive_2}
C {devices/lab_pin.sym} 1120 150 0 1 {name=n29 sig_type=std_logic lab=drive_2}
N 1120 230 1120 250 {lab=drive_3}
C {devices/lab_pin.sym} 1120 250 0 1 {name=n30 sig_type=std_logic lab=drive_3}
N 1120 200 1160 200 {lab=vss}
C {devices/lab_pin.sym} 1160 200 0 1 {name=n31 sig_type=std_logic lab=vss}
N 1080 200 1040 200 {lab=iref}
C {devices/lab_pin.sym} 1040 200 0 0 {name=n32 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=MNA4
W=2
L=20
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
N 1120 290 1120 270 {lab=drive_3}
C {devices/lab_pin.sym} 1120 270 0 1 {name=n33 sig_type=std_logic lab=drive_3}
N 1120 350 1120 370 {lab=vss}
C {devices/lab_pin.sym} 1120 370 0 1 {name=n34 sig_type=std_logic lab=vss}
N 1120 320 1160 320 {lab=vss}
C {devices/lab_pin.sym} 1160 320 0 1 {name=n35 sig_type=std_logic lab=vss}
N 1080 320 1040 320 {lab=iref}
C {devices/lab_pin.sym} 1040 320 0 0 {name=n36 sig_type=std_logic lab=iref}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -360 0 0 {name=MPA[3:0]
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
N 1120 -390 1120 -410 {lab=vdd}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=n37 sig_type=std_logic lab=vdd}
N 1120 -330 1120 -310 {lab=drive}
C {devices/lab_pin.sym} 1120 -310 0 1 {name=n38 sig_type=std_logic lab=drive}
N 1120 -360 1160 -360 {lab=vdd}
C {devices/lab_pin.sym} 1160 -360 0 1 {name=n39 sig_type=std_logic lab=vdd}
N 1080 -360 1040 -360 {lab=drive}
C {devices/lab_pin.sym} 1040 -360 0 0 {name=n40 sig_type=std_logic lab=drive}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -360 0 0 {name=MPB[6:0]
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
N 1520 -390 1520 -410 {lab=vdd}
C {devices/lab_pin.sym} 1520 -410 0 1 {name=n41 sig_type=std_logic lab=vdd}
N 1520 -330 1520 -310 {lab=vcas}
C {devices/lab_pin.sym} 1520 -310 0 1 {name=n42 sig_type=std_logic lab=vcas}
N 1520 -360 1560 -360 {lab=vdd}
C {devices/lab_pin.sym} 1560 -360 0 1 {name=n43 sig_type=std_logic lab=vdd}
N 1480 -360 1440 -360 {lab=drive}
C {devices/lab_pin.sym} 1440 -360 0 0 {name=n44 sig_type=std_logic lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -40 0 0 {name=MND1
W=2
L=20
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
N 1520 -70 1520 -90 {lab=vcas}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=n45 sig_type=std_logic lab=vcas}
N 1520 -10 1520 10 {lab=vcas_1}
C {devices/lab_pin.sym} 1520 10 0 1 {name=n46 sig_type=std_logic lab=vcas_1}
N 1520 -40 1560 -40 {lab=vss}
C {devices/lab_pin.sym} 1560 -40 0 1 {name=n47 sig_type=std_logic lab=vss}
N 1480 -40 1440 -40 {lab=vcas}
C {devices/lab_pin.sym} 1440 -40 0 0 {name=n48 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1500 80 0 0 {name=MND2
W=2
L=20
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
N 1520 50 1520 30 {lab=vcas_1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=n49 sig_type=std_logic lab=vcas_1}
N 1520 110 1520 130 {lab=vcas_2}
C {devices/lab_pin.sym} 1520 130 0 1 {name=n50 sig_type=std_logic lab=vcas_2}
N 1520 80 1560 80 {lab=vss}
C {devices/lab_pin.sym} 1560 80 0 1 {name=n51 sig_type=std_logic lab=vss}
N 1480 80 1440 80 {lab=vcas}
C {devices/lab_pin.sym} 1440 80 0 0 {name=n52 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MND3
W=2
L=20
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
N 1520 170 1520 150 {lab=vcas_2}
C {devices/lab_pin.sym} 1520 150 0 1 {name=n53 sig_type=std_logic lab=vcas_2}
N 1520 230 1520 250 {lab=vcas_3}
C {devices/lab_pin.sym} 1520 250 0 1 {name=n54 sig_type=std_logic lab=vcas_3}
N 1520 200 1560 200 {lab=vss}
C {devices/lab_pin.sym} 1560 200 0 1 {name=n55 sig_type=std_logic lab=vss}
N 1480 200 1440 200 {lab=vcas}
C {devices/lab_pin.sym} 1440 200 0 0 {name=n56 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=MND4
W=2
L=20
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
N 1520 290 1520 270 {lab=vcas_3}
C {devices/lab_pin.sym} 1520 270 0 1 {name=n57 sig_type=std_logic lab=vcas_3}
N 1520 350 1520 370 {lab=vss}
C {devices/lab_pin.sym} 1520 370 0 1 {name=n58 sig_type=std_logic lab=vss}
N 1520 320 1560 320 {lab=vss}
C {devices/lab_pin.sym} 1560 320 0 1 {name=n59 sig_type=std_logic lab=vss}
N 1480 320 1440 320 {lab=vcas}
C {devices/lab_pin.sym} 1440 320 0 0 {name=n60 sig_type=std_logic lab=vcas}
T {MNA1 to MNA4 copy of the reference stack, 250 nA
into MPA. The bias is fed by iref alone and has
no zero-current state.} 1200 420 0 0 0.25 0.25 {}
T {MPA 4 and MPB 7 unit PMOS, so the
replica stack MND carries 7/4 of iref.} 1600 -420 0 0 0.25 0.25 {}
T {MND1 to MND4 replica stack as a diode, which sets vcas.
At 7/4 of the reference current its Vgs is about 0.09 V
above the reference's, and that sets the sinks' margin
over Vdsat, 85 to 98 mV over the corners. The cascode
margin under vbp is 83 mV at ss_1v70_0C.} 1600 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MCP[127:0]
W=8
L=1.5
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.03625
nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 670 320 650 {lab=vbp}
C {devices/lab_pin.sym} 320 650 0 1 {name=n61 sig_type=std_logic lab=vbp}
N 320 730 320 750 {lab=vbp_d}
C {devices/lab_pin.sym} 320 750 0 1 {name=n62 sig_type=std_logic lab=vbp_d}
N 320 700 360 700 {lab=vss}
C {devices/lab_pin.sym} 360 700 0 1 {name=n63 sig_type=std_logic lab=vss}
N 280 700 240 700 {lab=vcas}
C {devices/lab_pin.sym} 240 700 0 0 {name=n64 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 300 860 0 0 {name=MNP1[127:0]
W=2
L=20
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
N 320 830 320 810 {lab=vbp_d}
C {devices/lab_pin.sym} 320 810 0 1 {name=n65 sig_type=std_logic lab=vbp_d}
N 320 890 320 910 {lab=vbp_1}
C {devices/lab_pin.sym} 320 910 0 1 {name=n66 sig_type=std_logic lab=vbp_1}
N 320 860 360 860 {lab=vss}
C {devices/lab_pin.sym} 360 860 0 1 {name=n67 sig_type=std_logic lab=vss}
N 280 860 240 860 {lab=iref}
C {devices/lab_pin.sym} 240 860 0 0 {name=n68 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 300 980 0 0 {name=MNP2[127:0]
W=2
L=20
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
N 320 950 320 930 {lab=vbp_1}
C {devices/lab_pin.sym} 320 930 0 1 {name=n69 sig_type=std_logic lab=vbp_1}
N 320 1010 320 1030 {lab=vbp_2}
C {devices/lab_pin.sym} 320 1030 0 1 {name=n70 sig_type=std_logic lab=vbp_2}
N 320 980 360 980 {lab=vss}
C {devices/lab_pin.sym} 360 980 0 1 {name=n71 sig_type=std_logic lab=vss}
N 280 980 240 980 {lab=iref}
C {devices/lab_pin.sym} 240 980 0 0 {name=n72 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MNP3[127:0]
W=2
L=20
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
N 320 1070 320 1050 {lab=vbp_2}
C {devices/lab_pin.sym} 320 1050 0 1 {name=n73 sig_type=std_logic lab=vbp_2}
N 320 1130 320 1150 {lab=vbp_3}
C {devices/lab_pin.sym} 320 1150 0 1 {name=n74 sig_type=std_logic lab=vbp_3}
N 320 1100 360 1100 {lab=vss}
C {devices/lab_pin.sym} 360 1100 0 1 {name=n75 sig_type=std_logic lab=vss}
N 280 1100 240 1100 {lab=iref}
C {devices/lab_pin.sym} 240 1100 0 0 {name=n76 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 300 1220 0 0 {name=MNP4[127:0]
W=2
L=20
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
N 320 1190 320 1170 {lab=vbp_3}
C {devices/lab_pin.sym} 320 1170 0 1 {name=n77 sig_type=std_logic lab=vbp_3}
N 320 1250 320 1270 {lab=vss}
C {devices/lab_pin.sym} 320 1270 0 1 {name=n78 sig_type=std_logic lab=vss}
N 320 1220 360 1220 {lab=vss}
C {devices/lab_pin.sym} 360 1220 0 1 {name=n79 sig_type=std_logic lab=vss}
N 280 1220 240 1220 {lab=iref}
C {devices/lab_pin.sym} 240 1220 0 0 {name=n80 sig_type=std_logic lab=iref}
T {MCP and MNP1 to MNP4, 128 copies of the reference cell,
32 uA from the PMOS diode. The copies share their inner
nodes, so each level is one group of 128 in parallel.} 400 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MCC[15:0]
W=8
L=1.5
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.03625
nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1120 670 1120 650 {lab=vbc_core}
C {devices/lab_pin.sym} 1120 650 0 1 {name=n81 sig_type=std_logic lab=vbc_core}
N 1120 730 1120 750 {lab=core_d}
C {devices/lab_pin.sym} 1120 750 0 1 {name=n82 sig_type=std_logic lab=core_d}
N 1120 700 1160 700 {lab=vss}
C {devices/lab_pin.sym} 1160 700 0 1 {name=n83 sig_type=std_logic lab=vss}
N 1080 700 1040 700 {lab=vcas}
C {devices/lab_pin.sym} 1040 700 0 0 {name=n84 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1100 860 0 0 {name=MNC1[15:0]
W=2
L=20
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
N 1120 830 1120 810 {lab=core_d}
C {devices/lab_pin.sym} 1120 810 0 1 {name=n85 sig_type=std_logic lab=core_d}
N 1120 890 1120 910 {lab=core_1}
C {devices/lab_pin.sym} 1120 910 0 1 {name=n86 sig_type=std_logic lab=core_1}
N 1120 860 1160 860 {lab=vss}
C {devices/lab_pin.sym} 1160 860 0 1 {name=n87 sig_type=std_logic lab=vss}
N 1080 860 1040 860 {lab=iref}
C {devices/lab_pin.sym} 1040 860 0 0 {name=n88 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 1100 980 0 0 {name=MNC2[15:0]
W=2
L=20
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
N 1120 950 1120 930 {lab=core_1}
C {devices/lab_pin.sym} 1120 930 0 1 {name=n89 sig_type=std_logic lab=core_1}
N 1120 1010 1120 1030 {lab=core_2}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=n90 sig_type=std_logic lab=core_2}
N 1120 980 1160 980 {lab=vss}
C {devices/lab_pin.sym} 1160 980 0 1 {name=n91 sig_type=std_logic lab=vss}
N 1080 980 1040 980 {lab=iref}
C {devices/lab_pin.sym} 1040 980 0 0 {name=n92 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=MNC3[15:0]
W=2
L=20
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
N 1120 1070 1120 1050 {lab=core_2}
C {devices/lab_pin.sym} 1120 1050 0 1 {name=n93 sig_type=std_logic lab=core_2}
N 1120 1130 1120 1150 {lab=core_3}
C {devices/lab_pin.sym} 1120 1150 0 1 {name=n94 sig_type=std_logic lab=core_3}
N 1120 1100 1160 1100 {lab=vss}
C {devices/lab_pin.sym} 1160 1100 0 1 {name=n95 sig_type=std_logic lab=vss}
N 1080 1100 1040 1100 {lab=iref}
C {devices/lab_pin.sym} 1040 1100 0 0 {name=n96 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1220 0 0 {name=MNC4[15:0]
W=2
L=20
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
N 1120 1190 1120 1170 {lab=core_3}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=n97 sig_type=std_logic lab=core_3}
N 1120 1250 1120 1270 {lab=vss}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=n98 sig_type=std_logic lab=vss}
N 1120 1220 1160 1220 {lab=vss}
C {devices/lab_pin.sym} 1160 1220 0 1 {name=n99 sig_type=std_logic lab=vss}
N 1080 1220 1040 1220 {lab=iref}
C {devices/lab_pin.sym} 1040 1220 0 0 {name=n100 sig_type=std_logic lab=iref}
T {MCC and MNC1 to MNC4, 16 copies, 4 uA for the vbc_core diode.} 1200 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=MCE[9:0]
W=8
L=1.5
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.03625
nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1920 670 1920 650 {lab=vbc_ext}
C {devices/lab_pin.sym} 1920 650 0 1 {name=n101 sig_type=std_logic lab=vbc_ext}
N 1920 730 1920 750 {lab=ext_d}
C {devices/lab_pin.sym} 1920 750 0 1 {name=n102 sig_type=std_logic lab=ext_d}
N 1920 700 1960 700 {lab=vss}
C {devices/lab_pin.sym} 1960 700 0 1 {name=n103 sig_type=std_logic lab=vss}
N 1880 700 1840 700 {lab=vcas}
C {devices/lab_pin.sym} 1840 700 0 0 {name=n104 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1900 860 0 0 {name=MNE1[9:0]
W=2
L=20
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
N 1920 830 1920 810 {lab=ext_d}
C {devices/lab_pin.sym} 1920 810 0 1 {name=n105 sig_type=std_logic lab=ext_d}
N 1920 890 1920 910 {lab=ext_1}
C {devices/lab_pin.sym} 1920 910 0 1 {name=n106 sig_type=std_logic lab=ext_1}
N 1920 860 1960 860 {lab=vss}
C {devices/lab_pin.sym} 1960 860 0 1 {name=n107 sig_type=std_logic lab=vss}
N 1880 860 1840 860 {lab=iref}
C {devices/lab_pin.sym} 1840 860 0 0 {name=n108 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 1900 980 0 0 {name=MNE2[9:0]
W=2
L=20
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
N 1920 950 1920 930 {lab=ext_1}
C {devices/lab_pin.sym} 1920 930 0 1 {name=n109 sig_type=std_logic lab=ext_1}
N 1920 1010 1920 1030 {lab=ext_2}
C {devices/lab_pin.sym} 1920 1030 0 1 {name=n110 sig_type=std_logic lab=ext_2}
N 1920 980 1960 980 {lab=vss}
C {devices/lab_pin.sym} 1960 980 0 1 {name=n111 sig_type=std_logic lab=vss}
N 1880 980 1840 980 {lab=iref}
C {devices/lab_pin.sym} 1840 980 0 0 {name=n112 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1100 0 0 {name=MNE3[9:0]
W=2
L=20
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
N 1920 1070 1920 1050 {lab=ext_2}
C {devices/lab_pin.sym} 1920 1050 0 1 {name=n113 sig_type=std_logic lab=ext_2}
N 1920 1130 1920 1150 {lab=ext_3}
C {devices/lab_pin.sym} 1920 1150 0 1 {name=n114 sig_type=std_logic lab=ext_3}
N 1920 1100 1960 1100 {lab=vss}
C {devices/lab_pin.sym} 1960 1100 0 1 {name=n115 sig_type=std_logic lab=vss}
N 1880 1100 1840 1100 {lab=iref}
C {devices/lab_pin.sym} 1840 1100 0 0 {name=n116 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1220 0 0 {name=MNE4[9:0]
W=2
L=20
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
N 1920 1190 1920 1170 {lab=ext_3}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=n117 sig_type=std_logic lab=ext_3}
N 1920 1250 1920 1270 {lab=vss}
C {devices/lab_pin.sym} 1920 1270 0 1 {name=n118 sig_type=std_logic lab=vss}
N 1920 1220 1960 1220 {lab=vss}
C {devices/lab_pin.sym} 1960 1220 0 1 {name=n119 sig_type=std_logic lab=vss}
N 1880 1220 1840 1220 {lab=iref}
C {devices/lab_pin.sym} 1840 1220 0 0 {name=n120 sig_type=std_logic lab=iref}
T {MCE and MNE1 to MNE4, 10 copies, 2.5 uA for the vbc_ext
replica. The replica serves nothing in 8-bit mode, so it
runs below the core's current. The cascode takes the
replica's 0.9 V step at a mode change away from iref.} 2000 640 0 0 0.25 0.25 {}
C {ragscale_unit.sym} 720 -700 0 0 {name=XU[127:0]}
N 720 -750 720 -770 {lab=vdd}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 720 -650 720 -630 {lab=tail}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l18 sig_type=std_logic lab=tail}
N 660 -700 620 -700 {lab=vbp}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l19 sig_type=std_logic lab=vbp}
T {XU 128 array units in parallel carry 32 uA,
so vbp is set at exactly the array's current density.
Twice the former 16 uA gives vbp about 276 uS at tt against
its 53 pF of unit gates. The charge that the output tracks
couple into vbp at a code step then decays within the 200 ns
code, and vbp ends each code within about 20 uV at every corner.
A capacitor on vbp slows the mode-change recovery instead.} 800 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -480 0 0 {name=MPC[7:0]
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
T {MPC eight slot cascodes, W 4 um L 1.2 um, 4 uA each.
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
L=5.6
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
T {MPE replica of MPD for the extension cascodes, so their
charge never lands on vbc_core. W 1.2 um L 5.6 um at 2.5 uA
gives MPD's Vsg within 1.1 mV over the corners, shorter than
the scaled 5.76 um because of the threshold's length term.} 1600 -560 0 0 0.25 0.25 {}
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
