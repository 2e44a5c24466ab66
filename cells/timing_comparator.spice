.subckt timing_comparator inp inn trim0 trim1 trim2 trim3 trim4 cal trimp trimn out ib vdd vss

* BIAS
* Every tail is a whole number of 2 um fingers at 5 uA, the density of the ib diode.
XMB ib ib vss vss sg13_lv_nmos w=20u l=0.5u ng=10 ; ib diode, ten 5 uA fingers
XMT1 tail1 ib vss vss sg13_lv_nmos w=60u l=0.5u ng=30 ; 30 fingers, 150 uA
XMT2 tail2 ib vss vss sg13_lv_nmos w=60u l=0.5u ng=30 ; 30 fingers, 150 uA
XMT3 tail3 ib vss vss sg13_lv_nmos w=60u l=0.5u ng=30 ; 30 fingers, 150 uA
XMT4 tail4 ib vss vss sg13_lv_nmos w=80u l=0.5u ng=40 ; 40 fingers, 200 uA
XMT5 tail5 ib vss vss sg13_lv_nmos w=80u l=0.5u ng=40 ; 40 fingers, 200 uA
XMT6 tail6 ib vss vss sg13_lv_nmos w=80u l=0.5u ng=40 ; 40 fingers, 200 uA
XMT7 tail7 ib vss vss sg13_lv_nmos w=80u l=0.5u ng=40 ; 40 fingers, 200 uA
XMT8 tail8 ib vss vss sg13_lv_nmos w=80u l=0.5u ng=40 ; 40 fingers, 200 uA
XMTX tailx ib vss vss sg13_lv_nmos w=80u l=0.5u ng=40 ; 40 fingers, 200 uA
XMTC tailcc ib vss vss sg13_lv_nmos w=10u l=0.5u ng=5 ; 5 fingers, 25 uA, an eighth of XMTX
XMTO tailout ib vss vss sg13_lv_nmos w=80u l=0.5u ng=40 ; 40 fingers, 200 uA

* PREAMP
* The first three stages stay linear over the whole pulse range, so they are sized for offset
* rather than speed. At L of 0.13 um the kit's 2 nm L mismatch alone moves Vgs by 2 mV.
XM1P s1n inp tail1 vss sg13_lv_nmos w=16u l=0.3u ng=4 ; 4.8 um2, L 0.3 um for offset
XM1N s1p inn tail1 vss sg13_lv_nmos w=16u l=0.3u ng=4 ; 4.8 um2, as XM1P
XR1P vdd s1p vss rppd w=1u l=12.885u b=0 ; 3.38 kOhm, 0.26 V drop
XR1N vdd s1n vss rppd w=1u l=12.885u b=0 ; 3.38 kOhm, as XR1P

XM2P s2n s1p tail2 vss sg13_lv_nmos w=8u l=0.3u ng=2 ; 2.4 um2, after the first gain
XM2N s2p s1n tail2 vss sg13_lv_nmos w=8u l=0.3u ng=2 ; 2.4 um2, as XM2P
XR2P vdd s2p vss rppd w=1u l=12.885u b=0 ; 3.38 kOhm, as stage 1
XR2N vdd s2n vss rppd w=1u l=12.885u b=0 ; 3.38 kOhm, as stage 1

XM3P s3n s2p tail3 vss sg13_lv_nmos w=4u l=0.2u ng=2 ; 0.8 um2, after two stages of gain
XM3N s3p s2n tail3 vss sg13_lv_nmos w=4u l=0.2u ng=2 ; 0.8 um2, as XM3P
XR3P vdd s3p vss rppd w=1u l=12.885u b=0 ; 3.38 kOhm, as stage 1
XR3N vdd s3n vss rppd w=1u l=12.885u b=0 ; 3.38 kOhm, as stage 1

* Stages 4 to 8 limit at the large pulses and stay linear at the small ones, so their delay
* sets the walk: short channels and a gain near two per stage. Stages 7 and 8 quarter the input
* that the small pulses need past the trip, which took most of the overdrive delay.
XM4P s4n s3p tail4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; minimum L for delay
XM4N s4p s3n tail4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; minimum L, as XM4P
XR4P vdd s4p vss rppd w=1u l=9.789u b=0 ; 2.59 kOhm, gain near two
XR4N vdd s4n vss rppd w=1u l=9.789u b=0 ; 2.59 kOhm, as XR4P

