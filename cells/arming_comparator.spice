.subckt arming_comparator inp inn arm_th out ib vdd vss

* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=10u l=1u ng=2 ; ib diode, 5 uA a micron
XMB1 pbias ib vss vss sg13_lv_nmos w=4u l=1u ng=1 ; 20 uA
XMB2 pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; 10 uA a micron of width for every tail

* PREAMP
* Pseudo-differential, with the sources at vdd and the gates on the TIA outputs. The inputs have
* the length of the TIA input pair, so they run at its current density (about 100 uA each) at
* every corner. Their offset and the TIA's own are removed by the AC coupling that follows.
XMAP ap inp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; about 20 fF on each TIA output
XMAN an inn vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; as XMAP
XMDP ap ap vss vss sg13_lv_nmos w=0.8u l=0.2u ng=1 ; gain 2.9 from the device ratio
XMDN an an vss vss sg13_lv_nmos w=0.8u l=0.2u ng=1 ; as XMDP
XMXP ap an vss vss sg13_lv_nmos w=0.25u l=0.2u ng=1 ; a third of the diode, kept small for linearity with 100 mV of TIA offset
XMXN an ap vss vss sg13_lv_nmos w=0.25u l=0.2u ng=1 ; as XMXP

* GATE LEVEL AND THRESHOLD
* lp and ln sit near vdd/4, and differ by V(arm_th)/27 whatever that level is. Through the
* preamp and the coupling (gain 1.87) this is V(arm_th)/50 at the TIA outputs.
XRL1 vdd level vss rppd w=0.5u l=294u b=0 ; 149 kOhm, sets level near vdd/4
XRL2 level vss vss rppd w=0.5u l=98u b=0 ; 50 kOhm, about 6 uA divider
XCL level vss cap_cmim w=20u l=20u ; 0.6 pF, filters the level
XRSP lp level vss rppd w=0.5u l=35u b=0 ; 18 kOhm
XRSN ln level vss rppd w=0.5u l=35u b=0 ; 18 kOhm, as XRSP
XRBP lp arm_th vss rppd w=0.5u l=904u b=0 ; 459 kOhm, 0.2 uA from the arm_th pin
XRBN ln vss vss rppd w=0.5u l=904u b=0 ; matches XRBP, returns to vss

* AC COUPLING
* Rc (Cc + Cin) is 32 ns at tt and 27 to 38 ns over the corners.
XCP gp ap cap_cmim w=14u l=14u ; 0.29 pF, three times the first-stage input
XCN gn an cap_cmim w=14u l=14u ; 0.29 pF, as XCP
XRCP gp lp vss rppd w=0.5u l=107u b=0 ; 56 kOhm
XRCN gn ln vss rppd w=0.5u l=107u b=0 ; 56 kOhm, as XRCP

* FIRST STAGE
* 12 um2 a side in four instances, for the offset at the gates and to average the length mismatch.
XMT1 s1 pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=5 ; 136 uA
XM1P0 c1p gp s1 vdd sg13_lv_pmos w=8.5u l=0.35u ng=1 ; one of four, 3 um2 each
XM1P1 c1p gp s1 vdd sg13_lv_pmos w=8.5u l=0.35u ng=1 ; one of four, 3 um2 each
XM1P2 c1p gp s1 vdd sg13_lv_pmos w=8.5u l=0.35u ng=1 ; one of four, 3 um2 each
XM1P3 c1p gp s1 vdd sg13_lv_pmos w=8.5u l=0.35u ng=1 ; one of four, 3 um2 each
XM1N0 c1n gn s1 vdd sg13_lv_pmos w=8.5u l=0.35u ng=1 ; one of four, 3 um2 each
XM1N1 c1n gn s1 vdd sg13_lv_pmos w=8.5u l=0.35u ng=1 ; one of four, 3 um2 each
XM1N2 c1n gn s1 vdd sg13_lv_pmos w=8.5u l=0.35u ng=1 ; one of four, 3 um2 each
XM1N3 c1n gn s1 vdd sg13_lv_pmos w=8.5u l=0.35u ng=1 ; one of four, 3 um2 each
XMC1P d1p vss c1p vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; keeps the Miller capacitance of the pair off the gates
XMC1N d1n vss c1n vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; cascode, as XMC1P
XR1P d1p vss vss rppd w=1u l=15.4u b=0 ; 4 kOhm, 0.3 V
XR1N d1n vss vss rppd w=1u l=15.4u b=0 ; 4 kOhm, as XR1P

* SECOND STAGE
XMT2 s2 pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=4 ; 83 uA
XM2P0 d2p d1p s2 vdd sg13_lv_pmos w=4u l=0.25u ng=1 ; two instances a side against length mismatch
XM2P1 d2p d1p s2 vdd sg13_lv_pmos w=4u l=0.25u ng=1 ; one of two, as XM2P0
XM2N0 d2n d1n s2 vdd sg13_lv_pmos w=4u l=0.25u ng=1 ; one of two, as XM2P0
XM2N1 d2n d1n s2 vdd sg13_lv_pmos w=4u l=0.25u ng=1 ; one of two, as XM2P0
XR2P d2p vss vss rppd w=1u l=24u b=0 ; 6 kOhm
XR2N d2n vss vss rppd w=1u l=24u b=0 ; 6 kOhm, as XR2P

* DIFFERENTIAL TO SINGLE-ENDED
XMT5 s5 pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 65 uA
XM5P m5 d2n s5 vdd sg13_lv_pmos w=4u l=0.15u ng=2 ; input pair on the 80 uA tail
XM5N d5 d2p s5 vdd sg13_lv_pmos w=4u l=0.15u ng=2 ; input pair, as XM5P
XMM5 m5 m5 vss vss sg13_lv_nmos w=4u l=0.2u ng=1 ; mirror diode
XMO5 d5 m5 vss vss sg13_lv_nmos w=4u l=0.2u ng=1 ; mirror output, matched to XMM5

* OUTPUT
* XMD6 copies the mirror diode against the 40 uA of XMU6, so d6 trips at the balance of the
* stage above. Its cascode keeps the Miller capacitance off d5.
XMD6 k6 d5 vss vss sg13_lv_nmos w=4u l=0.2u ng=1 ; same size as the mirror diode
XMK6 d6 vdd k6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ; cascode at the width of XMD6
XMU6 d6 pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; 40 uA
XMOP out d6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; output inverter, weak PMOS
XMON out d6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; output inverter, NMOS twice the PMOS
.ends
