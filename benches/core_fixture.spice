* core testbench fixture

* The core with its supply, reference and DC inputs. A deck sets the unary count
* (vnunary), the binary code (vbincode) and the mode (vext), and adds its own outputs.
.include ../build/spice/ragscale_core.spice
.include front_end.spice

* supply and reference
vdd vdd 0 {vdd}
* The reference comes from a 100 GOhm source, so its own error stays near 0.005 %,
* well inside the 0.05 % of gain that the whole-circuit error allows at full scale.
iref_source vdd iref 250n
rref_source vdd iref 100G

* core
xcore iref ext_on unary_on_0 unary_on_1 unary_on_2 unary_on_3 unary_on_4 unary_on_5 unary_on_6
+ unary_on_7 unary_on_8 unary_on_9 unary_on_10 unary_on_11 unary_on_12 unary_on_13 unary_on_14 unary_on_15 unary_on_16
+ unary_on_17 unary_on_18 unary_on_19 unary_on_20 unary_on_21 unary_on_22 unary_on_23 unary_on_24 unary_on_25 unary_on_26
+ unary_on_27 unary_on_28 unary_on_29 unary_on_30 unary_on_31 unary_on_32 unary_on_33 unary_on_34 unary_on_35 unary_on_36
+ unary_on_37 unary_on_38 unary_on_39 unary_on_40 unary_on_41 unary_on_42 unary_on_43 unary_on_44 unary_on_45 unary_on_46
+ unary_on_47 unary_on_48 unary_on_49 unary_on_50 unary_on_51 unary_on_52 unary_on_53 unary_on_54 unary_on_55 unary_on_56
+ unary_on_57 unary_on_58 unary_on_59 unary_on_60 unary_on_61 unary_on_62 binary_on_0 binary_on_1 binary_on_2 binary_on_3
+ outp_core outn_core vdd 0 ragscale_core

* output current probes
vmeas_p outp_core outp 0
vmeas_n outn_core outn 0

* settings
vnunary nunary 0 63
vbincode bincode 0 15
vext ext_source 0 {vdd}
rext ext_source ext_on 1k

