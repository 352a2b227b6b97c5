ragscale_bias vbp bench
.lib @KIT_LIB@ @CORNER@
.include @NETLIST_DIR@/ragscale_bias.spice
.temp @TEMP@
.param supply=@VDD@

* supply and reference, 250 nA through 100 GOhm
vdd vdd 0 {supply}
iref_source vdd iref 250n
rref_source vdd iref 100G

* bias with a small-signal probe on vbp
xbias iref vbp vbc_core vbc_ext vdd 0 ragscale_bias
iprobe 0 vbp dc 0 ac 1

.control
set num_threads=1
op

* print the levels and the supply current
let vbp = v(vbp)
let vbc_core = v(vbc_core)
let vbc_ext = v(vbc_ext)
let ext_offset = (v(vbc_ext) - v(vbc_core)) * 1e3
let idd = -i(vdd) * 1e6
echo vbp_v = $&vbp
echo vbc_core_v = $&vbc_core
echo vbc_ext_v = $&vbc_ext
echo vbc_ext_offset_mv = $&ext_offset
echo idd_ua = $&idd

* find the conductance that restores vbp
ac dec 10 1k 10k
let gvbp = 1 / mag(v(vbp)[0]) * 1e6
echo gvbp_us = $&gvbp
.endc
.end
