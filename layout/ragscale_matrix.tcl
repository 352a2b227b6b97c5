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

# Cascode-band met2 lines, centre and width, above the cascode gate's lower
# edge. A vdd line runs between the two bias lines, because vbc_gate swings by
# about 1.1 V at a mode change. The three lines fill the gap between the tail
# patch and the drain jog at minimum spacing, so they spread out beyond the
# array, where the spine vias need room.
set band_lines {vbc_core {0.26 0.26} vdd {0.60 0.14} vbc_gate {0.94 0.26}}
set fanned_lines {vbc_core {0.0 0.3} vdd {0.6 0.3} vbc_gate {1.2 0.3}}

# Output tap bars (met3) above the cascode gate's lower edge, one a site,
# and the met4 output tracks of each slot column
set bar_offsets {1.4 2.1 2.8 3.5}
set track_first 6.4
set track_pitch 0.7

# Spines (met3) outside the dummy ring, centre and width
# A vdd spine runs between every two bias spines. The inner spines are just
# wide enough for a via2, and the vdd spine beside the ring sits inside the
# plane's side strip, so all of them fit in the former outline.
set left_spines {vdd -3.9 0.6 vbp -4.77 0.34 vdd -5.41 0.34 vbc_core -6.05 0.34 vdd -6.69 0.34 vbc_gate -7.33 0.34}
set right_spines {vdd 4.4 0.6 vbp 5.4 0.6}

# vdd plane (met3) over the units
# The plane clears the output bars by the wide-metal spacing and every tail
# strap by a hole of that spacing, and reaches down to the bars of the band
# below it.
set plane_gap 0.4
set plane_low -0.4
set plane_high 1.8
set plane_top 0.8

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
set spine_rects {}
foreach {net x width} $left_spines {
    dict lappend spine_x $net $x
    lappend spine_rects $x $width
}
foreach {net x width} $right_spines {
    dict lappend spine_x $net [expr {$array_width + $x}]
    lappend spine_rects [expr {$array_width + $x}] $width
}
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
foreach {x width} $spine_rects {
    set half [expr {$width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {$bottom_row_y - 1.0}] [expr {$x + $half}] [expr {$top_row_y + 8.0}]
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
        set binary_slot [list $row $column]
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
        via1 [expr {$x - 2.32}] [expr {$yc + [lindex [dict get $band_lines $gate] 0]}]

        # tail: met2 segments in both unit rows, a met3 strap up to the source
        set strap [expr {$x - 1.5}]
        set lowest [expr {$y0 + [lindex $unit_row_y 0] + [lindex $tail_lines $site]}]
        lappend straps($row) $strap [expr {$lowest - 0.2}]
        foreach unit_row {0 1} {
            set line [expr {$y0 + [lindex $unit_row_y $unit_row] + [lindex $tail_lines $site]}]
            rect m2 [expr {$x0 + 0.2}] [expr {$line - 0.15}] [expr {$x0 + $slot_width - 0.2}] [expr {$line + 0.15}]
            via2 $strap $line
        }
        rect m3 [expr {$strap - 0.2}] [expr {$lowest - 0.2}] [expr {$strap + 0.2}] [expr {$yc + 0.05}]
        rect m2 [expr {$x - 1.75}] [expr {$yc - 0.3}] [expr {$x - 0.6}] [expr {$yc - 0.015}]
        via1 [expr {$x - 0.8}] [expr {$yc - 0.145}]
        via2 $strap [expr {$yc - 0.155}]

        # drain: met2 jog up to this site's bar
        set bar [expr {$yc + [lindex $bar_offsets $site]}]
        rect m2 [expr {$x + 0.8}] [expr {$yc + 1.215}] [expr {$x + 1.75}] [expr {$yc + 1.49}]
        via1 [expr {$x + 1.0}] [expr {$yc + 1.345}]
        rect m2 [expr {$x + 1.45}] [expr {$yc + 1.215}] [expr {$x + 1.75}] [expr {$bar + 0.19}]
        via2 [expr {$x + 1.6}] $bar
    }
}

