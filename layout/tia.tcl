drc off
snap internal
load tia -silent
box values 0 0 0 0
source layout/rows.tcl

# TRUNKS
# o1 and the outputs sit nearest the rows, with the Miller branch beside them.
trunks {o1p . vss . o1n . vdd . outp . tail . outn . nxp gc nxn cmi2 mxp inp mxn vcas inn gcb casp cref casn
    ib fbp zcp fbn zcn} 20.5

set apart {o1p o1n outp outn inp inn fbp fbn swp swn}

# INPUT PAIR
# common centroid over two rows: N P P N below P N N P
set pair {w 5 l 0.13 nf 5 cover 25}     ;# XM1P, XM1N, four units each
set bottom 0.0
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
set cascode {w 5 l 0.13 nf 5 cover 25}  ;# XMCP, XMCN, two units each
set reference {w 5 l 0.13 nf 1}    ;# XMB3
mosrow sg13_lv_pmos $bottom [list \
    [list XMB3 $reference {cref cref vdd}] \
    [list XMCP_0 $cascode {o1p vcas casp}] \
    [list XMCN_0 $cascode {o1n vcas casn}] \
    [list XMCN_1 $cascode {o1n vcas casn}] \
    [list XMCP_1 $cascode {o1p vcas casp}]]
set bottom [channel $row_top]

# FIRST-STAGE, NULLING AND BRANCH RESISTORS
set first_resistor {w 1 l 2.9} ;# XR1P, XR1N
set nulling {w 1 l 9.5}        ;# XRZP, XRZN
set branch_nulling {w 2 l 0.5} ;# XRXP, XRXN
resrow $bottom [list \
    [list XRZP $nulling {zcp o1p}] \
    [list XR1P $first_resistor {o1p cmo1}] \
    [list XRXP $branch_nulling {nxp o1p}] \
    [list XRXN $branch_nulling {nxn o1n}] \
    [list XR1N $first_resistor {o1n cmo1}] \
    [list XRZN $nulling {zcn o1n}]]
set bottom [channel $row_top]

# FIRST-STAGE LOADS
set load {w 4 l 0.13 nf 2 cover 25}     ;# XM3P, XM3N, two units each
mosrow sg13_lv_nmos $bottom [list \
    [list XM3P_0 $load {o1p cmi1 vss}] \
    [list XM3N_0 $load {o1n cmi1 vss}] \
    [list XM3N_1 $load {o1n cmi1 vss}] \
    [list XM3P_1 $load {o1p cmi1 vss}]]
set bottom [channel $row_top]

# OUTPUT STAGE
# common centroid over two rows: P N N P below N P P N
set output {w 5 l 0.13 nf 6 cover 25}   ;# XM2P, XM2N, four units each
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

# BRANCH KEEPERS
# Each keeper is four quarters in series, interdigitated as P N N P P N N P.
set keeper {w 0.5 l 4.75}      ;# XRKP, XRKN, four quarters each
set units {}
foreach side {P N N P P N N P} {
    lappend units [list XRK${side}_[incr quarter($side)] $keeper [list kp${side}$quarter($side) kp${side}[expr {$quarter($side) - 1}]]]
}
set units [string map {kpP0 nxp kpP4 mxp kpN0 nxn kpN4 mxn} $units]
resrow $bottom $units
set bottom [channel $row_top]

# BRANCH SWITCHES
set branch_n {w 5 l 0.13 nf 12 cover 25}   ;# XSXP, XSXN
set branch_p {w 5 l 0.13 nf 24 cover 25}   ;# XSXQ, XSXM
set inverter_n {w 1 l 0.13 nf 1}   ;# XMGN
set inverter_p {w 2 l 0.13 nf 1}   ;# XMGP
mosrow sg13_lv_nmos $bottom [list \
    [list XSXP $branch_n {mxp gc nxp}] \
    [list XSXN $branch_n {mxn gc nxn}] \
    [list XMGN $inverter_n {gcb gc vss}]]
