* ragscale top level

.subckt ragscale vdd vss iref clk rst_n mode code_0 code_1
+ code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 outp outn

* decoder and output register
xlogic clk rst_n mode code_0 code_1 code_2 code_3 code_4 code_5
+ code_6 code_7 code_8 code_9 unary_on_0 unary_on_1 unary_on_2 unary_on_3 unary_on_4 unary_on_5
+ unary_on_6 unary_on_7 unary_on_8 unary_on_9 unary_on_10 unary_on_11 unary_on_12 unary_on_13 unary_on_14 unary_on_15
+ unary_on_16 unary_on_17 unary_on_18 unary_on_19 unary_on_20 unary_on_21 unary_on_22 unary_on_23 unary_on_24 unary_on_25
+ unary_on_26 unary_on_27 unary_on_28 unary_on_29 unary_on_30 unary_on_31 unary_on_32 unary_on_33 unary_on_34 unary_on_35
+ unary_on_36 unary_on_37 unary_on_38 unary_on_39 unary_on_40 unary_on_41 unary_on_42 unary_on_43 unary_on_44 unary_on_45
+ unary_on_46 unary_on_47 unary_on_48 unary_on_49 unary_on_50 unary_on_51 unary_on_52 unary_on_53 unary_on_54 unary_on_55
+ unary_on_56 unary_on_57 unary_on_58 unary_on_59 unary_on_60 unary_on_61 unary_on_62 binary_on_0 binary_on_1 binary_on_2
+ binary_on_3 ext_on vdd vss ragscale_logic

* bias, matrix, drivers and switches
xcore iref ext_on unary_on_0 unary_on_1 unary_on_2 unary_on_3 unary_on_4 unary_on_5 unary_on_6
+ unary_on_7 unary_on_8 unary_on_9 unary_on_10 unary_on_11 unary_on_12 unary_on_13 unary_on_14 unary_on_15 unary_on_16
+ unary_on_17 unary_on_18 unary_on_19 unary_on_20 unary_on_21 unary_on_22 unary_on_23 unary_on_24 unary_on_25 unary_on_26
+ unary_on_27 unary_on_28 unary_on_29 unary_on_30 unary_on_31 unary_on_32 unary_on_33 unary_on_34 unary_on_35 unary_on_36
+ unary_on_37 unary_on_38 unary_on_39 unary_on_40 unary_on_41 unary_on_42 unary_on_43 unary_on_44 unary_on_45 unary_on_46
+ unary_on_47 unary_on_48 unary_on_49 unary_on_50 unary_on_51 unary_on_52 unary_on_53 unary_on_54 unary_on_55 unary_on_56
+ unary_on_57 unary_on_58 unary_on_59 unary_on_60 unary_on_61 unary_on_62 binary_on_0 binary_on_1 binary_on_2 binary_on_3
+ outp outn vdd vss ragscale_core

* terminations
xterm_p outp vss ragscale_term
xterm_n outn vss ragscale_term
.ends ragscale
