* ragscale_matrix, extracted by Magic
.subckt ragscale_matrix cell_0 cell_1 bin_1 vbc_core vbc_gate vbp
+ vdd
X0 xs_0_0_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=7.2
X1 cell_0 vbc_core xs_0_0_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1.2
X2 xs_0_1_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=7.2
X3 cell_1 vbc_gate xs_0_1_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1.2
X4 xs_0_2_tail4 vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=7.2
X5 bin_1 vbc_core xs_0_2_tail4 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1.2
Cw0 cell_0 vbp 1.5e-15
Cw1 vbp cell_1 1.0f
Cw2 bin_1 vbp 0.5e-15
Cw3 vbc_core vbc_gate 8e-15
Cw4 vbc_gate vbc_core 4e-15
Cw5 vbp vdd 2.0e-12
Cw6 cell_0 untied_substrate 3e-17
Cw7 xs_0_0_tail vbp 2.5e-16
Cw8 cell_0 net_9_8_7_m3 4e-15
Cw9 net_9_8_7_m3 vbp 3e-15
Cw10 vdd net_9_8_7_m3 1e-15
Rfloat0 net_9_8_7_m3 0 1e15
Rfloat1 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends ragscale_matrix
