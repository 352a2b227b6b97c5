* ragscale whole circuit, one transient a mode from its own operating point
.include ../spice/ragscale.spice
.include ../build/spice/ragscale_core.spice
.include front_end.spice

* supply and reference
vdd vdd 0 {vdd}
* A 100 GOhm source keeps the reference's own error near 0.005 %.
iref_source vdd iref 250n
rref_source vdd iref 100G

* pin drivers, supplied apart from the circuit
* The code, mode and reset pins are driven by kit buffers (sky130_fd_sc_hd__buf_2,
* defined in the logic's cell file) to give them the edges of a real driver. Their
* own supply keeps their current out of i(vdd).
vdrive vdrive 0 {vdd}

* whole circuit and front-end loads
xdut vdd 0 iref clk rst_n mode code_0 code_1 code_2 code_3
+ code_4 code_5 code_6 code_7 code_8 code_9 outp outn ragscale
xload_p outp 0 front_end_load
xload_n outn 0 front_end_load

* termination replica at 100 uA, for the LSB in volts
xterm_replica replica 0 ragscale_term
ireplica 0 replica 100u

* 5 MHz clock, rising at 100 ns and every 200 ns after, through 1 kOhm
vclk clk_source 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rclk clk_source clk 1k

* reset held low for the operating point, released before the first edge
vrst rst_source 0 pwl(0 0 40n 0 41n {vdd})
xbuffer_rst rst_source 0 0 vdrive vdrive rst_n sky130_fd_sc_hd__buf_2

* mode, 1 for 10-bit, set by alter between the runs
vmode mode_source 0 {vdd}
xbuffer_mode mode_source 0 0 vdrive vdrive mode sky130_fd_sc_hd__buf_2

* code sequences, each code held for one clock from its falling edge
* Each code jumps within 1 fs, so no time point falls inside the step and no
* bit passes through the codes in between. A 10 ps ramp put some 55 time
* points into each large step as the bits toggled through every code.
vseq10 seq10 0 pwl(0 0 200n 0 200.000001n 149 400n 149 400.000001n 298 600n 298 600.000001n 447 800n 447 800.000001n 579 1000n 579 1000.000001n 732 1200n 732 1200.000001n 870 1400n 870 1400.000001n 1023)
vseq8 seq8 0 pwl(0 0 200n 0 200.000001n 149 400n 149 400.000001n 42 600n 42 600.000001n 179 800n 179 800.000001n 76 1000n 76 1000.000001n 214 1200n 214 1200.000001n 105 1400n 105 1400.000001n 255)
bcode code_value 0 V = v(mode_source) > {vdd / 2} ? v(seq10) : v(seq8)

* code bits, one buffer a pin
bcode_0 code_source_0 0 V = {vdd} * (floor((v(code_value) + 0.5) / 1) - 2 * floor((v(code_value) + 0.5) / 2))
xbuffer_code_0 code_source_0 0 0 vdrive vdrive code_0 sky130_fd_sc_hd__buf_2
bcode_1 code_source_1 0 V = {vdd} * (floor((v(code_value) + 0.5) / 2) - 2 * floor((v(code_value) + 0.5) / 4))
xbuffer_code_1 code_source_1 0 0 vdrive vdrive code_1 sky130_fd_sc_hd__buf_2
bcode_2 code_source_2 0 V = {vdd} * (floor((v(code_value) + 0.5) / 4) - 2 * floor((v(code_value) + 0.5) / 8))
xbuffer_code_2 code_source_2 0 0 vdrive vdrive code_2 sky130_fd_sc_hd__buf_2
bcode_3 code_source_3 0 V = {vdd} * (floor((v(code_value) + 0.5) / 8) - 2 * floor((v(code_value) + 0.5) / 16))
xbuffer_code_3 code_source_3 0 0 vdrive vdrive code_3 sky130_fd_sc_hd__buf_2
bcode_4 code_source_4 0 V = {vdd} * (floor((v(code_value) + 0.5) / 16) - 2 * floor((v(code_value) + 0.5) / 32))
xbuffer_code_4 code_source_4 0 0 vdrive vdrive code_4 sky130_fd_sc_hd__buf_2
bcode_5 code_source_5 0 V = {vdd} * (floor((v(code_value) + 0.5) / 32) - 2 * floor((v(code_value) + 0.5) / 64))
xbuffer_code_5 code_source_5 0 0 vdrive vdrive code_5 sky130_fd_sc_hd__buf_2
bcode_6 code_source_6 0 V = {vdd} * (floor((v(code_value) + 0.5) / 64) - 2 * floor((v(code_value) + 0.5) / 128))
xbuffer_code_6 code_source_6 0 0 vdrive vdrive code_6 sky130_fd_sc_hd__buf_2
bcode_7 code_source_7 0 V = {vdd} * (floor((v(code_value) + 0.5) / 128) - 2 * floor((v(code_value) + 0.5) / 256))
xbuffer_code_7 code_source_7 0 0 vdrive vdrive code_7 sky130_fd_sc_hd__buf_2
bcode_8 code_source_8 0 V = {vdd} * (floor((v(code_value) + 0.5) / 256) - 2 * floor((v(code_value) + 0.5) / 512))
xbuffer_code_8 code_source_8 0 0 vdrive vdrive code_8 sky130_fd_sc_hd__buf_2
bcode_9 code_source_9 0 V = {vdd} * (floor((v(code_value) + 0.5) / 512) - 2 * floor((v(code_value) + 0.5) / 1024))
xbuffer_code_9 code_source_9 0 0 vdrive vdrive code_9 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
option method=gear
* KLU takes as many Newton iterations a time point here as the default sparse
* solver, at about a fifth of the cost of each. Source stepping alone reaches
* the operating point in fewer iterations than the gmin ladders, whose first
* rung fails on this circuit.
option klu
option noopiter gminsteps=0
* Source stepping stops at the default reltol of 1e-3 with vbp about 100 uV
* off at ff_1v90_70C, and the reference's 85 us pole then drags it back
* through the run, which read as 20 uV of vbp drift in 8-bit mode. reltol of
* 1e-4 converges the operating point, and trtol of 70 keeps the truncation
* error test, and so the time step, as it was.
option reltol=1e-4 trtol=70
set wr_singlescale
set wr_vecnames

* Keep only the vectors that system_post reads
save v(outp) v(outn) i(vdd) v(clk) v(replica) v(xdut.xcore.vbp)

* 10-bit mode
tran 5n 1.7u
wrdata system10.txt v(outp) v(outn) i(vdd) v(clk) v(replica) v(xdut.xcore.vbp)

* 8-bit mode, from its own operating point
alter vmode dc=0
tran 5n 1.7u
wrdata system8.txt v(outp) v(outn) i(vdd) v(clk) v(replica) v(xdut.xcore.vbp)
quit
.endc
.end
