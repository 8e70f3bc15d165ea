# sizes, matching circuit/qtank_input_pair.spice
set pair_finger_w 4.0
set pair_l 0.13
set pair_units 20        ;# per device, two fingers a unit: 40 fingers, 160 um
set switch_finger_w 5.0
set switch_fingers 10    ;# per half
set source_finger_w 8.0
set source_l 0.5
set source_fingers 18    ;# per device, two rows of two: 36 fingers, 288 um a half
set cap_side 30.0        ;# eight cap_cmim of 30 by 30 um, 11 pF in all
set inverter_n_w 2.0
set inverter_p_w 4.0

set unit_pitch 1.6
set row_pitch 6.8

source [file join [file dirname [info script]] draw.tcl]

drc off
snap internal
set pair_unit [device sg13_lv_nmos $pair_finger_w $pair_l 2]
set switch_cell [device sg13_lv_nmos $switch_finger_w $pair_l $switch_fingers]
# no via on its gate contacts: at 8 um the generator's strips come within 0.105 um of them on metal2
set source_cell [device sg13_lv_nmos $source_finger_w $source_l $source_fingers {viagate 0}]
set inverter_n [device sg13_lv_nmos $inverter_n_w $pair_l 1]
set inverter_p [device sg13_lv_pmos $inverter_p_w $pair_l 1]
set cap_cell [device_cap $cap_side]
load qtank_input_pair -force

# pair, common centroid over two rows with a dummy at each end
set row1 [list d]
set row2 [list d]
for {set group 0} {$group < $pair_units / 4} {incr group} {
    lappend row1 a b b a
    lappend row2 b a a b
}
lappend row1 d
lappend row2 d
set y1 0.0
set y2 [expr {-$row_pitch}]
set half [expr {$pair_finger_w / 2.0}]
set last [expr {[llength $row1] - 1}]
set right [expr {$last * $unit_pitch}]

set index 0
foreach row [list $row1 $row2] yc [list $y1 $y2] {
    set column 0
    foreach kind $row {
        set x [expr {$column * $unit_pitch}]
        place pair_${index}_$column $pair_unit $x $yc
        set drains [list [strip $x $pair_l 2 0] [strip $x $pair_l 2 2]]
        set source [strip $x $pair_l 2 1]
        switch $kind {
            a {
                foreach xd $drains { strip_via $xd [expr {$yc + 1.1}] [expr {$yc + 1.75}] }
                strip_via $source [expr {$yc - 0.8}] [expr {$yc - 0.15}]
                rect via2 [expr {$x - 0.3}] [expr {$yc + $half + 0.12}] [expr {$x + 0.3}] [expr {$yc + $half + 0.32}]
            }
            b {
                foreach xd $drains { strip_via $xd [expr {$yc + 0.15}] [expr {$yc + 0.8}] }
                strip_via $source [expr {$yc - 1.75}] [expr {$yc - 1.1}]
                rect via2 [expr {$x - 0.3}] [expr {-$half + $yc - 0.32}] [expr {$x + 0.3}] [expr {-$half + $yc - 0.12}]
            }
            d {
                # dummy: gate, drains and source to the substrate rail
                rect metal1 [expr {$x - 0.64}] [expr {$yc + $half - 0.2}] [expr {$x + 0.64}] [expr {$yc + $half + 1.4}]
            }
        }
        incr column
    }
    incr index

    # straps from the top: outp, outn, tailp, tailn
    set x1 [expr {$unit_pitch - 0.7}]
    set x2 [expr {$right - $unit_pitch + 0.7}]
    foreach {low high} {1.1 1.75 0.15 0.8 -0.8 -0.15 -1.75 -1.1} {
        rect metal3 $x1 [expr {$yc + $low}] $x2 [expr {$yc + $high}]
    }

    # gate lines: a side on top to the right spine, b side below to the left spine
    set first_a [expr {[lsearch $row a] * $unit_pitch - 0.3}]
    set last_b [expr {[lsearch -all $row b] == "" ? 0 : [lindex [lsearch -all $row b] end] * $unit_pitch + 0.3}]
    rect metal3 $first_a [expr {$yc + $half + 0.075}] [expr {$right + 1.6}] [expr {$yc + $half + 0.365}]
    rect metal3 -1.6 [expr {$yc - $half - 0.365}] $last_b [expr {$yc - $half - 0.075}]
}

# gate spines
rect metal3 [expr {$right + 1.0}] [expr {$y2 + $half + 0.075}] [expr {$right + 1.6}] [expr {$y1 + $half + 0.365}]
rect metal3 -1.6 [expr {$y2 - $half - 0.365}] -1.0 [expr {$y1 - $half - 0.075}]

