* ragscale power-up, 10-bit full scale from a supply ramp
.include ../build/spice/ragscale_core.spice
.include front_end.spice

* supply and reference, ramped from 0 in 10 us
* The reference rises with the supply, as a real one does. A fixed 250 nA into
* an unpowered bias would put iref at kilovolts in the operating point.
vdd vdd 0 pwl(0 0 10u {vdd})
iref_source vdd iref pwl(0 0 10u 250n)
* A 100 GOhm source keeps the reference's own error near 0.005 %.
rref_source vdd iref 100G

* core
xcore iref ext_on
+ unary_on_0 unary_on_1 unary_on_2 unary_on_3 unary_on_4 unary_on_5 unary_on_6 unary_on_7 unary_on_8 unary_on_9
+ unary_on_10 unary_on_11 unary_on_12 unary_on_13 unary_on_14 unary_on_15 unary_on_16 unary_on_17 unary_on_18 unary_on_19
+ unary_on_20 unary_on_21 unary_on_22 unary_on_23 unary_on_24 unary_on_25 unary_on_26 unary_on_27 unary_on_28 unary_on_29
+ unary_on_30 unary_on_31 unary_on_32 unary_on_33 unary_on_34 unary_on_35 unary_on_36 unary_on_37 unary_on_38 unary_on_39
+ unary_on_40 unary_on_41 unary_on_42 unary_on_43 unary_on_44 unary_on_45 unary_on_46 unary_on_47 unary_on_48 unary_on_49
+ unary_on_50 unary_on_51 unary_on_52 unary_on_53 unary_on_54 unary_on_55 unary_on_56 unary_on_57 unary_on_58 unary_on_59
+ unary_on_60 unary_on_61 unary_on_62 binary_on_0 binary_on_1 binary_on_2 binary_on_3 outp outn vdd
+ 0 ragscale_core

* terminations and front-end loads
xterm_p outp 0 ragscale_term
xterm_n outn 0 ragscale_term
xload_p outp 0 front_end_load
xload_n outn 0 front_end_load

* register outputs at 10-bit full scale, through 1 kOhm each
* The logic is left out. Its register holds full-scale code from its first
* clock after reset, a few ns against the bias's hundreds of us, and the kit
* cells would bring the run from the core's memory to the whole circuit's.
* The drive level rises with the supply, so no input ever sits above vdd.
vdrive drive 0 pwl(0 0 10u {vdd})
rext drive ext_on 1k
runary_0 drive unary_on_0 1k
runary_1 drive unary_on_1 1k
runary_2 drive unary_on_2 1k
runary_3 drive unary_on_3 1k
runary_4 drive unary_on_4 1k
runary_5 drive unary_on_5 1k
runary_6 drive unary_on_6 1k
runary_7 drive unary_on_7 1k
runary_8 drive unary_on_8 1k
runary_9 drive unary_on_9 1k
runary_10 drive unary_on_10 1k
runary_11 drive unary_on_11 1k
runary_12 drive unary_on_12 1k
runary_13 drive unary_on_13 1k
runary_14 drive unary_on_14 1k
runary_15 drive unary_on_15 1k
runary_16 drive unary_on_16 1k
runary_17 drive unary_on_17 1k
runary_18 drive unary_on_18 1k
runary_19 drive unary_on_19 1k
runary_20 drive unary_on_20 1k
runary_21 drive unary_on_21 1k
runary_22 drive unary_on_22 1k
runary_23 drive unary_on_23 1k
runary_24 drive unary_on_24 1k
runary_25 drive unary_on_25 1k
runary_26 drive unary_on_26 1k
runary_27 drive unary_on_27 1k
runary_28 drive unary_on_28 1k
runary_29 drive unary_on_29 1k
runary_30 drive unary_on_30 1k
runary_31 drive unary_on_31 1k
runary_32 drive unary_on_32 1k
runary_33 drive unary_on_33 1k
runary_34 drive unary_on_34 1k
runary_35 drive unary_on_35 1k
runary_36 drive unary_on_36 1k
runary_37 drive unary_on_37 1k
runary_38 drive unary_on_38 1k
runary_39 drive unary_on_39 1k
runary_40 drive unary_on_40 1k
runary_41 drive unary_on_41 1k
runary_42 drive unary_on_42 1k
runary_43 drive unary_on_43 1k
runary_44 drive unary_on_44 1k
runary_45 drive unary_on_45 1k
runary_46 drive unary_on_46 1k
runary_47 drive unary_on_47 1k
runary_48 drive unary_on_48 1k
runary_49 drive unary_on_49 1k
runary_50 drive unary_on_50 1k
runary_51 drive unary_on_51 1k
runary_52 drive unary_on_52 1k
runary_53 drive unary_on_53 1k
runary_54 drive unary_on_54 1k
runary_55 drive unary_on_55 1k
runary_56 drive unary_on_56 1k
runary_57 drive unary_on_57 1k
runary_58 drive unary_on_58 1k
runary_59 drive unary_on_59 1k
runary_60 drive unary_on_60 1k
runary_61 drive unary_on_61 1k
runary_62 drive unary_on_62 1k
rbinary_0 drive binary_on_0 1k
rbinary_1 drive binary_on_1 1k
rbinary_2 drive binary_on_2 1k
rbinary_3 drive binary_on_3 1k

.control
set num_threads=1
option method=gear
option klu
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vdd) v(iref) v(xcore.vbp) v(xcore.vbc_core)

* supply ramp and settling
tran 100n 2m 0 2u
wrdata powerup.txt v(outp) v(outn) v(vdd) v(iref) v(xcore.vbp) v(xcore.vbc_core)
quit
.endc
.end