# vdd plane (met3) over the units
# The output tracks run on met4 over the units' poly, which is vbp, and every
# piece of metal between them must be tied, or it passes the tracks' swing on
# to vbp. One plane per slot row runs from the bars of the band below it to the
# bias lines of its own band, joined above and below every tail strap, and
# merges with a strip down each side and a plate over each dummy row. Above
# the binary slot it stays clear of that slot's higher bars.
set plane_left [expr {[lindex $left_spines 1] - 0.3}]
set plane_right [expr {$array_width + [lindex $right_spines 1] + 0.3}]
set plane_bottom [expr {$bottom_row_y - 1.0}]
set plane_end [expr {$top_row_y + 8.0}]
set holes {}
for {set row 0} {$row <= $rows} {incr row} {
    set y0 [expr {$row * $slot_pitch}]
    set y1 [expr {$y0 + $plane_low}]
    set y2 [expr {$y0 + $plane_high}]
    set top [expr {$row < $rows ? $y0 + $cascode_y + $plane_top : $plane_end}]
    if {$row == 0} { set y1 $plane_bottom }

    # Raise the lower edge over the binary slot's bars
    set x $plane_left
    if {$row == [lindex $binary_slot 0] + 1} {
        set x0 [expr {[lindex $binary_slot 1] * $slot_width}]
        rect m3 $x $y1 [expr {$x0 - 0.1}] $y2
        set x [expr {$x0 + $slot_width + 0.1}]
    }
    rect m3 $x $y1 $plane_right $y2
    if {$row == $rows} {
        rect m3 $plane_left $y2 $plane_right $top
        continue
    }

    # Leave a hole around each tail strap
    set hole_top [expr {$y0 + $cascode_y + 0.05 + $plane_gap}]
    set pairs [lsort -real -index 0 [lmap {strap bottom} $straps($row) { list $strap $bottom }]]
    set lowest [tcl::mathfunc::min {*}[lmap pair $pairs { lindex $pair 1 }]]
    set hole_bottom [expr {$lowest - $plane_gap}]
    rect m3 $plane_left $y2 $plane_right $hole_bottom
    set x $plane_left
    foreach pair $pairs {
        lassign $pair strap bottom
        set x1 [expr {$strap - 0.2 - $plane_gap}]
        set x2 [expr {$strap + 0.2 + $plane_gap}]
        rect m3 $x $hole_bottom $x1 $hole_top
        rect m3 $x1 $hole_bottom $x2 [expr {$bottom - $plane_gap}]
        lappend holes [list $x1 [expr {$bottom - $plane_gap}] $x2 $hole_top]
        set x $x2
    }
    rect m3 $x $hole_bottom $plane_right $hole_top
    rect m3 $plane_left $hole_top $plane_right $top
}

# Add a strip down each side, clear of the first and last column's bars
rect m3 $plane_left $plane_bottom -0.1 $plane_end
rect m3 [expr {$array_width + 0.1}] $plane_bottom $plane_right $plane_end

# Tie the plane to every vdd line and source rail
# Each unit row gets a via2 on its vdd line and a via1 and via2 stack on its
# source rail between every pair of units, so the plane also feeds the
# sources. None is placed where the plane has a hole or is raised.
proc in_hole {x y} {
    foreach hole $::holes {
        lassign $hole x1 y1 x2 y2
        if {$x > $x1 - 0.2 && $x < $x2 + 0.2 && $y > $y1 - 0.2 && $y < $y2 + 0.2} { return 1 }
    }
    set raised_y [expr {([lindex $::binary_slot 0] + 1) * $::slot_pitch}]
    set raised_x [expr {[lindex $::binary_slot 1] * $::slot_width}]
    if {$y < $raised_y + $::plane_high + 0.2 && $y > $raised_y + $::plane_low
        && $x > $raised_x - 0.5 && $x < $raised_x + $::slot_width + 0.5} { return 1 }
    return 0
}

