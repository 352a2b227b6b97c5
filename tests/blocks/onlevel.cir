ragscale_onlevel rail bench
.lib @KIT_LIB@ @CORNER@
.include @NETLIST_DIR@/ragscale_unit.spice
.include @NETLIST_DIR@/ragscale_bias.spice
.include @NETLIST_DIR@/ragscale_onlevel.spice
.include @NETLIST_DIR@/ragscale_driver.spice
.include @NETLIST_DIR@/ragscale_switch.spice
.temp @TEMP@
.param supply=@VDD@

* keep the on level's own supply apart, so its current can be read
vdd vdd 0 {supply}
vdd_on vdd_on vdd 0
iref_source vdd iref 250n
rref_source vdd iref 100G
xbias iref vbp vbc_core vbc_ext vdd 0 ragscale_bias
xon vbp vbc_core vdd on_level vdd_on 0 ragscale_onlevel
cwire_on on_level 0 60f

* every driver of the core toggles together, each with its switch, a cell current and 3 fF of gate wire
vin in 0 pulse(0 {supply} 1u 200p 200p 400n 2u)
rin in d 100
vout out 0 0.8
xdriver_0 d gate_p_0 gate_n_0 on_level vdd vdd 0 ragscale_driver
cgp_0 gate_p_0 0 3f
cgn_0 gate_n_0 0 3f
xswitch_0 src_0 gate_p_0 gate_n_0 out out vdd ragscale_switch
isrc_0 0 src_0 16u
xdriver_1 d gate_p_1 gate_n_1 on_level vdd vdd 0 ragscale_driver
cgp_1 gate_p_1 0 3f
cgn_1 gate_n_1 0 3f
xswitch_1 src_1 gate_p_1 gate_n_1 out out vdd ragscale_switch
isrc_1 0 src_1 16u
xdriver_2 d gate_p_2 gate_n_2 on_level vdd vdd 0 ragscale_driver
cgp_2 gate_p_2 0 3f
cgn_2 gate_n_2 0 3f
xswitch_2 src_2 gate_p_2 gate_n_2 out out vdd ragscale_switch
isrc_2 0 src_2 16u
xdriver_3 d gate_p_3 gate_n_3 on_level vdd vdd 0 ragscale_driver
cgp_3 gate_p_3 0 3f
cgn_3 gate_n_3 0 3f
xswitch_3 src_3 gate_p_3 gate_n_3 out out vdd ragscale_switch
isrc_3 0 src_3 16u
xdriver_4 d gate_p_4 gate_n_4 on_level vdd vdd 0 ragscale_driver
cgp_4 gate_p_4 0 3f
cgn_4 gate_n_4 0 3f
xswitch_4 src_4 gate_p_4 gate_n_4 out out vdd ragscale_switch
isrc_4 0 src_4 16u
xdriver_5 d gate_p_5 gate_n_5 on_level vdd vdd 0 ragscale_driver
cgp_5 gate_p_5 0 3f
cgn_5 gate_n_5 0 3f
xswitch_5 src_5 gate_p_5 gate_n_5 out out vdd ragscale_switch
isrc_5 0 src_5 16u
xdriver_6 d gate_p_6 gate_n_6 on_level vdd vdd 0 ragscale_driver
cgp_6 gate_p_6 0 3f
cgn_6 gate_n_6 0 3f
xswitch_6 src_6 gate_p_6 gate_n_6 out out vdd ragscale_switch
isrc_6 0 src_6 16u
xdriver_7 d gate_p_7 gate_n_7 on_level vdd vdd 0 ragscale_driver
cgp_7 gate_p_7 0 3f
cgn_7 gate_n_7 0 3f
xswitch_7 src_7 gate_p_7 gate_n_7 out out vdd ragscale_switch
isrc_7 0 src_7 16u
xdriver_8 d gate_p_8 gate_n_8 on_level vdd vdd 0 ragscale_driver
cgp_8 gate_p_8 0 3f
cgn_8 gate_n_8 0 3f
xswitch_8 src_8 gate_p_8 gate_n_8 out out vdd ragscale_switch
isrc_8 0 src_8 16u
xdriver_9 d gate_p_9 gate_n_9 on_level vdd vdd 0 ragscale_driver
cgp_9 gate_p_9 0 3f
cgn_9 gate_n_9 0 3f
xswitch_9 src_9 gate_p_9 gate_n_9 out out vdd ragscale_switch
isrc_9 0 src_9 16u
xdriver_10 d gate_p_10 gate_n_10 on_level vdd vdd 0 ragscale_driver
cgp_10 gate_p_10 0 3f
cgn_10 gate_n_10 0 3f
xswitch_10 src_10 gate_p_10 gate_n_10 out out vdd ragscale_switch
isrc_10 0 src_10 16u
xdriver_11 d gate_p_11 gate_n_11 on_level vdd vdd 0 ragscale_driver
cgp_11 gate_p_11 0 3f
cgn_11 gate_n_11 0 3f
xswitch_11 src_11 gate_p_11 gate_n_11 out out vdd ragscale_switch
isrc_11 0 src_11 16u
xdriver_12 d gate_p_12 gate_n_12 on_level vdd vdd 0 ragscale_driver
cgp_12 gate_p_12 0 3f
cgn_12 gate_n_12 0 3f
xswitch_12 src_12 gate_p_12 gate_n_12 out out vdd ragscale_switch
isrc_12 0 src_12 16u
xdriver_13 d gate_p_13 gate_n_13 on_level vdd vdd 0 ragscale_driver
cgp_13 gate_p_13 0 3f
cgn_13 gate_n_13 0 3f
xswitch_13 src_13 gate_p_13 gate_n_13 out out vdd ragscale_switch
isrc_13 0 src_13 16u
xdriver_14 d gate_p_14 gate_n_14 on_level vdd vdd 0 ragscale_driver
cgp_14 gate_p_14 0 3f
cgn_14 gate_n_14 0 3f
xswitch_14 src_14 gate_p_14 gate_n_14 out out vdd ragscale_switch
isrc_14 0 src_14 16u
xdriver_15 d gate_p_15 gate_n_15 on_level vdd vdd 0 ragscale_driver
cgp_15 gate_p_15 0 3f
cgn_15 gate_n_15 0 3f
xswitch_15 src_15 gate_p_15 gate_n_15 out out vdd ragscale_switch
isrc_15 0 src_15 16u
xdriver_16 d gate_p_16 gate_n_16 on_level vdd vdd 0 ragscale_driver
cgp_16 gate_p_16 0 3f
cgn_16 gate_n_16 0 3f
xswitch_16 src_16 gate_p_16 gate_n_16 out out vdd ragscale_switch
isrc_16 0 src_16 16u
xdriver_17 d gate_p_17 gate_n_17 on_level vdd vdd 0 ragscale_driver
cgp_17 gate_p_17 0 3f
cgn_17 gate_n_17 0 3f
xswitch_17 src_17 gate_p_17 gate_n_17 out out vdd ragscale_switch
isrc_17 0 src_17 16u
xdriver_18 d gate_p_18 gate_n_18 on_level vdd vdd 0 ragscale_driver
cgp_18 gate_p_18 0 3f
cgn_18 gate_n_18 0 3f
xswitch_18 src_18 gate_p_18 gate_n_18 out out vdd ragscale_switch
isrc_18 0 src_18 16u
xdriver_19 d gate_p_19 gate_n_19 on_level vdd vdd 0 ragscale_driver
cgp_19 gate_p_19 0 3f
cgn_19 gate_n_19 0 3f
xswitch_19 src_19 gate_p_19 gate_n_19 out out vdd ragscale_switch
isrc_19 0 src_19 16u
xdriver_20 d gate_p_20 gate_n_20 on_level vdd vdd 0 ragscale_driver
cgp_20 gate_p_20 0 3f
cgn_20 gate_n_20 0 3f
xswitch_20 src_20 gate_p_20 gate_n_20 out out vdd ragscale_switch
isrc_20 0 src_20 16u
xdriver_21 d gate_p_21 gate_n_21 on_level vdd vdd 0 ragscale_driver
cgp_21 gate_p_21 0 3f
cgn_21 gate_n_21 0 3f
xswitch_21 src_21 gate_p_21 gate_n_21 out out vdd ragscale_switch
isrc_21 0 src_21 16u
xdriver_22 d gate_p_22 gate_n_22 on_level vdd vdd 0 ragscale_driver
cgp_22 gate_p_22 0 3f
cgn_22 gate_n_22 0 3f
xswitch_22 src_22 gate_p_22 gate_n_22 out out vdd ragscale_switch
isrc_22 0 src_22 16u
xdriver_23 d gate_p_23 gate_n_23 on_level vdd vdd 0 ragscale_driver
cgp_23 gate_p_23 0 3f
cgn_23 gate_n_23 0 3f
xswitch_23 src_23 gate_p_23 gate_n_23 out out vdd ragscale_switch
isrc_23 0 src_23 16u
xdriver_24 d gate_p_24 gate_n_24 on_level vdd vdd 0 ragscale_driver
cgp_24 gate_p_24 0 3f
cgn_24 gate_n_24 0 3f
xswitch_24 src_24 gate_p_24 gate_n_24 out out vdd ragscale_switch
isrc_24 0 src_24 16u
xdriver_25 d gate_p_25 gate_n_25 on_level vdd vdd 0 ragscale_driver
cgp_25 gate_p_25 0 3f
cgn_25 gate_n_25 0 3f
xswitch_25 src_25 gate_p_25 gate_n_25 out out vdd ragscale_switch
isrc_25 0 src_25 16u
xdriver_26 d gate_p_26 gate_n_26 on_level vdd vdd 0 ragscale_driver
cgp_26 gate_p_26 0 3f
cgn_26 gate_n_26 0 3f
xswitch_26 src_26 gate_p_26 gate_n_26 out out vdd ragscale_switch
isrc_26 0 src_26 16u
xdriver_27 d gate_p_27 gate_n_27 on_level vdd vdd 0 ragscale_driver
cgp_27 gate_p_27 0 3f
cgn_27 gate_n_27 0 3f
xswitch_27 src_27 gate_p_27 gate_n_27 out out vdd ragscale_switch
isrc_27 0 src_27 16u
xdriver_28 d gate_p_28 gate_n_28 on_level vdd vdd 0 ragscale_driver
cgp_28 gate_p_28 0 3f
cgn_28 gate_n_28 0 3f
xswitch_28 src_28 gate_p_28 gate_n_28 out out vdd ragscale_switch
isrc_28 0 src_28 16u
xdriver_29 d gate_p_29 gate_n_29 on_level vdd vdd 0 ragscale_driver
cgp_29 gate_p_29 0 3f
cgn_29 gate_n_29 0 3f
xswitch_29 src_29 gate_p_29 gate_n_29 out out vdd ragscale_switch
isrc_29 0 src_29 16u
xdriver_30 d gate_p_30 gate_n_30 on_level vdd vdd 0 ragscale_driver
cgp_30 gate_p_30 0 3f
cgn_30 gate_n_30 0 3f
xswitch_30 src_30 gate_p_30 gate_n_30 out out vdd ragscale_switch
isrc_30 0 src_30 16u
xdriver_31 d gate_p_31 gate_n_31 on_level vdd vdd 0 ragscale_driver
cgp_31 gate_p_31 0 3f
cgn_31 gate_n_31 0 3f
xswitch_31 src_31 gate_p_31 gate_n_31 out out vdd ragscale_switch
isrc_31 0 src_31 16u
xdriver_32 d gate_p_32 gate_n_32 on_level vdd vdd 0 ragscale_driver
cgp_32 gate_p_32 0 3f
cgn_32 gate_n_32 0 3f
xswitch_32 src_32 gate_p_32 gate_n_32 out out vdd ragscale_switch
isrc_32 0 src_32 16u
xdriver_33 d gate_p_33 gate_n_33 on_level vdd vdd 0 ragscale_driver
cgp_33 gate_p_33 0 3f
cgn_33 gate_n_33 0 3f
xswitch_33 src_33 gate_p_33 gate_n_33 out out vdd ragscale_switch
isrc_33 0 src_33 16u
xdriver_34 d gate_p_34 gate_n_34 on_level vdd vdd 0 ragscale_driver
cgp_34 gate_p_34 0 3f
cgn_34 gate_n_34 0 3f
xswitch_34 src_34 gate_p_34 gate_n_34 out out vdd ragscale_switch
isrc_34 0 src_34 16u
xdriver_35 d gate_p_35 gate_n_35 on_level vdd vdd 0 ragscale_driver
cgp_35 gate_p_35 0 3f
cgn_35 gate_n_35 0 3f
xswitch_35 src_35 gate_p_35 gate_n_35 out out vdd ragscale_switch
isrc_35 0 src_35 16u
xdriver_36 d gate_p_36 gate_n_36 on_level vdd vdd 0 ragscale_driver
cgp_36 gate_p_36 0 3f
cgn_36 gate_n_36 0 3f
xswitch_36 src_36 gate_p_36 gate_n_36 out out vdd ragscale_switch
isrc_36 0 src_36 16u
xdriver_37 d gate_p_37 gate_n_37 on_level vdd vdd 0 ragscale_driver
cgp_37 gate_p_37 0 3f
cgn_37 gate_n_37 0 3f
xswitch_37 src_37 gate_p_37 gate_n_37 out out vdd ragscale_switch
isrc_37 0 src_37 16u
xdriver_38 d gate_p_38 gate_n_38 on_level vdd vdd 0 ragscale_driver
cgp_38 gate_p_38 0 3f
cgn_38 gate_n_38 0 3f
xswitch_38 src_38 gate_p_38 gate_n_38 out out vdd ragscale_switch
isrc_38 0 src_38 16u
xdriver_39 d gate_p_39 gate_n_39 on_level vdd vdd 0 ragscale_driver
cgp_39 gate_p_39 0 3f
cgn_39 gate_n_39 0 3f
xswitch_39 src_39 gate_p_39 gate_n_39 out out vdd ragscale_switch
isrc_39 0 src_39 16u
xdriver_40 d gate_p_40 gate_n_40 on_level vdd vdd 0 ragscale_driver
cgp_40 gate_p_40 0 3f
cgn_40 gate_n_40 0 3f
xswitch_40 src_40 gate_p_40 gate_n_40 out out vdd ragscale_switch
isrc_40 0 src_40 16u
xdriver_41 d gate_p_41 gate_n_41 on_level vdd vdd 0 ragscale_driver
cgp_41 gate_p_41 0 3f
cgn_41 gate_n_41 0 3f
xswitch_41 src_41 gate_p_41 gate_n_41 out out vdd ragscale_switch
isrc_41 0 src_41 16u
xdriver_42 d gate_p_42 gate_n_42 on_level vdd vdd 0 ragscale_driver
cgp_42 gate_p_42 0 3f
cgn_42 gate_n_42 0 3f
xswitch_42 src_42 gate_p_42 gate_n_42 out out vdd ragscale_switch
isrc_42 0 src_42 16u
xdriver_43 d gate_p_43 gate_n_43 on_level vdd vdd 0 ragscale_driver
cgp_43 gate_p_43 0 3f
cgn_43 gate_n_43 0 3f
xswitch_43 src_43 gate_p_43 gate_n_43 out out vdd ragscale_switch
isrc_43 0 src_43 16u
xdriver_44 d gate_p_44 gate_n_44 on_level vdd vdd 0 ragscale_driver
cgp_44 gate_p_44 0 3f
cgn_44 gate_n_44 0 3f
xswitch_44 src_44 gate_p_44 gate_n_44 out out vdd ragscale_switch
isrc_44 0 src_44 16u
xdriver_45 d gate_p_45 gate_n_45 on_level vdd vdd 0 ragscale_driver
cgp_45 gate_p_45 0 3f
cgn_45 gate_n_45 0 3f
xswitch_45 src_45 gate_p_45 gate_n_45 out out vdd ragscale_switch
isrc_45 0 src_45 16u
xdriver_46 d gate_p_46 gate_n_46 on_level vdd vdd 0 ragscale_driver
cgp_46 gate_p_46 0 3f
cgn_46 gate_n_46 0 3f
xswitch_46 src_46 gate_p_46 gate_n_46 out out vdd ragscale_switch
isrc_46 0 src_46 16u
xdriver_47 d gate_p_47 gate_n_47 on_level vdd vdd 0 ragscale_driver
cgp_47 gate_p_47 0 3f
cgn_47 gate_n_47 0 3f
xswitch_47 src_47 gate_p_47 gate_n_47 out out vdd ragscale_switch
isrc_47 0 src_47 16u
xdriver_48 d gate_p_48 gate_n_48 on_level vdd vdd 0 ragscale_driver
cgp_48 gate_p_48 0 3f
cgn_48 gate_n_48 0 3f
xswitch_48 src_48 gate_p_48 gate_n_48 out out vdd ragscale_switch
isrc_48 0 src_48 16u
xdriver_49 d gate_p_49 gate_n_49 on_level vdd vdd 0 ragscale_driver
cgp_49 gate_p_49 0 3f
cgn_49 gate_n_49 0 3f
xswitch_49 src_49 gate_p_49 gate_n_49 out out vdd ragscale_switch
isrc_49 0 src_49 16u
xdriver_50 d gate_p_50 gate_n_50 on_level vdd vdd 0 ragscale_driver
cgp_50 gate_p_50 0 3f
cgn_50 gate_n_50 0 3f
xswitch_50 src_50 gate_p_50 gate_n_50 out out vdd ragscale_switch
isrc_50 0 src_50 16u
xdriver_51 d gate_p_51 gate_n_51 on_level vdd vdd 0 ragscale_driver
cgp_51 gate_p_51 0 3f
cgn_51 gate_n_51 0 3f
xswitch_51 src_51 gate_p_51 gate_n_51 out out vdd ragscale_switch
isrc_51 0 src_51 16u
xdriver_52 d gate_p_52 gate_n_52 on_level vdd vdd 0 ragscale_driver
cgp_52 gate_p_52 0 3f
cgn_52 gate_n_52 0 3f
xswitch_52 src_52 gate_p_52 gate_n_52 out out vdd ragscale_switch
isrc_52 0 src_52 16u
xdriver_53 d gate_p_53 gate_n_53 on_level vdd vdd 0 ragscale_driver
cgp_53 gate_p_53 0 3f
cgn_53 gate_n_53 0 3f
xswitch_53 src_53 gate_p_53 gate_n_53 out out vdd ragscale_switch
isrc_53 0 src_53 16u
xdriver_54 d gate_p_54 gate_n_54 on_level vdd vdd 0 ragscale_driver
cgp_54 gate_p_54 0 3f
cgn_54 gate_n_54 0 3f
xswitch_54 src_54 gate_p_54 gate_n_54 out out vdd ragscale_switch
isrc_54 0 src_54 16u
xdriver_55 d gate_p_55 gate_n_55 on_level vdd vdd 0 ragscale_driver
cgp_55 gate_p_55 0 3f
cgn_55 gate_n_55 0 3f
xswitch_55 src_55 gate_p_55 gate_n_55 out out vdd ragscale_switch
isrc_55 0 src_55 16u
xdriver_56 d gate_p_56 gate_n_56 on_level vdd vdd 0 ragscale_driver
cgp_56 gate_p_56 0 3f
cgn_56 gate_n_56 0 3f
xswitch_56 src_56 gate_p_56 gate_n_56 out out vdd ragscale_switch
isrc_56 0 src_56 16u
xdriver_57 d gate_p_57 gate_n_57 on_level vdd vdd 0 ragscale_driver
cgp_57 gate_p_57 0 3f
cgn_57 gate_n_57 0 3f
xswitch_57 src_57 gate_p_57 gate_n_57 out out vdd ragscale_switch
isrc_57 0 src_57 16u
xdriver_58 d gate_p_58 gate_n_58 on_level vdd vdd 0 ragscale_driver
cgp_58 gate_p_58 0 3f
cgn_58 gate_n_58 0 3f
xswitch_58 src_58 gate_p_58 gate_n_58 out out vdd ragscale_switch
isrc_58 0 src_58 16u
xdriver_59 d gate_p_59 gate_n_59 on_level vdd vdd 0 ragscale_driver
cgp_59 gate_p_59 0 3f
cgn_59 gate_n_59 0 3f
xswitch_59 src_59 gate_p_59 gate_n_59 out out vdd ragscale_switch
isrc_59 0 src_59 16u
xdriver_60 d gate_p_60 gate_n_60 on_level vdd vdd 0 ragscale_driver
cgp_60 gate_p_60 0 3f
cgn_60 gate_n_60 0 3f
xswitch_60 src_60 gate_p_60 gate_n_60 out out vdd ragscale_switch
isrc_60 0 src_60 16u
xdriver_61 d gate_p_61 gate_n_61 on_level vdd vdd 0 ragscale_driver
cgp_61 gate_p_61 0 3f
cgn_61 gate_n_61 0 3f
xswitch_61 src_61 gate_p_61 gate_n_61 out out vdd ragscale_switch
isrc_61 0 src_61 16u
xdriver_62 d gate_p_62 gate_n_62 on_level vdd vdd 0 ragscale_driver
cgp_62 gate_p_62 0 3f
cgn_62 gate_n_62 0 3f
xswitch_62 src_62 gate_p_62 gate_n_62 out out vdd ragscale_switch
isrc_62 0 src_62 16u
xdriver_63 d gate_p_63 gate_n_63 on_level vdd vdd 0 ragscale_driver
cgp_63 gate_p_63 0 3f
cgn_63 gate_n_63 0 3f
xswitch_63 src_63 gate_p_63 gate_n_63 out out vdd ragscale_switch
isrc_63 0 src_63 16u
xdriver_64 d gate_p_64 gate_n_64 on_level vdd vdd 0 ragscale_driver
cgp_64 gate_p_64 0 3f
cgn_64 gate_n_64 0 3f
xswitch_64 src_64 gate_p_64 gate_n_64 out out vdd ragscale_switch
isrc_64 0 src_64 16u
xdriver_65 d gate_p_65 gate_n_65 on_level vdd vdd 0 ragscale_driver
cgp_65 gate_p_65 0 3f
cgn_65 gate_n_65 0 3f
xswitch_65 src_65 gate_p_65 gate_n_65 out out vdd ragscale_switch
isrc_65 0 src_65 16u
xdriver_66 d gate_p_66 gate_n_66 on_level vdd vdd 0 ragscale_driver
cgp_66 gate_p_66 0 3f
cgn_66 gate_n_66 0 3f
xswitch_66 src_66 gate_p_66 gate_n_66 out out vdd ragscale_switch
isrc_66 0 src_66 16u

