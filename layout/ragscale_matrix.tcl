# ragscale current-source matrix

# Paths from the project root, where make layout starts Magic
set out_dir build/layout
set slot_map tools/slotmap.csv
set binary_map tools/binary_slot.csv

# Grid, in um. Every unit is the same cell placed by translation only, so the
# gate runs along x and the source lies below the drain everywhere.
set unit_pitch 2.45
set row_pitch 8.1
set slot_width [expr {8 * $unit_pitch}]
set slot_pitch 19.1
set unit_row_y [list 0.5 [expr {0.5 + $row_pitch}]]
set cascode_y 16.7
set tap_y 18.55
set site_x {2.685 7.585 12.485 17.385}

# Unit-row met2 lines, above the gate's lower edge
set vbp_line 2.0
set vdd_line 2.8
set tail_lines {3.6 4.4 5.2 6.0}

# Cascode-band met2 lines, above the cascode gate's lower edge
set gate_lines {vbc_core 0.38 vbc_gate 0.82}

# Output tap bars (met3) above the cascode gate's lower edge, one a site,
# and the met4 output tracks of each slot column
set bar_offsets {1.4 2.1 2.8 3.5}
set track_first 6.4
set track_pitch 0.7

# Spines (met3) outside the dummy ring
set left_spines {vdd -4.4 vbp -5.4 vbc_core -6.4 vbc_gate -7.4}
set right_spines {vdd 4.4 vbp 5.4}

proc fail {message} {
    puts stderr "ragscale_matrix: $message"
    exit 1
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Square contact of a given side, centred on x, y
proc cut {layer side x y} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { cut via1 0.26 $x $y }
proc via2 {x y} { cut via2 0.28 $x $y }
proc via3 {x y} { cut via3 0.32 $x $y }

# Read a CSV table into a list of dicts, skipping comment lines
proc read_table {path} {
    if {![file exists $path]} { fail "$path: not found" }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set header {}
    set records {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set fields [split $line ,]
        if {$header eq {}} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} { fail "$path: bad record '$line'" }
        set record {}
        foreach name $header value $fields { dict set record $name $value }
        lappend records $record
    }
    return $records
}

# Unit, pfet_01v8 W 1.2 L 7.2
# Origin at the centre of the gate's lower edge. The poly contact is on the
# left only, so every unit sees the same neighbours.
proc draw_unit {} {
    load ragscale_matrix_unit
    rect pdiff -0.6 -0.29 0.6 7.49
    rect poly -1.085 0 0.73 7.2
    rect pdiffc -0.54 -0.23 0.54 -0.06
    rect pdiffc -0.54 7.26 0.54 7.43
    rect polycont -1.005 0.5 -0.835 6.7
    rect li -1.005 0.42 -0.835 6.78
    rect li -0.62 -0.23 0.62 -0.06
    rect li -0.62 7.26 0.62 7.43
    rect mcon -1.005 0.5 -0.835 6.7
    rect mcon -0.54 -0.23 0.54 -0.06
    rect mcon -0.54 7.26 0.54 7.43
    rect m1 -1.07 0.44 -0.77 6.76
    rect m1 -0.6 -0.29 0.6 0.0
    rect m1 -0.6 7.2 0.6 7.49
    save ragscale_matrix_unit
}

