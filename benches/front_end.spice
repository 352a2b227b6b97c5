* front-end input load

* 3 pF input capacitance of the front end, kit MIM of 38.6 um square
.subckt front_end_load in vss
xcap in vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 mf=1
.ends front_end_load