* register outputs, through 1 kOhm each
bunary_0 unary_source_0 0 V = {vdd} * u(v(nunary) - 0 - 0.5)
runary_0 unary_source_0 unary_on_0 1k
bunary_1 unary_source_1 0 V = {vdd} * u(v(nunary) - 1 - 0.5)
runary_1 unary_source_1 unary_on_1 1k
bunary_2 unary_source_2 0 V = {vdd} * u(v(nunary) - 2 - 0.5)
runary_2 unary_source_2 unary_on_2 1k
bunary_3 unary_source_3 0 V = {vdd} * u(v(nunary) - 3 - 0.5)
runary_3 unary_source_3 unary_on_3 1k
bunary_4 unary_source_4 0 V = {vdd} * u(v(nunary) - 4 - 0.5)
runary_4 unary_source_4 unary_on_4 1k
bunary_5 unary_source_5 0 V = {vdd} * u(v(nunary) - 5 - 0.5)
runary_5 unary_source_5 unary_on_5 1k
bunary_6 unary_source_6 0 V = {vdd} * u(v(nunary) - 6 - 0.5)
runary_6 unary_source_6 unary_on_6 1k
bunary_7 unary_source_7 0 V = {vdd} * u(v(nunary) - 7 - 0.5)
runary_7 unary_source_7 unary_on_7 1k
bunary_8 unary_source_8 0 V = {vdd} * u(v(nunary) - 8 - 0.5)
runary_8 unary_source_8 unary_on_8 1k
bunary_9 unary_source_9 0 V = {vdd} * u(v(nunary) - 9 - 0.5)
runary_9 unary_source_9 unary_on_9 1k
bunary_10 unary_source_10 0 V = {vdd} * u(v(nunary) - 10 - 0.5)
runary_10 unary_source_10 unary_on_10 1k
bunary_11 unary_source_11 0 V = {vdd} * u(v(nunary) - 11 - 0.5)
runary_11 unary_source_11 unary_on_11 1k
bunary_12 unary_source_12 0 V = {vdd} * u(v(nunary) - 12 - 0.5)
runary_12 unary_source_12 unary_on_12 1k
bunary_13 unary_source_13 0 V = {vdd} * u(v(nunary) - 13 - 0.5)
runary_13 unary_source_13 unary_on_13 1k
bunary_14 unary_source_14 0 V = {vdd} * u(v(nunary) - 14 - 0.5)
runary_14 unary_source_14 unary_on_14 1k
bunary_15 unary_source_15 0 V = {vdd} * u(v(nunary) - 15 - 0.5)
runary_15 unary_source_15 unary_on_15 1k
bunary_16 unary_source_16 0 V = {vdd} * u(v(nunary) - 16 - 0.5)
runary_16 unary_source_16 unary_on_16 1k
bunary_17 unary_source_17 0 V = {vdd} * u(v(nunary) - 17 - 0.5)
runary_17 unary_source_17 unary_on_17 1k
bunary_18 unary_source_18 0 V = {vdd} * u(v(nunary) - 18 - 0.5)
runary_18 unary_source_18 unary_on_18 1k
bunary_19 unary_source_19 0 V = {vdd} * u(v(nunary) - 19 - 0.5)
runary_19 unary_source_19 unary_on_19 1k
bunary_20 unary_source_20 0 V = {vdd} * u(v(nunary) - 20 - 0.5)
runary_20 unary_source_20 unary_on_20 1k
bunary_21 unary_source_21 0 V = {vdd} * u(v(nunary) - 21 - 0.5)
runary_21 unary_source_21 unary_on_21 1k
bunary_22 unary_source_22 0 V = {vdd} * u(v(nunary) - 22 - 0.5)
runary_22 unary_source_22 unary_on_22 1k
bunary_23 unary_source_23 0 V = {vdd} * u(v(nunary) - 23 - 0.5)
runary_23 unary_source_23 unary_on_23 1k
bunary_24 unary_source_24 0 V = {vdd} * u(v(nunary) - 24 - 0.5)
runary_24 unary_source_24 unary_on_24 1k
bunary_25 unary_source_25 0 V = {vdd} * u(v(nunary) - 25 - 0.5)
runary_25 unary_source_25 unary_on_25 1k
bunary_26 unary_source_26 0 V = {vdd} * u(v(nunary) - 26 - 0.5)
runary_26 unary_source_26 unary_on_26 1k
bunary_27 unary_source_27 0 V = {vdd} * u(v(nunary) - 27 - 0.5)
runary_27 unary_source_27 unary_on_27 1k
bunary_28 unary_source_28 0 V = {vdd} * u(v(nunary) - 28 - 0.5)
runary_28 unary_source_28 unary_on_28 1k
bunary_29 unary_source_29 0 V = {vdd} * u(v(nunary) - 29 - 0.5)
runary_29 unary_source_29 unary_on_29 1k
bunary_30 unary_source_30 0 V = {vdd} * u(v(nunary) - 30 - 0.5)
runary_30 unary_source_30 unary_on_30 1k
bunary_31 unary_source_31 0 V = {vdd} * u(v(nunary) - 31 - 0.5)
runary_31 unary_source_31 unary_on_31 1k
bunary_32 unary_source_32 0 V = {vdd} * u(v(nunary) - 32 - 0.5)
runary_32 unary_source_32 unary_on_32 1k
bunary_33 unary_source_33 0 V = {vdd} * u(v(nunary) - 33 - 0.5)
runary_33 unary_source_33 unary_on_33 1k
bunary_34 unary_source_34 0 V = {vdd} * u(v(nunary) - 34 - 0.5)
runary_34 unary_source_34 unary_on_34 1k
bunary_35 unary_source_35 0 V = {vdd} * u(v(nunary) - 35 - 0.5)
runary_35 unary_source_35 unary_on_35 1k
bunary_36 unary_source_36 0 V = {vdd} * u(v(nunary) - 36 - 0.5)
runary_36 unary_source_36 unary_on_36 1k
bunary_37 unary_source_37 0 V = {vdd} * u(v(nunary) - 37 - 0.5)
runary_37 unary_source_37 unary_on_37 1k
bunary_38 unary_source_38 0 V = {vdd} * u(v(nunary) - 38 - 0.5)
runary_38 unary_source_38 unary_on_38 1k
bunary_39 unary_source_39 0 V = {vdd} * u(v(nunary) - 39 - 0.5)
runary_39 unary_source_39 unary_on_39 1k
bunary_40 unary_source_40 0 V = {vdd} * u(v(nunary) - 40 - 0.5)
runary_40 unary_source_40 unary_on_40 1k
bunary_41 unary_source_41 0 V = {vdd} * u(v(nunary) - 41 - 0.5)
runary_41 unary_source_41 unary_on_41 1k
bunary_42 unary_source_42 0 V = {vdd} * u(v(nunary) - 42 - 0.5)
runary_42 unary_source_42 unary_on_42 1k
bunary_43 unary_source_43 0 V = {vdd} * u(v(nunary) - 43 - 0.5)
runary_43 unary_source_43 unary_on_43 1k
bunary_44 unary_source_44 0 V = {vdd} * u(v(nunary) - 44 - 0.5)
runary_44 unary_source_44 unary_on_44 1k
bunary_45 unary_source_45 0 V = {vdd} * u(v(nunary) - 45 - 0.5)
runary_45 unary_source_45 unary_on_45 1k
bunary_46 unary_source_46 0 V = {vdd} * u(v(nunary) - 46 - 0.5)
runary_46 unary_source_46 unary_on_46 1k
bunary_47 unary_source_47 0 V = {vdd} * u(v(nunary) - 47 - 0.5)
runary_47 unary_source_47 unary_on_47 1k
bunary_48 unary_source_48 0 V = {vdd} * u(v(nunary) - 48 - 0.5)
runary_48 unary_source_48 unary_on_48 1k
bunary_49 unary_source_49 0 V = {vdd} * u(v(nunary) - 49 - 0.5)
runary_49 unary_source_49 unary_on_49 1k
bunary_50 unary_source_50 0 V = {vdd} * u(v(nunary) - 50 - 0.5)
runary_50 unary_source_50 unary_on_50 1k
bunary_51 unary_source_51 0 V = {vdd} * u(v(nunary) - 51 - 0.5)
runary_51 unary_source_51 unary_on_51 1k
bunary_52 unary_source_52 0 V = {vdd} * u(v(nunary) - 52 - 0.5)
runary_52 unary_source_52 unary_on_52 1k
bunary_53 unary_source_53 0 V = {vdd} * u(v(nunary) - 53 - 0.5)
runary_53 unary_source_53 unary_on_53 1k
bunary_54 unary_source_54 0 V = {vdd} * u(v(nunary) - 54 - 0.5)
runary_54 unary_source_54 unary_on_54 1k
bunary_55 unary_source_55 0 V = {vdd} * u(v(nunary) - 55 - 0.5)
runary_55 unary_source_55 unary_on_55 1k
bunary_56 unary_source_56 0 V = {vdd} * u(v(nunary) - 56 - 0.5)
runary_56 unary_source_56 unary_on_56 1k
bunary_57 unary_source_57 0 V = {vdd} * u(v(nunary) - 57 - 0.5)
runary_57 unary_source_57 unary_on_57 1k
bunary_58 unary_source_58 0 V = {vdd} * u(v(nunary) - 58 - 0.5)
runary_58 unary_source_58 unary_on_58 1k
bunary_59 unary_source_59 0 V = {vdd} * u(v(nunary) - 59 - 0.5)
runary_59 unary_source_59 unary_on_59 1k
bunary_60 unary_source_60 0 V = {vdd} * u(v(nunary) - 60 - 0.5)
runary_60 unary_source_60 unary_on_60 1k
bunary_61 unary_source_61 0 V = {vdd} * u(v(nunary) - 61 - 0.5)
runary_61 unary_source_61 unary_on_61 1k
bunary_62 unary_source_62 0 V = {vdd} * u(v(nunary) - 62 - 0.5)
runary_62 unary_source_62 unary_on_62 1k
bbinary_0 binary_source_0 0 V = {vdd} * (floor((v(bincode) + 0.5) / 1) - 2 * floor((v(bincode) + 0.5) / 2))
rbinary_0 binary_source_0 binary_on_0 1k
bbinary_1 binary_source_1 0 V = {vdd} * (floor((v(bincode) + 0.5) / 2) - 2 * floor((v(bincode) + 0.5) / 4))
rbinary_1 binary_source_1 binary_on_1 1k
bbinary_2 binary_source_2 0 V = {vdd} * (floor((v(bincode) + 0.5) / 4) - 2 * floor((v(bincode) + 0.5) / 8))
rbinary_2 binary_source_2 binary_on_2 1k
bbinary_3 binary_source_3 0 V = {vdd} * (floor((v(bincode) + 0.5) / 8) - 2 * floor((v(bincode) + 0.5) / 16))
rbinary_3 binary_source_3 binary_on_3 1k
