* ragscale matrix weights on the drawn array
.include ../build/cells/ragscale_bias.spice
.include ../build/cells/ragscale_unit.spice

* supply and reference
vdd vdd 0 {vdd}
* The reference comes from a 100 GOhm source, as in the core benches.
iref_source vdd iref 250n
rref_source vdd iref 100G

* bias, with the extension gates joined to the replica as in 10-bit mode
xbias iref vbp vbc_core vbc_gate vdd 0 ragscale_bias

* matrix
xdut out_0 out_1 out_2 out_3 out_4 out_5 out_6 out_7 out_8 out_9 out_10
+ out_11 out_12 out_13 out_14 out_15 out_16 out_17 out_18 out_19 out_20 out_21 out_22
+ out_23 out_24 out_25 out_26 out_27 out_28 out_29 out_30 out_31 out_32 out_33 out_34
+ out_35 out_36 out_37 out_38 out_39 out_40 out_41 out_42 out_43 out_44 out_45 out_46
+ out_47 out_48 out_49 out_50 out_51 out_52 out_53 out_54 out_55 out_56 out_57 out_58
+ out_59 out_60 out_61 out_62 out_b1 out_b2 out_b4 out_b8 vbc_core vbc_gate vbp vdd
+ ragscale_matrix

* Every output is held at 1.0 V, the level of an on switch's source, through its own probe.
vout bus 0 1.0
vm_0 out_0 bus 0
vm_1 out_1 bus 0
vm_2 out_2 bus 0
vm_3 out_3 bus 0
vm_4 out_4 bus 0
vm_5 out_5 bus 0
vm_6 out_6 bus 0
vm_7 out_7 bus 0
vm_8 out_8 bus 0
vm_9 out_9 bus 0
vm_10 out_10 bus 0
vm_11 out_11 bus 0
vm_12 out_12 bus 0
vm_13 out_13 bus 0
vm_14 out_14 bus 0
vm_15 out_15 bus 0
vm_16 out_16 bus 0
vm_17 out_17 bus 0
vm_18 out_18 bus 0
vm_19 out_19 bus 0
vm_20 out_20 bus 0
vm_21 out_21 bus 0
vm_22 out_22 bus 0
vm_23 out_23 bus 0
vm_24 out_24 bus 0
vm_25 out_25 bus 0
vm_26 out_26 bus 0
vm_27 out_27 bus 0
vm_28 out_28 bus 0
vm_29 out_29 bus 0
vm_30 out_30 bus 0
vm_31 out_31 bus 0
vm_32 out_32 bus 0
vm_33 out_33 bus 0
vm_34 out_34 bus 0
vm_35 out_35 bus 0
vm_36 out_36 bus 0
vm_37 out_37 bus 0
vm_38 out_38 bus 0
vm_39 out_39 bus 0
vm_40 out_40 bus 0
vm_41 out_41 bus 0
vm_42 out_42 bus 0
vm_43 out_43 bus 0
vm_44 out_44 bus 0
vm_45 out_45 bus 0
vm_46 out_46 bus 0
vm_47 out_47 bus 0
vm_48 out_48 bus 0
vm_49 out_49 bus 0
vm_50 out_50 bus 0
vm_51 out_51 bus 0
vm_52 out_52 bus 0
vm_53 out_53 bus 0
vm_54 out_54 bus 0
vm_55 out_55 bus 0
vm_56 out_56 bus 0
vm_57 out_57 bus 0
vm_58 out_58 bus 0
vm_59 out_59 bus 0
vm_60 out_60 bus 0
vm_61 out_61 bus 0
vm_62 out_62 bus 0
vm_b1 out_b1 bus 0
vm_b2 out_b2 bus 0
vm_b4 out_b4 bus 0
vm_b8 out_b8 bus 0

.control
set num_threads=1
op

* unit current from the mean unary cell
let total = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62
  let total = total + i(vm_$k)
end
let lsb = total / 63 / 16
let lsb_na = lsb * 1e9
echo "lsb_na = $&lsb_na"

* worst unary cell and binary weight against their shares
let cell_error = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62
  let error = abs(i(vm_$k) / lsb - 16)
  if error > cell_error
    let cell_error = error
  end
end
let binary_error = 0
foreach w 1 2 4 8
  let error = abs(i(vm_b$w) / lsb - $w)
  if error > binary_error
    let binary_error = error
  end
end
echo "cell_error_lsb = $&cell_error"
echo "binary_error_lsb = $&binary_error"
let weight_error = cell_error
if binary_error > weight_error
  let weight_error = binary_error
end
echo "weight_error_lsb = $&weight_error"

* unit drain bias of a unary slot, and how far each binary weight's sits below it
let unary_tail = v(xdut.xs_0_0.tail)
echo "unary_tail_v = $&unary_tail"
let drop1 = (unary_tail - v(xdut.xs_4_4.tail1)) * 1000
echo "tail1_drop_mv = $&drop1"
let share1 = (i(vm_b1) / lsb / 1 - 1) * 100
echo "bin1_high_pct = $&share1"
let drop2 = (unary_tail - v(xdut.xs_4_4.tail2)) * 1000
echo "tail2_drop_mv = $&drop2"
let share2 = (i(vm_b2) / lsb / 2 - 1) * 100
echo "bin2_high_pct = $&share2"
let drop4 = (unary_tail - v(xdut.xs_4_4.tail4)) * 1000
echo "tail4_drop_mv = $&drop4"
let share4 = (i(vm_b4) / lsb / 4 - 1) * 100
echo "bin4_high_pct = $&share4"
let drop8 = (unary_tail - v(xdut.xs_4_4.tail8)) * 1000
echo "tail8_drop_mv = $&drop8"
let share8 = (i(vm_b8) / lsb / 8 - 1) * 100
echo "bin8_high_pct = $&share8"
quit
.endc
.end
