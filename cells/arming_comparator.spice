.subckt arming_comparator inp inn arm_th out ib vdd vss

* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=10u l=1u ng=2 ; ib diode, 5 uA a micron
XMB1 pbias ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 10 uA
XMB2 pbias pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; 10 uA a micron of width for every tail

* PREAMP
* Pseudo-differential, with the sources at vdd and the gates on the TIA outputs. The inputs have
* the length of the TIA input pair, so they run at its current density (about 90 uA each) at
* every corner. Their offset and the TIA's own are removed by the first coupling.
XMAP ap inp vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 ; about 22 fF on each TIA output with the Miller part
XMAN an inn vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 ; as XMAP
XMDP ap ap vss vss sg13_lv_nmos w=0.8u l=0.2u ng=1 ; gain 2.9 from the device ratio
XMDN an an vss vss sg13_lv_nmos w=0.8u l=0.2u ng=1 ; as XMDP
XMXP ap an vss vss sg13_lv_nmos w=0.25u l=0.2u ng=1 ; a third of the diode, kept small for linearity with 100 mV of TIA offset
XMXN an ap vss vss sg13_lv_nmos w=0.25u l=0.2u ng=1 ; as XMXP

* GATE LEVELS
XRL1 vdd upper vss rppd w=0.5u l=120u b=0 ; 61 kOhm, upper near 0.7 vdd keeps the first tail saturated at ss_cold
XRL3 upper level vss rppd w=0.5u l=174u b=0 ; 88 kOhm
XRL2 level vss vss rppd w=0.5u l=98u b=0 ; 50 kOhm, level near vdd/4 for the PMOS pair, about 6 uA
XCU upper vss cap_cmim w=14u l=14u ; 0.29 pF
XCL level vss cap_cmim w=20u l=20u ; 0.6 pF, filters the level

* FIRST COUPLING
XCP gp ap cap_cmim w=8u l=8u ; 0.1 pF
XCN gn an cap_cmim w=8u l=8u ; 0.1 pF, as XCP
XRCP gp upper vss rppd w=0.5u l=450u b=0 ; 230 kOhm
XRCN gn upper vss rppd w=0.5u l=450u b=0 ; 230 kOhm, as XRCP

* CONSTANT-GM BIAS
* About 12 uA a branch, with gm set by XRQ, the same rppd as the gain-stage loads. Half of each
* gain-stage tail comes from here and half from ib. A tail from this bias alone raised the gain
* by 9% at ss_hot and cut it by 13% at ss_cold (150 MHz AC, no mismatch), the opposite of the
* fixed tail, and the even split matches the pulsed threshold best.
XMQ1 c1 c1 vss vss sg13_lv_nmos w=8u l=1u ng=1 ; diode, 8 um2 against the current mismatch
XMQ2a c2 c1 r2 vss sg13_lv_nmos w=8u l=1u ng=1 ; one of four, K = 4
XMQ2b c2 c1 r2 vss sg13_lv_nmos w=8u l=1u ng=1 ; one of four
XMQ2c c2 c1 r2 vss sg13_lv_nmos w=8u l=1u ng=1 ; one of four
XMQ2d c2 c1 r2 vss sg13_lv_nmos w=8u l=1u ng=1 ; one of four
XRQ r2 vss vss rppd w=1u l=24u b=0 ; 6 kOhm
XMQ3 c1 c2 vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ; long mirror, its error moves the current
XMQ4 c2 c2 vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ; as XMQ3
XMS1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; start-up, well below 1 uA
XMS2 kick c1 vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; holds kick low once c1 is up
XMS3 c2 kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; pulls the mirror on from zero current

* GAIN AHEAD OF THE THRESHOLD
* The threshold sits at the second coupling, behind a gain of about 9 from the TIA outputs, so
* the offsets of the decision stages divide by it. These two small pairs are sized for speed
* alone, as the second coupling removes their own offsets. A slow offset servo was not used
* because any DC it nulls ahead of its sensing point includes the threshold.
XMTA sa ib vss vss sg13_lv_nmos w=6u l=1u ng=2 ; 30 uA from ib
XMTAG sa c1 vss vss sg13_lv_nmos w=20u l=1u ng=4 ; about 30 uA from the constant-gm bias
XMAP1 a1p gp sa vss sg13_lv_nmos w=3u l=0.13u ng=2 ; pair of the first gain stage
XMAN1 a1n gn sa vss sg13_lv_nmos w=3u l=0.13u ng=2 ; as XMAP1
XRAP1 vdd a1p vss rppd w=1u l=40u b=0 ; 10 kOhm
XRAN1 vdd a1n vss rppd w=1u l=40u b=0 ; 10 kOhm, as XRAP1

