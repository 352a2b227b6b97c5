# ragscale logic, routed timing at one corner

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow/timing.tcl: environment variable $name is not set"
        exit 1
    }
    return $::env($name)
}

proc require_file {path} {
    if {![file isfile $path]} {
        puts stderr "flow/timing.tcl: missing file $path"
        exit 1
    }
    return $path
}

set corner  [require_env RAGSCALE_CORNER]
set liberty [require_file [require_env RAGSCALE_LIBERTY]]
set odb     [require_file [require_env RAGSCALE_ODB]]
set spef    [require_file [require_env RAGSCALE_SPEF]]
set sdc     [require_file [require_env RAGSCALE_SDC]]
set report  [require_env RAGSCALE_REPORT]

# Load the routed design with this corner's library alone
puts "timing: $corner corner from [file tail $liberty]"
read_liberty $liberty
read_db $odb

# Constrain on the built tree, derates included
# The kit's extraction rules in the stock flow hold one nominal corner, so both
# corners read the same SPEF.
set ::clock_tree_built 1
read_sdc $sdc
read_spef $spef

# Write the paths for reading
set paths [file rootname $report].paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $paths
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 >> $paths
check_setup -verbose >> $paths
report_parasitic_annotation -report_unannotated >> $paths

# Write the worst slacks
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
set stream [open $report w]
puts $stream "corner $corner"
puts $stream "liberty $liberty"
puts $stream "setup_slack_ns [format %.4f $setup]"
puts $stream "hold_slack_ns [format %.4f $hold]"
close $stream
puts "timing: wrote $report"
