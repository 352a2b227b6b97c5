ragscale_driver crossing bench
.lib @KIT_LIB@ @CORNER@
.include @STDCELLS@
.include @NETLIST_DIR@/ragscale_driver.spice
.include @NETLIST_DIR@/ragscale_switch.spice
.temp @TEMP@
.param supply=@VDD@

* drive d from a 200 ps edge through 1 kOhm
vdd vdd 0 {supply}
vin in 0 pulse(0 {supply} 2n 200p 200p 10n 40n)
rin in d 1k
xdut d gate_p gate_n vdd vdd 0 ragscale_driver

* load each gate with one switch and 20 fF of wire
cwire_p gate_p 0 20f
cwire_n gate_n 0 20f
isrc 0 src 16u
vout out 0 0.8
xsw src gate_p gate_n out out vdd ragscale_switch

* hold a second driver's enable low through a kit buffer, with d switching
xbuf_low 0 0 0 vdd vdd enable_low sky130_fd_sc_hd__buf_1
voff off_source 0 pulse(0 {supply} 2n 200p 200p 10n 40n)
roff off_source d_off 1k
xoff d_off gate_p_off gate_n_off enable_low vdd 0 ragscale_driver
cwire_p_off gate_p_off 0 20f
cwire_n_off gate_n_off 0 20f
vout_off out_off 0 0.8
xsw_off out_off gate_p_off gate_n_off out_off out_off vdd ragscale_switch

* take the enable of a third driver low and high again, d low
venable enable_source 0 pulse({supply} 0 2n 200p 200p 10n 40n)
renable enable_source enable 1k
xcycle 0 gate_p_cycle gate_n_cycle enable vdd 0 ragscale_driver
cwire_p_cycle gate_p_cycle 0 20f
cwire_n_cycle gate_n_cycle 0 20f

* hold a clamped node at vss under an output at 0.18 V, as in 8-bit mode at code 0,
* with the enable low and then high for the switch leakage
vclamped clamped 0 0
vlow_out low_out 0 0.18
xbuf_leak enable_leak_source 0 0 vdd vdd enable_leak sky130_fd_sc_hd__buf_1
venable_leak enable_leak_source 0 0
xleak 0 gate_p_leak gate_n_leak enable_leak vdd 0 ragscale_driver
xsw_leak clamped gate_p_leak gate_n_leak low_out low_out vdd ragscale_switch

* drive two kit inv_1 inputs the same way as the load limit
vref inref 0 pulse(0 {supply} 2n 200p 200p 10n 40n)
rref inref dref 1k
xinv1 dref 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_1
xinv2 dref 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* measure the switch leakage into the clamped node, enable low then high
op
let leak = i(vclamped) * 1e12
echo leak_disabled_pa = $&leak
alter venable_leak dc=@VDD@
op
let leak = i(vclamped) * 1e12
echo leak_enabled_pa = $&leak

tran 2p 24n 0 10p

* time the d rising edge
meas tran d_rise when v(d)=@VDD@/2 rise=1
meas tran p_below when v(gate_p)=0.15 fall=1
meas tran n_above when v(gate_n)=0.15 rise=1
meas tran p_done when v(gate_p)=0.1*@VDD@ fall=1
meas tran n_done when v(gate_n)=0.9*@VDD@ rise=1
meas tran cross_up find v(gate_p) when v(gate_p)=v(gate_n) cross=1

* time the d falling edge
meas tran d_fall when v(d)=@VDD@/2 fall=1
meas tran n_below when v(gate_n)=0.15 fall=1
meas tran p_above when v(gate_p)=0.15 rise=1
meas tran n_low when v(gate_n)=0.1*@VDD@ fall=1
meas tran p_high when v(gate_p)=0.9*@VDD@ rise=1
meas tran cross_down find v(gate_n) when v(gate_p)=v(gate_n) cross=2

* integrate the input charge over the rising edge
meas tran q_dut integ i(vin) from=1.9n to=6n
meas tran q_ref integ i(vref) from=1.9n to=6n
meas tran src_max max v(src) from=1.9n to=24n

* check that the disabled driver holds both gates high
meas tran off_p_min min v(gate_p_off) from=0.5n to=24n
meas tran off_n_min min v(gate_n_off) from=0.5n to=24n

* time the enable edges and integrate the enable charge
meas tran enable_fall when v(enable)=@VDD@/2 fall=1
meas tran cycle_off when v(gate_n_cycle)=@VDD@/2 rise=1
meas tran enable_rise when v(enable)=@VDD@/2 rise=1
meas tran cycle_n_back when v(gate_n_cycle)=0.1*@VDD@ fall=1
meas tran cycle_p_back when v(gate_p_cycle)=0.9*@VDD@ rise=1 from=12n
meas tran cycle_p_min min v(gate_p_cycle) from=12n to=24n
meas tran q_enable integ i(venable) from=1.9n to=6n

* print the figures
let gate_fall = (p_below - d_rise) * 1e12
let gap_rise = (n_above - p_below) * 1e12
let gap_fall = (p_above - n_below) * 1e12
let delay_rise = ((p_done + n_done + abs(p_done - n_done)) / 2 - d_rise) * 1e9
let delay_fall = ((n_low + p_high + abs(n_low - p_high)) / 2 - d_fall) * 1e9
let cin = abs(q_dut) / @VDD@ * 1e15
let cin_ref = abs(q_ref) / @VDD@ * 1e15
echo gate_fall_ps = $&gate_fall
echo gap_rise_ps = $&gap_rise
echo gap_fall_ps = $&gap_fall
echo cross_rise_v = $&cross_up
echo cross_fall_v = $&cross_down
echo delay_rise_ns = $&delay_rise
echo delay_fall_ns = $&delay_fall
echo cin_ff = $&cin
echo cin_two_inv_ff = $&cin_ref
let cin_ratio = cin / cin_ref
echo cin_ratio = $&cin_ratio
echo src_max_v = $&src_max
let off_drop = (@VDD@ - (off_p_min + off_n_min - abs(off_p_min - off_n_min)) / 2) * 1e3
let off_time = (cycle_off - enable_fall) * 1e9
let on_time = ((cycle_n_back + cycle_p_back + abs(cycle_n_back - cycle_p_back)) / 2 - enable_rise) * 1e9
let cin_enable = abs(q_enable) / @VDD@ * 1e15
echo off_drop_mv = $&off_drop
echo enable_off_ns = $&off_time
echo enable_on_ns = $&on_time
echo enable_on_p_min_v = $&cycle_p_min
echo cin_enable_ff = $&cin_enable
.endc
.end
