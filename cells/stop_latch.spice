.subckt stop_latch arm crossing rearm cal stop vdd vss

* CLEAR
XCLP1 clr_mid rearm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; series PMOS of the clear NOR
XCLP2 clearb cal clr_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; series PMOS of the clear NOR
XCLN1 clearb rearm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS of the clear NOR
XCLN2 clearb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS of the clear NOR
XCIP clear clearb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clear inverter, PMOS twice the NMOS
XCIN clear clearb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clear inverter, logic only

* ARM INPUT
* Near the threshold at ss_hot the arming comparator gives runt pulses of about 0.75 V. Two
* inverters, the first with a low trip point, restore them to full swing.
XAIP armb arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak PMOS for the low trip point
XAIN armb arm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; strong NMOS, trip near 0.45 V
XACP armc armb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; restores swing, drives eight gates
XACN armc armb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; restores swing, drives eight gates

* ARM HOLD-OFF
* armx follows arm up at once and falls about 1 ns after arm falls. The arm latch clears 0.9 ns
* (ff_cold) to 2.0 ns (ss_hot) after arm falls. The slow edge is a weak pull-up charging 38 fF.
XHP late armc vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ; weak long PMOS, slow rise of late
XHN late armc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; strong pull-down, armx follows arm up
XHC late vss cap_cmim w=5u l=5u ; 38 fF for the 1 ns hold-off
XHIP armx late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; inverter to armx, PMOS twice the NMOS
XHIN armx late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter to armx, logic only

* ARM LATCH
* NOR latch: armed = nor(armed_reset, armedb), armedb = nor(arm, armed). The reset wins over arm.
* armed_reset = clear or (arm, armx and stop all low)
XRA0 drop_top armc vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; three in series
XRA1 drop_mid armx drop_top vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; three in series, as XRA0
XRA2 drop q drop_mid vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; three in series, as XRA0
XRA3 drop armx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS of the drop NOR
XRA4 drop q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS of the drop NOR
XRA5 drop armc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; releases the reset as arm rises
XRB1 ar_mid drop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; two in series, reset NOR
XRB2 armed_resetb clear ar_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; two in series, reset NOR
XRB3 armed_resetb drop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS of the reset NOR
XRB4 armed_resetb clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS of the reset NOR
XRC1 armed_reset armed_resetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; inverter to armed_reset
XRC2 armed_reset armed_resetb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter to armed_reset
XAL1 al_mid armed_reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; two in series, latch NOR
XAL2 armed armedb al_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; two in series, latch NOR
XAL3 armed armed_reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS of the latch NOR
XAL4 armed armedb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS of the latch NOR
XAB1 ab_mid armc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; two in series, latch NOR
XAB2 armedb armed ab_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; two in series, latch NOR
XAB3 armedb armc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS of the latch NOR
XAB4 armedb armed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS of the latch NOR

* CROSSING NOW
XQIP crossingb crossing vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; light load on crossing
XQIN crossingb crossing vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; light load on crossing

* DATA
* d = q or ((arm or armed) and not crossing). The flip-flop samples d on crossing delayed by about
* 1.35 ns, so a noise edge of an idle crossing up to 1.35 ns before arm would otherwise be taken
* as the stop. At the delayed edge of such a noise fall the first lobe holds crossing high, which
* the undelayed term blocks. After the true zero crossing the second lobe holds crossing low for
* 2.3 ns or more, longer than the delay. arm enters directly because the latch path takes about
* 400 ps, and q keeps a set stop on later edges.
XD0 d_top armc vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; two in series
XD1 d_mid armed d_top vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; two in series, as XD0
XDQP d_mid crossingb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; parallel to XD0 and XD1
XD2 db q d_mid vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; in series with both branches
XD3 db armed d_low vss sg13_lv_nmos w=1u l=0.13u ng=1 ; above XDQN, twice the single NMOS
XD5 db armc d_low vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fast path from arm, above XDQN
XDQN d_low crossingb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; opens while crossing is low
XD4 db q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS of q
XDIP d db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; inverter to d
XDIN d db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter to d

* CLOCK DELAY
* The flip-flop samples arm on crossing delayed by about 1 ns. The arming comparator needs up
* to 1.5 ns past its threshold, so at the smallest pulses arm rises close to the zero crossing.
* The delay is the same for every amplitude and adds nothing to the walk.
XL1P late1 crossing vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1 ; slow stage
XL1N late1 crossing vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ; slow stage, L 0.2 um
XL1C late1 vss cap_cmim w=3u l=3u ; 14 fF
XL2P late2 late1 vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1 ; slow stage, as XL1P
XL2N late2 late1 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ; slow stage, as XL1N
XL2C late2 vss cap_cmim w=3u l=3u ; 14 fF, as XL1C
XL3P late3 late2 vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1 ; slow stage, as XL1P
XL3N late3 late2 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ; slow stage, as XL1N
XL3C late3 vss cap_cmim w=3u l=3u ; 14 fF, as XL1C
XL4P sample late3 vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1 ; slow stage, as XL1P
XL4N sample late3 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ; slow stage, as XL1N
XL4C sample vss cap_cmim w=3u l=3u ; 14 fF, as XL1C

* CLOCK
XKIP cb sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clock inverter, PMOS twice the NMOS
XKIN cb sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clock inverter, logic only
XKBP ck cb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clock inverter, PMOS twice the NMOS
XKBN ck cb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clock inverter, logic only

* MASTER, TRANSPARENT WHILE CROSSING IS HIGH
XM1N d ck m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; master transmission gate
XM1P d cb m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; master transmission gate
XM2P mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; master NAND with clearb
XM2Q mb clearb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; master NAND with clearb
XM2N mb m m_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ; two in series, master NAND
XM2M m_mid clearb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; two in series, master NAND
XM3P mf mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; feedback inverter, small
XM3N mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; feedback inverter, small
XM4N mf cb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; feedback gate, light load on m
XM4P mf ck m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; feedback gate, light load on m

* SLAVE, TRANSPARENT WHILE CROSSING IS LOW
XS1N mb cb s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; slave transmission gate
XS1P mb ck s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; slave transmission gate
XS2P q_mid s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; two in series, slave NOR
XS2Q q clear q_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; two in series, slave NOR
XS2N q s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS of the slave NOR
XS2M q clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS of the slave NOR
XS3P sf q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; feedback inverter, small
XS3N sf q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; feedback inverter, small
XS4N sf ck s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; feedback gate, light load on s
XS4P sf cb s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; feedback gate, light load on s

* DRIVER
* Four inverters tapered by three into the 1 pF pin load
XO1P o1 q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; first driver stage, PMOS twice the NMOS
XO1N o1 q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; first driver stage, small load on q
XO2P o2 o1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; three times XO1P
XO2N o2 o1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; three times XO1N
XO3P o3 o2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6 ; three times XO2P
XO3N o3 o2 vss vss sg13_lv_nmos w=9u l=0.13u ng=3 ; three times XO2N
XO4P stop o3 vdd vdd sg13_lv_pmos w=54u l=0.13u ng=18 ; three times XO3P, 1 pF pin
XO4N stop o3 vss vss sg13_lv_nmos w=27u l=0.13u ng=9 ; three times XO3N, 1 pF pin
.ends
