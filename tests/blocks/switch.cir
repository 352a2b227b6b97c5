ragscale_switch steering bench
.lib @KIT_LIB@ @CORNER@
.include @NETLIST_DIR@/ragscale_switch.spice
.temp @TEMP@
.param supply=@VDD@

* drive the gates through 1 kOhm
vdd vdd 0 {supply}
vlow gate_low 0 0
vhigh gate_high 0 {supply}
ron gate_low on 1k
roff gate_high off 1k

* hold the drains
v0v2 d0v2 0 0.2
v0v8 d0v8 0 0.8

* steer 16 uA and 250 nA into an on drain at 0.2 V and 0.8 V
i16a 0 s16a 16u
x16a s16a on off d0v2 d0v8 vdd ragscale_switch
i16b 0 s16b 16u
x16b s16b on off d0v8 d0v8 vdd ragscale_switch
ilsba 0 slsba 250n
xlsba slsba on off d0v2 d0v8 vdd ragscale_switch
ilsbb 0 slsbb 250n
xlsbb slsbb on off d0v8 d0v8 vdd ragscale_switch

* hold src at 1.0 V and the off drain at 0 V for leakage
vsrc sleak 0 1.0
vleak dleak 0 0
xleak sleak on off d0v8 dleak vdd ragscale_switch

.control
set num_threads=1
op

* print the figures
let full_low = v(s16a)
let full_high = v(s16b)
let lsb_low = v(slsba)
let lsb_high = v(slsbb)
let leak = i(vleak) * 1e12
echo src_16u_d0v2_v = $&full_low
echo src_16u_d0v8_v = $&full_high
echo src_250n_d0v2_v = $&lsb_low
echo src_250n_d0v8_v = $&lsb_high
echo leak_pa = $&leak
.endc
.end
