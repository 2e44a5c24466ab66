.subckt arming_comparator inp inn arm_th out ib vdd vss

* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=10u l=1u ng=2
XMB1 pbias ib vss vss sg13_lv_nmos w=4u l=1u ng=1 ; 20 uA
XMB2 pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; unit of 20 uA for every tail

* GATE COMMON LEVEL
* The gates sit near vdd/4 so that the first stage can be cascoded with cascode gates at vss.
XRL1 vdd level vss rppd w=0.5u l=294u b=0
XRL2 level vss vss rppd w=0.5u l=98u b=0
XCL level vss cap_cmim w=20u l=20u

* AC COUPLING AND THRESHOLD
* Each gate returns to level through Rc and to vss or arm_th through Rb, so the gates differ by
* V(arm_th) Rc/(Rb+Rc) whatever level is. The ratio is 1/72, which gives V(arm_th)/50 at the TIA
* output because Cc against the input capacitance passes about 0.7 of the signal. Rc (Cc+Cin)
* is 32 ns at tt and stays within 26 to 38 ns over the corners.
XCP gp inp cap_cmim w=48u l=48u ; 3.5 pF
XCN gn inn cap_cmim w=48u l=48u
XRCP gp level vss rppd w=0.5u l=12.4u b=0 ; 6.5 kOhm
XRCN gn level vss rppd w=0.5u l=12.4u b=0
XRBP gp vss vss rppd w=0.5u l=904u b=0 ; 465 kOhm
XRBN gn arm_th vss rppd w=0.5u l=904u b=0

* FIRST STAGE
* Input pair of 144 um2 a side in 16 instances, for sigma(dVth) 0.26 mV and to average the length
* mismatch of the 0.3 um devices.
XMT1 s1 pbias vdd vdd sg13_lv_pmos w=40u l=1u ng=20 ; 400 uA
XM1P0 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P1 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P2 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P3 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P4 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P5 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P6 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P7 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P8 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P9 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P10 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P11 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P12 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P13 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P14 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1P15 c1p gp s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N0 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N1 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N2 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N3 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N4 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N5 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N6 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N7 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N8 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N9 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N10 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N11 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N12 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N13 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N14 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XM1N15 c1n gn s1 vdd sg13_lv_pmos w=30u l=0.3u ng=3
XMC1P d1p vss c1p vdd sg13_lv_pmos w=40u l=0.13u ng=4 ; keeps the pair's Miller and drain capacitance off d1
XMC1N d1n vss c1n vdd sg13_lv_pmos w=40u l=0.13u ng=4
XR1P d1p vss vss rppd w=3u l=17.2u b=0 ; 1.5 kOhm, 0.3 V
XR1N d1n vss vss rppd w=3u l=17.2u b=0

* SECOND STAGE
XMT2 s2 pbias vdd vdd sg13_lv_pmos w=14u l=1u ng=7 ; 140 uA
XM2P0 c2p d1p s2 vdd sg13_lv_pmos w=24u l=0.25u ng=2 ; 12 um2 a side, about 0.2 mV at the gates
XM2P1 c2p d1p s2 vdd sg13_lv_pmos w=24u l=0.25u ng=2
XM2N0 c2n d1n s2 vdd sg13_lv_pmos w=24u l=0.25u ng=2
XM2N1 c2n d1n s2 vdd sg13_lv_pmos w=24u l=0.25u ng=2
XMC2P d2p vss c2p vdd sg13_lv_pmos w=20u l=0.13u ng=2
XMC2N d2n vss c2n vdd sg13_lv_pmos w=20u l=0.13u ng=2
XR2P d2p vss vss rppd w=2u l=27.8u b=0 ; 3.6 kOhm
XR2N d2n vss vss rppd w=2u l=27.8u b=0

* THIRD AND FOURTH STAGES
* Two fast resistor-loaded stages bring the gain ahead of the small output devices to about 100.
XMT3 s3 pbias vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ; 60 uA
XM3P e3p d2p s3 vdd sg13_lv_pmos w=12u l=0.15u ng=2
XM3N e3n d2n s3 vdd sg13_lv_pmos w=12u l=0.15u ng=2
XR3P e3p vss vss rppd w=2u l=46.3u b=0 ; 6 kOhm
XR3N e3n vss vss rppd w=2u l=46.3u b=0
XMT4 s4 pbias vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ; 60 uA
XM4P f3p e3p s4 vdd sg13_lv_pmos w=12u l=0.15u ng=2
XM4N f3n e3n s4 vdd sg13_lv_pmos w=12u l=0.15u ng=2
XR4P f3p vss vss rppd w=2u l=46.3u b=0
XR4N f3n vss vss rppd w=2u l=46.3u b=0

* DIFFERENTIAL TO SINGLE-ENDED
XMT5 s5 pbias vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ; 60 uA
XM5P m5 f3p s5 vdd sg13_lv_pmos w=4u l=0.15u ng=2
XM5N d5 f3n s5 vdd sg13_lv_pmos w=4u l=0.15u ng=2
XMM5 m5 m5 vss vss sg13_lv_nmos w=2u l=0.2u ng=1
XMO5 d5 m5 vss vss sg13_lv_nmos w=2u l=0.2u ng=1

* OUTPUT
* The pull-down copies the mirror diode, so d6 trips at the balance of the stage above.
XMD6 d6 d5 vss vss sg13_lv_nmos w=2u l=0.2u ng=1
XMU6 d6 pbias vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1
XMOP out d6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMON out d6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
