* ragscale matrix parts

* unary slot, 16 units under one cascode
.subckt ragscale_slot out cg vbp vdd
xu0 tail vbp vdd ragscale_unit
xu1 tail vbp vdd ragscale_unit
xu2 tail vbp vdd ragscale_unit
xu3 tail vbp vdd ragscale_unit
xu4 tail vbp vdd ragscale_unit
xu5 tail vbp vdd ragscale_unit
xu6 tail vbp vdd ragscale_unit
xu7 tail vbp vdd ragscale_unit
xu8 tail vbp vdd ragscale_unit
xu9 tail vbp vdd ragscale_unit
xu10 tail vbp vdd ragscale_unit
xu11 tail vbp vdd ragscale_unit
xu12 tail vbp vdd ragscale_unit
xu13 tail vbp vdd ragscale_unit
xu14 tail vbp vdd ragscale_unit
xu15 tail vbp vdd ragscale_unit
* lvt cascode, W/L 4/1.2: 4 uA with at least 286 mV of Vsd - Vdsat at ss, 1.7 V, 0 C and outp 0.8 V (headroom bench)
xcas out cg tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.ends ragscale_slot

* binary slot, 8, 4, 2 and 1 units each under its own cascode, one dummy
.subckt ragscale_binary_slot out1 out2 out4 out8 cg vbp vdd
xu8_0 tail8 vbp vdd ragscale_unit
xu8_1 tail8 vbp vdd ragscale_unit
xu8_2 tail8 vbp vdd ragscale_unit
xu8_3 tail8 vbp vdd ragscale_unit
xu8_4 tail8 vbp vdd ragscale_unit
xu8_5 tail8 vbp vdd ragscale_unit
xu8_6 tail8 vbp vdd ragscale_unit
xu8_7 tail8 vbp vdd ragscale_unit
xu4_0 tail4 vbp vdd ragscale_unit
xu4_1 tail4 vbp vdd ragscale_unit
xu4_2 tail4 vbp vdd ragscale_unit
xu4_3 tail4 vbp vdd ragscale_unit
xu2_0 tail2 vbp vdd ragscale_unit
xu2_1 tail2 vbp vdd ragscale_unit
xu1_0 tail1 vbp vdd ragscale_unit
xdummy vdd vdd vdd ragscale_unit
* lvt cascodes, W/L 4/1.2 as in a unary slot. At 2 to 0.25 uA each runs at a lower Vsg, so
* its unit drains sit 57 to 174 mV below a unary slot's at tt and the weights carry 0.12 to
* 0.26 % above their share, about 0.025 LSB at code 15 (matrix bench, extracted array).
xcas8 out8 cg tail8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xcas4 out4 cg tail4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xcas2 out2 cg tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xcas1 out1 cg tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.ends ragscale_binary_slot

* one row of the dummy ring, 66 units with every terminal on vdd
.subckt ragscale_dummy_row vdd
xd0 vdd vdd vdd ragscale_unit
xd1 vdd vdd vdd ragscale_unit
xd2 vdd vdd vdd ragscale_unit
xd3 vdd vdd vdd ragscale_unit
xd4 vdd vdd vdd ragscale_unit
xd5 vdd vdd vdd ragscale_unit
xd6 vdd vdd vdd ragscale_unit
xd7 vdd vdd vdd ragscale_unit
xd8 vdd vdd vdd ragscale_unit
xd9 vdd vdd vdd ragscale_unit
xd10 vdd vdd vdd ragscale_unit
xd11 vdd vdd vdd ragscale_unit
xd12 vdd vdd vdd ragscale_unit
xd13 vdd vdd vdd ragscale_unit
xd14 vdd vdd vdd ragscale_unit
xd15 vdd vdd vdd ragscale_unit
xd16 vdd vdd vdd ragscale_unit
xd17 vdd vdd vdd ragscale_unit
xd18 vdd vdd vdd ragscale_unit
xd19 vdd vdd vdd ragscale_unit
xd20 vdd vdd vdd ragscale_unit
xd21 vdd vdd vdd ragscale_unit
xd22 vdd vdd vdd ragscale_unit
xd23 vdd vdd vdd ragscale_unit
xd24 vdd vdd vdd ragscale_unit
xd25 vdd vdd vdd ragscale_unit
xd26 vdd vdd vdd ragscale_unit
xd27 vdd vdd vdd ragscale_unit
xd28 vdd vdd vdd ragscale_unit
xd29 vdd vdd vdd ragscale_unit
xd30 vdd vdd vdd ragscale_unit
xd31 vdd vdd vdd ragscale_unit
xd32 vdd vdd vdd ragscale_unit
xd33 vdd vdd vdd ragscale_unit
xd34 vdd vdd vdd ragscale_unit
xd35 vdd vdd vdd ragscale_unit
xd36 vdd vdd vdd ragscale_unit
xd37 vdd vdd vdd ragscale_unit
xd38 vdd vdd vdd ragscale_unit
xd39 vdd vdd vdd ragscale_unit
xd40 vdd vdd vdd ragscale_unit
xd41 vdd vdd vdd ragscale_unit
xd42 vdd vdd vdd ragscale_unit
xd43 vdd vdd vdd ragscale_unit
xd44 vdd vdd vdd ragscale_unit
xd45 vdd vdd vdd ragscale_unit
xd46 vdd vdd vdd ragscale_unit
xd47 vdd vdd vdd ragscale_unit
xd48 vdd vdd vdd ragscale_unit
xd49 vdd vdd vdd ragscale_unit
xd50 vdd vdd vdd ragscale_unit
xd51 vdd vdd vdd ragscale_unit
xd52 vdd vdd vdd ragscale_unit
xd53 vdd vdd vdd ragscale_unit
xd54 vdd vdd vdd ragscale_unit
xd55 vdd vdd vdd ragscale_unit
xd56 vdd vdd vdd ragscale_unit
xd57 vdd vdd vdd ragscale_unit
xd58 vdd vdd vdd ragscale_unit
xd59 vdd vdd vdd ragscale_unit
xd60 vdd vdd vdd ragscale_unit
xd61 vdd vdd vdd ragscale_unit
xd62 vdd vdd vdd ragscale_unit
xd63 vdd vdd vdd ragscale_unit
xd64 vdd vdd vdd ragscale_unit
xd65 vdd vdd vdd ragscale_unit
.ends ragscale_dummy_row

* one side of the dummy ring, 16 units
.subckt ragscale_dummy_side vdd
xd0 vdd vdd vdd ragscale_unit
xd1 vdd vdd vdd ragscale_unit
xd2 vdd vdd vdd ragscale_unit
xd3 vdd vdd vdd ragscale_unit
xd4 vdd vdd vdd ragscale_unit
xd5 vdd vdd vdd ragscale_unit
xd6 vdd vdd vdd ragscale_unit
xd7 vdd vdd vdd ragscale_unit
xd8 vdd vdd vdd ragscale_unit
xd9 vdd vdd vdd ragscale_unit
xd10 vdd vdd vdd ragscale_unit
xd11 vdd vdd vdd ragscale_unit
xd12 vdd vdd vdd ragscale_unit
xd13 vdd vdd vdd ragscale_unit
xd14 vdd vdd vdd ragscale_unit
xd15 vdd vdd vdd ragscale_unit
.ends ragscale_dummy_side
