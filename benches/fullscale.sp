* ragscale full-scale current in each mode
.include core_fixture.spice

* terminations and front-end loads
xterm_p outp 0 ragscale_term
xterm_n outn 0 ragscale_term
xload_p outp 0 front_end_load
xload_n outn 0 front_end_load

.control
set num_threads=1
* Plain Newton from the start fails its 100 iterations on the core, so go
* straight to the gmin steps, which reach the same point.
option noopiter
* KLU factors the core's matrix at a small part of the cost of the default
* solver, whose reordering took most of the time of each operating point.
option klu

* 10-bit full scale
op
let ifs10 = i(vmeas_p) * 1e6
echo "ifs10_ua = $&ifs10"
let vout10 = v(outp)
echo "vout10_v = $&vout10"

* 8-bit full scale, extension units off
alter vext dc=0
alter vnunary dc=15
op
let ifs8 = i(vmeas_p) * 1e6
echo "ifs8_ua = $&ifs8"
let ioff8 = i(vmeas_n) * 1e9
echo "outn8_na = $&ioff8"
quit
.endc
.end