XM5P s5n s4p tail5 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; minimum L, as stage 4
XM5N s5p s4n tail5 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; minimum L, as stage 4
XR5P vdd s5p vss rppd w=1u l=9.789u b=0 ; 2.59 kOhm, as stage 4
XR5N vdd s5n vss rppd w=1u l=9.789u b=0 ; 2.59 kOhm, as stage 4

XM6P s6n s5p tail6 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; minimum L, as stage 4
XM6N s6p s5n tail6 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; minimum L, as stage 4
XR6P vdd s6p vss rppd w=1u l=9.789u b=0 ; 2.59 kOhm, as stage 4
XR6N vdd s6n vss rppd w=1u l=9.789u b=0 ; 2.59 kOhm, as stage 4

XM7P s7n s6p tail7 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; minimum L, as stage 4
XM7N s7p s6n tail7 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; minimum L, as stage 4
XR7P vdd s7p vss rppd w=1u l=9.789u b=0 ; 2.59 kOhm, as stage 4
XR7N vdd s7n vss rppd w=1u l=9.789u b=0 ; 2.59 kOhm, as stage 4

XM8P s8n s7p tail8 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; minimum L, as stage 4
XM8N s8p s7n tail8 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; minimum L, as stage 4
XR8P vdd s8p vss rppd w=1u l=9.789u b=0 ; 2.59 kOhm, as stage 4
XR8N vdd s8n vss rppd w=1u l=9.789u b=0 ; 2.59 kOhm, as stage 4

* CROSS-COUPLED STAGE
* The cross-coupled pair runs at an eighth of the input pair current, so the loop gain stays far
* below one at every corner and the stage has no hysteresis.
XMXP xn s8p tailx vss sg13_lv_nmos w=4u l=0.13u ng=2 ; input pair on a 200 uA tail
XMXN xp s8n tailx vss sg13_lv_nmos w=4u l=0.13u ng=2 ; input pair, as XMXP
XMCP xn xp tailcc vss sg13_lv_nmos w=1u l=0.13u ng=1 ; small cross-coupled pair, 25 uA tail
XMCN xp xn tailcc vss sg13_lv_nmos w=1u l=0.13u ng=1 ; cross-coupled, as XMCP
XRXP vdd xp vss rppd w=1u l=9.789u b=0 ; 2.59 kOhm, as stage 4
XRXN vdd xn vss rppd w=1u l=9.789u b=0 ; 2.59 kOhm, as stage 4

* CMOS OUTPUT
XMOP mirror xp tailout vss sg13_lv_nmos w=8u l=0.13u ng=4 ; output pair on a 200 uA tail
XMON single xn tailout vss sg13_lv_nmos w=8u l=0.13u ng=4 ; output pair, as XMOP
XMOD mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; mirror diode, matched to XMOM
XMOM single mirror vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; mirror output, matched to XMOD
XMI1P drive single vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; first inverter, PMOS twice the NMOS
XMI1N drive single vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; first inverter, small load on single
XMI2P out drive vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; three times XMI1P, drives crossing
XMI2N out drive vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; three times XMI1N, drives crossing

* DAC REFERENCE MIRROR
* The 10 uA copy is cascoded so that its Vds equals that of the ib diode at every corner.
* Without the cascode the unit current moved by 8 % between corners.
XMRM dacsource ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; two 2 um fingers, 10 uA copy
XMRC dacgate cascode dacsource vss sg13_lv_nmos w=4u l=0.5u ng=2 ; cascode, same fingers
XMCM cascodeload ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; one finger, cascode bias current
XMCL cascodeload cascodeload vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; PMOS diode of the cascode bias
XMCS cascode cascodeload vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; 1:1 copy of the cascode bias
XMCT cascode cascode cascodebottom vss sg13_lv_nmos w=2u l=0.5u ng=1 ; diode, lifts the cascode gate one Vgs
XMCB cascodebottom cascodebottom vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; diode at the ib finger density
XMRD dacgate dacgate vdd vdd sg13_lv_pmos w=160u l=5u ng=40 $ 40 units at 10 uA

* STEERING LEVEL
* An on steering switch has its gate at steer rather than at vss, so it runs saturated as a
* cascode and hides the bit node's capacitance from the gain-stage input. steer sits one Vsg
* of a switch at about twenty times its current density below vdd, which leaves the bit nodes
* 0.15 to 0.26 V below vdd and the switches 0.15 V or more of Vds at the locked corners.
XMSA steer steer vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; diode at twenty times the switch density
XMSB steer ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; one finger, 5 uA

