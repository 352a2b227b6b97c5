ragscale_unit mirror bench
.lib @KIT_LIB@ @CORNER@
.include @NETLIST_DIR@/ragscale_unit.spice
.temp @TEMP@
.param supply=@VDD@

* bias the reference cell with 250 nA
vdd vdd 0 {supply}
iref vbp 0 250n
xref vbp vbp vdd ragscale_unit

* copy it with the drain at the reference drain voltage
ecopy copy 0 vbp 0 1
xcopy copy vbp vdd ragscale_unit

* copy it with the drain at 0.6 V and 0.9 V
vlow low 0 0.6
xlow low vbp vdd ragscale_unit
vhigh high 0 0.9
xhigh high vbp vdd ragscale_unit

.control
set num_threads=1
op

* print the figures
let vsg = @VDD@ - v(vbp)
let copy_error = (i(ecopy) / 250n - 1) * 100
let rout = 0.3 / (i(vlow) - i(vhigh)) / 1e6
echo vsg_v = $&vsg
echo copy_error_pct = $&copy_error
echo rout_mohm = $&rout
.endc
.end
