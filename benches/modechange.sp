* ragscale mode change, 8-bit to 10-bit at code 1023 and back at code 255
.include ../spice/ragscale.spice
.include ../build/spice/ragscale_core.spice
.include front_end.spice

* supply and reference
vdd vdd 0 {vdd}
iref_source vdd iref 250n
rref_source vdd iref 10G

* whole circuit and front-end loads
xdut vdd 0 iref clk rst_n mode code_0 code_1 code_2 code_3
+ code_4 code_5 code_6 code_7 code_8 code_9 outp outn ragscale
xload_p outp 0 front_end_load
xload_n outn 0 front_end_load

* termination replica at 100 uA, for the LSB in volts
xterm_replica replica 0 ragscale_term
ireplica 0 replica 100u

* 5 MHz clock through 1 kOhm
* The clock stops low after the edges at 300, 500 and 700 ns have loaded the new
* mode, to keep the run short. Clock feedthrough is held by the system and settling runs.
vclk clk_free 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
bclk clk_source 0 V = time < 850n ? v(clk_free) : 0
rclk clk_source clk 1k

* reset released at once
vrst rst_source 0 {vdd}
rrst rst_source rst_n 1k

* direction, 1 for 8-bit to 10-bit at code 1023, 0 for 10-bit to 8-bit at code 255
vdirection direction 0 1
* The mode changes in the clock's low phase, so the edge at 300 ns loads it.
vstep mode_step 0 pwl(0 0 250n 0 251n {vdd})
bmode mode_source 0 V = v(direction) > 0.5 ? v(mode_step) : {vdd} - v(mode_step)
rmode mode_source mode 1k
bcode code_value 0 V = v(direction) > 0.5 ? 1023 : 255
bcode_0 code_source_0 0 V = {vdd} * (floor((v(code_value) + 0.5) / 1) - 2 * floor((v(code_value) + 0.5) / 2))
rcode_0 code_source_0 code_0 1k
ccode_0 code_0 0 20f
bcode_1 code_source_1 0 V = {vdd} * (floor((v(code_value) + 0.5) / 2) - 2 * floor((v(code_value) + 0.5) / 4))
rcode_1 code_source_1 code_1 1k
ccode_1 code_1 0 20f
bcode_2 code_source_2 0 V = {vdd} * (floor((v(code_value) + 0.5) / 4) - 2 * floor((v(code_value) + 0.5) / 8))
rcode_2 code_source_2 code_2 1k
ccode_2 code_2 0 20f
bcode_3 code_source_3 0 V = {vdd} * (floor((v(code_value) + 0.5) / 8) - 2 * floor((v(code_value) + 0.5) / 16))
rcode_3 code_source_3 code_3 1k
ccode_3 code_3 0 20f
bcode_4 code_source_4 0 V = {vdd} * (floor((v(code_value) + 0.5) / 16) - 2 * floor((v(code_value) + 0.5) / 32))
rcode_4 code_source_4 code_4 1k
ccode_4 code_4 0 20f
bcode_5 code_source_5 0 V = {vdd} * (floor((v(code_value) + 0.5) / 32) - 2 * floor((v(code_value) + 0.5) / 64))
rcode_5 code_source_5 code_5 1k
ccode_5 code_5 0 20f
bcode_6 code_source_6 0 V = {vdd} * (floor((v(code_value) + 0.5) / 64) - 2 * floor((v(code_value) + 0.5) / 128))
rcode_6 code_source_6 code_6 1k
ccode_6 code_6 0 20f
bcode_7 code_source_7 0 V = {vdd} * (floor((v(code_value) + 0.5) / 128) - 2 * floor((v(code_value) + 0.5) / 256))
rcode_7 code_source_7 code_7 1k
ccode_7 code_7 0 20f
bcode_8 code_source_8 0 V = {vdd} * (floor((v(code_value) + 0.5) / 256) - 2 * floor((v(code_value) + 0.5) / 512))
rcode_8 code_source_8 code_8 1k
ccode_8 code_8 0 20f
bcode_9 code_source_9 0 V = {vdd} * (floor((v(code_value) + 0.5) / 512) - 2 * floor((v(code_value) + 0.5) / 1024))
rcode_9 code_source_9 code_9 1k
ccode_9 code_9 0 20f

.control
set num_threads=1
option klu method=gear
set wr_singlescale
set wr_vecnames

* 8-bit to 10-bit
tran 10n 5.8u
wrdata modechange_up.txt v(outp) v(outn) v(mode) v(replica) v(xdut.xcore.vbc_core) v(xdut.xcore.vbp)

* 10-bit to 8-bit, from its own operating point
alter vdirection dc=0
tran 10n 5.8u
wrdata modechange_down.txt v(outp) v(outn) v(mode) v(replica) v(xdut.xcore.vbc_core) v(xdut.xcore.vbp)
quit
.endc
.end
