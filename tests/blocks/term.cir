ragscale_term resistance bench
.lib @KIT_LIB@ @CORNER@
.include @NETLIST_DIR@/ragscale_term.spice
.temp @TEMP@

* force full scale and small currents into the termination and its 3 pF load
ifull 0 full dc 270u ac 1
xfull full 0 ragscale_term
cfull full 0 3p
ismall 0 small 10u
xsmall small 0 ragscale_term

.control
set num_threads=1

* measure the resistance
op
let r_full = v(full) / 270u
let r_small = v(small) / 10u
let v_full = v(full)
echo r_ohm = $&r_full
echo r_small_ohm = $&r_small
echo v_full_v = $&v_full

* find the bandwidth with the next stage input
ac dec 50 1meg 10g
let zmag = mag(v(full))
meas ac f3db when zmag=0.7071067811865476*zmag[0] fall=1
let f3db_mhz = f3db / 1e6
echo f3db_mhz = $&f3db_mhz
.endc
.end
