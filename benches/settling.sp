* ragscale major-carry settling into the terminations and front-end loads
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

* Reset is held low for the operating point, so the register starts at code 0
* whichever way the solver reaches it, and is released before the first edge.
vrst rst_source 0 pwl(0 0 40n 0 41n {vdd})
xbuffer_rst rst_source 0 0 vdrive vdrive rst_n sky130_fd_sc_hd__buf_2

* mode, 1 for 10-bit, set by alter between the runs
vmode mode_source 0 {vdd}
xbuffer_mode mode_source 0 0 vdrive vdrive mode sky130_fd_sc_hd__buf_2

* carry sequences, each code held for one clock from its falling edge
vseq10 seq10 0 pwl(0 15 200n 15 200.01n 16 400n 16 400.01n 15 600n 15 600.01n 511 800n 511 800.01n 512 1000n 512 1000.01n 511 1200n 511 1200.01n 1007 1400n 1007 1400.01n 1008 1600n 1008 1600.01n 1007)
vseq8 seq8 0 pwl(0 127 200n 127 200.01n 128 400n 128 400.01n 127 600n 127 600.01n 127 800n 127 800.01n 127 1000n 127 1000.01n 127 1200n 127 1200.01n 127 1400n 127 1400.01n 127 1600n 127 1600.01n 127)
* The code stays 0 until reset is released, so both operating points are those
* of the system bench's two modes at code 0. The levels and thresholds of the
* behavioural sources follow vdrive, so they step with the supplies.
vcode_step code_step 0 pwl(0 0 50n 0 51n {vdd})
bcode code_value 0 V = v(code_step) > 0.5 * v(vdrive) ? (v(mode_source) > 0.5 * v(vdrive) ? v(seq10) : v(seq8)) : 0

* code bits, one buffer a pin
bcode_0 code_source_0 0 V = v(vdrive) * (floor((v(code_value) + 0.5) / 1) - 2 * floor((v(code_value) + 0.5) / 2))
xbuffer_code_0 code_source_0 0 0 vdrive vdrive code_0 sky130_fd_sc_hd__buf_2
bcode_1 code_source_1 0 V = v(vdrive) * (floor((v(code_value) + 0.5) / 2) - 2 * floor((v(code_value) + 0.5) / 4))
xbuffer_code_1 code_source_1 0 0 vdrive vdrive code_1 sky130_fd_sc_hd__buf_2
bcode_2 code_source_2 0 V = v(vdrive) * (floor((v(code_value) + 0.5) / 4) - 2 * floor((v(code_value) + 0.5) / 8))
xbuffer_code_2 code_source_2 0 0 vdrive vdrive code_2 sky130_fd_sc_hd__buf_2
bcode_3 code_source_3 0 V = v(vdrive) * (floor((v(code_value) + 0.5) / 8) - 2 * floor((v(code_value) + 0.5) / 16))
xbuffer_code_3 code_source_3 0 0 vdrive vdrive code_3 sky130_fd_sc_hd__buf_2
bcode_4 code_source_4 0 V = v(vdrive) * (floor((v(code_value) + 0.5) / 16) - 2 * floor((v(code_value) + 0.5) / 32))
xbuffer_code_4 code_source_4 0 0 vdrive vdrive code_4 sky130_fd_sc_hd__buf_2
bcode_5 code_source_5 0 V = v(vdrive) * (floor((v(code_value) + 0.5) / 32) - 2 * floor((v(code_value) + 0.5) / 64))
xbuffer_code_5 code_source_5 0 0 vdrive vdrive code_5 sky130_fd_sc_hd__buf_2
bcode_6 code_source_6 0 V = v(vdrive) * (floor((v(code_value) + 0.5) / 64) - 2 * floor((v(code_value) + 0.5) / 128))
xbuffer_code_6 code_source_6 0 0 vdrive vdrive code_6 sky130_fd_sc_hd__buf_2
bcode_7 code_source_7 0 V = v(vdrive) * (floor((v(code_value) + 0.5) / 128) - 2 * floor((v(code_value) + 0.5) / 256))
xbuffer_code_7 code_source_7 0 0 vdrive vdrive code_7 sky130_fd_sc_hd__buf_2
bcode_8 code_source_8 0 V = v(vdrive) * (floor((v(code_value) + 0.5) / 256) - 2 * floor((v(code_value) + 0.5) / 512))
xbuffer_code_8 code_source_8 0 0 vdrive vdrive code_8 sky130_fd_sc_hd__buf_2
bcode_9 code_source_9 0 V = v(vdrive) * (floor((v(code_value) + 0.5) / 512) - 2 * floor((v(code_value) + 0.5) / 1024))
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
* Source stepping stops at the default reltol of 1e-3 about 100 uV off on
* vbp at ff_1v90_70C, which the reference's 85 us pole drags back through the run.
* reltol of 1e-4 converges the operating point, and trtol of 70 keeps the
* truncation error test, and so the time step, as it was.
option reltol=1e-4 trtol=70
set wr_singlescale
set wr_vecnames

* Keep only the vectors that settling_post reads
save v(outp) v(outn) v(clk) v(replica) v(xdut.xcore.src_0) v(xdut.xcore.src_7) v(xdut.xcore.src_31) v(xdut.xcore.src_62) v(xdut.xcore.src_b8)

* 10-bit carries
tran 1n 1.9u 0 4n
wrdata settling10.txt v(outp) v(outn) v(clk) v(replica) v(xdut.xcore.src_0) v(xdut.xcore.src_7) v(xdut.xcore.src_31) v(xdut.xcore.src_62) v(xdut.xcore.src_b8)

* 8-bit carries, from their own operating point
alter vmode dc=0
tran 1n 0.7u 0 4n
wrdata settling8.txt v(outp) v(outn) v(clk) v(replica) v(xdut.xcore.src_0) v(xdut.xcore.src_7) v(xdut.xcore.src_31) v(xdut.xcore.src_62) v(xdut.xcore.src_b8)
quit
.endc
.end
