# ragscale logic, routed netlist

foreach name {RAGSCALE_ODB RAGSCALE_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow/netlist.tcl: environment variable $name is not set"
        exit 1
    }
}
set odb     $::env(RAGSCALE_ODB)
set netlist $::env(RAGSCALE_NETLIST)
if {![file isfile $odb]} {
    puts stderr "flow/netlist.tcl: missing file $odb"
    exit 1
}

# Load the routed design
read_db $odb

# Write every instance, fill and taps included
# Supply pins are left out because the kit's functional models have no supply ports.
write_verilog $netlist
puts "netlist: wrote [llength [get_cells *]] instances of [file tail $odb] to $netlist"