* TRIM DAC
* A set bit steers its units into trimn, which raises the trip point. Each steering switch is
* drawn as one 0.15 um finger for each unit of its bit, so every switch runs at the same
* current density and every bit node sits at the same level. The units are short and wide for
* a low saturation voltage, as the bit nodes leave them only 0.15 V at ss_cold.
* bit 4
XU4_0 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_1 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_2 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_3 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_4 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_5 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_6 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_7 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_8 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_9 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_10 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_11 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_12 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_13 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_14 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU4_15 bit4 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XS4P bit4 trim4buf trimp vdd sg13_lv_pmos w=2.4u l=0.13u ng=16 ; one 0.15 um finger a unit, 16 units
XS4N bit4 trim4inv trimn vdd sg13_lv_pmos w=2.4u l=0.13u ng=16 ; one 0.15 um finger a unit, 16 units
XI4AP trim4inv trim4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small inverter, static trim bit
XI4AN trim4inv trim4 steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; low level steer, static trim bit
XI4BP trim4buf trim4inv vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small inverter, static trim bit
XI4BN trim4buf trim4inv steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; low level steer, static trim bit

* bit 3
XU3_0 bit3 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU3_1 bit3 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU3_2 bit3 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU3_3 bit3 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU3_4 bit3 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU3_5 bit3 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU3_6 bit3 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU3_7 bit3 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XS3P bit3 trim3buf trimp vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 ; one 0.15 um finger a unit, 8 units
XS3N bit3 trim3inv trimn vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 ; one 0.15 um finger a unit, 8 units
XI3AP trim3inv trim3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small inverter, static trim bit
XI3AN trim3inv trim3 steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; low level steer, static trim bit
XI3BP trim3buf trim3inv vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small inverter, static trim bit
XI3BN trim3buf trim3inv steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; low level steer, static trim bit

* bit 2
XU2_0 bit2 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU2_1 bit2 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU2_2 bit2 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU2_3 bit2 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XS2P bit2 trim2buf trimp vdd sg13_lv_pmos w=0.6u l=0.13u ng=4 ; one 0.15 um finger a unit, 4 units
XS2N bit2 trim2inv trimn vdd sg13_lv_pmos w=0.6u l=0.13u ng=4 ; one 0.15 um finger a unit, 4 units
XI2AP trim2inv trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small inverter, static trim bit
XI2AN trim2inv trim2 steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; low level steer, static trim bit
XI2BP trim2buf trim2inv vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small inverter, static trim bit
XI2BN trim2buf trim2inv steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; low level steer, static trim bit

* bit 1
XU1_0 bit1 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XU1_1 bit1 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XS1P bit1 trim1buf trimp vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 ; one 0.15 um finger a unit, 2 units
XS1N bit1 trim1inv trimn vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 ; one 0.15 um finger a unit, 2 units
XI1AP trim1inv trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small inverter, static trim bit
XI1AN trim1inv trim1 steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; low level steer, static trim bit
XI1BP trim1buf trim1inv vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small inverter, static trim bit
XI1BN trim1buf trim1inv steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; low level steer, static trim bit

* bit 0
XU0_0 bit0 dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; matched unit of the DAC, 0.25 uA
XS0P bit0 trim0buf trimp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; one 0.15 um finger a unit, 1 unit
XS0N bit0 trim0inv trimn vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; one 0.15 um finger a unit, 1 unit
XI0AP trim0inv trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small inverter, static trim bit
XI0AN trim0inv trim0 steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; low level steer, static trim bit
XI0BP trim0buf trim0inv vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small inverter, static trim bit
XI0BN trim0buf trim0inv steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; low level steer, static trim bit

* HALF-LSB SHIFT
* While cal is high one more unit flows into trimp and lowers the trip point by half an LSB.
* Otherwise it is dumped to vss.
XUH half dacgate vdd vdd sg13_lv_pmos w=4u l=5u ng=1 ; one unit, half an LSB
XSH half calsteer trimp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; one unit as bit 0
XDH half calinv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 0.5 um dump switch, one unit
XICP calinv cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; cal inverter, small, static input
XICN calinv cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; cal inverter, small, static input
XISP calsteer cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; cal inverter to steer
XISN calsteer cal steer vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; low level steer, as the trim bits
.ends