# substrate rails above, between and below the rows
set rail_left -3.0
set rail_right [expr {$right + 3.0}]
foreach yr [list [expr {$y1 + $half + 1.1}] [expr {$y1 - $row_pitch / 2.0}] [expr {$y2 - $half - 1.1}]] {
    rect psd $rail_left [expr {$yr - 0.3}] $rail_right [expr {$yr + 0.3}]
    rect psc [expr {$rail_left + 0.1}] [expr {$yr - 0.2}] [expr {$rail_right - 0.1}] [expr {$yr + 0.2}]
    rect metal1 $rail_left [expr {$yr - 0.3}] $rail_right [expr {$yr + 0.3}]
}


# drain risers on metal4, two of each, spread over the rows
set outp_x [list [expr {3 * $unit_pitch}] [expr {($pair_units - 5) * $unit_pitch}]]
set outn_x [list [expr {5 * $unit_pitch}] [expr {($pair_units - 3) * $unit_pitch}]]
set top [expr {$y1 + $half + 1.8}]
foreach x $outp_x {
    rect metal4 [expr {$x - 0.6}] [expr {$y2 + 1.0}] [expr {$x + 0.6}] $top
    foreach yc [list $y1 $y2] { via3_on $x [expr {$yc + 1.0}] [expr {$yc + 1.85}] }
}
foreach x $outn_x {
    rect metal4 [expr {$x - 0.6}] [expr {$y2 + 0.05}] [expr {$x + 0.6}] $top
    foreach yc [list $y1 $y2] { via3_on $x [expr {$yc + 0.05}] [expr {$yc + 0.9}] }
}

# tail switch halves below the pair, tailp on the left
set switch_x [expr {$right / 2.0}]
set switch_y [expr {$y2 - $half - 1.4 - $switch_finger_w / 2.0 - 0.9}]
set switch_half [expr {$switch_finger_w / 2.0}]
set switch_offset [expr {$switch_fingers * [finger_pitch $pair_l] / 2.0 + 0.75}]
set tail_x [list [expr {$switch_x - $switch_offset}] [expr {$switch_x + $switch_offset}]]
foreach x0 $tail_x name {tail_switch_p tail_switch_n} top_y [list [expr {$y1 - 0.15}] [expr {$y1 - 1.1}]] {
    place $name $switch_cell $x0 $switch_y
    set left [expr {[strip $x0 $pair_l $switch_fingers 0] - 0.3}]
    set right_edge [expr {[strip $x0 $pair_l $switch_fingers $switch_fingers] + 0.3}]
    rect metal3 $left [expr {$switch_y + 0.3}] $right_edge [expr {$switch_y + 2.1}]
    rect metal3 $left [expr {$switch_y - 2.1}] $right_edge [expr {$switch_y - 0.3}]
    for {set k 0} {$k <= $switch_fingers} {incr k} {
        set x [strip $x0 $pair_l $switch_fingers $k]
        if {$k % 2 == 0} {
            strip_via $x [expr {$switch_y + 0.3}] [expr {$switch_y + 2.1}]
        } else {
            strip_via $x [expr {$switch_y - 2.1}] [expr {$switch_y - 0.3}]
        }
    }
}
set switch_left [expr {[strip [lindex $tail_x 0] $pair_l $switch_fingers 0] - 0.3}]
set switch_right [expr {[strip [lindex $tail_x 1] $pair_l $switch_fingers $switch_fingers] + 0.3}]

# tail risers, each to its own strap in both rows
foreach x $tail_x low {-0.8 -1.75} high {-0.15 -1.1} {
    rect metal4 [expr {$x - 0.6}] [expr {$switch_y + 0.3}] [expr {$x + 0.6}] [expr {$y1 + $high}]
    foreach yc [list $y1 $y2] { rect via3 [expr {$x - 0.4}] [expr {$yc + $low + 0.1}] [expr {$x + 0.4}] [expr {$yc + $high - 0.1}] }
    via3_on $x [expr {$switch_y + 0.3}] [expr {$switch_y + 2.1}]
}

# switch gate line, out to the kick inverter
set kick_x [expr {$switch_right + 3.0}]
rect metal2 $switch_left [expr {$switch_y + $switch_half + 0.075}] [expr {$kick_x - 0.155}] [expr {$switch_y + $switch_half + 0.365}]

