.subckt stop_latch arm crossing rearm cal stop vdd vss

* CLEAR
XCLP1 clr_mid rearm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCLP2 clearb cal clr_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCLN1 clearb rearm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCLN2 clearb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCIP clear clearb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCIN clear clearb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ARM HOLD-OFF
* armx follows arm up at once and falls about 1 ns after arm falls (0.7 to 1.6 ns over the
* corners). The slow edge is a weak pull-up charging 38 fF.
XHP late arm vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XHN late arm vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XHC late vss cap_cmim w=5u l=5u
XHIP armx late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XHIN armx late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ARM LATCH
* NOR latch: armed = nor(armed_reset, armedb), armedb = nor(arm, armed). The reset wins over arm.
* armed_reset = clear or (armx low and stop low)
XRA1 drop_mid armx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRA2 drop q drop_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRA3 drop armx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRA4 drop q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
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
XAB1 ab_mid arm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XAB2 armedb armed ab_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XAB3 armedb arm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XAB4 armedb armed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* DATA
* d = armed or q, so a set stop stays set on later edges of crossing
XD1 d_mid armed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XD2 db q d_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XD3 db armed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD4 db q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDIP d db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDIN d db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* CLOCK
XKIP cb crossing vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XKIN cb crossing vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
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