XMTB sb ib vss vss sg13_lv_nmos w=10u l=1u ng=3 ; 50 uA from ib
XMTBG sb c1 vss vss sg13_lv_nmos w=33u l=1u ng=8 ; about 50 uA from the constant-gm bias
XMAP2 a2n a1p sb vss sg13_lv_nmos w=5u l=0.13u ng=2 ; pair of the second gain stage
XMAN2 a2p a1n sb vss sg13_lv_nmos w=5u l=0.13u ng=2 ; as XMAP2
XRAP2 vdd a2p vss rppd w=1u l=27.4u b=0 ; 6.85 kOhm
XRAN2 vdd a2n vss rppd w=1u l=27.4u b=0 ; 6.85 kOhm, as XRAP2

* THRESHOLD
* ln rises by a fixed fraction of V(arm_th) above lp, which the gain ahead refers to V(arm_th)/50
* at the TIA outputs for pulses of 1.5 ns. XRBP is 22 kOhm longer than XRBN, so lp sits about
* 7 mV higher and cancels the extra drive that the decision stages need within a short pulse.
XRSP lp level vss rppd w=0.5u l=35u b=0 ; 18 kOhm
XRSN ln level vss rppd w=0.5u l=35u b=0 ; 18 kOhm, as XRSP
XRBP lp vss vss rppd w=0.5u l=207u b=0 ; 105 kOhm
XRBN ln arm_th vss rppd w=0.5u l=163u b=0 ; 83 kOhm, sets the threshold ratio with XRSN

* SECOND COUPLING
XCP2 hp a2p cap_cmim w=10u l=10u ; 0.15 pF
XCN2 hn a2n cap_cmim w=10u l=10u ; 0.15 pF, as XCP2
XRCP2 hp lp vss rppd w=0.5u l=240u b=0 ; 120 kOhm
XRCN2 hn ln vss rppd w=0.5u l=240u b=0 ; 120 kOhm, as XRCP2

* FIRST DECISION STAGE
* 5.6 um2 a side in four instances against the length mismatch.
XMT1 s1 pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 80 uA
XM1P0 d1p hp s1 vdd sg13_lv_pmos w=4u l=0.35u ng=1 ; one of four
XM1P1 d1p hp s1 vdd sg13_lv_pmos w=4u l=0.35u ng=1 ; one of four
XM1P2 d1p hp s1 vdd sg13_lv_pmos w=4u l=0.35u ng=1 ; one of four
XM1P3 d1p hp s1 vdd sg13_lv_pmos w=4u l=0.35u ng=1 ; one of four
XM1N0 d1n hn s1 vdd sg13_lv_pmos w=4u l=0.35u ng=1 ; one of four
XM1N1 d1n hn s1 vdd sg13_lv_pmos w=4u l=0.35u ng=1 ; one of four
XM1N2 d1n hn s1 vdd sg13_lv_pmos w=4u l=0.35u ng=1 ; one of four
XM1N3 d1n hn s1 vdd sg13_lv_pmos w=4u l=0.35u ng=1 ; one of four
XR1P d1p vss vss rppd w=1u l=28u b=0 ; 7 kOhm
XR1N d1n vss vss rppd w=1u l=28u b=0 ; 7 kOhm, as XR1P

* SECOND DECISION STAGE
XMT2 s2 pbias vdd vdd sg13_lv_pmos w=6u l=1u ng=2 ; 60 uA
XM2P0 d2n d1p s2 vdd sg13_lv_pmos w=4u l=0.25u ng=1 ; two instances a side against the length mismatch
XM2P1 d2n d1p s2 vdd sg13_lv_pmos w=4u l=0.25u ng=1 ; one of two, as XM2P0
XM2N0 d2p d1n s2 vdd sg13_lv_pmos w=4u l=0.25u ng=1 ; one of two, as XM2P0
XM2N1 d2p d1n s2 vdd sg13_lv_pmos w=4u l=0.25u ng=1 ; one of two, as XM2P0
XR2P d2p vss vss rppd w=1u l=36u b=0 ; 9 kOhm
XR2N d2n vss vss rppd w=1u l=36u b=0 ; 9 kOhm, as XR2P

* DIFFERENTIAL TO SINGLE-ENDED
* Diode loads keep m5 and d5 at low impedance, so only d6 swings when a pulse comes. The
* diodes and their copies below are longer than speed alone would allow, since their current
* mismatch set most of the offset.
XMT5 s5 pbias vdd vdd sg13_lv_pmos w=6u l=1u ng=2 ; 60 uA
XM5P m5 d2n s5 vdd sg13_lv_pmos w=8u l=0.25u ng=4 ; input pair
XM5N d5 d2p s5 vdd sg13_lv_pmos w=8u l=0.25u ng=4 ; input pair, as XM5P
XMM5 m5 m5 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 ; diode load
XMD5 d5 d5 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 ; diode load, as XMM5

* OUTPUT
* d6 compares a copy of the d5 current with a copy of the m5 current, so it trips at the
* balance of the stage above.
XMD6 d6 d5 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 ; copy of the d5 current
XMC6 c6 m5 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 ; copy of the m5 current
XMP6 c6 c6 vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 ; PMOS mirror diode
XMU6 d6 c6 vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 ; pull-up, as XMP6
XMOP out d6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; output inverter
XMON out d6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; weak NMOS, trips high on the falling d6
.ends