.control
set num_threads=1

* toggle every driver up at 1 us and down at 1.4 us
tran 1n 1.8u 0 2n
meas tran level find v(on_level) at=0.95u
meas tran step find v(vbc_core) at=0.95u
meas tran supply_current find i(vdd_on) at=0.95u
meas tran peak max v(on_level) from=1u to=1.2u
meas tran after_50n find v(on_level) at=1.05u
meas tran after_100n find v(on_level) at=1.1u
meas tran after_190n find v(on_level) at=1.19u
meas tran peak_fall max v(on_level) from=1.4u to=1.6u
meas tran after_fall_190n find v(on_level) at=1.59u
meas tran src_settled find v(src_0) at=0.95u
meas tran src_peak max v(src_0) from=1u to=1.8u

* print the figures
let below = (step - level) * 1000
let bump = (peak - level) * 1000
let bump_fall = (peak_fall - level) * 1000
let left_50n = (after_50n - level) * 1000
let left_100n = (after_100n - level) * 1000
let left_190n = (after_190n - level) * 1000
let left_fall_190n = (after_fall_190n - level) * 1000
let src_rise = (src_peak - src_settled) * 1000
let current = abs(supply_current) * 1e6
echo on_level_v = $&level
echo below_vbc_core_mv = $&below
echo supply_ua = $&current
echo bump_rise_mv = $&bump
echo bump_fall_mv = $&bump_fall
echo left_50ns_mv = $&left_50n
echo left_100ns_mv = $&left_100n
echo left_190ns_mv = $&left_190n
echo left_fall_190ns_mv = $&left_fall_190n
echo src_rise_mv = $&src_rise
.endc
.end
