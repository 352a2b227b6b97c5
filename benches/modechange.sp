* ragscale mode change, 8-bit to 10-bit at code 1023 and back at code 255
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

* 5 MHz clock through 1 kOhm
* The clock stops low after the edges at 300, 500 and 700 ns have loaded the new
* mode, to keep the run short. Clock feedthrough is held by the system and settling runs.
* Four pulses are written out, because a pulse source gated off by a behavioural
* source keeps its breakpoints and held the step near 5 ns to the end of the run.
vclk clk_source 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0
+ 500n 0 501n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd} 800n {vdd} 801n 0)
rclk clk_source clk 1k

* Reset is held low for the operating point, so the register starts at code 0
* whichever way the solver reaches it, and is released before the first edge.
vrst rst_source 0 pwl(0 0 40n 0 41n {vdd})
xbuffer_rst rst_source 0 0 vdrive vdrive rst_n sky130_fd_sc_hd__buf_2

* direction, high for 8-bit to 10-bit at code 1023, low for 10-bit to 8-bit at code 255
vdirection direction 0 {vdd}
* The mode changes in the clock's low phase, so the edge at 300 ns loads it.
vstep mode_step 0 pwl(0 0 250n 0 251n {vdd})
bmode mode_source 0 V = v(direction) > 0.5 * v(vdrive) ? v(mode_step) : v(vdrive) - v(mode_step)
xbuffer_mode mode_source 0 0 vdrive vdrive mode sky130_fd_sc_hd__buf_2
* The code stays 0 until reset is released, so both operating points are those
* of the system bench's two modes at code 0.
vcode_step code_step 0 pwl(0 0 50n 0 51n {vdd})
bcode code_value 0 V = v(code_step) > 0.5 * v(vdrive) ? (v(direction) > 0.5 * v(vdrive) ? 1023 : 255) : 0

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
* KLU costs about a fifth of the sparse solver a Newton iteration here, and
* source stepping reaches the operating point where the first gmin rung fails.
* The behavioural pin sources take their levels and thresholds from vdrive, so
* they step with the supplies and never jump.
option klu
option noopiter gminsteps=0
* Source stepping stops at the default reltol of 1e-3 about 100 uV off on
* vbp at ff_1v90_70C, which the reference's 85 us pole drags back through the run.
* reltol of 1e-4 converges the operating point, and trtol of 70 keeps the
* truncation error test, and so the time step, as it was.
option reltol=1e-4 trtol=70
set wr_singlescale
set wr_vecnames

* Keep only the vectors that modechange_post reads
save v(outp) v(outn) v(mode) v(replica) v(xdut.xcore.vbc_core) v(xdut.xcore.vbp) v(iref)

* 8-bit to 10-bit
tran 10n 5.8u
wrdata modechange_up.txt v(outp) v(outn) v(mode) v(replica) v(xdut.xcore.vbc_core) v(xdut.xcore.vbp) v(iref)

* 10-bit to 8-bit, from its own operating point
* The circuit is read again first, so the second operating point starts from
* nothing as the first does. Source stepping from the first run's end state
* failed at ss_1v70_0C. The reset drops the solver options and the saved vectors with it.
reset
option method=gear
option klu
option noopiter gminsteps=0
* Source stepping did not reach this operating point at tt with reltol 1e-4,
* and does at 3e-4, whose error at code 255 in 8-bit mode is too small to see.
option reltol=3e-4 trtol=23
save v(outp) v(outn) v(mode) v(replica) v(xdut.xcore.vbc_core) v(xdut.xcore.vbp) v(iref)
alter vdirection dc=0
tran 10n 5.8u
wrdata modechange_down.txt v(outp) v(outn) v(mode) v(replica) v(xdut.xcore.vbc_core) v(xdut.xcore.vbp) v(iref)
quit
.endc
.end