set bottom [channel $row_top]
mosrow sg13_lv_pmos $bottom [list \
    [list XSXQ $branch_p {mxp gcb nxp}] \
    [list XMGP $inverter_p {gcb gc vdd}]]
set bottom [channel $row_top]
mosrow sg13_lv_pmos $bottom [list \
    [list XSXM $branch_p {mxn gcb nxn}]]
set bottom [channel $row_top]

# OUTPUT LOADS
# XM4 as a two by two common centroid
set output_load {w 4 l 0.13 nf 6 cover 25}  ;# XM4P, XM4N, two units each
mosrow sg13_lv_pmos $bottom [list \
    [list XM4P_0 $output_load {outp cmi2 vdd}] \
    [list XM4N_0 $output_load {outn cmi2 vdd}]]
set bottom [channel $row_top]
mosrow sg13_lv_pmos $bottom [list \
    [list XM4N_1 $output_load {outn cmi2 vdd}] \
    [list XM4P_1 $output_load {outp cmi2 vdd}]]
set bottom [channel $row_top]

# OUTPUT AND FEEDBACK RESISTORS
# Each feedback resistor is two halves in series, interdigitated as P N N P.
set output_resistor {w 1 l 3}  ;# XR2P, XR2N
set feedback {w 1 l 7.775}     ;# XRFP, XRFN, two halves each
resrow $bottom [list \
    [list XR2P $output_resistor {outp cmo2}] \
    [list XRFP_0 $feedback {fbp rfp}] \
    [list XRFN_0 $feedback {fbn rfn}] \
    [list XRFN_1 $feedback {rfn outp}] \
    [list XRFP_1 $feedback {rfp outn}] \
    [list XR2N $output_resistor {outn cmo2}]]
set bottom [channel $row_top]

# BIAS
set bias_resistor {w 1 l 9}    ;# XRB, three thirds
resrow $bottom [list \
    [list XRB_0 $bias_resistor {cref rb1}] \
    [list XRB_1 $bias_resistor {rb1 rb2}] \
    [list XRB_2 $bias_resistor {rb2 vcas}]]
set bottom [channel $row_top]
set bias {w 4 l 0.5 nf 6}      ;# XMB2, four units
set mirror {w 4 l 0.5 nf 1}    ;# XMB0, XMB1
foreach diode {XMB0 XMB1} nets {{ib ib vss} {vcas ib vss}} first {0 2} {
    mosrow sg13_lv_nmos $bottom [list \
        [list XMB2_$first $bias {tail ib vss}] \
        [list $diode $mirror $nets] \
        [list XMB2_[expr {$first + 1}] $bias {tail ib vss}]]
    set bottom [channel $row_top]
}

# CAPACITORS RIGHT OF THE TRUNKS
# Each is stacked from the bottom and taken out at a row of its nets (0 is the first input pair row).
set balance 15.2               ;# XCBAL
set miller 10.0                ;# XCCP, XCCN
set branch 30                  ;# XCXP, XCXN, two halves each
set feedback_cap 6.6           ;# XCFP, XCFN
set left [expr {$trunk([lindex $trunks end]) + 2.2}]
foreach {name size row top_plate bottom_plate} [list \
        XCBAL $balance 0 inn vss \
        XCCP $miller 2 outp zcp \
        XCCN $miller 3 outn zcn \
        XCXP_0 $branch 5 outp mxp \
        XCXN_0 $branch 7 outn mxn \
        XCXN_1 $branch 9 outn mxn \
        XCXP_1 $branch 12 outp mxp \
        XCFP $feedback_cap 14 fbp outn \
        XCFN $feedback_cap 15 fbn outp] {
    sidecap $name $size $left $row $top_plate $bottom_plate
}

finish tia {inp inn fbp fbn outp outn cmo1 cmi1 cmo2 cmi2 gc ib vdd vss}
quit -noprompt