# kick inverter
set pmos_x [expr {$kick_x + 4.0}]
place kick_n $inverter_n $kick_x $switch_y
place kick_p $inverter_p $pmos_x $switch_y
set n_drain [strip $kick_x $pair_l 1 0]
set n_source [strip $kick_x $pair_l 1 1]
set p_drain [strip $pmos_x $pair_l 1 0]
set p_source [strip $pmos_x $pair_l 1 1]
strip_via $n_drain [expr {$switch_y + 0.05}] [expr {$switch_y + 0.85}]
strip_via $p_drain [expr {$switch_y + 0.05}] [expr {$switch_y + 0.85}]
rect metal3 [expr {$n_drain - 0.1}] [expr {$switch_y + 0.15}] [expr {$p_drain + 0.1}] [expr {$switch_y + 0.75}]
rect metal3 [expr {$n_drain - 0.1}] [expr {$switch_y + 0.15}] [expr {$n_drain + 0.1}] [expr {$switch_y + $switch_half + 0.365}]
rect via2 [expr {$n_drain - 0.1}] [expr {$switch_y + $switch_half + 0.075}] [expr {$n_drain + 0.1}] [expr {$switch_y + $switch_half + 0.365}]

# inverter input, with the bottom gate pads grown to the metal2 minimum area
rect metal2 [expr {$kick_x - 0.3}] [expr {$switch_y - $inverter_n_w / 2.0 - 0.365}] [expr {$kick_x + 0.3}] [expr {$switch_y - $inverter_n_w / 2.0 - 0.075}]
rect metal2 [expr {$pmos_x - 0.3}] [expr {$switch_y - $inverter_p_w / 2.0 - 0.365}] [expr {$pmos_x + 0.3}] [expr {$switch_y - $inverter_p_w / 2.0 - 0.075}]
set n_pad [expr {$switch_y + $inverter_n_w / 2.0}]
set p_pad [expr {$switch_y + $inverter_p_w / 2.0}]
rect metal2 [expr {$kick_x - 0.2}] [expr {$n_pad + 0.075}] [expr {$pmos_x - 0.6}] [expr {$n_pad + 0.365}]
rect metal2 [expr {$pmos_x - 0.8}] [expr {$n_pad + 0.075}] [expr {$pmos_x - 0.6}] [expr {$p_pad + 0.365}]
rect metal2 [expr {$pmos_x - 0.8}] [expr {$p_pad + 0.075}] [expr {$pmos_x + 0.2}] [expr {$p_pad + 0.365}]

# inverter supplies: nmos source down to the rail, pmos source up to the well tap
set rail_mid [expr {$switch_y - $switch_half - 0.9}]
strip_via $n_source [expr {$switch_y - 0.8}] [expr {$switch_y - 0.0}]
rect metal3 [expr {$n_source - 0.1}] [expr {$rail_mid - 0.2}] [expr {$n_source + 0.1}] [expr {$switch_y - 0.1}]
rect metal3 [expr {$n_source - 0.1}] [expr {$rail_mid - 0.2}] [expr {$n_source + 0.9}] [expr {$rail_mid + 0.2}]
stack [expr {$n_source - 0.1}] [expr {$rail_mid - 0.2}]
set tap_x [expr {$pmos_x + 1.2}]
rect nwell [expr {$pmos_x - 1.3}] [expr {$switch_y - $inverter_p_w / 2.0 - 0.6}] [expr {$pmos_x + 2.4}] [expr {$p_pad + 0.9}]
rect nsd $tap_x [expr {$switch_y - 1.5}] [expr {$tap_x + 0.6}] [expr {$switch_y + 1.5}]
rect nsc [expr {$tap_x + 0.1}] [expr {$switch_y - 1.4}] [expr {$tap_x + 0.5}] [expr {$switch_y + 1.4}]
rect metal1 $tap_x [expr {$switch_y - 1.5}] [expr {$tap_x + 0.6}] [expr {$switch_y + 1.5}]
strip_via $p_source [expr {$switch_y - 0.8}] [expr {$switch_y - 0.0}]
rect metal3 [expr {$p_source - 0.1}] [expr {$switch_y - 0.7}] [expr {$tap_x + 1.1}] [expr {$switch_y - 0.1}]
stack [expr {$tap_x + 0.1}] [expr {$switch_y - 0.6}]

