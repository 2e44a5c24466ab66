proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut with its own 0.2 um contact area
proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# places a generated device with its centre at x y
proc device {name generator x y params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select clear
}

# TAPS, TRACKS AND TRUNKS
# Every device terminal rises on its own Metal3 column into a channel of Metal4 tracks above
# its row, and a net that leaves its channel runs on a Metal3 trunk right of the rows.
# Fast nets sit nearest the rows, and complementary ones alternate with quiet ones to keep
# the coupling between trunks low. Nets of one channel only need no trunk, and a dot leaves a
# trunk's place empty.
proc trunks {nets right} {
    global trunks trunk span rows_right pitch taps centres stack
    set rows_right $right
    set pitch 0.8
    set index 0
    foreach net $nets {
        if {$net ne "."} {
            set trunk($net) [expr {$rows_right + 1.0 + $pitch * $index}]
            set span($net) {}
        }
        incr index
    }
    set trunks [lsearch -all -inline -not -exact $nets .]
    set taps {}
    set centres {}
    set stack -1000
}

# a terminal at x y, reached by a Metal2 contact, rising to the channel of its row
proc tap {net x y} {
    global taps rows_right
    if {$x > $rows_right - 0.5} {error "$net at $x runs into the trunks"}
    via via2 $x $y
    lappend taps [list $net $x $y]
}

proc reach {net y} {
    global span
    lappend span($net) $y
}

# Draws the columns and tracks of the row below and returns the channel's top. Two tracks of
# the list apart never run side by side, as complementary nets couple twice into a differential
# signal.
set apart {}
proc channel {bottom} {
    global taps trunk trunks pitch
    set order {}
    foreach entry $taps {
        set net [lindex $entry 0]
        if {[lsearch $order $net] < 0} {lappend order $net}
    }
    set order [lsort -command [list by_trunk $trunks] $order]
    set track 0
    set last ""
    foreach net $order {
        if {[lsearch $::apart $last] >= 0 && [lsearch $::apart $net] >= 0} {incr track}
        set last $net
        set y [expr {$bottom + 0.3 + $pitch * $track}]
        set xs {}
        foreach entry $taps {
            lassign $entry name x y0
            if {$name ne $net} continue
            rect metal3 [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            via via3 $x $y
            lappend xs $x
        }
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
            via via3 $trunk($net) $y
            reach $net $y
        } elseif {[info exists ::seen($net)]} {
            error "$net needs a trunk"
        }
        set ::seen($net) 1
        set ::track_at($net) [list [expr {[lindex $xs 0] + 0.25}] $y]
        set xs [lsort -real [concat $xs [expr {[lindex $xs 0] + 0.5}]]]
        rect metal4 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.1}]
        incr track
    }
    set taps {}
    return [expr {$bottom + 0.3 + $pitch * $track + 0.2}]
}

# tracks in the order of the trunks, local nets last
proc by_trunk {trunks a b} {
    set ia [lsearch $trunks $a]
    set ib [lsearch $trunks $b]
    if {$ia < 0} {set ia 1000}
    if {$ib < 0} {set ib 1000}
    return [expr {$ia - $ib}]
}

# MOS AND RESISTOR ROWS
# Sizes give w per finger, and cover the share of each finger that carries contacts and Metal1
# (100 unless given). At 25 the Metal1 beside each gate is a quarter as long, which cuts the
# coupling between drain and source wiring; the silicided diffusion carries the rest. Units of a
# row share their guard rings, so a row has one body connection, at its right end.
proc mosrow {generator bottom units} {
    global row_top
    set well [expr {$generator eq "sg13_lv_pmos" ? 0.31 : 0.03}]
    set half 0
    foreach unit $units {
        set w [dict get [lindex $unit 1] w]
        set half [expr {max($half, $w / 2.0 + 0.74 + $well)}]
    }
    set y [expr {$bottom + $half}]
    set x 0.0
    set last ""
    foreach unit $units {
        lassign $unit name size nets
        lassign $nets drain gate source
        set w [dict get $size w]
        set l [dict get $size l]
        set nf [dict get $size nf]
        set finger_pitch [expr {$l + 0.38}]
        set half_width [expr {$nf * $finger_pitch / 2.0}]
        set ring [expr {$half_width + 0.66}]
        set x [next_unit $last $w $x $ring $y $well]
        set last $w
        set cover [expr {[dict exists $size cover] ? [dict get $size cover] : 100}]
        device $name $generator $x $y [list w $w l $l nf $nf guard 1 conn_gates 1 \
            diffcov $cover viasrc 0 viadrn 0 viagate 100 doports 0]

        # drain strap high, source strap low, both on Metal2 at the ends of the contacts
        set reach [expr {$w * $cover / 200.0 - 0.24}]
        set yd [expr {$y + $reach}]
        set ys [expr {$y - $reach}]
        foreach strap [list $yd $ys] {
            rect metal2 [expr {$x - $half_width - 0.35}] [expr {$strap - 0.1}] [expr {$x + $half_width + 0.35}] [expr {$strap + 0.1}]
        }
        for {set finger 0} {$finger <= $nf} {incr finger} {
            set xf [expr {$x - $half_width + $finger * $finger_pitch}]
            via via1 $xf [expr {$finger % 2 ? $ys : $yd}]
        }
        set yg [expr {$y + $w / 2.0 + 0.22}]
        foreach pad [list $yg [expr {2 * $y - $yg}]] {
            rect metal2 [expr {$x - 0.4}] [expr {$pad - 0.1}] [expr {$x + 0.4}] [expr {$pad + 0.1}]
        }
        tap $drain [expr {$x - $half_width - 0.2}] $yd
        tap $gate $x $yg
        tap $source [expr {$x + $half_width + 0.2}] $ys
        set x [expr {$x + $ring}]
    }
    body [expr {$generator eq "sg13_lv_pmos" ? "vdd" : "vss"}] [expr {$x - 0.07}] $y
    set row_top [expr {$y + $half}]
    lappend ::centres $y
}

