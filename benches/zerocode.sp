* ragscale zero-code output current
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

* LSB and outn from the 10-bit full scale
* Each op opens a new plot, so values are carried in variables.
op
let lsb = i(vmeas_p) / 1023
set lsb_a = $&lsb
let outn10 = abs(i(vmeas_n)) / $lsb_a
set outn10_lsb = $&outn10

* code 0 in 10-bit mode
alter vnunary dc=0
alter vbincode dc=0
op
let zero10 = abs(i(vmeas_p)) / $lsb_a
set zero10_lsb = $&zero10

* code 0 in 8-bit mode
alter vext dc=0
op
let zero8 = abs(i(vmeas_p)) / $lsb_a
set zero8_lsb = $&zero8

* outn at the 8-bit full scale, where the powered-down cells leak into it
alter vnunary dc=15
alter vbincode dc=15
op
let outn8 = abs(i(vmeas_n)) / $lsb_a
set outn8_lsb = $&outn8
let zero8 = $zero8_lsb
let zero10 = $zero10_lsb

* worst of the two modes
let worst = zero10
if zero8 > zero10
  let worst = zero8
end
let zero10_pa = zero10 * $lsb_a * 1e12
let zero8_pa = zero8 * $lsb_a * 1e12
echo "izero10_pa = $&zero10_pa"
echo "izero8_pa = $&zero8_pa"
echo "izero_lsb = $&worst"

* worst outn of the two modes
let outn10 = $outn10_lsb
let outn8 = $outn8_lsb
let worst_outn = outn10
if outn8 > outn10
  let worst_outn = outn8
end
let outn10_pa = outn10 * $lsb_a * 1e12
let outn8_pa = outn8 * $lsb_a * 1e12
echo "outn10_pa = $&outn10_pa"
echo "outn8_pa = $&outn8_pa"
echo "izero_outn_lsb = $&worst_outn"
quit
.endc
.end