# tail source, two halves
set source_half [expr {$source_finger_w / 2.0}]
set source_y1 [expr {$rail_mid - 0.3 - 0.5 - $source_half - 0.4}]
set source_y2 [expr {$source_y1 - $source_finger_w - 2.0}]
set source_offset [expr {$source_fingers * [finger_pitch $source_l] / 2.0 + 0.6}]
set source_x [list [expr {$switch_x - $source_offset}] [expr {$switch_x + $source_offset}]]
set source_left [expr {[strip [lindex $source_x 0] $source_l $source_fingers 0] - 0.3}]
set source_right [expr {[strip [lindex $source_x 1] $source_l $source_fingers $source_fingers] + 0.3}]
set bias_x [expr {$source_right + 0.8}]
foreach yc [list $source_y1 $source_y2] row {a b} {
    foreach x0 $source_x side {p n} {
        place tail_source_${row}_$side $source_cell $x0 $yc
        rect metal3 [expr {[strip $x0 $source_l $source_fingers 0] - 0.3}] [expr {$yc + 0.3}] \
            [expr {[strip $x0 $source_l $source_fingers $source_fingers] + 0.3}] [expr {$yc + 3.6}]
        for {set k 0} {$k <= $source_fingers} {incr k} {
            set x [strip $x0 $source_l $source_fingers $k]
            if {$k % 2 == 0} {
                strip_via $x [expr {$yc + 0.3}] [expr {$yc + 3.6}]
            } else {
                strip_via $x [expr {$yc - 3.6}] [expr {$yc - 0.3}]
            }
        }
    }
    rect metal3 -3.0 [expr {$yc - 3.6}] $source_right [expr {$yc - 0.3}]
    rect metal1 [expr {$source_left + 0.5}] [expr {$yc + $source_half + 0.115}] [expr {$bias_x + 0.6}] [expr {$yc + $source_half + 0.325}]
    stack [expr {$bias_x - 0.4}] [expr {$yc + $source_half + 0.02}]
}
rect metal3 $bias_x [expr {$source_y2 + $source_half + 0.02}] [expr {$bias_x + 0.6}] [expr {$source_y1 + $source_half + 0.42}]

# mid risers, each switch half down to its own column of the tail source
foreach x $tail_x {
    rect metal4 [expr {$x - 0.6}] [expr {$source_y2 + 0.3}] [expr {$x + 0.6}] [expr {$switch_y - 0.3}]
    via3_on $x [expr {$switch_y - 2.1}] [expr {$switch_y - 0.3}]
    foreach yc [list $source_y1 $source_y2] { via3_on $x [expr {$yc + 0.3}] [expr {$yc + 3.6}] }
}

# substrate rails around the switch and the tail source, joined on the left
set bottom [expr {$source_y2 - $source_half - 1.0}]
set rail_end [expr {$pmos_x + 2.4}]
foreach yr [list $rail_mid [expr {$source_y1 - $source_half - 1.0}] $bottom] {
    rect psd $rail_left [expr {$yr - 0.3}] $rail_end [expr {$yr + 0.3}]
    rect psc [expr {$rail_left + 0.1}] [expr {$yr - 0.2}] [expr {$rail_end - 0.1}] [expr {$yr + 0.2}]
    rect metal1 $rail_left [expr {$yr - 0.3}] $rail_end [expr {$yr + 0.3}]
}
rect metal1 $rail_left [expr {$bottom - 0.3}] [expr {$rail_left + 0.6}] [expr {$y1 + $half + 1.4}]
rect metal3 $rail_left [expr {$source_y2 - 3.6}] [expr {$rail_left + 0.6}] [expr {$source_y1 - 0.3}]
foreach yc [list $source_y1 $source_y2] { stack $rail_left [expr {$yc - 2.0}] }

# tail cap: four columns of two cap_cmim, a and b columns the other way round
set plate [expr {$cap_side / 2.0 + 0.6}]
set contact [expr {$cap_side / 2.0 - 0.2}]
set column_pitch [expr {2.0 * $plate + 3.0}]
set block_left [expr {max($rail_end, $bias_x + 0.6, $right + 1.6) + 3.0}]
set block_top -17.4
set cap_y [list [expr {$block_top - $plate}] [expr {$block_top - 3.0 * $plate - 2.0}]]
set tailp_bus {-9.5 -7.5}
set tailn_bus {-13.2 -11.2}
set block_right [expr {$block_left + 4 * $column_pitch - 3.0}]

# tail buses on TopMetal1, from the risers over the cell to the cap
foreach x $tail_x bus [list $tailp_bus $tailn_bus] via_y {-8.9 -10.7} {
    lassign $bus low high
    set middle [expr {($low + $high) / 2.0}]
    rect metal6 [expr {$x - 0.6}] $low $block_right $high
    rect metal5 [expr {$x - 0.6}] [expr {min($via_y, $middle) - 0.6}] [expr {$x + 2.2}] [expr {max($via_y, $middle) + 0.6}]
    rect via4 [expr {$x - 0.4}] [expr {$via_y - 0.4}] [expr {$x + 0.4}] [expr {$via_y + 0.4}]
    rect via5 [expr {$x + 1.0}] [expr {$middle - 0.4}] [expr {$x + 1.8}] [expr {$middle + 0.4}]
}

