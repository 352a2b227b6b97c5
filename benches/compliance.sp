* ragscale full-scale current against output voltage
.include core_fixture.spice

* outp held by a swept source, outn terminated
vout outp 0 0.5
xterm_n outn 0 ragscale_term
xload_n outn 0 front_end_load

.control
set num_threads=1

* Leave HSPICE compatibility once the netlist is read. In that mode every
* point of a DC sweep is solved from scratch through gmin stepping, while a
* plain sweep starts each point from the last. The flags are set whenever a
* file is read, so an empty script carries the new setting.
set ngbehavior=ps
source benches/compat_ps.txt
* KLU factors the core's matrix at a small part of the cost of the default
* solver, whose reordering took most of the time of each operating point.
option klu
* Start the first point in gmin stepping, with large steps, because plain
* Newton never converges on the drivers from the junction guesses.
option noopiter gminfactor=1000

* sweep outp over the front end's input range
dc vout 0.2 0.8 0.05
let ifs = i(vmeas_p)
let lsb = mean(ifs) / 1023
let shift = (vecmax(ifs) - vecmin(ifs)) / lsb
echo "fs_shift_lsb = $&shift"
let rout = 0.6 / (vecmax(ifs) - vecmin(ifs)) / 1e6
echo "rout_mohm = $&rout"
let first = ifs[0] * 1e6
let last = ifs[12] * 1e6
echo "ifs_at_0v2_ua = $&first"
echo "ifs_at_0v8_ua = $&last"
quit
.endc
.end
