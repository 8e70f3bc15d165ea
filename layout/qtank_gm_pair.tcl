# sizes, matching circuit/qtank_gm_pair.spice
set finger_w 4.0
set gate_l 0.13
set gm_units 40          ;# per device, two fingers a unit: 80 fingers, 320 um
set gm_rows 2
set cascode_fingers 20   ;# per row, four rows a device: 80 fingers, 320 um
set cascode_rows 4

set unit_pitch 1.6
set row_pitch 6.8

source [file join [file dirname [info script]] draw.tcl]

drc off
snap internal
set gm_unit [device sg13_lv_pmos $finger_w $gate_l 2]
set cascode_cell [device sg13_lv_pmos $finger_w $gate_l $cascode_fingers]
load qtank_gm_pair -force

set half [expr {$finger_w / 2.0}]
set per_row [expr {$gm_units / ($gm_rows / 2)}]
set last [expr {$per_row + 1}]
set right [expr {$last * $unit_pitch}]

# strap slots inside a row, top to bottom: a drain, a source, b source, b drain
set slot_a_drain {1.1 1.8}
set slot_a_source {0.15 0.85}
set slot_b_source {-0.85 -0.15}
set slot_b_drain {-1.8 -1.1}
proc slot {yc pair} { list [expr {$yc + [lindex $pair 0]}] [expr {$yc + [lindex $pair 1]}] }

# transconductors, common centroid over the rows, a dummy at each end
set rows {}
for {set row 0} {$row < $gm_rows} {incr row} {
    set kinds [list d]
    for {set group 0} {$group < $per_row / 4} {incr group} {
        if {$row % 2 == 0} { lappend kinds a b b a } else { lappend kinds b a a b }
    }
    lappend kinds d
    lappend rows $kinds
}

set row_y {}
set index 0
foreach kinds $rows {
    set yc [expr {-$index * $row_pitch}]
    lappend row_y $yc
    set column 0
    foreach kind $kinds {
        set x [expr {$column * $unit_pitch}]
        place gm_${index}_$column $gm_unit $x $yc
        set drains [list [strip $x $gate_l 2 0] [strip $x $gate_l 2 2]]
        set source [strip $x $gate_l 2 1]
        switch $kind {
            a {
                foreach xd $drains { strip_via $xd {*}[slot $yc $slot_a_drain] }
                strip_via $source {*}[slot $yc $slot_a_source]
                rect via2 [expr {$x - 0.3}] [expr {$yc + $half + 0.12}] [expr {$x + 0.3}] [expr {$yc + $half + 0.32}]
            }
            b {
                foreach xd $drains { strip_via $xd {*}[slot $yc $slot_b_drain] }
                strip_via $source {*}[slot $yc $slot_b_source]
                rect via2 [expr {$x - 0.3}] [expr {$yc - $half - 0.32}] [expr {$x + 0.3}] [expr {$yc - $half - 0.12}]
            }
            d {
                # dummy: gate, drains and source to the well tap above
                rect metal1 [expr {$x - 0.64}] [expr {$yc + $half - 0.2}] [expr {$x + 0.64}] [expr {$yc + $half + 1.4}]
            }
        }
        incr column
    }

    set x1 [expr {$unit_pitch - 0.7}]
    set x2 [expr {$right - $unit_pitch + 0.7}]
    foreach pair [list $slot_a_drain $slot_a_source $slot_b_source $slot_b_drain] {
        rect metal3 $x1 {*}[lindex [slot $yc $pair] 0] $x2 {*}[lindex [slot $yc $pair] 1]
    }

    # gate lines: a side on top to the right spine, b side below to the left spine
    set first_a [expr {[lsearch $kinds a] * $unit_pitch - 0.3}]
    set last_b [expr {[lindex [lsearch -all $kinds b] end] * $unit_pitch + 0.3}]
    rect metal3 $first_a [expr {$yc + $half + 0.075}] [expr {$right + 1.6}] [expr {$yc + $half + 0.365}]
    rect metal3 -1.6 [expr {$yc - $half - 0.365}] $last_b [expr {$yc - $half - 0.075}]
    incr index
}
set top_y [lindex $row_y 0]
set bottom_y [lindex $row_y end]

# gate spines
rect metal3 [expr {$right + 1.0}] [expr {$bottom_y + $half + 0.075}] [expr {$right + 1.6}] [expr {$top_y + $half + 0.365}]
rect metal3 -1.6 [expr {$bottom_y - $half - 0.365}] -1.0 [expr {$top_y - $half - 0.075}]