# Neighbours of one height share a guard ring. Others keep a gap that clears the implant and
# well spacing, and a Metal1 bridge joins their rings. Returns the next unit's centre.
proc next_unit {last size x ring y well} {
    if {$last eq ""} {return $ring}
    if {$last == $size} {return [expr {$x + $ring - 0.3}]}
    set gap [expr {$well > 0.1 ? 1.3 : 0.8}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + $gap + 0.2}] [expr {$y + 0.15}]
    return [expr {$x + $gap + $ring}]
}

# Resistor sizes give w and l. The guard ring's half width grows with w. A Metal2 pad on each
# tap gives its Via2 the endcap that a narrow head lacks.
proc resrow {bottom units} {
    global row_top
    set half 0
    foreach unit $units {
        set half [expr {max($half, [dict get [lindex $unit 1] l] / 2.0 + 1.17)}]
    }
    set y [expr {$bottom + $half}]
    set x 0.0
    set last ""
    foreach unit $units {
        lassign $unit name size nets
        set w [dict get $size w]
        set l [dict get $size l]
        set ring [expr {$w / 2.0 + 0.71}]
        set x [next_unit $last $l $x $ring $y 0.03]
        set last $l
        device $name rppd $x $y [list w $w l $l bar 0 guard 1 doports 0]
        foreach net $nets side {-1 1} {
            set xt [expr {$x + $side * 0.25}]
            set yt [expr {$y - $side * ($l / 2.0 + 0.24)}]
            rect metal2 [expr {$xt - 0.2}] [expr {$yt - 0.15}] [expr {$xt + 0.2}] [expr {$yt + 0.15}]
            tap $net $xt $yt
        }
        set x [expr {$x + $ring}]
    }
    body vss [expr {$x - 0.07}] $y
    set row_top [expr {$y + $half}]
    lappend ::centres $y
}

# body contact on a Metal1 tab from the last guard ring
proc body {net x y} {
    rect metal1 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.8}] [expr {$y + 0.2}]
    via via1 [expr {$x + 0.6}] $y
    rect metal2 [expr {$x + 0.4}] [expr {$y - 0.2}] [expr {$x + 0.8}] [expr {$y + 0.2}]
    tap $net [expr {$x + 0.6}] $y
}

# CAPACITORS
# A capacitor right of the trunks, stacked above the one before, whose pins leave at the
# height of the row given, where no channel track runs. The row must lie within the plates. A size
# is one side, or width and height. The kit's generator draws no side over 30 um.
proc sidecap {name size left row top bottom} {
    global centres stack
    lassign [concat $size $size] width height
    set y [lindex $centres $row]
    # Each Metal5 plate reaches 0.6 um past its MIM, and wide Metal5 keeps 0.6 um (M5.f).
    set centre [expr {max($y, $stack + 1.8 + $height / 2.0)}]
    if {$y + 2.4 > $centre + $height / 2.0 || $y - 2.4 < $centre - $height / 2.0} {
        error "$name does not cover row $row"
    }
    set stack [expr {$centre + $height / 2.0}]
    set x [expr {$left + $width / 2.0 + 0.6}]
    device $name cap_cmim $x $centre [list w $width l $height doports 0]
    set low [expr {$y - 0.9}]
    rect metal5 [expr {$left - 0.7}] [expr {$low - 0.2}] [expr {$left + 0.3}] [expr {$low + 0.2}]
    via via4 [expr {$left - 0.5}] $low
    line $bottom [expr {$left - 0.5}] $low
    set high [expr {$y + 0.9}]
    set island [expr {$left - 0.91}]
    rect metal6 [expr {$island - 0.63}] [expr {$high - 0.82}] [expr {$x - $width / 2.0 + 0.7}] [expr {$high + 0.82}]
    via via5 $island $high 0.31
    via via4 $island $high
    line $top $island $high
}

# a Metal4 line from x to the trunk, at least 0.8 um long for the minimum area
proc line {net x y} {
    global trunk
    set xs [lsort -real [list $x $trunk($net) [expr {$x - 0.4}] [expr {$x + 0.4}]]]
    rect metal4 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.1}]
    via via3 $trunk($net) $y
    reach $net $y
}

# TRUNKS AND PORTS
proc finish {cell ports} {
    global trunks trunk span track_at
    foreach net $trunks {
        if {[llength $span($net)] == 0} {error "$net has no connection"}
        if {[llength $span($net)] == 1} {reach $net [expr {$span($net) + 1.0}]}
        set ys [lsort -real $span($net)]
        set x $trunk($net)
        rect metal3 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.15}]
    }
    foreach net $ports {
        if {[info exists trunk($net)]} {
            set x $trunk($net)
            set ys [lsort -real $span($net)]
            set y [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
            set layer metal3
        } else {
            lassign $track_at($net) x y
            set layer metal4
        }
        box ${x}um ${y}um ${x}um ${y}um
        label $net c $layer
        port make
    }
    file mkdir build/layout
    gds write build/layout/$cell.gds
}
