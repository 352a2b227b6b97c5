* ragscale bias node impedances at 10-bit full scale
.include core_fixture.spice

* terminations and front-end loads
xterm_p outp 0 ragscale_term
xterm_n outn 0 ragscale_term
xload_p outp 0 front_end_load
xload_n outn 0 front_end_load

* AC test currents, no DC, one at a time
* A node of the core is reached by its flattened name.
itest_ref 0 iref dc 0 ac 0
itest_vbp 0 xcore.vbp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* impedance of the reference pin
alter itest_ref ac=1
ac dec 40 1 100meg
wrdata bias_poles_iref.txt vm(iref)

* impedance of vbp
alter itest_ref ac=0
alter itest_vbp ac=1
ac dec 40 1 100meg
wrdata bias_poles_vbp.txt vm(xcore.vbp)
quit
.endc
.end