# well taps above, between and below the rows, joined on the left to vdd
set rail_left -3.0
set rail_right [expr {$right + 3.0}]
set gm_rails [list [expr {$top_y + $half + 1.1}]]
foreach yc $row_y { lappend gm_rails [expr {$yc - $row_pitch / 2.0}] }
lset gm_rails end [expr {$bottom_y - $half - 1.1}]
foreach yr $gm_rails {
    rect nsd $rail_left [expr {$yr - 0.3}] $rail_right [expr {$yr + 0.3}]
    rect nsc [expr {$rail_left + 0.1}] [expr {$yr - 0.2}] [expr {$rail_right - 0.1}] [expr {$yr + 0.2}]
    rect metal1 $rail_left [expr {$yr - 0.3}] $rail_right [expr {$yr + 0.3}]
}
set gm_well_top [expr {[lindex $gm_rails 0] + 0.8}]
set gm_well_bottom [expr {[lindex $gm_rails end] - 0.8}]
rect nwell [expr {$rail_left - 0.5}] $gm_well_bottom [expr {$rail_right + 0.5}] $gm_well_top
rect metal1 $rail_left [lindex $gm_rails end] [expr {$rail_left + 0.6}] [lindex $gm_rails 0]

# cascodes, one block a side in its own well, under the side's drain risers
set cascode_width [expr {$cascode_fingers * [finger_pitch $gate_l]}]
set block_x [list [expr {4 * $unit_pitch}] [expr {$right - 4 * $unit_pitch}]]
set substrate_y [expr {$gm_well_bottom - 1.5}]
set cascode_top [expr {$substrate_y - 1.5}]
set cascode_y {}
for {set row 0} {$row < $cascode_rows} {incr row} {
    lappend cascode_y [expr {$cascode_top - 0.8 - $half - 1.1 - $row * $row_pitch}]
}
set cascode_bottom [expr {[lindex $cascode_y end] - $half - 1.1 - 0.8}]

set side 0
foreach xc $block_x {
    set left [expr {$xc - $cascode_width / 2.0 - 0.3}]
    set right_edge [expr {$xc + $cascode_width / 2.0 + 0.3}]
    set outer [expr {$side == 0 ? $left - 1.6 : $right_edge + 1.0}]
    set row 0
    foreach yc $cascode_y {
        place cascode_${side}_$row $cascode_cell $xc $yc
        rect metal3 $left [expr {$yc + 0.2}] $right_edge [expr {$yc + 1.8}]
        if {$side == 0} {
            rect metal3 [expr {$outer}] [expr {$yc - 1.8}] $right_edge [expr {$yc - 0.2}]
        } else {
            rect metal3 $left [expr {$yc - 1.8}] [expr {$outer + 0.6}] [expr {$yc - 0.2}]
        }
        for {set k 0} {$k <= $cascode_fingers} {incr k} {
            set x [strip $xc $gate_l $cascode_fingers $k]
            if {$k % 2 == 0} {
                strip_via $x [expr {$yc + 0.2}] [expr {$yc + 1.8}]
            } else {
                strip_via $x [expr {$yc - 1.8}] [expr {$yc - 0.2}]
            }
        }
        incr row
    }

    # well taps tied to the cascode source, through the outer spine
    set rails [list [expr {[lindex $cascode_y 0] + $half + 1.1}]]
    foreach yc $cascode_y { lappend rails [expr {$yc - $row_pitch / 2.0}] }
    lset rails end [expr {[lindex $cascode_y end] - $half - 1.1}]
    set tap_left [expr {$side == 0 ? $outer : $left}]
    set tap_right [expr {$side == 0 ? $right_edge : $outer + 0.6}]
    foreach yr $rails {
        rect nsd $tap_left [expr {$yr - 0.3}] $tap_right [expr {$yr + 0.3}]
        rect nsc [expr {$tap_left + 0.1}] [expr {$yr - 0.2}] [expr {$tap_right - 0.1}] [expr {$yr + 0.2}]
        rect metal1 $tap_left [expr {$yr - 0.3}] $tap_right [expr {$yr + 0.3}]
        stack [expr {$side == 0 ? $outer : $outer - 0.4}] [expr {$yr - 0.2}]
    }
    rect metal3 $outer [lindex $rails end] [expr {$outer + 0.6}] [lindex $rails 0]
    rect nwell [expr {$tap_left - 0.5}] $cascode_bottom [expr {$tap_right + 0.5}] [expr {$cascode_top}]
    incr side
}

