v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ragscale cascode bias gate} 40 -1140 0 0 0.5 0.5 {}
T {Logic: minimum devices, W 0.42 / 0.84 um, L 0.15 um.
join turns the transmission gate on and pull turns
the pull-up on. Each NOR waits for the delayed state
of the other side, so the two never conduct together.} 260 -920 0 0 0.25 0.25 {}
T {M8* to M12*: W 0.42 um, L 0.5 um. The slow feedback gives
300 ps or more between one side turning off and the other
turning on at every corner.} 260 280 0 0 0.25 0.25 {}
T {M13 low-Vt NMOS, W 1.0 um, L 0.35 um. With body
effect at ss, 1.7 V, 0 C a standard NMOS of this size
is 195 kOhm at 0.9 V, and the low-Vt one is 20 kOhm.} 3000 -760 0 0 0.25 0.25 {}
T {M14 PMOS, W 1.0 um, L 0.35 um, body on vbc_gate
in its own n-well. Without body effect the pair is
about 54 kOhm at 1.0 V at ss, against 107 kOhm with
the body on vdd. L 0.35 um keeps the off leakage
into vbc_ext near 2 pA at ff, 1.9 V, 70 C, against
more than 1 nA at 0.15 um.} 3000 -500 0 0 0.25 0.25 {}
T {M15 pull-up PMOS, W 0.42 um, L 0.35 um. It takes
vbc_gate within 10 mV of vdd in about 380 ns at ss
and puts under 2 pA into the bias while off.} 3000 -240 0 0 0.25 0.25 {}
T {Wire loads, 10 fF per 100 um of planned route} 340 380 0 0 0.25 0.25 {}
T {wire load
10 um} 360 590 0 0 0.25 0.25 {}
T {wire load
10 um} 580 590 0 0 0.25 0.25 {}
T {wire load
10 um} 800 590 0 0 0.25 0.25 {}
T {wire load
15 um} 1020 590 0 0 0.25 0.25 {}
T {wire load
20 um} 1240 590 0 0 0.25 0.25 {}
T {wire load
10 um} 1460 590 0 0 0.25 0.25 {}
T {wire load
20 um} 1680 590 0 0 0.25 0.25 {}
T {wire load
10 um} 1900 590 0 0 0.25 0.25 {}
T {wire load
15 um} 2120 590 0 0 0.25 0.25 {}
T {wire load
10 um} 2340 590 0 0 0.25 0.25 {}
T {wire load
10 um} 2560 590 0 0 0.25 0.25 {}
T {wire load
15 um} 2780 590 0 0 0.25 0.25 {}
T {wire load
5 um} 3000 590 0 0 0.25 0.25 {}
T {wire load
5 um} 3220 590 0 0 0.25 0.25 {}
N 360 -790 360 -810 {lab=vdd}
N 360 -760 480 -760 {lab=vdd}
N 360 -610 360 -590 {lab=vss}
N 360 -640 480 -640 {lab=vss}
N 360 -730 360 -670 {lab=ext_off}
N 320 -760 300 -760 {lab=ext_on}
N 320 -640 300 -640 {lab=ext_on}
N 300 -760 300 -640 {lab=ext_on}
N 300 -700 240 -700 {lab=ext_on}
N 360 -700 640 -700 {lab=ext_off}
N 700 -790 700 -810 {lab=vdd}
N 700 -760 820 -760 {lab=vdd}
N 700 -610 700 -590 {lab=vss}
N 700 -640 820 -640 {lab=vss}
N 700 -730 700 -670 {lab=ext_buf}
N 660 -760 640 -760 {lab=ext_off}
N 660 -640 640 -640 {lab=ext_off}
N 640 -760 640 -640 {lab=ext_off}
N 700 -700 780 -700 {lab=ext_buf}
N 1220 -890 1220 -910 {lab=vdd}
N 1220 -860 1340 -860 {lab=vdd}
N 1180 -860 1140 -860 {lab=ext_off}
N 1220 -760 1340 -760 {lab=vdd}
N 1180 -760 1140 -760 {lab=pull_delayed}
N 1220 -830 1220 -790 {lab=nor_join_stack}
N 1220 -590 1220 -570 {lab=vss}
N 1220 -620 1340 -620 {lab=vss}
N 1180 -620 1140 -620 {lab=ext_off}
N 1600 -590 1600 -570 {lab=vss}
N 1600 -620 1720 -620 {lab=vss}
N 1560 -620 1520 -620 {lab=pull_delayed}
N 1220 -730 1220 -650 {lab=join}
N 1220 -690 1600 -690 {lab=join}
N 1600 -690 1600 -650 {lab=join}
N 1600 -690 1680 -690 {lab=join}
N 1920 -790 1920 -810 {lab=vdd}
N 1920 -760 2040 -760 {lab=vdd}
N 1920 -610 1920 -590 {lab=vss}
N 1920 -640 2040 -640 {lab=vss}
N 1920 -730 1920 -670 {lab=en_p}
N 1880 -760 1860 -760 {lab=join}
N 1880 -640 1860 -640 {lab=join}
N 1860 -760 1860 -640 {lab=join}
N 1860 -700 1800 -700 {lab=join}
N 1920 -700 2200 -700 {lab=en_p}
N 2260 -790 2260 -810 {lab=vdd}
N 2260 -760 2380 -760 {lab=vdd}
N 2260 -610 2260 -590 {lab=vss}
N 2260 -640 2380 -640 {lab=vss}
N 2260 -730 2260 -670 {lab=en_n}
N 2220 -760 2200 -760 {lab=en_p}
N 2220 -640 2200 -640 {lab=en_p}
N 2200 -760 2200 -640 {lab=en_p}
N 2260 -700 2340 -700 {lab=en_n}
N 1220 -390 1220 -410 {lab=vdd}
N 1220 -360 1340 -360 {lab=vdd}
N 1180 -360 1140 -360 {lab=ext_buf}
N 1220 -260 1340 -260 {lab=vdd}
N 1180 -260 1140 -260 {lab=join_delayed}
N 1220 -330 1220 -290 {lab=nor_pull_stack}
N 1220 -90 1220 -70 {lab=vss}
N 1220 -120 1340 -120 {lab=vss}
N 1180 -120 1140 -120 {lab=ext_buf}
N 1600 -90 1600 -70 {lab=vss}
N 1600 -120 1720 -120 {lab=vss}
N 1560 -120 1520 -120 {lab=join_delayed}
N 1220 -230 1220 -150 {lab=pull}
N 1220 -190 1600 -190 {lab=pull}
N 1600 -190 1600 -150 {lab=pull}
N 1600 -190 1680 -190 {lab=pull}
N 1920 -290 1920 -310 {lab=vdd}
N 1920 -260 2040 -260 {lab=vdd}
N 1920 -110 1920 -90 {lab=vss}
N 1920 -140 2040 -140 {lab=vss}
N 1920 -230 1920 -170 {lab=pull_gate}
N 1880 -260 1860 -260 {lab=pull}
N 1880 -140 1860 -140 {lab=pull}
N 1860 -260 1860 -140 {lab=pull}
N 1920 -200 2000 -200 {lab=pull_gate}
N 1860 -200 1800 -200 {lab=pull}
N 360 -290 360 -310 {lab=vdd}
N 360 -260 480 -260 {lab=vdd}
N 360 -110 360 -90 {lab=vss}
N 360 -140 480 -140 {lab=vss}
N 360 -230 360 -170 {lab=join_delayed_bar}
N 320 -260 300 -260 {lab=en_n}
N 320 -140 300 -140 {lab=en_n}
N 300 -260 300 -140 {lab=en_n}
N 300 -200 240 -200 {lab=en_n}
N 360 -200 640 -200 {lab=join_delayed_bar}
N 700 -290 700 -310 {lab=vdd}
N 700 -260 820 -260 {lab=vdd}
N 700 -110 700 -90 {lab=vss}
N 700 -140 820 -140 {lab=vss}
N 700 -230 700 -170 {lab=join_delayed}
N 660 -260 640 -260 {lab=join_delayed_bar}
N 660 -140 640 -140 {lab=join_delayed_bar}
N 640 -260 640 -140 {lab=join_delayed_bar}
N 700 -200 780 -200 {lab=join_delayed}
N 360 50 360 30 {lab=vdd}
N 360 80 480 80 {lab=vdd}
N 360 230 360 250 {lab=vss}
N 360 200 480 200 {lab=vss}
N 360 110 360 170 {lab=pull_delay_1}
N 320 80 300 80 {lab=pull_gate}
N 320 200 300 200 {lab=pull_gate}
N 300 80 300 200 {lab=pull_gate}
N 300 140 240 140 {lab=pull_gate}
N 360 140 640 140 {lab=pull_delay_1}
N 700 50 700 30 {lab=vdd}
N 700 80 820 80 {lab=vdd}
N 700 230 700 250 {lab=vss}
N 700 200 820 200 {lab=vss}
N 700 110 700 170 {lab=pull_delay_2}
N 660 80 640 80 {lab=pull_delay_1}
N 660 200 640 200 {lab=pull_delay_1}
N 640 80 640 200 {lab=pull_delay_1}
N 700 140 980 140 {lab=pull_delay_2}
N 1040 50 1040 30 {lab=vdd}
N 1040 80 1160 80 {lab=vdd}
N 1040 230 1040 250 {lab=vss}
N 1040 200 1160 200 {lab=vss}
N 1040 110 1040 170 {lab=pull_delayed}
N 1000 80 980 80 {lab=pull_delay_2}
N 1000 200 980 200 {lab=pull_delay_2}
N 980 80 980 200 {lab=pull_delay_2}
N 1040 140 1120 140 {lab=pull_delayed}
N 2720 -730 2720 -750 {lab=vbc_gate}
N 2720 -670 2720 -650 {lab=vbc_ext}
N 2720 -700 2840 -700 {lab=vss}
N 2680 -700 2640 -700 {lab=en_n}
N 2720 -470 2720 -490 {lab=vbc_gate}
N 2720 -410 2720 -390 {lab=vbc_ext}
N 2720 -440 2840 -440 {lab=vbc_gate}
N 2680 -440 2640 -440 {lab=en_p}
N 2720 -210 2720 -230 {lab=vdd}
N 2720 -150 2720 -130 {lab=vbc_gate}
N 2720 -180 2840 -180 {lab=vdd}
N 2680 -180 2640 -180 {lab=pull_gate}
N 340 490 340 470 {lab=ext_off}
N 340 550 340 570 {lab=vss}
N 560 490 560 470 {lab=ext_buf}
N 560 550 560 570 {lab=vss}
N 780 490 780 470 {lab=join}
N 780 550 780 570 {lab=vss}
N 1000 490 1000 470 {lab=en_p}
N 1000 550 1000 570 {lab=vss}
N 1220 490 1220 470 {lab=en_n}
N 1220 550 1220 570 {lab=vss}
N 1440 490 1440 470 {lab=pull}
N 1440 550 1440 570 {lab=vss}
N 1660 490 1660 470 {lab=pull_gate}
N 1660 550 1660 570 {lab=vss}
N 1880 490 1880 470 {lab=join_delayed_bar}
N 1880 550 1880 570 {lab=vss}
N 2100 490 2100 470 {lab=join_delayed}
N 2100 550 2100 570 {lab=vss}
N 2320 490 2320 470 {lab=pull_delay_1}
N 2320 550 2320 570 {lab=vss}
N 2540 490 2540 470 {lab=pull_delay_2}
N 2540 550 2540 570 {lab=vss}
N 2760 490 2760 470 {lab=pull_delayed}
N 2760 550 2760 570 {lab=vss}
N 2980 490 2980 470 {lab=nor_join_stack}
N 2980 550 2980 570 {lab=vss}
N 3200 490 3200 470 {lab=nor_pull_stack}
N 3200 550 3200 570 {lab=vss}
N 3720 -1530 3720 -1550 {lab=vdd}
N 3720 -1470 3720 -1450 {lab=clamp_released}
N 3720 -1500 3840 -1500 {lab=vdd}
N 3680 -1500 3640 -1500 {lab=clamp_on}
N 3720 -1410 3720 -1430 {lab=clamp_released}
N 3720 -1350 3720 -1330 {lab=vss}
N 3720 -1380 3840 -1380 {lab=vss}
N 3680 -1380 3640 -1380 {lab=clamp_on}
N 4020 -1530 4020 -1550 {lab=vdd}
N 4020 -1470 4020 -1450 {lab=release_delay}
N 4020 -1500 4140 -1500 {lab=vdd}
N 3980 -1500 3940 -1500 {lab=clamp_released}
N 4020 -1410 4020 -1430 {lab=release_delay}
N 4020 -1350 4020 -1330 {lab=vss}
N 4020 -1380 4140 -1380 {lab=vss}
N 3980 -1380 3940 -1380 {lab=clamp_released}
N 4320 -1530 4320 -1550 {lab=vdd}
N 4320 -1470 4320 -1450 {lab=release_delayed}
N 4320 -1500 4440 -1500 {lab=vdd}
N 4280 -1500 4240 -1500 {lab=release_delay}
N 4320 -1410 4320 -1430 {lab=release_delayed}
N 4320 -1350 4320 -1330 {lab=vss}
N 4320 -1380 4440 -1380 {lab=vss}
N 4280 -1380 4240 -1380 {lab=release_delay}
N 4620 -1530 4620 -1550 {lab=vdd}
N 4620 -1470 4620 -1450 {lab=enable_bar}
N 4620 -1500 4740 -1500 {lab=vdd}
N 4580 -1500 4540 -1500 {lab=ext_on}
N 4920 -1530 4920 -1550 {lab=vdd}
N 4920 -1470 4920 -1450 {lab=enable_bar}
N 4920 -1500 5040 -1500 {lab=vdd}
N 4880 -1500 4840 -1500 {lab=release_delayed}
N 4620 -1410 4620 -1430 {lab=enable_bar}
N 4620 -1350 4620 -1330 {lab=nand_stack}
N 4620 -1380 4740 -1380 {lab=vss}
N 4580 -1380 4540 -1380 {lab=ext_on}
N 4620 -1250 4620 -1270 {lab=nand_stack}
N 4620 -1190 4620 -1170 {lab=vss}
N 4620 -1220 4740 -1220 {lab=vss}
N 4580 -1220 4540 -1220 {lab=release_delayed}
N 5220 -1530 5220 -1550 {lab=vdd}
N 5220 -1470 5220 -1450 {lab=switch_enable}
N 5220 -1500 5340 -1500 {lab=vdd}
N 5180 -1500 5140 -1500 {lab=enable_bar}
N 5220 -1410 5220 -1430 {lab=switch_enable}
N 5220 -1350 5220 -1330 {lab=vss}
N 5220 -1380 5340 -1380 {lab=vss}
N 5180 -1380 5140 -1380 {lab=enable_bar}
N 3700 -1130 3700 -1150 {lab=clamp_released}
N 3700 -1070 3700 -1050 {lab=vss}
N 3920 -1130 3920 -1150 {lab=release_delay}
N 3920 -1070 3920 -1050 {lab=vss}
N 4140 -1130 4140 -1150 {lab=release_delayed}
N 4140 -1070 4140 -1050 {lab=vss}
N 4360 -1130 4360 -1150 {lab=nand_stack}
N 4360 -1070 4360 -1050 {lab=vss}
N 4580 -1130 4580 -1150 {lab=enable_bar}
N 4580 -1070 4580 -1050 {lab=vss}
C {devices/ipin.sym} 40 -1060 0 0 {name=p1 lab=ext_on}
C {devices/iopin.sym} 40 -1020 0 1 {name=p2 lab=vbc_ext}
C {devices/iopin.sym} 40 -980 0 1 {name=p3 lab=vbc_gate}
C {devices/opin.sym} 40 -860 0 0 {name=p6 lab=clamp_on}
C {devices/opin.sym} 40 -820 0 0 {name=p7 lab=switch_enable}
C {devices/iopin.sym} 40 -940 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -900 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 -760 0 0 {name=M1P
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
C {devices/lab_pin.sym} 360 -810 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -760 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -640 0 0 {name=M1N
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 360 -590 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -640 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -700 0 0 {name=l5 sig_type=std_logic lab=ext_on}
C {devices/lab_wire.sym} 620 -700 0 0 {name=l6 sig_type=std_logic lab=ext_off}
C {sky130_fd_pr/pfet_01v8.sym} 680 -760 0 0 {name=M2P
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
C {devices/lab_pin.sym} 700 -810 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 -640 0 0 {name=M2N
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 700 -590 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -640 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -700 0 1 {name=l11 sig_type=std_logic lab=ext_buf}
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
C {devices/lab_pin.sym} 1140 -860 0 0 {name=l14 sig_type=std_logic lab=ext_off}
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
C {devices/lab_pin.sym} 1140 -760 0 0 {name=l16 sig_type=std_logic lab=pull_delayed}
C {devices/lab_wire.sym} 1220 -810 0 0 {name=l17 sig_type=std_logic lab=nor_join_stack}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -620 0 0 {name=M3NA
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 -620 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -620 0 0 {name=l20 sig_type=std_logic lab=ext_off}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -620 0 0 {name=M3NB
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1600 -570 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -620 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -620 0 0 {name=l23 sig_type=std_logic lab=pull_delayed}
C {devices/lab_pin.sym} 1680 -690 0 1 {name=l24 sig_type=std_logic lab=join}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -760 0 0 {name=M4P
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
C {devices/lab_pin.sym} 1920 -810 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 -760 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -640 0 0 {name=M4N
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1920 -590 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 -640 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -700 0 0 {name=l29 sig_type=std_logic lab=join}
C {devices/lab_wire.sym} 2180 -700 0 0 {name=l30 sig_type=std_logic lab=en_p}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -760 0 0 {name=M5P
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
C {devices/lab_pin.sym} 2260 -810 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -760 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -640 0 0 {name=M5N
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 2260 -590 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 -640 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2340 -700 0 1 {name=l35 sig_type=std_logic lab=en_n}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -360 0 0 {name=M6PA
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
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -360 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -360 0 0 {name=l38 sig_type=std_logic lab=ext_buf}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=M6PB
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
C {devices/lab_pin.sym} 1340 -260 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -260 0 0 {name=l40 sig_type=std_logic lab=join_delayed}
C {devices/lab_wire.sym} 1220 -310 0 0 {name=l41 sig_type=std_logic lab=nor_pull_stack}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=M6NA
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 -120 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -120 0 0 {name=l44 sig_type=std_logic lab=ext_buf}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -120 0 0 {name=M6NB
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1600 -70 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l47 sig_type=std_logic lab=join_delayed}
C {devices/lab_pin.sym} 1680 -190 0 1 {name=l48 sig_type=std_logic lab=pull}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -260 0 0 {name=M7P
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
C {devices/lab_pin.sym} 1920 -310 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 -260 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -140 0 0 {name=M7N
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1920 -90 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 -140 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -200 0 1 {name=l53 sig_type=std_logic lab=pull_gate}
C {devices/lab_pin.sym} 1800 -200 0 0 {name=l54 sig_type=std_logic lab=pull}
C {sky130_fd_pr/pfet_01v8.sym} 340 -260 0 0 {name=M8P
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
C {devices/lab_pin.sym} 360 -310 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -260 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -140 0 0 {name=M8N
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
C {devices/lab_pin.sym} 360 -90 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l59 sig_type=std_logic lab=en_n}
C {devices/lab_wire.sym} 620 -200 0 0 {name=l60 sig_type=std_logic lab=join_delayed_bar}
C {sky130_fd_pr/pfet_01v8.sym} 680 -260 0 0 {name=M9P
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
C {devices/lab_pin.sym} 700 -310 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -260 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 -140 0 0 {name=M9N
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
C {devices/lab_pin.sym} 700 -90 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l65 sig_type=std_logic lab=join_delayed}
C {sky130_fd_pr/pfet_01v8.sym} 340 80 0 0 {name=M10P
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
C {devices/lab_pin.sym} 360 30 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 80 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 200 0 0 {name=M10N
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
C {devices/lab_pin.sym} 360 250 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 200 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 140 0 0 {name=l70 sig_type=std_logic lab=pull_gate}
C {devices/lab_wire.sym} 620 140 0 0 {name=l71 sig_type=std_logic lab=pull_delay_1}
C {sky130_fd_pr/pfet_01v8.sym} 680 80 0 0 {name=M11P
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
C {devices/lab_pin.sym} 700 30 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 80 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=M11N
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
C {devices/lab_pin.sym} 700 250 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 960 140 0 0 {name=l76 sig_type=std_logic lab=pull_delay_2}
C {sky130_fd_pr/pfet_01v8.sym} 1020 80 0 0 {name=M12P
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
C {devices/lab_pin.sym} 1040 30 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 80 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 0 {name=M12N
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
C {devices/lab_pin.sym} 1040 250 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 200 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 140 0 1 {name=l81 sig_type=std_logic lab=pull_delayed}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -700 0 0 {name=M13
W=1
L=0.35
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -750 0 1 {name=l82 sig_type=std_logic lab=vbc_gate}
C {devices/lab_pin.sym} 2720 -650 0 1 {name=l83 sig_type=std_logic lab=vbc_ext}
C {devices/lab_pin.sym} 2840 -700 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 -700 0 0 {name=l85 sig_type=std_logic lab=en_n}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -440 0 0 {name=M14
W=1
L=0.35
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
C {devices/lab_pin.sym} 2720 -490 0 1 {name=l86 sig_type=std_logic lab=vbc_gate}
C {devices/lab_pin.sym} 2720 -390 0 1 {name=l87 sig_type=std_logic lab=vbc_ext}
C {devices/lab_pin.sym} 2840 -440 0 1 {name=l88 sig_type=std_logic lab=vbc_gate}
C {devices/lab_pin.sym} 2640 -440 0 0 {name=l89 sig_type=std_logic lab=en_p}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -180 0 0 {name=M15
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l91 sig_type=std_logic lab=vbc_gate}
C {devices/lab_pin.sym} 2840 -180 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 -180 0 0 {name=l93 sig_type=std_logic lab=pull_gate}
C {devices/capa.sym} 340 520 0 0 {name=Cwire_ext_off
m=1
value=1f}
C {devices/lab_pin.sym} 340 470 0 1 {name=l94 sig_type=std_logic lab=ext_off}
C {devices/lab_pin.sym} 340 570 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 520 0 0 {name=Cwire_ext_buf
m=1
value=1f}
C {devices/lab_pin.sym} 560 470 0 1 {name=l96 sig_type=std_logic lab=ext_buf}
C {devices/lab_pin.sym} 560 570 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 520 0 0 {name=Cwire_join
m=1
value=1f}
C {devices/lab_pin.sym} 780 470 0 1 {name=l98 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 780 570 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 520 0 0 {name=Cwire_en_p
m=1
value=1.5f}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l100 sig_type=std_logic lab=en_p}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1220 520 0 0 {name=Cwire_en_n
m=1
value=2f}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l102 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 520 0 0 {name=Cwire_pull
m=1
value=1f}
C {devices/lab_pin.sym} 1440 470 0 1 {name=l104 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 1440 570 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1660 520 0 0 {name=Cwire_pull_gate
m=1
value=2f}
C {devices/lab_pin.sym} 1660 470 0 1 {name=l106 sig_type=std_logic lab=pull_gate}
C {devices/lab_pin.sym} 1660 570 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1880 520 0 0 {name=Cwire_join_delayed_bar
m=1
value=1f}
C {devices/lab_pin.sym} 1880 470 0 1 {name=l108 sig_type=std_logic lab=join_delayed_bar}
C {devices/lab_pin.sym} 1880 570 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2100 520 0 0 {name=Cwire_join_delayed
m=1
value=1.5f}
C {devices/lab_pin.sym} 2100 470 0 1 {name=l110 sig_type=std_logic lab=join_delayed}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2320 520 0 0 {name=Cwire_pull_delay_1
m=1
value=1f}
C {devices/lab_pin.sym} 2320 470 0 1 {name=l112 sig_type=std_logic lab=pull_delay_1}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2540 520 0 0 {name=Cwire_pull_delay_2
m=1
value=1f}
C {devices/lab_pin.sym} 2540 470 0 1 {name=l114 sig_type=std_logic lab=pull_delay_2}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2760 520 0 0 {name=Cwire_pull_delayed
m=1
value=1.5f}
C {devices/lab_pin.sym} 2760 470 0 1 {name=l116 sig_type=std_logic lab=pull_delayed}
C {devices/lab_pin.sym} 2760 570 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2980 520 0 0 {name=Cwire_nor_join_stack
m=1
value=0.5f}
C {devices/lab_pin.sym} 2980 470 0 1 {name=l118 sig_type=std_logic lab=nor_join_stack}
C {devices/lab_pin.sym} 2980 570 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3200 520 0 0 {name=Cwire_nor_pull_stack
m=1
value=0.5f}
C {devices/lab_pin.sym} 3200 470 0 1 {name=l120 sig_type=std_logic lab=nor_pull_stack}
C {devices/lab_pin.sym} 3200 570 0 1 {name=l121 sig_type=std_logic lab=vss}
T {M16 clamp driver, W 0.84 / 0.42 um, L 0.15 um. It drives
the 48 clamp gates of the extension cells (about 0.2 pF)
in about 1 ns, well inside the break-before-make delay.} 3000 -1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -1000 0 0 {name=M16P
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
C {sky130_fd_pr/nfet_01v8.sym} 3400 -880 0 0 {name=M16N
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 3380 -1000 0 0 {name=l200 sig_type=std_logic lab=ext_on}
C {devices/lab_pin.sym} 3380 -880 0 0 {name=l201 sig_type=std_logic lab=ext_on}
C {devices/lab_pin.sym} 3420 -1030 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -1000 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -970 0 1 {name=l204 sig_type=std_logic lab=clamp_on}
C {devices/lab_pin.sym} 3420 -910 0 1 {name=l205 sig_type=std_logic lab=clamp_on}
C {devices/lab_pin.sym} 3420 -850 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 -880 0 1 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -1500 0 0 {name=M17P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -1550 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 -1450 0 1 {name=l302 sig_type=std_logic lab=clamp_released}
C {devices/lab_pin.sym} 3840 -1500 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3640 -1500 0 0 {name=l304 sig_type=std_logic lab=clamp_on}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -1380 0 0 {name=M17N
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
C {devices/lab_pin.sym} 3720 -1430 0 1 {name=l305 sig_type=std_logic lab=clamp_released}
C {devices/lab_pin.sym} 3720 -1330 0 1 {name=l306 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3840 -1380 0 1 {name=l307 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3640 -1380 0 0 {name=l308 sig_type=std_logic lab=clamp_on}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -1500 0 0 {name=M18P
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
C {devices/lab_pin.sym} 4020 -1550 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 -1450 0 1 {name=l310 sig_type=std_logic lab=release_delay}
C {devices/lab_pin.sym} 4140 -1500 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3940 -1500 0 0 {name=l312 sig_type=std_logic lab=clamp_released}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -1380 0 0 {name=M18N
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
C {devices/lab_pin.sym} 4020 -1430 0 1 {name=l313 sig_type=std_logic lab=release_delay}
C {devices/lab_pin.sym} 4020 -1330 0 1 {name=l314 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4140 -1380 0 1 {name=l315 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3940 -1380 0 0 {name=l316 sig_type=std_logic lab=clamp_released}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -1500 0 0 {name=M19P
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
C {devices/lab_pin.sym} 4320 -1550 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4320 -1450 0 1 {name=l318 sig_type=std_logic lab=release_delayed}
C {devices/lab_pin.sym} 4440 -1500 0 1 {name=l319 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4240 -1500 0 0 {name=l320 sig_type=std_logic lab=release_delay}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -1380 0 0 {name=M19N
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
C {devices/lab_pin.sym} 4320 -1430 0 1 {name=l321 sig_type=std_logic lab=release_delayed}
C {devices/lab_pin.sym} 4320 -1330 0 1 {name=l322 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4440 -1380 0 1 {name=l323 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4240 -1380 0 0 {name=l324 sig_type=std_logic lab=release_delay}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -1500 0 0 {name=M20PA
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
C {devices/lab_pin.sym} 4620 -1550 0 1 {name=l325 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4620 -1450 0 1 {name=l326 sig_type=std_logic lab=enable_bar}
C {devices/lab_pin.sym} 4740 -1500 0 1 {name=l327 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4540 -1500 0 0 {name=l328 sig_type=std_logic lab=ext_on}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -1500 0 0 {name=M20PB
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 4920 -1550 0 1 {name=l329 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4920 -1450 0 1 {name=l330 sig_type=std_logic lab=enable_bar}
C {devices/lab_pin.sym} 5040 -1500 0 1 {name=l331 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4840 -1500 0 0 {name=l332 sig_type=std_logic lab=release_delayed}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -1380 0 0 {name=M20NA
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4620 -1430 0 1 {name=l333 sig_type=std_logic lab=enable_bar}
C {devices/lab_pin.sym} 4620 -1330 0 1 {name=l334 sig_type=std_logic lab=nand_stack}
C {devices/lab_pin.sym} 4740 -1380 0 1 {name=l335 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4540 -1380 0 0 {name=l336 sig_type=std_logic lab=ext_on}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -1220 0 0 {name=M20NB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4620 -1270 0 1 {name=l337 sig_type=std_logic lab=nand_stack}
C {devices/lab_pin.sym} 4620 -1170 0 1 {name=l338 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4740 -1220 0 1 {name=l339 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4540 -1220 0 0 {name=l340 sig_type=std_logic lab=release_delayed}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -1500 0 0 {name=M21P
W=2
L=0.15
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5220 -1550 0 1 {name=l341 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5220 -1450 0 1 {name=l342 sig_type=std_logic lab=switch_enable}
C {devices/lab_pin.sym} 5340 -1500 0 1 {name=l343 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5140 -1500 0 0 {name=l344 sig_type=std_logic lab=enable_bar}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -1380 0 0 {name=M21N
W=15.6
L=0.15
nf=1
mult=1
ad=4.524
as=4.524
pd=31.78
ps=31.78
nrd=0.0186
nrs=0.0186
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5220 -1430 0 1 {name=l345 sig_type=std_logic lab=switch_enable}
C {devices/lab_pin.sym} 5220 -1330 0 1 {name=l346 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5340 -1380 0 1 {name=l347 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5140 -1380 0 0 {name=l348 sig_type=std_logic lab=enable_bar}
C {devices/capa.sym} 3700 -1100 0 0 {name=Cwire_clamp_released
m=1
value=1f}
C {devices/lab_pin.sym} 3700 -1150 0 1 {name=l349 sig_type=std_logic lab=clamp_released}
C {devices/lab_pin.sym} 3700 -1050 0 1 {name=l350 sig_type=std_logic lab=vss}
T {wire load
10 um} 3720 -1030 0 0 0.25 0.25 {}
C {devices/capa.sym} 3920 -1100 0 0 {name=Cwire_release_delay
m=1
value=1f}
C {devices/lab_pin.sym} 3920 -1150 0 1 {name=l351 sig_type=std_logic lab=release_delay}
C {devices/lab_pin.sym} 3920 -1050 0 1 {name=l352 sig_type=std_logic lab=vss}
T {wire load
10 um} 3940 -1030 0 0 0.25 0.25 {}
C {devices/capa.sym} 4140 -1100 0 0 {name=Cwire_release_delayed
m=1
value=1.5f}
C {devices/lab_pin.sym} 4140 -1150 0 1 {name=l353 sig_type=std_logic lab=release_delayed}
C {devices/lab_pin.sym} 4140 -1050 0 1 {name=l354 sig_type=std_logic lab=vss}
T {wire load
15 um} 4160 -1030 0 0 0.25 0.25 {}
C {devices/capa.sym} 4360 -1100 0 0 {name=Cwire_nand_stack
m=1
value=0.5f}
C {devices/lab_pin.sym} 4360 -1150 0 1 {name=l355 sig_type=std_logic lab=nand_stack}
C {devices/lab_pin.sym} 4360 -1050 0 1 {name=l356 sig_type=std_logic lab=vss}
T {wire load
5 um} 4380 -1030 0 0 0.25 0.25 {}
C {devices/capa.sym} 4580 -1100 0 0 {name=Cwire_enable_bar
m=1
value=1.5f}
C {devices/lab_pin.sym} 4580 -1150 0 1 {name=l357 sig_type=std_logic lab=enable_bar}
C {devices/lab_pin.sym} 4580 -1050 0 1 {name=l358 sig_type=std_logic lab=vss}
T {wire load
15 um} 4600 -1030 0 0 0.25 0.25 {}
T {switch_enable releases the drivers of the extension cells. It falls
with ext_on through M20PA and M21N, so the switches are off before
clamp_on reaches 0.2 V. It rises only after clamp_on has fallen below
the low threshold of M17 and through the delay of M18 and M19, so no
switch turns on into a node that a clamp still holds.
M21N W 15.6 um, the NMOS of a kit inv_24, pulls the 48 driver enables
(about 0.8 pF with wire) below 0.2 V within 0.4 ns of ext_on, and
M20PA of W 4 um lifts its gate fast. M21P and the stack only set the slow rise.
M17P is long and weak to put the release threshold near 0.5 V.} 3600 -1900 0 0 0.25 0.25 {}
