drc off
snap internal
load tia -silent
box values 0 0 0 0

# HELPERS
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
# the coupling between trunks low. Nets of one channel only need no trunk.
set trunks {o1p vss o1n vdd outp tail outn cmi2 inp vcas inn gc casp cref casn ib fbp gcb fbn
    zcp gsp zcn dcp eqp dcn gsn eqn}
set ports {inp inn fbp fbn outp outn cmo1 cmi1 cmo2 cmi2 gc ib vdd vss}
set rows_right 20.5
set pitch 0.8
set index 0
foreach net $trunks {
    set trunk($net) [expr {$rows_right + 1.0 + $pitch * $index}]
    set span($net) {}
    incr index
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

# draws the columns and tracks of the row below and returns the channel's top
proc channel {bottom} {
    global taps trunk trunks pitch
    set order {}
    foreach entry $taps {
        set net [lindex $entry 0]
        if {[lsearch $order $net] < 0} {lappend order $net}
    }
    set order [lsort -command [list by_trunk $trunks] $order]
    set track 0
    foreach net $order {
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
# Sizes give w per finger. Units of a row share their guard rings, so a row has one body
# connection, at its right end.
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
        device $name $generator $x $y [list w $w l $l nf $nf guard 1 conn_gates 1 \
            viasrc 0 viadrn 0 viagate 100 doports 0]

        # drain strap high, source strap low, both on Metal2
        set yd [expr {$y + $w / 2.0 - 0.24}]
        set ys [expr {$y - $w / 2.0 + 0.24}]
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
        set l [dict get $size l]
        set x [next_unit $last $l $x 1.21 $y 0.03]
        set last $l
        device $name rppd $x $y [list w [dict get $size w] l $l bar 0 guard 1 doports 0]
        tap [lindex $nets 0] [expr {$x - 0.25}] [expr {$y + $l / 2.0 + 0.24}]
        tap [lindex $nets 1] [expr {$x + 0.25}] [expr {$y - $l / 2.0 - 0.24}]
        set x [expr {$x + 1.21}]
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
# A MIM capacitor's bottom plate (Metal5) leaves on a stub; its top plate reaches Metal5 on a
# TopMetal1 tab and one TopVia1. Direction 1 puts the band below the capacitor.
proc cap {name size x y top bottom direction xtop xbottom} {
    global pins
    device $name cap_cmim $x $y [list w $size l $size doports 0]
    set edge [expr {$y - $direction * ($size / 2.0 + 0.6)}]
    set stub [expr {$x + $xbottom}]
    lappend pins [list $bottom $stub [expr {$edge + $direction * 0.3}]]
    set island [expr {$edge - $direction * 0.91}]
    set xt [expr {$x + $xtop}]
    set inner [expr {$y - $direction * ($size / 2.0 - 0.7)}]
    set outer [expr {$island - $direction * 0.63}]
    rect metal6 [expr {$xt - 0.82}] [expr {min($inner, $outer)}] [expr {$xt + 0.82}] [expr {max($inner, $outer)}]
    via via5 $xt $island 0.31
    lappend pins [list $top $xt $island]
}

# A capacitor right of the trunks, centred on a row, whose pins leave at the row's height,
# where no channel track runs.
proc sidecap {name size left row top bottom} {
    global centres
    set y [lindex $centres $row]
    set x [expr {$left + $size / 2.0 + 0.6}]
    device $name cap_cmim $x $y [list w $size l $size doports 0]
    set low [expr {$y - 0.9}]
    rect metal5 [expr {$left - 0.7}] [expr {$low - 0.2}] [expr {$left + 0.3}] [expr {$low + 0.2}]
    via via4 [expr {$left - 0.5}] $low
    line $bottom [expr {$left - 0.5}] $low
    set high [expr {$y + 0.9}]
    set island [expr {$left - 0.91}]
    rect metal6 [expr {$island - 0.63}] [expr {$high - 0.82}] [expr {$x - $size / 2.0 + 0.7}] [expr {$high + 0.82}]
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

# Metal5 stubs to Metal4 lines, one a pin, from the first line stepping by step
proc band {first step} {
    global pins
    set y $first
    foreach pin $pins {
        lassign $pin net x anchor
        rect metal5 [expr {$x - 0.2}] [expr {min($anchor, $y) - 0.2}] [expr {$x + 0.2}] [expr {max($anchor, $y) + 0.2}]
        via via4 $x $y
        line $net $x $y
        set y [expr {$y + $step}]
    }
    set pins {}
    return $y
}

set taps {}
set pins {}
set centres {}

# EQUALISING CAPACITORS, BELOW THE ROWS
set equaliser 29.7             ;# XCEP, XCEN
cap XCEP $equaliser 15.45 -16.5 inp eqp -1 10.0 13.0
cap XCEN $equaliser 47.35 -16.5 inn eqn -1 -10.0 -13.0
set bottom [expr {[band 1.0 $pitch] + 0.6}]

# EQUALISER SWITCHES
set equaliser_switch {w 5 l 0.13 nf 12}  ;# XSEP, XSEN
set inverter_p {w 2 l 0.13 nf 1}         ;# XMGP
mosrow sg13_lv_pmos $bottom [list \
    [list XSEP $equaliser_switch {eqp gcb o1p}] \
    [list XSEN $equaliser_switch {eqn gcb o1n}] \
    [list XMGP $inverter_p {gcb gc vdd}]]
set bottom [channel $row_top]

# INPUT PAIR
# common centroid over two rows: N P P N below P N N P
set pair {w 5 l 0.13 nf 5}     ;# XM1P, XM1N, four units each
foreach order {{N P P N} {P N N P}} first {0 2} {
    set units {}
    set count(P) $first
    set count(N) $first
    foreach side $order {
        set nets [expr {$side eq "P" ? {casp inp vdd} : {casn inn vdd}}]
        lappend units [list XM1${side}_$count($side) $pair $nets]
        incr count($side)
    }
    mosrow sg13_lv_pmos $bottom $units
    set bottom [channel $row_top]
}

# CASCODES
set cascode {w 5 l 0.13 nf 5}  ;# XMCP, XMCN, two units each
set reference {w 5 l 0.13 nf 1}    ;# XMB3
set gain_switch {w 5 l 0.13 nf 4}  ;# XSG
mosrow sg13_lv_pmos $bottom [list \
    [list XMB3 $reference {cref cref vdd}] \
    [list XMCP_0 $cascode {o1p vcas casp}] \
    [list XMCN_0 $cascode {o1n vcas casn}] \
    [list XMCN_1 $cascode {o1n vcas casn}] \
    [list XMCP_1 $cascode {o1p vcas casp}] \
    [list XSG $gain_switch {gsp gcb gsn}]]
set bottom [channel $row_top]

# FIRST-STAGE AND GAIN-CUT RESISTORS
set first_resistor {w 1 l 2.9} ;# XR1P, XR1N
set gain_cut {w 1 l 1.2}       ;# XRSP, XRSN
resrow $bottom [list \
    [list XR1P $first_resistor {o1p cmo1}] \
    [list XRSP $gain_cut {o1p gsp}] \
    [list XRSN $gain_cut {o1n gsn}] \
    [list XR1N $first_resistor {o1n cmo1}]]
set bottom [channel $row_top]

# FIRST-STAGE LOADS AND THE GC-LOW SWITCHES, NMOS
set load {w 4 l 0.13 nf 2}     ;# XM3P, XM3N, two units each
set switch_n {w 4 l 0.13 nf 2} ;# XSDP, XSDN
set inverter_n {w 1 l 0.13 nf 1}   ;# XMGN
mosrow sg13_lv_nmos $bottom [list \
    [list XSDP $switch_n {dcp gcb outn}] \
    [list XM3P_0 $load {o1p cmi1 vss}] \
    [list XM3N_0 $load {o1n cmi1 vss}] \
    [list XM3N_1 $load {o1n cmi1 vss}] \
    [list XM3P_1 $load {o1p cmi1 vss}] \
    [list XSDN $switch_n {dcn gcb outp}] \
    [list XMGN $inverter_n {gcb gc vss}]]
set bottom [channel $row_top]

# OUTPUT STAGE
# common centroid over two rows: P N N P below N P P N
set output {w 5 l 0.13 nf 6}   ;# XM2P, XM2N, four units each
foreach order {{P N N P} {N P P N}} first {0 2} {
    set units {}
    set count(P) $first
    set count(N) $first
    foreach side $order {
        set nets [expr {$side eq "P" ? {outp o1p tail} : {outn o1n tail}}]
        lappend units [list XM2${side}_$count($side) $output $nets]
        incr count($side)
    }
    mosrow sg13_lv_nmos $bottom $units
    set bottom [channel $row_top]
}

# NULLING AND OUTPUT RESISTORS
set nulling {w 1 l 5}          ;# XRZP, XRZN
set output_resistor {w 1 l 3}  ;# XR2P, XR2N
resrow $bottom [list \
    [list XRZP $nulling {zcp o1p}] \
    [list XR2P $output_resistor {outp cmo2}] \
    [list XR2N $output_resistor {outn cmo2}] \
    [list XRZN $nulling {zcn o1n}]]
set bottom [channel $row_top]

# BIAS
set bias {w 4 l 0.5 nf 6}      ;# XMB2, four units
set mirror {w 4 l 0.5 nf 1}    ;# XMB0, XMB1
foreach diode {XMB0 XMB1} nets {{ib ib vss} {vcas ib vss}} first {0 2} {
    mosrow sg13_lv_nmos $bottom [list \
        [list XMB2_$first $bias {tail ib vss}] \
        [list $diode $mirror $nets] \
        [list XMB2_[expr {$first + 1}] $bias {tail ib vss}]]
    set bottom [channel $row_top]
}

# OUTPUT LOADS AND THE GC-LOW SWITCHES, PMOS
# XM4 as a two by two common centroid, each row with one switch
set output_load {w 4 l 0.13 nf 6}  ;# XM4P, XM4N, two units each
set switch_p {w 4 l 0.13 nf 4}     ;# XSDQ, XSDM
mosrow sg13_lv_pmos $bottom [list \
    [list XSDQ $switch_p {dcp gc outn}] \
    [list XM4P_0 $output_load {outp cmi2 vdd}] \
    [list XM4N_0 $output_load {outn cmi2 vdd}]]
set bottom [channel $row_top]
mosrow sg13_lv_pmos $bottom [list \
    [list XM4N_1 $output_load {outn cmi2 vdd}] \
    [list XM4P_1 $output_load {outp cmi2 vdd}] \
    [list XSDM $switch_p {dcn gc outp}]]
set bottom [channel $row_top]

# FEEDBACK AND BIAS RESISTORS
# Each feedback resistor is two halves in series, interdigitated as P N N P.
set feedback {w 1 l 7.775}     ;# XRFP, XRFN, two halves each
set bias_resistor {w 1 l 9}    ;# XRB, three thirds
resrow $bottom [list \
    [list XRFP_0 $feedback {fbp rfp}] \
    [list XRFN_0 $feedback {fbn rfn}] \
    [list XRFN_1 $feedback {rfn outp}] \
    [list XRFP_1 $feedback {rfp outn}] \
    [list XRB_0 $bias_resistor {cref rb1}] \
    [list XRB_1 $bias_resistor {rb1 rb2}] \
    [list XRB_2 $bias_resistor {rb2 vcas}]]
set bottom [channel $row_top]

# CAPACITORS RIGHT OF THE TRUNKS
# Each sits on the row given (0 is the equaliser switches), near the rows of its nets.
set miller 10.0                ;# XCCP, XCCN
set feedback_cap 6.3           ;# XCFP, XCFN
set switched 4.0               ;# XCDP, XCDN
set balance 15.2               ;# XCBAL
set left [expr {$trunk([lindex $trunks end]) + 2.2}]
foreach {name size row top_plate bottom_plate} [list \
        XCBAL $balance 1 inn vss \
        XCCP $miller 6 outp zcp \
        XCCN $miller 8 outn zcn \
        XCDP $switched 10 fbp dcp \
        XCDN $switched 11 fbn dcn \
        XCFP $feedback_cap 12 fbp outn \
        XCFN $feedback_cap 13 fbn outp] {
    sidecap $name $size $left $row $top_plate $bottom_plate
}

# TRUNKS AND PORTS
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
gds write build/layout/tia.gds
quit -noprompt