foreach column {0 1 2 3} kind {a b b a} {
    set xc [expr {$block_left + $plate + $column * $column_pitch}]
    set y_top [lindex $cap_y 0]
    set y_bottom [lindex $cap_y 1]
    place cap_${column}_0 $cap_cell $xc $y_top
    place cap_${column}_1 $cap_cell $xc $y_bottom
    rect metal5 [expr {$xc - $plate}] [expr {$y_bottom + $plate}] [expr {$xc + $plate}] [expr {$y_top - $plate}]
    rect metal6 [expr {$xc - 10.0}] [expr {$y_bottom + $contact}] [expr {$xc + 10.0}] [expr {$y_top - $contact}]
    set tongue [list [expr {$xc - 12.0}] [expr {$xc - 4.0}]]
    set tab [list [expr {$xc + 4.0}] [expr {$xc + 12.0}]]
    set plate_top [expr {$y_top + $plate}]
    if {$kind eq "a"} {
        # top plate to tailp: up through a metal5 jumper under the tailn bus
        rect metal6 [lindex $tongue 0] [expr {$y_top + $contact}] [lindex $tongue 1] [expr {$plate_top + 2.1}]
        rect metal5 [lindex $tongue 0] [expr {$plate_top + 0.6}] [lindex $tongue 1] [expr {[lindex $tailp_bus 1] - 0.1}]
        rect via5 [expr {[lindex $tongue 0] + 0.5}] [expr {$plate_top + 1.0}] [expr {[lindex $tongue 1] - 0.5}] [expr {$plate_top + 1.7}]
        rect via5 [expr {[lindex $tongue 0] + 0.5}] [expr {[lindex $tailp_bus 0] + 0.6}] [expr {[lindex $tongue 1] - 0.5}] [expr {[lindex $tailp_bus 1] - 0.6}]
        # bottom plate to tailn
        rect metal5 [lindex $tab 0] $plate_top [lindex $tab 1] [expr {[lindex $tailn_bus 1] - 0.1}]
        rect via5 [expr {[lindex $tab 0] + 0.5}] [expr {[lindex $tailn_bus 0] + 0.6}] [expr {[lindex $tab 1] - 0.5}] [expr {[lindex $tailn_bus 1] - 0.6}]
    } else {
        # top plate straight up to tailn, bottom plate under it to tailp
        rect metal6 [lindex $tongue 0] [expr {$y_top + $contact}] [lindex $tongue 1] [lindex $tailn_bus 1]
        rect metal5 [lindex $tab 0] $plate_top [lindex $tab 1] [expr {[lindex $tailp_bus 1] - 0.1}]
        rect via5 [expr {[lindex $tab 0] + 0.5}] [expr {[lindex $tailp_bus 0] + 0.6}] [expr {[lindex $tab 1] - 0.5}] [expr {[lindex $tailp_bus 1] - 0.6}]
    }
}

# ports
label_port outp metal4 [expr {[lindex $outp_x 0] - 0.6}] [expr {$top - 0.8}] [expr {[lindex $outp_x 0] + 0.6}] $top
label_port outn metal4 [expr {[lindex $outn_x 0] - 0.6}] [expr {$top - 0.8}] [expr {[lindex $outn_x 0] + 0.6}] $top
label_port gatep metal3 [expr {$right + 1.0}] [expr {$y1 - 1.0}] [expr {$right + 1.6}] [expr {$y1 - 0.4}]
label_port gaten metal3 -1.6 [expr {$y2 + 0.4}] -1.0 [expr {$y2 + 1.0}]
label_port nbias metal3 $bias_x [expr {$source_y1 - 0.6}] [expr {$bias_x + 0.6}] $source_y1
label_port kick metal2 [expr {$pmos_x - 0.8}] [expr {$n_pad + 0.7}] [expr {$pmos_x - 0.6}] [expr {$n_pad + 0.9}]
label_port vdd metal1 $tap_x [expr {$switch_y + 0.6}] [expr {$tap_x + 0.6}] [expr {$switch_y + 1.4}]
label_port vss metal1 $rail_left [expr {$y1 - 2.0}] [expr {$rail_left + 0.6}] [expr {$y1 - 1.4}]

select top cell
save qtank_input_pair