proc plane_ties {y} {
    for {set index 0} {$index <= 64} {incr index} {
        set x [expr {$index * $::unit_pitch}]
        set line [expr {$y + $::vdd_line}]
        set rail [expr {$y - 0.155}]
        if {![in_hole $x $line]} { via2 $x $line }
        if {![in_hole $x $rail]} {
            via1 $x $rail
            rect m2 [expr {$x - 0.19}] [expr {$rail - 0.19}] [expr {$x + 0.19}] [expr {$rail + 0.19}]
            via2 $x $rail
        }
    }
}

foreach y [list $bottom_row_y $top_row_y] { plane_ties $y }
for {set row 0} {$row < $rows} {incr row} {
    foreach offset $unit_row_y { plane_ties [expr {$row * $slot_pitch + $offset}] }
}

# Cascode gate lines across every band
# Inside the array the lines sit at minimum spacing. Beyond its left edge they
# fan out to the spines, and the vdd line also runs out to the right spine.
for {set row 0} {$row < $rows} {incr row} {
    set yc [expr {$row * $slot_pitch + $cascode_y}]
    foreach {net line} $band_lines {
        lassign $line centre width
        lassign [dict get $fanned_lines $net] outer outer_width
        set y [expr {$yc + $centre}]
        set half [expr {$width / 2.0}]
        set outer_y [expr {$yc + $outer}]
        set outer_half [expr {$outer_width / 2.0}]
        set spine [lindex [dict get $spine_x $net] end]
        if {$net eq "vdd"} {
            set spine [lindex [dict get $spine_x vdd] end-1]
            rect m2 -1.1 [expr {$y - $half}] [expr {$array_width + 0.4}] [expr {$y + $half}]
            rect m2 [expr {$spine - 0.2}] [expr {$outer_y - $outer_half}] -1.0 [expr {$outer_y + $outer_half}]
            rect m2 [expr {$array_width + 0.3}] [expr {$outer_y - $outer_half}] $plane_right [expr {$outer_y + $outer_half}]
        } else {
            rect m2 -0.6 [expr {$y - $half}] $array_width [expr {$y + $half}]
            rect m2 [expr {$spine - 0.2}] [expr {$outer_y - $outer_half}] -0.3 [expr {$outer_y + $outer_half}]
            rect m2 -0.6 [expr {min($y - $half, $outer_y - $outer_half)}] -0.3 [expr {max($y + $half, $outer_y + $outer_half)}]
        }
        spine_tap $net $outer_y m2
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

# Bias and supply ports at the lower end of the left spines
set port_y [expr {$bottom_row_y - 1.0}]
set labelled {}
foreach {net x width} $left_spines {
    if {$net in $labelled} { continue }
    lappend labelled $net
    set half [expr {$width / 2.0}]
    box values [expr {$x - $half}]um $port_y\um [expr {$x + $half}]um [expr {$port_y + 0.6}]um
    label $net s m3
    port make
    if {$net eq "vdd"} { set vdd_index [port index] }
}

# Label vdd at both ends of both vdd spines
# Each is a label of the same port, so the level above feeds the plane from
# all four corners.
set spine_bottom [expr {$bottom_row_y - 1.0}]
set spine_top [expr {$top_row_y + 8.0}]
foreach x [list [lindex $left_spines 1] [expr {$array_width + [lindex $right_spines 1]}]] {
    foreach y [list $spine_bottom [expr {$spine_top - 0.6}]] {
        if {$x == [lindex $left_spines 1] && $y == $spine_bottom} { continue }
        box values [expr {$x - 0.3}]um $y\um [expr {$x + 0.3}]um [expr {$y + 0.6}]um
        label vdd s m3
        port make $vdd_index
    }
}

# Write the views
save ragscale_matrix
gds write ragscale_matrix.gds
puts "ragscale_matrix: wrote $out_dir/ragscale_matrix.gds ([expr {[llength $outputs] / 5}] outputs)"
quit -noprompt
