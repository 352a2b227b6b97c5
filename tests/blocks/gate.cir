ragscale_gate bias gate bench
.lib @KIT_LIB@ @CORNER@
.include @STDCELLS@
.include @NETLIST_DIR@/ragscale_gate.spice
.include @NETLIST_DIR@/ragscale_driver.spice
.include @NETLIST_DIR@/ragscale_switch.spice
.include @NETLIST_DIR@/ragscale_clamp.spice
.temp @TEMP@
.param supply=@VDD@

* drive ext_on from a kit buffer
vdd vdd 0 {supply}
vin in 0 pwl(0 0 10n 0 10.2n {supply} 40n {supply} 40.2n 0 1u 0 1.0002u {supply} 4u {supply} 4.0002u 0)
rin in a 1k
xbuf a 0 0 vdd vdd ext_on sky130_fd_sc_hd__buf_1

* hold the bias at 0.6 V through 100 kOhm and load vbc_gate with 48 cascode gates and wire
vbias bias 0 0.6
rbias bias vbc_ext 100k
xdut ext_on vbc_ext vbc_gate clamp_on switch_enable vdd 0 ragscale_gate
cclamp clamp_on 0 0.3p
cgates vbc_gate 0 3p
cwire vbc_gate 0 100f

* load switch_enable with one extension cell and its clamp, and the other 47
* driver enables (cin_enable_ff of the driver bench, 14.4 fF at ff) with 1200 um of wire
xdriver 0 gate_p gate_n switch_enable vdd 0 ragscale_driver
cwire_p gate_p 0 3f
cwire_n gate_n 0 3f
rcell vdd src 200k
xclamp src clamp_on 0 ragscale_clamp
vout_p outp 0 0.18
vout_n outn 0 0.54
xswitch src gate_p gate_n outp outn vdd ragscale_switch
cenable switch_enable 0 0.8p

* repeat on a stiff 0.6 V bias to separate the cell from the bias impedance
vstiff stiff_ext 0 0.6
xstiff ext_on stiff_ext stiff_gate clamp_stiff enable_stiff vdd 0 ragscale_gate
cstiff stiff_gate 0 3.1p

* hold a gate off with its bias on a source for leakage
xbuf_off 0 0 0 vdd vdd ext_off sky130_fd_sc_hd__buf_1
vleak leak_ext 0 0.3
xoff ext_off leak_ext leak_gate clamp_off enable_off vdd 0 ragscale_gate
cleak leak_gate 0 3.1p

* hold a gate on and draw 100 nA through it for on resistance
xbuf_on vdd 0 0 vdd vdd ext_held sky130_fd_sc_hd__buf_1
vpass pass_ext 0 0.3
xon ext_held pass_ext pass_gate clamp_pass enable_pass vdd 0 ragscale_gate
idraw pass_gate 0 100n

* hold a gate on with nothing drawn for the current it puts into the bias
vheld held_ext 0 0.3
xheld ext_held held_ext held_gate clamp_held enable_held vdd 0 ragscale_gate
cheld held_gate 0 3.1p

.control
set num_threads=1

* measure leakage and on resistance at 0.3, 0.6 and 1.0 V
op
let leak = i(vleak) * 1e12
let ron = (v(pass_ext) - v(pass_gate)) / 100n / 1e3
echo leak_0v3_pa = $&leak
echo ron_0v3_kohm = $&ron
let load = i(vheld) * 1e12
echo bias_load_0v3_pa = $&load
alter vleak dc=0.6
alter vpass dc=0.6
alter vheld dc=0.6
op
let leak = i(vleak) * 1e12
let ron = (v(pass_ext) - v(pass_gate)) / 100n / 1e3
echo leak_0v6_pa = $&leak
echo ron_0v6_kohm = $&ron
let load = i(vheld) * 1e12
echo bias_load_0v6_pa = $&load
alter vleak dc=1.0
alter vpass dc=1.0
alter vheld dc=1.0
op
let leak = i(vleak) * 1e12
let ron = (v(pass_ext) - v(pass_gate)) / 100n / 1e3
echo leak_1v0_pa = $&leak
echo ron_1v0_kohm = $&ron
let load = i(vheld) * 1e12
echo bias_load_1v0_pa = $&load
let enable_low = v(enable_off) * 1e3
let enable_high = (@VDD@ - v(enable_held)) * 1e3
echo enable_low_mv = $&enable_low
echo enable_high_drop_mv = $&enable_high

* Conduction thresholds are 0.2 V inside each device's rail, well below
* its threshold voltage, so the margins are conservative.
tran 5p 80n 0 20p
meas tran on_edge when v(ext_on)=@VDD@/2 rise=1
meas tran pull_off when v(xdut.pull_gate)=@VDD@-0.2 rise=1
meas tran n_on when v(xdut.en_n)=0.2 rise=1
meas tran p_on when v(xdut.en_p)=@VDD@-0.2 fall=1
meas tran off_edge when v(ext_on)=@VDD@/2 fall=1
meas tran n_off when v(xdut.en_n)=0.2 fall=1
meas tran p_off when v(xdut.en_p)=@VDD@-0.2 rise=1
meas tran pull_on when v(xdut.pull_gate)=@VDD@-0.2 fall=1
let bbm_on = ((n_on + p_on - abs(n_on - p_on)) / 2 - pull_off) * 1e12
let bbm_off = (pull_on - (n_off + p_off + abs(n_off - p_off)) / 2) * 1e12
echo bbm_on_ps = $&bbm_on
echo bbm_off_ps = $&bbm_off

* The switch is off once its gate is above vdd/2, at least 0.1 V above its
* source less a low-Vt threshold, and the clamp is taken to conduct from 0.2 V.
meas tran clamp_released when v(clamp_on)=0.2 fall=1
meas tran enable_up when v(switch_enable)=0.2 rise=1
meas tran clamp_holds when v(clamp_on)=0.2 rise=1
meas tran switch_off when v(gate_n)=@VDD@/2 rise=1
let order_on = (enable_up - clamp_released) * 1e12
let order_off = (clamp_holds - switch_off) * 1e12
echo order_on_ps = $&order_on
echo order_off_ps = $&order_off

* measure settling after the long enable pulse
tran 1n 6.5u 0 5n
meas tran join_edge when v(ext_on)=@VDD@/2 rise=2
meas tran release_edge when v(ext_on)=@VDD@/2 fall=2
let error_held = abs(v(vbc_gate) - 0.6)
let error_stiff = abs(v(stiff_gate) - 0.6)
let error_vdd = @VDD@ - v(vbc_gate)
meas tran held_in when error_held=0.01 cross=last from=1.1u to=4u
meas tran stiff_in when error_stiff=0.01 cross=last from=1.0u to=4u
meas tran vdd_in when error_vdd=0.01 cross=last from=4.1u to=6.5u
let settle_on = (held_in - join_edge) * 1e9
let settle_stiff = (stiff_in - join_edge) * 1e9
let settle_off = (vdd_in - release_edge) * 1e9
echo settle_on_ns = $&settle_on
echo settle_on_stiff_ns = $&settle_stiff
echo settle_off_ns = $&settle_off
.endc
.end
