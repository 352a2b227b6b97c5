# ragscale logic synthesis

yosys -import

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "logic/synth.tcl: environment variable $name is not set"
        exit 1
    }
    return $::env($name)
}

proc require_file {path} {
    if {![file exists $path]} {
        puts stderr "logic/synth.tcl: missing file $path"
        exit 1
    }
}

set pdk_root [require_env PDK_ROOT]
set liberty  $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set source   rtl/ragscale_logic.sv
set out_dir  build/logic
require_file $liberty
require_file $source
file mkdir $out_dir

# Keep the mapper off cells that are not plain logic
set dont_use {}
foreach pattern {
    sky130_fd_sc_hd__probe*
    sky130_fd_sc_hd__lpflow_*
    sky130_fd_sc_hd__dly*
    sky130_fd_sc_hd__clkdly*
    sky130_fd_sc_hd__macro_*
} {
    lappend dont_use -dont_use $pattern
}

# Read and elaborate
puts "synth: reading $source"
read_liberty -lib $liberty
read_slang $source --top ragscale_logic
hierarchy -check -top ragscale_logic

# Generic synthesis
synth -top ragscale_logic -flatten
select -assert-none t:\$*latch* t:\$_DLATCH*

# Map flip-flops and logic
puts "synth: mapping to sky130_fd_sc_hd"
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt -purge
opt_clean -purge

# Tie constants and buffer port feedthroughs
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# Check the mapped result
check -assert
select -assert-none t:\$*
select -assert-count 67 t:sky130_fd_sc_hd__dfrtp_1
select -assert-count 67 t:sky130_fd_sc_hd__df* t:sky130_fd_sc_hd__dl* t:sky130_fd_sc_hd__sd* t:sky130_fd_sc_hd__ed*
tee -o $out_dir/ragscale_logic.stat stat -liberty $liberty

# Write the netlists
yosys rename -enumerate
write_verilog -noattr -noexpr -nohex -nodec $out_dir/ragscale_logic.v
write_json $out_dir/ragscale_logic.json
puts "synth: wrote $out_dir/ragscale_logic.v and $out_dir/ragscale_logic.json"