# Cascode, pfet_01v8_lvt W 4 L 1.2
# Origin at the centre of the gate's lower edge, poly contact on the left.
proc draw_cascode {} {
    load ragscale_matrix_cascode
    rect pdiff -2.0 -0.29 2.0 1.49
    rect pfetlvt -2.0 0 2.0 1.2
    rect poly -2.485 0 -2.0 1.2
    rect poly 2.0 0 2.13 1.2
    rect pdiffc -1.94 -0.23 1.94 -0.06
    rect pdiffc -1.94 1.26 1.94 1.43
    rect polycont -2.405 0.08 -2.235 1.12
    rect li -2.405 0.0 -2.235 1.2
    rect li -2.02 -0.23 2.02 -0.06
    rect li -2.02 1.26 2.02 1.43
    rect mcon -2.405 0.25 -2.235 0.95
    rect mcon -1.94 -0.23 1.94 -0.06
    rect mcon -1.94 1.26 1.94 1.43
    rect m1 -2.47 -0.3 -2.17 1.5
    rect m1 -2.0 -0.29 2.0 0.0
    rect m1 -2.0 1.2 2.0 1.49
    save ragscale_matrix_cascode
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# Unit with its gate and drain joined to met2 lines at heights above y.
# A dummy takes both to the vdd line.
proc unit {x y gate_line drain_line} {
    place ragscale_matrix_unit $x $y
    via1 [expr {$x - 0.92}] [expr {$y + $gate_line}]
    rect m1 [expr {$x - 0.15}] [expr {$y + $drain_line - 0.2}] [expr {$x + 0.15}] [expr {$y + 7.2}]
    via1 $x [expr {$y + $drain_line}]
}

proc dummy_unit {x y} {
    unit $x $y $::vdd_line $::vdd_line
}

# Source rail, line set and vdd line of one unit row across the whole array
proc unit_row_wiring {y with_vbp} {
    global left_edge right_edge vbp_line vdd_line
    rect m1 $left_edge [expr {$y - 0.31}] $right_edge [expr {$y + 0.0}]
    rect m2 $left_edge [expr {$y + $vdd_line - 0.15}] $right_edge [expr {$y + $vdd_line + 0.15}]
    spine_tap vdd [expr {$y + $vdd_line}] m2
    spine_tap vdd [expr {$y - 0.155}] m1
    if {$with_vbp} {
        rect m2 $left_edge [expr {$y + $vbp_line - 0.15}] $right_edge [expr {$y + $vbp_line + 0.15}]
        spine_tap vbp [expr {$y + $vbp_line}] m2
    }
}

# Join a horizontal line to its spines; met1 lines take a via1 first
proc spine_tap {net y layer} {
    global spine_x
    foreach x [dict get $spine_x $net] {
        if {$layer eq "m1"} {
            via1 $x $y
            rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        }
        via2 $x $y
    }
}

# Tap strip of one band, merged with the source rail of the unit row above it
proc tap_strip {y_tap y_rail} {
    global left_edge right_edge
    rect nsubdiff $::tap_left_diff $y_tap $::tap_right_diff [expr {$y_tap + 0.41}]
    rect nsc [expr {$::tap_left_diff + 0.12}] [expr {$y_tap + 0.12}] [expr {$::tap_right_diff - 0.12}] [expr {$y_tap + 0.29}]
    rect li [expr {$::tap_left_diff + 0.04}] [expr {$y_tap + 0.12}] [expr {$::tap_right_diff - 0.04}] [expr {$y_tap + 0.29}]
    rect mcon [expr {$::tap_left_diff + 0.12}] [expr {$y_tap + 0.12}] [expr {$::tap_right_diff - 0.12}] [expr {$y_tap + 0.29}]
    rect m1 $left_edge [expr {$y_tap + 0.06}] $right_edge $y_rail
}

# Read the tables
set slots [read_table $slot_map]
set binary_units [read_table $binary_map]
if {[llength $slots] != 64} { fail "$slot_map: [llength $slots] slots, expected 64" }
if {[llength $binary_units] != 16} { fail "$binary_map: [llength $binary_units] units, expected 16" }
set taken {}
foreach record $slots {
    set key [dict get $record row],[dict get $record column]
    if {[dict exists $taken $key]} { fail "$slot_map: slot $key used twice" }
    dict set taken $key [dict get $record cell]
}

# Array extent
set columns 8
set rows 8
set array_width [expr {$columns * $slot_width}]
set left_unit [expr {-0.5 * $unit_pitch}]
set right_unit [expr {$array_width + 0.5 * $unit_pitch}]
set bottom_row_y [expr {[lindex $unit_row_y 1] - $slot_pitch}]
set top_row_y [expr {$rows * $slot_pitch + [lindex $unit_row_y 0]}]
set spine_x {}
foreach {net x} $left_spines { dict lappend spine_x $net $x }
foreach {net x} $right_spines { dict lappend spine_x $net [expr {$array_width + $x}] }
set left_edge -7.8
set right_edge [expr {$array_width + 5.8}]
set tap_left_diff [expr {$left_unit - 1.2}]
set tap_right_diff [expr {$right_unit + 1.2}]
set track_bottom [expr {$bottom_row_y - 1.8}]
set track_top [expr {($rows - 1) * $slot_pitch + $cascode_y + [lindex $bar_offsets end] + 0.5}]

file mkdir $out_dir
cd $out_dir
drc off
draw_unit
draw_cascode
load ragscale_matrix
select top cell

# Well over the whole array
rect nwell [expr {$tap_left_diff - 0.6}] [expr {$bottom_row_y - 1.0}] \
    [expr {$tap_right_diff + 0.6}] [expr {$top_row_y + 8.4}]

# Spines
foreach {net xs} $spine_x {
    foreach x $xs {
        rect m3 [expr {$x - 0.3}] [expr {$bottom_row_y - 1.0}] [expr {$x + 0.3}] [expr {$top_row_y + 8.0}]
    }
}

# Dummy rows, top and bottom, 66 units each
foreach y [list $bottom_row_y $top_row_y] {
    for {set column -1} {$column <= 64} {incr column} {
        dummy_unit [expr {($column + 0.5) * $unit_pitch}] $y
    }
    unit_row_wiring $y 0
}

# Tap strips, one under each slot row and one above the last
for {set row 0} {$row <= $rows} {incr row} {
    set base [expr {$row * $slot_pitch}]
    tap_strip [expr {$base + $tap_y - $slot_pitch}] [expr {$base + [lindex $unit_row_y 0]}]
    spine_tap vdd [expr {$base + $tap_y - $slot_pitch + 0.2}] m1
}

# Slots
foreach record $slots {
    set row [dict get $record row]
    set column [dict get $record column]
    set cell [dict get $record cell]
    set x0 [expr {$column * $slot_width}]
    set y0 [expr {$row * $slot_pitch}]
    set yc [expr {$y0 + $cascode_y}]

    # Choose each unit's tail line and each site's cascode
    # Site 0 serves a unary slot, whose 16 units share tail line 0.
    set unit_tail {}
    if {$cell eq "binary"} {
        set weight_site {8 0 4 1 2 2 1 3}
        foreach unit $binary_units {
            set weight [dict get $unit weight]
            set key [dict get $unit unit_row],[dict get $unit unit_column]
            if {$weight == 0} {
                dict set unit_tail $key dummy
            } else {
                dict set unit_tail $key [dict get $weight_site $weight]
            }
        }
        set sites {0 vbc_core 1 vbc_core 2 vbc_core 3 vbc_core}
    } else {
        for {set unit_row 0} {$unit_row < 2} {incr unit_row} {
            for {set unit_column 0} {$unit_column < 8} {incr unit_column} {
                dict set unit_tail $unit_row,$unit_column 0
            }
        }
        set sites [list 0 [expr {$cell < 15 ? "vbc_core" : "vbc_gate"}]]
    }

    # Draw the units
    for {set unit_row 0} {$unit_row < 2} {incr unit_row} {
        set y [expr {$y0 + [lindex $unit_row_y $unit_row]}]
        for {set unit_column 0} {$unit_column < 8} {incr unit_column} {
            set x [expr {$x0 + ($unit_column + 0.5) * $unit_pitch}]
            set tail [dict get $unit_tail $unit_row,$unit_column]
            if {$tail eq "dummy"} {
                dummy_unit $x $y
            } else {
                unit $x $y $vbp_line [lindex $tail_lines $tail]
            }
        }
    }

    # Draw the cascodes, tails and taps to the output bars
    foreach {site gate} $sites {
        set x [expr {$x0 + [lindex $site_x $site]}]
        place ragscale_matrix_cascode $x $yc
        via1 [expr {$x - 2.32}] [expr {$yc + [dict get $gate_lines $gate]}]

        # tail: met2 segments in both unit rows, a met3 strap up to the source
        set strap [expr {$x - 1.5}]
        lappend straps($row) $strap
        set lowest [expr {$y0 + [lindex $unit_row_y 0] + [lindex $tail_lines $site]}]
        foreach unit_row {0 1} {
            set line [expr {$y0 + [lindex $unit_row_y $unit_row] + [lindex $tail_lines $site]}]
            rect m2 [expr {$x0 + 0.2}] [expr {$line - 0.15}] [expr {$x0 + $slot_width - 0.2}] [expr {$line + 0.15}]
            via2 $strap $line
        }
        rect m3 [expr {$strap - 0.2}] [expr {$lowest - 0.2}] [expr {$strap + 0.2}] [expr {$yc + 0.05}]
        rect m2 [expr {$x - 1.75}] [expr {$yc - 0.3}] [expr {$x - 0.6}] [expr {$yc + 0.01}]
        via1 [expr {$x - 0.8}] [expr {$yc - 0.145}]
        via2 $strap [expr {$yc - 0.155}]

        # drain: met2 jog up to this site's bar
        set bar [expr {$yc + [lindex $bar_offsets $site]}]
        rect m2 [expr {$x + 0.8}] [expr {$yc + 1.2}] [expr {$x + 1.75}] [expr {$yc + 1.49}]
        via1 [expr {$x + 1.0}] [expr {$yc + 1.345}]
        rect m2 [expr {$x + 1.45}] [expr {$yc + 1.2}] [expr {$x + 1.75}] [expr {$bar + 0.19}]
        via2 [expr {$x + 1.6}] $bar
    }
}

# vdd shield (met3) over the units of every slot row
# The output tracks run on met4 over the units' poly, which is vbp, and each
# track's swing would couple about 2 fF into vbp, whose 64-unit diode takes some
# 200 ns to restore it. A plane tied to the inner vdd spines takes that charge
# instead. It stays clear of the output bars of the band below and breaks
# around the tail straps.
set shield_bottom 1.8
set shield_top 16.0
set shield_gap 0.6
for {set row 0} {$row < $rows} {incr row} {
    set y1 [expr {$row * $slot_pitch + $shield_bottom}]
    set y2 [expr {$row * $slot_pitch + $shield_top}]
    set x [expr {[lindex $left_spines 1] - 0.3}]
    foreach strap [lsort -real $straps($row)] {
        rect m3 $x $y1 [expr {$strap - $shield_gap}] $y2
        set x [expr {$strap + $shield_gap}]
    }
    rect m3 $x $y1 [expr {$array_width + [lindex $right_spines 1] + 0.3}] $y2
}

# Cascode gate lines across every band
for {set row 0} {$row < $rows} {incr row} {
    set yc [expr {$row * $slot_pitch + $cascode_y}]
    foreach {net offset} $gate_lines {
        set y [expr {$yc + $offset}]
        rect m2 $left_edge [expr {$y - 0.15}] $array_width [expr {$y + 0.15}]
        spine_tap $net $y m2
    }
}

# Unit-row wiring and side dummies
for {set row 0} {$row < $rows} {incr row} {
    foreach offset $unit_row_y {
        set y [expr {$row * $slot_pitch + $offset}]
        unit_row_wiring $y 1
        dummy_unit [expr {$left_unit}] $y
        dummy_unit [expr {$right_unit}] $y
    }
}

# Output bars and tracks
# Every output takes one full-width met3 bar and one met4 track of the full
# array height, so every slot loads its switch alike.
set outputs {}
foreach record $slots {
    set row [dict get $record row]
    set column [dict get $record column]
    set cell [dict get $record cell]
    if {$cell eq "binary"} {
        lappend outputs bin_8 $row $column 0 $row
        lappend outputs bin_4 $row $column 1 8
        lappend outputs bin_2 $row $column 2 9
        lappend outputs bin_1 $row $column 3 10
    } else {
        lappend outputs cell_$cell $row $column 0 $row
    }
}
foreach {name row column site track} $outputs {
    set x0 [expr {$column * $slot_width}]
    set bar [expr {$row * $slot_pitch + $cascode_y + [lindex $bar_offsets $site]}]
    set x [expr {$x0 + $track_first + $track * $track_pitch}]
    rect m3 [expr {$x0 + 0.3}] [expr {$bar - 0.19}] [expr {$x0 + $slot_width - 0.3}] [expr {$bar + 0.19}]
    via3 $x $bar
    rect m4 [expr {$x - 0.2}] $track_bottom [expr {$x + 0.2}] $track_top
    box values [expr {$x - 0.2}]um $track_bottom\um [expr {$x + 0.2}]um [expr {$track_bottom + 0.4}]um
    label $name s m4
    port make
}

# Bias and supply ports on the left spines
set port_y [expr {$bottom_row_y - 1.0}]
foreach {net x} $left_spines {
    box values [expr {$x - 0.3}]um $port_y\um [expr {$x + 0.3}]um [expr {$port_y + 0.6}]um
    label $net s m3
    port make
}

# Write the views
save ragscale_matrix
gds write ragscale_matrix.gds
puts "ragscale_matrix: wrote $out_dir/ragscale_matrix.gds ([expr {[llength $outputs] / 5}] outputs)"
quit -noprompt
