* ragscale vbp after a long hold at the last 8-bit code
.include core_fixture.spice

* terminations and front-end loads
xterm_p outp 0 ragscale_term
xterm_n outn 0 ragscale_term
xload_p outp 0 front_end_load
xload_n outn 0 front_end_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear

* 8-bit mode at code 255, the last code of the system bench's 8-bit run
alter vext dc=0
alter vnunary dc=15
alter vbincode dc=15

* a 200 us hold from an operating point reached by source stepping at the
* default tolerances, as the whole-circuit benches reach theirs
option noopiter gminsteps=0
tran 20n 200u
wrdata vbp_hold_loose.txt v(xcore.vbp) v(outp)

* the same from an operating point converged a thousand times tighter, whose
* transient keeps the tight tolerances
* The circuit is read again, so the second operating point starts from nothing.
reset
option method=gear
option reltol=1e-6 vntol=1e-9 abstol=1e-15
alter vext dc=0
alter vnunary dc=15
alter vbincode dc=15
tran 20n 20u
wrdata vbp_hold_tight.txt v(xcore.vbp) v(outp)
quit
.endc
.end