# cascode gates: one metal2 line a row across both blocks, joined in the middle
set middle [expr {$right / 2.0}]
set line_left [expr {[lindex $block_x 0] - $cascode_width / 2.0}]
set line_right [expr {[lindex $block_x 1] + $cascode_width / 2.0}]
foreach yc $cascode_y {
    rect metal2 $line_left [expr {$yc + $half + 0.075}] $line_right [expr {$yc + $half + 0.365}]
    rect via2 [expr {$middle - 0.3}] [expr {$yc + $half + 0.075}] [expr {$middle + 0.3}] [expr {$yc + $half + 0.365}]
}
rect metal3 [expr {$middle - 0.3}] [expr {[lindex $cascode_y end] + $half}] [expr {$middle + 0.3}] [expr {[lindex $cascode_y 0] + $half + 0.42}]

# substrate tie between the wells
rect psd $rail_left [expr {$substrate_y - 0.3}] $rail_right [expr {$substrate_y + 0.3}]
rect psc [expr {$rail_left + 0.1}] [expr {$substrate_y - 0.2}] [expr {$rail_right - 0.1}] [expr {$substrate_y + 0.2}]
rect metal1 $rail_left [expr {$substrate_y - 0.3}] $rail_right [expr {$substrate_y + 0.3}]

# risers on metal4: sources up to the ports, middle nodes down to the cascodes, drains down to the ports
set mirror [expr {$per_row + 1}]
set a_middle [list 2 6]
set a_source [list 4 12]
set b_middle [list [expr {$mirror - 2}] [expr {$mirror - 6}]]
set b_source [list [expr {$mirror - 4}] [expr {$mirror - 12}]]
set gm_top [expr {[lindex $gm_rails 0] + 0.8}]
set port_bottom [expr {$cascode_bottom - 1.0}]
foreach columns [list $a_source $b_source] pair [list $slot_a_source $slot_b_source] {
    foreach column $columns {
        set x [expr {$column * $unit_pitch}]
        rect metal4 [expr {$x - 0.6}] [expr {$bottom_y + [lindex $pair 0]}] [expr {$x + 0.6}] $gm_top
        foreach yc $row_y { via3_on $x {*}[slot $yc $pair] }
    }
}
foreach columns [list $a_middle $b_middle] pair [list $slot_a_drain $slot_b_drain] {
    foreach column $columns {
        set x [expr {$column * $unit_pitch}]
        rect metal4 [expr {$x - 0.6}] [expr {[lindex $cascode_y end] - 1.8}] [expr {$x + 0.6}] [expr {$top_y + [lindex $pair 1]}]
        foreach yc $row_y { via3_on $x {*}[slot $yc $pair] }
        foreach yc $cascode_y { via3_on $x [expr {$yc - 1.8}] [expr {$yc - 0.2}] }
    }
}
set drain_x {}
foreach xc $block_x sign {1 -1} {
    set pair [list [expr {$xc + $sign * -0.8}] [expr {$xc + $sign * 1.2}]]
    lappend drain_x $pair
    foreach x $pair {
        rect metal4 [expr {$x - 0.6}] $port_bottom [expr {$x + 0.6}] [expr {[lindex $cascode_y 0] + 1.8}]
        foreach yc $cascode_y { via3_on $x [expr {$yc + 0.2}] [expr {$yc + 1.8}] }
    }
}

# ports
set x [expr {[lindex $a_source 0] * $unit_pitch}]
label_port srcp metal4 [expr {$x - 0.6}] [expr {$gm_top - 0.8}] [expr {$x + 0.6}] $gm_top
set x [expr {[lindex $b_source 0] * $unit_pitch}]
label_port srcn metal4 [expr {$x - 0.6}] [expr {$gm_top - 0.8}] [expr {$x + 0.6}] $gm_top
set x [lindex $drain_x 0 0]
label_port drainp metal4 [expr {$x - 0.6}] $port_bottom [expr {$x + 0.6}] [expr {$port_bottom + 0.8}]
set x [lindex $drain_x 1 0]
label_port drainn metal4 [expr {$x - 0.6}] $port_bottom [expr {$x + 0.6}] [expr {$port_bottom + 0.8}]
label_port gatep metal3 [expr {$right + 1.0}] [expr {$top_y - 1.0}] [expr {$right + 1.6}] [expr {$top_y - 0.4}]
label_port gaten metal3 -1.6 [expr {$bottom_y + 0.4}] -1.0 [expr {$bottom_y + 1.0}]
label_port casc metal3 [expr {$middle - 0.3}] [expr {[lindex $cascode_y 0] + $half - 0.6}] [expr {$middle + 0.3}] [expr {[lindex $cascode_y 0] + $half}]
label_port vdd metal1 $rail_left [expr {$top_y - 2.0}] [expr {$rail_left + 0.6}] [expr {$top_y - 1.4}]
label_port vss metal1 [expr {$middle - 0.5}] [expr {$substrate_y - 0.3}] [expr {$middle + 0.5}] [expr {$substrate_y + 0.3}]

select top cell
save qtank_gm_pair
