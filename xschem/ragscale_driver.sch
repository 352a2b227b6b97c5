v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ragscale switch gate driver} 40 -1140 0 0 0.5 0.5 {}
T {M1*, M2*: W 0.65 / 1.0 um, L 0.15 um.
The input inverter matches the kit inv_1,
so d sees the load of one minimum gate.} 260 -900 0 0 0.25 0.25 {}
T {M3*, M4*: NMOS W 1.0 um for a fast falling gate,
series PMOS W 0.84 um for a slower rising gate.
A gate can rise only once the delayed copy of
the other gate is low, so the switches are never
off together.} 1200 -1060 0 0 0.25 0.25 {}
T {M5* to M8*: W 0.42 um, L 0.5 um. The long channel slows the feedback,
so the falling gate is below 0.15 V at least 350 ps before the other
gate leaves 0.15 V.} 260 -440 0 0 0.25 0.25 {}
T {Wire loads, 10 fF per 100 um of planned route} 340 20 0 0 0.25 0.25 {}
T {wire load
15 um} 360 230 0 0 0.25 0.25 {}
T {wire load
10 um} 580 230 0 0 0.25 0.25 {}
T {wire load
10 um} 800 230 0 0 0.25 0.25 {}
T {wire load
20 um} 1020 230 0 0 0.25 0.25 {}
T {wire load
10 um} 1240 230 0 0 0.25 0.25 {}
T {wire load
20 um} 1460 230 0 0 0.25 0.25 {}
T {wire load
5 um} 1680 230 0 0 0.25 0.25 {}
T {wire load
5 um} 1900 230 0 0 0.25 0.25 {}
N 360 -790 360 -810 {lab=vdd}
N 360 -760 480 -760 {lab=vdd}
N 360 -610 360 -590 {lab=vss}
N 360 -640 480 -640 {lab=vss}
N 360 -730 360 -670 {lab=d_bar}
N 320 -760 300 -760 {lab=d}
N 320 -640 300 -640 {lab=d}
N 300 -760 300 -640 {lab=d}
N 300 -700 240 -700 {lab=d}
N 360 -700 640 -700 {lab=d_bar}
N 700 -790 700 -810 {lab=vdd}
N 700 -760 820 -760 {lab=vdd}
N 700 -610 700 -590 {lab=vss}
N 700 -640 820 -640 {lab=vss}
N 700 -730 700 -670 {lab=d_buf}
N 660 -760 640 -760 {lab=d_bar}
N 660 -640 640 -640 {lab=d_bar}
N 640 -760 640 -640 {lab=d_bar}
N 700 -700 780 -700 {lab=d_buf}
N 1220 -890 1220 -910 {lab=vdd}
N 1220 -860 1340 -860 {lab=vdd}
N 1180 -860 1140 -860 {lab=d_buf}
N 1220 -760 1340 -760 {lab=vdd}
N 1180 -760 1140 -760 {lab=n_delayed}
N 1220 -830 1220 -790 {lab=nor_p_stack}
N 1220 -590 1220 -570 {lab=nor_p_foot}
N 1220 -620 1340 -620 {lab=vss}
N 1180 -620 1140 -620 {lab=d_buf}
N 1600 -590 1600 -570 {lab=nor_p_foot}
N 1600 -620 1720 -620 {lab=vss}
N 1560 -620 1520 -620 {lab=n_delayed}
N 1220 -730 1220 -650 {lab=gate_p}
N 1220 -690 1600 -690 {lab=gate_p}
N 1600 -690 1600 -650 {lab=gate_p}
N 1600 -690 1680 -690 {lab=gate_p}
N 1920 -890 1920 -910 {lab=vdd}
N 1920 -860 2040 -860 {lab=vdd}
N 1880 -860 1840 -860 {lab=d_bar}
N 1920 -760 2040 -760 {lab=vdd}
N 1880 -760 1840 -760 {lab=p_delayed}
N 1920 -830 1920 -790 {lab=nor_n_stack}
N 1920 -590 1920 -570 {lab=nor_n_foot}
N 1920 -620 2040 -620 {lab=vss}
N 1880 -620 1840 -620 {lab=d_bar}
N 2300 -590 2300 -570 {lab=nor_n_foot}
N 2300 -620 2420 -620 {lab=vss}
N 2260 -620 2220 -620 {lab=p_delayed}
N 1920 -730 1920 -650 {lab=gate_n}
N 1920 -690 2300 -690 {lab=gate_n}
N 2300 -690 2300 -650 {lab=gate_n}
N 2300 -690 2380 -690 {lab=gate_n}
N 360 -350 360 -370 {lab=vdd}
N 360 -320 480 -320 {lab=vdd}
N 360 -170 360 -150 {lab=vss}
N 360 -200 480 -200 {lab=vss}
N 360 -290 360 -230 {lab=p_delayed_bar}
N 320 -320 300 -320 {lab=gate_p}
N 320 -200 300 -200 {lab=gate_p}
N 300 -320 300 -200 {lab=gate_p}
N 300 -260 240 -260 {lab=gate_p}
N 360 -260 640 -260 {lab=p_delayed_bar}
N 700 -350 700 -370 {lab=vdd}
N 700 -320 820 -320 {lab=vdd}
N 700 -170 700 -150 {lab=vss}
N 700 -200 820 -200 {lab=vss}
N 700 -290 700 -230 {lab=p_delayed}
N 660 -320 640 -320 {lab=p_delayed_bar}
N 660 -200 640 -200 {lab=p_delayed_bar}
N 640 -320 640 -200 {lab=p_delayed_bar}
N 700 -260 780 -260 {lab=p_delayed}
N 1220 -350 1220 -370 {lab=vdd}
N 1220 -320 1340 -320 {lab=vdd}
N 1220 -170 1220 -150 {lab=vss}
N 1220 -200 1340 -200 {lab=vss}
N 1220 -290 1220 -230 {lab=n_delayed_bar}
N 1180 -320 1160 -320 {lab=gate_n}
N 1180 -200 1160 -200 {lab=gate_n}
N 1160 -320 1160 -200 {lab=gate_n}
N 1160 -260 1100 -260 {lab=gate_n}
N 1220 -260 1500 -260 {lab=n_delayed_bar}
N 1560 -350 1560 -370 {lab=vdd}
N 1560 -320 1680 -320 {lab=vdd}
N 1560 -170 1560 -150 {lab=vss}
N 1560 -200 1680 -200 {lab=vss}
N 1560 -290 1560 -230 {lab=n_delayed}
N 1520 -320 1500 -320 {lab=n_delayed_bar}
N 1520 -200 1500 -200 {lab=n_delayed_bar}
N 1500 -320 1500 -200 {lab=n_delayed_bar}
N 1560 -260 1640 -260 {lab=n_delayed}
N 340 130 340 110 {lab=d_bar}
N 340 190 340 210 {lab=vss}
N 560 130 560 110 {lab=d_buf}
N 560 190 560 210 {lab=vss}
N 780 130 780 110 {lab=p_delayed_bar}
N 780 190 780 210 {lab=vss}
N 1000 130 1000 110 {lab=p_delayed}
N 1000 190 1000 210 {lab=vss}
N 1220 130 1220 110 {lab=n_delayed_bar}
N 1220 190 1220 210 {lab=vss}
N 1440 130 1440 110 {lab=n_delayed}
N 1440 190 1440 210 {lab=vss}
N 1660 130 1660 110 {lab=nor_p_stack}
N 1660 190 1660 210 {lab=vss}
N 1880 130 1880 110 {lab=nor_n_stack}
N 1880 190 1880 210 {lab=vss}
N 2720 -650 2720 -670 {lab=nor_p_foot}
N 2720 -590 2720 -570 {lab=vss}
N 2720 -620 2840 -620 {lab=vss}
N 2680 -620 2640 -620 {lab=enable}
N 2720 -890 2720 -910 {lab=vdd}
N 2720 -830 2720 -810 {lab=gate_p}
N 2720 -860 2840 -860 {lab=vdd}
N 2680 -860 2640 -860 {lab=enable}
N 3020 -890 3020 -910 {lab=vdd}
N 3020 -830 3020 -810 {lab=gate_n}
N 3020 -860 3140 -860 {lab=vdd}
N 2980 -860 2940 -860 {lab=enable}
N 2100 130 2100 110 {lab=nor_p_foot}
N 2100 190 2100 210 {lab=vss}
N 3320 -650 3320 -670 {lab=nor_n_foot}
N 3320 -590 3320 -570 {lab=vss}
N 3320 -620 3440 -620 {lab=vss}
N 3280 -620 3240 -620 {lab=enable}
N 2320 130 2320 110 {lab=nor_n_foot}
N 2320 190 2320 210 {lab=vss}
C {devices/ipin.sym} 40 -1060 0 0 {name=p1 lab=d}
C {devices/opin.sym} 40 -1020 0 0 {name=p2 lab=gate_p}
C {devices/opin.sym} 40 -980 0 0 {name=p3 lab=gate_n}
C {devices/ipin.sym} 40 -860 0 0 {name=p6 lab=enable}
C {devices/iopin.sym} 40 -940 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -900 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 -760 0 0 {name=M1P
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
C {devices/lab_pin.sym} 360 -810 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -760 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -640 0 0 {name=M1N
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
C {devices/lab_pin.sym} 360 -590 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -640 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -700 0 0 {name=l5 sig_type=std_logic lab=d}
C {devices/lab_wire.sym} 620 -700 0 0 {name=l6 sig_type=std_logic lab=d_bar}
C {sky130_fd_pr/pfet_01v8.sym} 680 -760 0 0 {name=M2P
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
C {devices/lab_pin.sym} 700 -810 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 -640 0 0 {name=M2N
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
C {devices/lab_pin.sym} 700 -590 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -640 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -700 0 1 {name=l11 sig_type=std_logic lab=d_buf}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -860 0 0 {name=M3PA
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -910 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -860 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -860 0 0 {name=l14 sig_type=std_logic lab=d_buf}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -760 0 0 {name=M3PB
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -760 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -760 0 0 {name=l16 sig_type=std_logic lab=n_delayed}
C {devices/lab_wire.sym} 1220 -810 0 0 {name=l17 sig_type=std_logic lab=nor_p_stack}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -620 0 0 {name=M3NA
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l18 sig_type=std_logic lab=nor_p_foot}
C {devices/lab_pin.sym} 1340 -620 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -620 0 0 {name=l20 sig_type=std_logic lab=d_buf}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -620 0 0 {name=M3NB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -570 0 1 {name=l21 sig_type=std_logic lab=nor_p_foot}
C {devices/lab_pin.sym} 1720 -620 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -620 0 0 {name=l23 sig_type=std_logic lab=n_delayed}
C {devices/lab_pin.sym} 1680 -690 0 1 {name=l24 sig_type=std_logic lab=gate_p}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -860 0 0 {name=M4PA
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -910 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 -860 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 -860 0 0 {name=l27 sig_type=std_logic lab=d_bar}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -760 0 0 {name=M4PB
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 -760 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 -760 0 0 {name=l29 sig_type=std_logic lab=p_delayed}
C {devices/lab_wire.sym} 1920 -810 0 0 {name=l30 sig_type=std_logic lab=nor_n_stack}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -620 0 0 {name=M4NA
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -570 0 1 {name=l31 sig_type=std_logic lab=nor_n_foot}
C {devices/lab_pin.sym} 2040 -620 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 -620 0 0 {name=l33 sig_type=std_logic lab=d_bar}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -620 0 0 {name=M4NB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -570 0 1 {name=l34 sig_type=std_logic lab=nor_n_foot}
C {devices/lab_pin.sym} 2420 -620 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -620 0 0 {name=l36 sig_type=std_logic lab=p_delayed}
C {devices/lab_pin.sym} 2380 -690 0 1 {name=l37 sig_type=std_logic lab=gate_n}
C {sky130_fd_pr/pfet_01v8.sym} 340 -320 0 0 {name=M5P
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -370 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -320 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -200 0 0 {name=M5N
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 360 -150 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l42 sig_type=std_logic lab=gate_p}
C {devices/lab_wire.sym} 620 -260 0 0 {name=l43 sig_type=std_logic lab=p_delayed_bar}
C {sky130_fd_pr/pfet_01v8.sym} 680 -320 0 0 {name=M6P
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -370 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 -200 0 0 {name=M6N
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 700 -150 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -260 0 1 {name=l48 sig_type=std_logic lab=p_delayed}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -320 0 0 {name=M7P
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -320 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M7N
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 -200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -260 0 0 {name=l53 sig_type=std_logic lab=gate_n}
C {devices/lab_wire.sym} 1480 -260 0 0 {name=l54 sig_type=std_logic lab=n_delayed_bar}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -320 0 0 {name=M8P
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -370 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -320 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -200 0 0 {name=M8N
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 1560 -150 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -200 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 -260 0 1 {name=l59 sig_type=std_logic lab=n_delayed}
C {devices/capa.sym} 340 160 0 0 {name=Cwire_d_bar
m=1
value=1.5f}
C {devices/lab_pin.sym} 340 110 0 1 {name=l60 sig_type=std_logic lab=d_bar}
C {devices/lab_pin.sym} 340 210 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 160 0 0 {name=Cwire_d_buf
m=1
value=1f}
C {devices/lab_pin.sym} 560 110 0 1 {name=l62 sig_type=std_logic lab=d_buf}
C {devices/lab_pin.sym} 560 210 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 160 0 0 {name=Cwire_p_delayed_bar
m=1
value=1f}
C {devices/lab_pin.sym} 780 110 0 1 {name=l64 sig_type=std_logic lab=p_delayed_bar}
C {devices/lab_pin.sym} 780 210 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 160 0 0 {name=Cwire_p_delayed
m=1
value=2f}
C {devices/lab_pin.sym} 1000 110 0 1 {name=l66 sig_type=std_logic lab=p_delayed}
C {devices/lab_pin.sym} 1000 210 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1220 160 0 0 {name=Cwire_n_delayed_bar
m=1
value=1f}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l68 sig_type=std_logic lab=n_delayed_bar}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 160 0 0 {name=Cwire_n_delayed
m=1
value=2f}
C {devices/lab_pin.sym} 1440 110 0 1 {name=l70 sig_type=std_logic lab=n_delayed}
C {devices/lab_pin.sym} 1440 210 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1660 160 0 0 {name=Cwire_nor_p_stack
m=1
value=0.5f}
C {devices/lab_pin.sym} 1660 110 0 1 {name=l72 sig_type=std_logic lab=nor_p_stack}
C {devices/lab_pin.sym} 1660 210 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1880 160 0 0 {name=Cwire_nor_n_stack
m=1
value=0.5f}
C {devices/lab_pin.sym} 1880 110 0 1 {name=l74 sig_type=std_logic lab=nor_n_stack}
C {devices/lab_pin.sym} 1880 210 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -620 0 0 {name=M9A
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
C {devices/lab_pin.sym} 2720 -670 0 1 {name=l201 sig_type=std_logic lab=nor_p_foot}
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2840 -620 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 -620 0 0 {name=l204 sig_type=std_logic lab=enable}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -860 0 0 {name=M10P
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
C {devices/lab_pin.sym} 2720 -910 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -810 0 1 {name=l206 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 2840 -860 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 -860 0 0 {name=l208 sig_type=std_logic lab=enable}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -860 0 0 {name=M11P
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
C {devices/lab_pin.sym} 3020 -910 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -810 0 1 {name=l210 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 3140 -860 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2940 -860 0 0 {name=l212 sig_type=std_logic lab=enable}
C {devices/capa.sym} 2100 160 0 0 {name=Cwire_nor_p_foot
m=1
value=1f}
C {devices/lab_pin.sym} 2100 110 0 1 {name=l213 sig_type=std_logic lab=nor_p_foot}
C {devices/lab_pin.sym} 2100 210 0 1 {name=l214 sig_type=std_logic lab=vss}
T {wire load
10 um} 2120 230 0 0 0.25 0.25 {}
T {M9A, M9B enable feet, W 4 um, four times one pull-down, so the
falling gate is within 25 ps of its time without a foot at every
corner. Each NOR has its own foot. A shared one lifts the gate that
is held low while the other falls, and the cascode node of a
switching cell then rose by 4 mV against 0.15 mV.
M10P, M11P: W 1 um. They hold both gates at vdd while the enable
is low and take the on gate past vdd/2 within 0.35 ns.} 2600 -1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -620 0 0 {name=M9B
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
C {devices/lab_pin.sym} 3320 -670 0 1 {name=l261 sig_type=std_logic lab=nor_n_foot}
C {devices/lab_pin.sym} 3320 -570 0 1 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3440 -620 0 1 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3240 -620 0 0 {name=l264 sig_type=std_logic lab=enable}
C {devices/capa.sym} 2320 160 0 0 {name=Cwire_nor_n_foot
m=1
value=1f}
C {devices/lab_pin.sym} 2320 110 0 1 {name=l265 sig_type=std_logic lab=nor_n_foot}
C {devices/lab_pin.sym} 2320 210 0 1 {name=l266 sig_type=std_logic lab=vss}
T {wire load
10 um} 2340 230 0 0 0.25 0.25 {}
