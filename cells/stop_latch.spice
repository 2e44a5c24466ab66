.subckt stop_latch arm crossing rearm cal stop vdd vss

* CLEAR
XCLP1 clr_mid rearm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCLP2 clearb cal clr_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCLN1 clearb rearm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCLN2 clearb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCIP clear clearb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCIN clear clearb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ARM INPUT
* Near the threshold at ss_hot the arming comparator gives runt pulses of about 0.75 V. Two
* inverters, the first with a low trip point, restore them to full swing.
XAIP armb arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XAIN armb arm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; strong NMOS, trip near 0.45 V
XACP armc armb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XACN armc armb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* ARM HOLD-OFF
* armx follows arm up at once and falls about 1 ns after arm falls (0.7 to 1.6 ns over the
* corners). The slow edge is a weak pull-up charging 38 fF.
XHP late armc vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XHN late armc vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XHC late vss cap_cmim w=5u l=5u
XHIP armx late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XHIN armx late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ARM LATCH
* NOR latch: armed = nor(armed_reset, armedb), armedb = nor(arm, armed). The reset wins over arm.
* armed_reset = clear or (arm, armx and stop all low)
XRA0 drop_top armc vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; three in series
XRA1 drop_mid armx drop_top vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XRA2 drop q drop_mid vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XRA3 drop armx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRA4 drop q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRA5 drop armc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; releases the reset as arm rises
XRB1 ar_mid drop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRB2 armed_resetb clear ar_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRB3 armed_resetb drop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRB4 armed_resetb clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRC1 armed_reset armed_resetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRC2 armed_reset armed_resetb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XAL1 al_mid armed_reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XAL2 armed armedb al_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XAL3 armed armed_reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XAL4 armed armedb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XAB1 ab_mid armc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XAB2 armedb armed ab_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XAB3 armedb armc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XAB4 armedb armed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* DATA
* d = arm or armed or q, so a set stop stays set on later edges of crossing. arm enters
* directly because the latch path takes about 400 ps, and an arm that rises shortly before
* crossing falls must still give the stop.
XD0 d_top armc vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; three in series
XD1 d_mid armed d_top vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XD2 db q d_mid vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XD3 db armed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD4 db q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD5 db armc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fast path from arm
XDIP d db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDIN d db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* CLOCK DELAY
* The flip-flop samples arm on crossing delayed by about 1 ns. The arming comparator needs up
* to 1.5 ns past its threshold, so at the smallest pulses arm rises close to the zero crossing.
* The delay is the same for every amplitude and adds nothing to the walk.
XL1P late1 crossing vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1 ; slow stage
XL1N late1 crossing vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1
XL1C late1 vss cap_cmim w=3u l=3u ; 14 fF
XL2P late2 late1 vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1
XL2N late2 late1 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1
XL2C late2 vss cap_cmim w=3u l=3u
XL3P late3 late2 vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1
XL3N late3 late2 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1
XL3C late3 vss cap_cmim w=3u l=3u
XL4P sample late3 vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1
XL4N sample late3 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1
XL4C sample vss cap_cmim w=3u l=3u

* CLOCK
XKIP cb sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XKIN cb sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XKBP ck cb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XKBN ck cb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* MASTER, TRANSPARENT WHILE CROSSING IS HIGH
XM1N d ck m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1P d cb m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM2P mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM2Q mb clearb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM2N mb m m_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
XM2M m_mid clearb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM3P mf mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM3N mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4N mf cb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4P mf ck m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* SLAVE, TRANSPARENT WHILE CROSSING IS LOW
XS1N mb cb s vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1P mb ck s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XS2P q_mid s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XS2Q q clear q_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
XS2N q s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2M q clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS3P sf q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XS3N sf q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS4N sf ck s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS4P sf cb s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* DRIVER
* Four inverters tapered by three into the 1 pF pin load
XO1P o1 q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XO1N o1 q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XO2P o2 o1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XO2N o2 o1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XO3P o3 o2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6
XO3N o3 o2 vss vss sg13_lv_nmos w=9u l=0.13u ng=3
XO4P stop o3 vdd vdd sg13_lv_pmos w=54u l=0.13u ng=18
XO4N stop o3 vss vss sg13_lv_nmos w=27u l=0.13u ng=9
.ends
