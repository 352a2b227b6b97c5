ragscale_onlevel start-up bench
.lib @KIT_LIB@ @CORNER@
.include @NETLIST_DIR@/ragscale_unit.spice
.include @NETLIST_DIR@/ragscale_bias.spice
.include @NETLIST_DIR@/ragscale_onlevel.spice
.temp @TEMP@
.param supply=@VDD@

* ramp the supply from zero in 10 us, with a reference that rises with it
* and the matrix gates on vbp
vdd vdd 0 pwl(0 0 10u {supply})
iref_source vdd iref pwl(0 0 10u 250n)
rref_source vdd iref 100G
xbias iref vbp vbc_core vbc_ext vdd 0 ragscale_bias
xon vbp vbc_core vdd on_level vdd 0 ragscale_onlevel
cwire_on on_level 0 60f
cvbp vbp 0 60p

* keep a second copy on a steady supply as the operating point
vdd_ref vdd_ref 0 {supply}
iref_ref vdd_ref iref_ref 250n
rref_ref vdd_ref iref_ref 100G
xbias_ref iref_ref vbp_ref vbc_core_ref vbc_ext_ref vdd_ref 0 ragscale_bias
xon_ref vbp_ref vbc_core_ref vdd_ref on_level_ref vdd_ref 0 ragscale_onlevel
cwire_ref on_level_ref 0 60f

.control
set num_threads=1
tran 1u 1.2m 0 2u

* compare the ramped rail with the steady copy
meas tran level find v(on_level_ref) at=1.2m
meas tran at_50u find v(on_level) at=50u
meas tran at_400u find v(on_level) at=400u
meas tran at_800u find v(on_level) at=800u
meas tran at_1200u find v(on_level) at=1.2m
let start_50u = (at_50u - level) * 1000
let start_400u = (at_400u - level) * 1000
let start_800u = (at_800u - level) * 1000
let start_1200u = (at_1200u - level) * 1000
echo on_level_v = $&level
echo startup_50us_mv = $&start_50u
echo startup_400us_mv = $&start_400u
echo startup_800us_mv = $&start_800u
echo startup_1200us_mv = $&start_1200u
.endc
.end
