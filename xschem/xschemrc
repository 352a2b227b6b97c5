# ragscale xschem setup

# load the kit setup
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A]} {
  puts stderr "xschem/xschemrc: PDK_ROOT must point at a kit that holds sky130A"
  exit 1
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Batch runs started together would fight over the port that the kit setup
# opens for the bespice waveform viewer, so no port is opened.
unset -nocomplain bespice_listen_port

# add the project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
