proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one generated cell for each size, drawn about its origin, placed by getcell
proc device {type w l nf {options {}}} {
    load scratch -force
    box 0 0 0 0
    magic::gencell sg13g2::$type scratch_device w $w l $l nf $nf guard 0 conn_gates 1 topc 1 botc 1 {*}$options
    set cell [instance list celldef scratch_device]
    delete
    return $cell
}

# via1 and via2 side by side, metal1 to metal3, inside the box x1 y1 to x1 + 1.0, y1 + 0.4
proc stack {x y} {
    rect via1 $x $y [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal2 $x $y [expr {$x + 1.0}] [expr {$y + 0.4}]
    rect via2 [expr {$x + 0.6}] $y [expr {$x + 1.0}] [expr {$y + 0.4}]
}

proc via3_on {x y1 y2} { rect via3 [expr {$x - 0.4}] [expr {$y1 + 0.2}] [expr {$x + 0.4}] [expr {$y2 - 0.2}] }

proc place {name cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc finger_pitch {l} { expr {$l + 0.38} }

# x of strip k of a device of nf fingers centred at x
proc strip {x l nf k} { expr {$x + ($k - $nf / 2.0) * [finger_pitch $l]} }

# via2 on a strip, inside the metal3 strap from y1 to y2
proc strip_via {x y1 y2} { rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}] }

proc label_port {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# a mim cap of side by side um, drawn about its origin
proc device_cap {side} {
    load scratch -force
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim scratch_device w $side l $side
    set cell [instance list celldef scratch_device]
    delete
    return $cell
}
